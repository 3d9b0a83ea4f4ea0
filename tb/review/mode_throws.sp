lipcaplessldo review: inner nodes of the enhancer across one mode change at one corner
.include ../../spice/ldo.spice
* event 1 releases BYP at 30 us with the load fixed; event 2 is the slow load ramp of the modes bench
* join_at holds the bank's section lines low until that time; 0 leaves them wired to the detector
.param event=1 iload=20m join_at=0 tstop=34u
.csparam tstop={tstop}
.csparam event={event}

* the regulator as in ldo, with current probes at the current amplifier output and at the bank's CAP and CREF pins
.subckt ldo_probe VIN VOUT VREF EN BYP VSS
xbias VIN VSS EN ib_ea ib_cac ib_det BYP bypq ldo_bias
xea VIN VSS EN VREF VFB VOUT vg ib_ea ldo_ea
xpass VIN vg VOUT VFB VSS ldo_pass
xcore VIN VSS EN bypq cap vg_cac ib_cac ta ta cref cac_core
vcacout vg_cac vg 0
xcvar VIN cap_bank cref_bank s1 s2 s3 VSS cvar_bank
vbankcap cap cap_bank 0
vbankcref cref cref_bank 0
xdet VIN VSS EN BYP vg VOUT ib_det s1d s2d s3d region_det
rdirect1 s1d s1 {1+1g*(join_at>0)}
rdirect2 s2d s2 {1+1g*(join_at>0)}
rdirect3 s3d s3 {1+1g*(join_at>0)}
bheld1 s1h VSS v=v(s1d)*min(max((time-join_at)/10n,0),1)
bheld2 s2h VSS v=v(s2d)*min(max((time-join_at)/10n,0),1)
bheld3 s3h VSS v=v(s3d)*min(max((time-join_at)/10n,0),1)
rheld1 s1h s1 {1k+1g*(join_at<=0)}
rheld2 s2h s2 {1k+1g*(join_at<=0)}
rheld3 s3h s3 {1k+1g*(join_at<=0)}
xwvg vg VSS cparasitic c=150f
xwvgea vg VSS cparasitic c=20f
xwvout VOUT VSS cparasitic c=300f
xwvfb VFB VSS cparasitic c=15f
xwcap cap VSS cparasitic c=10f
xwib1 ib_ea VSS cparasitic c=20f
xwib2 ib_cac VSS cparasitic c=20f
xwib3 ib_det VSS cparasitic c=20f
xws1 s1 VSS cparasitic c=5f
xws2 s2 VSS cparasitic c=5f
xws3 s3 VSS cparasitic c=5f
xwbypq bypq VSS cparasitic c=5f
.ends

xldo vin vout vref en byp 0 ldo_probe
vin vin 0 pwl(0 0 10u {vdd})
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 pwl(0 0 20u 0 20.01u {vdd*(event==1)} 30u {vdd*(event==1)} 30.01u 0)
rbyp byp0 byp 1k
cload vout 0 100p

.param low={(event==2)*0.1m+(event==1)*iload} high={(event==2)*20m+(event==1)*iload}
vload loadset 0 pwl(0 {low} 20u {low} 120u {high} 140u {high} 240u {low} 260u {low})
bload vout 0 i=v(loadset)*tanh(max(v(vout),0)/50m)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(xldo.vg) v(byp) v(xldo.bypq) v(xldo.cap) v(xldo.cref) v(xldo.s1) v(xldo.s2) v(xldo.s3) v(xldo.s1d) v(xldo.s2d)
+ i(v.xldo.vcacout) i(v.xldo.vbankcap) i(v.xldo.vbankcref)
+ v(xldo.xcvar.plate1) v(xldo.xcvar.plate2) v(xldo.xcvar.plate3)
+ v(xldo.xcvar.xsw1_net8) v(xldo.xcvar.xsw1_net9) v(xldo.xcvar.xsw1_net3) v(xldo.xcvar.xsw1_net5)
+ v(xldo.xcvar.xsw2_net8) v(xldo.xcvar.xsw2_net9) v(xldo.xcvar.xsw2_net3) v(xldo.xcvar.xsw2_net5)
+ v(xldo.xcore.on) v(xldo.xcore.onb) v(xldo.xcore.snko) v(xldo.xcore.srco) v(xldo.xcore.d1) v(xldo.xcore.d1r) v(xldo.ta) v(xldo.xea.p)
tran 10n $&tstop 0 5n
wrdata throws.txt v(vout) v(xldo.vg) v(byp) v(xldo.bypq) v(xldo.cap) v(xldo.cref) v(xldo.s1) v(xldo.s2) v(xldo.s3)
+ i(v.xldo.vcacout) i(v.xldo.vbankcap) i(v.xldo.vbankcref)
+ v(xldo.xcvar.plate1) v(xldo.xcvar.plate2) v(xldo.xcvar.plate3)
+ v(xldo.xcvar.xsw1_net8) v(xldo.xcvar.xsw1_net9) v(xldo.xcvar.xsw1_net3) v(xldo.xcvar.xsw1_net5)
+ v(xldo.xcvar.xsw2_net8) v(xldo.xcvar.xsw2_net9) v(xldo.xcvar.xsw2_net3) v(xldo.xcvar.xsw2_net5)
+ v(xldo.xcore.on) v(xldo.xcore.onb) v(xldo.xcore.snko) v(xldo.xcore.srco) v(xldo.xcore.d1) v(xldo.xcore.d1r) v(xldo.ta) v(xldo.xea.p)
.endc
.end
