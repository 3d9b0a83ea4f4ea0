lipcaplessldo review: divider ratio error at the output over 30 mismatch samples
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include ../../../build/netlist/ldo_pass.spice
.temp 27

xpass vin vg vout vfb 0 ldo_pass
vin vin 0 1.8
vg vg 0 1.8
vout vout 0 1.2

.control
set num_threads=1
let seed = 1
while seed <= 30
  setseed $&seed
  reset
  op
  let output_error_mv = (0.6 / v(vfb) * 1.2 - 1.2) * 1000
  echo "sample $&seed output_error_mv $&output_error_mv"
  let seed = seed + 1
end
.endc
.end
