lipcaplessldo loop: phase margin by the probe at the pass gate, enhancer active and bypassed
.include ../spice/ldo.spice
.include ../build/nodeset.inc
.param iload=0.1m probe_v=0 probe_i=0 bypass=0

xldo vin vout vref en byp 0 ldo loop_vac={probe_v} loop_iac={probe_i}
vin vin 0 {vdd}
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 {bypass*vdd}
rbyp byp0 byp 1k
iload vout 0 {iload}
cload vout 0 100p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* guesses of the hot corner at 1.62 V
if $temp > 60
  alterparam nodeset_hot=1
end
foreach bypassed 0 1
  alterparam bypass=$bypassed
  alterparam guess_bypass=$bypassed
  set mode = active
  if $bypassed > 0
    set mode = bypass
  end
  foreach load 0.1m 0.3m 1m 2m 3m 5m 10m 20m
    alterparam iload=$load
    alterparam guess_load=$load
    alterparam probe_v=1
    alterparam probe_i=0
    reset
    ac dec 40 1 1g
    let probe_x = v(xldo.vg_ea)
    let probe_y = v(xldo.vg)
    wrdata loop_{$mode}_{$load}_v.txt probe_x probe_y
    alterparam probe_v=0
    alterparam probe_i=1
    reset
    ac dec 40 1 1g
    let probe_i = i(v.xldo.vloop)
    wrdata loop_{$mode}_{$load}_i.txt probe_i
  end
end
.endc
.end
