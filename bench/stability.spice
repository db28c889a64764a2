* ----------------------------------------------------------------------
* stability.spice  Phase margin of the feedback loops
* ----------------------------------------------------------------------

.param tref  = {1/96e6}
.param twopi = 6.283185307

* ----------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------

vdd     vdd     0  {vdd}
vdrain  vdrain  0  {vdd-0.2}
vtail   vtail   0  0.6
ibias   0 ibias 20u
ibiasac 0 ibias_ac 20u

* ----------------------------------------------------------------------
* Replica loop, broken at the amplifier input
* ----------------------------------------------------------------------

* The reference lies outside the loop and has no operating point of its
* own, so vref is a source set to the level that the full bias settles at.
vrefdc  vref_dc 0  {vdd-0.4}

xmirror     0 ibias_ac vbn_ac                            replica_bias_mirror
xstage      vdd 0 vbn_ac vbp_ac ret_replica           replica_bias_stage
lbreak      ret_replica inj_replica 1e6
cinject     inj_replica drive_replica 1
vinject     drive_replica 0 dc 0 ac 1
xamplifier  vdd 0 vbn_ac vref_dc inj_replica vbp_ac   replica_bias_amplifier

xload1  vdrain vbp_ac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload2  vdrain vbp_ac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload3  vdrain vbp_ac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload4  vdrain vbp_ac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload5  vdrain vbp_ac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload6  vdrain vbp_ac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

xrgate1 vbn_ac gate1_ac 0 sky130_fd_pr__res_high_po_0p35 l=18.3
xrgate2 vbn_ac gate2_ac 0 sky130_fd_pr__res_high_po_0p35 l=18.3
xrgate3 vbn_ac gate3_ac 0 sky130_fd_pr__res_high_po_0p35 l=18.3
xtail1  vtail gate1_ac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2  vtail gate2_ac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3  vtail gate3_ac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Known loops for the margin measurement
* ----------------------------------------------------------------------

* An integrator crossing at 10 MHz with a pole at 10 MHz has a margin of
* exactly 45 deg, and with a pole at 40 MHz 75.96 deg. Both are measured
* by the same commands as the circuit loops and must come out right.
vknown1   inj_known1 0 dc 0 ac 1
gknown1   int_known1 0 inj_known1 0 1m
cknown1   int_known1 0 {1m/(twopi*10e6*sqrt(2))}
rknown1   int_known1 0 1e9
eknown1   buf_known1 0 int_known1 0 1
rpknown1  buf_known1 ret_known1 1k
cpknown1  ret_known1 0 {1/(twopi*10e6*1k)}

vknown2   inj_known2 0 dc 0 ac 1
gknown2   int_known2 0 inj_known2 0 1m
cknown2   int_known2 0 {1m/(twopi*10e6*sqrt(1+1/16))}
rknown2   int_known2 0 1e9
eknown2   buf_known2 0 int_known2 0 1
rpknown2  buf_known2 ret_known2 1k
cpknown2  ret_known2 0 {1/(twopi*40e6*1k)}

* ----------------------------------------------------------------------
* Full bias for the ripple
* ----------------------------------------------------------------------

vref    ref_src 0  pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
rref    ref_src ref 50
xdut    vdd 0 ibias ref vbn vbp  replica_bias

xtload1 vdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtload2 vdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtload3 vdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtload4 vdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtload5 vdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtload6 vdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58


* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------

.param unit_cap  = {sw_cap_mim_ca*pow(1+sw_cap_mim_dw*1e6,2)}
.param swing_ref = {10.5u/(96e6*105*unit_cap)}
.ic v(xdut.xreference.switched)={vdd-swing_ref} v(xdut.vref)={vdd-swing_ref}
.ic v(xdut.replica)={vdd-swing_ref} v(vbp)=0.4 v(xdut.xreference.alive)={vdd}

.control

* ripple at the amplifier input with the reference running
tran 100p 800n
meas tran vref_hi  max v(xdut.vref)    from=789.6n to=800n
meas tran vref_lo  min v(xdut.vref)    from=789.6n to=800n
meas tran vref_avg avg v(xdut.vref)    from=789.6n to=800n
meas tran rep_avg  avg v(xdut.replica) from=789.6n to=800n
if abs(rep_avg - vref_avg) > 0.03
  echo "ERROR: replica not at vref in the ripple run"
  quit 1
end
let ripple_mv = 1e3*(vref_hi - vref_lo)
set ripple = "$&ripple_mv"

* operating point with the loop closed through the break
alter vrefdc dc = $&vref_avg
op
let ret_dc = v(ret_replica)
let ref_dc = v(vref_dc)
if abs(ret_dc - ref_dc) > 0.03
  echo "ERROR: replica loop not at its operating point"
  quit 1
end

ac dec 40 1k 10g

* margin at every unity-gain crossing of each loop
foreach loop known1 known2 replica
  let gain    = -v(ret_$loop)/v(inj_$loop)
  let gain_db = db(gain)
  let gain_ph = 180*cph(gain)/pi
  if gain_db[0] < 20
    echo "ERROR: loop $loop has no gain at low frequency"
    quit 1
  end
  if real(gain[0]) < 0
    echo "ERROR: loop $loop feeds back positively"
    quit 1
  end
  let f_first = -1
  let f_last  = -1
  meas ac f_first when gain_db=0 fall=1
  meas ac f_last  when gain_db=0 cross=last
  if f_first < 0
    echo "ERROR: loop $loop has no unity-gain crossing"
    quit 1
  end
  meas ac ph_first find gain_ph at=$&f_first
  meas ac ph_last  find gain_ph at=$&f_last
  let margin = 180 + ph_first
  if 180 + ph_last < margin
    let margin = 180 + ph_last
  end
  let pm_$loop = margin
  let f_unity = 1e-6*f_first
  set pm_$loop = "$&margin"
  set fu_$loop = "$&f_unity"
end

* the known loops, and the worst taken in both orders
if abs(pm_known1 - 45) > 0.5
  echo "ERROR: known loop 1 measured $&pm_known1 deg, not 45"
  quit 1
end
if abs(pm_known2 - 75.96) > 0.5
  echo "ERROR: known loop 2 measured $&pm_known2 deg, not 75.96"
  quit 1
end
let pick_12 = pm_known1
if pm_known2 < pick_12
  let pick_12 = pm_known2
end
let pick_21 = pm_known2
if pm_known1 < pick_21
  let pick_21 = pm_known1
end
if pick_12 <> pm_known1 or pick_21 <> pm_known1
  echo "ERROR: worst-case pick is wrong"
  quit 1
end

echo "pm_replica_deg = $pm_replica"
echo "fu_replica_mhz = $fu_replica"
echo "ripple_mv = $ripple"

* The self-bias loops of input_buffer and cml_to_cmos close inside their
* own subcircuits, where this deck cannot break them. The worst margin is
* therefore withheld until they can be measured.
echo "ERROR: input_buffer and cml_to_cmos self-bias loops not measured, no phase_margin_deg"
quit 1
.endc

.end
