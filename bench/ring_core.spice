* ----------------------------------------------------------------------
* ring_core.spice  Ring frequency, swing and current at three codes
* ----------------------------------------------------------------------

* Bias and load
* The ring sees its own bias and converter. The tails take vbn through
* the phase exchange's gate resistors, here with no injection.
.param code = 0
vsupply  vdd     0  {vdd}
vring    vdd     vdd_ring 0
ibias    0       ibias  20u
vref     src_ref 0  pulse(0 {vdd} 1n 100p 100p {0.5/96e6-100p} {1/96e6})
rref     src_ref ref 50
xbias    vdd 0 ibias ref vbn vbp replica_bias
rgate_1  vbn gate_1 1.2k
rgate_2  vbn gate_2 1.2k
rgate_3  vbn gate_3 1.2k

vcode_0  code_0  0  {vdd*(code%2)}
vcode_1  code_1  0  {vdd*(floor(code/2)%2)}
vcode_2  code_2  0  {vdd*(floor(code/4)%2)}
vcode_3  code_3  0  {vdd*(floor(code/8)%2)}
vcode_4  code_4  0  {vdd*(floor(code/16)%2)}
vcode_5  code_5  0  {vdd*(floor(code/32)%2)}

xring    vdd_ring 0 vbn vbp gate_1 gate_2 gate_3 code_0 code_1 code_2 code_3 code_4 code_5
+        0 out1_p out1_n out2_p out2_n out3_p out3_n ring_core
xconv    vdd 0 out1_p out1_n out2_p out2_n out3_p out3_n clk_out cml_to_cmos
cload    clk_out 0 20f

* Start near the settled bias
.include swing_reference.spice
.ic v(xbias.vref)={vdd-swing_ref} v(xbias.xreference.switched)={vdd-swing_ref}
.ic v(xbias.xreference.alive)={vdd}
.ic v(out1_p)={vdd} v(out1_n)={vdd-0.3}

.options method=gear maxord=2
.control
set num_threads=1
save out3_p out3_n vring#branch vbp
let codes = vector(3)
let codes[1] = 21
let codes[2] = 63
let index = 0
while index < 3
  let present = codes[index]
  alterparam code = $&present
  reset
  tran 5p 50n 0 10p
  meas tran first when v(out3_p)=v(out3_n) rise=8
  meas tran last  when v(out3_p)=v(out3_n) rise=18
  meas tran high  max v(out3_p) from=35n to=50n
  meas tran low   min v(out3_p) from=35n to=50n
  meas tran idd   avg vring#branch from=35n to=50n
  meas tran bias  avg v(vbp) from=35n to=50n
  if last > first
    let f0 = 10/(last-first)/1e6
    let swing = (high-low)*1e3
    let current = idd*1e3
    echo "f0_mhz_code$&present = $&f0"
    echo "swing_mv_code$&present = $&swing"
    echo "idd_ma_code$&present = $&current"
    echo "vbp_v_code$&present = $&bias"
  else
    echo "ring stopped at code $&present"
  end
  let first = 0
  let last = 0
  let index = index + 1
end
.endc
.end
