v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=CSA_OUT}
C {opin.sym} -400 40 0 0 {name=p1 lab=MON}
C {ipin.sym} -400 80 0 0 {name=p2 lab=MON_EN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=IB_MON}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p101 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 20 30 0 0 {name=p102 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 20 0 0 0 {name=p103 sig_type=std_logic lab=VDD}
T {diode for IB_MON 5 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=p104 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 400 0 0 0 {name=p105 sig_type=std_logic lab=ENABLE_N}
C {lab_pin.sym} 440 30 0 0 {name=p106 sig_type=std_logic lab=IB_MON}
C {lab_pin.sym} 440 0 0 0 {name=p107 sig_type=std_logic lab=VDD}
T {breaks IB_MON when off} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=p108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=p109 sig_type=std_logic lab=MON_EN}
C {lab_pin.sym} 860 30 0 0 {name=p110 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 860 0 0 0 {name=p111 sig_type=std_logic lab=VDD}
T {holds the mirror off} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M4 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=p112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=p113 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1280 30 0 0 {name=p114 sig_type=std_logic lab=MON}
C {lab_pin.sym} 1280 0 0 0 {name=p115 sig_type=std_logic lab=VDD}
T {follower load 10 uA, twice M1} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M5 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p116 sig_type=std_logic lab=MON}
C {lab_pin.sym} -20 300 0 0 {name=p117 sig_type=std_logic lab=CSA_OUT}
C {lab_pin.sym} 20 330 0 0 {name=p118 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 20 300 0 0 {name=p119 sig_type=std_logic lab=MON}
T {follower in own well, gain 0.97, Cin about 10 fF} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=p120 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 400 300 0 0 {name=p121 sig_type=std_logic lab=MON_EN}
C {lab_pin.sym} 440 330 0 0 {name=p122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 300 0 0 {name=p123 sig_type=std_logic lab=VSS}
T {drain switch, MON floats when off} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=p124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=p125 sig_type=std_logic lab=MON_EN}
C {lab_pin.sym} 860 330 0 0 {name=p126 sig_type=std_logic lab=ENABLE_N}
C {lab_pin.sym} 860 300 0 0 {name=p127 sig_type=std_logic lab=VDD}
T {enable inverter} 780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=p128 sig_type=std_logic lab=ENABLE_N}
C {lab_pin.sym} 1240 300 0 0 {name=p129 sig_type=std_logic lab=MON_EN}
C {lab_pin.sym} 1280 330 0 0 {name=p130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=p131 sig_type=std_logic lab=VSS}
T {enable inverter} 1200 350 0 0 0.2 0.2 {}
