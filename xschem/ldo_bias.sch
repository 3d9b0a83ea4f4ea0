v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 40 0 0 {name=p3 lab=EN}
C {opin.sym} -300 60 0 0 {name=p4 lab=IB_EA}
C {opin.sym} -300 80 0 0 {name=p5 lab=IB_CAC}
C {opin.sym} -300 100 0 0 {name=p6 lab=IB_DET}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=inv_p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 50 {lab=ENB}
C {lab_pin.sym} 20 50 0 0 {name=l1 sig_type=std_logic lab=ENB}
N -20 0 -40 0 {lab=EN}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=EN}
N 20 -30 20 -50 {lab=VIN}
C {lab_pin.sym} 20 -50 0 0 {name=l3 sig_type=std_logic lab=VIN}
N 20 0 40 0 {lab=VIN}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {minimum size, it only drives gates} -40 62 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=inv_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 -30 280 -50 {lab=ENB}
C {lab_pin.sym} 280 -50 0 0 {name=l5 sig_type=std_logic lab=ENB}
N 240 0 220 0 {lab=EN}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=EN}
N 280 30 280 50 {lab=VSS}
C {lab_pin.sym} 280 50 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 280 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=mp1 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 30 540 50 {lab=GATEN}
C {lab_pin.sym} 540 50 0 0 {name=l9 sig_type=std_logic lab=GATEN}
N 500 0 480 0 {lab=GATEP}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=GATEP}
N 540 -30 540 -50 {lab=VIN}
C {lab_pin.sym} 540 -50 0 0 {name=l11 sig_type=std_logic lab=VIN}
N 540 0 560 0 {lab=VIN}
C {lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {8u x 10u keeps the overdrive low for CTY headroom at 1.5 V, long l for line rejection} 480 62 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=mp2 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 30 800 50 {lab=GATEP}
C {lab_pin.sym} 800 50 0 0 {name=l13 sig_type=std_logic lab=GATEP}
N 760 0 740 0 {lab=GATEP}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=GATEP}
N 800 -30 800 -50 {lab=VIN}
C {lab_pin.sym} 800 -50 0 0 {name=l15 sig_type=std_logic lab=VIN}
N 800 0 820 0 {lab=VIN}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=mn1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 -30 1060 -50 {lab=GATEN}
C {lab_pin.sym} 1060 -50 0 0 {name=l17 sig_type=std_logic lab=GATEN}
N 1020 0 1000 0 {lab=GATEN}
C {lab_pin.sym} 1000 0 0 0 {name=l18 sig_type=std_logic lab=GATEN}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {w/l 5 at 0.45 uA sits near weak inversion, l 4u keeps drain-induced shift of the 8x device small} 1000 62 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=mn2 l=4u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -30 1320 -50 {lab=CORED}
C {lab_pin.sym} 1320 -50 0 0 {name=l21 sig_type=std_logic lab=CORED}
N 1280 0 1260 0 {lab=GATEN}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=GATEN}
N 1320 30 1320 50 {lab=RTOP}
C {lab_pin.sym} 1320 50 0 0 {name=l23 sig_type=std_logic lab=RTOP}
N 1320 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=mn2_c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 170 20 150 {lab=GATEP}
C {lab_pin.sym} 20 150 0 0 {name=l25 sig_type=std_logic lab=GATEP}
N -20 200 -40 200 {lab=CASN}
C {lab_pin.sym} -40 200 0 0 {name=l26 sig_type=std_logic lab=CASN}
N 20 230 20 250 {lab=CORED}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=CORED}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {4u x 1u adds little capacitance of its own} -40 262 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=r1 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=6 m=1}
N 260 170 260 150 {lab=RTOP}
C {lab_pin.sym} 260 150 0 0 {name=l29 sig_type=std_logic lab=RTOP}
N 260 230 260 250 {lab=VSS}
C {lab_pin.sym} 260 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {keep one instance per resistor, because newton often fails on a long chain of separate rppd instances} 220 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=su_p1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 230 540 250 {lab=SU1}
C {lab_pin.sym} 540 250 0 0 {name=l31 sig_type=std_logic lab=SU1}
N 500 200 480 200 {lab=ENB}
C {lab_pin.sym} 480 200 0 0 {name=l32 sig_type=std_logic lab=ENB}
N 540 170 540 150 {lab=VIN}
C {lab_pin.sym} 540 150 0 0 {name=l33 sig_type=std_logic lab=VIN}
N 540 200 560 200 {lab=VIN}
C {lab_pin.sym} 560 200 0 1 {name=l34 sig_type=std_logic lab=VIN}
T {three 0.3u x 10u in series hold the idle pull-up near 0.1 uA} 480 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=su_p2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 230 800 250 {lab=SU2}
C {lab_pin.sym} 800 250 0 0 {name=l35 sig_type=std_logic lab=SU2}
N 760 200 740 200 {lab=ENB}
C {lab_pin.sym} 740 200 0 0 {name=l36 sig_type=std_logic lab=ENB}
N 800 170 800 150 {lab=SU1}
C {lab_pin.sym} 800 150 0 0 {name=l37 sig_type=std_logic lab=SU1}
N 800 200 820 200 {lab=VIN}
C {lab_pin.sym} 820 200 0 1 {name=l38 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=su_p3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 230 1060 250 {lab=SU}
C {lab_pin.sym} 1060 250 0 0 {name=l39 sig_type=std_logic lab=SU}
N 1020 200 1000 200 {lab=ENB}
C {lab_pin.sym} 1000 200 0 0 {name=l40 sig_type=std_logic lab=ENB}
N 1060 170 1060 150 {lab=SU2}
C {lab_pin.sym} 1060 150 0 0 {name=l41 sig_type=std_logic lab=SU2}
N 1060 200 1080 200 {lab=VIN}
C {lab_pin.sym} 1080 200 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=su_sense l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 170 1320 150 {lab=SU}
C {lab_pin.sym} 1320 150 0 0 {name=l43 sig_type=std_logic lab=SU}
N 1280 200 1260 200 {lab=GATEN}
C {lab_pin.sym} 1260 200 0 0 {name=l44 sig_type=std_logic lab=GATEN}
N 1320 230 1320 250 {lab=VSS}
C {lab_pin.sym} 1320 250 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 1320 200 1340 200 {lab=VSS}
C {lab_pin.sym} 1340 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {20u x 1u sense holds SU low once the core runs, at ff and 105 C too} 1260 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=su_kick l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 370 20 350 {lab=GATEP}
C {lab_pin.sym} 20 350 0 0 {name=l47 sig_type=std_logic lab=GATEP}
N -20 400 -40 400 {lab=SU}
C {lab_pin.sym} -40 400 0 0 {name=l48 sig_type=std_logic lab=SU}
N 20 430 20 450 {lab=VSS}
C {lab_pin.sym} 20 450 0 0 {name=l49 sig_type=std_logic lab=VSS}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {minimum size, it only has to pull GATEP a threshold below VIN} -40 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=mp_y l=10u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 430 280 450 {lab=CTY}
C {lab_pin.sym} 280 450 0 0 {name=l51 sig_type=std_logic lab=CTY}
N 240 400 220 400 {lab=GATEP}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=GATEP}
N 280 370 280 350 {lab=VIN}
C {lab_pin.sym} 280 350 0 0 {name=l53 sig_type=std_logic lab=VIN}
N 280 400 300 400 {lab=VIN}
C {lab_pin.sym} 300 400 0 1 {name=l54 sig_type=std_logic lab=VIN}
T {one fifth of the core current into the reference device} 220 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=ma l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 370 540 350 {lab=CTY}
C {lab_pin.sym} 540 350 0 0 {name=l55 sig_type=std_logic lab=CTY}
N 500 400 480 400 {lab=CTX}
C {lab_pin.sym} 480 400 0 0 {name=l56 sig_type=std_logic lab=CTX}
N 540 430 540 450 {lab=VSS}
C {lab_pin.sym} 540 450 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 540 400 560 400 {lab=VSS}
C {lab_pin.sym} 560 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {w/l 20 at 0.09 uA puts the gate-source voltage deep in weak inversion for a steep negative slope} 480 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=mb l=1u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 370 800 350 {lab=CTZ}
C {lab_pin.sym} 800 350 0 0 {name=l59 sig_type=std_logic lab=CTZ}
N 760 400 740 400 {lab=CTY}
C {lab_pin.sym} 740 400 0 0 {name=l60 sig_type=std_logic lab=CTY}
N 800 430 800 450 {lab=CTX}
C {lab_pin.sym} 800 450 0 0 {name=l61 sig_type=std_logic lab=CTX}
N 800 400 820 400 {lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {w/l 24 keeps CTY low enough for 1.5 V, no wider to keep CTZ light} 740 462 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=r2 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=24 m=1}
N 1040 370 1040 350 {lab=CTX}
C {lab_pin.sym} 1040 350 0 0 {name=l63 sig_type=std_logic lab=CTX}
N 1040 430 1040 450 {lab=VSS}
C {lab_pin.sym} 1040 450 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {470 kohm in 25 bars of 0.5u x 36u, 1 uA at 0.46 V and 27 C} 1000 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=mp_z l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 430 1320 450 {lab=CTZ}
C {lab_pin.sym} 1320 450 0 0 {name=l65 sig_type=std_logic lab=CTZ}
N 1280 400 1260 400 {lab=CTZ}
C {lab_pin.sym} 1260 400 0 0 {name=l66 sig_type=std_logic lab=CTZ}
N 1320 370 1320 350 {lab=VIN}
C {lab_pin.sym} 1320 350 0 0 {name=l67 sig_type=std_logic lab=VIN}
N 1320 400 1340 400 {lab=VIN}
C {lab_pin.sym} 1340 400 0 1 {name=l68 sig_type=std_logic lab=VIN}
T {24u x 2u leaves the follower headroom at 1.5 V, ss and -20 C} 1260 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=mp_sum_ptat l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 630 20 650 {lab=SUMN}
C {lab_pin.sym} 20 650 0 0 {name=l69 sig_type=std_logic lab=SUMN}
N -20 600 -40 600 {lab=GATEP}
C {lab_pin.sym} -40 600 0 0 {name=l70 sig_type=std_logic lab=GATEP}
N 20 570 20 550 {lab=VIN}
C {lab_pin.sym} 20 550 0 0 {name=l71 sig_type=std_logic lab=VIN}
N 20 600 40 600 {lab=VIN}
C {lab_pin.sym} 40 600 0 1 {name=l72 sig_type=std_logic lab=VIN}
T {half the core current plus a quarter of the threshold-referenced current, the mix that flattens -20 to 105 C} -40 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=mp_sum_ctat l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 630 280 650 {lab=SUMN}
C {lab_pin.sym} 280 650 0 0 {name=l73 sig_type=std_logic lab=SUMN}
N 240 600 220 600 {lab=CTZ}
C {lab_pin.sym} 220 600 0 0 {name=l74 sig_type=std_logic lab=CTZ}
N 280 570 280 550 {lab=VIN}
C {lab_pin.sym} 280 550 0 0 {name=l75 sig_type=std_logic lab=VIN}
N 280 600 300 600 {lab=VIN}
C {lab_pin.sym} 300 600 0 1 {name=l76 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=mn_sum l=4u w=19.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 570 540 550 {lab=SUMN}
C {lab_pin.sym} 540 550 0 0 {name=l77 sig_type=std_logic lab=SUMN}
N 500 600 480 600 {lab=SUMN}
C {lab_pin.sym} 480 600 0 0 {name=l78 sig_type=std_logic lab=SUMN}
N 540 630 540 650 {lab=VSS}
C {lab_pin.sym} 540 650 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 540 600 560 600 {lab=VSS}
C {lab_pin.sym} 560 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {19.4u against the 40u outputs centres them on 1 uA over the corners, l 4u as the outputs} 480 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=mp3 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 630 800 650 {lab=CASN}
C {lab_pin.sym} 800 650 0 0 {name=l81 sig_type=std_logic lab=CASN}
N 760 600 740 600 {lab=GATEP}
C {lab_pin.sym} 740 600 0 0 {name=l82 sig_type=std_logic lab=GATEP}
N 800 570 800 550 {lab=VIN}
C {lab_pin.sym} 800 550 0 0 {name=l83 sig_type=std_logic lab=VIN}
N 800 600 820 600 {lab=VIN}
C {lab_pin.sym} 820 600 0 1 {name=l84 sig_type=std_logic lab=VIN}
T {half the core current} 740 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=mn_cb l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 570 1060 550 {lab=CASN}
C {lab_pin.sym} 1060 550 0 0 {name=l85 sig_type=std_logic lab=CASN}
N 1020 600 1000 600 {lab=CASN}
C {lab_pin.sym} 1000 600 0 0 {name=l86 sig_type=std_logic lab=CASN}
N 1060 630 1060 650 {lab=VSS}
C {lab_pin.sym} 1060 650 0 0 {name=l87 sig_type=std_logic lab=VSS}
N 1060 600 1080 600 {lab=VSS}
C {lab_pin.sym} 1080 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {0.3u x 10u sits about 0.25 V above the cascode gate-source voltage} 1000 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=mo_ea l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 570 1320 550 {lab=OUT_EA}
C {lab_pin.sym} 1320 550 0 0 {name=l89 sig_type=std_logic lab=OUT_EA}
N 1280 600 1260 600 {lab=SUMN}
C {lab_pin.sym} 1260 600 0 0 {name=l90 sig_type=std_logic lab=SUMN}
N 1320 630 1320 650 {lab=VSS}
C {lab_pin.sym} 1320 650 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 1320 600 1340 600 {lab=VSS}
C {lab_pin.sym} 1340 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {40u x 4u mirrors twice the summing current, the 4u x 1u cascode stays saturated with IB at 0.6 V} 1260 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=mc_ea l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 770 20 750 {lab=IB_EA}
C {lab_pin.sym} 20 750 0 0 {name=l93 sig_type=std_logic lab=IB_EA}
N -20 800 -40 800 {lab=CASN}
C {lab_pin.sym} -40 800 0 0 {name=l94 sig_type=std_logic lab=CASN}
N 20 830 20 850 {lab=OUT_EA}
C {lab_pin.sym} 20 850 0 0 {name=l95 sig_type=std_logic lab=OUT_EA}
N 20 800 40 800 {lab=VSS}
C {lab_pin.sym} 40 800 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=mo_cac l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 770 280 750 {lab=OUT_CAC}
C {lab_pin.sym} 280 750 0 0 {name=l97 sig_type=std_logic lab=OUT_CAC}
N 240 800 220 800 {lab=SUMN}
C {lab_pin.sym} 220 800 0 0 {name=l98 sig_type=std_logic lab=SUMN}
N 280 830 280 850 {lab=VSS}
C {lab_pin.sym} 280 850 0 0 {name=l99 sig_type=std_logic lab=VSS}
N 280 800 300 800 {lab=VSS}
C {lab_pin.sym} 300 800 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=mc_cac l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 770 540 750 {lab=IB_CAC}
C {lab_pin.sym} 540 750 0 0 {name=l101 sig_type=std_logic lab=IB_CAC}
N 500 800 480 800 {lab=CASN}
C {lab_pin.sym} 480 800 0 0 {name=l102 sig_type=std_logic lab=CASN}
N 540 830 540 850 {lab=OUT_CAC}
C {lab_pin.sym} 540 850 0 0 {name=l103 sig_type=std_logic lab=OUT_CAC}
N 540 800 560 800 {lab=VSS}
C {lab_pin.sym} 560 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=mo_det l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 770 800 750 {lab=OUT_DET}
C {lab_pin.sym} 800 750 0 0 {name=l105 sig_type=std_logic lab=OUT_DET}
N 760 800 740 800 {lab=SUMN}
C {lab_pin.sym} 740 800 0 0 {name=l106 sig_type=std_logic lab=SUMN}
N 800 830 800 850 {lab=VSS}
C {lab_pin.sym} 800 850 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 800 800 820 800 {lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=mc_det l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 770 1060 750 {lab=IB_DET}
C {lab_pin.sym} 1060 750 0 0 {name=l109 sig_type=std_logic lab=IB_DET}
N 1020 800 1000 800 {lab=CASN}
C {lab_pin.sym} 1000 800 0 0 {name=l110 sig_type=std_logic lab=CASN}
N 1060 830 1060 850 {lab=OUT_DET}
C {lab_pin.sym} 1060 850 0 0 {name=l111 sig_type=std_logic lab=OUT_DET}
N 1060 800 1080 800 {lab=VSS}
C {lab_pin.sym} 1080 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 800 0 0 {name=off_p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 830 1320 850 {lab=GATEP}
C {lab_pin.sym} 1320 850 0 0 {name=l113 sig_type=std_logic lab=GATEP}
N 1280 800 1260 800 {lab=EN}
C {lab_pin.sym} 1260 800 0 0 {name=l114 sig_type=std_logic lab=EN}
N 1320 770 1320 750 {lab=VIN}
C {lab_pin.sym} 1320 750 0 0 {name=l115 sig_type=std_logic lab=VIN}
N 1320 800 1340 800 {lab=VIN}
C {lab_pin.sym} 1340 800 0 1 {name=l116 sig_type=std_logic lab=VIN}
T {minimum size, static switches} 1260 862 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=off_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 970 20 950 {lab=GATEN}
C {lab_pin.sym} 20 950 0 0 {name=l117 sig_type=std_logic lab=GATEN}
N -20 1000 -40 1000 {lab=ENB}
C {lab_pin.sym} -40 1000 0 0 {name=l118 sig_type=std_logic lab=ENB}
N 20 1030 20 1050 {lab=VSS}
C {lab_pin.sym} 20 1050 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 20 1000 40 1000 {lab=VSS}
C {lab_pin.sym} 40 1000 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1000 0 0 {name=off_c l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 970 280 950 {lab=CASN}
C {lab_pin.sym} 280 950 0 0 {name=l121 sig_type=std_logic lab=CASN}
N 240 1000 220 1000 {lab=ENB}
C {lab_pin.sym} 220 1000 0 0 {name=l122 sig_type=std_logic lab=ENB}
N 280 1030 280 1050 {lab=VSS}
C {lab_pin.sym} 280 1050 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 280 1000 300 1000 {lab=VSS}
C {lab_pin.sym} 300 1000 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=off_s l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 970 540 950 {lab=SU}
C {lab_pin.sym} 540 950 0 0 {name=l125 sig_type=std_logic lab=SU}
N 500 1000 480 1000 {lab=ENB}
C {lab_pin.sym} 480 1000 0 0 {name=l126 sig_type=std_logic lab=ENB}
N 540 1030 540 1050 {lab=VSS}
C {lab_pin.sym} 540 1050 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 540 1000 560 1000 {lab=VSS}
C {lab_pin.sym} 560 1000 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1000 0 0 {name=off_y l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 970 800 950 {lab=CTY}
C {lab_pin.sym} 800 950 0 0 {name=l129 sig_type=std_logic lab=CTY}
N 760 1000 740 1000 {lab=ENB}
C {lab_pin.sym} 740 1000 0 0 {name=l130 sig_type=std_logic lab=ENB}
N 800 1030 800 1050 {lab=VSS}
C {lab_pin.sym} 800 1050 0 0 {name=l131 sig_type=std_logic lab=VSS}
N 800 1000 820 1000 {lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1000 0 0 {name=off_sum l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 970 1060 950 {lab=SUMN}
C {lab_pin.sym} 1060 950 0 0 {name=l133 sig_type=std_logic lab=SUMN}
N 1020 1000 1000 1000 {lab=ENB}
C {lab_pin.sym} 1000 1000 0 0 {name=l134 sig_type=std_logic lab=ENB}
N 1060 1030 1060 1050 {lab=VSS}
C {lab_pin.sym} 1060 1050 0 0 {name=l135 sig_type=std_logic lab=VSS}
N 1060 1000 1080 1000 {lab=VSS}
C {lab_pin.sym} 1080 1000 0 1 {name=l136 sig_type=std_logic lab=VSS}
