v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=LOP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=LON}
C {opin.sym} -400 120 0 0 {name=p4 lab=IFP}
C {opin.sym} -400 160 0 0 {name=p5 lab=IFN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=EN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MFEED l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {1.25x, 25 uA into the replica} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MREPLICA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 1780 0 0 1 {name=l22 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {one finger of the transconductor} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RREPLICA w=1.00u l=12.73u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l25 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 0 290 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {80x the degeneration, plus 8 mV for the edge fingers} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MREPLICAOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l27 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 340 260 0 1 {name=l28 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 380 290 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 260 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {sleep pull-down, minimum} 300 310 0 0 0.2 0.2 {}
T {TRANSCONDUCTOR} 0 590 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 680 0 0 {name=CRF model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=l31 sig_type=std_logic lab=RF}
C {lab_pin.sym} 0 710 0 0 {name=l32 sig_type=std_logic lab=rf_gate}
T {9x the gate and Miller load} -60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 680 0 0 {name=RGATE w=0.50u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 650 0 0 {name=l33 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 360 710 0 0 {name=l34 sig_type=std_logic lab=rf_gate}
T {20 ns with the coupling cap} 300 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 680 0 0 {name=MRF l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 0 {name=l35 sig_type=std_logic lab=common}
C {lab_pin.sym} 700 680 0 1 {name=l36 sig_type=std_logic lab=rf_gate}
C {lab_pin.sym} 740 710 0 0 {name=l37 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 740 680 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {80 fingers, 2 mA, Vdsat 0.17 V} 660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 680 0 0 {name=RDEGEN w=10.00u l=1.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 650 0 0 {name=l39 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 1080 710 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {gm R near 0.9 for the IIP3} 1020 730 0 0 0.2 0.2 {}
T {SWITCHES AND LOADS} 0 1010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MLOP l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l41 sig_type=std_logic lab=IFP}
C {lab_pin.sym} -20 1100 0 1 {name=l42 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 20 1130 0 0 {name=l43 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 1100 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Vgs 0.6 V at the LO crossing} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MLON l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l45 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 340 1100 0 1 {name=l46 sig_type=std_logic lab=LON}
C {lab_pin.sym} 380 1130 0 0 {name=l47 sig_type=std_logic lab=common}
C {lab_pin.sym} 380 1100 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {Vgs 0.6 V at the LO crossing} 300 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1100 0 0 {name=RLOADP w=2.00u l=3.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1070 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1130 0 0 {name=l50 sig_type=std_logic lab=IFP}
T {gain 8 dB with 8.5 mS switched} 660 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1100 0 0 {name=RLOADN w=2.00u l=3.74u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1070 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1130 0 0 {name=l52 sig_type=std_logic lab=IFN}
T {gain 8 dB with 8.5 mS switched} 1020 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1100 0 0 {name=CLOADP model=cap_cmim w=75.28u l=75.28u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1070 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1130 0 0 {name=l54 sig_type=std_logic lab=IFP}
T {30 MHz pole with 1 pF outside} 1380 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1100 0 0 {name=CLOADN model=cap_cmim w=75.28u l=75.28u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1130 0 0 {name=l56 sig_type=std_logic lab=IFN}
T {30 MHz pole with 1 pF outside} 1740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MBLEEDP l=0.5u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1360 0 1 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1390 0 0 {name=l59 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 20 1360 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {25x, 0.5 mA past the load} -60 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1360 0 0 {name=MBLEEDN l=0.5u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1360 0 1 {name=l62 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 380 1390 0 0 {name=l63 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 380 1360 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {25x, 0.5 mA past the load} 300 1410 0 0 0.2 0.2 {}
