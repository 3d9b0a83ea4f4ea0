lipcaplessldo line: output at 1.5 V input less output at 1.8 V, 20 mA, after start-up and a slow ramp
.include ../spice/ldo.spice

xldo vin vout vref en byp 0 ldo
* start-up to 1.8 V, then 30 mV/us down to 1.5 V
vin vin 0 pwl(0 0 10u 1.8 20u 1.8 30u 1.5)
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
* the sink fades below 50 mV so that it cannot pull the output negative before start-up
bload vout 0 i=20m*tanh(max(v(vout),0)/50m)
cload vout 0 100p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(vin)
tran 20n 40u 0 5n
wrdata line.txt v(vin) v(vout)
.endc
.end
