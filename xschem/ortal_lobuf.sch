v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {BIAS AND SLEEP} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {8 fingers, low density for the bleeders} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {sleep pull-up, minimum} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {inverter, minimum} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1060 0 0 1 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {inverter, minimum} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MFEED l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {2x, 40 uA into the tail diode} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTAILREF l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1780 0 0 1 {name=l22 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {one tail finger} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MTAILOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} -20 260 0 1 {name=l26 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {sleep pull-down, minimum} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MCMFEED l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 260 0 1 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 380 290 0 0 {name=l31 sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 380 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {1x, 20 uA} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MCM l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l33 sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 700 260 0 1 {name=l34 sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 740 290 0 0 {name=l35 sig_type=std_logic lab=input_source}
C {lab_pin.sym} 740 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {input pair density at the crossing} 660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RCM w=0.50u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 230 0 0 {name=l37 sig_type=std_logic lab=input_source}
C {lab_pin.sym} 1080 290 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {0.2 V lift, room for the tail} 1020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MCMOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l39 sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 1420 260 0 1 {name=l40 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1460 290 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 260 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {sleep pull-down, minimum} 1380 310 0 0 0.2 0.2 {}
T {INPUT COUPLING} 0 590 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 680 0 0 {name=CINP model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=l43 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 710 0 0 {name=l44 sig_type=std_logic lab=gate_p}
T {3x the pair gate, swing 0.45 V} -60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 680 0 0 {name=CINN model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 360 650 0 0 {name=l45 sig_type=std_logic lab=INN}
C {lab_pin.sym} 360 710 0 0 {name=l46 sig_type=std_logic lab=gate_n}
T {3x the pair gate, swing 0.45 V} 300 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 680 0 0 {name=RINP w=0.50u l=48.38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 650 0 0 {name=l47 sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 720 710 0 0 {name=l48 sig_type=std_logic lab=gate_p}
T {5 ns with the coupling cap} 660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 680 0 0 {name=RINN w=0.50u l=48.38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 650 0 0 {name=l49 sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 1080 710 0 0 {name=l50 sig_type=std_logic lab=gate_n}
T {5 ns with the coupling cap} 1020 730 0 0 0.2 0.2 {}
T {PAIR AND LOADS} 0 1010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MINP l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l51 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 1100 0 1 {name=l52 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 1130 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1100 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {switches 2.9 mA within 0.4 V} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MINN l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 1100 0 1 {name=l56 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 380 1130 0 0 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 1100 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {switches 2.9 mA within 0.4 V} 300 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=MTAIL l=0.26u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 1100 0 1 {name=l60 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 740 1130 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1100 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {72 fingers, 2.9 mA} 660 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1100 0 0 {name=RLOADP w=4.00u l=1.32u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1070 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1130 0 0 {name=l64 sig_type=std_logic lab=OUTP}
T {0.3 V swing, 20 ps with the switches} 1020 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1100 0 0 {name=RLOADN w=4.00u l=1.32u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1070 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1130 0 0 {name=l66 sig_type=std_logic lab=OUTN}
T {0.3 V swing, 20 ps with the switches} 1380 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=CWIREP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l67 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1800 1130 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {route to the mixer} 1740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=CWIREN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l69 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 1390 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {route to the mixer} -60 1410 0 0 0.2 0.2 {}
