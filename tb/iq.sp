lipcaplessldo iq: ground current at 0.1 mA from a transient after start-up
.include ../spice/ldo.spice

xldo vin vout vref en byp 0 ldo
vin vin 0 pwl(0 0 10u {vdd})
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
* the sink fades below 50 mV so that it cannot pull the output negative before start-up
bload vout 0 i=0.1m*tanh(max(v(vout),0)/50m)
cload vout 0 100p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vin)
tran 20n 50u 0 5n
let supply_current = -i(vin)
wrdata iq.txt supply_current
.endc
.end
