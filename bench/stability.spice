* ----------------------------------------------------------------------
* stability.spice  Phase margin of the feedback loops
* ----------------------------------------------------------------------

.param tref  = {1/96e6}
.param twopi = 6.283185307

* ----------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------

vdd     vdd     0  {vdd}
ibias   0 ibias 20u
ibiasac 0 ibias_ac 20u
ibiasx  0 ibias_x  20u

* ----------------------------------------------------------------------
* Replica loop, broken at the amplifier input
* ----------------------------------------------------------------------

* The reference lies outside the loop and has no operating point of its
* own, so vref is a source at the swing that the plate reference holds.
* The bias bench measures the reference's ripple.
vrefdc  vref_dc 0  {vdd-swing_ref}

xmirror     0 ibias_ac vbn_ac                         replica_bias_mirror
xstage      vdd 0 vbn_ac vbp_ac ret_replica           replica_bias_stage
lbreak      ret_replica inj_replica 1e6
cinject     inj_replica drive_replica 1
vinject     drive_replica 0 dc 0 ac 1
xamplifier  vdd 0 vbn_ac vref_dc inj_replica vbp_ac   replica_bias_amplifier

* The ring loads vbp and vbn with its own devices. Its outputs are joined
* in pairs, which holds it at its balanced operating point.
xring_ac    vdd 0 vbn_ac vbp_ac vbn_ac vbn_ac vbn_ac 0 0 0 0 0 0 vdd
+           ring_ac1 ring_ac1 ring_ac2 ring_ac2 ring_ac3 ring_ac3 ring_core

* ----------------------------------------------------------------------
* Input buffer loop, broken at the feedback resistor
* ----------------------------------------------------------------------

* Buffer A is opened at the output end of its feedback resistor, so the
* resistor and gate network stay in the loop. The resistor is the one in
* input_buffer and must follow it. Buffer A keeps its limiter, all three
* buffers drive the phase exchange in lock order into the ring's
* injection devices, and each input sits behind the 50 Ohm source.
rsrc_a      in_a 0 50
rsrc_b      in_b 0 50
rsrc_c      in_c 0 50

xcore_a     vdd 0 vbn_x in_a gate_a ret_buffer        input_buffer_core
xrf_a       inj_buffer gate_a 0 sky130_fd_pr__res_high_po_0p35 l=120
lbuffer     ret_buffer inj_buffer 1e6
cbuffer     inj_buffer drive_buffer 1
vbuffer     drive_buffer 0 dc 0 ac 1
xlimit_a    vdd 0 ret_buffer buf_a                    input_buffer_limiter

xbuf_b      vdd 0 vbn_x in_b buf_b                    input_buffer
xbuf_c      vdd 0 vbn_x in_c buf_c                    input_buffer
xexchange   vdd 0 buf_a buf_b buf_c vdd vbn_x inject_1 inject_2 inject_3 phase_exchange

* The buffers and the exchange take vbn from replica_bias itself, held
* with its reference stopped, where its clamp sets vref.
vref_held   ref_held 0 0
xbias_x     vdd 0 ibias_x ref_held vbn_x vbp_x        replica_bias

* injection devices, sized as xinject in ring_core_stage
vdrain_x    inject_drain 0 {vdd-0.85}
xinject_1   inject_drain inject_1 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
xinject_2   inject_drain inject_2 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
xinject_3   inject_drain inject_3 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58

* ----------------------------------------------------------------------
* Converter loops, broken at the bias networks
* ----------------------------------------------------------------------

* The stage 3 inverters are opened one at a time, each between its output
* and its bias network, with the other five loops closed. The three
* converters share one ring_core, biased by a replica loop that holds the
* settled vref. The two outputs of each stage are joined, which holds the
* ring at its balanced operating point.
xmirror_c   0 ibias_c vbn_c                            replica_bias_mirror
ibiasc      0 ibias_c 20u
xstage_c    vdd 0 vbn_c vbp_c replica_c                replica_bias_stage
xamp_c      vdd 0 vbn_c vref_dc replica_c vbp_c        replica_bias_amplifier
xring_c     vdd 0 vbn_c vbp_c vbn_c vbn_c vbn_c 0 0 0 0 0 0 vdd
+           ring1 ring1 ring2 ring2 ring3 ring3        ring_core

