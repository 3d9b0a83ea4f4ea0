v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -60 1200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -40 400 0 0 {name=p3 lab=EN}
C {ipin.sym} -40 520 0 0 {name=p4 lab=BYP}
C {iopin.sym} 2560 900 0 0 {name=p5 lab=CAP}
C {opin.sym} 4250 580 0 0 {name=p6 lab=VG}
C {ipin.sym} 1080 260 0 0 {name=p7 lab=IB}
C {opin.sym} 2540 340 0 0 {name=p8 lab=TA}
C {ipin.sym} 2800 600 0 0 {name=p9 lab=TB}
C {opin.sym} 2740 520 0 0 {name=p10 lab=CREF}
N -60 0 4300 0 {}
N -60 1200 4300 1200 {}
T {enable decode} 40 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 130 0 0 {name=MI2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {p twice n} 128 164 0 0 0.17 0.17 {}
N 120 100 120 0 {}
N 120 100 140 100 {}
N 140 100 140 130 {}
N 140 130 120 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1070 0 0 {name=MI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum hv} 128 1104 0 0 0.17 0.17 {}
N 120 1100 120 1200 {}
N 120 1100 140 1100 {}
N 140 1100 140 1070 {}
N 140 1070 120 1070 {}
N 80 130 80 520 {}
N 80 520 80 1070 {}
N 120 160 120 640 {}
N 120 640 120 1040 {}
C {lab_wire.sym} 120 640 0 0 {name=l1 sig_type=std_logic lab=BYPB}
N -40 520 80 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 130 0 0 {name=MI4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {p twice n} 328 164 0 0 0.17 0.17 {}
N 320 100 320 0 {}
N 320 100 340 100 {}
N 340 100 340 130 {}
N 340 130 320 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1070 0 0 {name=MI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum hv} 328 1104 0 0 0.17 0.17 {}
N 320 1100 320 1200 {}
N 320 1100 340 1100 {}
N 340 1100 340 1070 {}
N 340 1070 320 1070 {}
N 280 130 280 400 {}
N 280 400 280 1070 {}
N 320 160 320 560 {}
N 320 560 320 1040 {}
N 320 560 380 560 {}
C {lab_pin.sym} 380 560 0 1 {name=l2 sig_type=std_logic lab=ENB}
N -40 400 280 400 {}
N 280 400 480 400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 130 0 0 {name=MA1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {p twice n} 528 164 0 0 0.17 0.17 {}
N 520 100 520 0 {}
N 520 100 540 100 {}
N 540 100 540 130 {}
N 540 130 520 130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 130 0 0 {name=MA2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {p twice n} 728 164 0 0 0.17 0.17 {}
N 720 100 720 0 {}
N 720 100 740 100 {}
N 740 100 740 130 {}
N 740 130 720 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=MA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum hv} 528 934 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1070 0 0 {name=MA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum hv} 528 1104 0 0 0.17 0.17 {}
N 520 1100 520 1200 {}
N 520 1100 540 1100 {}
N 540 1100 540 1070 {}
N 540 1070 520 1070 {}
N 480 130 480 400 {}
N 480 400 480 900 {}
N 520 160 520 480 {}
N 520 480 520 870 {}
N 520 930 520 1040 {}
C {lab_wire.sym} 520 930 0 0 {name=l3 sig_type=std_logic lab=NAND}
N 520 900 560 900 {}
N 560 900 560 1200 {}
N 720 160 720 480 {}
N 520 480 720 480 {}
N 720 480 800 480 {}
N 800 480 880 480 {}
N 120 640 440 640 {}
N 440 640 440 60 {}
N 440 60 640 60 {}
N 640 60 640 130 {}
N 640 130 680 130 {}
N 440 640 440 1070 {}
N 440 1070 480 1070 {}
N 800 480 800 560 {}
C {lab_pin.sym} 800 560 0 1 {name=l4 sig_type=std_logic lab=ONB}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 130 0 0 {name=MO2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {p twice n} 928 164 0 0 0.17 0.17 {}
N 920 100 920 0 {}
N 920 100 940 100 {}
N 940 100 940 130 {}
N 940 130 920 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1070 0 0 {name=MO1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum hv} 928 1104 0 0 0.17 0.17 {}
N 920 1100 920 1200 {}
N 920 1100 940 1100 {}
N 940 1100 940 1070 {}
N 940 1070 920 1070 {}
N 880 130 880 480 {}
N 880 480 880 1070 {}
N 920 160 920 600 {}
N 920 600 920 1040 {}
N 920 600 980 600 {}
C {lab_pin.sym} 980 600 0 1 {name=l5 sig_type=std_logic lab=ON}
T {ON = EN and not BYP} 560 1130 0 0 0.17 0.17 {}
T {bias} 1120 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 130 0 0 {name=MBOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {static switch} 1178 164 0 0 0.17 0.17 {}
N 1170 100 1170 0 {}
N 1170 100 1190 100 {}
N 1190 100 1190 130 {}
N 1190 130 1170 130 {}
C {lab_pin.sym} 1130 130 0 0 {name=l6 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 130 0 1 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA diode, long for matching} 1348 164 0 0 0.17 0.17 {}
N 1300 100 1300 0 {}
N 1300 100 1280 100 {}
N 1280 100 1280 130 {}
N 1280 130 1300 130 {}
N 1170 160 1170 260 {}
N 1080 260 1170 260 {}
N 1170 260 1300 260 {}
N 1300 260 1360 260 {}
N 1300 160 1300 260 {}
N 1340 130 1360 130 {}
N 1360 50 1360 130 {}
N 1360 130 1360 260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 130 0 0 {name=MBN l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one fifth of MB} 1528 164 0 0 0.17 0.17 {}
N 1520 100 1520 0 {}
N 1520 100 1540 100 {}
N 1540 100 1540 130 {}
N 1540 130 1520 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1070 0 0 {name=MNB l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long diode for the sinks} 1528 1104 0 0 0.17 0.17 {}
N 1520 1100 1520 1200 {}
N 1520 1100 1540 1100 {}
N 1540 1100 1540 1070 {}
N 1540 1070 1520 1070 {}
N 1360 50 1480 50 {}
N 1480 50 2030 50 {}
N 2030 50 2130 50 {}
C {lab_pin.sym} 2130 50 0 1 {name=l7 sig_type=std_logic lab=IB}
N 1480 130 1480 50 {}
N 1520 160 1520 960 {}
N 1520 960 1520 1040 {}
N 1480 1070 1480 960 {}
N 1480 960 1520 960 {}
N 1520 960 1600 960 {}
N 1600 960 1730 960 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 1070 0 0 {name=MNBOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1600 1100 1600 1200 {}
N 1600 1100 1620 1100 {}
N 1620 1100 1620 1070 {}
N 1620 1070 1600 1070 {}
C {lab_pin.sym} 1560 1070 0 0 {name=l8 sig_type=std_logic lab=ENB}
N 1600 960 1600 1040 {}
N 1600 960 1600 880 {}
C {lab_pin.sym} 1600 880 0 1 {name=l9 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 130 0 0 {name=MCP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 um long, high cascode gate} 1778 164 0 0 0.17 0.17 {}
N 1770 100 1770 0 {}
N 1770 100 1790 100 {}
N 1790 100 1790 130 {}
N 1790 130 1770 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1070 0 0 {name=MCPN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MNB} 1778 1104 0 0 0.17 0.17 {}
N 1770 1100 1770 1200 {}
N 1770 1100 1790 1100 {}
N 1790 1100 1790 1070 {}
N 1790 1070 1770 1070 {}
N 1730 130 1730 240 {}
N 1730 240 1770 240 {}
N 1770 160 1770 240 {}
N 1770 240 1770 600 {}
N 1770 600 1770 1040 {}
N 1730 960 1730 1070 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 130 0 0 {name=MCPOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 100 1900 0 {}
N 1900 100 1920 100 {}
N 1920 100 1920 130 {}
N 1920 130 1900 130 {}
C {lab_pin.sym} 1860 130 0 0 {name=l10 sig_type=std_logic lab=EN}
N 1900 160 1900 240 {}
N 1900 240 1770 240 {}
N 1770 600 1850 600 {}
C {lab_pin.sym} 1850 600 0 1 {name=l11 sig_type=std_logic lab=PC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 130 0 0 {name=MCNP l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one fifth of MB} 2078 164 0 0 0.17 0.17 {}
N 2070 100 2070 0 {}
N 2070 100 2090 100 {}
N 2090 100 2090 130 {}
N 2090 130 2070 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 1070 0 0 {name=MCN l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16 um long, low cascode gate} 2078 1104 0 0 0.17 0.17 {}
N 2070 1100 2070 1200 {}
N 2070 1100 2090 1100 {}
N 2090 1100 2090 1070 {}
N 2090 1070 2070 1070 {}
N 2030 130 2030 50 {}
N 2070 160 2070 700 {}
N 2070 700 2070 960 {}
N 2070 960 2070 1040 {}
N 2030 1070 2030 960 {}
N 2030 960 2070 960 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1070 0 0 {name=MCNOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2170 1100 2170 1200 {}
N 2170 1100 2190 1100 {}
N 2190 1100 2190 1070 {}
N 2190 1070 2170 1070 {}
C {lab_pin.sym} 2130 1070 0 0 {name=l12 sig_type=std_logic lab=ENB}
N 2070 960 2170 960 {}
N 2170 960 2170 1040 {}
N 2070 700 2150 700 {}
C {lab_pin.sym} 2150 700 0 1 {name=l13 sig_type=std_logic lab=NC}
T {switches: static, minimum size} 1500 1130 0 0 0.17 0.17 {}
T {tge loop, cref copy} 2260 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 130 0 1 {name=MTL l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one fifth of MB} 2300 164 0 0 0.17 0.17 {}
N 2430 100 2430 0 {}
N 2430 100 2410 100 {}
N 2410 100 2410 130 {}
N 2410 130 2430 130 {}
C {lab_pin.sym} 2470 130 0 1 {name=l14 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 1070 0 1 {name=MTG l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, holds CAP low} 2300 1104 0 0 0.17 0.17 {}
N 2430 1100 2430 1200 {}
N 2430 1100 2410 1100 {}
N 2410 1100 2410 1070 {}
N 2410 1070 2430 1070 {}
N 2430 160 2430 340 {}
N 2430 340 2430 1040 {}
C {sg13g2_pr/cap_cmim.sym} 2360 500 0 0 {name=CTA model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF sets the tge crossover} 2190 540 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1070 0 0 {name=MTOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2300 1100 2300 1200 {}
N 2300 1100 2320 1100 {}
N 2320 1100 2320 1070 {}
N 2320 1070 2300 1070 {}
C {lab_pin.sym} 2260 1070 0 0 {name=l15 sig_type=std_logic lab=ENB}
N 2300 1040 2300 340 {}
N 2300 340 2360 340 {}
N 2360 340 2430 340 {}
N 2360 340 2360 470 {}
N 2360 530 2360 1200 {}
N 2430 340 2540 340 {}
N 2470 1070 2520 1070 {}
N 2520 1070 2520 820 {}
N 2520 820 2560 820 {}
N 2560 820 2920 820 {}
N 2560 820 2560 900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 130 0 0 {name=MCREFL l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MTL} 2678 164 0 0 0.17 0.17 {}
N 2670 100 2670 0 {}
N 2670 100 2690 100 {}
N 2690 100 2690 130 {}
N 2690 130 2670 130 {}
C {lab_pin.sym} 2630 130 0 0 {name=l16 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1070 0 0 {name=MCREF l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MTG} 2678 1104 0 0 0.17 0.17 {}
N 2670 1100 2670 1200 {}
N 2670 1100 2690 1100 {}
N 2690 1100 2690 1070 {}
N 2690 1070 2670 1070 {}
N 2670 160 2670 520 {}
N 2670 520 2670 960 {}
N 2670 960 2670 1040 {}
N 2630 1070 2630 960 {}
N 2630 960 2670 960 {}
N 2670 520 2740 520 {}
T {stage 1, input and replica} 2840 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 130 0 0 {name=MD1 l=1u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 um long for headroom at 1.5 V} 2928 164 0 0 0.17 0.17 {}
N 2920 100 2920 0 {}
N 2920 100 2940 100 {}
N 2940 100 2940 130 {}
N 2940 130 2920 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 600 0 0 {name=MCG l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, low VGS at 1.5 V} 2928 634 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1070 0 0 {name=MSK l=4u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MNB} 2928 1104 0 0 0.17 0.17 {}
N 2920 1100 2920 1200 {}
N 2920 1100 2940 1100 {}
N 2940 1100 2940 1070 {}
N 2940 1070 2920 1070 {}
N 2880 130 2880 220 {}
N 2880 220 2920 220 {}
N 2920 160 2920 220 {}
N 2920 220 2920 280 {}
N 2920 280 2920 570 {}
C {lab_wire.sym} 2920 280 0 0 {name=l17 sig_type=std_logic lab=D1}
N 2920 630 2920 820 {}
N 2920 820 2920 1040 {}
N 2920 600 2950 600 {}
C {lab_pin.sym} 2950 600 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 130 0 0 {name=MD1R l=1u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MD1} 3128 164 0 0 0.17 0.17 {}
N 3120 100 3120 0 {}
N 3120 100 3140 100 {}
N 3140 100 3140 130 {}
N 3140 130 3120 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 600 0 0 {name=MCGR l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MCG} 3128 634 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1070 0 0 {name=MSKR l=4u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MSK} 3128 1104 0 0 0.17 0.17 {}
N 3120 1100 3120 1200 {}
N 3120 1100 3140 1100 {}
N 3140 1100 3140 1070 {}
N 3140 1070 3120 1070 {}
N 3080 130 3080 220 {}
N 3080 220 3120 220 {}
N 3120 160 3120 220 {}
N 3120 220 3120 350 {}
N 3120 350 3120 570 {}
C {lab_wire.sym} 3120 350 0 0 {name=l19 sig_type=std_logic lab=D1R}
N 3120 630 3120 1040 {}
C {lab_wire.sym} 3120 630 0 0 {name=l20 sig_type=std_logic lab=CAPR}
N 3120 600 3150 600 {}
C {lab_pin.sym} 3150 600 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 2800 600 2860 600 {}
N 2860 600 2880 600 {}
N 2860 600 2860 680 {}
N 2860 680 3060 680 {}
N 3060 680 3060 600 {}
N 3060 600 3080 600 {}
N 2880 1070 2880 1000 {}
N 2880 1000 3080 1000 {}
N 3080 1000 3080 1070 {}
N 2840 1000 2880 1000 {}
C {lab_pin.sym} 2840 1000 0 0 {name=l22 sig_type=std_logic lab=NB}
T {stage 2, sink and replica source} 3320 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3350 130 0 0 {name=MM20 l=1u w=21u ng=42 m=1 model=sg13_hv_pmos spiceprefix=X}
T {21x, makes up the input and sink losses} 3378 164 0 0 0.17 0.17 {}
N 3370 100 3370 0 {}
N 3370 100 3390 100 {}
N 3390 100 3390 130 {}
N 3390 130 3370 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 1070 0 0 {name=MD2 l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 um fingers, low saturation voltage} 3378 1104 0 0 0.17 0.17 {}
N 3370 1100 3370 1200 {}
N 3370 1100 3390 1100 {}
N 3390 1100 3390 1070 {}
N 3390 1070 3370 1070 {}
N 2920 280 3330 280 {}
N 3330 280 3330 130 {}
N 3370 160 3370 960 {}
N 3370 960 3370 1040 {}
C {lab_wire.sym} 3370 960 0 0 {name=l23 sig_type=std_logic lab=D2}
N 3330 1070 3330 960 {}
N 3330 960 3370 960 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 1070 0 0 {name=MSNK l=2u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2.5x MD2} 3778 1104 0 0 0.17 0.17 {}
N 3770 1100 3770 1200 {}
N 3770 1100 3790 1100 {}
N 3790 1100 3790 1070 {}
N 3790 1070 3770 1070 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 860 0 0 {name=MSNKC l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {short cascode} 3778 894 0 0 0.17 0.17 {}
C {lab_pin.sym} 3730 860 0 0 {name=l24 sig_type=std_logic lab=NC}
N 3370 960 3730 960 {}
N 3730 960 3730 1070 {}
N 3770 890 3770 1040 {}
C {lab_wire.sym} 3770 890 0 0 {name=l25 sig_type=std_logic lab=SNK}
N 3770 860 3800 860 {}
C {lab_pin.sym} 3800 860 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3750 130 0 0 {name=MSRC l=1u w=51u ng=102 m=1 model=sg13_hv_pmos spiceprefix=X}
T {51x, cancels the sink at DC} 3778 164 0 0 0.17 0.17 {}
N 3770 100 3770 0 {}
N 3770 100 3790 100 {}
N 3790 100 3790 130 {}
N 3790 130 3770 130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3750 300 0 0 {name=MSRCC l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {short cascode} 3778 334 0 0 0.17 0.17 {}
C {lab_pin.sym} 3730 300 0 0 {name=l27 sig_type=std_logic lab=PC}
N 3120 350 3520 350 {}
N 3520 350 3520 70 {}
N 3520 70 3730 70 {}
N 3730 70 3730 130 {}
N 3770 160 3770 270 {}
C {lab_wire.sym} 3770 160 0 0 {name=l28 sig_type=std_logic lab=SRC}
N 3770 300 3800 300 {}
C {lab_pin.sym} 3800 300 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3950 460 0 0 {name=MSRCTN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide for 8 uA at mid-rail VG} 3978 494 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4150 460 0 0 {name=MSRCTP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3950 700 0 0 {name=MSNKTN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4150 700 0 0 {name=MSNKTP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3930 460 0 0 {name=l30 sig_type=std_logic lab=ON}
C {lab_pin.sym} 4130 460 0 0 {name=l31 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 3930 700 0 0 {name=l32 sig_type=std_logic lab=ON}
C {lab_pin.sym} 4130 700 0 0 {name=l33 sig_type=std_logic lab=ONB}
N 3970 460 4000 460 {}
C {lab_pin.sym} 4000 460 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 4170 460 4200 460 {}
C {lab_pin.sym} 4200 460 0 1 {name=l35 sig_type=std_logic lab=VIN}
N 3970 700 4000 700 {}
C {lab_pin.sym} 4000 700 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 4170 700 4200 700 {}
C {lab_pin.sym} 4200 700 0 1 {name=l37 sig_type=std_logic lab=VIN}
N 3770 330 3770 400 {}
C {lab_wire.sym} 3770 330 0 0 {name=l38 sig_type=std_logic lab=SRCO}
N 3570 400 3770 400 {}
N 3770 400 3970 400 {}
N 3970 400 4170 400 {}
N 3970 400 3970 430 {}
N 4170 400 4170 430 {}
N 3970 490 3970 580 {}
N 3970 580 3970 670 {}
N 4170 490 4170 580 {}
N 4170 580 4170 670 {}
N 3970 580 4170 580 {}
N 4170 580 4250 580 {}
N 3770 830 3770 760 {}
C {lab_wire.sym} 3770 830 0 0 {name=l39 sig_type=std_logic lab=SNKO}
N 3470 760 3770 760 {}
N 3770 760 3970 760 {}
N 3970 760 4170 760 {}
N 3970 730 3970 760 {}
N 4170 730 4170 760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 460 0 0 {name=MSRCD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {takes the source in bypass} 3400 494 0 0 0.17 0.17 {}
N 3570 490 3570 1200 {}
N 3570 490 3590 490 {}
N 3590 490 3590 460 {}
N 3590 460 3570 460 {}
C {lab_pin.sym} 3530 460 0 0 {name=l40 sig_type=std_logic lab=DUMP}
N 3570 430 3570 400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3450 700 0 0 {name=MSNKD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {takes the sink in bypass} 3300 734 0 0 0.17 0.17 {}
N 3470 670 3470 0 {}
N 3470 670 3490 670 {}
N 3490 670 3490 700 {}
N 3490 700 3470 700 {}
C {lab_pin.sym} 3430 700 0 0 {name=l41 sig_type=std_logic lab=DUMPB}
N 3470 730 3470 760 {}
T {dump drive} 4450 -190 0 0 0.3 0.3 {}
T {DUMP = ON nor BYPB} 4450 -150 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 130 0 0 {name=MDN1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 250 0 0 {name=MDN2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 450 0 0 {name=MDN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 450 0 0 {name=MDN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4520 100 4520 0 {}
N 4520 160 4520 220 {}
N 4520 280 4520 380 {}
N 4520 380 4720 380 {}
N 4720 380 4720 420 {}
N 4520 380 4520 420 {}
N 4520 480 4520 560 {}
N 4720 480 4720 560 {}
N 4520 130 4550 130 {}
N 4520 250 4550 250 {}
N 4550 250 4550 130 {}
N 4550 130 4550 0 {}
N 4520 450 4550 450 {}
N 4550 450 4550 560 {}
N 4720 450 4750 450 {}
N 4750 450 4750 560 {}
N 4720 380 4800 380 {}
C {lab_pin.sym} 4480 130 0 0 {name=ld1 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 4480 250 0 0 {name=ld2 sig_type=std_logic lab=ON}
C {lab_pin.sym} 4480 450 0 0 {name=ld3 sig_type=std_logic lab=ON}
C {lab_pin.sym} 4680 450 0 0 {name=ld4 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 4800 380 0 1 {name=ld5 sig_type=std_logic lab=DUMP}
T {minimum devices, they switch only the dumps} 4560 300 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 130 0 0 {name=MDA1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 130 0 0 {name=MDA2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 350 0 0 {name=MDA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 470 0 0 {name=MDA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4920 100 4920 0 {}
N 5120 100 5120 0 {}
N 4920 160 4920 200 {}
N 5120 160 5120 200 {}
N 4920 200 5120 200 {}
N 4920 200 4920 320 {}
N 4920 380 4920 440 {}
N 4920 500 4920 560 {}
N 4920 130 4950 130 {}
N 4950 130 4950 0 {}
N 5120 130 5150 130 {}
N 5150 130 5150 0 {}
N 4920 350 4950 350 {}
N 4950 350 4950 470 {}
N 4920 470 4950 470 {}
N 4950 470 4950 560 {}
N 5120 200 5200 200 {}
C {lab_pin.sym} 4880 130 0 0 {name=ld6 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 5080 130 0 0 {name=ld7 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 4880 350 0 0 {name=ld8 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 4880 470 0 0 {name=ld9 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 5200 200 0 1 {name=ld10 sig_type=std_logic lab=DUMPB}
N 4500 0 4520 0 {}
N 4520 0 4550 0 {}
N 4550 0 4920 0 {}
N 4920 0 4950 0 {}
N 4950 0 5120 0 {}
N 5120 0 5150 0 {}
C {lab_pin.sym} 4500 0 0 0 {name=ld11 sig_type=std_logic lab=VIN}
N 4500 560 4520 560 {}
N 4520 560 4550 560 {}
N 4550 560 4720 560 {}
N 4720 560 4750 560 {}
N 4750 560 4920 560 {}
N 4920 560 4950 560 {}
C {lab_pin.sym} 4500 560 0 0 {name=ld12 sig_type=std_logic lab=VSS}
T {DUMPB = BYP nand DUMP} 4850 -150 0 0 0.17 0.17 {}
T {the dumps close only after both output gates have opened and open before either gate closes,} 4450 1130 0 0 0.17 0.17 {}
T {so that no dump draws on VG through a closed gate} 4450 1150 0 0 0.17 0.17 {}
