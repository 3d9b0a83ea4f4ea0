.include cac.spice

.subckt ldo VIN VOUT VREF EN BYP VSS loop_vac=0 loop_iac=0 tge_vac=0 tge_iac=0
xbias VIN VSS EN ib_ea ib_cac ib_det BYP bypq ldo_bias
xea VIN VSS EN VREF VFB VOUT vg_ea ib_ea ldo_ea

* loop probe: every path of the regulation loop passes the amplifier output
vloop vg_ea vg dc 0 ac {loop_vac}
iloop 0 vg dc 0 ac {loop_iac}

xpass VIN vg VOUT VFB VSS ldo_pass
* the current amplifier takes BYP through the bias block, which holds it off for a few us after EN
xcac VIN VSS EN bypq cap vg ib_cac cref cac tge_vac={tge_vac} tge_iac={tge_iac}
xcvar VIN cap cref s1 s2 s3 VSS cvar_bank
xdet VIN VSS EN BYP vg VOUT ib_det s1 s2 s3 region_det

* estimated wire loads
xwvg vg VSS cparasitic c=150f
xwvgea vg_ea VSS cparasitic c=20f
xwvout VOUT VSS cparasitic c=300f
xwvfb VFB VSS cparasitic c=15f
* cap between the two drawn cells; the wiring inside them comes with their extraction
xwcap cap VSS cparasitic c=10f
xwib1 ib_ea VSS cparasitic c=20f
xwib2 ib_cac VSS cparasitic c=20f
xwib3 ib_det VSS cparasitic c=20f
xws1 s1 VSS cparasitic c=5f
xws2 s2 VSS cparasitic c=5f
xws3 s3 VSS cparasitic c=5f
xwbypq bypq VSS cparasitic c=5f
.ends