.subckt converter_loop vdd vss out1 out2 out3 gate3_p inv3_p gate3_n inv3_n
xcore   vdd vss out1 out1 out2 out2 out3 out3 clk_out
+       gate1_p inv1_p gate1_n inv1_n gate2_p inv2_p gate2_n inv2_n
+       gate3_p inv3_p gate3_n inv3_n cml_to_cmos_core
xbias1p inv1_p gate1_p vss cml_to_cmos_bias
xbias1n inv1_n gate1_n vss cml_to_cmos_bias
xbias2p inv2_p gate2_p vss cml_to_cmos_bias
xbias2n inv2_n gate2_n vss cml_to_cmos_bias
cload   clk_out vss 20f
.ends converter_loop

xconv_ref   vdd 0 ring1 ring1 ring2 ring2 ring3 ring3 clk_ref cml_to_cmos
cload_ref   clk_ref 0 20f

xconv_p     vdd 0 ring1 ring2 ring3 gate_pp ret_converter_p gate_pn inv_pn converter_loop
xbias_pp    inj_converter_p gate_pp 0 cml_to_cmos_bias
xbias_pn    inv_pn gate_pn 0 cml_to_cmos_bias
lconv_p     ret_converter_p inj_converter_p 1e6
cconv_p     inj_converter_p drive_converter_p 1
vconv_p     drive_converter_p 0 dc 0 ac 1

xconv_n     vdd 0 ring1 ring2 ring3 gate_np inv_np gate_nn ret_converter_n converter_loop
xbias_np    inv_np gate_np 0 cml_to_cmos_bias
xbias_nn    inj_converter_n gate_nn 0 cml_to_cmos_bias
lconv_n     ret_converter_n inj_converter_n 1e6
cconv_n     inj_converter_n drive_converter_n 1
vconv_n     drive_converter_n 0 dc 0 ac 1

* ----------------------------------------------------------------------
* Known loops for the margin measurement
* ----------------------------------------------------------------------

* An integrator crossing at 10 MHz with a pole at 10 MHz has a margin of
* exactly 45 deg, and with a pole at 40 MHz 75.96 deg. A single pole with
* a gain of 2 crosses at sqrt(3) times its pole with 120 deg, and one with
* a gain of 0.5 never crosses and has 6.02 dB of gain margin. All are
* measured by the same commands as the circuit loops and must come out
* right.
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

vknown3   inj_known3 0 dc 0 ac 1
eknown3   buf_known3 0 inj_known3 0 -2
rpknown3  buf_known3 ret_known3 1k
cpknown3  ret_known3 0 {1/(twopi*10e6*1k)}

vknown4   inj_known4 0 dc 0 ac 1
eknown4   buf_known4 0 inj_known4 0 -0.5
rpknown4  buf_known4 ret_known4 1k
cpknown4  ret_known4 0 {1/(twopi*10e6*1k)}

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------

.include swing_reference.spice

.control

* operating points with the loops closed through the breaks
* A 1 TOhm shunt on every node gives the extracted core's nets that only
* capacitors reach an operating point.
option rshunt=1e12
save all
op
let vdd_op = v(vdd)
let ret_dc = v(ret_replica)
let ref_dc = v(vref_dc)
if abs(ret_dc - ref_dc) > 0.03
  echo "ERROR: replica loop not at its operating point"
  quit 1
end
* Each self-biased inverter must sit between the rails, where it has gain.
foreach loop buffer converter_p converter_n
  let out_dc = v(ret_$loop)
  if out_dc < 0.2 or out_dc > vdd_op - 0.2
    echo "ERROR: loop $loop output at $&out_dc V, outside its working range"
    quit 1
  end
end
let closed_dc = v(xconv_ref.inv3_p)
if abs(v(ret_converter_p) - closed_dc) > 0.005 or abs(v(ret_converter_n) - closed_dc) > 0.005
  echo "ERROR: opened converter loops not at the closed converter's operating point"
  quit 1
end

ac dec 40 1k 10g

