lipcaplessldo cac_gain: current gain of the current amplifier from CAP into the pass gate
.include ../build/netlist/ldo_bias.spice
.include ../build/netlist/ldo_pass.spice
.include ../build/netlist/cvar_bank.spice
.include ../build/netlist/cac_core.spice
.include ../spice/cac.spice

* amplifier with its bias and the C_var bank in state 0, loaded by the pass gate
xbias vin 0 en ib_ea ib_cac ib_det byp bypq ldo_bias
xcac vin 0 en bypq cap vg_amp ib_cac cref cac
xcvar vin cap cref 0 0 0 0 cvar_bank
xpass vin vg vout vfb 0 ldo_pass
vin vin 0 {vdd}
ren vin en 1k
rbyp byp 0 1k
vout vout 0 1.2
vsense vg_amp vg 0
iin 0 cap dc 0 ac 1

* the unused bias outputs still need their load
xpa ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=2u ng=1
xpd ib_det ib_det vin vin sg13_hv_pmos w=4u l=2u ng=1

* gate held at its 1 mA level at DC only, a level per corner from the regulator's operating points
* The gate source reaches the gate through 1 MH, which is open from 1 kHz up, so the gate node
* keeps its own impedance in the AC run.
bgate gate_bias 0 v=vdd < 1.7 ? (temper > 60 ? 0.9939 : 0.8564) : (vdd < 1.9 ? 1.1479 : 1.4827)
lgate gate_bias vg 1e6

* bias guesses from the regulator's operating points at each corner, so that Newton's method
* starts from a running beta multiplier
.param hot=0
.nodeset v(xbias.gatep)={vdd < 1.7 ? (hot > 0.5 ? 0.771 : 0.702) : (vdd < 1.9 ? 0.946 : 1.205)}
.nodeset v(xbias.gaten)={vdd < 1.7 ? (hot > 0.5 ? 0.518 : 0.638) : (vdd < 1.9 ? 0.557 : 0.440)}
.nodeset v(ib_cac)={vdd < 1.7 ? (hot > 0.5 ? 0.734 : 0.642) : (vdd < 1.9 ? 0.899 : 1.183)}
.nodeset v(cap)={vdd < 1.7 ? (hot > 0.5 ? 0.591 : 0.687) : (vdd < 1.9 ? 0.619 : 0.508)}

* The start-up hold capacitor is charged by a current source alone once EN is high, so at DC it
* sits at VIN with no path to pin it, and at tt Newton's method found no point without this guess.
.nodeset v(xbias.hold)={vdd}

.control
set num_threads=1
if $temp > 60
  alterparam hot=1
  reset
end
op
let pass_ma = i(vout) * 1e3
let gate_v = v(vg)
print pass_ma gate_v
ac dec 20 1k 10meg
let gain = mag(i(vsense))
let phase = 180 / pi * cph(i(vsense))
meas ac gain_100khz find gain at=100k
meas ac phase_100khz_deg find phase at=100k
meas ac gain_10khz find gain at=10k
meas ac gain_2mhz find gain at=2meg
.endc
.end
