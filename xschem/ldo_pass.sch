v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -220 -160 420 -160 {lab=VIN}
N 20 -160 20 -130 {lab=VIN}
N 20 -100 60 -100 {lab=VIN}
N 60 -100 60 -160 {lab=VIN}
N -220 -100 -20 -100 {lab=VG}
N 20 -70 20 -20 {lab=VOUT}
N 20 -20 200 -20 {lab=VOUT}
N 200 -20 320 -20 {lab=VOUT}
N 320 -20 420 -20 {lab=VOUT}
N 200 -20 200 0 {lab=VOUT}
N 320 -20 320 0 {lab=VOUT}
N 200 60 200 80 {lab=VFB}
N 200 80 320 80 {lab=VFB}
N 320 80 420 80 {lab=VFB}
N 320 60 320 80 {lab=VFB}
N 200 80 200 100 {lab=VFB}
N 200 160 200 200 {lab=VSS}
N -220 200 420 200 {lab=VSS}
C {iopin.sym} -220 -160 0 1 {name=p1 lab=VIN}
C {ipin.sym} -220 -100 0 0 {name=p2 lab=VG}
C {opin.sym} 420 -20 0 0 {name=p3 lab=VOUT}
C {opin.sym} 420 80 0 0 {name=p4 lab=VFB}
C {iopin.sym} -220 200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP l=0.45u w=3600u ng=360 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3.6 mm holds 20 mA at 1.5 V, ss, gate at 0.39 V;
more width slows the load step} -200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 30 0 0 {name=RT w=2.3u l=199u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 320 30 0 0 {name=CF model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF feedforward,
zero near 4 MHz} 350 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 130 0 0 {name=RB w=2.3u l=199u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {120 kohm halves of 460 um2 each,
6 mV at 3 sigma} 20 110 0 0 0.2 0.2 {}
