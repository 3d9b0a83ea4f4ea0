lipcaplessldo loop: phase margin by the probe at the pass gate
.include ../spice/ldo.spice
.include ../build/nodeset.inc
.param iload=0.1m probe_v=0 probe_i=0

xldo vin vout vref en byp 0 ldo loop_vac={probe_v} loop_iac={probe_i}
vin vin 0 {vdd}
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
iload vout 0 {iload}
cload vout 0 100p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach load 0.1m 1m 10m 20m
  alterparam iload=$load
  alterparam probe_v=1
  alterparam probe_i=0
  reset
  ac dec 40 1 1g
  let probe_x = v(xldo.vg_ea)
  let probe_y = v(xldo.vg)
  wrdata loop_{$load}_v.txt probe_x probe_y
  alterparam probe_v=0
  alterparam probe_i=1
  reset
  ac dec 40 1 1g
  let probe_i = i(v.xldo.vloop)
  wrdata loop_{$load}_i.txt probe_i
end
.endc
.end
