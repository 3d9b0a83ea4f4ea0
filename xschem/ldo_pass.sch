v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {ipin.sym} -300 20 0 0 {name=p2 lab=VG}
C {opin.sym} -300 40 0 0 {name=p3 lab=VOUT}
C {opin.sym} -300 60 0 0 {name=p4 lab=VFB}
C {iopin.sym} -300 80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.45u w=3600u ng=360 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 50 {lab=VOUT}
C {lab_pin.sym} 20 50 0 0 {name=l1 sig_type=std_logic lab=VOUT}
N -20 0 -40 0 {lab=VG}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=VG}
N 20 -30 20 -50 {lab=VIN}
C {lab_pin.sym} 20 -50 0 0 {name=l3 sig_type=std_logic lab=VIN}
N 20 0 40 0 {lab=VIN}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {3.6 mm holds 20 mA at 1.5 v ss with the gate at 0.39 v; more width slows the load step} -40 62 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RT w=2.3u l=199u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 260 -30 260 -50 {lab=VOUT}
C {lab_pin.sym} 260 -50 0 0 {name=l5 sig_type=std_logic lab=VOUT}
N 260 30 260 50 {lab=VFB}
C {lab_pin.sym} 260 50 0 0 {name=l6 sig_type=std_logic lab=VFB}
T {120 kohm halves of 460 um2 each for 6 mV at 3 sigma} 220 62 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=RB w=2.3u l=199u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 520 -30 520 -50 {lab=VFB}
C {lab_pin.sym} 520 -50 0 0 {name=l7 sig_type=std_logic lab=VFB}
N 520 30 520 50 {lab=VSS}
C {lab_pin.sym} 520 50 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CF model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 780 -30 780 -50 {lab=VOUT}
C {lab_pin.sym} 780 -50 0 0 {name=l9 sig_type=std_logic lab=VOUT}
N 780 30 780 50 {lab=VFB}
C {lab_pin.sym} 780 50 0 0 {name=l10 sig_type=std_logic lab=VFB}
T {0.3 pF feedforward, zero near 4 MHz} 740 62 0 0 0.15 0.15 {}
