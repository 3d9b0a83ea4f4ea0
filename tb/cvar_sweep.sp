lipcaplessldo cvar_sweep: rejection at 100 kHz against C_var on the whole regulator
.include ../spice/ldo.spice
.include ../build/nodeset.inc
.param iload=0.1m

xldo vin vout vref en byp 0 ldo
vin vin 0 dc {vdd} ac 1
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
iload vout 0 {iload}
cload vout 0 100p
* sweep element, not part of the regulator: it adds to the bank in whatever state the detector holds
cextra vin xldo.cap 0

* a second bank with its plate held at the regulator's CAP level gives C_var of the state in use
* its deselected plates sit on a source of their own, so that no meter current enters the regulator
xmeter vin meter meterref xldo.s1 xldo.s2 xldo.s3 0 cvar_bank
vmeter meter 0 dc 0.4 ac 0
vmeterref meterref 0 dc 0.4 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f cvar_sweep.txt
foreach load 0.1m 1m 10m 20m
  alterparam iload=$load
  reset
  alter cextra = 0
  op
  let plate = v(xldo.cap)
  alter vmeter dc = $&plate
  alter vmeterref dc = $&plate
  ac lin 1 100k 100k
  let bank = imag(i(vmeter)) / (2 * pi * 100k)
  set bank_value = $&bank
  foreach target 6f 8f 10f 12f 14f 16f 18f 20f 22f 25f 28f 32f 36f 40f 45f 50f
    let extra = $target - $bank_value
    alter cextra = $&extra
    ac lin 1 100k 100k
    let load_a = $load
    let cvar_f = $target
    let bank_f = $bank_value
    let psr_db = vdb(vout)
    wrdata cvar_sweep.txt load_a bank_f cvar_f psr_db
  end
end
.endc
.end
