v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=IN}
C {opin.sym} -400 80 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p4 lab=IB_CSA}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p101 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=p102 sig_type=std_logic lab=INCAS}
C {lab_pin.sym} 20 0 0 0 {name=p103 sig_type=std_logic lab=VDD}
T {gm 2.6 mS at 138 uA, Cgg 1.25 pF} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M11 l=0.4u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=p104 sig_type=std_logic lab=INCAS}
C {lab_pin.sym} 400 0 0 0 {name=p105 sig_type=std_logic lab=IB_CSA}
C {lab_pin.sym} 440 30 0 0 {name=p106 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 440 0 0 0 {name=p107 sig_type=std_logic lab=VDD}
T {cascode, keeps the Miller charge of M1 off FOLD} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M2 l=4u w=63u ng=63 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=p108 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 820 0 0 0 {name=p109 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 860 30 0 0 {name=p110 sig_type=std_logic lab=D2}
C {lab_pin.sym} 860 0 0 0 {name=p111 sig_type=std_logic lab=VSS}
T {sink 158 uA on Ru/9 (rppd, 0.6 V), cuts its and its gate filter's noise about fivefold} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=p112 sig_type=std_logic lab=HIGHZ}
C {lab_pin.sym} 1240 0 0 0 {name=p113 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1280 30 0 0 {name=p114 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1280 0 0 0 {name=p115 sig_type=std_logic lab=VSS}
T {cascode 20 uA, L 1u for gm ro near 200} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M4 l=2u w=320u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=p116 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1660 0 0 0 {name=p117 sig_type=std_logic lab=PBF}
C {lab_pin.sym} 1700 30 0 0 {name=p118 sig_type=std_logic lab=HIGHZ}
C {lab_pin.sym} 1700 0 0 0 {name=p119 sig_type=std_logic lab=VDD}
T {load 20 uA on Ru/2, the 0.35 V drop cuts its gm about tenfold} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M5 l=0.45u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=p120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=p121 sig_type=std_logic lab=HIGHZ}
C {lab_pin.sym} 2120 30 0 0 {name=p122 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2120 0 0 0 {name=p123 sig_type=std_logic lab=VSS}
T {follower 20 uA, gm 0.57 mS, pole 80 MHz} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M6 l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p124 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=p125 sig_type=std_logic lab=NF}
C {lab_pin.sym} 20 330 0 0 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=p127 sig_type=std_logic lab=VSS}
T {follower sink 20 uA, 8 units on the NF diode, away from the sink's drop} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=M7 l=2u w=160u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=p128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 300 0 0 {name=p129 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 330 0 0 {name=p130 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 300 0 0 {name=p131 sig_type=std_logic lab=VDD}
T {diode for IB_CSA 10 uA} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=M12 l=2u w=160u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=p132 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 300 0 0 {name=p133 sig_type=std_logic lab=IB_CSA}
C {lab_pin.sym} 860 330 0 0 {name=p134 sig_type=std_logic lab=IB_CSA}
C {lab_pin.sym} 860 300 0 0 {name=p135 sig_type=std_logic lab=VDD}
T {stacked diode, gate bias of M11} 780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=M8 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=p136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 300 0 0 {name=p137 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 330 0 0 {name=p138 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1280 300 0 0 {name=p139 sig_type=std_logic lab=VDD}
T {cascode bias copy 2.5 uA} 1200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=M9 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=p140 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1660 300 0 0 {name=p141 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1700 330 0 0 {name=p142 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1700 300 0 0 {name=p143 sig_type=std_logic lab=VSS}
T {same density as M3, so FOLD sits at NM} 1620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=p144 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2080 300 0 0 {name=p145 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2120 330 0 0 {name=p146 sig_type=std_logic lab=D10}
C {lab_pin.sym} 2120 300 0 0 {name=p147 sig_type=std_logic lab=VSS}
T {sink diode 2.5 uA on 7 Ru, unit of M2} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R1 w=0.5e-6 l=368e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=p148 sig_type=std_logic lab=NB}
C {lab_pin.sym} 0 630 0 0 {name=p149 sig_type=std_logic lab=NBMID}
T {1 MOhm, half of the sink gate filter} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 600 0 0 {name=R2 w=0.5e-6 l=368e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 0 0 {name=p150 sig_type=std_logic lab=NBMID}
C {lab_pin.sym} 420 630 0 0 {name=p151 sig_type=std_logic lab=NBF}
T {1 MOhm, half of the sink gate filter} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=M13 l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=p152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=p153 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 860 630 0 0 {name=p154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 600 0 0 {name=p155 sig_type=std_logic lab=VSS}
T {gate capacitor 4.6 pF, four with R1 R2 give RC 40 us} 780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=M14 l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=p156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 600 0 0 {name=p157 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 1280 630 0 0 {name=p158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=p159 sig_type=std_logic lab=VSS}
T {gate capacitor 4.6 pF, four with R1 R2 give RC 40 us} 1200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=M15 l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=p160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 600 0 0 {name=p161 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 1700 630 0 0 {name=p162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 600 0 0 {name=p163 sig_type=std_logic lab=VSS}
T {gate capacitor 4.6 pF, four with R1 R2 give RC 40 us} 1620 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=M16 l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 600 0 0 {name=p165 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 2120 630 0 0 {name=p166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=p167 sig_type=std_logic lab=VSS}
T {gate capacitor 4.6 pF, four with R1 R2 give RC 40 us} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C6 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=p168 sig_type=std_logic lab=NC}
C {lab_pin.sym} 0 930 0 0 {name=p169 sig_type=std_logic lab=VSS}
T {1 pF, cascode gate bypass} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 900 0 0 {name=C7 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=p170 sig_type=std_logic lab=PBF}
C {lab_pin.sym} 420 930 0 0 {name=p171 sig_type=std_logic lab=VDD}
T {2 pF, part of the PBF filter capacitance} 360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 900 0 0 {name=C1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 840 870 0 0 {name=p172 sig_type=std_logic lab=HIGHZ}
C {lab_pin.sym} 840 930 0 0 {name=p173 sig_type=std_logic lab=VDD}
T {0.73 pF to VDD, the signal ground, rise 48 ns at 3 pF} 780 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 900 0 0 {name=R3 w=0.5e-6 l=368e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 870 0 0 {name=p200 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1260 930 0 0 {name=p201 sig_type=std_logic lab=PBMID}
T {1 MOhm, half of the load gate filter} 1200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 900 0 0 {name=R4 w=0.5e-6 l=368e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 870 0 0 {name=p202 sig_type=std_logic lab=PBMID}
C {lab_pin.sym} 1680 930 0 0 {name=p203 sig_type=std_logic lab=PBF}
T {1 MOhm, half of the load gate filter} 1620 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=M17 l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=p204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 900 0 0 {name=p205 sig_type=std_logic lab=PBF}
C {lab_pin.sym} 2120 930 0 0 {name=p206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 900 0 0 {name=p207 sig_type=std_logic lab=VDD}
T {gate capacitor 4.6 pF to VDD, four with C7 and R3 R4 give RC 40 us} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M18 l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=p209 sig_type=std_logic lab=PBF}
C {lab_pin.sym} 20 1230 0 0 {name=p210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=p211 sig_type=std_logic lab=VDD}
T {gate capacitor 4.6 pF to VDD, four with C7 and R3 R4 give RC 40 us} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=M19 l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=p212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1200 0 0 {name=p213 sig_type=std_logic lab=PBF}
C {lab_pin.sym} 440 1230 0 0 {name=p214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1200 0 0 {name=p215 sig_type=std_logic lab=VDD}
T {gate capacitor 4.6 pF to VDD, four with C7 and R3 R4 give RC 40 us} 360 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=M20 l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=p216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=p217 sig_type=std_logic lab=PBF}
C {lab_pin.sym} 860 1230 0 0 {name=p218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1200 0 0 {name=p219 sig_type=std_logic lab=VDD}
T {gate capacitor 4.6 pF to VDD, four with C7 and R3 R4 give RC 40 us} 780 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=M21 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=p301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1200 0 0 {name=p302 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 1230 0 0 {name=p303 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 1200 0 0 {name=p304 sig_type=std_logic lab=VDD}
T {sink diode feed 2.5 uA} 1200 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=M22 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=p305 sig_type=std_logic lab=S22}
C {lab_pin.sym} 1660 1200 0 0 {name=p306 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1700 1230 0 0 {name=p307 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1700 1200 0 0 {name=p308 sig_type=std_logic lab=VDD}
T {load diode 2.5 uA on 4 Ru, same density and drop as M4} 1620 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=M23 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=p309 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2080 1200 0 0 {name=p310 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 2120 1230 0 0 {name=p311 sig_type=std_logic lab=D23}
C {lab_pin.sym} 2120 1200 0 0 {name=p312 sig_type=std_logic lab=VSS}
T {one sink unit on 7 Ru, feeds M22} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M24 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=p313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=p314 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1530 0 0 {name=p315 sig_type=std_logic lab=NF}
C {lab_pin.sym} 20 1500 0 0 {name=p316 sig_type=std_logic lab=VDD}
T {follower bias copy 2.5 uA} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=M25 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=p317 sig_type=std_logic lab=NF}
C {lab_pin.sym} 400 1500 0 0 {name=p318 sig_type=std_logic lab=NF}
C {lab_pin.sym} 440 1530 0 0 {name=p319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1500 0 0 {name=p320 sig_type=std_logic lab=VSS}
T {follower sink diode, unit of M6} 360 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1500 0 0 {name=R5 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1470 0 0 {name=p321 sig_type=std_logic lab=D2}
C {lab_pin.sym} 840 1530 0 0 {name=p322 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} 780 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1500 0 0 {name=R6 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1470 0 0 {name=p323 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1260 1530 0 0 {name=p324 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} 1200 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1500 0 0 {name=R7 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1470 0 0 {name=p325 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1680 1530 0 0 {name=p326 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} 1620 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=R8 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=p327 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2100 1530 0 0 {name=p328 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} 2040 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R9 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=p329 sig_type=std_logic lab=D2}
C {lab_pin.sym} 0 1830 0 0 {name=p330 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1800 0 0 {name=R10 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1770 0 0 {name=p331 sig_type=std_logic lab=D2}
C {lab_pin.sym} 420 1830 0 0 {name=p332 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} 360 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1800 0 0 {name=R11 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1770 0 0 {name=p333 sig_type=std_logic lab=D2}
C {lab_pin.sym} 840 1830 0 0 {name=p334 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} 780 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1800 0 0 {name=R12 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1770 0 0 {name=p335 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1260 1830 0 0 {name=p336 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} 1200 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1800 0 0 {name=R13 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1770 0 0 {name=p337 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1680 1830 0 0 {name=p338 sig_type=std_logic lab=VSS}
T {Ru rppd 67.6 um, 1/f 60x under rhigh} 1620 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1800 0 0 {name=R14 w=0.5e-6 l=473.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1770 0 0 {name=p339 sig_type=std_logic lab=D10}
C {lab_pin.sym} 2100 1830 0 0 {name=p340 sig_type=std_logic lab=VSS}
T {7 Ru under M10} 2040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R15 w=0.5e-6 l=878.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=p341 sig_type=std_logic lab=NM}
C {lab_pin.sym} 0 2130 0 0 {name=p342 sig_type=std_logic lab=VSS}
T {13 Ru, NM at 1.86 times the sink drop} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2100 0 0 {name=R16 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2070 0 0 {name=p343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2130 0 0 {name=p344 sig_type=std_logic lab=S4}
T {Ru, one of two over M4} 360 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2100 0 0 {name=R17 w=0.5e-6 l=67.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2070 0 0 {name=p345 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 2130 0 0 {name=p346 sig_type=std_logic lab=S4}
T {Ru, one of two over M4} 780 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2100 0 0 {name=R18 w=0.5e-6 l=270.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2070 0 0 {name=p347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 2130 0 0 {name=p348 sig_type=std_logic lab=S22}
T {4 Ru over M22} 1200 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2100 0 0 {name=R19 w=0.5e-6 l=473.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2070 0 0 {name=p349 sig_type=std_logic lab=D23}
C {lab_pin.sym} 1680 2130 0 0 {name=p350 sig_type=std_logic lab=VSS}
T {7 Ru under M23} 1620 2150 0 0 0.2 0.2 {}
