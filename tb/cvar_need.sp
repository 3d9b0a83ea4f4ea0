lipcaplessldo cvar_need: current needed at the gate with the current amplifier's output cut, and the detector's levels
.include ../spice/ldo.spice
.param iload=1m bypass=0

xldo vin vout vref en byp 0 ldo
vin vin 0 dc {vdd} ac 1
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 {bypass*vdd}
rbyp byp0 byp 1k
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)
cload vout 0 100p
iprobe 0 xldo.vg dc 0 ac 0

* state 0 held at every load, as the judged light loads hold it
.nodeset v(xldo.s1)=0 v(xldo.s2)=0 v(xldo.s3)=0
.nodeset v(xldo.xdet.cmp1)={vdd} v(xldo.xdet.trip1)=0 v(xldo.xdet.g1)={vdd}
.nodeset v(xldo.xdet.cmp2)={vdd} v(xldo.xdet.trip2)=0 v(xldo.xdet.g2)={vdd}
.nodeset v(xldo.xdet.cmp3)={vdd} v(xldo.xdet.trip3)=0 v(xldo.xdet.g3)={vdd}
.include ../build/nodeset.inc
* as in cvar_sweep, so that Newton's method finishes with the drawn cells' unguessed nodes
.option rshunt=1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f need_level.txt need_gate.txt need_ripple.txt
if $temp > 60
  alterparam nodeset_hot=1
end
setplot const
let load_a = 0
let mode = 0
foreach load 1m 20m
  alterparam iload=$load
  alterparam guess_load=$load

  * the detector's levels with the enhancer active
  alterparam bypass=0
  alterparam guess_bypass=0
  reset
  op
  let load_a = $load
  let vg_dc = v(xldo.vg)
  let vtrig_dc = v(xldo.xdet.vtrig)
  let vout_dc = v(vout)
  let cap_dc = v(xldo.cap)
  wrdata need_level.txt load_a vg_dc vtrig_dc vout_dc cap_dc

  * bypassed: the gate's transimpedance, then the ripple with no injection
  alterparam bypass=1
  alterparam guess_bypass=1
  reset
  alter @vin[acmag] = 0
  alter @iprobe[acmag] = 1
  ac lin 1 100k 100k
  let gate_z = v(vout)
  wrdata need_gate.txt load_a gate_z
  alter @iprobe[acmag] = 0
  alter @vin[acmag] = 1
  ac lin 1 100k 100k
  let ripple = v(vout)
  let vg_ripple = v(xldo.vg)
  let cap_ripple = v(xldo.cap)
  wrdata need_ripple.txt load_a ripple vg_ripple cap_ripple
end
.endc
.end
