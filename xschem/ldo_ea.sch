v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -40 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} -300 1000 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -300 120 0 0 {name=p_EN lab=EN}
C {ipin.sym} -300 200 0 0 {name=p_IB lab=IB}
C {ipin.sym} -300 480 0 0 {name=p_VREF lab=VREF}
C {ipin.sym} -300 560 0 0 {name=p_VFB lab=VFB}
C {opin.sym} 5880 430 0 1 {name=p_VG lab=VG}
C {lab_pin.sym} 3920 430 0 1 {name=l99 sig_type=std_logic lab=VG}
C {iopin.sym} 2580 560 0 1 {name=p_VOUT lab=VOUT}
C {lab_pin.sym} -240 120 0 1 {name=l1 sig_type=std_logic lab=EN}
T {bias and cascode gates} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 80 0 1 {name=MB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias diode, 1 uA} -240 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 80 0 0 {name=MNBC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nbc source 1 uA} 128 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 80 0 0 {name=MCP l=2.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pbc diode, pull-up room} 368 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 880 0 1 {name=MCN l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long diode, vgn near 0.35 V} -77 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 880 0 0 {name=MCPN l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pbc sink, 1 uA} 368 914 0 0 0.17 0.17 {}
C {lab_pin.sym} 120 400 0 1 {name=l2 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 360 400 0 1 {name=l3 sig_type=std_logic lab=PBC}
T {cross-coupled common-gate input} 540 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 80 0 0 {name=MP1D l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {feedback diode} 588 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 80 0 0 {name=MP1T l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 80 0 0 {name=MTA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 2.5 uA} 988 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 330 0 0 {name=MF1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower, IC 0.03} 788 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 330 0 0 {name=MC1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, matched pair} 1048 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 1 {name=MN1T l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail feedback 3/4} 653 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 880 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold diode} 1048 914 0 0 0.17 0.17 {}
C {lab_pin.sym} 930 80 0 0 {name=l4 sig_type=std_logic lab=IB}
C {lab_pin.sym} 780 400 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 800 0 0 {name=l6 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 330 0 1 {name=MC2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 330 0 1 {name=MF2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 80 0 1 {name=MTB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 80 0 1 {name=MP2T l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 80 0 1 {name=MP2D l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 880 0 1 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 880 0 0 {name=MN2T l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 80 0 1 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1500 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 330 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1580 330 0 1 {name=l10 sig_type=std_logic lab=VFB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 880 0 0 {name=MN2U l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-up copy} 1968 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 80 0 0 {name=MPUD l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 880 0 0 {name=l11 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1380 800 0 1 {name=l12 sig_type=std_logic lab=D2}
T {push-pull output, cc into vgn} 2120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 80 0 0 {name=MPU l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up 1:1} 2208 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 80 0 1 {name=MXP l=6u w=180u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {rest 15 uA, long for matching} 2109 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 330 0 0 {name=MPUC l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up cascode} 2268 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 530 0 0 {name=MPDC l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cc buffer, 17 uA} 2268 564 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 880 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down 1:1} 2208 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 880 0 1 {name=MXN l=6u w=179.2u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 330 0 0 {name=MEN l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off pull-up} 2548 364 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 2520 620 0 0 {name=CC model=cap_cmim w=47.9u l=47.9u m=1 spiceprefix=X}
T {cc 3.5 pF, margin against undershoot} 2451 615 0 0 0.17 0.17 {}
C {lab_pin.sym} 2480 80 0 1 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2360 330 0 1 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2180 330 0 0 {name=l15 sig_type=std_logic lab=PBC}
C {lab_pin.sym} 2180 530 0 0 {name=l16 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 2360 530 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 880 0 0 {name=l18 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2480 880 0 1 {name=l19 sig_type=std_logic lab=RG}
C {lab_pin.sym} 2460 330 0 0 {name=l20 sig_type=std_logic lab=EN}
T {rest replica} 2740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 80 0 0 {name=MXR l=6u w=36u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a fifth of the rest} 2828 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 330 0 0 {name=MXRC l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copies mpuc} 2828 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 530 0 0 {name=MNRC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copies mpdc} 2828 564 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 880 0 0 {name=MXNR l=6u w=36u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {rest sink diode} 2828 914 0 0 0.17 0.17 {}
C {lab_pin.sym} 2760 80 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2760 330 0 0 {name=l22 sig_type=std_logic lab=PBC}
C {lab_pin.sym} 2920 330 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2760 530 0 0 {name=l24 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 2920 530 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 700 0 0 {name=l26 sig_type=std_logic lab=RG}
T {auxiliary pull-down} 3200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 80 0 0 {name=MAT l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 6 uA} 3348 114 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 3240 240 0 0 {name=RAR model=rppd w=0.5u l=38.5u m=1 spiceprefix=X body=VSS b=0}
T {} 3220 235 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 3440 240 0 0 {name=RAF model=rppd w=0.5u l=38.5u m=1 spiceprefix=X body=VSS b=0}
T {rppd 20 kOhm, sets 25 mV} 3252 235 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 330 0 0 {name=MAR l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wells at sources} 3248 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 330 0 1 {name=MAF l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 880 0 1 {name=MAS l=6u w=38.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {dead zone 3.2 uA} 3240 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 880 0 1 {name=MAD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink diode} 3442 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 880 0 0 {name=MAO l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x8, under 2 G_m} 3728 914 0 0 0.17 0.17 {}
C {lab_pin.sym} 3260 80 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3180 330 0 0 {name=l28 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3240 400 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 330 0 1 {name=l30 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 3420 880 0 1 {name=l31 sig_type=std_logic lab=RG}
T {one-shot pull-down} 4060 -120 0 0 0.3 0.3 {}
T {tail 8 uA} 4208 114 0 0 0.17 0.17 {}
T {rppd 6.2 kOhm, 25 mV at 4 uA} 4300 150 0 0 0.17 0.17 {}
T {matched pair, wells at sources} 4330 364 0 0 0.17 0.17 {}
T {cascode, keeps moa drain off oa} 4330 514 0 0 0.17 0.17 {}
T {mirror diode} 4040 914 0 0 0.17 0.17 {}
T {trips near 0.7 V} 4528 914 0 0 0.17 0.17 {}
T {load 0.5 uA} 4528 114 0 0 0.17 0.17 {}
T {off: holds o2 high} 4600 150 0 0 0.17 0.17 {}
T {re-arm timer} 4820 -100 0 0 0.2 0.2 {}
T {8 uA, about 20 ns} 4888 114 0 0 0.17 0.17 {}
T {0.7 uA, re-arms in about 500 ns} 4888 914 0 0 0.17 0.17 {}
T {180 fF} 5020 615 0 0 0.17 0.17 {}
T {pulse gate} 5140 -100 0 0 0.2 0.2 {}
T {bounded sink} 5420 -100 0 0 0.2 0.2 {}
T {2 uA} 5468 114 0 0 0.17 0.17 {}
T {1 pF, holds sb as x charges} 5250 500 0 0 0.17 0.17 {}
T {x14, 28 uA} 5708 914 0 0 0.17 0.17 {}
T {switch} 5708 634 0 0 0.17 0.17 {}
T {0.4 % short of its share: its drain sits below the replica} 2180 950 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 80 0 0 {name=MOT l=2u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 80 0 0 {name=l101 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 330 0 0 {name=MOB l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 330 0 0 {name=l102 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rppd.sym} 4280 240 0 0 {name=ROS model=rppd w=0.5u l=12u m=1 spiceprefix=X body=VSS b=0}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 330 0 1 {name=MOA l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 330 0 1 {name=l103 sig_type=std_logic lab=VFB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 480 0 1 {name=MOC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 480 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4140 880 0 1 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 880 0 0 {name=MNA l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 880 0 0 {name=MO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 80 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 80 0 0 {name=l105 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4660 80 0 1 {name=MOE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4690 80 0 1 {name=l106 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4560 600 0 1 {name=l107 sig_type=std_logic lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4860 80 0 0 {name=MUS l=2u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 80 0 0 {name=l108 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4860 330 0 0 {name=MUW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 330 0 1 {name=l109 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 4860 700 0 0 {name=MDW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 700 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4860 880 0 0 {name=MDS l=14u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 880 0 0 {name=l111 sig_type=std_logic lab=NBC}
C {sg13g2_pr/cap_cmim.sym} 5000 620 0 0 {name=CD model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 150 0 0 {name=MNRP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5160 150 0 0 {name=l112 sig_type=std_logic lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 330 0 0 {name=MNRP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 330 0 1 {name=l113 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 880 0 0 {name=MNRN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5340 880 0 1 {name=MNRN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 880 0 1 {name=l114 sig_type=std_logic lab=O2}
C {lab_pin.sym} 5280 600 0 1 {name=l115 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_hv_pmos.sym} 5440 80 0 0 {name=MSB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5400 80 0 0 {name=l116 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 880 0 1 {name=MSD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5410 650 0 0 {name=CSB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5680 880 0 0 {name=MS l=1u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5680 600 0 0 {name=MSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 600 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 600 0 0 {name=l118 sig_type=std_logic lab=P}
N -120 -40 -120 50 {}
N -120 -40 120 -40 {}
N -120 110 -120 160 {}
N -120 160 -120 200 {}
N -120 160 -80 160 {}
N -140 50 -120 50 {}
N -140 50 -140 80 {}
N -140 80 -120 80 {}
N -300 -40 -120 -40 {}
N -300 1000 120 1000 {}
N -300 120 -240 120 {}
N -300 200 -120 200 {}
N -300 480 700 480 {}
N -300 560 960 560 {}
N -80 160 40 160 {}
N -80 80 -80 160 {}
N 100 880 100 910 {}
N 100 880 120 880 {}
N 100 910 120 910 {}
N 1000 50 1000 80 {}
N 1000 800 1000 880 {}
N 1000 800 1040 800 {}
N 1040 1000 1340 1000 {}
N 1040 200 1040 300 {}
N 1040 300 1060 300 {}
N 1040 330 1060 330 {}
N 1040 360 1040 800 {}
N 1040 800 1040 850 {}
N 1040 880 1060 880 {}
N 1040 910 1040 1000 {}
N 1040 910 1060 910 {}
N 1060 300 1060 330 {}
N 1060 880 1060 910 {}
N 120 -40 120 50 {}
N 120 -40 360 -40 {}
N 120 1000 360 1000 {}
N 120 110 120 400 {}
N 120 400 120 800 {}
N 120 50 140 50 {}
N 120 80 140 80 {}
N 120 800 120 850 {}
N 120 800 160 800 {}
N 120 910 120 1000 {}
N 1320 300 1320 330 {}
N 1320 300 1340 300 {}
N 1320 330 1340 330 {}
N 1320 880 1320 910 {}
N 1320 880 1340 880 {}
N 1320 910 1340 910 {}
N 1340 1000 1500 1000 {}
N 1340 200 1340 300 {}
N 1340 200 1400 200 {}
N 1340 360 1340 800 {}
N 1340 800 1340 850 {}
N 1340 800 1380 800 {}
N 1340 910 1340 1000 {}
N 1380 330 1400 330 {}
N 1380 50 1380 80 {}
N 1380 50 1400 50 {}
N 1380 80 1400 80 {}
N 1380 800 1380 880 {}
N 1380 880 1460 880 {}
N 140 50 140 80 {}
N 1400 -40 1400 50 {}
N 1400 -40 1540 -40 {}
N 1400 110 1400 200 {}
N 1400 200 1500 200 {}
N 1440 80 1480 80 {}
N 1480 300 1480 330 {}
N 1480 300 1500 300 {}
N 1480 330 1500 330 {}
N 1500 1000 1960 1000 {}
N 1500 200 1500 300 {}
N 1500 200 1540 200 {}
N 1500 360 1500 400 {}
N 1500 760 1500 850 {}
N 1500 760 1700 760 {}
N 1500 880 1520 880 {}
N 1500 910 1500 1000 {}
N 1500 910 1520 910 {}
N 1520 50 1520 80 {}
N 1520 50 1540 50 {}
N 1520 80 1540 80 {}
N 1520 880 1520 910 {}
N 1540 -40 1540 50 {}
N 1540 -40 1700 -40 {}
N 1540 110 1540 200 {}
N 1540 330 1580 330 {}
N 1580 80 1640 80 {}
N 160 800 160 880 {}
N 160 880 320 880 {}
N 1640 140 1700 140 {}
N 1640 80 1640 140 {}
N 1680 50 1680 80 {}
N 1680 50 1700 50 {}
N 1680 80 1700 80 {}
N 1700 -40 1700 50 {}
N 1700 -40 1960 -40 {}
N 1700 110 1700 140 {}
N 1700 140 1700 760 {}
N 1700 140 1740 140 {}
N 1740 80 1740 140 {}
N 1880 880 1920 880 {}
N 1920 140 1960 140 {}
N 1920 80 1920 140 {}
N 1960 -40 1960 50 {}
N 1960 -40 2200 -40 {}
N 1960 1000 2200 1000 {}
N 1960 110 1960 140 {}
N 1960 140 1960 250 {}
N 1960 250 1960 850 {}
N 1960 250 2120 250 {}
N 1960 50 1980 50 {}
N 1960 80 1980 80 {}
N 1960 880 1980 880 {}
N 1960 910 1960 1000 {}
N 1960 910 1980 910 {}
N 1980 50 1980 80 {}
N 1980 880 1980 910 {}
N 2120 80 2120 250 {}
N 2120 80 2160 80 {}
N 2120 880 2160 880 {}
N 2180 330 2220 330 {}
N 2180 530 2220 530 {}
N 2200 -40 2200 50 {}
N 2200 -40 2400 -40 {}
N 2200 1000 2400 1000 {}
N 2200 110 2200 200 {}
N 2200 200 2260 200 {}
N 2200 50 2220 50 {}
N 2200 650 2200 850 {}
N 2200 650 2260 650 {}
N 2200 80 2220 80 {}
N 2200 880 2220 880 {}
N 2200 910 2200 1000 {}
N 2200 910 2220 910 {}
N 2220 50 2220 80 {}
N 2220 880 2220 910 {}
N 2260 200 2260 300 {}
N 2260 200 2400 200 {}
N 2260 330 2360 330 {}
N 2260 360 2260 430 {}
N 2260 430 2260 500 {}
N 2260 430 2540 430 {}
N 2260 530 2360 530 {}
N 2260 560 2260 650 {}
N 2260 650 2400 650 {}
N 2380 50 2380 80 {}
N 2380 50 2400 50 {}
N 2380 80 2400 80 {}
N 2380 880 2380 910 {}
N 2380 880 2400 880 {}
N 2380 910 2400 910 {}
N 2400 -40 2400 50 {}
N 2400 -40 2540 -40 {}
N 2400 1000 2820 1000 {}
N 2400 110 2400 200 {}
N 2400 650 2400 850 {}
N 2400 650 2520 650 {}
N 2400 910 2400 1000 {}
N 2440 80 2480 80 {}
N 2440 880 2480 880 {}
N 2460 330 2500 330 {}
N 2520 560 2520 590 {}
N 2520 560 2580 560 {}
N 2540 -40 2540 300 {}
N 2540 -40 2820 -40 {}
N 2540 300 2560 300 {}
N 2540 330 2560 330 {}
N 2540 360 2540 430 {}
N 2540 430 3720 430 {}
N 2560 300 2560 330 {}
N 2740 460 2740 700 {}
N 2740 460 2820 460 {}
N 2740 700 2740 880 {}
N 2740 880 2780 880 {}
N 2760 330 2780 330 {}
N 2760 530 2780 530 {}
N 2760 80 2780 80 {}
N 2820 -40 2820 50 {}
N 2820 -40 3340 -40 {}
N 2820 1000 3360 1000 {}
N 2820 110 2820 300 {}
N 2820 330 2920 330 {}
N 2820 360 2820 460 {}
N 2820 460 2820 500 {}
N 2820 50 2840 50 {}
N 2820 530 2920 530 {}
N 2820 560 2820 850 {}
N 2820 80 2840 80 {}
N 2820 880 2840 880 {}
N 2820 910 2820 1000 {}
N 2820 910 2840 910 {}
N 2840 50 2840 80 {}
N 2840 880 2840 910 {}
N 3180 330 3200 330 {}
N 320 150 360 150 {}
N 320 80 320 150 {}
N 3240 180 3240 210 {}
N 3240 180 3340 180 {}
N 3240 270 3240 300 {}
N 3240 300 3260 300 {}
N 3240 330 3260 330 {}
N 3240 360 3240 400 {}
N 3260 300 3260 330 {}
N 3260 80 3300 80 {}
N 3340 -40 3340 50 {}
N 3340 110 3340 180 {}
N 3340 180 3440 180 {}
N 3340 50 3360 50 {}
N 3340 80 3360 80 {}
N 3340 880 3340 910 {}
N 3340 880 3360 880 {}
N 3340 910 3360 910 {}
N 3360 1000 3520 1000 {}
N 3360 50 3360 80 {}
N 3360 780 3360 850 {}
N 3360 780 3440 780 {}
N 3360 910 3360 1000 {}
N 3400 880 3420 880 {}
N 3420 300 3420 330 {}
N 3420 300 3440 300 {}
N 3420 330 3440 330 {}
N 3440 180 3440 210 {}
N 3440 270 3440 300 {}
N 3440 360 3440 780 {}
N 3440 780 3520 780 {}
N 3480 330 3500 330 {}
N 3500 880 3500 910 {}
N 3500 880 3520 880 {}
N 3500 910 3520 910 {}
N 3520 1000 3720 1000 {}
N 3520 780 3520 820 {}
N 3520 820 3520 850 {}
N 3520 820 3560 820 {}
N 3520 910 3520 1000 {}
N 3560 820 3560 880 {}
N 3560 880 3680 880 {}
N 360 -40 360 50 {}
N 360 -40 580 -40 {}
N 360 1000 780 1000 {}
N 360 110 360 150 {}
N 360 150 360 400 {}
N 360 400 360 850 {}
N 360 50 380 50 {}
N 360 80 380 80 {}
N 360 880 380 880 {}
N 360 910 360 1000 {}
N 360 910 380 910 {}
N 3720 430 3720 850 {}
N 3720 430 3920 430 {}
N 3720 880 3740 880 {}
N 3720 910 3720 1000 {}
N 3720 910 3740 910 {}
N 3740 880 3740 910 {}
N 380 50 380 80 {}
N 380 880 380 910 {}
N 40 80 40 160 {}
N 40 80 80 80 {}
N 540 140 580 140 {}
N 540 80 540 140 {}
N 580 -40 580 50 {}
N 580 -40 740 -40 {}
N 580 110 580 140 {}
N 580 140 580 760 {}
N 580 140 640 140 {}
N 580 50 600 50 {}
N 580 760 780 760 {}
N 580 80 600 80 {}
N 600 50 600 80 {}
N 640 80 640 140 {}
N 640 80 700 80 {}
N 700 330 700 480 {}
N 700 330 740 330 {}
N 740 -40 740 50 {}
N 740 -40 980 -40 {}
N 740 110 740 200 {}
N 740 200 780 200 {}
N 740 50 760 50 {}
N 740 80 760 80 {}
N 760 50 760 80 {}
N 760 880 760 910 {}
N 760 880 780 880 {}
N 760 910 780 910 {}
N 780 1000 1040 1000 {}
N 780 200 780 300 {}
N 780 200 980 200 {}
N 780 300 800 300 {}
N 780 330 800 330 {}
N 780 360 780 400 {}
N 780 760 780 850 {}
N 780 910 780 1000 {}
N 800 300 800 330 {}
N 820 880 1000 880 {}
N 930 80 940 80 {}
N 960 330 1000 330 {}
N 960 330 960 560 {}
N 980 -40 1400 -40 {}
N 980 -40 980 50 {}
N 980 110 980 200 {}
N 980 200 1040 200 {}
N 980 50 1000 50 {}
N 980 80 1000 80 {}
N 4200 50 4220 50 {}
N 4220 50 4220 80 {}
N 4200 80 4220 80 {}
N 4200 -40 4200 50 {}
N 4140 80 4160 80 {}
N 4200 110 4200 180 {}
N 4120 180 4280 180 {}
N 4120 300 4140 300 {}
N 4140 300 4140 330 {}
N 4120 330 4140 330 {}
N 4120 180 4120 300 {}
N 4060 330 4080 330 {}
N 4280 180 4280 210 {}
N 4280 270 4280 300 {}
N 4280 300 4260 300 {}
N 4260 300 4260 330 {}
N 4280 330 4260 330 {}
N 4320 330 4340 330 {}
N 4280 450 4260 450 {}
N 4260 450 4260 480 {}
N 4280 480 4260 480 {}
N 4320 480 4340 480 {}
N 4280 360 4280 450 {}
N 4120 360 4120 850 {}
N 4120 910 4100 910 {}
N 4100 910 4100 880 {}
N 4120 880 4100 880 {}
N 4160 880 4240 880 {}
N 4120 800 4200 800 {}
N 4200 800 4200 880 {}
N 4280 910 4300 910 {}
N 4300 910 4300 880 {}
N 4280 880 4300 880 {}
N 4280 510 4280 850 {}
N 4120 910 4120 1000 {}
N 4280 910 4280 1000 {}
N 4280 700 4440 700 {}
N 4440 700 4440 880 {}
N 4440 880 4480 880 {}
N 4520 910 4540 910 {}
N 4540 910 4540 880 {}
N 4520 880 4540 880 {}
N 4520 910 4520 1000 {}
N 4520 50 4540 50 {}
N 4540 50 4540 80 {}
N 4520 80 4540 80 {}
N 4520 -40 4520 50 {}
N 4460 80 4480 80 {}
N 4520 110 4520 850 {}
N 4640 50 4620 50 {}
N 4620 50 4620 80 {}
N 4640 80 4620 80 {}
N 4640 -40 4640 50 {}
N 4680 80 4690 80 {}
N 4640 110 4640 180 {}
N 4640 180 4520 180 {}
N 4520 600 4560 600 {}
N 4880 50 4900 50 {}
N 4900 50 4900 80 {}
N 4880 80 4900 80 {}
N 4880 -40 4880 50 {}
N 4820 80 4840 80 {}
N 4880 330 4920 330 {}
N 4880 110 4880 300 {}
N 4880 700 4920 700 {}
N 4880 910 4900 910 {}
N 4900 910 4900 880 {}
N 4880 880 4900 880 {}
N 4820 880 4840 880 {}
N 4880 730 4880 850 {}
N 4880 910 4880 1000 {}
N 4820 330 4840 330 {}
N 4820 700 4840 700 {}
N 4820 330 4820 700 {}
N 4520 520 4820 520 {}
N 4880 360 4880 670 {}
N 4880 520 5000 520 {}
N 5000 520 5000 590 {}
N 5000 650 5000 1000 {}
N 5220 120 5240 120 {}
N 5240 120 5240 150 {}
N 5220 150 5240 150 {}
N 5220 -40 5220 120 {}
N 5160 150 5180 150 {}
N 5220 330 5260 330 {}
N 5220 180 5220 300 {}
N 5220 910 5240 910 {}
N 5240 910 5240 880 {}
N 5220 880 5240 880 {}
N 5320 910 5300 910 {}
N 5300 910 5300 880 {}
N 5320 880 5300 880 {}
N 5360 880 5380 880 {}
N 5220 360 5220 850 {}
N 5220 780 5320 780 {}
N 5320 780 5320 850 {}
N 5220 910 5220 1000 {}
N 5320 910 5320 1000 {}
N 5000 520 5080 520 {}
N 5080 330 5080 880 {}
N 5080 330 5180 330 {}
N 5080 880 5180 880 {}
N 5220 600 5280 600 {}
N 5460 50 5480 50 {}
N 5480 50 5480 80 {}
N 5460 80 5480 80 {}
N 5460 -40 5460 50 {}
N 5400 80 5420 80 {}
N 5460 110 5460 850 {}
N 5460 910 5440 910 {}
N 5440 910 5440 880 {}
N 5460 880 5440 880 {}
N 5500 880 5660 880 {}
N 5460 800 5540 800 {}
N 5540 800 5540 880 {}
N 5460 910 5460 1000 {}
N 5410 560 5460 560 {}
N 5410 560 5410 620 {}
N 5410 680 5410 1000 {}
N 5700 910 5720 910 {}
N 5720 910 5720 880 {}
N 5700 880 5720 880 {}
N 5700 910 5700 1000 {}
N 5700 600 5740 600 {}
N 5620 600 5660 600 {}
N 5700 630 5700 850 {}
N 5700 570 5700 430 {}
N 5700 430 5880 430 {}
N 3340 -40 5460 -40 {}
N 3720 1000 5700 1000 {}
