v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=CAP}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=CREF}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=S1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=S2}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=S3}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
N -100 -400 -20 -400 {lab=VIN}
N -20 -400 680 -400 {lab=VIN}
N 680 -400 1580 -400 {lab=VIN}
N 1580 -400 2480 -400 {lab=VIN}
N 2480 -400 3200 -400 {lab=VIN}
C {lab_pin.sym} -100 -400 0 0 {name=l1 sig_type=std_logic lab=VIN}
N -100 100 20 100 {lab=CAP}
N 20 100 720 100 {lab=CAP}
N 720 100 840 100 {lab=CAP}
N 840 100 1620 100 {lab=CAP}
N 1620 100 1740 100 {lab=CAP}
N 1740 100 2520 100 {lab=CAP}
N 2520 100 2640 100 {lab=CAP}
N 2640 100 3200 100 {lab=CAP}
C {lab_pin.sym} -100 100 0 0 {name=l2 sig_type=std_logic lab=CAP}
N 600 180 1120 180 {lab=CREF}
N 1120 180 1240 180 {lab=CREF}
N 1240 180 2020 180 {lab=CREF}
N 2020 180 2140 180 {lab=CREF}
N 2140 180 2920 180 {lab=CREF}
N 2920 180 3040 180 {lab=CREF}
N 3040 180 3200 180 {lab=CREF}
C {lab_pin.sym} 600 180 0 0 {name=l3 sig_type=std_logic lab=CREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MB[12:1] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -20 -250 -20 -400 {lab=VIN}
N 20 -280 20 -250 {lab=CAP}
N 20 -250 20 -220 {lab=CAP}
N 20 -220 20 100 {lab=CAP}
T {base, 12 units
near 24 fF at tt
accumulation pmos unit,
gate on vin, well on plate} -60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -250 0 0 {name=MS1_[5:1] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 -250 680 -400 {lab=VIN}
N 720 -280 720 -250 {lab=PLATE1}
N 720 -250 720 -220 {lab=PLATE1}
T {section 1, 5 units
same unit as the base} 640 -190 0 0 0.2 0.2 {}
N 720 -220 720 -100 {lab=PLATE1}
C {lab_pin.sym} 720 -100 0 0 {name=l4 sig_type=std_logic lab=PLATE1}
N 720 -100 840 -100 {lab=PLATE1}
N 840 -100 1120 -100 {lab=PLATE1}
N 1120 -100 1240 -100 {lab=PLATE1}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 20 0 0 {name=MJN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 20 0 0 {name=MJP1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 20 0 0 {name=MHN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 20 0 0 {name=MHP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -100 720 -10 {lab=PLATE1}
N 720 50 720 100 {lab=CAP}
N 840 -100 840 -10 {lab=PLATE1}
N 840 50 840 100 {lab=CAP}
N 1120 -100 1120 -10 {lab=PLATE1}
N 1120 50 1120 180 {lab=CREF}
N 1240 -100 1240 -10 {lab=PLATE1}
N 1240 50 1240 180 {lab=CREF}
C {lab_pin.sym} 720 20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 20 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 20 0 1 {name=l7 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 1240 20 0 1 {name=l8 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 680 20 0 0 {name=l9 sig_type=std_logic lab=J1}
C {lab_pin.sym} 800 20 0 0 {name=l10 sig_type=std_logic lab=JB1}
C {lab_pin.sym} 1080 20 0 0 {name=l11 sig_type=std_logic lab=H1}
C {lab_pin.sym} 1200 20 0 0 {name=l12 sig_type=std_logic lab=HB1}
T {join switch, minimum size
pmos well on cap for drive
pole above 100 MHz at ss cold} 660 -80 0 0 0.15 0.15 {}
T {hold switch, minimum size
pmos well on cref} 1060 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 360 0 0 {name=MI1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l13 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 660 360 0 1 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 660 510 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 620 360 620 420 {lab=S1}
N 620 420 620 480 {lab=S1}
N 620 420 580 420 {lab=S1}
N 660 390 660 420 {lab=SB1}
N 660 420 660 450 {lab=SB1}
N 660 420 720 420 {lab=SB1}
C {lab_pin.sym} 580 420 0 0 {name=l17 sig_type=std_logic lab=S1}
C {lab_pin.sym} 720 420 0 1 {name=l18 sig_type=std_logic lab=SB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 300 0 0 {name=MH1PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 360 0 0 {name=MH1PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 480 0 0 {name=MH1NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 480 0 0 {name=MH1NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 880 300 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 880 360 0 1 {name=l21 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 880 510 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 480 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 510 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 480 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 300 0 0 {name=l26 sig_type=std_logic lab=S1}
C {lab_pin.sym} 840 360 0 0 {name=l27 sig_type=std_logic lab=JD1}
N 840 480 800 480 {lab=S1}
C {lab_pin.sym} 800 480 0 0 {name=l28 sig_type=std_logic lab=S1}
N 940 480 940 550 {lab=JD1}
C {lab_pin.sym} 940 550 0 0 {name=l29 sig_type=std_logic lab=JD1}
N 880 390 880 420 {lab=H1}
N 880 420 880 450 {lab=H1}
N 880 420 980 420 {lab=H1}
N 980 420 980 450 {lab=H1}
N 980 420 1040 420 {lab=H1}
C {lab_pin.sym} 1040 420 0 1 {name=l30 sig_type=std_logic lab=H1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 360 0 0 {name=MHB1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 480 0 0 {name=MHB1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 330 0 0 {name=l31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1140 360 0 1 {name=l32 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1140 510 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 480 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1100 360 1100 420 {lab=H1}
N 1100 420 1100 480 {lab=H1}
N 1100 420 1060 420 {lab=H1}
N 1140 390 1140 420 {lab=HB1}
N 1140 420 1140 450 {lab=HB1}
N 1140 420 1200 420 {lab=HB1}
C {lab_pin.sym} 1060 420 0 0 {name=l35 sig_type=std_logic lab=H1}
C {lab_pin.sym} 1200 420 0 1 {name=l36 sig_type=std_logic lab=HB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 360 0 0 {name=MHD1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 480 0 0 {name=MHD1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 330 0 0 {name=l37 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1340 360 0 1 {name=l38 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1340 510 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 480 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 1300 360 1300 420 {lab=HB1}
N 1300 420 1300 480 {lab=HB1}
N 1300 420 1260 420 {lab=HB1}
N 1340 390 1340 420 {lab=HD1}
N 1340 420 1340 450 {lab=HD1}
N 1340 420 1400 420 {lab=HD1}
C {lab_pin.sym} 1260 420 0 0 {name=l41 sig_type=std_logic lab=HB1}
C {lab_pin.sym} 1400 420 0 1 {name=l42 sig_type=std_logic lab=HD1}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 660 0 0 {name=MJ1PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 720 0 0 {name=MJ1PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 840 0 0 {name=MJ1NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 840 0 0 {name=MJ1NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 630 0 0 {name=l43 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 880 660 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 880 720 0 1 {name=l45 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 880 870 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 840 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 870 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 840 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 660 0 0 {name=l50 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 840 720 0 0 {name=l51 sig_type=std_logic lab=HD1}
N 840 840 800 840 {lab=SB1}
C {lab_pin.sym} 800 840 0 0 {name=l52 sig_type=std_logic lab=SB1}
N 940 840 940 910 {lab=HD1}
C {lab_pin.sym} 940 910 0 0 {name=l53 sig_type=std_logic lab=HD1}
N 880 750 880 780 {lab=J1}
N 880 780 880 810 {lab=J1}
N 880 780 980 780 {lab=J1}
N 980 780 980 810 {lab=J1}
N 980 780 1040 780 {lab=J1}
C {lab_pin.sym} 1040 780 0 1 {name=l54 sig_type=std_logic lab=J1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 720 0 0 {name=MJB1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 840 0 0 {name=MJB1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 0 {name=l55 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1140 720 0 1 {name=l56 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1140 870 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 840 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1100 720 1100 780 {lab=J1}
N 1100 780 1100 840 {lab=J1}
N 1100 780 1060 780 {lab=J1}
N 1140 750 1140 780 {lab=JB1}
N 1140 780 1140 810 {lab=JB1}
N 1140 780 1200 780 {lab=JB1}
C {lab_pin.sym} 1060 780 0 0 {name=l59 sig_type=std_logic lab=J1}
C {lab_pin.sym} 1200 780 0 1 {name=l60 sig_type=std_logic lab=JB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 720 0 0 {name=MJD1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 840 0 0 {name=MJD1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 690 0 0 {name=l61 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1340 720 0 1 {name=l62 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1340 870 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 840 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 1300 720 1300 780 {lab=JB1}
N 1300 780 1300 840 {lab=JB1}
N 1300 780 1260 780 {lab=JB1}
N 1340 750 1340 780 {lab=JD1}
N 1340 780 1340 810 {lab=JD1}
N 1340 780 1400 780 {lab=JD1}
C {lab_pin.sym} 1260 780 0 0 {name=l65 sig_type=std_logic lab=JB1}
C {lab_pin.sym} 1400 780 0 1 {name=l66 sig_type=std_logic lab=JD1}
T {break-before-make drive, minimum hv gates
hold opens before join closes and join opens before hold closes,
so cap and cref are never shorted} 600 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -250 0 0 {name=MS2_[7:1] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 -250 1580 -400 {lab=VIN}
N 1620 -280 1620 -250 {lab=PLATE2}
N 1620 -250 1620 -220 {lab=PLATE2}
T {section 2, 7 units
same unit as the base} 1540 -190 0 0 0.2 0.2 {}
N 1620 -220 1620 -100 {lab=PLATE2}
C {lab_pin.sym} 1620 -100 0 0 {name=l67 sig_type=std_logic lab=PLATE2}
N 1620 -100 1740 -100 {lab=PLATE2}
N 1740 -100 2020 -100 {lab=PLATE2}
N 2020 -100 2140 -100 {lab=PLATE2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 20 0 0 {name=MJN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 20 0 0 {name=MJP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 20 0 0 {name=MHN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 20 0 0 {name=MHP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 -100 1620 -10 {lab=PLATE2}
N 1620 50 1620 100 {lab=CAP}
N 1740 -100 1740 -10 {lab=PLATE2}
N 1740 50 1740 100 {lab=CAP}
N 2020 -100 2020 -10 {lab=PLATE2}
N 2020 50 2020 180 {lab=CREF}
N 2140 -100 2140 -10 {lab=PLATE2}
N 2140 50 2140 180 {lab=CREF}
C {lab_pin.sym} 1620 20 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 20 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 20 0 1 {name=l70 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 2140 20 0 1 {name=l71 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 1580 20 0 0 {name=l72 sig_type=std_logic lab=J2}
C {lab_pin.sym} 1700 20 0 0 {name=l73 sig_type=std_logic lab=JB2}
C {lab_pin.sym} 1980 20 0 0 {name=l74 sig_type=std_logic lab=H2}
C {lab_pin.sym} 2100 20 0 0 {name=l75 sig_type=std_logic lab=HB2}
T {join switch, minimum size
pmos well on cap for drive
pole above 100 MHz at ss cold} 1560 -80 0 0 0.15 0.15 {}
T {hold switch, minimum size
pmos well on cref} 1960 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 360 0 0 {name=MI2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 480 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 330 0 0 {name=l76 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1560 360 0 1 {name=l77 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1560 510 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 480 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 1520 360 1520 420 {lab=S2}
N 1520 420 1520 480 {lab=S2}
N 1520 420 1480 420 {lab=S2}
N 1560 390 1560 420 {lab=SB2}
N 1560 420 1560 450 {lab=SB2}
N 1560 420 1620 420 {lab=SB2}
C {lab_pin.sym} 1480 420 0 0 {name=l80 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1620 420 0 1 {name=l81 sig_type=std_logic lab=SB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 300 0 0 {name=MH2PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 360 0 0 {name=MH2PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 480 0 0 {name=MH2NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 480 0 0 {name=MH2NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 270 0 0 {name=l82 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1780 300 0 1 {name=l83 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1780 360 0 1 {name=l84 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1780 510 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 480 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 510 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 480 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 300 0 0 {name=l89 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1740 360 0 0 {name=l90 sig_type=std_logic lab=JD2}
N 1740 480 1700 480 {lab=S2}
C {lab_pin.sym} 1700 480 0 0 {name=l91 sig_type=std_logic lab=S2}
N 1840 480 1840 550 {lab=JD2}
C {lab_pin.sym} 1840 550 0 0 {name=l92 sig_type=std_logic lab=JD2}
N 1780 390 1780 420 {lab=H2}
N 1780 420 1780 450 {lab=H2}
N 1780 420 1880 420 {lab=H2}
N 1880 420 1880 450 {lab=H2}
N 1880 420 1940 420 {lab=H2}
C {lab_pin.sym} 1940 420 0 1 {name=l93 sig_type=std_logic lab=H2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 360 0 0 {name=MHB2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 480 0 0 {name=MHB2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 330 0 0 {name=l94 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2040 360 0 1 {name=l95 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2040 510 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 480 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 2000 360 2000 420 {lab=H2}
N 2000 420 2000 480 {lab=H2}
N 2000 420 1960 420 {lab=H2}
N 2040 390 2040 420 {lab=HB2}
N 2040 420 2040 450 {lab=HB2}
N 2040 420 2100 420 {lab=HB2}
C {lab_pin.sym} 1960 420 0 0 {name=l98 sig_type=std_logic lab=H2}
C {lab_pin.sym} 2100 420 0 1 {name=l99 sig_type=std_logic lab=HB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 360 0 0 {name=MHD2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 480 0 0 {name=MHD2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 330 0 0 {name=l100 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2240 360 0 1 {name=l101 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2240 510 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 480 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 2200 360 2200 420 {lab=HB2}
N 2200 420 2200 480 {lab=HB2}
N 2200 420 2160 420 {lab=HB2}
N 2240 390 2240 420 {lab=HD2}
N 2240 420 2240 450 {lab=HD2}
N 2240 420 2300 420 {lab=HD2}
C {lab_pin.sym} 2160 420 0 0 {name=l104 sig_type=std_logic lab=HB2}
C {lab_pin.sym} 2300 420 0 1 {name=l105 sig_type=std_logic lab=HD2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 660 0 0 {name=MJ2PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 720 0 0 {name=MJ2PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 840 0 0 {name=MJ2NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 840 0 0 {name=MJ2NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 0 {name=l106 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1780 660 0 1 {name=l107 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1780 720 0 1 {name=l108 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1780 870 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 840 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 870 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 840 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 660 0 0 {name=l113 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1740 720 0 0 {name=l114 sig_type=std_logic lab=HD2}
N 1740 840 1700 840 {lab=SB2}
C {lab_pin.sym} 1700 840 0 0 {name=l115 sig_type=std_logic lab=SB2}
N 1840 840 1840 910 {lab=HD2}
C {lab_pin.sym} 1840 910 0 0 {name=l116 sig_type=std_logic lab=HD2}
N 1780 750 1780 780 {lab=J2}
N 1780 780 1780 810 {lab=J2}
N 1780 780 1880 780 {lab=J2}
N 1880 780 1880 810 {lab=J2}
N 1880 780 1940 780 {lab=J2}
C {lab_pin.sym} 1940 780 0 1 {name=l117 sig_type=std_logic lab=J2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 720 0 0 {name=MJB2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 840 0 0 {name=MJB2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 690 0 0 {name=l118 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2040 720 0 1 {name=l119 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2040 870 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 840 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 2000 720 2000 780 {lab=J2}
N 2000 780 2000 840 {lab=J2}
N 2000 780 1960 780 {lab=J2}
N 2040 750 2040 780 {lab=JB2}
N 2040 780 2040 810 {lab=JB2}
N 2040 780 2100 780 {lab=JB2}
C {lab_pin.sym} 1960 780 0 0 {name=l122 sig_type=std_logic lab=J2}
C {lab_pin.sym} 2100 780 0 1 {name=l123 sig_type=std_logic lab=JB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 720 0 0 {name=MJD2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 840 0 0 {name=MJD2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 690 0 0 {name=l124 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2240 720 0 1 {name=l125 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2240 870 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 840 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 2200 720 2200 780 {lab=JB2}
N 2200 780 2200 840 {lab=JB2}
N 2200 780 2160 780 {lab=JB2}
N 2240 750 2240 780 {lab=JD2}
N 2240 780 2240 810 {lab=JD2}
N 2240 780 2300 780 {lab=JD2}
C {lab_pin.sym} 2160 780 0 0 {name=l128 sig_type=std_logic lab=JB2}
C {lab_pin.sym} 2300 780 0 1 {name=l129 sig_type=std_logic lab=JD2}
T {break-before-make drive, minimum hv gates
hold opens before join closes and join opens before hold closes,
so cap and cref are never shorted} 1500 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -250 0 0 {name=MS3_[9:1] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -250 2480 -400 {lab=VIN}
N 2520 -280 2520 -250 {lab=PLATE3}
N 2520 -250 2520 -220 {lab=PLATE3}
T {section 3, 9 units
same unit as the base} 2440 -190 0 0 0.2 0.2 {}
N 2520 -220 2520 -100 {lab=PLATE3}
C {lab_pin.sym} 2520 -100 0 0 {name=l130 sig_type=std_logic lab=PLATE3}
N 2520 -100 2640 -100 {lab=PLATE3}
N 2640 -100 2920 -100 {lab=PLATE3}
N 2920 -100 3040 -100 {lab=PLATE3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 20 0 0 {name=MJN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 20 0 0 {name=MJP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 20 0 0 {name=MHN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 20 0 0 {name=MHP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 -100 2520 -10 {lab=PLATE3}
N 2520 50 2520 100 {lab=CAP}
N 2640 -100 2640 -10 {lab=PLATE3}
N 2640 50 2640 100 {lab=CAP}
N 2920 -100 2920 -10 {lab=PLATE3}
N 2920 50 2920 180 {lab=CREF}
N 3040 -100 3040 -10 {lab=PLATE3}
N 3040 50 3040 180 {lab=CREF}
C {lab_pin.sym} 2520 20 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 20 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 20 0 1 {name=l133 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 3040 20 0 1 {name=l134 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 2480 20 0 0 {name=l135 sig_type=std_logic lab=J3}
C {lab_pin.sym} 2600 20 0 0 {name=l136 sig_type=std_logic lab=JB3}
C {lab_pin.sym} 2880 20 0 0 {name=l137 sig_type=std_logic lab=H3}
C {lab_pin.sym} 3000 20 0 0 {name=l138 sig_type=std_logic lab=HB3}
T {join switch, minimum size
pmos well on cap for drive
pole above 100 MHz at ss cold} 2460 -80 0 0 0.15 0.15 {}
T {hold switch, minimum size
pmos well on cref} 2860 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 360 0 0 {name=MI3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 480 0 0 {name=MI3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 330 0 0 {name=l139 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2460 360 0 1 {name=l140 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2460 510 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 480 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 2420 360 2420 420 {lab=S3}
N 2420 420 2420 480 {lab=S3}
N 2420 420 2380 420 {lab=S3}
N 2460 390 2460 420 {lab=SB3}
N 2460 420 2460 450 {lab=SB3}
N 2460 420 2520 420 {lab=SB3}
C {lab_pin.sym} 2380 420 0 0 {name=l143 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2520 420 0 1 {name=l144 sig_type=std_logic lab=SB3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 300 0 0 {name=MH3PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 360 0 0 {name=MH3PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 480 0 0 {name=MH3NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 480 0 0 {name=MH3NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 270 0 0 {name=l145 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2680 300 0 1 {name=l146 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2680 360 0 1 {name=l147 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2680 510 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 480 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 510 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 480 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 300 0 0 {name=l152 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2640 360 0 0 {name=l153 sig_type=std_logic lab=JD3}
N 2640 480 2600 480 {lab=S3}
C {lab_pin.sym} 2600 480 0 0 {name=l154 sig_type=std_logic lab=S3}
N 2740 480 2740 550 {lab=JD3}
C {lab_pin.sym} 2740 550 0 0 {name=l155 sig_type=std_logic lab=JD3}
N 2680 390 2680 420 {lab=H3}
N 2680 420 2680 450 {lab=H3}
N 2680 420 2780 420 {lab=H3}
N 2780 420 2780 450 {lab=H3}
N 2780 420 2840 420 {lab=H3}
C {lab_pin.sym} 2840 420 0 1 {name=l156 sig_type=std_logic lab=H3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 360 0 0 {name=MHB3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 480 0 0 {name=MHB3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 330 0 0 {name=l157 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2940 360 0 1 {name=l158 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2940 510 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 480 0 1 {name=l160 sig_type=std_logic lab=VSS}
N 2900 360 2900 420 {lab=H3}
N 2900 420 2900 480 {lab=H3}
N 2900 420 2860 420 {lab=H3}
N 2940 390 2940 420 {lab=HB3}
N 2940 420 2940 450 {lab=HB3}
N 2940 420 3000 420 {lab=HB3}
C {lab_pin.sym} 2860 420 0 0 {name=l161 sig_type=std_logic lab=H3}
C {lab_pin.sym} 3000 420 0 1 {name=l162 sig_type=std_logic lab=HB3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 360 0 0 {name=MHD3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 480 0 0 {name=MHD3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 330 0 0 {name=l163 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3140 360 0 1 {name=l164 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3140 510 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 480 0 1 {name=l166 sig_type=std_logic lab=VSS}
N 3100 360 3100 420 {lab=HB3}
N 3100 420 3100 480 {lab=HB3}
N 3100 420 3060 420 {lab=HB3}
N 3140 390 3140 420 {lab=HD3}
N 3140 420 3140 450 {lab=HD3}
N 3140 420 3200 420 {lab=HD3}
C {lab_pin.sym} 3060 420 0 0 {name=l167 sig_type=std_logic lab=HB3}
C {lab_pin.sym} 3200 420 0 1 {name=l168 sig_type=std_logic lab=HD3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 660 0 0 {name=MJ3PA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 720 0 0 {name=MJ3PB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 840 0 0 {name=MJ3NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 840 0 0 {name=MJ3NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 630 0 0 {name=l169 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2680 660 0 1 {name=l170 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2680 720 0 1 {name=l171 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2680 870 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 840 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 870 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 840 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 660 0 0 {name=l176 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 2640 720 0 0 {name=l177 sig_type=std_logic lab=HD3}
N 2640 840 2600 840 {lab=SB3}
C {lab_pin.sym} 2600 840 0 0 {name=l178 sig_type=std_logic lab=SB3}
N 2740 840 2740 910 {lab=HD3}
C {lab_pin.sym} 2740 910 0 0 {name=l179 sig_type=std_logic lab=HD3}
N 2680 750 2680 780 {lab=J3}
N 2680 780 2680 810 {lab=J3}
N 2680 780 2780 780 {lab=J3}
N 2780 780 2780 810 {lab=J3}
N 2780 780 2840 780 {lab=J3}
C {lab_pin.sym} 2840 780 0 1 {name=l180 sig_type=std_logic lab=J3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 720 0 0 {name=MJB3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 840 0 0 {name=MJB3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 690 0 0 {name=l181 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2940 720 0 1 {name=l182 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2940 870 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 840 0 1 {name=l184 sig_type=std_logic lab=VSS}
N 2900 720 2900 780 {lab=J3}
N 2900 780 2900 840 {lab=J3}
N 2900 780 2860 780 {lab=J3}
N 2940 750 2940 780 {lab=JB3}
N 2940 780 2940 810 {lab=JB3}
N 2940 780 3000 780 {lab=JB3}
C {lab_pin.sym} 2860 780 0 0 {name=l185 sig_type=std_logic lab=J3}
C {lab_pin.sym} 3000 780 0 1 {name=l186 sig_type=std_logic lab=JB3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 720 0 0 {name=MJD3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 840 0 0 {name=MJD3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 690 0 0 {name=l187 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3140 720 0 1 {name=l188 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3140 870 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 840 0 1 {name=l190 sig_type=std_logic lab=VSS}
N 3100 720 3100 780 {lab=JB3}
N 3100 780 3100 840 {lab=JB3}
N 3100 780 3060 780 {lab=JB3}
N 3140 750 3140 780 {lab=JD3}
N 3140 780 3140 810 {lab=JD3}
N 3140 780 3200 780 {lab=JD3}
C {lab_pin.sym} 3060 780 0 0 {name=l191 sig_type=std_logic lab=JB3}
C {lab_pin.sym} 3200 780 0 1 {name=l192 sig_type=std_logic lab=JD3}
T {break-before-make drive, minimum hv gates
hold opens before join closes and join opens before hold closes,
so cap and cref are never shorted} 2400 270 0 0 0.15 0.15 {}
