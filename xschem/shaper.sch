v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=PZ_OUT}
C {opin.sym} -900 -350 0 0 {name=p2 lab=S1A}
C {iopin.sym} -900 -300 0 0 {name=p3 lab=S1}
C {opin.sym} -900 -250 0 0 {name=p4 lab=S2A}
C {iopin.sym} -900 -200 0 0 {name=p5 lab=SHAPER_OUT}
C {ipin.sym} -900 -150 0 0 {name=p6 lab=VREF_SH}
C {iopin.sym} -900 -100 0 0 {name=p7 lab=IB_SH}
C {iopin.sym} -900 -50 0 0 {name=p8 lab=VDD}
C {iopin.sym} -900 0 0 0 {name=p9 lab=VSS}
T {CR-RC2 shaper: two Miller op-amps, PMOS mirrors from IB_SH} -900 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -460 0 0 {name=M0 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -490 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -430 0 0 {name=l2 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} -620 -460 0 0 {name=l3 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} -580 -460 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode for 5 uA, four 2u/2u units} -540 -480 0 0 0.2 0.2 {}
T {op-amp 1: PZ_OUT inverting, VREF_SH non-inverting} -300 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -460 0 0 {name=M15 l=2u w=96u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -490 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -430 0 0 {name=l6 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -220 -460 0 0 {name=l7 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} -180 -460 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {tail 60 uA, 48 units, for gm against a noise gain of 9 on PZ_OUT} -140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=M11 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l9 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -280 -270 0 0 {name=l10 sig_type=std_logic lab=mirror1}
C {lab_pin.sym} -320 -300 0 0 {name=l11 sig_type=std_logic lab=PZ_OUT}
C {lab_pin.sym} -280 -300 0 0 {name=l12 sig_type=std_logic lab=tail1}
T {30 uA each; L 0.5u keeps the gate small beside Cd} -240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 50 -300 0 0 {name=M12 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -330 0 0 {name=l13 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 70 -270 0 0 {name=l14 sig_type=std_logic lab=first1}
C {lab_pin.sym} 30 -300 0 0 {name=l15 sig_type=std_logic lab=VREF_SH}
C {lab_pin.sym} 70 -300 0 0 {name=l16 sig_type=std_logic lab=tail1}
T {matches M11} 110 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -100 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l17 sig_type=std_logic lab=mirror1}
C {lab_pin.sym} -280 -70 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 -100 0 0 {name=l19 sig_type=std_logic lab=mirror1}
C {lab_pin.sym} -280 -100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {L 4u keeps the load gm low} -240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 -100 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -130 0 0 {name=l21 sig_type=std_logic lab=first1}
C {lab_pin.sym} 70 -70 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 30 -100 0 0 {name=l23 sig_type=std_logic lab=mirror1}
C {lab_pin.sym} 70 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matches M13} 110 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -460 0 0 {name=M17 l=2u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -490 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 -430 0 0 {name=l26 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 330 -460 0 0 {name=l27 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 370 -460 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {15 uA, 12 units} 410 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 -100 0 0 {name=M16 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -130 0 0 {name=l29 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 370 -70 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 330 -100 0 0 {name=l31 sig_type=std_logic lab=first1}
C {lab_pin.sym} 370 -100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {gm 200 uS at 15 uA} 410 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 80 0 0 {name=RZ1 w=0.5u l=5u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 50 0 0 {name=l33 sig_type=std_logic lab=first1}
C {lab_pin.sym} 250 110 0 0 {name=l34 sig_type=std_logic lab=comp1}
T {zero into the left half plane} 290 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 220 0 0 {name=CC1 model=cap_cmim w=21.8u l=21.8u m=1 spiceprefix=X}
C {lab_pin.sym} 250 190 0 0 {name=l35 sig_type=std_logic lab=comp1}
C {lab_pin.sym} 250 250 0 0 {name=l36 sig_type=std_logic lab=S1A}
T {0.71 pF, crossover 6 MHz with the wider pair} 290 200 0 0 0.2 0.2 {}
T {op-amp 2: sum2 inverting, VREF_SH non-inverting} 700 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 0 {name=M25 l=2u w=96u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -490 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -430 0 0 {name=l38 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 780 -460 0 0 {name=l39 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 820 -460 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {tail 60 uA, 48 units} 860 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M21 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l41 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 720 -270 0 0 {name=l42 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 680 -300 0 0 {name=l43 sig_type=std_logic lab=sum2}
C {lab_pin.sym} 720 -300 0 0 {name=l44 sig_type=std_logic lab=tail2}
T {as M11} 760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -300 0 0 {name=M22 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -330 0 0 {name=l45 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1070 -270 0 0 {name=l46 sig_type=std_logic lab=first2}
C {lab_pin.sym} 1030 -300 0 0 {name=l47 sig_type=std_logic lab=VREF_SH}
C {lab_pin.sym} 1070 -300 0 0 {name=l48 sig_type=std_logic lab=tail2}
T {matches M21} 1110 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M23 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l49 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 720 -70 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l51 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 720 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {L 4u keeps the load gm low} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -100 0 0 {name=M24 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l53 sig_type=std_logic lab=first2}
C {lab_pin.sym} 1070 -70 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 -100 0 0 {name=l55 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 1070 -100 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {matches M23} 1110 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -460 0 0 {name=M27 l=2u w=80u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -490 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -430 0 0 {name=l58 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 1330 -460 0 0 {name=l59 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 1370 -460 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {50 uA, 40 units; at ff_cold the 15 fC slope draws about 45 uA into C4, C3 and CC2} 1410 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -100 0 0 {name=M26 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 0 {name=l61 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 1370 -70 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1330 -100 0 0 {name=l63 sig_type=std_logic lab=first2}
C {lab_pin.sym} 1370 -100 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {40u for the output pole against C4} 1410 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 80 0 0 {name=RZ2 w=0.5u l=5u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 50 0 0 {name=l65 sig_type=std_logic lab=first2}
C {lab_pin.sym} 1250 110 0 0 {name=l66 sig_type=std_logic lab=comp2}
T {2.6 kOhm, near 1/gm of M26, zero into the left half plane} 1290 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 220 0 0 {name=CC2A model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 190 0 0 {name=l67 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 1250 250 0 0 {name=l68 sig_type=std_logic lab=S2A}
T {two 4.9 pF units; crossover 4.3 MHz bounds the band of the input pair noise} 1290 200 0 0 0.2 0.2 {}
T {stage 1 feedback, tau0 = R1 C1} 1800 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -460 0 0 {name=R1 w=0.5u l=893u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -490 0 0 {name=l69 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1800 -430 0 0 {name=l70 sig_type=std_logic lab=PZ_OUT}
T {2.9 MOhm, tau0 0.43 us} 1840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2150 -460 0 0 {name=C1A model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2150 -490 0 0 {name=l71 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2150 -430 0 0 {name=l72 sig_type=std_logic lab=PZ_OUT}
T {150 fF from three Cf units, 1 V at 15 fC} 2190 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -460 0 0 {name=C1B model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -490 0 0 {name=l73 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2300 -430 0 0 {name=l74 sig_type=std_logic lab=PZ_OUT}
T {unit} 2340 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2450 -460 0 0 {name=C1C model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2450 -490 0 0 {name=l75 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2450 -430 0 0 {name=l76 sig_type=std_logic lab=PZ_OUT}
T {unit} 2490 -480 0 0 0.2 0.2 {}
T {stage 2 input tee, second pole} 1800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -200 0 0 {name=R2A w=0.5u l=9.01u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=l77 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1800 -170 0 0 {name=l78 sig_type=std_logic lab=mid2}
T {29 kOhm} 1840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 -200 0 0 {name=C2A model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -230 0 0 {name=l79 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 2050 -170 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {four 5.8 pF units, 23 pF with R2A || R2B = 0.41 us; returned to VDD, the signal ground} 2090 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2350 -200 0 0 {name=R2B w=0.5u l=13.67u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2350 -230 0 0 {name=l81 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 2350 -170 0 0 {name=l82 sig_type=std_logic lab=sum2}
T {44 kOhm} 2390 -220 0 0 0.2 0.2 {}
T {stage 2 feedback, gain R3/(R2A+R2B) = 2.25 and third pole} 1800 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 80 0 0 {name=R3 w=0.5u l=51.1u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 50 0 0 {name=l83 sig_type=std_logic lab=SHAPER_OUT}
C {lab_pin.sym} 1800 110 0 0 {name=l84 sig_type=std_logic lab=sum2}
T {165 kOhm; the stage-2 resistors are a quarter of their first values for a quarter of the noise power} 1840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 80 0 0 {name=C3 model=cap_cmim w=40.5u l=40.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 50 0 0 {name=l85 sig_type=std_logic lab=SHAPER_OUT}
C {lab_pin.sym} 2050 110 0 0 {name=l86 sig_type=std_logic lab=sum2}
T {2.46 pF, R3 C3 = 0.41 us} 2090 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2350 80 0 0 {name=C4A model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
C {lab_pin.sym} 2350 50 0 0 {name=l87 sig_type=std_logic lab=SHAPER_OUT}
C {lab_pin.sym} 2350 110 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {two 3.9 pF units to VDD; the output stage noise scales as 1/C4} 2390 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 220 0 0 {name=CC2B model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 190 0 0 {name=l91 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 1450 250 0 0 {name=l92 sig_type=std_logic lab=S2A}
T {unit} 1490 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 -110 0 0 {name=C2B model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -140 0 0 {name=l93 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 2050 -80 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2050 -20 0 0 {name=C2C model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -50 0 0 {name=l95 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 2050 10 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2050 70 0 0 {name=C2D model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 40 0 0 {name=l97 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 2050 100 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2350 220 0 0 {name=C4B model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
C {lab_pin.sym} 2350 190 0 0 {name=l99 sig_type=std_logic lab=SHAPER_OUT}
C {lab_pin.sym} 2350 250 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {unit} 2390 200 0 0 0.2 0.2 {}
T {Poly resistors have their body on VDD, the signal ground, for the VDD-tied well under them.} -900 -620 0 0 0.2 0.2 {}
T {R2A at 0.4 of the tee gives the least noise for one C2} 1800 -270 0 0 0.2 0.2 {}