* margin at the first and last unity-gain crossing of each loop
* A loop whose gain stays below unity over the sweep has no crossing and
* no phase margin. It is reported by its gain margin (how far its largest
* gain stays below 0 dB) and withholds phase_margin_deg, so a loop that
* was not judged never passes.
let crossed = vector(8)
let index = 0
foreach loop known1 known2 known3 known4 replica buffer converter_p converter_n
  let gain    = -v(ret_$loop)/v(inj_$loop)
  let gain_db = db(gain)
  let gain_ph = 180*cph(gain)/pi
  if real(gain[0]) < 0
    echo "ERROR: loop $loop feeds back positively"
    quit 1
  end
  if vecmin(gain_db) > 0
    echo "ERROR: loop $loop stays above unity gain over the sweep"
    quit 1
  end
  if gain_db[0] < 0 and vecmax(gain_db) > 0
    echo "ERROR: loop $loop rises through unity gain, the loop or its break is miswired"
    quit 1
  end
  let gm_$loop = 0 - vecmax(gain_db)
  let pm_$loop = -1
  let fu_$loop = -1
  if vecmax(gain_db) > 0
    meas ac f_first when gain_db=0 cross=1
    meas ac f_last  when gain_db=0 cross=last
    meas ac ph_first find gain_ph at=$&f_first
    meas ac ph_last  find gain_ph at=$&f_last
    let margin = 180 + ph_first
    if 180 + ph_last < margin
      let margin = 180 + ph_last
    end
    if margin > 180
      echo "ERROR: loop $loop gave a margin of $&margin deg, beyond any loop that falls through unity"
      quit 1
    end
    let pm_$loop = margin
    let fu_$loop = 1e-6*f_first
    let crossed[index] = 1
  end
  let index = index + 1
end

* the known loops
if crossed[0] = 0 or abs(pm_known1 - 45) > 0.5
  echo "ERROR: known loop 1 measured $&pm_known1 deg, not 45"
  quit 1
end
if crossed[1] = 0 or abs(pm_known2 - 75.96) > 0.5
  echo "ERROR: known loop 2 measured $&pm_known2 deg, not 75.96"
  quit 1
end
if crossed[2] = 0 or abs(pm_known3 - 120) > 0.5 or abs(fu_known3 - 17.32) > 0.2
  echo "ERROR: known loop 3 measured $&pm_known3 deg at $&fu_known3 MHz, not 120 deg at 17.32 MHz"
  quit 1
end
if crossed[3] = 1 or abs(gm_known4 - 6.02) > 0.05
  echo "ERROR: known loop 4 measured a gain margin of $&gm_known4 dB, not 6.02 dB"
  quit 1
end

* worst of a set, taken in both orders on the known loops
let forward = vector(2)
let forward[0] = pm_known1
let forward[1] = pm_known2
let backward = vector(2)
let backward[0] = pm_known2
let backward[1] = pm_known1
if vecmin(forward) <> pm_known1 or vecmin(backward) <> pm_known1
  echo "ERROR: worst-case pick is wrong"
  quit 1
end

* loops without a crossing
let missing = 0
let index = 4
foreach loop replica buffer converter_p converter_n
  if crossed[index] = 0
    let gain_margin = gm_$loop
    echo "gm_{$loop}_db = $&gain_margin"
    echo "ERROR: loop $loop has no unity-gain crossing, no phase_margin_deg"
    let missing = 1
  end
  let index = index + 1
end
if missing
  quit 1
end

let converter = vector(2)
let converter[0] = pm_converter_p
let converter[1] = pm_converter_n
let pm_converter = vecmin(converter)
let every = vector(3)
let every[0] = pm_replica
let every[1] = pm_buffer
let every[2] = pm_converter
let worst = vecmin(every)

echo "pm_replica_deg = $&pm_replica"
echo "fu_replica_mhz = $&fu_replica"
echo "pm_buffer_deg = $&pm_buffer"
echo "fu_buffer_mhz = $&fu_buffer"
echo "pm_converter_deg = $&pm_converter"
echo "fu_converter_p_mhz = $&fu_converter_p"
echo "fu_converter_n_mhz = $&fu_converter_n"
echo "phase_margin_deg = $&worst"
.endc

.end
