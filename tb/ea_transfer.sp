lipcaplessldo ea_transfer: amplifier output current against input error, gate held at its 1 mA level
.include ../spice/ldo.spice
.param error=0

xbias vin 0 en ib_ea ib_cac ib_det 0 bypq ldo_bias
xea vin 0 en vref vfb vout vg ib_ea ldo_ea
vin vin 0 {vdd}
ren vin en 1k
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
vfb vfb 0 {0.6+error}
vout vout 0 1.2
vg vg 0 {vdd-0.65}
* the unused bias outputs still need their load
xpc ib_cac ib_cac vin vin sg13_hv_pmos w=4u l=2u ng=1
xpd ib_det ib_det vin vin sg13_hv_pmos w=4u l=2u ng=1

.control
set num_threads=1
* positive current is sourced by the amplifier into the gate
foreach e -100 -30 -10 0 10 30 100
  alterparam error={$e}m
  reset
  op
  let out_ua = i(vg) * 1e6
  echo "gate_current_{$e}mv_ua = $&out_ua"
end
.endc
.end
