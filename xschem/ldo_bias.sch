v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -240 900 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 400 0 0 {name=p3 lab=EN}
T {EN inverters} -40 -90 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 200 0 0 {name=inv_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input inverter} 88 234 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 600 0 0 {name=inv_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds ENB low} 88 634 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=buf_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives PMOS switches} 288 234 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=buf_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gates only} 288 634 0 0 0.17 0.17 {}
C {lab_pin.sym} 340 400 0 1 {name=l1 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 130 470 0 1 {name=l2 sig_type=std_logic lab=ENB}
T {start-up} 480 -90 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 200 0 0 {name=su_up l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long, 0.1 uA pull-up} 568 234 0 0 0.17 0.17 {}
C {lab_pin.sym} 520 200 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 620 0 0 {name=su_sense l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds SU low, ff 105 C} 568 654 0 0 0.17 0.17 {}
C {lab_pin.sym} 520 620 0 0 {name=l4 sig_type=std_logic lab=GATEN}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 620 0 0 {name=off_s l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {static switch} 768 654 0 0 0.17 0.17 {}
C {lab_pin.sym} 720 620 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=su_kick l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak kick, small overshoot} 868 434 0 0 0.17 0.17 {}
T {PTAT core} 1140 -90 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 1 {name=mp2 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched pair, low overdrive} 1050 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=mp1 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {} 1388 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 1 {name=mn2_c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 400 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {cascode, line rejection} 1050 434 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 1 {name=mn2 l=4u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 560 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {eight units, ptat ratio} 1050 594 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 560 0 0 {name=mn1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit, weak inversion} 1388 594 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 1180 720 0 0 {name=r1 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=6 m=1}
T {131 kohm, 0.45 uA} 1050 754 0 0 0.17 0.17 {}
C {lab_pin.sym} 1220 400 0 1 {name=l8 sig_type=std_logic lab=CASN}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 220 0 0 {name=off_p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {static switch} 1008 254 0 0 0.17 0.17 {}
C {lab_pin.sym} 960 220 0 0 {name=l9 sig_type=std_logic lab=ENI}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 510 0 0 {name=off_d l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {static switch} 988 544 0 0 0.17 0.17 {}
C {lab_pin.sym} 940 510 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 400 0 0 {name=off_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {static switch} 1548 434 0 0 0.17 0.17 {}
C {lab_pin.sym} 1500 400 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 300 0 1 {name=l12 sig_type=std_logic lab=GATEN}
T {CTAT branch} 1820 -90 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 100 0 0 {name=mp_y l=10u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one fifth of core} 1888 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 100 0 1 {name=mp_z l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower room, ss cold} 2030 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 400 0 0 {name=mb l=1u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 400 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {CTY low for 1.5 V} 2168 434 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 620 0 0 {name=ma l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {deep weak inversion} 1888 654 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 2160 720 0 0 {name=r2 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=24 m=1}
T {470 kohm, 1 uA} 2030 754 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 480 0 0 {name=off_y l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {static switch} 1688 514 0 0 0.17 0.17 {}
C {lab_pin.sym} 1640 480 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 260 0 0 {name=off_z l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {static switch} 2348 294 0 0 0.17 0.17 {}
C {lab_pin.sym} 2300 260 0 0 {name=l15 sig_type=std_logic lab=ENI}
T {PTAT and CTAT sum, cascode bias} 2540 -90 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 100 0 0 {name=mp_sum_ptat l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half the core current} 2608 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 100 0 0 {name=mp_sum_ctat l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ctat share, flat -20 to 105 C} 2808 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 620 0 0 {name=mn_sum l=4u w=19.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {centres outputs on 1 uA} 2708 654 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 460 0 0 {name=off_sum l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {static switch} 2888 494 0 0 0.17 0.17 {}
C {lab_pin.sym} 2840 460 0 0 {name=l16 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 100 0 0 {name=mp3 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half the core current} 3088 134 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 620 0 0 {name=mn_cb l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate 0.25 V above cascode} 3088 654 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 460 0 0 {name=off_c l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {static switch} 3248 494 0 0 0.17 0.17 {}
C {lab_pin.sym} 3200 460 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3140 200 0 1 {name=l18 sig_type=std_logic lab=CASN}
T {reference outputs, 1 uA sinks} 3420 -90 0 0 0.30 0.30 {}
T {IB_EA has no pull-up when off: raising its diode to VIN delays the amplifier's start} 3420 -50 0 0 0.17 0.17 {}
T {by about 1.5 us, onto the current amplifier's CAP recharge, and the output overshoots more} 3420 -30 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 420 0 0 {name=mc_ea l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3560 420 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {cascode, room at 0.6 V} 3488 454 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 600 0 0 {name=mo_ea l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror of the sum, 1 uA} 3488 634 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 600 0 0 {name=off_ea l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {static switch} 3688 634 0 0 0.17 0.17 {}
C {lab_pin.sym} 3640 600 0 0 {name=l20 sig_type=std_logic lab=ENB}
C {opin.sym} 3480 150 3 0 {name=p4 lab=IB_EA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 420 0 0 {name=mc_cac l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 420 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {} 3868 454 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 600 0 0 {name=mo_cac l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {} 3868 634 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 600 0 0 {name=off_cac l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {} 4068 634 0 0 0.17 0.17 {}
C {lab_pin.sym} 4020 600 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 230 0 0 {name=off_icac l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {static switch} 4068 264 0 0 0.17 0.17 {}
C {lab_pin.sym} 4020 230 0 0 {name=l23 sig_type=std_logic lab=ENI}
C {opin.sym} 3860 150 3 0 {name=p5 lab=IB_CAC}
C {sg13g2_pr/sg13_hv_nmos.sym} 4220 420 0 0 {name=mc_det l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 420 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {} 4248 454 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4220 600 0 0 {name=mo_det l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {} 4248 634 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 600 0 0 {name=off_det l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {} 4448 634 0 0 0.17 0.17 {}
C {lab_pin.sym} 4400 600 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 230 0 0 {name=off_idet l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {} 4448 264 0 0 0.17 0.17 {}
C {lab_pin.sym} 4400 230 0 0 {name=l26 sig_type=std_logic lab=ENI}
C {opin.sym} 4240 150 3 0 {name=p6 lab=IB_DET}
C {lab_wire.sym} 80 300 0 0 {name=w1 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 280 300 0 0 {name=w2 sig_type=std_logic lab=ENI}
C {lab_wire.sym} 560 300 0 0 {name=w3 sig_type=std_logic lab=SU}
C {lab_wire.sym} 1180 200 0 0 {name=w4 sig_type=std_logic lab=GATEP}
C {lab_wire.sym} 1380 200 0 0 {name=w5 sig_type=std_logic lab=GATEN}
C {lab_wire.sym} 1180 470 0 0 {name=w6 sig_type=std_logic lab=CORED}
C {lab_wire.sym} 1180 640 0 0 {name=w7 sig_type=std_logic lab=RTOP}
C {lab_wire.sym} 1880 250 0 0 {name=w8 sig_type=std_logic lab=CTY}
C {lab_wire.sym} 2160 620 0 0 {name=w9 sig_type=std_logic lab=CTX}
C {lab_wire.sym} 2160 250 0 0 {name=w10 sig_type=std_logic lab=CTZ}
C {lab_wire.sym} 2700 300 0 0 {name=w11 sig_type=std_logic lab=SUMN}
C {lab_wire.sym} 3080 250 0 0 {name=w12 sig_type=std_logic lab=CASN}
C {lab_wire.sym} 3480 480 0 0 {name=w13 sig_type=std_logic lab=OUT_EA}
C {lab_wire.sym} 3860 480 0 0 {name=w14 sig_type=std_logic lab=OUT_CAC}
C {lab_wire.sym} 4240 480 0 0 {name=w15 sig_type=std_logic lab=OUT_DET}
N -240 0 80 0 {}
N -240 400 0 400 {}
N -240 900 80 900 {}
N 0 200 0 400 {}
N 0 200 40 200 {}
N 0 400 0 600 {}
N 0 600 40 600 {}
N 80 0 80 170 {}
N 80 0 280 0 {}
N 80 170 100 170 {}
N 80 200 100 200 {}
N 80 230 80 300 {}
N 80 300 80 400 {}
N 80 400 80 470 {}
N 80 400 200 400 {}
N 80 470 80 570 {}
N 80 470 130 470 {}
N 80 600 100 600 {}
N 80 630 80 900 {}
N 80 630 100 630 {}
N 80 900 150 900 {}
N 150 900 280 900 {}
N 130 470 150 470 {}
N 150 470 150 530 {}
N 150 590 150 900 {}
N 100 170 100 200 {}
N 100 600 100 630 {}
N 200 200 200 400 {}
N 200 200 240 200 {}
N 200 400 200 600 {}
N 200 600 240 600 {}
N 280 0 280 170 {}
N 280 0 560 0 {}
N 280 170 300 170 {}
N 280 200 300 200 {}
N 280 230 280 300 {}
N 280 300 280 400 {}
N 280 400 280 570 {}
N 280 400 340 400 {}
N 280 600 300 600 {}
N 280 630 280 900 {}
N 280 630 300 630 {}
N 280 900 560 900 {}
N 300 170 300 200 {}
N 300 600 300 630 {}
N 560 0 560 170 {}
N 560 0 1000 0 {}
N 560 170 580 170 {}
N 560 200 580 200 {}
N 560 230 560 300 {}
N 560 300 560 400 {}
N 560 400 560 540 {}
N 560 400 820 400 {}
N 560 540 560 590 {}
N 560 540 760 540 {}
N 560 620 580 620 {}
N 560 650 560 900 {}
N 560 650 580 650 {}
N 560 900 760 900 {}
N 580 170 580 200 {}
N 580 620 580 650 {}
N 760 540 760 590 {}
N 760 620 780 620 {}
N 760 650 760 900 {}
N 760 650 780 650 {}
N 760 900 860 900 {}
N 780 620 780 650 {}
N 860 330 860 370 {}
N 860 330 1180 330 {}
N 860 400 880 400 {}
N 860 430 860 900 {}
N 860 430 880 430 {}
N 860 900 980 900 {}
N 880 400 880 430 {}
N 980 480 1180 480 {}
N 980 510 1000 510 {}
N 980 540 980 900 {}
N 980 540 1000 540 {}
N 980 900 1180 900 {}
N 1000 0 1000 190 {}
N 1000 0 1180 0 {}
N 1000 190 1020 190 {}
N 1000 220 1020 220 {}
N 1000 250 1000 280 {}
N 1000 280 1180 280 {}
N 1000 510 1000 540 {}
N 1020 190 1020 220 {}
N 1100 400 1180 400 {}
N 1100 560 1180 560 {}
N 1160 70 1160 100 {}
N 1160 70 1180 70 {}
N 1160 100 1180 100 {}
N 1180 0 1180 70 {}
N 1180 0 1380 0 {}
N 1180 130 1180 160 {}
N 1180 160 1180 200 {}
N 1180 160 1280 160 {}
N 1180 200 1180 280 {}
N 1180 280 1180 330 {}
N 1180 330 1180 370 {}
N 1180 430 1180 470 {}
N 1180 470 1180 480 {}
N 1180 480 1180 530 {}
N 1180 590 1180 640 {}
N 1180 640 1180 690 {}
N 1180 750 1180 900 {}
N 1180 900 1380 900 {}
N 1220 100 1280 100 {}
N 1220 560 1300 560 {}
N 1280 30 1280 100 {}
N 1280 30 1820 30 {}
N 1280 100 1280 160 {}
N 1280 100 1340 100 {}
N 1300 480 1300 560 {}
N 1300 480 1380 480 {}
N 1300 560 1340 560 {}
N 1380 0 1380 70 {}
N 1380 0 1880 0 {}
N 1380 70 1400 70 {}
N 1380 100 1400 100 {}
N 1380 130 1380 200 {}
N 1380 200 1380 300 {}
N 1380 300 1380 340 {}
N 1380 300 1620 300 {}
N 1380 340 1380 480 {}
N 1380 340 1540 340 {}
N 1380 480 1380 530 {}
N 1380 560 1400 560 {}
N 1380 590 1380 900 {}
N 1380 590 1400 590 {}
N 1380 900 1540 900 {}
N 1400 70 1400 100 {}
N 1400 560 1400 590 {}
N 1540 340 1540 370 {}
N 1540 400 1560 400 {}
N 1540 430 1540 900 {}
N 1540 430 1560 430 {}
N 1540 900 1680 900 {}
N 1560 400 1560 430 {}
N 1680 450 1880 450 {}
N 1680 480 1700 480 {}
N 1680 510 1680 900 {}
N 1680 510 1700 510 {}
N 1680 900 1880 900 {}
N 1700 480 1700 510 {}
N 1800 560 1800 620 {}
N 1800 560 2160 560 {}
N 1800 620 1840 620 {}
N 1820 30 1820 100 {}
N 1820 30 2540 30 {}
N 1820 100 1840 100 {}
N 1880 0 1880 70 {}
N 1880 0 2160 0 {}
N 1880 70 1900 70 {}
N 1880 100 1900 100 {}
N 1880 130 1880 250 {}
N 1880 250 1880 400 {}
N 1880 400 1880 450 {}
N 1880 400 2120 400 {}
N 1880 450 1880 590 {}
N 1880 620 1900 620 {}
N 1880 650 1880 900 {}
N 1880 650 1900 650 {}
N 1880 900 2160 900 {}
N 1900 70 1900 100 {}
N 1900 620 1900 650 {}
N 2140 70 2140 100 {}
N 2140 70 2160 70 {}
N 2140 100 2160 100 {}
N 2160 0 2160 70 {}
N 2160 0 2340 0 {}
N 2160 130 2160 160 {}
N 2160 160 2160 250 {}
N 2160 160 2240 160 {}
N 2160 250 2160 320 {}
N 2160 320 2160 370 {}
N 2160 320 2340 320 {}
N 2160 400 2240 400 {}
N 2160 430 2160 560 {}
N 2160 560 2160 620 {}
N 2160 620 2160 690 {}
N 2160 750 2160 900 {}
N 2160 900 2700 900 {}
N 2200 100 2240 100 {}
N 2240 100 2240 160 {}
N 2240 160 2720 160 {}
N 2340 0 2340 230 {}
N 2340 0 2600 0 {}
N 2340 230 2360 230 {}
N 2340 260 2360 260 {}
N 2340 290 2340 320 {}
N 2360 230 2360 260 {}
N 2540 30 2540 100 {}
N 2540 30 3020 30 {}
N 2540 100 2560 100 {}
N 2600 0 2600 70 {}
N 2600 0 2800 0 {}
N 2600 70 2620 70 {}
N 2600 100 2620 100 {}
N 2600 130 2600 250 {}
N 2600 250 2700 250 {}
N 2620 70 2620 100 {}
N 2620 540 2620 620 {}
N 2620 540 2700 540 {}
N 2620 620 2620 700 {}
N 2620 620 2660 620 {}
N 2620 700 3420 700 {}
N 2700 250 2700 300 {}
N 2700 250 2800 250 {}
N 2700 300 2700 400 {}
N 2700 400 2700 540 {}
N 2700 400 2880 400 {}
N 2700 540 2700 590 {}
N 2700 620 2720 620 {}
N 2700 650 2700 900 {}
N 2700 650 2720 650 {}
N 2700 900 2880 900 {}
N 2720 100 2720 160 {}
N 2720 100 2760 100 {}
N 2720 620 2720 650 {}
N 2800 0 2800 70 {}
N 2800 0 3080 0 {}
N 2800 70 2820 70 {}
N 2800 100 2820 100 {}
N 2800 130 2800 250 {}
N 2820 70 2820 100 {}
N 2880 400 2880 430 {}
N 2880 460 2900 460 {}
N 2880 490 2880 900 {}
N 2880 490 2900 490 {}
N 2880 900 3080 900 {}
N 2900 460 2900 490 {}
N 3000 540 3000 620 {}
N 3000 540 3080 540 {}
N 3000 620 3040 620 {}
N 3020 30 3020 100 {}
N 3020 100 3040 100 {}
N 3080 0 3080 70 {}
N 3080 0 4060 0 {}
N 3080 70 3100 70 {}
N 3080 100 3100 100 {}
N 3080 130 3080 200 {}
N 3080 200 3080 250 {}
N 3080 200 3140 200 {}
N 3080 250 3080 340 {}
N 3080 340 3080 400 {}
N 3080 340 3420 340 {}
N 3080 400 3080 540 {}
N 3080 400 3240 400 {}
N 3080 540 3080 590 {}
N 3080 620 3100 620 {}
N 3080 650 3080 900 {}
N 3080 650 3100 650 {}
N 3080 900 3240 900 {}
N 3100 70 3100 100 {}
N 3100 620 3100 650 {}
N 3240 400 3240 430 {}
N 3240 460 3260 460 {}
N 3240 490 3240 900 {}
N 3240 490 3260 490 {}
N 3240 900 3480 900 {}
N 3260 460 3260 490 {}
N 3420 340 3420 420 {}
N 3420 340 3800 340 {}
N 3420 420 3440 420 {}
N 3420 600 3420 700 {}
N 3420 600 3440 600 {}
N 3420 700 3800 700 {}
N 3480 150 3480 390 {}
N 3480 420 3560 420 {}
N 3480 450 3480 480 {}
N 3480 480 3480 510 {}
N 3480 510 3480 570 {}
N 3480 510 3680 510 {}
N 3480 600 3500 600 {}
N 3480 630 3480 900 {}
N 3480 630 3500 630 {}
N 3480 900 3680 900 {}
N 3500 600 3500 630 {}
N 3680 510 3680 570 {}
N 3680 600 3700 600 {}
N 3680 630 3680 900 {}
N 3680 630 3700 630 {}
N 3680 900 3860 900 {}
N 3700 600 3700 630 {}
N 3800 340 3800 420 {}
N 3800 340 4180 340 {}
N 3800 420 3820 420 {}
N 3800 600 3800 700 {}
N 3800 600 3820 600 {}
N 3800 700 4180 700 {}
N 3860 150 3860 290 {}
N 3860 290 3860 390 {}
N 3860 290 4060 290 {}
N 3860 420 3940 420 {}
N 3860 450 3860 480 {}
N 3860 480 3860 510 {}
N 3860 510 3860 570 {}
N 3860 510 4060 510 {}
N 3860 600 3880 600 {}
N 3860 630 3860 900 {}
N 3860 630 3880 630 {}
N 3860 900 4060 900 {}
N 3880 600 3880 630 {}
N 4060 0 4060 200 {}
N 4060 0 4440 0 {}
N 4060 200 4080 200 {}
N 4060 230 4080 230 {}
N 4060 260 4060 290 {}
N 4060 510 4060 570 {}
N 4060 600 4080 600 {}
N 4060 630 4060 900 {}
N 4060 630 4080 630 {}
N 4060 900 4240 900 {}
N 4080 200 4080 230 {}
N 4080 600 4080 630 {}
N 4180 340 4180 420 {}
N 4180 420 4200 420 {}
N 4180 600 4180 700 {}
N 4180 600 4200 600 {}
N 4240 150 4240 290 {}
N 4240 290 4240 390 {}
N 4240 290 4440 290 {}
N 4240 420 4320 420 {}
N 4240 450 4240 480 {}
N 4240 480 4240 510 {}
N 4240 510 4240 570 {}
N 4240 510 4440 510 {}
N 4240 600 4260 600 {}
N 4240 630 4240 900 {}
N 4240 630 4260 630 {}
N 4240 900 4440 900 {}
N 4260 600 4260 630 {}
N 4440 0 4440 200 {}
N 4440 0 4520 0 {}
N 4440 200 4460 200 {}
N 4440 230 4460 230 {}
N 4440 260 4440 290 {}
N 4440 510 4440 570 {}
N 4440 600 4460 600 {}
N 4440 630 4440 900 {}
N 4440 630 4460 630 {}
N 4440 900 4520 900 {}
N 4460 200 4460 230 {}
N 4460 600 4460 630 {}
T {enhancer hold} 4700 -90 0 0 0.30 0.30 {}
T {BYPQ holds the current amplifier's output cut for a few us after EN, so that CAP and C_var} 4700 -50 0 0 0.17 0.17 {}
T {settle with stage 1 before the gain of 50 reaches VG; the start-up overshoot came from that recharge} 4700 -30 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 100 0 0 {name=hold_p l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one tenth of core, 45 nA} 4788 134 0 0 0.17 0.17 {}
C {lab_pin.sym} 4740 100 0 0 {name=l101 sig_type=std_logic lab=GATEP}
C {sg13g2_pr/cap_cmim.sym} 4880 560 0 0 {name=chold model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF, about 3 us at tt after the bias} 4900 600 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4980 700 0 0 {name=hold_rst l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {empties CHOLD when off} 5008 734 0 0 0.17 0.17 {}
C {lab_pin.sym} 4960 700 0 0 {name=l102 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 250 0 0 {name=hold_ip l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long: slow input, small crowbar} 5148 284 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 550 0 0 {name=hold_in l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5320 150 0 0 {name=hold_np1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5320 300 0 0 {name=hold_np2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5320 600 0 0 {name=hold_nn1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 600 0 0 {name=hold_nn2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 5250 300 0 0 {name=p7 lab=BYP}
C {lab_pin.sym} 5460 600 0 0 {name=l103 sig_type=std_logic lab=BYP}
C {sg13g2_pr/sg13_hv_pmos.sym} 5660 250 0 0 {name=hold_op l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5660 550 0 0 {name=hold_on l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {opin.sym} 5760 400 0 0 {name=p8 lab=BYPQ}
N 4780 0 4780 40 {lab=VIN}
N 4780 40 4780 70 {lab=VIN}
N 4780 100 4810 100 {lab=VIN}
N 4810 100 4810 40 {lab=VIN}
N 4810 40 4780 40 {lab=VIN}
N 4780 130 4780 400 {lab=HOLD}
N 4780 400 4880 400 {lab=HOLD}
N 4880 400 4880 530 {lab=HOLD}
N 4880 590 4880 900 {lab=VSS}
N 4880 400 5000 400 {lab=HOLD}
N 5000 400 5000 670 {lab=HOLD}
N 5000 700 5000 730 {lab=VSS}
N 5000 730 5000 900 {lab=VSS}
N 5000 400 5080 400 {lab=HOLD}
N 5080 250 5080 400 {lab=HOLD}
N 5080 400 5080 550 {lab=HOLD}
N 5080 250 5100 250 {lab=HOLD}
N 5080 550 5100 550 {lab=HOLD}
N 5140 0 5140 220 {lab=VIN}
N 5140 220 5140 250 {lab=VIN}
N 5140 280 5140 400 {lab=WAIT}
N 5140 400 5140 520 {lab=WAIT}
N 5140 550 5140 580 {lab=VSS}
N 5140 580 5140 900 {lab=VSS}
N 5140 400 5220 400 {lab=WAIT}
N 5220 150 5220 400 {lab=WAIT}
N 5220 400 5220 600 {lab=WAIT}
N 5220 150 5300 150 {lab=WAIT}
N 5220 600 5300 600 {lab=WAIT}
N 5250 300 5300 300 {lab=BYP}
N 5340 0 5340 120 {lab=VIN}
N 5340 120 5340 150 {lab=VIN}
N 5340 180 5340 270 {lab=NORP}
N 5340 300 5380 300 {lab=VIN}
N 5380 300 5380 0 {lab=VIN}
N 5340 330 5340 450 {lab=ONQ}
N 5340 450 5340 570 {lab=ONQ}
N 5340 450 5500 450 {lab=ONQ}
N 5500 450 5500 570 {lab=ONQ}
N 5340 600 5340 630 {lab=VSS}
N 5340 630 5340 900 {lab=VSS}
N 5500 600 5500 630 {lab=VSS}
N 5500 630 5500 900 {lab=VSS}
N 5500 450 5620 450 {lab=ONQ}
N 5620 250 5620 450 {lab=ONQ}
N 5620 450 5620 550 {lab=ONQ}
N 5620 250 5640 250 {lab=ONQ}
N 5620 550 5640 550 {lab=ONQ}
N 5680 0 5680 220 {lab=VIN}
N 5680 220 5680 250 {lab=VIN}
N 5680 280 5680 400 {lab=BYPQ}
N 5680 400 5680 520 {lab=BYPQ}
N 5680 550 5680 580 {lab=VSS}
N 5680 580 5680 900 {lab=VSS}
N 5680 400 5760 400 {lab=BYPQ}
N 4520 0 4780 0 {lab=VIN}
N 4780 0 5140 0 {lab=VIN}
N 5140 0 5340 0 {lab=VIN}
N 5340 0 5380 0 {lab=VIN}
N 5380 0 5680 0 {lab=VIN}
N 4520 900 4880 900 {lab=VSS}
N 4880 900 5000 900 {lab=VSS}
N 5000 900 5140 900 {lab=VSS}
N 5140 900 5340 900 {lab=VSS}
N 5340 900 5500 900 {lab=VSS}
N 5500 900 5680 900 {lab=VSS}
C {lab_wire.sym} 4830 400 0 0 {name=w20 sig_type=std_logic lab=HOLD}
C {lab_wire.sym} 5180 400 0 0 {name=w21 sig_type=std_logic lab=WAIT}
C {lab_wire.sym} 5420 450 0 0 {name=w22 sig_type=std_logic lab=ONQ}
C {sg13g2_pr/cap_cmim.sym} 150 560 0 0 {name=cenb model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
T {50 fF: holds ENB against the switches' kicks while the supply ramps} 170 760 0 0 0.17 0.17 {}
