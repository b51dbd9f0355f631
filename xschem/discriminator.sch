v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=SHAPER_OUT}
C {ipin.sym} -800 -350 0 0 {name=p2 lab=VTH}
C {opin.sym} -800 -300 0 0 {name=p3 lab=HIT}
C {iopin.sym} -800 -250 0 0 {name=p4 lab=IB_DISC}
C {iopin.sym} -800 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -800 -150 0 0 {name=p6 lab=VSS}
T {comparator with a cross-coupled load for hysteresis, then an inverter} -800 -560 0 0 0.2 0.2 {}
T {bias} -500 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -400 0 0 {name=M0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 -370 0 0 {name=l2 sig_type=std_logic lab=IB_DISC}
C {lab_pin.sym} -520 -400 0 0 {name=l3 sig_type=std_logic lab=IB_DISC}
C {lab_pin.sym} -480 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode for 2 uA} -440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -200 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 -170 0 0 {name=l6 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -520 -200 0 0 {name=l7 sig_type=std_logic lab=IB_DISC}
C {lab_pin.sym} -480 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {half width, 1 uA} -440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 0 {name=l9 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -480 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 0 0 0 {name=l11 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -480 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS unit, 1 uA} -440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 200 0 0 {name=M3 l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -480 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 200 0 0 {name=l15 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -480 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {tail 8 uA, one unit a finger} -440 180 0 0 0.2 0.2 {}
T {input pair and load} -50 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=left}
C {lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=SHAPER_OUT}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {NMOS, VTH up to 2.1 V at VDD 3.0 V} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 200 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 170 0 0 {name=l21 sig_type=std_logic lab=right}
C {lab_pin.sym} 370 230 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 330 200 0 0 {name=l23 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 370 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matches M4} 410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l26 sig_type=std_logic lab=left}
C {lab_pin.sym} -20 -200 0 0 {name=l27 sig_type=std_logic lab=left}
C {lab_pin.sym} 20 -200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {L 2u so mismatch leaves the hysteresis} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -200 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 -170 0 0 {name=l30 sig_type=std_logic lab=right}
C {lab_pin.sym} 330 -200 0 0 {name=l31 sig_type=std_logic lab=right}
C {lab_pin.sym} 370 -200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {matches M6} 410 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M8 l=2u w=1.075u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l34 sig_type=std_logic lab=left}
C {lab_pin.sym} -20 -400 0 0 {name=l35 sig_type=std_logic lab=right}
C {lab_pin.sym} 20 -400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {1.075 times the diode, 7 mV hysteresis} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -400 0 0 {name=M9 l=2u w=1.075u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -430 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 -370 0 0 {name=l38 sig_type=std_logic lab=right}
C {lab_pin.sym} 330 -400 0 0 {name=l39 sig_type=std_logic lab=left}
C {lab_pin.sym} 370 -400 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {matches M8} 410 -420 0 0 0.2 0.2 {}
T {second stage and inverter} 650 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -170 0 0 {name=l42 sig_type=std_logic lab=fold}
C {lab_pin.sym} 680 -200 0 0 {name=l43 sig_type=std_logic lab=left}
C {lab_pin.sym} 720 -200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {half-size copies, matching not needed} 760 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -170 0 0 {name=l46 sig_type=std_logic lab=decide}
C {lab_pin.sym} 980 -200 0 0 {name=l47 sig_type=std_logic lab=right}
C {lab_pin.sym} 1020 -200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {matches M10} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l49 sig_type=std_logic lab=fold}
C {lab_pin.sym} 720 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 200 0 0 {name=l51 sig_type=std_logic lab=fold}
C {lab_pin.sym} 720 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {unity mirror} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 sig_type=std_logic lab=decide}
C {lab_pin.sym} 1020 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l55 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1020 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {matches M12} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -170 0 0 {name=l58 sig_type=std_logic lab=HIT}
C {lab_pin.sym} 1280 -200 0 0 {name=l59 sig_type=std_logic lab=decide}
C {lab_pin.sym} 1320 -200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {drives 50 fF in 1 ns} 1360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 sig_type=std_logic lab=HIT}
C {lab_pin.sym} 1320 230 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l63 sig_type=std_logic lab=decide}
C {lab_pin.sym} 1320 200 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {half the PMOS width} 1360 180 0 0 0.2 0.2 {}
