* ----------------------------------------------------------------------
* replica_bias.spice  Replica bias at power-up into ring loads
* ----------------------------------------------------------------------

.param tref   = {1/96e6}
.param tramp  = 100n

* ----------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 {tramp} {vdd})
vring   vring   0  pwl(0 0 {tramp} {vdd})

ibias   0 ibias 20u

vref    ref_src 0  pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
rref    ref_src ref 50

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

xdut    vdd 0 ibias ref vbn vbp  replica_bias

* ----------------------------------------------------------------------
* Ring load
* ----------------------------------------------------------------------

* The ring's own devices load vbp and vbn, with its outputs joined in
* pairs to hold it at its balanced operating point. Its injection gates
* take vbn through the exchange's coupling cells, with the buffers
* quiet. Ring and exchange have a supply of their own, so idd is the
* bias alone.
xring     vring 0 vbn vbp gate_1 gate_2 gate_3 0 0 0 0 0 0 vring
+         ring1 ring1 ring2 ring2 ring3 ring3 ring_core
xexchange vring 0 0 0 0 vring vbn gate_1 gate_2 gate_3 phase_exchange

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
save v(xdut.xreference.sink_gate) @m.xdut.xamplifier.xsinkout.msky130_fd_pr__nfet_01v8[vdsat]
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
meas tran gate_hi max v(xdut.xreference.sink_gate) from=2.5u to=3u
meas tran gate_lo min v(xdut.xreference.sink_gate) from=2.5u to=3u
meas tran sink_vdsat avg @m.xdut.xamplifier.xsinkout.msky130_fd_pr__nfet_01v8[vdsat] from=2.5u to=3u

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
let kick_mv   = 1e3*(gate_hi - gate_lo)
let sink_margin_mv = 1e3*(avg_vbp - sink_vdsat)
let idd_ma    = -1e3*idd_a
let settle_us = 1e6*(t_last - t_on)
echo "vbn_v = $&avg_vbn"
echo "vbp_v = $&avg_vbp"
echo "swing_mv = $&swing_mv"
echo "vref_drop_mv = $&vref_mv"
echo "ripple_mv = $&ripple_mv"
echo "sink_gate_ripple_mv = $&kick_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "idd_ma = $&idd_ma"
echo "settle_us = $&settle_us"
.endc

.end
