lipcaplessldo step: undershoot for a 0.1 to 20 mA load step with a 500 ns edge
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

.option gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 4u 0 1n
let gate_current = i(v.xldo.vloop)
let pass_current = -i(vin)
wrdata step.txt v(vout) gate_current pass_current
.endc
.end
