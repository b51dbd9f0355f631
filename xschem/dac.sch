v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=TRIM4}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=IB_DAC}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=IK}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
T {Input diode for IB_DAC, one finger per 1/44 of IB_DAC} -40 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MI l=8u w=44u ng=44 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 20 -370 0 0 {name=l12 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 20 -400 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {44 fingers, 23 nA each; L 8u halves the unit's mismatch so the MSB step holds at 4.5 sigma} -40 -350 0 0 0.2 0.2 {}
T {Fixed base of 18 units and five switched bits, range 18 to 49 units (2.72 to 1), first step 5.6 %} -40 -130 0 0 0.3 0.3 {}
T {Switch each bit with an NMOS in series, because SUM sits near 0.6 V and TRIM is 0 or VDD.} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MBASE l=8u w=18u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {18 units, always on} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MW0 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l19 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 220 30 0 0 {name=l20 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 220 0 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {1 unit} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MW1 l=8u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 420 30 0 0 {name=l24 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 420 0 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {2 units} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MW2 l=8u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 620 30 0 0 {name=l28 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 620 0 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {4 units} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MW3 l=8u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l31 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 820 30 0 0 {name=l32 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 820 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {8 units} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MW4 l=8u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l35 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 1020 30 0 0 {name=l36 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 1020 0 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {16 units} 960 50 0 0 0.2 0.2 {}
T {Bit switches} -40 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l38 sig_type=std_logic lab=bit0}
C {lab_pin.sym} -20 400 0 0 {name=l39 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 430 0 0 {name=l40 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 400 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {switch, 30 mV drop} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l42 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 180 400 0 0 {name=l43 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 220 430 0 0 {name=l44 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 220 400 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {switch, 30 mV drop} 160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l46 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 380 400 0 0 {name=l47 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 420 430 0 0 {name=l48 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 420 400 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {switch, 30 mV drop} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l50 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 580 400 0 0 {name=l51 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 620 430 0 0 {name=l52 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 620 400 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {switch, 30 mV drop} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l54 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 780 400 0 0 {name=l55 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 820 430 0 0 {name=l56 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 820 400 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {switch, 30 mV drop} 760 450 0 0 0.2 0.2 {}
T {Output divider, IK = SUM / 500} -40 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN l=10u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l58 sig_type=std_logic lab=SUM}
C {lab_pin.sym} -20 800 0 0 {name=l59 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 830 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {20 units in parallel} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MO1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l62 sig_type=std_logic lab=IK}
C {lab_pin.sym} 180 800 0 0 {name=l63 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 220 830 0 0 {name=l64 sig_type=std_logic lab=mo_1}
C {lab_pin.sym} 220 800 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {25 units in series, 1.4 nA at code 12} 160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MO2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l66 sig_type=std_logic lab=mo_1}
C {lab_pin.sym} 380 800 0 0 {name=l67 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 420 830 0 0 {name=l68 sig_type=std_logic lab=mo_2}
C {lab_pin.sym} 420 800 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MO3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l70 sig_type=std_logic lab=mo_2}
C {lab_pin.sym} 580 800 0 0 {name=l71 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 620 830 0 0 {name=l72 sig_type=std_logic lab=mo_3}
C {lab_pin.sym} 620 800 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MO4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l74 sig_type=std_logic lab=mo_3}
C {lab_pin.sym} 780 800 0 0 {name=l75 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 820 830 0 0 {name=l76 sig_type=std_logic lab=mo_4}
C {lab_pin.sym} 820 800 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MO5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l78 sig_type=std_logic lab=mo_4}
C {lab_pin.sym} 980 800 0 0 {name=l79 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1020 830 0 0 {name=l80 sig_type=std_logic lab=mo_5}
C {lab_pin.sym} 1020 800 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MO6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l82 sig_type=std_logic lab=mo_5}
C {lab_pin.sym} 1180 800 0 0 {name=l83 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1220 830 0 0 {name=l84 sig_type=std_logic lab=mo_6}
C {lab_pin.sym} 1220 800 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MO7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l86 sig_type=std_logic lab=mo_6}
C {lab_pin.sym} 1380 800 0 0 {name=l87 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1420 830 0 0 {name=l88 sig_type=std_logic lab=mo_7}
C {lab_pin.sym} 1420 800 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MO8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l90 sig_type=std_logic lab=mo_7}
C {lab_pin.sym} 1580 800 0 0 {name=l91 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1620 830 0 0 {name=l92 sig_type=std_logic lab=mo_8}
C {lab_pin.sym} 1620 800 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MO9 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l94 sig_type=std_logic lab=mo_8}
C {lab_pin.sym} 1780 800 0 0 {name=l95 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1820 830 0 0 {name=l96 sig_type=std_logic lab=mo_9}
C {lab_pin.sym} 1820 800 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1060 0 0 {name=MO10 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l98 sig_type=std_logic lab=mo_9}
C {lab_pin.sym} -20 1060 0 0 {name=l99 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 1090 0 0 {name=l100 sig_type=std_logic lab=mo_10}
C {lab_pin.sym} 20 1060 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1060 0 0 {name=MO11 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l102 sig_type=std_logic lab=mo_10}
C {lab_pin.sym} 180 1060 0 0 {name=l103 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 220 1090 0 0 {name=l104 sig_type=std_logic lab=mo_11}
C {lab_pin.sym} 220 1060 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1060 0 0 {name=MO12 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l106 sig_type=std_logic lab=mo_11}
C {lab_pin.sym} 380 1060 0 0 {name=l107 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 420 1090 0 0 {name=l108 sig_type=std_logic lab=mo_12}
C {lab_pin.sym} 420 1060 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1060 0 0 {name=MO13 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l110 sig_type=std_logic lab=mo_12}
C {lab_pin.sym} 580 1060 0 0 {name=l111 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 620 1090 0 0 {name=l112 sig_type=std_logic lab=mo_13}
C {lab_pin.sym} 620 1060 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1060 0 0 {name=MO14 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l114 sig_type=std_logic lab=mo_13}
C {lab_pin.sym} 780 1060 0 0 {name=l115 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 820 1090 0 0 {name=l116 sig_type=std_logic lab=mo_14}
C {lab_pin.sym} 820 1060 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1060 0 0 {name=MO15 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l118 sig_type=std_logic lab=mo_14}
C {lab_pin.sym} 980 1060 0 0 {name=l119 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1020 1090 0 0 {name=l120 sig_type=std_logic lab=mo_15}
C {lab_pin.sym} 1020 1060 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1060 0 0 {name=MO16 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l122 sig_type=std_logic lab=mo_15}
C {lab_pin.sym} 1180 1060 0 0 {name=l123 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1220 1090 0 0 {name=l124 sig_type=std_logic lab=mo_16}
C {lab_pin.sym} 1220 1060 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1060 0 0 {name=MO17 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l126 sig_type=std_logic lab=mo_16}
C {lab_pin.sym} 1380 1060 0 0 {name=l127 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1420 1090 0 0 {name=l128 sig_type=std_logic lab=mo_17}
C {lab_pin.sym} 1420 1060 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1060 0 0 {name=MO18 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l130 sig_type=std_logic lab=mo_17}
C {lab_pin.sym} 1580 1060 0 0 {name=l131 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1620 1090 0 0 {name=l132 sig_type=std_logic lab=mo_18}
C {lab_pin.sym} 1620 1060 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1060 0 0 {name=MO19 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l134 sig_type=std_logic lab=mo_18}
C {lab_pin.sym} 1780 1060 0 0 {name=l135 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1820 1090 0 0 {name=l136 sig_type=std_logic lab=mo_19}
C {lab_pin.sym} 1820 1060 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MO20 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l138 sig_type=std_logic lab=mo_19}
C {lab_pin.sym} -20 1320 0 0 {name=l139 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 1350 0 0 {name=l140 sig_type=std_logic lab=mo_20}
C {lab_pin.sym} 20 1320 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1320 0 0 {name=MO21 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l142 sig_type=std_logic lab=mo_20}
C {lab_pin.sym} 180 1320 0 0 {name=l143 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 220 1350 0 0 {name=l144 sig_type=std_logic lab=mo_21}
C {lab_pin.sym} 220 1320 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1320 0 0 {name=MO22 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l146 sig_type=std_logic lab=mo_21}
C {lab_pin.sym} 380 1320 0 0 {name=l147 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 420 1350 0 0 {name=l148 sig_type=std_logic lab=mo_22}
C {lab_pin.sym} 420 1320 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1320 0 0 {name=MO23 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 0 {name=l150 sig_type=std_logic lab=mo_22}
C {lab_pin.sym} 580 1320 0 0 {name=l151 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 620 1350 0 0 {name=l152 sig_type=std_logic lab=mo_23}
C {lab_pin.sym} 620 1320 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1320 0 0 {name=MO24 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1290 0 0 {name=l154 sig_type=std_logic lab=mo_23}
C {lab_pin.sym} 780 1320 0 0 {name=l155 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 820 1350 0 0 {name=l156 sig_type=std_logic lab=mo_24}
C {lab_pin.sym} 820 1320 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1320 0 0 {name=MO25 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 0 {name=l158 sig_type=std_logic lab=mo_24}
C {lab_pin.sym} 980 1320 0 0 {name=l159 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1020 1350 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1320 0 0 {name=l161 sig_type=std_logic lab=VSS}
