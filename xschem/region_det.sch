v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 40 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 60 0 0 {name=p4 lab=BYP}
C {ipin.sym} -300 80 0 0 {name=p5 lab=VG}
C {ipin.sym} -300 100 0 0 {name=p6 lab=VOUT}
C {ipin.sym} -300 120 0 0 {name=p7 lab=IB}
C {opin.sym} -300 140 0 0 {name=p8 lab=S1}
C {opin.sym} -300 160 0 0 {name=p9 lab=S2}
C {opin.sym} -300 180 0 0 {name=p10 lab=S3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=enb_p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 50 {lab=ENB}
C {lab_pin.sym} 20 50 0 0 {name=l1 sig_type=std_logic lab=ENB}
N -20 0 -40 0 {lab=EN}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=EN}
N 20 -30 20 -50 {lab=VIN}
C {lab_pin.sym} 20 -50 0 0 {name=l3 sig_type=std_logic lab=VIN}
N 20 0 40 0 {lab=VIN}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {minimum size, static logic that only drives gates} -40 62 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=enb_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 -30 280 -50 {lab=ENB}
C {lab_pin.sym} 280 -50 0 0 {name=l5 sig_type=std_logic lab=ENB}
N 240 0 220 0 {lab=EN}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=EN}
N 280 30 280 50 {lab=VSS}
C {lab_pin.sym} 280 50 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 280 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=act_p1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 30 540 50 {lab=ACT1}
C {lab_pin.sym} 540 50 0 0 {name=l9 sig_type=std_logic lab=ACT1}
N 500 0 480 0 {lab=ENB}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=ENB}
N 540 -30 540 -50 {lab=VIN}
C {lab_pin.sym} 540 -50 0 0 {name=l11 sig_type=std_logic lab=VIN}
N 540 0 560 0 {lab=VIN}
C {lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {nor of ENB and BYP} 480 62 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=act_p2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 30 800 50 {lab=ACT}
C {lab_pin.sym} 800 50 0 0 {name=l13 sig_type=std_logic lab=ACT}
N 760 0 740 0 {lab=BYP}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=BYP}
N 800 -30 800 -50 {lab=ACT1}
C {lab_pin.sym} 800 -50 0 0 {name=l15 sig_type=std_logic lab=ACT1}
N 800 0 820 0 {lab=VIN}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=act_n1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 -30 1060 -50 {lab=ACT}
C {lab_pin.sym} 1060 -50 0 0 {name=l17 sig_type=std_logic lab=ACT}
N 1020 0 1000 0 {lab=ENB}
C {lab_pin.sym} 1000 0 0 0 {name=l18 sig_type=std_logic lab=ENB}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=act_n2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -30 1320 -50 {lab=ACT}
C {lab_pin.sym} 1320 -50 0 0 {name=l21 sig_type=std_logic lab=ACT}
N 1280 0 1260 0 {lab=BYP}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=BYP}
N 1320 30 1320 50 {lab=VSS}
C {lab_pin.sym} 1320 50 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1320 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=ib l=4u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 230 20 250 {lab=IB}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=IB}
N -20 200 -40 200 {lab=IB}
C {lab_pin.sym} -40 200 0 0 {name=l26 sig_type=std_logic lab=IB}
N 20 170 20 150 {lab=VIN}
C {lab_pin.sym} 20 150 0 0 {name=l27 sig_type=std_logic lab=VIN}
N 20 200 40 200 {lab=VIN}
C {lab_pin.sym} 40 200 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {10:1 pmos ratio takes 0.1 uA from the 1 uA input} -40 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=ib_m l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 230 280 250 {lab=NBIAS}
C {lab_pin.sym} 280 250 0 0 {name=l29 sig_type=std_logic lab=NBIAS}
N 240 200 220 200 {lab=IB}
C {lab_pin.sym} 220 200 0 0 {name=l30 sig_type=std_logic lab=IB}
N 280 170 280 150 {lab=VIN}
C {lab_pin.sym} 280 150 0 0 {name=l31 sig_type=std_logic lab=VIN}
N 280 200 300 200 {lab=VIN}
C {lab_pin.sym} 300 200 0 1 {name=l32 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=nb l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 170 540 150 {lab=NBIAS}
C {lab_pin.sym} 540 150 0 0 {name=l33 sig_type=std_logic lab=NBIAS}
N 500 200 480 200 {lab=NBIAS}
C {lab_pin.sym} 480 200 0 0 {name=l34 sig_type=std_logic lab=NBIAS}
N 540 230 540 250 {lab=VSS}
C {lab_pin.sym} 540 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 540 200 560 200 {lab=VSS}
C {lab_pin.sym} 560 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {1u x 4u diode and sink, the same unit so the replica gets 0.1 uA} 480 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=rep l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 230 800 250 {lab=VTRIG}
C {lab_pin.sym} 800 250 0 0 {name=l37 sig_type=std_logic lab=VTRIG}
N 760 200 740 200 {lab=VTRIG}
C {lab_pin.sym} 740 200 0 0 {name=l38 sig_type=std_logic lab=VTRIG}
N 800 170 800 150 {lab=VOUT}
C {lab_pin.sym} 800 150 0 0 {name=l39 sig_type=std_logic lab=VOUT}
N 800 200 820 200 {lab=VOUT}
C {lab_pin.sym} 820 200 0 1 {name=l40 sig_type=std_logic lab=VOUT}
T {l as the pass device, w/l 2.2 at 0.1 uA matches its current density near 0.4 mA} 740 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=rep_sink l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 170 1060 150 {lab=VTRIG}
C {lab_pin.sym} 1060 150 0 0 {name=l41 sig_type=std_logic lab=VTRIG}
N 1020 200 1000 200 {lab=NBIAS}
C {lab_pin.sym} 1000 200 0 0 {name=l42 sig_type=std_logic lab=NBIAS}
N 1060 230 1060 250 {lab=VSS}
C {lab_pin.sym} 1060 250 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1060 200 1080 200 {lab=VSS}
C {lab_pin.sym} 1080 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=hdr l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 230 1320 250 {lab=CS}
C {lab_pin.sym} 1320 250 0 0 {name=l45 sig_type=std_logic lab=CS}
N 1280 200 1260 200 {lab=ENB}
C {lab_pin.sym} 1260 200 0 0 {name=l46 sig_type=std_logic lab=ENB}
N 1320 170 1320 150 {lab=VIN}
C {lab_pin.sym} 1320 150 0 0 {name=l47 sig_type=std_logic lab=VIN}
N 1320 200 1340 200 {lab=VIN}
C {lab_pin.sym} 1340 200 0 1 {name=l48 sig_type=std_logic lab=VIN}
T {4u x 0.45u drops under 5 mV at the 1 uA peak, and the drop is common to both sides} 1260 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=dp2_a1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 430 20 450 {lab=DP2A}
C {lab_pin.sym} 20 450 0 0 {name=l49 sig_type=std_logic lab=DP2A}
N -20 400 -40 400 {lab=VG}
C {lab_pin.sym} -40 400 0 0 {name=l50 sig_type=std_logic lab=VG}
N 20 370 20 350 {lab=CS}
C {lab_pin.sym} 20 350 0 0 {name=l51 sig_type=std_logic lab=CS}
N 20 400 40 400 {lab=VIN}
C {lab_pin.sym} 40 400 0 1 {name=l52 sig_type=std_logic lab=VIN}
T {narrow long units keep the load on VG under 50 fF and the branch currents under 0.1 uA each} -40 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=dp2_a2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 430 280 450 {lab=MIRN}
C {lab_pin.sym} 280 450 0 0 {name=l53 sig_type=std_logic lab=MIRN}
N 240 400 220 400 {lab=VG}
C {lab_pin.sym} 220 400 0 0 {name=l54 sig_type=std_logic lab=VG}
N 280 370 280 350 {lab=DP2A}
C {lab_pin.sym} 280 350 0 0 {name=l55 sig_type=std_logic lab=DP2A}
N 280 400 300 400 {lab=VIN}
C {lab_pin.sym} 300 400 0 1 {name=l56 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=dp2_b1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 430 540 450 {lab=DP2B}
C {lab_pin.sym} 540 450 0 0 {name=l57 sig_type=std_logic lab=DP2B}
N 500 400 480 400 {lab=VG}
C {lab_pin.sym} 480 400 0 0 {name=l58 sig_type=std_logic lab=VG}
N 540 370 540 350 {lab=CS}
C {lab_pin.sym} 540 350 0 0 {name=l59 sig_type=std_logic lab=CS}
N 540 400 560 400 {lab=VIN}
C {lab_pin.sym} 560 400 0 1 {name=l60 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=dp2_b2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 430 800 450 {lab=MIRN}
C {lab_pin.sym} 800 450 0 0 {name=l61 sig_type=std_logic lab=MIRN}
N 760 400 740 400 {lab=VG}
C {lab_pin.sym} 740 400 0 0 {name=l62 sig_type=std_logic lab=VG}
N 800 370 800 350 {lab=DP2B}
C {lab_pin.sym} 800 350 0 0 {name=l63 sig_type=std_logic lab=DP2B}
N 800 400 820 400 {lab=VIN}
C {lab_pin.sym} 820 400 0 1 {name=l64 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=dn2 l=4u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 370 1060 350 {lab=MIRN}
C {lab_pin.sym} 1060 350 0 0 {name=l65 sig_type=std_logic lab=MIRN}
N 1020 400 1000 400 {lab=MIRN}
C {lab_pin.sym} 1000 400 0 0 {name=l66 sig_type=std_logic lab=MIRN}
N 1060 430 1060 450 {lab=VSS}
C {lab_pin.sym} 1060 450 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 1060 400 1080 400 {lab=VSS}
C {lab_pin.sym} 1080 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {six 1u x 4u fingers, so that one more finger of the same size adds a sixth for hysteresis} 1000 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=dp31_a1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 430 1320 450 {lab=DP31A}
C {lab_pin.sym} 1320 450 0 0 {name=l69 sig_type=std_logic lab=DP31A}
N 1280 400 1260 400 {lab=VTRIG}
C {lab_pin.sym} 1260 400 0 0 {name=l70 sig_type=std_logic lab=VTRIG}
N 1320 370 1320 350 {lab=CS}
C {lab_pin.sym} 1320 350 0 0 {name=l71 sig_type=std_logic lab=CS}
N 1320 400 1340 400 {lab=VIN}
C {lab_pin.sym} 1340 400 0 1 {name=l72 sig_type=std_logic lab=VIN}
T {a seventh 1u x 4u finger, switched in once tripped by a minimum nmos, gives about 40 mV of hysteresis on VG} 1260 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=dp31_a2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 630 20 650 {lab=CMP1}
C {lab_pin.sym} 20 650 0 0 {name=l73 sig_type=std_logic lab=CMP1}
N -20 600 -40 600 {lab=VTRIG}
C {lab_pin.sym} -40 600 0 0 {name=l74 sig_type=std_logic lab=VTRIG}
N 20 570 20 550 {lab=DP31A}
C {lab_pin.sym} 20 550 0 0 {name=l75 sig_type=std_logic lab=DP31A}
N 20 600 40 600 {lab=VIN}
C {lab_pin.sym} 40 600 0 1 {name=l76 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=dn31 l=4u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 570 280 550 {lab=CMP1}
C {lab_pin.sym} 280 550 0 0 {name=l77 sig_type=std_logic lab=CMP1}
N 240 600 220 600 {lab=MIRN}
C {lab_pin.sym} 220 600 0 0 {name=l78 sig_type=std_logic lab=MIRN}
N 280 630 280 650 {lab=VSS}
C {lab_pin.sym} 280 650 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 280 600 300 600 {lab=VSS}
C {lab_pin.sym} 300 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=hys1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 570 540 550 {lab=HYS1}
C {lab_pin.sym} 540 550 0 0 {name=l81 sig_type=std_logic lab=HYS1}
N 500 600 480 600 {lab=MIRN}
C {lab_pin.sym} 480 600 0 0 {name=l82 sig_type=std_logic lab=MIRN}
N 540 630 540 650 {lab=VSS}
C {lab_pin.sym} 540 650 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 540 600 560 600 {lab=VSS}
C {lab_pin.sym} 560 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 600 0 0 {name=hys1_sw l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 570 800 550 {lab=CMP1}
C {lab_pin.sym} 800 550 0 0 {name=l85 sig_type=std_logic lab=CMP1}
N 760 600 740 600 {lab=TRIP1}
C {lab_pin.sym} 740 600 0 0 {name=l86 sig_type=std_logic lab=TRIP1}
N 800 630 800 650 {lab=HYS1}
C {lab_pin.sym} 800 650 0 0 {name=l87 sig_type=std_logic lab=HYS1}
N 800 600 820 600 {lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=dp32_a1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 630 1060 650 {lab=DP32A}
C {lab_pin.sym} 1060 650 0 0 {name=l89 sig_type=std_logic lab=DP32A}
N 1020 600 1000 600 {lab=VTRIG}
C {lab_pin.sym} 1000 600 0 0 {name=l90 sig_type=std_logic lab=VTRIG}
N 1060 570 1060 550 {lab=CS}
C {lab_pin.sym} 1060 550 0 0 {name=l91 sig_type=std_logic lab=CS}
N 1060 600 1080 600 {lab=VIN}
C {lab_pin.sym} 1080 600 0 1 {name=l92 sig_type=std_logic lab=VIN}
T {comparator 2, two cells against two, k = 1.0} 1000 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=dp32_a2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 630 1320 650 {lab=CMP2}
C {lab_pin.sym} 1320 650 0 0 {name=l93 sig_type=std_logic lab=CMP2}
N 1280 600 1260 600 {lab=VTRIG}
C {lab_pin.sym} 1260 600 0 0 {name=l94 sig_type=std_logic lab=VTRIG}
N 1320 570 1320 550 {lab=DP32A}
C {lab_pin.sym} 1320 550 0 0 {name=l95 sig_type=std_logic lab=DP32A}
N 1320 600 1340 600 {lab=VIN}
C {lab_pin.sym} 1340 600 0 1 {name=l96 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=dp32_b1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 830 20 850 {lab=DP32B}
C {lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=DP32B}
N -20 800 -40 800 {lab=VTRIG}
C {lab_pin.sym} -40 800 0 0 {name=l98 sig_type=std_logic lab=VTRIG}
N 20 770 20 750 {lab=CS}
C {lab_pin.sym} 20 750 0 0 {name=l99 sig_type=std_logic lab=CS}
N 20 800 40 800 {lab=VIN}
C {lab_pin.sym} 40 800 0 1 {name=l100 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 800 0 0 {name=dp32_b2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 830 280 850 {lab=CMP2}
C {lab_pin.sym} 280 850 0 0 {name=l101 sig_type=std_logic lab=CMP2}
N 240 800 220 800 {lab=VTRIG}
C {lab_pin.sym} 220 800 0 0 {name=l102 sig_type=std_logic lab=VTRIG}
N 280 770 280 750 {lab=DP32B}
C {lab_pin.sym} 280 750 0 0 {name=l103 sig_type=std_logic lab=DP32B}
N 280 800 300 800 {lab=VIN}
C {lab_pin.sym} 300 800 0 1 {name=l104 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=dn32 l=4u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 770 540 750 {lab=CMP2}
C {lab_pin.sym} 540 750 0 0 {name=l105 sig_type=std_logic lab=CMP2}
N 500 800 480 800 {lab=MIRN}
C {lab_pin.sym} 480 800 0 0 {name=l106 sig_type=std_logic lab=MIRN}
N 540 830 540 850 {lab=VSS}
C {lab_pin.sym} 540 850 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 540 800 560 800 {lab=VSS}
C {lab_pin.sym} 560 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=hys2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 770 800 750 {lab=HYS2}
C {lab_pin.sym} 800 750 0 0 {name=l109 sig_type=std_logic lab=HYS2}
N 760 800 740 800 {lab=MIRN}
C {lab_pin.sym} 740 800 0 0 {name=l110 sig_type=std_logic lab=MIRN}
N 800 830 800 850 {lab=VSS}
C {lab_pin.sym} 800 850 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 800 800 820 800 {lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=hys2_sw l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 770 1060 750 {lab=CMP2}
C {lab_pin.sym} 1060 750 0 0 {name=l113 sig_type=std_logic lab=CMP2}
N 1020 800 1000 800 {lab=TRIP2}
C {lab_pin.sym} 1000 800 0 0 {name=l114 sig_type=std_logic lab=TRIP2}
N 1060 830 1060 850 {lab=HYS2}
C {lab_pin.sym} 1060 850 0 0 {name=l115 sig_type=std_logic lab=HYS2}
N 1060 800 1080 800 {lab=VSS}
C {lab_pin.sym} 1080 800 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 800 0 0 {name=dp33_a1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 830 1320 850 {lab=DP33A}
C {lab_pin.sym} 1320 850 0 0 {name=l117 sig_type=std_logic lab=DP33A}
N 1280 800 1260 800 {lab=VTRIG}
C {lab_pin.sym} 1260 800 0 0 {name=l118 sig_type=std_logic lab=VTRIG}
N 1320 770 1320 750 {lab=CS}
C {lab_pin.sym} 1320 750 0 0 {name=l119 sig_type=std_logic lab=CS}
N 1320 800 1340 800 {lab=VIN}
C {lab_pin.sym} 1340 800 0 1 {name=l120 sig_type=std_logic lab=VIN}
T {comparator 3, three cells and a half cell of four units, each 5u long, against two cells, k = 1.87, so that 20 mA at ss_hot does not trip it} 1260 862 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=dp33_a2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1030 20 1050 {lab=CMP3}
C {lab_pin.sym} 20 1050 0 0 {name=l121 sig_type=std_logic lab=CMP3}
N -20 1000 -40 1000 {lab=VTRIG}
C {lab_pin.sym} -40 1000 0 0 {name=l122 sig_type=std_logic lab=VTRIG}
N 20 970 20 950 {lab=DP33A}
C {lab_pin.sym} 20 950 0 0 {name=l123 sig_type=std_logic lab=DP33A}
N 20 1000 40 1000 {lab=VIN}
C {lab_pin.sym} 40 1000 0 1 {name=l124 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=dp33_b1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 1030 280 1050 {lab=DP33B}
C {lab_pin.sym} 280 1050 0 0 {name=l125 sig_type=std_logic lab=DP33B}
N 240 1000 220 1000 {lab=VTRIG}
C {lab_pin.sym} 220 1000 0 0 {name=l126 sig_type=std_logic lab=VTRIG}
N 280 970 280 950 {lab=CS}
C {lab_pin.sym} 280 950 0 0 {name=l127 sig_type=std_logic lab=CS}
N 280 1000 300 1000 {lab=VIN}
C {lab_pin.sym} 300 1000 0 1 {name=l128 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=dp33_b2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 1030 540 1050 {lab=CMP3}
C {lab_pin.sym} 540 1050 0 0 {name=l129 sig_type=std_logic lab=CMP3}
N 500 1000 480 1000 {lab=VTRIG}
C {lab_pin.sym} 480 1000 0 0 {name=l130 sig_type=std_logic lab=VTRIG}
N 540 970 540 950 {lab=DP33B}
C {lab_pin.sym} 540 950 0 0 {name=l131 sig_type=std_logic lab=DP33B}
N 540 1000 560 1000 {lab=VIN}
C {lab_pin.sym} 560 1000 0 1 {name=l132 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1000 0 0 {name=dp33_c1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 1030 800 1050 {lab=DP33C}
C {lab_pin.sym} 800 1050 0 0 {name=l133 sig_type=std_logic lab=DP33C}
N 760 1000 740 1000 {lab=VTRIG}
C {lab_pin.sym} 740 1000 0 0 {name=l134 sig_type=std_logic lab=VTRIG}
N 800 970 800 950 {lab=CS}
C {lab_pin.sym} 800 950 0 0 {name=l135 sig_type=std_logic lab=CS}
N 800 1000 820 1000 {lab=VIN}
C {lab_pin.sym} 820 1000 0 1 {name=l136 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=dp33_c2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 1030 1060 1050 {lab=CMP3}
C {lab_pin.sym} 1060 1050 0 0 {name=l137 sig_type=std_logic lab=CMP3}
N 1020 1000 1000 1000 {lab=VTRIG}
C {lab_pin.sym} 1000 1000 0 0 {name=l138 sig_type=std_logic lab=VTRIG}
N 1060 970 1060 950 {lab=DP33C}
C {lab_pin.sym} 1060 950 0 0 {name=l139 sig_type=std_logic lab=DP33C}
N 1060 1000 1080 1000 {lab=VIN}
C {lab_pin.sym} 1080 1000 0 1 {name=l140 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1000 0 0 {name=dp33_h1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 1030 1320 1050 {lab=DP33H1}
C {lab_pin.sym} 1320 1050 0 0 {name=l141 sig_type=std_logic lab=DP33H1}
N 1280 1000 1260 1000 {lab=VTRIG}
C {lab_pin.sym} 1260 1000 0 0 {name=l142 sig_type=std_logic lab=VTRIG}
N 1320 970 1320 950 {lab=CS}
C {lab_pin.sym} 1320 950 0 0 {name=l143 sig_type=std_logic lab=CS}
N 1320 1000 1340 1000 {lab=VIN}
C {lab_pin.sym} 1340 1000 0 1 {name=l144 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=dp33_h2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1230 20 1250 {lab=DP33H2}
C {lab_pin.sym} 20 1250 0 0 {name=l145 sig_type=std_logic lab=DP33H2}
N -20 1200 -40 1200 {lab=VTRIG}
C {lab_pin.sym} -40 1200 0 0 {name=l146 sig_type=std_logic lab=VTRIG}
N 20 1170 20 1150 {lab=DP33H1}
C {lab_pin.sym} 20 1150 0 0 {name=l147 sig_type=std_logic lab=DP33H1}
N 20 1200 40 1200 {lab=VIN}
C {lab_pin.sym} 40 1200 0 1 {name=l148 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=dp33_h3 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 1230 280 1250 {lab=DP33H3}
C {lab_pin.sym} 280 1250 0 0 {name=l149 sig_type=std_logic lab=DP33H3}
N 240 1200 220 1200 {lab=VTRIG}
C {lab_pin.sym} 220 1200 0 0 {name=l150 sig_type=std_logic lab=VTRIG}
N 280 1170 280 1150 {lab=DP33H2}
C {lab_pin.sym} 280 1150 0 0 {name=l151 sig_type=std_logic lab=DP33H2}
N 280 1200 300 1200 {lab=VIN}
C {lab_pin.sym} 300 1200 0 1 {name=l152 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=dp33_h4 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 1230 540 1250 {lab=CMP3}
C {lab_pin.sym} 540 1250 0 0 {name=l153 sig_type=std_logic lab=CMP3}
N 500 1200 480 1200 {lab=VTRIG}
C {lab_pin.sym} 480 1200 0 0 {name=l154 sig_type=std_logic lab=VTRIG}
N 540 1170 540 1150 {lab=DP33H3}
C {lab_pin.sym} 540 1150 0 0 {name=l155 sig_type=std_logic lab=DP33H3}
N 540 1200 560 1200 {lab=VIN}
C {lab_pin.sym} 560 1200 0 1 {name=l156 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1200 0 0 {name=dn33 l=4u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 1170 800 1150 {lab=CMP3}
C {lab_pin.sym} 800 1150 0 0 {name=l157 sig_type=std_logic lab=CMP3}
N 760 1200 740 1200 {lab=MIRN}
C {lab_pin.sym} 740 1200 0 0 {name=l158 sig_type=std_logic lab=MIRN}
N 800 1230 800 1250 {lab=VSS}
C {lab_pin.sym} 800 1250 0 0 {name=l159 sig_type=std_logic lab=VSS}
N 800 1200 820 1200 {lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=hys3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 1170 1060 1150 {lab=HYS3}
C {lab_pin.sym} 1060 1150 0 0 {name=l161 sig_type=std_logic lab=HYS3}
N 1020 1200 1000 1200 {lab=MIRN}
C {lab_pin.sym} 1000 1200 0 0 {name=l162 sig_type=std_logic lab=MIRN}
N 1060 1230 1060 1250 {lab=VSS}
C {lab_pin.sym} 1060 1250 0 0 {name=l163 sig_type=std_logic lab=VSS}
N 1060 1200 1080 1200 {lab=VSS}
C {lab_pin.sym} 1080 1200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=hys3_sw l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1170 1320 1150 {lab=CMP3}
C {lab_pin.sym} 1320 1150 0 0 {name=l165 sig_type=std_logic lab=CMP3}
N 1280 1200 1260 1200 {lab=TRIP3}
C {lab_pin.sym} 1260 1200 0 0 {name=l166 sig_type=std_logic lab=TRIP3}
N 1320 1230 1320 1250 {lab=HYS3}
C {lab_pin.sym} 1320 1250 0 0 {name=l167 sig_type=std_logic lab=HYS3}
N 1320 1200 1340 1200 {lab=VSS}
C {lab_pin.sym} 1340 1200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=clr1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1370 20 1350 {lab=CMP1}
C {lab_pin.sym} 20 1350 0 0 {name=l169 sig_type=std_logic lab=CMP1}
N -20 1400 -40 1400 {lab=ENB}
C {lab_pin.sym} -40 1400 0 0 {name=l170 sig_type=std_logic lab=ENB}
N 20 1430 20 1450 {lab=VSS}
C {lab_pin.sym} 20 1450 0 0 {name=l171 sig_type=std_logic lab=VSS}
N 20 1400 40 1400 {lab=VSS}
C {lab_pin.sym} 40 1400 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {minimum size, static switches} -40 1462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1400 0 0 {name=clr2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 1370 280 1350 {lab=CMP2}
C {lab_pin.sym} 280 1350 0 0 {name=l173 sig_type=std_logic lab=CMP2}
N 240 1400 220 1400 {lab=ENB}
C {lab_pin.sym} 220 1400 0 0 {name=l174 sig_type=std_logic lab=ENB}
N 280 1430 280 1450 {lab=VSS}
C {lab_pin.sym} 280 1450 0 0 {name=l175 sig_type=std_logic lab=VSS}
N 280 1400 300 1400 {lab=VSS}
C {lab_pin.sym} 300 1400 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1400 0 0 {name=clr3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 1370 540 1350 {lab=CMP3}
C {lab_pin.sym} 540 1350 0 0 {name=l177 sig_type=std_logic lab=CMP3}
N 500 1400 480 1400 {lab=ENB}
C {lab_pin.sym} 480 1400 0 0 {name=l178 sig_type=std_logic lab=ENB}
N 540 1430 540 1450 {lab=VSS}
C {lab_pin.sym} 540 1450 0 0 {name=l179 sig_type=std_logic lab=VSS}
N 540 1400 560 1400 {lab=VSS}
C {lab_pin.sym} 560 1400 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1400 0 0 {name=inv1_p l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 1430 800 1450 {lab=TRIP1}
C {lab_pin.sym} 800 1450 0 0 {name=l181 sig_type=std_logic lab=TRIP1}
N 760 1400 740 1400 {lab=CMP1}
C {lab_pin.sym} 740 1400 0 0 {name=l182 sig_type=std_logic lab=CMP1}
N 800 1370 800 1350 {lab=VIN}
C {lab_pin.sym} 800 1350 0 0 {name=l183 sig_type=std_logic lab=VIN}
N 800 1400 820 1400 {lab=VIN}
C {lab_pin.sym} 820 1400 0 1 {name=l184 sig_type=std_logic lab=VIN}
T {0.3u x 4u bounds the crowbar current while a comparator node slews} 740 1462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1400 0 0 {name=inv1_n l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 1370 1060 1350 {lab=TRIP1}
C {lab_pin.sym} 1060 1350 0 0 {name=l185 sig_type=std_logic lab=TRIP1}
N 1020 1400 1000 1400 {lab=CMP1}
C {lab_pin.sym} 1000 1400 0 0 {name=l186 sig_type=std_logic lab=CMP1}
N 1060 1430 1060 1450 {lab=VSS}
C {lab_pin.sym} 1060 1450 0 0 {name=l187 sig_type=std_logic lab=VSS}
N 1060 1400 1080 1400 {lab=VSS}
C {lab_pin.sym} 1080 1400 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1400 0 0 {name=inv2_p l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 1430 1320 1450 {lab=TRIP2}
C {lab_pin.sym} 1320 1450 0 0 {name=l189 sig_type=std_logic lab=TRIP2}
N 1280 1400 1260 1400 {lab=CMP2}
C {lab_pin.sym} 1260 1400 0 0 {name=l190 sig_type=std_logic lab=CMP2}
N 1320 1370 1320 1350 {lab=VIN}
C {lab_pin.sym} 1320 1350 0 0 {name=l191 sig_type=std_logic lab=VIN}
N 1320 1400 1340 1400 {lab=VIN}
C {lab_pin.sym} 1340 1400 0 1 {name=l192 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=inv2_n l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1570 20 1550 {lab=TRIP2}
C {lab_pin.sym} 20 1550 0 0 {name=l193 sig_type=std_logic lab=TRIP2}
N -20 1600 -40 1600 {lab=CMP2}
C {lab_pin.sym} -40 1600 0 0 {name=l194 sig_type=std_logic lab=CMP2}
N 20 1630 20 1650 {lab=VSS}
C {lab_pin.sym} 20 1650 0 0 {name=l195 sig_type=std_logic lab=VSS}
N 20 1600 40 1600 {lab=VSS}
C {lab_pin.sym} 40 1600 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1600 0 0 {name=inv3_p l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 1630 280 1650 {lab=TRIP3}
C {lab_pin.sym} 280 1650 0 0 {name=l197 sig_type=std_logic lab=TRIP3}
N 240 1600 220 1600 {lab=CMP3}
C {lab_pin.sym} 220 1600 0 0 {name=l198 sig_type=std_logic lab=CMP3}
N 280 1570 280 1550 {lab=VIN}
C {lab_pin.sym} 280 1550 0 0 {name=l199 sig_type=std_logic lab=VIN}
N 280 1600 300 1600 {lab=VIN}
C {lab_pin.sym} 300 1600 0 1 {name=l200 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=inv3_n l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 1570 540 1550 {lab=TRIP3}
C {lab_pin.sym} 540 1550 0 0 {name=l201 sig_type=std_logic lab=TRIP3}
N 500 1600 480 1600 {lab=CMP3}
C {lab_pin.sym} 480 1600 0 0 {name=l202 sig_type=std_logic lab=CMP3}
N 540 1630 540 1650 {lab=VSS}
C {lab_pin.sym} 540 1650 0 0 {name=l203 sig_type=std_logic lab=VSS}
N 540 1600 560 1600 {lab=VSS}
C {lab_pin.sym} 560 1600 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1600 0 0 {name=g1_p1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 1630 800 1650 {lab=G1}
C {lab_pin.sym} 800 1650 0 0 {name=l205 sig_type=std_logic lab=G1}
N 760 1600 740 1600 {lab=TRIP1}
C {lab_pin.sym} 740 1600 0 0 {name=l206 sig_type=std_logic lab=TRIP1}
N 800 1570 800 1550 {lab=VIN}
C {lab_pin.sym} 800 1550 0 0 {name=l207 sig_type=std_logic lab=VIN}
N 800 1600 820 1600 {lab=VIN}
C {lab_pin.sym} 820 1600 0 1 {name=l208 sig_type=std_logic lab=VIN}
T {minimum nand, the 2u/1u driver charges a switch gate in a few ns} 740 1662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=g1_p2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 1630 1060 1650 {lab=G1}
C {lab_pin.sym} 1060 1650 0 0 {name=l209 sig_type=std_logic lab=G1}
N 1020 1600 1000 1600 {lab=ACT}
C {lab_pin.sym} 1000 1600 0 0 {name=l210 sig_type=std_logic lab=ACT}
N 1060 1570 1060 1550 {lab=VIN}
C {lab_pin.sym} 1060 1550 0 0 {name=l211 sig_type=std_logic lab=VIN}
N 1060 1600 1080 1600 {lab=VIN}
C {lab_pin.sym} 1080 1600 0 1 {name=l212 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=g1_n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1570 1320 1550 {lab=G1}
C {lab_pin.sym} 1320 1550 0 0 {name=l213 sig_type=std_logic lab=G1}
N 1280 1600 1260 1600 {lab=TRIP1}
C {lab_pin.sym} 1260 1600 0 0 {name=l214 sig_type=std_logic lab=TRIP1}
N 1320 1630 1320 1650 {lab=G1N}
C {lab_pin.sym} 1320 1650 0 0 {name=l215 sig_type=std_logic lab=G1N}
N 1320 1600 1340 1600 {lab=VSS}
C {lab_pin.sym} 1340 1600 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=g1_n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1770 20 1750 {lab=G1N}
C {lab_pin.sym} 20 1750 0 0 {name=l217 sig_type=std_logic lab=G1N}
N -20 1800 -40 1800 {lab=ACT}
C {lab_pin.sym} -40 1800 0 0 {name=l218 sig_type=std_logic lab=ACT}
N 20 1830 20 1850 {lab=VSS}
C {lab_pin.sym} 20 1850 0 0 {name=l219 sig_type=std_logic lab=VSS}
N 20 1800 40 1800 {lab=VSS}
C {lab_pin.sym} 40 1800 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1800 0 0 {name=o1_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 1830 280 1850 {lab=S1}
C {lab_pin.sym} 280 1850 0 0 {name=l221 sig_type=std_logic lab=S1}
N 240 1800 220 1800 {lab=G1}
C {lab_pin.sym} 220 1800 0 0 {name=l222 sig_type=std_logic lab=G1}
N 280 1770 280 1750 {lab=VIN}
C {lab_pin.sym} 280 1750 0 0 {name=l223 sig_type=std_logic lab=VIN}
N 280 1800 300 1800 {lab=VIN}
C {lab_pin.sym} 300 1800 0 1 {name=l224 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=o1_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 1770 540 1750 {lab=S1}
C {lab_pin.sym} 540 1750 0 0 {name=l225 sig_type=std_logic lab=S1}
N 500 1800 480 1800 {lab=G1}
C {lab_pin.sym} 480 1800 0 0 {name=l226 sig_type=std_logic lab=G1}
N 540 1830 540 1850 {lab=VSS}
C {lab_pin.sym} 540 1850 0 0 {name=l227 sig_type=std_logic lab=VSS}
N 540 1800 560 1800 {lab=VSS}
C {lab_pin.sym} 560 1800 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1800 0 0 {name=g2_p1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 1830 800 1850 {lab=G2}
C {lab_pin.sym} 800 1850 0 0 {name=l229 sig_type=std_logic lab=G2}
N 760 1800 740 1800 {lab=TRIP2}
C {lab_pin.sym} 740 1800 0 0 {name=l230 sig_type=std_logic lab=TRIP2}
N 800 1770 800 1750 {lab=VIN}
C {lab_pin.sym} 800 1750 0 0 {name=l231 sig_type=std_logic lab=VIN}
N 800 1800 820 1800 {lab=VIN}
C {lab_pin.sym} 820 1800 0 1 {name=l232 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1800 0 0 {name=g2_p2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 1830 1060 1850 {lab=G2}
C {lab_pin.sym} 1060 1850 0 0 {name=l233 sig_type=std_logic lab=G2}
N 1020 1800 1000 1800 {lab=ACT}
C {lab_pin.sym} 1000 1800 0 0 {name=l234 sig_type=std_logic lab=ACT}
N 1060 1770 1060 1750 {lab=VIN}
C {lab_pin.sym} 1060 1750 0 0 {name=l235 sig_type=std_logic lab=VIN}
N 1060 1800 1080 1800 {lab=VIN}
C {lab_pin.sym} 1080 1800 0 1 {name=l236 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1800 0 0 {name=g2_n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1770 1320 1750 {lab=G2}
C {lab_pin.sym} 1320 1750 0 0 {name=l237 sig_type=std_logic lab=G2}
N 1280 1800 1260 1800 {lab=TRIP2}
C {lab_pin.sym} 1260 1800 0 0 {name=l238 sig_type=std_logic lab=TRIP2}
N 1320 1830 1320 1850 {lab=G2N}
C {lab_pin.sym} 1320 1850 0 0 {name=l239 sig_type=std_logic lab=G2N}
N 1320 1800 1340 1800 {lab=VSS}
C {lab_pin.sym} 1340 1800 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=g2_n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1970 20 1950 {lab=G2N}
C {lab_pin.sym} 20 1950 0 0 {name=l241 sig_type=std_logic lab=G2N}
N -20 2000 -40 2000 {lab=ACT}
C {lab_pin.sym} -40 2000 0 0 {name=l242 sig_type=std_logic lab=ACT}
N 20 2030 20 2050 {lab=VSS}
C {lab_pin.sym} 20 2050 0 0 {name=l243 sig_type=std_logic lab=VSS}
N 20 2000 40 2000 {lab=VSS}
C {lab_pin.sym} 40 2000 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2000 0 0 {name=o2_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 2030 280 2050 {lab=S2}
C {lab_pin.sym} 280 2050 0 0 {name=l245 sig_type=std_logic lab=S2}
N 240 2000 220 2000 {lab=G2}
C {lab_pin.sym} 220 2000 0 0 {name=l246 sig_type=std_logic lab=G2}
N 280 1970 280 1950 {lab=VIN}
C {lab_pin.sym} 280 1950 0 0 {name=l247 sig_type=std_logic lab=VIN}
N 280 2000 300 2000 {lab=VIN}
C {lab_pin.sym} 300 2000 0 1 {name=l248 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2000 0 0 {name=o2_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 1970 540 1950 {lab=S2}
C {lab_pin.sym} 540 1950 0 0 {name=l249 sig_type=std_logic lab=S2}
N 500 2000 480 2000 {lab=G2}
C {lab_pin.sym} 480 2000 0 0 {name=l250 sig_type=std_logic lab=G2}
N 540 2030 540 2050 {lab=VSS}
C {lab_pin.sym} 540 2050 0 0 {name=l251 sig_type=std_logic lab=VSS}
N 540 2000 560 2000 {lab=VSS}
C {lab_pin.sym} 560 2000 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2000 0 0 {name=g3_p1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 2030 800 2050 {lab=G3}
C {lab_pin.sym} 800 2050 0 0 {name=l253 sig_type=std_logic lab=G3}
N 760 2000 740 2000 {lab=TRIP3}
C {lab_pin.sym} 740 2000 0 0 {name=l254 sig_type=std_logic lab=TRIP3}
N 800 1970 800 1950 {lab=VIN}
C {lab_pin.sym} 800 1950 0 0 {name=l255 sig_type=std_logic lab=VIN}
N 800 2000 820 2000 {lab=VIN}
C {lab_pin.sym} 820 2000 0 1 {name=l256 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2000 0 0 {name=g3_p2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 2030 1060 2050 {lab=G3}
C {lab_pin.sym} 1060 2050 0 0 {name=l257 sig_type=std_logic lab=G3}
N 1020 2000 1000 2000 {lab=ACT}
C {lab_pin.sym} 1000 2000 0 0 {name=l258 sig_type=std_logic lab=ACT}
N 1060 1970 1060 1950 {lab=VIN}
C {lab_pin.sym} 1060 1950 0 0 {name=l259 sig_type=std_logic lab=VIN}
N 1060 2000 1080 2000 {lab=VIN}
C {lab_pin.sym} 1080 2000 0 1 {name=l260 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2000 0 0 {name=g3_n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1970 1320 1950 {lab=G3}
C {lab_pin.sym} 1320 1950 0 0 {name=l261 sig_type=std_logic lab=G3}
N 1280 2000 1260 2000 {lab=TRIP3}
C {lab_pin.sym} 1260 2000 0 0 {name=l262 sig_type=std_logic lab=TRIP3}
N 1320 2030 1320 2050 {lab=G3N}
C {lab_pin.sym} 1320 2050 0 0 {name=l263 sig_type=std_logic lab=G3N}
N 1320 2000 1340 2000 {lab=VSS}
C {lab_pin.sym} 1340 2000 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=g3_n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2170 20 2150 {lab=G3N}
C {lab_pin.sym} 20 2150 0 0 {name=l265 sig_type=std_logic lab=G3N}
N -20 2200 -40 2200 {lab=ACT}
C {lab_pin.sym} -40 2200 0 0 {name=l266 sig_type=std_logic lab=ACT}
N 20 2230 20 2250 {lab=VSS}
C {lab_pin.sym} 20 2250 0 0 {name=l267 sig_type=std_logic lab=VSS}
N 20 2200 40 2200 {lab=VSS}
C {lab_pin.sym} 40 2200 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2200 0 0 {name=o3_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 2230 280 2250 {lab=S3}
C {lab_pin.sym} 280 2250 0 0 {name=l269 sig_type=std_logic lab=S3}
N 240 2200 220 2200 {lab=G3}
C {lab_pin.sym} 220 2200 0 0 {name=l270 sig_type=std_logic lab=G3}
N 280 2170 280 2150 {lab=VIN}
C {lab_pin.sym} 280 2150 0 0 {name=l271 sig_type=std_logic lab=VIN}
N 280 2200 300 2200 {lab=VIN}
C {lab_pin.sym} 300 2200 0 1 {name=l272 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2200 0 0 {name=o3_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 2170 540 2150 {lab=S3}
C {lab_pin.sym} 540 2150 0 0 {name=l273 sig_type=std_logic lab=S3}
N 500 2200 480 2200 {lab=G3}
C {lab_pin.sym} 480 2200 0 0 {name=l274 sig_type=std_logic lab=G3}
N 540 2230 540 2250 {lab=VSS}
C {lab_pin.sym} 540 2250 0 0 {name=l275 sig_type=std_logic lab=VSS}
N 540 2200 560 2200 {lab=VSS}
C {lab_pin.sym} 560 2200 0 1 {name=l276 sig_type=std_logic lab=VSS}
