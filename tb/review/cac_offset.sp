lipcaplessldo review: DC current of the current amplifier into the gate over 30 mismatch samples
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include ../../../build/netlist/ldo_bias.spice
.include ../../../build/netlist/cac_core.spice
.include ../../../build/netlist/cvar_bank.spice
.include ../../../spice/cac.spice
.param gate=0.82
.temp 27

xbias vin 0 vin ib_ea ib_cac ib_det 0 bypq ldo_bias
xcac vin 0 vin bypq cap vg ib_cac cref cac
xcvar vin cap cref 0 0 0 0 cvar_bank
vin vin 0 1.8
vg vg 0 {gate}
xpa ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=2u ng=1
xpd ib_det ib_det vin vin sg13_hv_pmos w=4u l=2u ng=1

.control
set num_threads=1
* gate levels of 0.1 mA and 20 mA at tt, 1.8 V
foreach level 1.27 0.82
  alterparam gate=$level
  let seed = 1
  while seed <= 30
    setseed $&seed
    reset
    op
    let into_gate_na = -i(vg) * 1e9
    echo "sample $&seed gate $level into_gate_na $&into_gate_na"
    let seed = seed + 1
  end
end
.endc
.end
