* ----------------------------------------------------------------------
* cml_to_cmos.spice  Converter duty cycle and current over the band
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Ring stand-in
* ----------------------------------------------------------------------

* Each output swings from vdd down to vdd - 2 amp behind the load
* resistance of a ring stage. Stages are 60 deg apart and every source is
* delayed rather than phase shifted, so all start from mid-swing and the
* coupling capacitors charge equally.
.subckt ring_stand_in out1_p out1_n out2_p out2_n out3_p out3_n freq=612.5e6 amp=0.2
vs1p  src1_p 0 sin({vdd-amp} {amp} {freq} {0/(6*freq)}             0 0)
vs1n  src1_n 0 sin({vdd-amp} {amp} {freq} {0/(6*freq)+1/(2*freq)}  0 0)
vs2p  src2_p 0 sin({vdd-amp} {amp} {freq} {1/(6*freq)}             0 0)
vs2n  src2_n 0 sin({vdd-amp} {amp} {freq} {1/(6*freq)+1/(2*freq)}  0 0)
vs3p  src3_p 0 sin({vdd-amp} {amp} {freq} {2/(6*freq)}             0 0)
vs3n  src3_n 0 sin({vdd-amp} {amp} {freq} {2/(6*freq)+1/(2*freq)}  0 0)
rs1p  src1_p out1_p 1.4k
rs1n  src1_n out1_n 1.4k
rs2p  src2_p out2_p 1.4k
rs2n  src2_n out2_n 1.4k
rs3p  src3_p out3_p 1.4k
rs3n  src3_n out3_n 1.4k
.ends ring_stand_in

* ----------------------------------------------------------------------
* Converters at mid-band and at the band ends
* ----------------------------------------------------------------------

vdd      vdd     0 {vdd}
vdd_mid  vdd_mid 0 {vdd}

xring_mid  mid1_p mid1_n mid2_p mid2_n mid3_p mid3_n ring_stand_in freq=612.5e6
xconv_mid  vdd_mid 0 mid1_p mid1_n mid2_p mid2_n mid3_p mid3_n clk_mid cml_to_cmos
cload_mid  clk_mid 0 20f

xring_low  low1_p low1_n low2_p low2_n low3_p low3_n ring_stand_in freq=445e6
xconv_low  vdd 0 low1_p low1_n low2_p low2_n low3_p low3_n clk_low cml_to_cmos
cload_low  clk_low 0 20f

xring_high high1_p high1_n high2_p high2_n high3_p high3_n ring_stand_in freq=760e6
xconv_high vdd 0 high1_p high1_n high2_p high2_n high3_p high3_n clk_high cml_to_cmos
cload_high clk_high 0 20f

* About the smallest ring swing, 170 mV peak to peak at ff and -40 C
xring_small small1_p small1_n small2_p small2_n small3_p small3_n ring_stand_in freq=612.5e6 amp=0.08
xconv_small vdd 0 small1_p small1_n small2_p small2_n small3_p small3_n clk_small cml_to_cmos
cload_small clk_small 0 20f

* known answer, 40% duty at 50% of vdd
vcheck   check   0 pulse(0 {vdd} 0 50p 50p {0.4/612.5e6-50p} {1/612.5e6})

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------

* Duty is the share of a 1 ps grid above vdd/2 over whole periods at the
* end of the run, and every window must hold exactly its number of rising
* and falling edges. The deck exits non-zero without figures otherwise.
.control
let grid    = 1e-12
let tstop   = 50e-9
let settle  = 14e-9
save v(vdd) clk_mid clk_low clk_high clk_small check i(vdd_mid)
tran $&grid $&tstop 0 5p
linearize v(vdd) v(clk_mid) v(clk_low) v(clk_high) v(clk_small) v(check) i(vdd_mid)

let n    = length(time)
let half = mean(v(vdd))/2
let ok   = 1
if n < tstop/grid
  echo error: transient stopped early
  let ok = 0
end

let freqs = vector(5)
let freqs[0] = 612.5e6
let freqs[1] = 612.5e6
let freqs[2] = 445e6
let freqs[3] = 760e6
let freqs[4] = 612.5e6
let duty  = vector(5)
let first = vector(5)
let k = 0
foreach node v(check) v(clk_mid) v(clk_low) v(clk_high) v(clk_small)
  let periods = floor((tstop - settle)*freqs[k])
  let points  = floor(periods/(freqs[k]*grid))
  let i0 = n - 1 - points
  let i1 = n - 2
  let first[k] = i0
  let high = {$node}[i0,i1] gt half
  let step = high[1,points-1] - high[0,points-2]
  let rises = mean(step gt 0)*(points-1)
  let falls = mean(step lt 0)*(points-1)
  if abs(rises - periods) > 1 or abs(falls - periods) > 1
    echo error: $node has the wrong number of edges in its window
    let ok = 0
  end
  let duty[k] = 100*mean(high)
  let k = k + 1
end

if abs(duty[0] - 40) > 0.2
  echo error: known-answer duty check failed
  let ok = 0
end

let i0  = first[1]
let idd = 0 - 1000*mean(i(vdd_mid)[i0,n-2])
if idd < 0.01
  echo error: no converter supply current
  let ok = 0
end

if ok = 0
  quit 1
end

let duty_mid   = duty[1]
let duty_low   = duty[2]
let duty_high  = duty[3]
let duty_small = duty[4]
echo duty_pct = $&duty_mid
echo duty_445_pct = $&duty_low
echo duty_760_pct = $&duty_high
echo duty_small_pct = $&duty_small
echo idd_ma = $&idd
.endc

.end
