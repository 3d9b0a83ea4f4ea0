lipcaplessldo review: reference currents and the enhancer hold after a supply ramp and at each EN edge, tt at three temperatures
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../build/netlist/ldo_bias.spice
.option method=gear reltol=1e-4

* each output sinks from a diode like the one its block mirrors from
xbias vin 0 en ib_ea ib_cac ib_det 0 bypq ldo_bias
vea ea ib_ea 0
vcac cac ib_cac 0
vdet det ib_det 0
xload_ea ea ea vin vin sg13_hv_pmos w=4u l=2u ng=1 m=1
xload_cac cac cac vin vin sg13_hv_pmos w=2u l=2u ng=1 m=1
xload_det det det vin vin sg13_hv_pmos w=10u l=4u ng=10 m=1

* supply ramp with EN tied to VIN, then EN low from 20 to 30 us through 1 kOhm with 10 ns edges
vin vin 0 pwl(0 0 10u 1.8)
vgate gate 0 pwl(0 1 20u 1 20.01u 0 30u 0 30.01u 1)
ben en0 0 v=v(vin)*v(gate)
ren en0 en 1k

.control
set num_threads=1
foreach celsius -20 27 105
  reset
  option temp=$celsius
  tran 5n 45u 0 5n
  meas tran ea find i(vea) at=19.9u
  meas tran cac find i(vcac) at=19.9u
  meas tran det find i(vdet) at=19.9u
  meas tran off find i(vea) at=29.9u
  meas tran peak max i(vea) from=30u to=45u
  meas tran settled find i(vea) at=44.9u
  meas tran ramp_time when i(vea)=0.9*ea rise=1
  meas tran enable_time when i(vea)=0.9*settled rise=1 from=30u
  meas tran start_release when v(bypq)=0.5*v(vin) fall=1
  meas tran hold_off find v(bypq) at=29.9u
  meas tran enable_release when v(bypq)=0.9 fall=1 from=30u
  let ea_ua = ea * 1e6
  let cac_ua = cac * 1e6
  let det_ua = det * 1e6
  let off_na = off * 1e9
  let start_vin = ramp_time / 10e-6 * 1.8
  let enable_us = (enable_time - 30e-6) * 1e6
  let overshoot_pct = (peak / settled - 1) * 100
  let start_hold_us = start_release * 1e6
  let enable_hold_us = (enable_release - 30e-6) * 1e6
  echo "temp $celsius ea_ua $&ea_ua cac_ua $&cac_ua det_ua $&det_ua off_na $&off_na start_vin $&start_vin enable_us $&enable_us overshoot_pct $&overshoot_pct start_hold_us $&start_hold_us enable_hold_us $&enable_hold_us hold_off_v $&hold_off"
end
.endc
.end
