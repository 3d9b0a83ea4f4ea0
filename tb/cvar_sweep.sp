lipcaplessldo cvar_sweep: rejection at 100 kHz against C_var on the whole regulator
.include ../spice/ldo.spice
.param iload=0.1m n1=0 n2=0 n3=0

xldo vin vout vref en byp 0 ldo
vin vin 0 dc {vdd} ac 1
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
* the fixed load fades below 50 mV so that it cannot pull the output negative while the operating point is sought
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)
* the staircase adds to the fixed load and is zero at every operating point
istair vout 0 pwl(0 0 30u 0 35u 0.9m 60u 0.9m 65u 9.9m 90u 9.9m 95u 19.9m
+ 120u 19.9m 125u 9.9m 150u 9.9m 155u 0.9m 180u 0.9m 185u 0 210u 0)
cload vout 0 100p
* sweep element, not part of the regulator: it adds to the bank in whatever state the detector holds
cextra vin xldo.cap 0
* test current into the gate, driven only in the run that finds the gate's transimpedance
iprobe 0 xldo.vg dc 0 ac 0

* a second bank with its plate held at the regulator's CAP level gives C_var of the state in use
* its deselected plates sit on a source of their own, so that no meter current enters the regulator
xmeter vin meter meterref xldo.s1 xldo.s2 xldo.s3 0 cvar_bank
vmeter meter 0 dc 0.4 ac 0
vmeterref meterref 0 dc 0.4 ac 0

* the detector state that the staircase reached is carried into the operating point
.nodeset v(xldo.s1)={n1*vdd} v(xldo.s2)={n2*vdd} v(xldo.s3)={n3*vdd}
.nodeset v(xldo.xdet.cmp1)={(1-n1)*vdd} v(xldo.xdet.trip1)={n1*vdd} v(xldo.xdet.g1)={(1-n1)*vdd}
.nodeset v(xldo.xdet.cmp2)={(1-n2)*vdd} v(xldo.xdet.trip2)={n2*vdd} v(xldo.xdet.g2)={(1-n2)*vdd}
.nodeset v(xldo.xdet.cmp3)={(1-n3)*vdd} v(xldo.xdet.trip3)={n3*vdd} v(xldo.xdet.g3)={(1-n3)*vdd}
* guesses for every other node; a node set twice keeps its first value
.include ../build/nodeset.inc
* the drawn cells' inner nodes have no guesses, and every ac run solves its operating point again;
* 1 Tohm from each node to ground lets Newton's method finish there instead of a transient fallback
.option rshunt=1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f cvar_sweep.txt cvar_split.txt cvar_gate.txt
if $temp > 60
  alterparam nodeset_hot=1
end

* loop counters and the operating point's figures live among the constants, which every plot sees
setplot const
let reached = vector(8)
let up_state = vector(4)
let down_state = vector(4)
let half = 0
let step = 0
let index = 0
let point = 0
let way = 0
let asked = 0
let repeated = 0
let on1 = 0
let on2 = 0
let on3 = 0
let plate = 0
let vin_dc = 0
let vg_dc = 0
let vout_dc = 0
let s1 = 0
let s2 = 0
let s3 = 0
let bank_f = 0
let load_a = 0

* staircase up to 20 mA and back down, with the state at the end of each step
alterparam guess_load=0.1m
reset
tran 100n 210u 0 5n
let half = 0.5 * v(vin)[length(v(vin)) - 1]
foreach at 29.9u 59.9u 89.9u 119.9u 119.9u 149.9u 179.9u 209.9u
  meas tran sa find v(xldo.s1) at=$at
  meas tran sb find v(xldo.s2) at=$at
  meas tran sc find v(xldo.s3) at=$at
  let reached[step] = (sa gt half) + (sb gt half) + (sc gt half)
  let step = step + 1
end
* up at 0.1, 1, 10, 20 mA, then down at 20, 10, 1, 0.1 mA
let up_state[0] = reached[0]
let up_state[1] = reached[1]
let up_state[2] = reached[2]
let up_state[3] = reached[3]
let down_state[0] = reached[7]
let down_state[1] = reached[6]
let down_state[2] = reached[5]
let down_state[3] = reached[4]

* each state that a load was reached in, held in its operating point by nodesets
foreach load 0.1m 1m 10m 20m
  let way = 0
  while way lt 2
    let asked = up_state[index]
    if way gt 0
      let asked = down_state[index]
    end
    let repeated = (way gt 0) and (down_state[index] eq up_state[index])
    if repeated = 0
      let on1 = asked gt 0
      let on2 = asked gt 1
      let on3 = asked gt 2
      alterparam n1 = $&on1
      alterparam n2 = $&on2
      alterparam n3 = $&on3
      alterparam iload=$load
      alterparam guess_load=$load
      reset
      alter cextra = 0
      op
      let plate = v(xldo.cap)
      let vin_dc = v(vin)
      let vg_dc = v(xldo.vg)
      let vout_dc = v(vout)
      let s1 = v(xldo.s1)
      let s2 = v(xldo.s2)
      let s3 = v(xldo.s3)
      alter vmeter dc = $&plate
      alter vmeterref dc = $&plate

      * the gate's transimpedance to the output, supply ripple off
      alter @vin[acmag] = 0
      alter @iprobe[acmag] = 1
      ac lin 1 100k 100k
      let gate_z = v(vout)
      wrdata cvar_gate.txt point gate_z
      alter @iprobe[acmag] = 0
      alter @vin[acmag] = 1

      * the ripple is linear in C_var, so three values of the sweep element give the null
      foreach extra 0 15f 30f
        alter cextra = $extra
        ac lin 1 100k 100k
        if $extra = 0
          let bank_f = imag(i(vmeter)) / (2 * pi * 100k)
          let load_a = $load
          let ripple = v(vout)
          let cap_ripple = v(xldo.cap)
          let vg_ripple = v(xldo.vg)
          wrdata cvar_split.txt point load_a way asked bank_f vin_dc vg_dc vout_dc s1 s2 s3 ripple cap_ripple vg_ripple
        end
        let cvar_f = bank_f + $extra
        let psr_db = vdb(vout)
        let ripple = v(vout)
        let cap_ripple = v(xldo.cap)
        wrdata cvar_sweep.txt point cvar_f psr_db ripple cap_ripple
      end
      let point = point + 1
    end
    let way = way + 1
  end
  let index = index + 1
end
.endc
.end
