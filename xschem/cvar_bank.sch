v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -250 0 0 {name=MB[12:1] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {base, 12 units
near 24 fF at tt
accumulation pmos unit,
gate on vin, well on plate} -360 -200 0 0 0.2 0.2 {}
C {cvar_switch.sym} 350 0 0 0 {name=xsw1}
C {lab_pin.sym} 270 0 0 0 {name=ls1 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 -250 0 0 {name=MS1_[5:1] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 550 -20 0 0 {name=lp1 sig_type=std_logic lab=PLATE1}
T {section 1, 5 units
same unit as the base} 550 -200 0 0 0.2 0.2 {}
C {cvar_switch.sym} 950 0 0 0 {name=xsw2}
C {lab_pin.sym} 870 0 0 0 {name=ls2 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -250 0 0 {name=MS2_[7:1] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1150 -20 0 0 {name=lp2 sig_type=std_logic lab=PLATE2}
T {section 2, 7 units
same unit as the base} 1150 -200 0 0 0.2 0.2 {}
C {cvar_switch.sym} 1550 0 0 0 {name=xsw3}
C {lab_pin.sym} 1470 0 0 0 {name=ls3 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1810 -250 0 0 {name=MS3_[9:1] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1750 -20 0 0 {name=lp3 sig_type=std_logic lab=PLATE3}
T {section 3, 9 units
same unit as the base} 1750 -200 0 0 0.2 0.2 {}
C {iopin.sym} -420 -420 0 1 {name=pVIN lab=VIN}
C {iopin.sym} -420 100 0 1 {name=pCAP lab=CAP}
C {ipin.sym} 200 160 0 0 {name=pCREF lab=CREF}
C {iopin.sym} -420 300 0 1 {name=pVSS lab=VSS}
C {ipin.sym} -420 -60 0 0 {name=pS1 lab=S1}
C {ipin.sym} -420 -20 0 0 {name=pS2 lab=S2}
C {ipin.sym} -420 20 0 0 {name=pS3 lab=S3}
T {each section joins cap when its s is high,
otherwise its plate is held at cref,
a copy of cap level, so a step moves no charge} 200 220 0 0 0.2 0.2 {}
N -320 -250 -320 -420 {}
N -280 -280 -280 -310 {}
N -280 -310 -250 -310 {}
N -250 -310 -250 -250 {}
N -250 -250 -280 -250 {}
N -280 -280 -280 -250 {}
N -280 -250 -280 -220 {}
N -280 -220 -280 100 {}
N 350 -60 350 -420 {}
N 350 60 350 300 {}
N 430 0 470 0 {}
N 470 0 470 100 {}
N 430 20 450 20 {}
N 450 20 450 160 {}
N 590 -250 590 -420 {}
N 630 -280 630 -310 {}
N 630 -310 660 -310 {}
N 660 -310 660 -250 {}
N 660 -250 630 -250 {}
N 630 -280 630 -250 {}
N 630 -250 630 -220 {}
N 630 -220 630 -20 {}
N 430 -20 630 -20 {}
N 950 -60 950 -420 {}
N 950 60 950 300 {}
N 1030 0 1070 0 {}
N 1070 0 1070 100 {}
N 1030 20 1050 20 {}
N 1050 20 1050 160 {}
N 1190 -250 1190 -420 {}
N 1230 -280 1230 -310 {}
N 1230 -310 1260 -310 {}
N 1260 -310 1260 -250 {}
N 1260 -250 1230 -250 {}
N 1230 -280 1230 -250 {}
N 1230 -250 1230 -220 {}
N 1230 -220 1230 -20 {}
N 1030 -20 1230 -20 {}
N 1550 -60 1550 -420 {}
N 1550 60 1550 300 {}
N 1630 0 1670 0 {}
N 1670 0 1670 100 {}
N 1630 20 1650 20 {}
N 1650 20 1650 160 {}
N 1790 -250 1790 -420 {}
N 1830 -280 1830 -310 {}
N 1830 -310 1860 -310 {}
N 1860 -310 1860 -250 {}
N 1860 -250 1830 -250 {}
N 1830 -280 1830 -250 {}
N 1830 -250 1830 -220 {}
N 1830 -220 1830 -20 {}
N 1630 -20 1830 -20 {}
N -420 -420 -320 -420 {}
N -320 -420 350 -420 {}
N 350 -420 590 -420 {}
N 590 -420 950 -420 {}
N 950 -420 1190 -420 {}
N 1190 -420 1550 -420 {}
N 1550 -420 1790 -420 {}
N 1790 -420 1850 -420 {}
N -420 100 -280 100 {}
N -280 100 470 100 {}
N 470 100 1070 100 {}
N 1070 100 1670 100 {}
N 1670 100 1850 100 {}
N 200 160 450 160 {}
N 450 160 1050 160 {}
N 1050 160 1650 160 {}
N 1650 160 1850 160 {}
N -420 300 350 300 {}
N 350 300 950 300 {}
N 950 300 1550 300 {}
N 1550 300 1850 300 {}
