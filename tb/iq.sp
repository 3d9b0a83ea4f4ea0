lipcaplessldo iq: ground current at 0.1 mA from a transient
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
iload vout 0 0.1m
cload vout 0 100p

.option gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20n 40u 0 50n
let supply_current = -i(vin)
wrdata iq.txt supply_current
.endc
.end
