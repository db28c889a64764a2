* ----------------------------------------------------------------------
* startup.spice  Prescaler power-up with inputs and reference running
* ----------------------------------------------------------------------

.include ../spice/prescaler.spice

.param fin   = 2.45e9
.param amp   = 0.4
.param tref  = {1/96e6}
.param tramp = 100n
.param twopi = 6.283185307

* ----------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------

vsupply  vdd      0      pwl(0 0 {tramp} {vdd})
ibias    0        ibias  20u
vref     src_ref  0      pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
rref     src_ref  ref    50

* ----------------------------------------------------------------------
* Input phases in calibration order
* ----------------------------------------------------------------------

va       src_a    0      sin(0 {amp} {fin} 0 0 0)
vb       src_b    0      sin(0 {amp} {fin} {1/(3*fin)} 0 0)
vc       src_c    0      sin(0 {amp} {fin} {2/(3*fin)} 0 0)
ra       src_a    in_a   50
rb       src_b    in_b   50
rc       src_c    in_c   50

* code 21 with injection off
vcode_0  code_0   0      {vdd}
vcode_1  code_1   0      0
vcode_2  code_2   0      {vdd}
vcode_3  code_3   0      0
vcode_4  code_4   0      {vdd}
vcode_5  code_5   0      0
vinj     inj_en   0      0

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

xdut vdd 0 in_a in_b in_c ibias ref code_0 code_1 code_2 code_3 code_4 code_5
+ inj_en clk_out prescaler
cload    clk_out  0      20f

* ----------------------------------------------------------------------
* Monitors
* ----------------------------------------------------------------------

* Self-bias nodes carry the input or ring signal, so each is watched
* through two 10 ns poles that leave well under 1 percent of it.
.subckt monitor node out
eprobe   probe 0 node 0 1
rfirst   probe mid 10k
cfirst   mid   0   1p
rsecond  mid   out 10k
csecond  out   0   1p
.ends monitor

xm_vbn    xdut.vbn                    m_vbn    monitor
xm_vbp    xdut.vbp                    m_vbp    monitor
xm_vref   xdut.xbias.vref             m_vref   monitor
xm_an     xdut.xbuffer_a.gate_n       m_an     monitor
xm_ap     xdut.xbuffer_a.xcore.gate_p m_ap     monitor
xm_al     xdut.xbuffer_a.xlimit.gate  m_al     monitor
xm_bn     xdut.xbuffer_b.gate_n       m_bn     monitor
xm_bp     xdut.xbuffer_b.xcore.gate_p m_bp     monitor
xm_bl     xdut.xbuffer_b.xlimit.gate  m_bl     monitor
xm_cn     xdut.xbuffer_c.gate_n       m_cn     monitor
xm_cp     xdut.xbuffer_c.xcore.gate_p m_cp     monitor
xm_cl     xdut.xbuffer_c.xlimit.gate  m_cl     monitor
xm_1p     xdut.xconverter.gate1_p     m_1p     monitor
xm_1n     xdut.xconverter.gate1_n     m_1n     monitor
xm_2p     xdut.xconverter.gate2_p     m_2p     monitor
xm_2n     xdut.xconverter.gate2_n     m_2n     monitor
xm_3p     xdut.xconverter.gate3_p     m_3p     monitor
xm_3n     xdut.xconverter.gate3_n     m_3n     monitor

* ring amplitude
bring    ring_abs 0 v=abs(v(xdut.out1_p)-v(xdut.out1_n))
xm_ring  ring_abs                     m_ring   monitor



* ----------------------------------------------------------------------
* Known settling
* ----------------------------------------------------------------------

* A 100 ns RC on the 100 ns supply ramp enters its 1 percent band 414.6 ns
* after the ramp ends, 0.4246 us after the supply crosses 90 percent.
rknown   vdd known 1k
cknown   known 0   100p

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------

.control
save v(vdd) v(known) v(m_vbn) v(m_vbp) v(m_vref) v(m_an) v(m_ap) v(m_bn) v(m_bp)
+ v(m_cn) v(m_cp) v(m_al) v(m_bl) v(m_cl) v(m_1p) v(m_1n) v(m_2p) v(m_2n) v(m_3p) v(m_3n) v(m_ring)
+ v(xdut.out1_p) v(xdut.out1_n)
tran 100p 1.4u

* supply at 90 percent
meas tran avg_vdd avg v(vdd) from=1.2u to=1.4u
let t_on = -1
let v_on = 0.9*avg_vdd
meas tran t_on when v(vdd)=$&v_on cross=1
if t_on < 0
  echo "ERROR: supply never reached 90 percent"
  quit 1
end

* the known node through the band test
meas tran avg_known avg v(known) from=1.2u to=1.4u
let outside = abs(v(known) - avg_known) gt 0.01*avg_known
let known_us = 1e6*(vecmax(time*outside) - t_on)
echo "known RC settles $&known_us us after the supply"
if abs(known_us - 0.4246) > 0.005
  echo "ERROR: known RC settled in $&known_us us, not 0.4246 us"
  quit 1
end

* ring running at the end
let ring_edges = -1
meas tran ring_edges when v(xdut.out1_p)=v(xdut.out1_n) rise=50 from=1.2u
if ring_edges < 0
  echo "ERROR: the ring is not oscillating at the end of the run"
  quit 1
end
meas tran avg_ring avg v(m_ring) from=1.2u to=1.4u
if avg_ring < 0.1
  echo "ERROR: the ring amplitude is below 100 mV"
  quit 1
end
let t_ring = vecmax(time*(abs(v(m_ring) - avg_ring) gt 0.1*avg_ring))

* self-biased nodes within 1 percent of their final values
let t_last = t_ring
foreach node m_vbn m_vbp m_vref m_an m_ap m_al m_bn m_bp m_bl m_cn m_cp m_cl m_1p m_1n m_2p m_2n m_3p m_3n
  meas tran level avg v($node) from=1.2u to=1.4u
  let t_node = vecmax(time*(abs(v($node) - level) gt 0.01*abs(level)))
  let node_us = 1e6*(t_node - t_on)
  echo "node $node settles $&node_us us after the supply"
  if t_node > t_last
    let t_last = t_node
  end
end
if t_last > 1.2u
  echo "ERROR: a node left its band inside the final window"
  quit 1
end

let settle_us = 1e6*(t_last - t_on)
let ring_us   = 1e6*(t_ring - t_on)
echo "ring_us = $&ring_us"
echo "settle_us = $&settle_us"
.endc

.end
