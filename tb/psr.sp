lipcaplessldo psr: rejection at 100 kHz, each load reached from below, from above and by start-up
.include ../spice/ldo.spice
.param iload=0 bypass=0 n1=0 n2=0 n3=0 ramp=0

xldo vin vout vref en byp 0 ldo
vin vin 0 dc {vdd} ac 1 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 {bypass*vdd}
rbyp byp0 byp 1k
cload vout 0 100p

* the staircase adds to a fixed load of 0.1 mA and is zero at every operating point
istair vout 0 pwl(0 0 30u 0 35u 0.9m 60u 0.9m 65u 9.9m 90u 9.9m 95u 19.9m
+ 120u 19.9m 125u 9.9m 150u 9.9m 155u 0.9m 180u 0.9m 185u 0 210u 0)
* the fixed load fades below 50 mV so that it cannot pull the output negative during start-up
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)

* the detector state that a transient reached is carried into the operating point
.nodeset v(xldo.s1)={n1*vdd} v(xldo.s2)={n2*vdd} v(xldo.s3)={n3*vdd}
.nodeset v(xldo.xdet.cmp1)={(1-n1)*vdd} v(xldo.xdet.trip1)={n1*vdd} v(xldo.xdet.g1)={(1-n1)*vdd}
.nodeset v(xldo.xdet.cmp2)={(1-n2)*vdd} v(xldo.xdet.trip2)={n2*vdd} v(xldo.xdet.g2)={(1-n2)*vdd}
.nodeset v(xldo.xdet.cmp3)={(1-n3)*vdd} v(xldo.xdet.trip3)={n3*vdd} v(xldo.xdet.g3)={(1-n3)*vdd}
* guesses for every other node; a node set twice keeps its first value
.include ../build/nodeset.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f psr_stair.txt psr_start.txt psr_op.txt psr_ac.txt psr_bypass.txt

* start-up at full load
alterparam iload=20m
alterparam ramp=1
reset
tran 20n 30u 0 5n uic
wrdata psr_start.txt v(vin) v(xldo.s1) v(xldo.s2) v(xldo.s3)
let half = 0.5 * v(vin)[length(v(vin)) - 1]
meas tran sa find v(xldo.s1) at=29.9u
meas tran sb find v(xldo.s2) at=29.9u
meas tran sc find v(xldo.s3) at=29.9u
let state = (sa gt half) + (sb gt half) + (sc gt half)
set start = "$&state"
alterparam ramp=0
alterparam iload=0.1m

* guesses of the hot corner at 1.62 V
if $temp > 60
  alterparam nodeset_hot=1
end
alterparam guess_load=0.1m
reset

* staircase up to 20 mA and back down, with the state at the end of each step
tran 100n 210u 0 5n
wrdata psr_stair.txt v(vin) v(xldo.s1) v(xldo.s2) v(xldo.s3)
let half = 0.5 * v(vin)[length(v(vin)) - 1]
let step = 0
foreach at 29.9u 59.9u 89.9u 119.9u 149.9u 179.9u 209.9u
  meas tran sa find v(xldo.s1) at=$at
  meas tran sb find v(xldo.s2) at=$at
  meas tran sc find v(xldo.s3) at=$at
  let state = (sa gt half) + (sb gt half) + (sc gt half)
  set stair$&step = "$&state"
  let step = step + 1
end


* each state that a load was reached in, held in its operating point by nodesets
foreach state $stair0 $stair6
  alterparam iload=0.1m
  alterparam guess_load=0.1m
  let asked = $state
  if asked > 0
    alterparam n1=1
  else
    alterparam n1=0
  end
  if asked > 1
    alterparam n2=1
  else
    alterparam n2=0
  end
  if asked > 2
    alterparam n3=1
  else
    alterparam n3=0
  end
  reset
  op
  let load_a = 0.1m
  let asked = $state
  let vin_dc = v(vin)
  let s1 = v(xldo.s1)
  let s2 = v(xldo.s2)
  let s3 = v(xldo.s3)
  wrdata psr_op.txt load_a asked vin_dc s1 s2 s3
  ac lin 1 100k 100k
  let psr_db = vdb(vout)
  wrdata psr_ac.txt psr_db
end
foreach state $stair1 $stair5
  alterparam iload=1m
  alterparam guess_load=1m
  let asked = $state
  if asked > 0
    alterparam n1=1
  else
    alterparam n1=0
  end
  if asked > 1
    alterparam n2=1
  else
    alterparam n2=0
  end
  if asked > 2
    alterparam n3=1
  else
    alterparam n3=0
  end
  reset
  op
  let load_a = 1m
  let asked = $state
  let vin_dc = v(vin)
  let s1 = v(xldo.s1)
  let s2 = v(xldo.s2)
  let s3 = v(xldo.s3)
  wrdata psr_op.txt load_a asked vin_dc s1 s2 s3
  ac lin 1 100k 100k
  let psr_db = vdb(vout)
  wrdata psr_ac.txt psr_db
end
foreach state $stair2 $stair4
  alterparam iload=10m
  alterparam guess_load=10m
  let asked = $state
  if asked > 0
    alterparam n1=1
  else
    alterparam n1=0
  end
  if asked > 1
    alterparam n2=1
  else
    alterparam n2=0
  end
  if asked > 2
    alterparam n3=1
  else
    alterparam n3=0
  end
  reset
  op
  let load_a = 10m
  let asked = $state
  let vin_dc = v(vin)
  let s1 = v(xldo.s1)
  let s2 = v(xldo.s2)
  let s3 = v(xldo.s3)
  wrdata psr_op.txt load_a asked vin_dc s1 s2 s3
  ac lin 1 100k 100k
  let psr_db = vdb(vout)
  wrdata psr_ac.txt psr_db
end
foreach state $stair3 $start
  alterparam iload=20m
  alterparam guess_load=20m
  let asked = $state
  if asked > 0
    alterparam n1=1
  else
    alterparam n1=0
  end
  if asked > 1
    alterparam n2=1
  else
    alterparam n2=0
  end
  if asked > 2
    alterparam n3=1
  else
    alterparam n3=0
  end
  reset
  op
  let load_a = 20m
  let asked = $state
  let vin_dc = v(vin)
  let s1 = v(xldo.s1)
  let s2 = v(xldo.s2)
  let s3 = v(xldo.s3)
  wrdata psr_op.txt load_a asked vin_dc s1 s2 s3
  ac lin 1 100k 100k
  let psr_db = vdb(vout)
  wrdata psr_ac.txt psr_db
end

* bypassed, where the detector is held off
alterparam n1=0
alterparam n2=0
alterparam n3=0
alterparam bypass=1
alterparam guess_bypass=1
foreach load 0.1m 1m 10m 20m
  alterparam iload=$load
  alterparam guess_load=$load
  reset
  ac lin 1 100k 100k
  let load_a = $load
  let psr_db = vdb(vout)
  wrdata psr_bypass.txt load_a psr_db
end
.endc
.end
