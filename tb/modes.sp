lipcaplessldo modes: output excursion at each mode change under load
.include ../spice/ldo.spice
.param iload=1m byp_at=1 en_at=1 use_ramp=0

xldo vin vout vref en byp 0 ldo
vin vin 0 pwl(0 0 10u {vdd})
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
* BYP high from 20 to 30 us, EN low from 20 to 30 us, each when asked, with 10 ns edges
* EN follows VIN during start-up
vengate engate 0 pwl(0 1 20u 1 20.01u {1-en_at} 30u {1-en_at} 30.01u 1)
ben en0 0 v=v(vin)*v(engate)
ren en0 en 1k
vbyp byp0 0 pwl(0 0 20u 0 20.01u {vdd*byp_at} 30u {vdd*byp_at} 30.01u 0)
rbyp byp0 byp 1k
cload vout 0 100p

* fixed load, or a slow ramp from 0.1 to 20 mA and back that walks the detector through its states
.param low={use_ramp*0.1m+(1-use_ramp)*iload} high={use_ramp*20m+(1-use_ramp)*iload}
vload loadset 0 pwl(0 {low} 20u {low} 120u {high} 140u {high} 240u {low} 260u {low})
* the sink fades below 50 mV so that it cannot pull the output negative before start-up
bload vout 0 i=v(loadset)*tanh(max(v(vout),0)/50m)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(vin) v(en) v(byp) v(xldo.s1) v(xldo.s2) v(xldo.s3)

* bypass taken and released at 1 and 20 mA
alterparam en_at=0
foreach load 1m 20m
  alterparam iload=$load
  reset
  tran 10n 40u 0 5n
  wrdata modes_byp_{$load}.txt v(vout) v(byp)
end

* enable dropped and raised at 20 mA
alterparam byp_at=0
alterparam en_at=1
alterparam iload=20m
reset
tran 10n 45u 0 5n
wrdata modes_en_20m.txt v(vout) v(en)

* slow load ramp
alterparam en_at=0
alterparam use_ramp=1
reset
tran 20n 260u 0 5n
wrdata modes_ramp.txt v(vout) v(vin) v(xldo.s1) v(xldo.s2) v(xldo.s3)
.endc
.end
