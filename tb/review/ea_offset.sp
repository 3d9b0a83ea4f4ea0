lipcaplessldo review: output error from the error amplifier and divider over 30 mismatch samples
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include ../../../build/netlist/ldo_bias.spice
.include ../../../build/netlist/ldo_ea.spice
.include ../../../build/netlist/ldo_pass.spice
.temp 27

xbias vin 0 vin ib_ea ib_cac ib_det 0 bypq ldo_bias
xea vin 0 vin vref vfb vout vg ib_ea ldo_ea
xpass vin vg vout vfb 0 ldo_pass
vin vin 0 pwl(0 0 10u 1.8)
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
iload vout 0 1m
cload vout 0 100p

* the other bias outputs keep their own diode loads
xpc ib_cac ib_cac vin vin sg13_hv_pmos w=4u l=2u ng=1
xpd ib_det ib_det vin vin sg13_hv_pmos w=4u l=2u ng=1

.option method=gear reltol=1e-4
.control
set num_threads=1
let seed = 1
while seed <= 30
  setseed $&seed
  reset
  tran 50n 30u 0 50n uic
  meas tran vout_settled avg v(vout) from=28u to=30u
  let output_error_mv = (vout_settled - 1.2) * 1000
  echo "sample $&seed output_error_mv $&output_error_mv"
  destroy all
  let seed = seed + 1
end
.endc
.end
