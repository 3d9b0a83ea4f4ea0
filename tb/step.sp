lipcaplessldo step: undershoot for a 0.1 to 20 mA load step with a 500 ns edge, over 10 us
.include ../spice/ldo.spice
.include ../build/nodeset.inc

xldo vin vout vref en byp 0 ldo
vin vin 0 {vdd}
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
iload vout 0 pwl(0 0.1m 1u 0.1m 1.5u 20m)
cload vout 0 100p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* guesses of the hot corner at 1.62 V
if $temp > 60
  alterparam nodeset_hot=1
end
alterparam guess_load=0.1m
reset
save v(vout) v(vin) i(v.xldo.vloop) i(vin) v(xldo.s1) v(xldo.s2) v(xldo.s3)
tran 1n 11u 0 1n
let gate_current = i(v.xldo.vloop)
let pass_current = -i(vin)
wrdata step.txt v(vout) gate_current pass_current v(vin) v(xldo.s1) v(xldo.s2) v(xldo.s3)
.endc
.end
