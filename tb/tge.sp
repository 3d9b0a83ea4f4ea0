lipcaplessldo tge: phase margin of the current amplifier's transconductance-enhancing loop in each C_var state
.include ../spice/ldo.spice
.param probe_v=0 probe_i=0 n1=0 n2=0 n3=0

* Newton's method found no operating point for the drawn amplifier at tt, ss_cold and ff_hot, and the
* transient fallback stood in; 10 Gohm from each node to ground lets it finish at every corner and
* reads about 1 degree more margin (71.7 against 70.8 at ss_hot, which needed no fallback)
.option rshunt=1e10

* block bench: bias, current amplifier and C_var bank, with the gate held at its 1 mA level
xbias vin 0 en ib_ea ib_cac ib_det byp bypq ldo_bias
xcac vin 0 en bypq cap vg ib_cac cref cac tge_vac={probe_v} tge_iac={probe_i}
xcvar vin cap cref s1 s2 s3 0 cvar_bank
vin vin 0 {vdd}
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
vs1 s10 0 {n1*vdd}
rs1 s10 s1 1k
vs2 s20 0 {n2*vdd}
rs2 s20 s2 1k
vs3 s30 0 {n3*vdd}
rs3 s30 s3 1k
vg vg 0 {vdd-0.65}
* the unused bias outputs still need their load
xpa ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=2u ng=1
xpd ib_det ib_det vin vin sg13_hv_pmos w=4u l=2u ng=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach state 0 1 2 3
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
  alterparam probe_v=1
  alterparam probe_i=0
  reset
  ac dec 40 1 1g
  let probe_x = v(xcac.ta)
  let probe_y = v(xcac.tb)
  wrdata tge_s{$state}_v.txt probe_x probe_y
  alterparam probe_v=0
  alterparam probe_i=1
  reset
  ac dec 40 1 1g
  let probe_i = i(v.xcac.vtge)
  wrdata tge_s{$state}_i.txt probe_i
end
.endc
.end
