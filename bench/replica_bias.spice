* ----------------------------------------------------------------------
* replica_bias.spice  Replica bias at power-up into ring loads
* ----------------------------------------------------------------------

.param tref   = {1/96e6}
.param tramp  = 100n

* ----------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 {tramp} {vdd})
vload   vload   0  pwl(0 0 {tramp} {vdd})
vdrain  vdrain  0  pwl(0 0 {tramp} {vdd-0.2})
vtail   vtail   0  0.6

ibias   0 ibias 20u

vref    ref_src 0  pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
rref    ref_src ref 50

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

xdut    vdd 0 ibias ref vbn vbp  replica_bias

* ----------------------------------------------------------------------
* Ring loads
* ----------------------------------------------------------------------

* six load devices of 4 units
xload1  vdrain vbp vload vload sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload2  vdrain vbp vload vload sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload3  vdrain vbp vload vload sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload4  vdrain vbp vload vload sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload5  vdrain vbp vload vload sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload6  vdrain vbp vload vload sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* three 16-unit tails, each behind its 1.2 kOhm gate resistor
xrgate1 vbn gate1 0 sky130_fd_pr__res_high_po_0p69 l=1.5
xrgate2 vbn gate2 0 sky130_fd_pr__res_high_po_0p69 l=1.5
xrgate3 vbn gate3 0 sky130_fd_pr__res_high_po_0p69 l=1.5
xtail1  vtail gate1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2  vtail gate2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3  vtail gate3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Known settling
* ----------------------------------------------------------------------

* A 100 ns RC on the 100 ns supply ramp enters its 1 percent band 414.6 ns
* after the ramp ends, 0.4246 us after the supply crosses 90 percent.
rknown  vdd known 1k
cknown  known 0 100p

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------

.control
save v(known) v(vdd) v(vbn) v(vbp) v(xdut.vref) v(xdut.replica) i(vdd)
tran 100p 3u

let failed = 0

* settled levels over the last half microsecond
meas tran avg_vbn   avg v(vbn)          from=2.5u to=3u
meas tran avg_vbp   avg v(vbp)          from=2.5u to=3u
meas tran avg_vref  avg v(xdut.vref)    from=2.5u to=3u
meas tran avg_rep   avg v(xdut.replica) from=2.5u to=3u
meas tran avg_vdd   avg v(vdd)          from=2.5u to=3u
meas tran idd_a   avg i(vdd)          from=2.5u to=3u
meas tran vref_hi max v(xdut.vref)    from=2.5u to=3u
meas tran vref_lo min v(xdut.vref)    from=2.5u to=3u

* supply at 90 percent
let t_on = -1
let v_on = 0.9*avg_vdd
meas tran t_on when v(vdd)=$&v_on cross=1
if t_on < 0
  echo "ERROR: supply never reached 90 percent"
  let failed = 1
end

* the known node through the same band test
meas tran avg_known avg v(known) from=2.5u to=3u
let outside = (abs(v(known) - avg_known) gt 0.01*avg_known)
let known_us = 1e6*(vecmax(time*outside) - t_on)
echo "known RC settles $&known_us us after the supply"
if abs(known_us - 0.4246) > 0.005
  echo "ERROR: known RC settled in $&known_us us, not 0.4246 us"
  let failed = 1
end

* last time outside a 1 percent band around the settled level
let outside = (abs(v(vbn) - avg_vbn) gt 0.01*avg_vbn)
let outside = outside or (abs(v(vbp) - avg_vbp) gt 0.01*avg_vbp)
let outside = outside or (abs(v(xdut.vref) - avg_vref) gt 0.01*avg_vref)
let t_last = vecmax(time*outside)
if t_last > 2.5u
  echo "ERROR: a bias node left its band after the settled window began"
  let failed = 1
end
if t_last < t_on
  let t_last = t_on
end

if failed
  quit 1
end

let swing_mv  = 1e3*(avg_vdd - avg_rep)
let vref_mv   = 1e3*(avg_vdd - avg_vref)
let ripple_mv = 1e3*(vref_hi - vref_lo)
let idd_ma    = -1e3*idd_a
let settle_us = 1e6*(t_last - t_on)
echo "vbn_v = $&avg_vbn"
echo "vbp_v = $&avg_vbp"
echo "swing_mv = $&swing_mv"
echo "vref_drop_mv = $&vref_mv"
echo "ripple_mv = $&ripple_mv"
echo "idd_ma = $&idd_ma"
echo "settle_us = $&settle_us"
.endc

.end
