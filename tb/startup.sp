lipcaplessldo startup: output error after a 0 to VIN ramp in 10 us, EN tied to VIN
.include ../spice/ldo.spice
.param iload=0.1m

xldo vin vout vref en byp 0 ldo
vin vin 0 pwl(0 0 10u {vdd})
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
* the sink fades below 50 mV so that it cannot pull the output negative before start-up
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)
cload vout 0 100p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach load 0.1m 20m
  alterparam iload=$load
  reset
  tran 10n 20u 0 5n
  wrdata startup_{$load}.txt v(vout)
  wrdata inner_{$load}.txt v(vin) v(xldo.vg) v(xldo.vfb) v(xldo.ib_ea) v(xldo.xea.d1) v(xldo.xea.d2) v(xldo.xea.rg) v(xldo.xea.p) v(xldo.bypq) v(xldo.cap) v(xldo.xea.ramp)
end
.endc
.end
