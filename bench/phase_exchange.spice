* ----------------------------------------------------------------------
* phase_exchange.spice  Path skew and calibration-order cancellation
* ----------------------------------------------------------------------

.param fin = 2.45e9

* ----------------------------------------------------------------------
* Injection path with stand-in tails
* ----------------------------------------------------------------------

* The tail drains sit near 0.6 V behind about 250 Ohm, as the pair's
* common source node does in the ring.
.subckt injection_path vdd vss in_a in_b in_c inj_en gate_1 gate_2 gate_3
xbuf_a  vdd vss in_a buf_a input_buffer
xbuf_b  vdd vss in_b buf_b input_buffer
xbuf_c  vdd vss in_c buf_c input_buffer
xexch   vdd vss buf_a buf_b buf_c inj_en vbn gate_1 gate_2 gate_3 phase_exchange

* tail bias diode, 20 uA into two units
ibias   vdd vbn 20u
xmbias  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbn    vbn vss 20f

* stand-in tails
vdrain  drain vss 0.67
rtail1  drain tail_1 250
rtail2  drain tail_2 250
rtail3  drain tail_3 250
xmtail1 tail_1 gate_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail2 tail_2 gate_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail3 tail_3 gate_3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends injection_path

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

vdd     vdd    0 {vdd}

* 400 mV peak per phase, B lagging A by 120 deg
* B and C are delayed rather than phase shifted, so every source starts
* from zero and the input capacitors charge equally.
vsa     src_a  0 sin(0 0.4 {fin} 0           0 0)
vsb     src_b  0 sin(0 0.4 {fin} {1/(3*fin)} 0 0)
vsc     src_c  0 sin(0 0.4 {fin} {2/(3*fin)} 0 0)
rsa     src_a  in_a  50
rsb     src_b  in_b  50
rsc     src_c  in_c  50
rsa2    src_a  cal_a 50
rsb2    src_b  cal_b 50
rsc2    src_c  cal_c 50

* ----------------------------------------------------------------------
* Lock order and calibration order
* ----------------------------------------------------------------------

xlock   vdd 0 in_a  in_b  in_c  vdd lock_1 lock_2 lock_3 injection_path
xcal    vdd 0 cal_a cal_b cal_c 0   cal_1  cal_2  cal_3  injection_path

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------

* Phasors are taken over whole input periods of a uniformly resampled
* record. The ideal source EMFs go through the same arithmetic as a known
* answer, and the deck exits non-zero without figures when a check fails.
* Starting the inputs pulls vbn down through the coupling capacitors, and
* the 20 uA diode needs about 40 periods to restore it at ss_cold, so the
* window is the last 8 of 60 periods.
.control
let fin     = 2.45e9
let periods = 60
let window  = 8
let steps   = 64
let dt      = 1/(fin*steps)
let tstop   = periods/fin
save v(src_a) v(src_b) v(src_c) lock_1 lock_2 lock_3 cal_1 cal_2 cal_3
tran $&dt $&tstop 0 $&dt
linearize v(src_a) v(src_b) v(src_c) v(lock_1) v(lock_2) v(lock_3) v(cal_1) v(cal_2) v(cal_3)

let n      = length(time)
let first  = n - 1 - window*steps
let last   = n - 2
let t      = time[first,last]
let omega  = 2*pi*fin
let cosine = cos(omega*t)
let sine   = sin(omega*t)

* fin phasors in mV, v = re cos(wt) - im sin(wt)
let re = vector(9)
let im = vector(9)
let k = 0
foreach node v(src_a) v(src_b) v(src_c) v(lock_1) v(lock_2) v(lock_3) v(cal_1) v(cal_2) v(cal_3)
  let x = {$node}[first,last]
  let re[k] = 2000*mean(x*cosine)
  let im[k] = 0 - 2000*mean(x*sine)
  let k = k + 1
end
let mag   = sqrt(re*re + im*im)
let phase = ph(re + j(im))*180/pi

let ok = 1
if n < periods*steps
  echo error: transient stopped early
  let ok = 0
