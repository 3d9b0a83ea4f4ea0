v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -40 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} -900 1000 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -900 120 0 0 {name=p_EN lab=EN}
C {ipin.sym} -900 200 0 0 {name=p_IB lab=IB}
C {ipin.sym} -900 480 0 0 {name=p_VREF lab=VREF}
C {ipin.sym} -900 560 0 0 {name=p_VFB lab=VFB}
C {opin.sym} 6380 430 0 1 {name=p_VG lab=VG}
C {lab_pin.sym} 4420 430 0 1 {name=l99 sig_type=std_logic lab=VG}
C {iopin.sym} 3080 560 0 1 {name=p_VOUT lab=VOUT}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 80 0 0 {name=MTA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 2.5 uA} 1228 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 330 0 0 {name=MF1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower, IC 0.03} 788 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 330 0 0 {name=MC1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, matched pair} 1288 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 1 {name=MN1T l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail feedback 3/4} 653 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 880 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold diode} 1288 914 0 0 0.17 0.17 {}
C {lab_pin.sym} 1170 80 0 0 {name=l4 sig_type=std_logic lab=IB}
C {lab_pin.sym} 780 400 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 800 0 0 {name=l6 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 330 0 1 {name=MC2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 330 0 1 {name=MF2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 80 0 1 {name=MTB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 80 0 1 {name=MP2T l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 80 0 1 {name=MP2D l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 880 0 1 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 880 0 0 {name=MN2T l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 80 0 1 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2000 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 330 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2080 330 0 1 {name=l10 sig_type=std_logic lab=VFB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 880 0 0 {name=MN2U l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-up copy} 2468 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 80 0 0 {name=MPUD l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 880 0 0 {name=l11 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1880 800 0 1 {name=l12 sig_type=std_logic lab=D2}
T {push-pull output, cc into vgn} 2620 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 80 0 0 {name=MPU l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up 1:1} 2708 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 80 0 1 {name=MXP l=6u w=180u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {rest 15 uA, long for matching} 2609 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 330 0 0 {name=MPUC l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up cascode} 2768 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 530 0 0 {name=MPDC l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cc buffer, 17 uA} 2768 564 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 880 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down 1:1} 2708 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 880 0 1 {name=MXN l=6u w=179.2u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 330 0 0 {name=MEN l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off pull-up} 3048 364 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 3020 620 0 0 {name=CC model=cap_cmim w=47.9u l=47.9u m=1 spiceprefix=X}
T {cc 3.5 pF, margin against undershoot} 2951 615 0 0 0.17 0.17 {}
C {lab_pin.sym} 2980 80 0 1 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2860 330 0 1 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2680 330 0 0 {name=l15 sig_type=std_logic lab=PBC}
C {lab_pin.sym} 2680 530 0 0 {name=l16 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 2860 530 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 880 0 0 {name=l18 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2980 880 0 1 {name=l19 sig_type=std_logic lab=RG}
C {lab_pin.sym} 2960 330 0 0 {name=l20 sig_type=std_logic lab=EN}
T {rest replica} 3240 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 80 0 0 {name=MXR l=6u w=36u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a fifth of the rest} 3328 114 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 330 0 0 {name=MXRC l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copies mpuc} 3328 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 530 0 0 {name=MNRC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copies mpdc} 3328 564 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 880 0 0 {name=MXNR l=6u w=36u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {rest sink diode} 3328 914 0 0 0.17 0.17 {}
C {lab_pin.sym} 3260 80 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3260 330 0 0 {name=l22 sig_type=std_logic lab=PBC}
C {lab_pin.sym} 3380 330 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3260 530 0 0 {name=l24 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 3420 530 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 700 0 0 {name=l26 sig_type=std_logic lab=RG}
T {auxiliary pull-down} 3700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 80 0 0 {name=MAT l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 6 uA} 3848 114 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 3740 240 0 0 {name=RAR model=rppd w=0.5u l=38.5u m=1 spiceprefix=X body=VSS b=0}
T {} 3720 235 0 0 0.17 0.17 {}
C {sg13g2_pr/rppd.sym} 3940 240 0 0 {name=RAF model=rppd w=0.5u l=38.5u m=1 spiceprefix=X body=VSS b=0}
T {rppd 20 kOhm, sets 25 mV} 3752 235 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 330 0 0 {name=MAR l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wells at sources} 3748 364 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 330 0 1 {name=MAF l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 880 0 1 {name=MAS l=6u w=41u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {dead zone 3.4 uA, off at rest at every corner} 3740 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 880 0 1 {name=MAD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink diode} 3942 914 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 880 0 0 {name=MAO l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x8, under 2 G_m} 4228 914 0 0 0.17 0.17 {}
C {lab_pin.sym} 3760 80 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3680 330 0 0 {name=l28 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3740 400 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 330 0 1 {name=l30 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 3920 880 0 1 {name=l31 sig_type=std_logic lab=RG}
T {one-shot pull-down} 4560 -120 0 0 0.3 0.3 {}
T {tail 8 uA} 4708 114 0 0 0.17 0.17 {}
T {rppd 6.2 kOhm, 25 mV at 4 uA} 4800 150 0 0 0.17 0.17 {}
T {matched pair, wells at sources} 4830 364 0 0 0.17 0.17 {}
T {cascode, keeps moa drain off oa} 4830 514 0 0 0.17 0.17 {}
T {mirror diode} 4540 914 0 0 0.17 0.17 {}
T {trips near 0.7 V} 5028 914 0 0 0.17 0.17 {}
T {load 0.5 uA} 5028 114 0 0 0.17 0.17 {}
T {off: holds o2 high} 5100 150 0 0 0.17 0.17 {}
T {re-arm timer} 5320 -100 0 0 0.2 0.2 {}
T {8 uA, about 20 ns} 5388 114 0 0 0.17 0.17 {}
T {0.7 uA, re-arms in about 500 ns} 5388 914 0 0 0.17 0.17 {}
T {180 fF} 5520 615 0 0 0.17 0.17 {}
T {pulse gate} 5640 -100 0 0 0.2 0.2 {}
T {bounded sink} 5920 -100 0 0 0.2 0.2 {}
T {2 uA} 5968 114 0 0 0.17 0.17 {}
T {1 pF, holds sb as x charges} 5750 500 0 0 0.17 0.17 {}
T {x14, 28 uA} 6208 914 0 0 0.17 0.17 {}
T {switch} 6208 634 0 0 0.17 0.17 {}
T {0.4 % short of its share: its drain sits below the replica} 2680 950 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 80 0 0 {name=MOT l=2u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 80 0 0 {name=l101 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 330 0 0 {name=MOB l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 330 0 0 {name=l102 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rppd.sym} 4780 240 0 0 {name=ROS model=rppd w=0.5u l=12u m=1 spiceprefix=X body=VSS b=0}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 330 0 1 {name=MOA l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4840 330 0 1 {name=l103 sig_type=std_logic lab=VFB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 480 0 1 {name=MOC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4840 480 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 880 0 1 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 880 0 0 {name=MNA l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 880 0 0 {name=MO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 80 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4960 80 0 0 {name=l105 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 5160 80 0 1 {name=MOE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5190 80 0 1 {name=l106 sig_type=std_logic lab=EN}
C {lab_pin.sym} 5060 600 0 1 {name=l107 sig_type=std_logic lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 5360 80 0 0 {name=MUS l=2u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 80 0 0 {name=l108 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 5360 330 0 0 {name=MUW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 330 0 1 {name=l109 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 5360 700 0 0 {name=MDW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 700 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5360 880 0 0 {name=MDS l=14u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 880 0 0 {name=l111 sig_type=std_logic lab=NBC}
C {sg13g2_pr/cap_cmim.sym} 5500 620 0 0 {name=CD model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 150 0 0 {name=MNRP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5660 150 0 0 {name=l112 sig_type=std_logic lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 330 0 0 {name=MNRP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5760 330 0 1 {name=l113 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 880 0 0 {name=MNRN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5840 880 0 1 {name=MNRN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5880 880 0 1 {name=l114 sig_type=std_logic lab=O2}
C {lab_pin.sym} 5780 600 0 1 {name=l115 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_hv_pmos.sym} 5940 80 0 0 {name=MSB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 80 0 0 {name=l116 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 880 0 1 {name=MSD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5910 650 0 0 {name=CSB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6180 880 0 0 {name=MS l=1u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6180 600 0 0 {name=MSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6240 600 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6120 600 0 0 {name=l118 sig_type=std_logic lab=P}
N -120 -40 -120 50 {}
N -120 -40 120 -40 {}
N -120 110 -120 160 {}
N -120 160 -120 200 {}
N -120 160 -80 160 {}
N -140 50 -120 50 {}
N -140 50 -140 80 {}
N -140 80 -120 80 {}
N -900 -40 -120 -40 {}
N -900 1000 120 1000 {}
N -900 200 -120 200 {}
N -900 480 700 480 {}
N -900 560 1200 560 {}
N -80 160 40 160 {}
N -80 80 -80 160 {}
N 100 880 100 910 {}
N 100 880 120 880 {}
N 100 910 120 910 {}
N 1240 50 1240 80 {}
N 1240 800 1240 880 {}
N 1240 800 1280 800 {}
N 1280 1000 1840 1000 {}
N 1280 200 1280 300 {}
N 1280 300 1300 300 {}
N 1280 330 1300 330 {}
N 1280 360 1280 800 {}
N 1280 800 1280 850 {}
N 1280 880 1300 880 {}
N 1280 910 1280 1000 {}
N 1280 910 1300 910 {}
N 1300 300 1300 330 {}
N 1300 880 1300 910 {}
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
N 1820 300 1820 330 {}
N 1820 300 1840 300 {}
N 1820 330 1840 330 {}
N 1820 880 1820 910 {}
N 1820 880 1840 880 {}
N 1820 910 1840 910 {}
N 1840 1000 2000 1000 {}
N 1840 200 1840 300 {}
N 1840 200 1900 200 {}
N 1840 360 1840 800 {}
N 1840 800 1840 850 {}
N 1840 800 1880 800 {}
N 1840 910 1840 1000 {}
N 1880 330 1900 330 {}
N 1880 50 1880 80 {}
N 1880 50 1900 50 {}
N 1880 80 1900 80 {}
N 1880 800 1880 880 {}
N 1880 880 1960 880 {}
N 140 50 140 80 {}
N 1900 -40 1900 50 {}
N 1900 -40 2040 -40 {}
N 1900 110 1900 200 {}
N 1900 200 2000 200 {}
N 1940 80 1980 80 {}
N 1980 300 1980 330 {}
N 1980 300 2000 300 {}
N 1980 330 2000 330 {}
N 2000 1000 2460 1000 {}
N 2000 200 2000 300 {}
N 2000 200 2040 200 {}
N 2000 360 2000 400 {}
N 2000 760 2000 850 {}
N 2000 760 2200 760 {}
N 2000 880 2020 880 {}
N 2000 910 2000 1000 {}
N 2000 910 2020 910 {}
N 2020 50 2020 80 {}
N 2020 50 2040 50 {}
N 2020 80 2040 80 {}
N 2020 880 2020 910 {}
N 2040 -40 2040 50 {}
N 2040 -40 2200 -40 {}
N 2040 110 2040 200 {}
N 2040 330 2080 330 {}
N 2080 80 2140 80 {}
N 160 800 160 880 {}
N 160 880 320 880 {}
N 2140 140 2200 140 {}
N 2140 80 2140 140 {}
N 2180 50 2180 80 {}
N 2180 50 2200 50 {}
N 2180 80 2200 80 {}
N 2200 -40 2200 50 {}
N 2200 -40 2460 -40 {}
N 2200 110 2200 140 {}
N 2200 140 2200 760 {}
N 2200 140 2240 140 {}
N 2240 80 2240 140 {}
N 2380 880 2420 880 {}
N 2420 140 2460 140 {}
N 2420 80 2420 140 {}
N 2460 -40 2460 50 {}
N 2460 -40 2700 -40 {}
N 2460 1000 2700 1000 {}
N 2460 110 2460 140 {}
N 2460 140 2460 250 {}
N 2460 250 2460 850 {}
N 2460 250 2620 250 {}
N 2460 50 2480 50 {}
N 2460 80 2480 80 {}
N 2460 880 2480 880 {}
N 2460 910 2460 1000 {}
N 2460 910 2480 910 {}
N 2480 50 2480 80 {}
N 2480 880 2480 910 {}
N 2620 80 2620 250 {}
N 2620 80 2660 80 {}
N 2620 880 2660 880 {}
N 2680 330 2720 330 {}
N 2680 530 2720 530 {}
N 2700 -40 2700 50 {}
N 2700 -40 2900 -40 {}
N 2700 1000 2900 1000 {}
N 2700 110 2700 200 {}
N 2700 200 2760 200 {}
N 2700 50 2720 50 {}
N 2700 650 2700 850 {}
N 2700 650 2760 650 {}
N 2700 80 2720 80 {}
N 2700 880 2720 880 {}
N 2700 910 2700 1000 {}
N 2700 910 2720 910 {}
N 2720 50 2720 80 {}
N 2720 880 2720 910 {}
N 2760 200 2760 300 {}
N 2760 200 2900 200 {}
N 2760 330 2860 330 {}
N 2760 360 2760 430 {}
N 2760 430 2760 500 {}
N 2760 430 3040 430 {}
N 2760 530 2860 530 {}
N 2760 560 2760 650 {}
N 2760 650 2900 650 {}
N 2880 50 2880 80 {}
N 2880 50 2900 50 {}
N 2880 80 2900 80 {}
N 2880 880 2880 910 {}
N 2880 880 2900 880 {}
N 2880 910 2900 910 {}
N 2900 -40 2900 50 {}
N 2900 -40 3040 -40 {}
N 2900 1000 3320 1000 {}
N 2900 110 2900 200 {}
N 2900 650 2900 850 {}
N 2900 650 3020 650 {}
N 2900 910 2900 1000 {}
N 2940 80 2980 80 {}
N 2940 880 2980 880 {}
N 2960 330 3000 330 {}
N 3020 560 3020 590 {}
N 3020 560 3080 560 {}
N 3040 -40 3040 300 {}
N 3040 -40 3320 -40 {}
N 3040 300 3060 300 {}
N 3040 330 3060 330 {}
N 3040 360 3040 430 {}
N 3040 430 4220 430 {}
N 3060 300 3060 330 {}
N 3240 460 3240 700 {}
N 3240 460 3320 460 {}
N 3240 700 3240 880 {}
N 3240 880 3280 880 {}
N 3260 330 3280 330 {}
N 3260 530 3280 530 {}
N 3260 80 3280 80 {}
N 3320 -40 3320 50 {}
N 3320 -40 3840 -40 {}
N 3320 1000 3860 1000 {}
N 3320 110 3320 300 {}
N 3320 330 3380 330 {}
N 3320 360 3320 460 {}
N 3320 460 3320 500 {}
N 3320 50 3340 50 {}
N 3320 530 3420 530 {}
N 3320 560 3320 850 {}
N 3320 80 3340 80 {}
N 3320 880 3340 880 {}
N 3320 910 3320 1000 {}
N 3320 910 3340 910 {}
N 3340 50 3340 80 {}
N 3340 880 3340 910 {}
N 3680 330 3700 330 {}
N 320 150 360 150 {}
N 320 80 320 150 {}
N 3740 180 3740 210 {}
N 3740 180 3840 180 {}
N 3740 270 3740 300 {}
N 3740 300 3760 300 {}
N 3740 330 3760 330 {}
N 3740 360 3740 400 {}
N 3760 300 3760 330 {}
N 3760 80 3800 80 {}
N 3840 -40 3840 50 {}
N 3840 110 3840 180 {}
N 3840 180 3940 180 {}
N 3840 50 3860 50 {}
N 3840 80 3860 80 {}
N 3840 880 3840 910 {}
N 3840 880 3860 880 {}
N 3840 910 3860 910 {}
N 3860 1000 4020 1000 {}
N 3860 50 3860 80 {}
N 3860 780 3860 850 {}
N 3860 780 3940 780 {}
N 3860 910 3860 1000 {}
N 3900 880 3920 880 {}
N 3920 300 3920 330 {}
N 3920 300 3940 300 {}
N 3920 330 3940 330 {}
N 3940 180 3940 210 {}
N 3940 270 3940 300 {}
N 3940 360 3940 780 {}
N 3940 780 4020 780 {}
N 3980 330 4000 330 {}
N 4000 880 4000 910 {}
N 4000 880 4020 880 {}
N 4000 910 4020 910 {}
N 4020 1000 4220 1000 {}
N 4020 780 4020 820 {}
N 4020 820 4020 850 {}
N 4020 820 4060 820 {}
N 4020 910 4020 1000 {}
N 4060 820 4060 880 {}
N 4060 880 4180 880 {}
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
N 4220 430 4220 850 {}
N 4220 430 4420 430 {}
N 4220 880 4240 880 {}
N 4220 910 4220 1000 {}
N 4220 910 4240 910 {}
N 4240 880 4240 910 {}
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
N 740 -40 1220 -40 {}
N 740 110 740 200 {}
N 740 200 780 200 {}
N 740 50 760 50 {}
N 740 80 760 80 {}
N 760 50 760 80 {}
N 760 880 760 910 {}
N 760 880 780 880 {}
N 760 910 780 910 {}
N 780 1000 1280 1000 {}
N 780 200 780 300 {}
N 780 200 1220 200 {}
N 780 300 800 300 {}
N 780 330 800 330 {}
N 780 360 780 400 {}
N 780 760 780 850 {}
N 780 910 780 1000 {}
N 800 300 800 330 {}
N 820 880 1240 880 {}
N 1170 80 1180 80 {}
N 1200 330 1240 330 {}
N 1200 330 1200 560 {}
N 1220 -40 1900 -40 {}
N 1220 -40 1220 50 {}
N 1220 110 1220 200 {}
N 1220 200 1280 200 {}
N 1220 50 1240 50 {}
N 1220 80 1240 80 {}
N 4700 50 4720 50 {}
N 4720 50 4720 80 {}
N 4700 80 4720 80 {}
N 4700 -40 4700 50 {}
N 4640 80 4660 80 {}
N 4700 110 4700 180 {}
N 4620 180 4780 180 {}
N 4620 300 4640 300 {}
N 4640 300 4640 330 {}
N 4620 330 4640 330 {}
N 4620 180 4620 300 {}
N 4560 330 4580 330 {}
N 4780 180 4780 210 {}
N 4780 270 4780 300 {}
N 4780 300 4760 300 {}
N 4760 300 4760 330 {}
N 4780 330 4760 330 {}
N 4820 330 4840 330 {}
N 4780 450 4760 450 {}
N 4760 450 4760 480 {}
N 4780 480 4760 480 {}
N 4820 480 4840 480 {}
N 4780 360 4780 450 {}
N 4620 360 4620 850 {}
N 4620 910 4600 910 {}
N 4600 910 4600 880 {}
N 4620 880 4600 880 {}
N 4660 880 4740 880 {}
N 4620 800 4700 800 {}
N 4700 800 4700 880 {}
N 4780 910 4800 910 {}
N 4800 910 4800 880 {}
N 4780 880 4800 880 {}
N 4780 510 4780 850 {}
N 4620 910 4620 1000 {}
N 4780 910 4780 1000 {}
N 4780 700 4940 700 {}
N 4940 700 4940 880 {}
N 4940 880 4980 880 {}
N 5020 910 5040 910 {}
N 5040 910 5040 880 {}
N 5020 880 5040 880 {}
N 5020 910 5020 1000 {}
N 5020 50 5040 50 {}
N 5040 50 5040 80 {}
N 5020 80 5040 80 {}
N 5020 -40 5020 50 {}
N 4960 80 4980 80 {}
N 5020 110 5020 850 {}
N 5140 50 5120 50 {}
N 5120 50 5120 80 {}
N 5140 80 5120 80 {}
N 5140 -40 5140 50 {}
N 5180 80 5190 80 {}
N 5140 110 5140 180 {}
N 5140 180 5020 180 {}
N 5020 600 5060 600 {}
N 5380 50 5400 50 {}
N 5400 50 5400 80 {}
N 5380 80 5400 80 {}
N 5380 -40 5380 50 {}
N 5320 80 5340 80 {}
N 5380 330 5420 330 {}
N 5380 110 5380 300 {}
N 5380 700 5420 700 {}
N 5380 910 5400 910 {}
N 5400 910 5400 880 {}
N 5380 880 5400 880 {}
N 5320 880 5340 880 {}
N 5380 730 5380 850 {}
N 5380 910 5380 1000 {}
N 5320 330 5340 330 {}
N 5320 700 5340 700 {}
N 5320 330 5320 700 {}
N 5020 520 5320 520 {}
N 5380 360 5380 670 {}
N 5380 520 5500 520 {}
N 5500 520 5500 590 {}
N 5500 650 5500 1000 {}
N 5720 120 5740 120 {}
N 5740 120 5740 150 {}
N 5720 150 5740 150 {}
N 5720 -40 5720 120 {}
N 5660 150 5680 150 {}
N 5720 330 5760 330 {}
N 5720 180 5720 300 {}
N 5720 910 5740 910 {}
N 5740 910 5740 880 {}
N 5720 880 5740 880 {}
N 5820 910 5800 910 {}
N 5800 910 5800 880 {}
N 5820 880 5800 880 {}
N 5860 880 5880 880 {}
N 5720 360 5720 850 {}
N 5720 780 5820 780 {}
N 5820 780 5820 850 {}
N 5720 910 5720 1000 {}
N 5820 910 5820 1000 {}
N 5500 520 5580 520 {}
N 5580 330 5580 880 {}
N 5580 330 5680 330 {}
N 5580 880 5680 880 {}
N 5720 600 5780 600 {}
N 5960 50 5980 50 {}
N 5980 50 5980 80 {}
N 5960 80 5980 80 {}
N 5960 -40 5960 50 {}
N 5900 80 5920 80 {}
N 5960 110 5960 850 {}
N 5960 910 5940 910 {}
N 5940 910 5940 880 {}
N 5960 880 5940 880 {}
N 6000 880 6160 880 {}
N 5960 800 6040 800 {}
N 6040 800 6040 880 {}
N 5960 910 5960 1000 {}
N 5910 560 5960 560 {}
N 5910 560 5910 620 {}
N 5910 680 5910 1000 {}
N 6200 910 6220 910 {}
N 6220 910 6220 880 {}
N 6200 880 6220 880 {}
N 6200 910 6200 1000 {}
N 6200 600 6240 600 {}
N 6120 600 6160 600 {}
N 6200 630 6200 850 {}
N 6200 570 6200 430 {}
N 6200 430 6380 430 {}
N 3840 -40 5960 -40 {}
N 4220 1000 6200 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 80 0 0 {name=MINVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 880 0 0 {name=MINVN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 80 0 0 {name=MRAMP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 880 0 0 {name=MRESET l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -480 700 0 0 {name=CRAMP model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} -420 400 0 1 {name=l201 sig_type=std_logic lab=RAMP}
C {lab_wire.sym} -690 780 0 0 {name=w30 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 330 0 1 {name=MF1_RAMP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 330 0 1 {name=l202 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 330 0 1 {name=MC2_RAMP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 330 0 1 {name=l203 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 3530 330 0 0 {name=MAR_RAMP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3510 330 0 0 {name=l204 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 330 0 0 {name=MOB_RAMP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 330 0 0 {name=l205 sig_type=std_logic lab=RAMP}
N -900 120 -800 120 {}
N -800 80 -800 880 {}
N -740 50 -720 50 {}
N -720 50 -720 80 {}
N -740 80 -720 80 {}
N -740 910 -720 910 {}
N -720 910 -720 880 {}
N -740 880 -720 880 {}
N -800 80 -780 80 {}
N -800 880 -780 880 {}
N -740 50 -740 -40 {}
N -740 910 -740 1000 {}
N -740 110 -740 850 {}
N -580 50 -560 50 {}
N -560 50 -560 80 {}
N -580 80 -560 80 {}
N -640 80 -620 80 {}
N -640 80 -640 200 {}
N -580 50 -580 -40 {}
N -580 910 -560 910 {}
N -560 910 -560 880 {}
N -580 880 -560 880 {}
N -740 780 -640 780 {}
N -640 780 -640 880 {}
N -640 880 -620 880 {}
N -580 910 -580 1000 {}
N -580 110 -580 850 {}
N -580 400 -420 400 {}
N -480 400 -480 670 {}
N -480 730 -480 1000 {}
N 1040 300 1020 300 {}
N 1020 300 1020 330 {}
N 1040 330 1020 330 {}
N 1040 300 1040 200 {}
N 1040 360 1040 400 {}
N 1040 400 780 400 {}
N 1620 300 1600 300 {}
N 1600 300 1600 330 {}
N 1620 330 1600 330 {}
N 1620 300 1620 200 {}
N 1620 200 1840 200 {}
N 1620 360 1620 800 {}
N 1620 800 1840 800 {}
N 3550 300 3570 300 {}
N 3570 300 3570 330 {}
N 3550 330 3570 330 {}
N 3550 300 3550 280 {}
N 3550 280 3740 280 {}
N 3550 360 3550 400 {}
N 3550 400 3740 400 {}
N 4380 300 4400 300 {}
N 4400 300 4400 330 {}
N 4380 330 4400 330 {}
N 4380 300 4380 180 {}
N 4380 180 4620 180 {}
N 4380 360 4380 400 {}
N 4380 400 4620 400 {}
T {soft start} -860 -120 0 0 0.3 0.3 {}
T {logic only} -732 114 0 0 0.17 0.17 {}
T {EN inverter, logic only} -732 914 0 0 0.17 0.17 {}
T {half of MB, 0.5 uA} -572 114 0 0 0.17 0.17 {}
T {empties CRAMP when off} -572 914 0 0 0.17 0.17 {}
T {1.5 pF, 0.33 V/us} -460 740 0 0 0.17 0.17 {}
T {a fiftieth of MF1, light on net1} 980 380 0 0 0.17 0.17 {}
T {a fiftieth of MC2, light on D2} 1560 380 0 0 0.17 0.17 {}
T {a fifth of MAR, under the main ramp} 3470 380 0 0 0.17 0.17 {}
T {a fifth of MOB, under the main ramp} 4300 380 0 0 0.17 0.17 {}
