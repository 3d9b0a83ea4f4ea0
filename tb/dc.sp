lipcaplessldo dc: output error over load, read at the end of each stair after start-up
.include ../spice/ldo.spice

xldo vin vout vref en byp 0 ldo
vin vin 0 pwl(0 0 10u {vdd})
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
cload vout 0 100p

* start-up at 0.1 mA, then stairs of 8 us at 1, 10 and 20 mA with 200 ns edges
* the sink fades below 50 mV so that it cannot pull the output negative before start-up
bload vout 0 i=v(stair)*tanh(max(v(vout),0)/50m)
vstair stair 0 pwl(0 0.1m 20u 0.1m 20.2u 1m 28u 1m 28.2u 10m 36u 10m 36.2u 20m)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(stair)
tran 20n 44u 0 5n
wrdata dc.txt v(vout) v(stair)
.endc
.end