end
if vecmin(mag) < 1
  echo error: no fin component on a tail gate
  let ok = 0
end

* fin/4 sums, stage k rotated by 240 deg per stage
* The sources in lock order (A, C, B) must add to three times their
* amplitude and in calibration order (A, B, C) to nothing.
let rot_re = vector(3)
let rot_im = vector(3)
let rot_re[0] = 1
let rot_im[0] = 0
let rot_re[1] = cos(240*pi/180)
let rot_im[1] = sin(240*pi/180)
let rot_re[2] = cos(480*pi/180)
let rot_im[2] = sin(480*pi/180)

let sum_re = re[0]*rot_re[0] - im[0]*rot_im[0] + re[2]*rot_re[1] - im[2]*rot_im[1] + re[1]*rot_re[2] - im[1]*rot_im[2]
let sum_im = re[0]*rot_im[0] + im[0]*rot_re[0] + re[2]*rot_im[1] + im[2]*rot_re[1] + re[1]*rot_im[2] + im[1]*rot_re[2]
let source_lock = sqrt(sum_re*sum_re + sum_im*sum_im)
let sum_re = re[0]*rot_re[0] - im[0]*rot_im[0] + re[1]*rot_re[1] - im[1]*rot_im[1] + re[2]*rot_re[2] - im[2]*rot_im[2]
let sum_im = re[0]*rot_im[0] + im[0]*rot_re[0] + re[1]*rot_im[1] + im[1]*rot_re[1] + re[2]*rot_im[2] + im[2]*rot_re[2]
let source_cal = sqrt(sum_re*sum_re + sum_im*sum_im)
if abs(source_lock - 1200) > 12 or source_cal > 1
  echo error: known-answer check of the fin/4 sum failed
  let ok = 0
end

let sum_re = re[3]*rot_re[0] - im[3]*rot_im[0] + re[4]*rot_re[1] - im[4]*rot_im[1] + re[5]*rot_re[2] - im[5]*rot_im[2]
let sum_im = re[3]*rot_im[0] + im[3]*rot_re[0] + re[4]*rot_im[1] + im[4]*rot_re[1] + re[5]*rot_im[2] + im[5]*rot_re[2]
let gate_lock = sqrt(sum_re*sum_re + sum_im*sum_im)
let sum_re = re[6]*rot_re[0] - im[6]*rot_im[0] + re[7]*rot_re[1] - im[7]*rot_im[1] + re[8]*rot_re[2] - im[8]*rot_im[2]
let sum_im = re[6]*rot_im[0] + im[6]*rot_re[0] + re[7]*rot_im[1] + im[7]*rot_re[1] + re[8]*rot_im[2] + im[8]*rot_re[2]
let gate_cal = sqrt(sum_re*sum_re + sum_im*sum_im)
if gate_lock < 1 or gate_cal > gate_lock
  echo error: the lock-order sum is missing or below the calibration-order sum
  let ok = 0
end

* path phase, gate minus its source
* lock order A to 1, C to 2, B to 3; calibration order A to 1, B to 2, C to 3
let path = vector(6)
let path[0] = phase[3] - phase[0]
let path[1] = phase[4] - phase[2]
let path[2] = phase[5] - phase[1]
let path[3] = phase[6] - phase[0]
let path[4] = phase[7] - phase[1]
let path[5] = phase[8] - phase[2]
let path = path - path[0]
let path = path - 360*floor((path + 180)/360)
let skew_lock = vecmax(path[0,2]) - vecmin(path[0,2])
let skew_cal  = vecmax(path[3,5]) - vecmin(path[3,5])

if ok = 0
  quit 1
end

let delay_skew = vecmax(path) - vecmin(path)
let cancel     = 20*log10(gate_cal/gate_lock)
let lock_pk    = mean(mag[3,5])
echo delay_skew_deg = $&delay_skew
echo lock_skew_deg = $&skew_lock
echo cal_skew_deg = $&skew_cal
echo cancel_db = $&cancel
echo gate_pk_mv = $&lock_pk
.endc

.end
