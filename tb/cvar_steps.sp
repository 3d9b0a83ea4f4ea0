lipcaplessldo cvar_steps: C_var of each state at 100 kHz, from the AC current into a held CAP
.param level=0.65 b1=0 b2=0 b3=0

xbank vin cap cref s1 s2 s3 0 cvar_bank
vin vin 0 dc {vdd} ac 1
vlevel bias 0 dc {level}
vmeter cap bias dc 0
vcref cref 0 dc {level}

* select lines at VIN level, ripple included, through the detector's 1 kOhm
es1 s1d 0 vin 0 {b1}
es2 s2d 0 vin 0 {b2}
es3 s3d 0 vin 0 {b3}
rs1 s1d s1 1k
rs2 s2d s2 1k
rs3 s3d s3 1k

.control
set num_threads=1
let probe_hz = 100k
let levels = vector(3)
let levels[0] = 0.5
let levels[1] = 0.65
let levels[2] = 0.8
let codes = vector(12)
let c_ff = vector(12)
let lag_deg = vector(12)

let n = 0
while n < 3
  let plate = levels[n]
  alterparam level = $&plate
  let state = 0
  while state < 4
    let on1 = state >= 1
    let on2 = state >= 2
    let on3 = state >= 3
    alterparam b1 = $&on1
    alterparam b2 = $&on2
    alterparam b3 = $&on3
    reset
    ac lin 1 100k 100k
    let k = n * 4 + state
    let c_ff[k] = imag(i(vmeter)) / (2 * pi * probe_hz) * 1e15
    let lag_deg[k] = 90 - cph(i(vmeter)) * 180 / pi
    destroy ac1
    let state = state + 1
  end
  let n = n + 1
end

* states at the middle level
let c_s0_ff = c_ff[4]
let c_s1_ff = c_ff[5]
let c_s2_ff = c_ff[6]
let c_s3_ff = c_ff[7]

* smallest adjacent ratio over every level
let ratio_min = 1e9
let ratio_max = 0
let n = 0
while n < 3
  let state = 1
  while state < 4
    let ratio = c_ff[n * 4 + state] / c_ff[n * 4 + state - 1]
    if ratio < ratio_min
      let ratio_min = ratio
    end
    if ratio > ratio_max
      let ratio_max = ratio
    end
    let state = state + 1
  end
  let n = n + 1
end
let lag_max_deg = vecmax(lag_deg)

print c_ff
print lag_deg
print c_s0_ff c_s1_ff c_s2_ff c_s3_ff
print ratio_min ratio_max lag_max_deg
.endc
.end
