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
C {iopin.sym} -300 80 0 0 {name=p5 lab=CAP}
C {opin.sym} -300 100 0 0 {name=p6 lab=VG}
C {ipin.sym} -300 120 0 0 {name=p7 lab=IB}
C {opin.sym} -300 140 0 0 {name=p8 lab=TA}
C {ipin.sym} -300 160 0 0 {name=p9 lab=TB}
C {opin.sym} -300 180 0 0 {name=p10 lab=CREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=BYPB}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=BYPB}
N -20 0 -40 0 {lab=BYP}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=BYP}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {enable decode, on = en and not byp} -40 62 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MI2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 30 280 50 {lab=BYPB}
C {lab_pin.sym} 280 50 0 0 {name=l5 sig_type=std_logic lab=BYPB}
N 240 0 220 0 {lab=BYP}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=BYP}
N 280 -30 280 -50 {lab=VIN}
C {lab_pin.sym} 280 -50 0 0 {name=l7 sig_type=std_logic lab=VIN}
N 280 0 300 0 {lab=VIN}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MA1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 30 540 50 {lab=ONB}
C {lab_pin.sym} 540 50 0 0 {name=l9 sig_type=std_logic lab=ONB}
N 500 0 480 0 {lab=EN}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=EN}
N 540 -30 540 -50 {lab=VIN}
C {lab_pin.sym} 540 -50 0 0 {name=l11 sig_type=std_logic lab=VIN}
N 540 0 560 0 {lab=VIN}
C {lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MA2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 30 800 50 {lab=ONB}
C {lab_pin.sym} 800 50 0 0 {name=l13 sig_type=std_logic lab=ONB}
N 760 0 740 0 {lab=BYPB}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=BYPB}
N 800 -30 800 -50 {lab=VIN}
C {lab_pin.sym} 800 -50 0 0 {name=l15 sig_type=std_logic lab=VIN}
N 800 0 820 0 {lab=VIN}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 -30 1060 -50 {lab=ONB}
C {lab_pin.sym} 1060 -50 0 0 {name=l17 sig_type=std_logic lab=ONB}
N 1020 0 1000 0 {lab=EN}
C {lab_pin.sym} 1000 0 0 0 {name=l18 sig_type=std_logic lab=EN}
N 1060 30 1060 50 {lab=NAND}
C {lab_pin.sym} 1060 50 0 0 {name=l19 sig_type=std_logic lab=NAND}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -30 1320 -50 {lab=NAND}
C {lab_pin.sym} 1320 -50 0 0 {name=l21 sig_type=std_logic lab=NAND}
N 1280 0 1260 0 {lab=BYPB}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=BYPB}
N 1320 30 1320 50 {lab=VSS}
C {lab_pin.sym} 1320 50 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1320 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MO1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 170 20 150 {lab=ON}
C {lab_pin.sym} 20 150 0 0 {name=l25 sig_type=std_logic lab=ON}
N -20 200 -40 200 {lab=ONB}
C {lab_pin.sym} -40 200 0 0 {name=l26 sig_type=std_logic lab=ONB}
N 20 230 20 250 {lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MO2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 230 280 250 {lab=ON}
C {lab_pin.sym} 280 250 0 0 {name=l29 sig_type=std_logic lab=ON}
N 240 200 220 200 {lab=ONB}
C {lab_pin.sym} 220 200 0 0 {name=l30 sig_type=std_logic lab=ONB}
N 280 170 280 150 {lab=VIN}
C {lab_pin.sym} 280 150 0 0 {name=l31 sig_type=std_logic lab=VIN}
N 280 200 300 200 {lab=VIN}
C {lab_pin.sym} 300 200 0 1 {name=l32 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 230 540 250 {lab=IB}
C {lab_pin.sym} 540 250 0 0 {name=l33 sig_type=std_logic lab=IB}
N 500 200 480 200 {lab=IB}
C {lab_pin.sym} 480 200 0 0 {name=l34 sig_type=std_logic lab=IB}
N 540 170 540 150 {lab=VIN}
C {lab_pin.sym} 540 150 0 0 {name=l35 sig_type=std_logic lab=VIN}
N 540 200 560 200 {lab=VIN}
C {lab_pin.sym} 560 200 0 1 {name=l36 sig_type=std_logic lab=VIN}
T {bias input, 1 uA from ldo_bias} 480 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=MBOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 230 800 250 {lab=IB}
C {lab_pin.sym} 800 250 0 0 {name=l37 sig_type=std_logic lab=IB}
N 760 200 740 200 {lab=ON}
C {lab_pin.sym} 740 200 0 0 {name=l38 sig_type=std_logic lab=ON}
N 800 170 800 150 {lab=VIN}
C {lab_pin.sym} 800 150 0 0 {name=l39 sig_type=std_logic lab=VIN}
N 800 200 820 200 {lab=VIN}
C {lab_pin.sym} 820 200 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {while off the gate goes to vin and the bias current flows through this switch} 740 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MBN l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 230 1060 250 {lab=NB}
C {lab_pin.sym} 1060 250 0 0 {name=l41 sig_type=std_logic lab=NB}
N 1020 200 1000 200 {lab=IB}
C {lab_pin.sym} 1000 200 0 0 {name=l42 sig_type=std_logic lab=IB}
N 1060 170 1060 150 {lab=VIN}
C {lab_pin.sym} 1060 150 0 0 {name=l43 sig_type=std_logic lab=VIN}
N 1060 200 1080 200 {lab=VIN}
C {lab_pin.sym} 1080 200 0 1 {name=l44 sig_type=std_logic lab=VIN}
T {0.2 uA nmos reference} 1000 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MNB l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 170 1320 150 {lab=NB}
C {lab_pin.sym} 1320 150 0 0 {name=l45 sig_type=std_logic lab=NB}
N 1280 200 1260 200 {lab=NB}
C {lab_pin.sym} 1260 200 0 0 {name=l46 sig_type=std_logic lab=NB}
N 1320 230 1320 250 {lab=VSS}
C {lab_pin.sym} 1320 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 1320 200 1340 200 {lab=VSS}
C {lab_pin.sym} 1340 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNBOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 370 20 350 {lab=NB}
C {lab_pin.sym} 20 350 0 0 {name=l49 sig_type=std_logic lab=NB}
N -20 400 -40 400 {lab=ONB}
C {lab_pin.sym} -40 400 0 0 {name=l50 sig_type=std_logic lab=ONB}
N 20 430 20 450 {lab=VSS}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=MCNP l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 430 280 450 {lab=NC}
C {lab_pin.sym} 280 450 0 0 {name=l53 sig_type=std_logic lab=NC}
N 240 400 220 400 {lab=IB}
C {lab_pin.sym} 220 400 0 0 {name=l54 sig_type=std_logic lab=IB}
N 280 370 280 350 {lab=VIN}
C {lab_pin.sym} 280 350 0 0 {name=l55 sig_type=std_logic lab=VIN}
N 280 400 300 400 {lab=VIN}
C {lab_pin.sym} 300 400 0 1 {name=l56 sig_type=std_logic lab=VIN}
T {cascode gates, long diodes leave about 0.3 v across the output mirrors} 220 462 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MCN l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 370 540 350 {lab=NC}
C {lab_pin.sym} 540 350 0 0 {name=l57 sig_type=std_logic lab=NC}
N 500 400 480 400 {lab=NC}
C {lab_pin.sym} 480 400 0 0 {name=l58 sig_type=std_logic lab=NC}
N 540 430 540 450 {lab=VSS}
C {lab_pin.sym} 540 450 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 540 400 560 400 {lab=VSS}
C {lab_pin.sym} 560 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MCNOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 370 800 350 {lab=NC}
C {lab_pin.sym} 800 350 0 0 {name=l61 sig_type=std_logic lab=NC}
N 760 400 740 400 {lab=ONB}
C {lab_pin.sym} 740 400 0 0 {name=l62 sig_type=std_logic lab=ONB}
N 800 430 800 450 {lab=VSS}
C {lab_pin.sym} 800 450 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 800 400 820 400 {lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MCPN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 370 1060 350 {lab=PC}
C {lab_pin.sym} 1060 350 0 0 {name=l65 sig_type=std_logic lab=PC}
N 1020 400 1000 400 {lab=NB}
C {lab_pin.sym} 1000 400 0 0 {name=l66 sig_type=std_logic lab=NB}
N 1060 430 1060 450 {lab=VSS}
C {lab_pin.sym} 1060 450 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 1060 400 1080 400 {lab=VSS}
C {lab_pin.sym} 1080 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MCP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 430 1320 450 {lab=PC}
C {lab_pin.sym} 1320 450 0 0 {name=l69 sig_type=std_logic lab=PC}
N 1280 400 1260 400 {lab=PC}
C {lab_pin.sym} 1260 400 0 0 {name=l70 sig_type=std_logic lab=PC}
N 1320 370 1320 350 {lab=VIN}
C {lab_pin.sym} 1320 350 0 0 {name=l71 sig_type=std_logic lab=VIN}
N 1320 400 1340 400 {lab=VIN}
C {lab_pin.sym} 1340 400 0 1 {name=l72 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MCPOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 630 20 650 {lab=PC}
C {lab_pin.sym} 20 650 0 0 {name=l73 sig_type=std_logic lab=PC}
N -20 600 -40 600 {lab=ON}
C {lab_pin.sym} -40 600 0 0 {name=l74 sig_type=std_logic lab=ON}
N 20 570 20 550 {lab=VIN}
C {lab_pin.sym} 20 550 0 0 {name=l75 sig_type=std_logic lab=VIN}
N 20 600 40 600 {lab=VIN}
C {lab_pin.sym} 40 600 0 1 {name=l76 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=MSK l=4u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 570 280 550 {lab=CAP}
C {lab_pin.sym} 280 550 0 0 {name=l77 sig_type=std_logic lab=CAP}
N 240 600 220 600 {lab=NB}
C {lab_pin.sym} 220 600 0 0 {name=l78 sig_type=std_logic lab=NB}
N 280 630 280 650 {lab=VSS}
C {lab_pin.sym} 280 650 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 280 600 300 600 {lab=VSS}
C {lab_pin.sym} 300 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {0.15 uA sinks at the input and its replica} 220 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MSKR l=4u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 570 540 550 {lab=CAPR}
C {lab_pin.sym} 540 550 0 0 {name=l81 sig_type=std_logic lab=CAPR}
N 500 600 480 600 {lab=NB}
C {lab_pin.sym} 480 600 0 0 {name=l82 sig_type=std_logic lab=NB}
N 540 630 540 650 {lab=VSS}
C {lab_pin.sym} 540 650 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 540 600 560 600 {lab=VSS}
C {lab_pin.sym} 560 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 600 0 0 {name=MCG l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 570 800 550 {lab=D1}
C {lab_pin.sym} 800 550 0 0 {name=l85 sig_type=std_logic lab=D1}
N 760 600 740 600 {lab=TB}
C {lab_pin.sym} 740 600 0 0 {name=l86 sig_type=std_logic lab=TB}
N 800 630 800 650 {lab=CAP}
C {lab_pin.sym} 800 650 0 0 {name=l87 sig_type=std_logic lab=CAP}
N 800 600 820 600 {lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {common-gate inputs, the same gate for signal and replica} 740 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MCGR l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 570 1060 550 {lab=D1R}
C {lab_pin.sym} 1060 550 0 0 {name=l89 sig_type=std_logic lab=D1R}
N 1020 600 1000 600 {lab=TB}
C {lab_pin.sym} 1000 600 0 0 {name=l90 sig_type=std_logic lab=TB}
N 1060 630 1060 650 {lab=CAPR}
C {lab_pin.sym} 1060 650 0 0 {name=l91 sig_type=std_logic lab=CAPR}
N 1060 600 1080 600 {lab=VSS}
C {lab_pin.sym} 1080 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MTG l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 570 1320 550 {lab=TA}
C {lab_pin.sym} 1320 550 0 0 {name=l93 sig_type=std_logic lab=TA}
N 1280 600 1260 600 {lab=CAP}
C {lab_pin.sym} 1260 600 0 0 {name=l94 sig_type=std_logic lab=CAP}
N 1320 630 1320 650 {lab=VSS}
C {lab_pin.sym} 1320 650 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 1320 600 1340 600 {lab=VSS}
C {lab_pin.sym} 1340 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {tge amplifier: common source on cap with a 0.2 uA load} 1260 662 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MTL l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 830 20 850 {lab=TA}
C {lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=TA}
N -20 800 -40 800 {lab=IB}
C {lab_pin.sym} -40 800 0 0 {name=l98 sig_type=std_logic lab=IB}
N 20 770 20 750 {lab=VIN}
C {lab_pin.sym} 20 750 0 0 {name=l99 sig_type=std_logic lab=VIN}
N 20 800 40 800 {lab=VIN}
C {lab_pin.sym} 40 800 0 1 {name=l100 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MTOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 770 280 750 {lab=TA}
C {lab_pin.sym} 280 750 0 0 {name=l101 sig_type=std_logic lab=TA}
N 240 800 220 800 {lab=ONB}
C {lab_pin.sym} 220 800 0 0 {name=l102 sig_type=std_logic lab=ONB}
N 280 830 280 850 {lab=VSS}
C {lab_pin.sym} 280 850 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 280 800 300 800 {lab=VSS}
C {lab_pin.sym} 300 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CTA model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 520 770 520 750 {lab=TA}
C {lab_pin.sym} 520 750 0 0 {name=l105 sig_type=std_logic lab=TA}
N 520 830 520 850 {lab=VSS}
C {lab_pin.sym} 520 850 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {0.3 pF sets the tge crossover near 3 MHz, below the cap pole} 480 862 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 830 800 850 {lab=D1}
C {lab_pin.sym} 800 850 0 0 {name=l107 sig_type=std_logic lab=D1}
N 760 800 740 800 {lab=D1}
C {lab_pin.sym} 740 800 0 0 {name=l108 sig_type=std_logic lab=D1}
N 800 770 800 750 {lab=VIN}
C {lab_pin.sym} 800 750 0 0 {name=l109 sig_type=std_logic lab=VIN}
N 800 800 820 800 {lab=VIN}
C {lab_pin.sym} 820 800 0 1 {name=l110 sig_type=std_logic lab=VIN}
T {stage 1: diode and a 21x copy; 21 rather than 20 makes up what the input and the sink lose at tt} 740 862 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MM20 l=2u w=21u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 830 1060 850 {lab=D2}
C {lab_pin.sym} 1060 850 0 0 {name=l111 sig_type=std_logic lab=D2}
N 1020 800 1000 800 {lab=D1}
C {lab_pin.sym} 1000 800 0 0 {name=l112 sig_type=std_logic lab=D1}
N 1060 770 1060 750 {lab=VIN}
C {lab_pin.sym} 1060 750 0 0 {name=l113 sig_type=std_logic lab=VIN}
N 1060 800 1080 800 {lab=VIN}
C {lab_pin.sym} 1080 800 0 1 {name=l114 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MD2 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 770 1320 750 {lab=D2}
C {lab_pin.sym} 1320 750 0 0 {name=l115 sig_type=std_logic lab=D2}
N 1280 800 1260 800 {lab=D2}
C {lab_pin.sym} 1260 800 0 0 {name=l116 sig_type=std_logic lab=D2}
N 1320 830 1320 850 {lab=VSS}
C {lab_pin.sym} 1320 850 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 1320 800 1340 800 {lab=VSS}
C {lab_pin.sym} 1340 800 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {stage 2: diode and a 2.5x cascoded sink into the gate, 2 um fingers for a low saturation voltage} 1260 862 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MSNK l=2u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 970 20 950 {lab=SNK}
C {lab_pin.sym} 20 950 0 0 {name=l119 sig_type=std_logic lab=SNK}
N -20 1000 -40 1000 {lab=D2}
C {lab_pin.sym} -40 1000 0 0 {name=l120 sig_type=std_logic lab=D2}
N 20 1030 20 1050 {lab=VSS}
C {lab_pin.sym} 20 1050 0 0 {name=l121 sig_type=std_logic lab=VSS}
N 20 1000 40 1000 {lab=VSS}
C {lab_pin.sym} 40 1000 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1000 0 0 {name=MSNKC l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 970 280 950 {lab=VG}
C {lab_pin.sym} 280 950 0 0 {name=l123 sig_type=std_logic lab=VG}
N 240 1000 220 1000 {lab=NC}
C {lab_pin.sym} 220 1000 0 0 {name=l124 sig_type=std_logic lab=NC}
N 280 1030 280 1050 {lab=SNK}
C {lab_pin.sym} 280 1050 0 0 {name=l125 sig_type=std_logic lab=SNK}
N 280 1000 300 1000 {lab=VSS}
C {lab_pin.sym} 300 1000 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=MD1R l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 1030 540 1050 {lab=D1R}
C {lab_pin.sym} 540 1050 0 0 {name=l127 sig_type=std_logic lab=D1R}
N 500 1000 480 1000 {lab=D1R}
C {lab_pin.sym} 480 1000 0 0 {name=l128 sig_type=std_logic lab=D1R}
N 540 970 540 950 {lab=VIN}
C {lab_pin.sym} 540 950 0 0 {name=l129 sig_type=std_logic lab=VIN}
N 540 1000 560 1000 {lab=VIN}
C {lab_pin.sym} 560 1000 0 1 {name=l130 sig_type=std_logic lab=VIN}
T {replica: 49x copy sourced into the gate cancels the sink at dc} 480 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1000 0 0 {name=MSRC l=2u w=49u ng=49 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 1030 800 1050 {lab=SRC}
C {lab_pin.sym} 800 1050 0 0 {name=l131 sig_type=std_logic lab=SRC}
N 760 1000 740 1000 {lab=D1R}
C {lab_pin.sym} 740 1000 0 0 {name=l132 sig_type=std_logic lab=D1R}
N 800 970 800 950 {lab=VIN}
C {lab_pin.sym} 800 950 0 0 {name=l133 sig_type=std_logic lab=VIN}
N 800 1000 820 1000 {lab=VIN}
C {lab_pin.sym} 820 1000 0 1 {name=l134 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=MSRCC l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 1030 1060 1050 {lab=VG}
C {lab_pin.sym} 1060 1050 0 0 {name=l135 sig_type=std_logic lab=VG}
N 1020 1000 1000 1000 {lab=PC}
C {lab_pin.sym} 1000 1000 0 0 {name=l136 sig_type=std_logic lab=PC}
N 1060 970 1060 950 {lab=SRC}
C {lab_pin.sym} 1060 950 0 0 {name=l137 sig_type=std_logic lab=SRC}
N 1060 1000 1080 1000 {lab=VIN}
C {lab_pin.sym} 1080 1000 0 1 {name=l138 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MCREF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1170 20 1150 {lab=CREF}
C {lab_pin.sym} 20 1150 0 0 {name=l139 sig_type=std_logic lab=CREF}
N -20 1200 -40 1200 {lab=CREF}
C {lab_pin.sym} -40 1200 0 0 {name=l140 sig_type=std_logic lab=CREF}
N 20 1230 20 1250 {lab=VSS}
C {lab_pin.sym} 20 1250 0 0 {name=l141 sig_type=std_logic lab=VSS}
N 20 1200 40 1200 {lab=VSS}
C {lab_pin.sym} 40 1200 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {cref: copy of mtg at its own current} -40 1262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=MCREFL l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 1230 280 1250 {lab=CREF}
C {lab_pin.sym} 280 1250 0 0 {name=l143 sig_type=std_logic lab=CREF}
N 240 1200 220 1200 {lab=IB}
C {lab_pin.sym} 220 1200 0 0 {name=l144 sig_type=std_logic lab=IB}
N 280 1170 280 1150 {lab=VIN}
C {lab_pin.sym} 280 1150 0 0 {name=l145 sig_type=std_logic lab=VIN}
N 280 1200 300 1200 {lab=VIN}
C {lab_pin.sym} 300 1200 0 1 {name=l146 sig_type=std_logic lab=VIN}
T {copy of mtl} 220 1262 0 0 0.15 0.15 {}
