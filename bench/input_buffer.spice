* ----------------------------------------------------------------------
* input_buffer.spice  Input buffers driving the tail gates
* ----------------------------------------------------------------------

.param fin = 2.45e9

* ----------------------------------------------------------------------
* Injection path with stand-in tails
* ----------------------------------------------------------------------

* The stand-in tails are the ring's injection devices. Their drains are
* held 0.85 V below vdd, near the stage's tail node in the ring, behind
* about 250 Ohm. The ring itself is not used as the load because its
* fourth harmonic reaches the tail gates through the Cgd and lands on fin
* once the ring locks, which would read as path skew.
.subckt injection_path vdd vss in_a in_b in_c inj_en gate_1 gate_2 gate_3 vdd_a vdd_b vdd_c vdd_x
xbuf_a   vdd_a vss vbn in_a buf_a input_buffer
xbuf_b   vdd_b vss vbn in_b buf_b input_buffer
xbuf_c   vdd_c vss vbn in_c buf_c input_buffer
xexch    vdd_x vss buf_a buf_b buf_c inj_en vbn gate_1 gate_2 gate_3 phase_exchange

* tail bias diode, 20 uA into two units, decoupled as in replica_bias
ibias    vdd vbn 20u
xmbias   vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvbn    vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cvbn     vbn vss 20f

* stand-in tails, sized as xinject in ring_core_stage
vdrain   drain vss {vdd-0.85}
rtail_1  drain tail_1 250
rtail_2  drain tail_2 250
rtail_3  drain tail_3 250
xinject_1 tail_1 gate_1 vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
xinject_2 tail_2 gate_2 vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
xinject_3 tail_3 gate_3 vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
.ends injection_path

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

vdd     vdd    0 {vdd}
vdd_a   vdd_a  0 {vdd}
vdd_b   vdd_b  0 {vdd}
vdd_c   vdd_c  0 {vdd}
vdd_x   vdd_x  0 {vdd}

* 400 mV peak per phase, B lagging A by 120 deg
* B and C are delayed rather than phase shifted, so every source starts
* from zero. A phase offset at t = 0 charges the input capacitors unequally
* and shows as false skew.
vsa     src_a  0 sin(0 0.4 {fin} 0           0 0)
vsb     src_b  0 sin(0 0.4 {fin} {1/(3*fin)} 0 0)
vsc     src_c  0 sin(0 0.4 {fin} {2/(3*fin)} 0 0)
rsa     src_a  in_a 50
rsb     src_b  in_b 50
rsc     src_c  in_c 50

* 200 mV peak per phase
vsla    slow_a 0 sin(0 0.2 {fin} 0           0 0)
vslb    slow_b 0 sin(0 0.2 {fin} {1/(3*fin)} 0 0)
vslc    slow_c 0 sin(0 0.2 {fin} {2/(3*fin)} 0 0)
rsla    slow_a low_a 50
rslb    slow_b low_b 50
rslc    slow_c low_c 50

* ----------------------------------------------------------------------
* Paths in lock order
* ----------------------------------------------------------------------

xnom    vdd 0 in_a in_b in_c vdd gate_1 gate_2 gate_3 vdd_a vdd_b vdd_c vdd_x injection_path
xlow    vdd 0 low_a low_b low_c vdd low_1 low_2 low_3 vdd vdd vdd vdd injection_path

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------

* Phasors are taken over whole input periods of a uniformly resampled
* record. The ideal source EMFs are measured alongside as a known answer,
* and the deck exits non-zero without figures when any check fails.
* The buffers' bias nodes shift once the inputs start and settle over
* tens of periods at ss_cold, so the window is the last 8 of 60 periods.
.control
let fin     = 2.45e9
let periods = 60
let window  = 8
let steps   = 64
let dt      = 1/(fin*steps)
let tstop   = periods/fin
save v(src_a) v(src_b) v(src_c) v(slow_a) gate_1 gate_2 gate_3 low_1 low_2 low_3 i(vdd_a) i(vdd_b) i(vdd_c) i(vdd_x)
tran $&dt $&tstop 0 $&dt
linearize v(src_a) v(src_b) v(src_c) v(slow_a) v(gate_1) v(gate_2) v(gate_3) v(low_1) v(low_2) v(low_3) i(vdd_a) i(vdd_b) i(vdd_c) i(vdd_x)

let n      = length(time)
let first  = n - 1 - window*steps
let last   = n - 2
let t      = time[first,last]
let omega  = 2*pi*fin
let cosine = cos(omega*t)
let sine   = sin(omega*t)

* fin phasors, magnitude in mV and phase in degrees
let nodes = vector(10)
let mag   = vector(10)
let phase = vector(10)
let k = 0
foreach node v(src_a) v(src_b) v(src_c) v(slow_a) v(gate_1) v(gate_2) v(gate_3) v(low_1) v(low_2) v(low_3)
  let x = {$node}[first,last]
  let re = 2*mean(x*cosine)
  let im = 0 - 2*mean(x*sine)
  let mag[k] = 1000*sqrt(re*re + im*im)
  let phase[k] = ph(re + j(im))*180/pi
  let k = k + 1
end

* known answer
let ok = 1
if n < periods*steps
  echo error: transient stopped early
  let ok = 0
end
let skew_b = phase[1] - phase[0] + 120
let skew_b = skew_b - 360*floor((skew_b + 180)/360)
let skew_c = phase[2] - phase[0] + 240
let skew_c = skew_c - 360*floor((skew_c + 180)/360)
if abs(mag[0] - 400) > 4 or abs(mag[3] - 200) > 2 or abs(skew_b) > 0.5 or abs(skew_c) > 0.5
  echo error: phasor check on the source EMFs failed
  let ok = 0
end
if vecmin(mag) < 1
  echo error: no fin component on a tail gate
  let ok = 0
end

* path phase, gate minus its source, lock order A to 1, C to 2, B to 3
let path = vector(3)
let path[0] = phase[4] - phase[0]
let path[1] = phase[5] - phase[2]
let path[2] = phase[6] - phase[1]
let path = path - 360*floor((path + 180)/360)

let idd = vector(3)
let idd[0] = 0 - mean(i(vdd_a)[first,last])
let idd[1] = 0 - mean(i(vdd_b)[first,last])
let idd[2] = 0 - mean(i(vdd_c)[first,last])
let idd_exchange = 0 - mean(i(vdd_x)[first,last])
if vecmin(idd) < 1e-6 or idd_exchange < 1e-6
  echo error: no buffer or exchange supply current
  let ok = 0
end

if ok = 0
  quit 1
end

let idd_ma     = 1000*vecmax(idd)
let idd_path   = 1000*(vecmax(idd) + idd_exchange/3)
let gate_pk    = (mag[4] + mag[5] + mag[6])/3
let gate_pk200 = (mag[7] + mag[8] + mag[9])/3
let gate_min   = vecmin(mag[4,6])
let path_1     = path[0]
let path_2     = path[1]
let path_3     = path[2]
echo idd_ma = $&idd_ma
echo idd_path_ma = $&idd_path
echo gate_pk_mv = $&gate_pk
echo gate_min_mv = $&gate_min
echo gate_pk_200_mv = $&gate_pk200
echo path_1_deg = $&path_1
echo path_2_deg = $&path_2
echo path_3_deg = $&path_3
.endc

.end
