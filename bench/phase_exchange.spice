* ----------------------------------------------------------------------
* phase_exchange.spice  Path skew and calibration-order cancellation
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
.subckt injection_path vdd vss in_a in_b in_c inj_en gate_1 gate_2 gate_3
xbuf_a   vdd vss vbn in_a buf_a input_buffer
xbuf_b   vdd vss vbn in_b buf_b input_buffer
xbuf_c   vdd vss vbn in_c buf_c input_buffer
xexch    vdd vss buf_a buf_b buf_c inj_en vbn gate_1 gate_2 gate_3 phase_exchange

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
* record. The ideal source EMFs go through the same sums as a known
* answer, and the deck exits non-zero without figures when a check fails.
* The buffers' bias nodes shift once the inputs start and settle over
* tens of periods at ss_cold, so the window is the last 8 of 60 periods.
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

* phasor sums over the three tails
* Tail k is turned by 240 deg per stage for the fin/4 sum and by 120 deg
* for the fin/2 sum. Each sum takes three entries of route, from its
* offset in order, as indices into the phasors.
let sums = vector(8)

* known answers on the source EMFs, 400 mV each
* Lock routing (A, C, B) adds to 1200 mV at fin/4, routing A to every tail
* cancels at fin/4 and at fin/2, and input order (A, B, C) adds to 1200 mV
* at fin/2.
let route = vector(12)
let route[0] = 0
let route[1] = 2
let route[2] = 1
let route[3] = 0
let route[4] = 0
let route[5] = 0
let route[6] = 0
let route[7] = 1
let route[8] = 2
let route[9] = 3
let route[10] = 4
let route[11] = 5
let turn = vector(4)
let turn[0] = 240
let turn[1] = 240
let turn[2] = 120
let turn[3] = 120
let order = vector(4)
let order[0] = 0
let order[1] = 3
let order[2] = 3
let order[3] = 6
let m = 0
dowhile m < 4
  let sum_re = 0
  let sum_im = 0
  let k = 0
  dowhile k < 3
    let node = route[order[m] + k]
    let turn_re = cos(turn[m]*k*pi/180)
    let turn_im = sin(turn[m]*k*pi/180)
    let sum_re = sum_re + re[node]*turn_re - im[node]*turn_im
    let sum_im = sum_im + re[node]*turn_im + im[node]*turn_re
    let k = k + 1
  end
  let sums[m] = sqrt(sum_re*sum_re + sum_im*sum_im)
  let m = m + 1
end
if abs(sums[0] - 1200) > 12 or sums[1] > 1 or sums[2] > 1 or abs(sums[3] - 1200) > 12
  echo error: known-answer check of the tail sums failed
  let ok = 0
end

* gate sums, lock gates at fin/4 and calibration gates at fin/4 and fin/2
let route[0] = 3
let route[1] = 4
let route[2] = 5
let route[3] = 6
let route[4] = 7
let route[5] = 8
let order[0] = 0
let order[1] = 3
let order[2] = 3
let m = 0
dowhile m < 3
  let sum_re = 0
  let sum_im = 0
  let k = 0
  dowhile k < 3
    let node = route[order[m] + k]
    let turn_re = cos(turn[m]*k*pi/180)
    let turn_im = sin(turn[m]*k*pi/180)
    let sum_re = sum_re + re[node]*turn_re - im[node]*turn_im
    let sum_im = sum_im + re[node]*turn_im + im[node]*turn_re
    let k = k + 1
  end
  let sums[4 + m] = sqrt(sum_re*sum_re + sum_im*sum_im)
  let m = m + 1
end
let gate_lock  = sums[4]
let gate_cal   = sums[5]
let gate_fin2  = sums[6]
if gate_lock < 1 or gate_cal > gate_lock or gate_fin2 > gate_lock
  echo error: the lock sum is missing or below a calibration sum
  let ok = 0
end

* path phase in lock routing, gate minus its source, A to 1, C to 2, B to 3
let path = vector(3)
let path[0] = phase[3] - phase[0]
let path[1] = phase[4] - phase[2]
let path[2] = phase[5] - phase[1]
let path = path - path[0]
let path = path - 360*floor((path + 180)/360)

* fin amplitude of each tail gate, lock against calibration
let step = vector(3)
let step[0] = abs(mag[6] - mag[3])/mag[3]
let step[1] = abs(mag[7] - mag[4])/mag[4]
let step[2] = abs(mag[8] - mag[5])/mag[5]

if ok = 0
  quit 1
end

let delay_skew = vecmax(path) - vecmin(path)
let cancel     = 20*log10(gate_cal/gate_lock)
let cancel2    = 20*log10(gate_fin2/gate_lock)
let mode_step  = 100*vecmax(step)
let lock_pk    = mean(mag[3,5])
let cal_pk     = mean(mag[6,8])
echo delay_skew_deg = $&delay_skew
echo cancel_db = $&cancel
echo cancel_fin2_db = $&cancel2
echo mode_step_pct = $&mode_step
echo gate_pk_mv = $&lock_pk
echo gate_cal_pk_mv = $&cal_pk
.endc

.end
