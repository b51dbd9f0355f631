v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=IREF}
C {opin.sym} -400 40 0 0 {name=p1 lab=VREF}
C {opin.sym} -400 80 0 0 {name=p2 lab=VREF_SH}
C {iopin.sym} -400 120 0 0 {name=p3 lab=IB_CSA}
C {iopin.sym} -400 160 0 0 {name=p4 lab=IB_SH}
C {iopin.sym} -400 200 0 0 {name=p5 lab=IB_DISC}
C {iopin.sym} -400 240 0 0 {name=p6 lab=IB_DAC}
C {iopin.sym} -400 280 0 0 {name=p7 lab=IB_MON}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p100 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=p101 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=p102 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 0 0 0 {name=p103 sig_type=std_logic lab=VSS}
T {cascode diode, sets the cascode gate} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=4u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=p104 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 0 0 0 {name=p105 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 30 0 0 {name=p106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=p107 sig_type=std_logic lab=VSS}
T {IREF diode 5 uA, five 1 uA units} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=4u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=p108 sig_type=std_logic lab=S_IB_CSA}
C {lab_pin.sym} 820 0 0 0 {name=p109 sig_type=std_logic lab=NB}
C {lab_pin.sym} 860 30 0 0 {name=p110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=p111 sig_type=std_logic lab=VSS}
T {10 units of 1 uA, L 4u for matching} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=p112 sig_type=std_logic lab=IB_CSA}
C {lab_pin.sym} 1240 0 0 0 {name=p113 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1280 30 0 0 {name=p114 sig_type=std_logic lab=S_IB_CSA}
C {lab_pin.sym} 1280 0 0 0 {name=p115 sig_type=std_logic lab=VSS}
T {cascode, holds the unit VDS at VGS of M2} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M5 l=4u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=p116 sig_type=std_logic lab=S_IB_SH}
C {lab_pin.sym} 1660 0 0 0 {name=p117 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1700 30 0 0 {name=p118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=p119 sig_type=std_logic lab=VSS}
T {5 units of 1 uA, L 4u for matching} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M6 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=p120 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 2080 0 0 0 {name=p121 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2120 30 0 0 {name=p122 sig_type=std_logic lab=S_IB_SH}
C {lab_pin.sym} 2120 0 0 0 {name=p123 sig_type=std_logic lab=VSS}
T {cascode, holds the unit VDS at VGS of M2} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M7 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p124 sig_type=std_logic lab=S_IB_DISC}
C {lab_pin.sym} -20 300 0 0 {name=p125 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 330 0 0 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=p127 sig_type=std_logic lab=VSS}
T {2 units of 1 uA, L 4u for matching} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=M8 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=p128 sig_type=std_logic lab=IB_DISC}
C {lab_pin.sym} 400 300 0 0 {name=p129 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 330 0 0 {name=p130 sig_type=std_logic lab=S_IB_DISC}
C {lab_pin.sym} 440 300 0 0 {name=p131 sig_type=std_logic lab=VSS}
T {cascode, holds the unit VDS at VGS of M2} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=p132 sig_type=std_logic lab=S_IB_DAC}
C {lab_pin.sym} 820 300 0 0 {name=p133 sig_type=std_logic lab=NB}
C {lab_pin.sym} 860 330 0 0 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 300 0 0 {name=p135 sig_type=std_logic lab=VSS}
T {1 units of 1 uA, L 4u for matching} 780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=p136 sig_type=std_logic lab=IB_DAC}
C {lab_pin.sym} 1240 300 0 0 {name=p137 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1280 330 0 0 {name=p138 sig_type=std_logic lab=S_IB_DAC}
C {lab_pin.sym} 1280 300 0 0 {name=p139 sig_type=std_logic lab=VSS}
T {cascode, holds the unit VDS at VGS of M2} 1200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=M11 l=4u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=p140 sig_type=std_logic lab=S_IB_MON}
C {lab_pin.sym} 1660 300 0 0 {name=p141 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1700 330 0 0 {name=p142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 300 0 0 {name=p143 sig_type=std_logic lab=VSS}
T {5 units of 1 uA, L 4u for matching} 1620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M12 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=p144 sig_type=std_logic lab=IB_MON}
C {lab_pin.sym} 2080 300 0 0 {name=p145 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2120 330 0 0 {name=p146 sig_type=std_logic lab=S_IB_MON}
C {lab_pin.sym} 2120 300 0 0 {name=p147 sig_type=std_logic lab=VSS}
T {cascode, holds the unit VDS at VGS of M2} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M13 l=4u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p148 sig_type=std_logic lab=S_PREF}
C {lab_pin.sym} -20 600 0 0 {name=p149 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 630 0 0 {name=p150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=p151 sig_type=std_logic lab=VSS}
T {5 units of 1 uA, L 4u for matching} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=M14 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=p152 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 400 600 0 0 {name=p153 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 630 0 0 {name=p154 sig_type=std_logic lab=S_PREF}
C {lab_pin.sym} 440 600 0 0 {name=p155 sig_type=std_logic lab=VSS}
T {cascode, holds the unit VDS at VGS of M2} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=M15 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=p156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=p157 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 860 630 0 0 {name=p158 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 860 600 0 0 {name=p159 sig_type=std_logic lab=VDD}
T {PMOS reference 5 uA} 780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=M16 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=p160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 600 0 0 {name=p161 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 1280 630 0 0 {name=p162 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1280 600 0 0 {name=p163 sig_type=std_logic lab=VDD}
T {string current 5 uA} 1200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=R1 w=0.5e-6 l=78.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 570 0 0 {name=p164 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1680 630 0 0 {name=p165 sig_type=std_logic lab=S6}
T {40 kOhm rppd segment, 5 uA string} 1620 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R2 w=0.5e-6 l=78.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=p166 sig_type=std_logic lab=S6}
C {lab_pin.sym} 2100 630 0 0 {name=p167 sig_type=std_logic lab=TAP}
T {40 kOhm rppd segment, 5 uA string} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R3 w=0.5e-6 l=78.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=p168 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 930 0 0 {name=p169 sig_type=std_logic lab=S4}
T {40 kOhm rppd segment, 5 uA string} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 900 0 0 {name=R4 w=0.5e-6 l=78.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 870 0 0 {name=p170 sig_type=std_logic lab=S4}
C {lab_pin.sym} 420 930 0 0 {name=p171 sig_type=std_logic lab=S3}
T {40 kOhm rppd segment, 5 uA string} 360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=R5 w=0.5e-6 l=78.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 0 {name=p172 sig_type=std_logic lab=S3}
C {lab_pin.sym} 840 930 0 0 {name=p173 sig_type=std_logic lab=S2}
T {40 kOhm rppd segment, 5 uA string} 780 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 900 0 0 {name=R6 w=0.5e-6 l=78.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 870 0 0 {name=p174 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1260 930 0 0 {name=p175 sig_type=std_logic lab=S1}
T {40 kOhm rppd segment, 5 uA string} 1200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 900 0 0 {name=R7 w=0.5e-6 l=78.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 870 0 0 {name=p176 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1680 930 0 0 {name=p177 sig_type=std_logic lab=VSS}
T {40 kOhm rppd segment, 5 uA string} 1620 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 900 0 0 {name=R8 w=0.5e-6 l=368e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 0 {name=p178 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 2100 930 0 0 {name=p179 sig_type=std_logic lab=VREF_MID}
T {VREF filter} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R9 w=0.5e-6 l=368e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p180 sig_type=std_logic lab=VREF_MID}
C {lab_pin.sym} 0 1230 0 0 {name=p181 sig_type=std_logic lab=VREF}
T {VREF filter} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=C1 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=p182 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 1230 0 0 {name=p183 sig_type=std_logic lab=VSS}
T {VREF filter 6.9 pF, RC 16 us} 360 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1200 0 0 {name=R10 w=0.5e-6 l=368e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1170 0 0 {name=p184 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 840 1230 0 0 {name=p185 sig_type=std_logic lab=VREF_SH_MID}
T {VREF_SH filter} 780 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1200 0 0 {name=R11 w=0.5e-6 l=368e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1170 0 0 {name=p186 sig_type=std_logic lab=VREF_SH_MID}
C {lab_pin.sym} 1260 1230 0 0 {name=p187 sig_type=std_logic lab=VREF_SH}
T {VREF_SH filter} 1200 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1200 0 0 {name=C2 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 0 {name=p188 sig_type=std_logic lab=VREF_SH}
C {lab_pin.sym} 1680 1230 0 0 {name=p189 sig_type=std_logic lab=VSS}
T {VREF_SH filter 6.9 pF} 1620 1250 0 0 0.2 0.2 {}
