v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=CSA_OUT}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VREF}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=PZ_OUT}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=IK}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
T {Reference mirrors from the DAC current IK} -40 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MR1 l=10u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l9 sig_type=std_logic lab=IK}
C {lab_pin.sym} 20 -370 0 0 {name=l10 sig_type=std_logic lab=IK}
C {lab_pin.sym} 20 -400 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {two PMOS units, Ik/2 each} -40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MR2 l=10u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l13 sig_type=std_logic lab=IK}
C {lab_pin.sym} 220 -370 0 0 {name=l14 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 220 -400 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {copy of Ik for the NMOS side} 160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MR3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l16 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 380 -400 0 0 {name=l17 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 420 -370 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -400 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {NMOS unit at Ik, L 10u for nA} 360 -350 0 0 0.2 0.2 {}
T {Krummenacher pair, tau_f = Cf / g with g = Ik / (4 n UT)} -40 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l20 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 30 0 0 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {weak inversion at Ik/2, L 10u for low DIBL} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l24 sig_type=std_logic lab=XD}
C {lab_pin.sym} 180 0 0 0 {name=l25 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 220 30 0 0 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {same unit as M1} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l28 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l29 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 420 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {tail Ik} 360 50 0 0 0.2 0.2 {}
T {Compensation source M4, sources Ik/2 plus the dark current into IN} -40 270 0 0 0.3 0.3 {}
T {Four units keep M4 saturated with 0.3 V and let the operating point be found, gm 22 nS at 1.7 nA} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M4_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l33 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=m4_1}
C {lab_pin.sym} 20 400 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {L 40u in all, gm 22 to 48 nS} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=M4_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l36 sig_type=std_logic lab=m4_1}
C {lab_pin.sym} 180 400 0 0 {name=l37 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 430 0 0 {name=l38 sig_type=std_logic lab=m4_2}
C {lab_pin.sym} 220 400 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M4_3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l40 sig_type=std_logic lab=m4_2}
C {lab_pin.sym} 380 400 0 0 {name=l41 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 430 0 0 {name=l42 sig_type=std_logic lab=m4_3}
C {lab_pin.sym} 420 400 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M4_4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l44 sig_type=std_logic lab=m4_3}
C {lab_pin.sym} 580 400 0 0 {name=l45 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 430 0 0 {name=l46 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 400 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {Servo error current on node R, copy of I2 against Ik/2} -40 870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MX1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l97 sig_type=std_logic lab=XD}
C {lab_pin.sym} 20 1030 0 0 {name=l98 sig_type=std_logic lab=XD}
C {lab_pin.sym} 20 1000 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {load of M2, carries I2} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MX2 l=10u w=1.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l101 sig_type=std_logic lab=XD}
C {lab_pin.sym} 220 1030 0 0 {name=l102 sig_type=std_logic lab=R}
C {lab_pin.sym} 220 1000 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {1.1 I2, R idles high} 160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MS1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l104 sig_type=std_logic lab=R}
C {lab_pin.sym} 380 1000 0 0 {name=l105 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 420 1030 0 0 {name=l106 sig_type=std_logic lab=ms_1}
C {lab_pin.sym} 420 1000 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {two units in series, Ik/2} 360 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MS2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l108 sig_type=std_logic lab=ms_1}
C {lab_pin.sym} 580 1000 0 0 {name=l109 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 620 1030 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {Fall path: current drawn into R through MB reaches S at 1/8} -40 1270 0 0 0.3 0.3 {}
T {At balance the 10 percent surplus of MX2 leaves R through MA to VSS, so MB idles at fA and adds} -40 1330 0 0 0.2 0.2 {}
T {no offset. Once I2 falls about 5 mV of CSA_OUT below Ik/2, MB conducts and YP pulls S up at 1/8.} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MA1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l112 sig_type=std_logic lab=R}
C {lab_pin.sym} -20 1400 0 0 {name=l113 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 1430 0 0 {name=l114 sig_type=std_logic lab=ma_1}
C {lab_pin.sym} 20 1400 0 0 {name=l115 sig_type=std_logic lab=VDD}
T {narrow and long, dumps the surplus} -40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MA2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l116 sig_type=std_logic lab=ma_1}
C {lab_pin.sym} 180 1400 0 0 {name=l117 sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 1430 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MB1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l120 sig_type=std_logic lab=YP}
C {lab_pin.sym} 380 1400 0 0 {name=l121 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 1430 0 0 {name=l122 sig_type=std_logic lab=mb_1}
C {lab_pin.sym} 420 1400 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {narrow and long, about 1 pA class AB} 360 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MB2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l124 sig_type=std_logic lab=mb_1}
C {lab_pin.sym} 580 1400 0 0 {name=l125 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 1430 0 0 {name=l126 sig_type=std_logic lab=R}
C {lab_pin.sym} 620 1400 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=MD1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l129 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 1430 0 0 {name=l130 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 1400 0 0 {name=l131 sig_type=std_logic lab=VDD}
T {level shift for MB headroom} 760 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MD2 l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l132 sig_type=std_logic lab=NB}
C {lab_pin.sym} 980 1400 0 0 {name=l133 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 1430 0 0 {name=l134 sig_type=std_logic lab=R0}
C {lab_pin.sym} 1020 1400 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {133 times MB, sets idle current} 960 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MD3 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l136 sig_type=std_logic lab=R0}
C {lab_pin.sym} 1180 1400 0 0 {name=l137 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 1430 0 0 {name=l138 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 1400 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {133 times MA, sets idle current} 1160 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MD4_1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l140 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1380 1400 0 0 {name=l141 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1420 1430 0 0 {name=l142 sig_type=std_logic lab=md4_1}
C {lab_pin.sym} 1420 1400 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {Ik/10 string current} 1360 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1660 0 0 {name=MD4_2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l144 sig_type=std_logic lab=md4_1}
C {lab_pin.sym} -20 1660 0 0 {name=l145 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 1690 0 0 {name=l146 sig_type=std_logic lab=md4_2}
C {lab_pin.sym} 20 1660 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1660 0 0 {name=MD4_3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l148 sig_type=std_logic lab=md4_2}
C {lab_pin.sym} 180 1660 0 0 {name=l149 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 220 1690 0 0 {name=l150 sig_type=std_logic lab=md4_3}
C {lab_pin.sym} 220 1660 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1660 0 0 {name=MD4_4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l152 sig_type=std_logic lab=md4_3}
C {lab_pin.sym} 380 1660 0 0 {name=l153 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 420 1690 0 0 {name=l154 sig_type=std_logic lab=md4_4}
C {lab_pin.sym} 420 1660 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1660 0 0 {name=MD4_5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l156 sig_type=std_logic lab=md4_4}
C {lab_pin.sym} 580 1660 0 0 {name=l157 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 620 1690 0 0 {name=l158 sig_type=std_logic lab=md4_5}
C {lab_pin.sym} 620 1660 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1660 0 0 {name=MD4_6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l160 sig_type=std_logic lab=md4_5}
C {lab_pin.sym} 780 1660 0 0 {name=l161 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 820 1690 0 0 {name=l162 sig_type=std_logic lab=md4_6}
C {lab_pin.sym} 820 1660 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1660 0 0 {name=MD4_7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l164 sig_type=std_logic lab=md4_6}
C {lab_pin.sym} 980 1660 0 0 {name=l165 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1020 1690 0 0 {name=l166 sig_type=std_logic lab=md4_7}
C {lab_pin.sym} 1020 1660 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1660 0 0 {name=MD4_8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l168 sig_type=std_logic lab=md4_7}
C {lab_pin.sym} 1180 1660 0 0 {name=l169 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1220 1690 0 0 {name=l170 sig_type=std_logic lab=md4_8}
C {lab_pin.sym} 1220 1660 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1660 0 0 {name=MD4_9 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l172 sig_type=std_logic lab=md4_8}
C {lab_pin.sym} 1380 1660 0 0 {name=l173 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1420 1690 0 0 {name=l174 sig_type=std_logic lab=md4_9}
C {lab_pin.sym} 1420 1660 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1920 0 0 {name=MD4_10 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l176 sig_type=std_logic lab=md4_9}
C {lab_pin.sym} -20 1920 0 0 {name=l177 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 1950 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1920 0 0 {name=MF1 l=10u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1920 0 0 {name=l181 sig_type=std_logic lab=YP}
C {lab_pin.sym} 220 1950 0 0 {name=l182 sig_type=std_logic lab=YP}
C {lab_pin.sym} 220 1920 0 0 {name=l183 sig_type=std_logic lab=VDD}
T {eight units, fall weight 1/8} 160 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1920 0 0 {name=MF2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1920 0 0 {name=l185 sig_type=std_logic lab=YP}
C {lab_pin.sym} 420 1950 0 0 {name=l186 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 1920 0 0 {name=l187 sig_type=std_logic lab=VDD}
T {one unit} 360 1970 0 0 0.2 0.2 {}
T {Linear path: S gets (Ik/2 - I2) / 160 in both directions} -40 1870 0 0 0.3 0.3 {}
T {This path alone sets the DC balance and the rise rate, 1/21 of the fall rate.} -40 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MX3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l189 sig_type=std_logic lab=XD}
C {lab_pin.sym} 20 2030 0 0 {name=l190 sig_type=std_logic lab=NL}
C {lab_pin.sym} 20 2000 0 0 {name=l191 sig_type=std_logic lab=VDD}
T {copy of I2} -40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=MG1 l=10u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l192 sig_type=std_logic lab=NL}
C {lab_pin.sym} 180 2000 0 0 {name=l193 sig_type=std_logic lab=NL}
C {lab_pin.sym} 220 2030 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2000 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {sixteen units} 160 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MG2_1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l196 sig_type=std_logic lab=S}
C {lab_pin.sym} 380 2000 0 0 {name=l197 sig_type=std_logic lab=NL}
C {lab_pin.sym} 420 2030 0 0 {name=l198 sig_type=std_logic lab=mg2_1}
C {lab_pin.sym} 420 2000 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {I2 / 160 out of S} 360 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MG2_2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l200 sig_type=std_logic lab=mg2_1}
C {lab_pin.sym} 580 2000 0 0 {name=l201 sig_type=std_logic lab=NL}
C {lab_pin.sym} 620 2030 0 0 {name=l202 sig_type=std_logic lab=mg2_2}
C {lab_pin.sym} 620 2000 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=MG2_3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l204 sig_type=std_logic lab=mg2_2}
C {lab_pin.sym} 780 2000 0 0 {name=l205 sig_type=std_logic lab=NL}
C {lab_pin.sym} 820 2030 0 0 {name=l206 sig_type=std_logic lab=mg2_3}
C {lab_pin.sym} 820 2000 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2000 0 0 {name=MG2_4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l208 sig_type=std_logic lab=mg2_3}
C {lab_pin.sym} 980 2000 0 0 {name=l209 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1020 2030 0 0 {name=l210 sig_type=std_logic lab=mg2_4}
C {lab_pin.sym} 1020 2000 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MG2_5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l212 sig_type=std_logic lab=mg2_4}
C {lab_pin.sym} 1180 2000 0 0 {name=l213 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1220 2030 0 0 {name=l214 sig_type=std_logic lab=mg2_5}
C {lab_pin.sym} 1220 2000 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2000 0 0 {name=MG2_6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l216 sig_type=std_logic lab=mg2_5}
C {lab_pin.sym} 1380 2000 0 0 {name=l217 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1420 2030 0 0 {name=l218 sig_type=std_logic lab=mg2_6}
C {lab_pin.sym} 1420 2000 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2260 0 0 {name=MG2_7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l220 sig_type=std_logic lab=mg2_6}
C {lab_pin.sym} -20 2260 0 0 {name=l221 sig_type=std_logic lab=NL}
C {lab_pin.sym} 20 2290 0 0 {name=l222 sig_type=std_logic lab=mg2_7}
C {lab_pin.sym} 20 2260 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2260 0 0 {name=MG2_8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2230 0 0 {name=l224 sig_type=std_logic lab=mg2_7}
C {lab_pin.sym} 180 2260 0 0 {name=l225 sig_type=std_logic lab=NL}
C {lab_pin.sym} 220 2290 0 0 {name=l226 sig_type=std_logic lab=mg2_8}
C {lab_pin.sym} 220 2260 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2260 0 0 {name=MG2_9 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2230 0 0 {name=l228 sig_type=std_logic lab=mg2_8}
C {lab_pin.sym} 380 2260 0 0 {name=l229 sig_type=std_logic lab=NL}
C {lab_pin.sym} 420 2290 0 0 {name=l230 sig_type=std_logic lab=mg2_9}
C {lab_pin.sym} 420 2260 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2260 0 0 {name=MG2_10 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 0 {name=l232 sig_type=std_logic lab=mg2_9}
C {lab_pin.sym} 580 2260 0 0 {name=l233 sig_type=std_logic lab=NL}
C {lab_pin.sym} 620 2290 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2260 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2260 0 0 {name=MH1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2230 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2260 0 0 {name=l237 sig_type=std_logic lab=IK}
C {lab_pin.sym} 820 2290 0 0 {name=l238 sig_type=std_logic lab=NH}
C {lab_pin.sym} 820 2260 0 0 {name=l239 sig_type=std_logic lab=VDD}
T {copy of Ik/2} 760 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2260 0 0 {name=MH2 l=10u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2230 0 0 {name=l240 sig_type=std_logic lab=NH}
C {lab_pin.sym} 980 2260 0 0 {name=l241 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1020 2290 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2260 0 0 {name=l243 sig_type=std_logic lab=VSS}
T {sixteen units} 960 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2260 0 0 {name=MH3_1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 0 {name=l244 sig_type=std_logic lab=PL}
C {lab_pin.sym} 1180 2260 0 0 {name=l245 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1220 2290 0 0 {name=l246 sig_type=std_logic lab=mh3_1}
C {lab_pin.sym} 1220 2260 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {Ik/2 / 160} 1160 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2260 0 0 {name=MH3_2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2230 0 0 {name=l248 sig_type=std_logic lab=mh3_1}
C {lab_pin.sym} 1380 2260 0 0 {name=l249 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1420 2290 0 0 {name=l250 sig_type=std_logic lab=mh3_2}
C {lab_pin.sym} 1420 2260 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=MH3_3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 0 {name=l252 sig_type=std_logic lab=mh3_2}
C {lab_pin.sym} -20 2520 0 0 {name=l253 sig_type=std_logic lab=NH}
C {lab_pin.sym} 20 2550 0 0 {name=l254 sig_type=std_logic lab=mh3_3}
C {lab_pin.sym} 20 2520 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2520 0 0 {name=MH3_4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2490 0 0 {name=l256 sig_type=std_logic lab=mh3_3}
C {lab_pin.sym} 180 2520 0 0 {name=l257 sig_type=std_logic lab=NH}
C {lab_pin.sym} 220 2550 0 0 {name=l258 sig_type=std_logic lab=mh3_4}
C {lab_pin.sym} 220 2520 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2520 0 0 {name=MH3_5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2490 0 0 {name=l260 sig_type=std_logic lab=mh3_4}
C {lab_pin.sym} 380 2520 0 0 {name=l261 sig_type=std_logic lab=NH}
C {lab_pin.sym} 420 2550 0 0 {name=l262 sig_type=std_logic lab=mh3_5}
C {lab_pin.sym} 420 2520 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2520 0 0 {name=MH3_6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2490 0 0 {name=l264 sig_type=std_logic lab=mh3_5}
C {lab_pin.sym} 580 2520 0 0 {name=l265 sig_type=std_logic lab=NH}
C {lab_pin.sym} 620 2550 0 0 {name=l266 sig_type=std_logic lab=mh3_6}
C {lab_pin.sym} 620 2520 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2520 0 0 {name=MH3_7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2490 0 0 {name=l268 sig_type=std_logic lab=mh3_6}
C {lab_pin.sym} 780 2520 0 0 {name=l269 sig_type=std_logic lab=NH}
C {lab_pin.sym} 820 2550 0 0 {name=l270 sig_type=std_logic lab=mh3_7}
C {lab_pin.sym} 820 2520 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2520 0 0 {name=MH3_8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2490 0 0 {name=l272 sig_type=std_logic lab=mh3_7}
C {lab_pin.sym} 980 2520 0 0 {name=l273 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1020 2550 0 0 {name=l274 sig_type=std_logic lab=mh3_8}
C {lab_pin.sym} 1020 2520 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2520 0 0 {name=MH3_9 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2490 0 0 {name=l276 sig_type=std_logic lab=mh3_8}
C {lab_pin.sym} 1180 2520 0 0 {name=l277 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1220 2550 0 0 {name=l278 sig_type=std_logic lab=mh3_9}
C {lab_pin.sym} 1220 2520 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2520 0 0 {name=MH3_10 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2490 0 0 {name=l280 sig_type=std_logic lab=mh3_9}
C {lab_pin.sym} 1380 2520 0 0 {name=l281 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1420 2550 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2520 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2780 0 0 {name=MH4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2780 0 0 {name=l285 sig_type=std_logic lab=PL}
C {lab_pin.sym} 20 2810 0 0 {name=l286 sig_type=std_logic lab=PL}
C {lab_pin.sym} 20 2780 0 0 {name=l287 sig_type=std_logic lab=VDD}
T {diode at Ik/320} -40 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2780 0 0 {name=MH5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2750 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2780 0 0 {name=l289 sig_type=std_logic lab=PL}
C {lab_pin.sym} 220 2810 0 0 {name=l290 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 2780 0 0 {name=l291 sig_type=std_logic lab=VDD}
T {Ik/2 / 160 into S} 160 2830 0 0 0.2 0.2 {}
T {Integrator node S with C_LC to VDD} -40 2470 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CLC model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2630 0 0 {name=l293 sig_type=std_logic lab=S}
T {6 pF keeps the fall rate under 0.01/tau_f at 5 nA with the four-unit M4} -40 2650 0 0 0.2 0.2 {}
T {Replica pair, ten units per side, tail 10 Ik} -40 2870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MP1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l294 sig_type=std_logic lab=RDP}
C {lab_pin.sym} -20 3000 0 0 {name=l295 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 3030 0 0 {name=l296 sig_type=std_logic lab=RT}
C {lab_pin.sym} 20 3000 0 0 {name=l297 sig_type=std_logic lab=VSS}
T {pair unit} -40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3000 0 0 {name=MP2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l298 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 180 3000 0 0 {name=l299 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 3030 0 0 {name=l300 sig_type=std_logic lab=RT}
C {lab_pin.sym} 220 3000 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MP3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l302 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 380 3000 0 0 {name=l303 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 3030 0 0 {name=l304 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 3000 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3000 0 0 {name=MP4 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l306 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 580 3000 0 0 {name=l307 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 3030 0 0 {name=l308 sig_type=std_logic lab=RT}
C {lab_pin.sym} 620 3000 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3000 0 0 {name=MP5 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l310 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 780 3000 0 0 {name=l311 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 3030 0 0 {name=l312 sig_type=std_logic lab=RT}
C {lab_pin.sym} 820 3000 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3000 0 0 {name=MP6 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=l314 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 980 3000 0 0 {name=l315 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1020 3030 0 0 {name=l316 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1020 3000 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MP7 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l318 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 1180 3000 0 0 {name=l319 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1220 3030 0 0 {name=l320 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1220 3000 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3000 0 0 {name=MP8 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 0 {name=l322 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 1380 3000 0 0 {name=l323 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1420 3030 0 0 {name=l324 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1420 3000 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3000 0 0 {name=MP9 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l326 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 1580 3000 0 0 {name=l327 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1620 3030 0 0 {name=l328 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1620 3000 0 0 {name=l329 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3000 0 0 {name=MP10 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l330 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 1780 3000 0 0 {name=l331 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1820 3030 0 0 {name=l332 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1820 3000 0 0 {name=l333 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3260 0 0 {name=MQ1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l334 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} -20 3260 0 0 {name=l335 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 20 3290 0 0 {name=l336 sig_type=std_logic lab=RT}
C {lab_pin.sym} 20 3260 0 0 {name=l337 sig_type=std_logic lab=VSS}
T {pair unit} -40 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3260 0 0 {name=MQ2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l338 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 180 3260 0 0 {name=l339 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 220 3290 0 0 {name=l340 sig_type=std_logic lab=RT}
C {lab_pin.sym} 220 3260 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3260 0 0 {name=MQ3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3230 0 0 {name=l342 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 380 3260 0 0 {name=l343 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 420 3290 0 0 {name=l344 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 3260 0 0 {name=l345 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3260 0 0 {name=MQ4 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3230 0 0 {name=l346 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 580 3260 0 0 {name=l347 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 620 3290 0 0 {name=l348 sig_type=std_logic lab=RT}
C {lab_pin.sym} 620 3260 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3260 0 0 {name=MQ5 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3230 0 0 {name=l350 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 780 3260 0 0 {name=l351 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 820 3290 0 0 {name=l352 sig_type=std_logic lab=RT}
C {lab_pin.sym} 820 3260 0 0 {name=l353 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3260 0 0 {name=MQ6 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3230 0 0 {name=l354 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 980 3260 0 0 {name=l355 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1020 3290 0 0 {name=l356 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1020 3260 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3260 0 0 {name=MQ7 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3230 0 0 {name=l358 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 1180 3260 0 0 {name=l359 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1220 3290 0 0 {name=l360 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1220 3260 0 0 {name=l361 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3260 0 0 {name=MQ8 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3230 0 0 {name=l362 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 1380 3260 0 0 {name=l363 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1420 3290 0 0 {name=l364 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1420 3260 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3260 0 0 {name=MQ9 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3230 0 0 {name=l366 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 1580 3260 0 0 {name=l367 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1620 3290 0 0 {name=l368 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1620 3260 0 0 {name=l369 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3260 0 0 {name=MQ10 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3230 0 0 {name=l370 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 1780 3260 0 0 {name=l371 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1820 3290 0 0 {name=l372 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1820 3260 0 0 {name=l373 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3520 0 0 {name=MT1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3490 0 0 {name=l374 sig_type=std_logic lab=RT}
C {lab_pin.sym} -20 3520 0 0 {name=l375 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 3550 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3520 0 0 {name=l377 sig_type=std_logic lab=VSS}
T {tail unit} -40 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3520 0 0 {name=MT2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3490 0 0 {name=l378 sig_type=std_logic lab=RT}
C {lab_pin.sym} 180 3520 0 0 {name=l379 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 220 3550 0 0 {name=l380 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3520 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3520 0 0 {name=MT3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3490 0 0 {name=l382 sig_type=std_logic lab=RT}
C {lab_pin.sym} 380 3520 0 0 {name=l383 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 420 3550 0 0 {name=l384 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3520 0 0 {name=l385 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3520 0 0 {name=MT4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3490 0 0 {name=l386 sig_type=std_logic lab=RT}
C {lab_pin.sym} 580 3520 0 0 {name=l387 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 620 3550 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 3520 0 0 {name=l389 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3520 0 0 {name=MT5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3490 0 0 {name=l390 sig_type=std_logic lab=RT}
C {lab_pin.sym} 780 3520 0 0 {name=l391 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 820 3550 0 0 {name=l392 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3520 0 0 {name=l393 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3520 0 0 {name=MT6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3490 0 0 {name=l394 sig_type=std_logic lab=RT}
C {lab_pin.sym} 980 3520 0 0 {name=l395 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1020 3550 0 0 {name=l396 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3520 0 0 {name=l397 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3520 0 0 {name=MT7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3490 0 0 {name=l398 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1180 3520 0 0 {name=l399 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1220 3550 0 0 {name=l400 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 3520 0 0 {name=l401 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3520 0 0 {name=MT8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3490 0 0 {name=l402 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1380 3520 0 0 {name=l403 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1420 3550 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3520 0 0 {name=l405 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3520 0 0 {name=MT9 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3490 0 0 {name=l406 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1580 3520 0 0 {name=l407 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1620 3550 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3520 0 0 {name=l409 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3520 0 0 {name=MT10 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3490 0 0 {name=l410 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1780 3520 0 0 {name=l411 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1820 3550 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 3520 0 0 {name=l413 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3780 0 0 {name=MZ1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3750 0 0 {name=l414 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3780 0 0 {name=l415 sig_type=std_logic lab=IK}
C {lab_pin.sym} 20 3810 0 0 {name=l416 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 20 3780 0 0 {name=l417 sig_type=std_logic lab=VDD}
T {Ik/2 unit} -40 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3780 0 0 {name=MZ2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3750 0 0 {name=l418 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3780 0 0 {name=l419 sig_type=std_logic lab=IK}
C {lab_pin.sym} 220 3810 0 0 {name=l420 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 220 3780 0 0 {name=l421 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3780 0 0 {name=MZ3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3750 0 0 {name=l422 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 3780 0 0 {name=l423 sig_type=std_logic lab=IK}
C {lab_pin.sym} 420 3810 0 0 {name=l424 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 420 3780 0 0 {name=l425 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3780 0 0 {name=MZ4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3750 0 0 {name=l426 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 3780 0 0 {name=l427 sig_type=std_logic lab=IK}
C {lab_pin.sym} 620 3810 0 0 {name=l428 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 620 3780 0 0 {name=l429 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3780 0 0 {name=MZ5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3750 0 0 {name=l430 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 3780 0 0 {name=l431 sig_type=std_logic lab=IK}
C {lab_pin.sym} 820 3810 0 0 {name=l432 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 820 3780 0 0 {name=l433 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3780 0 0 {name=MZ6 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3750 0 0 {name=l434 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 3780 0 0 {name=l435 sig_type=std_logic lab=IK}
C {lab_pin.sym} 1020 3810 0 0 {name=l436 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 1020 3780 0 0 {name=l437 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3780 0 0 {name=MZ7 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3750 0 0 {name=l438 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 3780 0 0 {name=l439 sig_type=std_logic lab=IK}
C {lab_pin.sym} 1220 3810 0 0 {name=l440 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 1220 3780 0 0 {name=l441 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3780 0 0 {name=MZ8 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3750 0 0 {name=l442 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 3780 0 0 {name=l443 sig_type=std_logic lab=IK}
C {lab_pin.sym} 1420 3810 0 0 {name=l444 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 1420 3780 0 0 {name=l445 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3780 0 0 {name=MZ9 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3750 0 0 {name=l446 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 3780 0 0 {name=l447 sig_type=std_logic lab=IK}
C {lab_pin.sym} 1620 3810 0 0 {name=l448 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 1620 3780 0 0 {name=l449 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3780 0 0 {name=MZ10 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3750 0 0 {name=l450 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 3780 0 0 {name=l451 sig_type=std_logic lab=IK}
C {lab_pin.sym} 1820 3810 0 0 {name=l452 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} 1820 3780 0 0 {name=l453 sig_type=std_logic lab=VDD}
T {Replica cascodes hold both replica drains at one level} -40 3970 0 0 0.3 0.3 {}
T {Cascode both replica drains so that the 1.9 V between PZ_OUT and VDD does not unbalance the split.} -40 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4100 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4070 0 0 {name=l454 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} -20 4100 0 0 {name=l455 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 4130 0 0 {name=l456 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 20 4100 0 0 {name=l457 sig_type=std_logic lab=VSS}
T {cascode to PZ_OUT} -40 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4100 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4070 0 0 {name=l458 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 4100 0 0 {name=l459 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 4130 0 0 {name=l460 sig_type=std_logic lab=RDQ}
C {lab_pin.sym} 220 4100 0 0 {name=l461 sig_type=std_logic lab=VSS}
T {cascode to VDD} 160 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4100 0 0 {name=MC3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4070 0 0 {name=l462 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 4100 0 0 {name=l463 sig_type=std_logic lab=IK}
C {lab_pin.sym} 420 4130 0 0 {name=l464 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420 4100 0 0 {name=l465 sig_type=std_logic lab=VDD}
T {Ik/2 bias} 360 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4100 0 0 {name=MC4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4070 0 0 {name=l466 sig_type=std_logic lab=VC}
C {lab_pin.sym} 580 4100 0 0 {name=l467 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 4130 0 0 {name=l468 sig_type=std_logic lab=vc_2}
C {lab_pin.sym} 620 4100 0 0 {name=l469 sig_type=std_logic lab=VSS}
T {three diodes set VC} 560 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4100 0 0 {name=MC5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4070 0 0 {name=l470 sig_type=std_logic lab=vc_2}
C {lab_pin.sym} 780 4100 0 0 {name=l471 sig_type=std_logic lab=vc_2}
C {lab_pin.sym} 820 4130 0 0 {name=l472 sig_type=std_logic lab=vc_1}
C {lab_pin.sym} 820 4100 0 0 {name=l473 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4100 0 0 {name=MC6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4070 0 0 {name=l474 sig_type=std_logic lab=vc_1}
C {lab_pin.sym} 980 4100 0 0 {name=l475 sig_type=std_logic lab=vc_1}
C {lab_pin.sym} 1020 4130 0 0 {name=l476 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 4100 0 0 {name=l477 sig_type=std_logic lab=VSS}
T {Cd = 10 Cf from CSA_OUT to PZ_OUT, twenty 50 fF units} -40 4370 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4500 0 0 {name=CD1 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4470 0 0 {name=l478 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 0 4530 0 0 {name=l479 sig_type=std_logic lab=PZ_OUT}
T {50 fF unit} -40 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 4500 0 0 {name=CD2 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4470 0 0 {name=l480 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 200 4530 0 0 {name=l481 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 400 4500 0 0 {name=CD3 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 4470 0 0 {name=l482 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 400 4530 0 0 {name=l483 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 600 4500 0 0 {name=CD4 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 4470 0 0 {name=l484 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 600 4530 0 0 {name=l485 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 800 4500 0 0 {name=CD5 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 4470 0 0 {name=l486 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 800 4530 0 0 {name=l487 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1000 4500 0 0 {name=CD6 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 4470 0 0 {name=l488 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1000 4530 0 0 {name=l489 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1200 4500 0 0 {name=CD7 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4470 0 0 {name=l490 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1200 4530 0 0 {name=l491 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1400 4500 0 0 {name=CD8 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4470 0 0 {name=l492 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1400 4530 0 0 {name=l493 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1600 4500 0 0 {name=CD9 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 4470 0 0 {name=l494 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1600 4530 0 0 {name=l495 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1800 4500 0 0 {name=CD10 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 4470 0 0 {name=l496 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1800 4530 0 0 {name=l497 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 0 4760 0 0 {name=CD11 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4730 0 0 {name=l498 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 0 4790 0 0 {name=l499 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 200 4760 0 0 {name=CD12 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4730 0 0 {name=l500 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 200 4790 0 0 {name=l501 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 400 4760 0 0 {name=CD13 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 4730 0 0 {name=l502 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 400 4790 0 0 {name=l503 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 600 4760 0 0 {name=CD14 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 4730 0 0 {name=l504 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 600 4790 0 0 {name=l505 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 800 4760 0 0 {name=CD15 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 4730 0 0 {name=l506 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 800 4790 0 0 {name=l507 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1000 4760 0 0 {name=CD16 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 4730 0 0 {name=l508 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1000 4790 0 0 {name=l509 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1200 4760 0 0 {name=CD17 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4730 0 0 {name=l510 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1200 4790 0 0 {name=l511 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1400 4760 0 0 {name=CD18 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4730 0 0 {name=l512 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1400 4790 0 0 {name=l513 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1600 4760 0 0 {name=CD19 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 4730 0 0 {name=l514 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1600 4790 0 0 {name=l515 sig_type=std_logic lab=PZ_OUT}
C {sg13g2_pr/cap_cmim.sym} 1800 4760 0 0 {name=CD20 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 4730 0 0 {name=l516 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 1800 4790 0 0 {name=l517 sig_type=std_logic lab=PZ_OUT}
