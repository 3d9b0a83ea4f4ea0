v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MIP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -230 0 0 {name=MHPA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -150 0 0 {name=MHPB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 250 0 0 {name=MHNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 250 0 0 {name=MHNB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -200 0 0 {name=MHBP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 250 0 0 {name=MHBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -200 0 0 {name=MHDP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 250 0 0 {name=MHDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -230 0 0 {name=MJPA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -150 0 0 {name=MJPB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 250 0 0 {name=MJNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 250 0 0 {name=MJNB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -200 0 0 {name=MJBP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 250 0 0 {name=MJBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -200 0 0 {name=MJDP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 250 0 0 {name=MJDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MHN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 100 0 0 {name=MHP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 100 0 1 {name=lMHN sig_type=std_logic lab=VSS}
C {ipin.sym} 1680 200 0 0 {name=pCREF lab=CREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MJN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 100 0 0 {name=MJP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 100 0 1 {name=lMJN sig_type=std_logic lab=VSS}
C {iopin.sym} 1980 200 0 0 {name=pCAP lab=CAP}
C {iopin.sym} 2140 70 0 0 {name=pPLATE lab=PLATE}
C {ipin.sym} -160 50 0 0 {name=pS lab=S}
C {iopin.sym} -160 -360 0 1 {name=pVIN lab=VIN}
C {iopin.sym} -160 420 0 1 {name=pVSS lab=VSS}
T {input inverter} -20 320 0 0 0.2 0.2 {}
T {hold gate
series pmos 2u
to match the nmos} 180 320 0 0 0.2 0.2 {}
T {hold delay} 520 320 0 0 0.2 0.2 {}
T {join gate
series pmos 2u} 840 320 0 0 0.2 0.2 {}
T {join delay} 1180 320 0 0 0.2 0.2 {}
T {hold switch to cref
minimum size
pmos well on cref} 1580 230 0 0 0.2 0.2 {}
T {join switch to cap
minimum size, pmos well on cap
pole above 100 MHz at ss cold} 1880 230 0 0 0.2 0.2 {}
T {each nor waits for the other side's
delayed output, so plate never
sees cap and cref at once} 640 -330 0 0 0.2 0.2 {}
N 20 -200 50 -200 {}
N 50 -200 50 -360 {}
N 20 -230 20 -360 {}
N 20 250 50 250 {}
N 50 250 50 420 {}
N 20 280 20 420 {}
N -20 -200 -20 50 {}
N -20 50 -20 250 {}
N 20 -170 20 50 {}
N 20 50 20 220 {}
N 240 -230 270 -230 {}
N 270 -230 270 -360 {}
N 240 -260 240 -360 {}
N 240 -150 270 -150 {}
N 270 -150 270 -230 {}
N 270 -230 270 -360 {}
N 240 -200 240 -180 {}
N 240 250 270 250 {}
N 270 250 270 420 {}
N 240 280 240 420 {}
N 340 250 370 250 {}
N 370 250 370 420 {}
N 340 280 340 420 {}
N 240 -120 240 150 {}
N 240 150 240 220 {}
N 240 150 340 150 {}
N 340 150 340 220 {}
N 200 -230 180 -230 {}
N 180 -230 180 -100 {}
N 180 -100 180 250 {}
N 180 250 200 250 {}
N 200 -150 200 0 {}
N 200 0 300 0 {}
N 300 0 300 250 {}
N 540 -200 570 -200 {}
N 570 -200 570 -360 {}
N 540 -230 540 -360 {}
N 540 250 570 250 {}
N 570 250 570 420 {}
N 540 280 540 420 {}
N 500 -200 500 50 {}
N 500 50 500 250 {}
N 540 -170 540 50 {}
N 540 50 540 220 {}
N 680 -200 710 -200 {}
N 710 -200 710 -360 {}
N 680 -230 680 -360 {}
N 680 250 710 250 {}
N 710 250 710 420 {}
N 680 280 680 420 {}
N 640 -200 640 50 {}
N 640 50 640 250 {}
N 680 -170 680 50 {}
N 680 50 680 220 {}
N 900 -230 930 -230 {}
N 930 -230 930 -360 {}
N 900 -260 900 -360 {}
N 900 -150 930 -150 {}
N 930 -150 930 -230 {}
N 930 -230 930 -360 {}
N 900 -200 900 -180 {}
N 900 250 930 250 {}
N 930 250 930 420 {}
N 900 280 900 420 {}
N 1000 250 1030 250 {}
N 1030 250 1030 420 {}
N 1000 280 1000 420 {}
N 900 -120 900 150 {}
N 900 150 900 220 {}
N 900 150 1000 150 {}
N 1000 150 1000 220 {}
N 860 -230 840 -230 {}
N 840 -230 840 120 {}
N 840 120 840 250 {}
N 840 250 860 250 {}
N 860 -150 860 0 {}
N 860 0 960 0 {}
N 960 0 960 250 {}
N 1200 -200 1230 -200 {}
N 1230 -200 1230 -360 {}
N 1200 -230 1200 -360 {}
N 1200 250 1230 250 {}
N 1230 250 1230 420 {}
N 1200 280 1200 420 {}
N 1160 -200 1160 50 {}
N 1160 50 1160 250 {}
N 1200 -170 1200 50 {}
N 1200 50 1200 220 {}
N 1340 -200 1370 -200 {}
N 1370 -200 1370 -360 {}
N 1340 -230 1340 -360 {}
N 1340 250 1370 250 {}
N 1370 250 1370 420 {}
N 1340 280 1340 420 {}
N 1300 -200 1300 50 {}
N 1300 50 1300 250 {}
N 1340 -170 1340 50 {}
N 1340 50 1340 220 {}
N 1620 70 1740 70 {}
N 1620 130 1680 130 {}
N 1680 130 1740 130 {}
N 1740 130 1770 130 {}
N 1740 100 1770 100 {}
N 1770 100 1770 130 {}
N 1680 130 1680 200 {}
N 1920 70 2040 70 {}
N 1920 130 1980 130 {}
N 1980 130 2040 130 {}
N 2040 130 2070 130 {}
N 2040 100 2070 100 {}
N 2070 100 2070 130 {}
N 1980 130 1980 200 {}
N 1740 70 1920 70 {}
N 2040 70 2140 70 {}
N -160 50 -100 50 {}
N -100 50 -20 50 {}
N -100 50 -100 -100 {}
N -100 -100 180 -100 {}
N 20 50 80 50 {}
N 80 50 80 120 {}
N 80 120 840 120 {}
N 340 150 380 150 {}
N 380 150 380 50 {}
N 380 50 500 50 {}
N 380 50 380 -80 {}
N 380 -80 1580 -80 {}
N 1580 -80 1580 100 {}
N 540 50 590 50 {}
N 590 50 640 50 {}
N 590 50 590 -60 {}
N 590 -60 1700 -60 {}
N 1700 -60 1700 100 {}
N 680 50 720 50 {}
N 720 50 720 340 {}
N 720 340 960 340 {}
N 960 340 960 250 {}
N 1000 150 1040 150 {}
N 1040 150 1040 50 {}
N 1040 50 1160 50 {}
N 1040 50 1040 -40 {}
N 1040 -40 1880 -40 {}
N 1880 -40 1880 100 {}
N 1200 50 1250 50 {}
N 1250 50 1300 50 {}
N 1250 50 1250 -20 {}
N 1250 -20 2000 -20 {}
N 2000 -20 2000 100 {}
N 1340 50 1380 50 {}
N 1380 50 1380 370 {}
N 1380 370 300 370 {}
N 300 370 300 250 {}
N -160 -360 20 -360 {}
N 20 -360 50 -360 {}
N 50 -360 240 -360 {}
N 240 -360 270 -360 {}
N 270 -360 540 -360 {}
N 540 -360 570 -360 {}
N 570 -360 680 -360 {}
N 680 -360 710 -360 {}
N 710 -360 900 -360 {}
N 900 -360 930 -360 {}
N 930 -360 1200 -360 {}
N 1200 -360 1230 -360 {}
N 1230 -360 1340 -360 {}
N 1340 -360 1370 -360 {}
N 1370 -360 2140 -360 {}
N -160 420 20 420 {}
N 20 420 50 420 {}
N 50 420 240 420 {}
N 240 420 270 420 {}
N 270 420 340 420 {}
N 340 420 370 420 {}
N 370 420 540 420 {}
N 540 420 570 420 {}
N 570 420 680 420 {}
N 680 420 710 420 {}
N 710 420 900 420 {}
N 900 420 930 420 {}
N 930 420 1000 420 {}
N 1000 420 1030 420 {}
N 1030 420 1200 420 {}
N 1200 420 1230 420 {}
N 1230 420 1340 420 {}
N 1340 420 1370 420 {}
N 1370 420 2140 420 {}
