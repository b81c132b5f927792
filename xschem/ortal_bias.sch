v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=FAST_CHARGE}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=IOUT_LNA}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=IOUT_MIX}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=IOUT_LO}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
T {SLEEP CONTROL} 0 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {logic inverter, drives gate capacitance only} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {logic inverter} -40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=FAST_CHARGE}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=replica_off}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {logic inverter, drives the M27 gate} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=replica_off}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=FAST_CHARGE}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {logic inverter} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {sleep pull-up, minimum leakage} -40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {discharges 2 pF in under 10 ns} -40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {sleep pull-down} -40 1000 0 0 0.2 0.2 {}
T {BETA MULTIPLIER CORE} 500 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M8 w=7.5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l30 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 520 30 0 1 {name=l31 sig_type=std_logic lab=core_supply}
C {lab_pin.sym} 520 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {same current density as M27, so the replica mirror sees the same drop} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=M9 w=6u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l33 sig_type=std_logic lab=core_supply}
C {lab_pin.sym} 480 160 0 0 {name=l34 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 520 190 0 1 {name=l35 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 520 160 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Vsg 0.65 V at 20 uA; L 1 um keeps the mirror gate small} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M10 w=6u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l37 sig_type=std_logic lab=core_supply}
C {lab_pin.sym} 480 320 0 0 {name=l38 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 520 350 0 1 {name=l39 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 520 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {matches M9} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=M11 w=6u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l41 sig_type=std_logic lab=core_supply}
C {lab_pin.sym} 480 480 0 0 {name=l42 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 520 510 0 1 {name=l43 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 520 480 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matches M9, feeds the cascode bias} 460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=M12 w=12u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l45 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 880 160 0 0 {name=l46 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 920 190 0 1 {name=l47 sig_type=std_logic lab=reference_drain}
C {lab_pin.sym} 920 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {cascode, same as the output cascodes} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=M13 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l49 sig_type=std_logic lab=reference_drain}
C {lab_pin.sym} 880 320 0 0 {name=l50 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 920 350 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 320 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {unit device, W/L 2: moderate inversion, Vdsat near 0.15 V} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=M14 w=16u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l53 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 880 480 0 0 {name=l54 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 920 510 0 1 {name=l55 sig_type=std_logic lab=resistor_top}
C {lab_pin.sym} 920 480 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {K = 4 unit devices} 860 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 660 0 0 {name=R1 w=1u l=24.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 630 0 1 {name=l57 sig_type=std_logic lab=resistor_top}
C {lab_pin.sym} 920 690 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {6.4 kohm: 1/(2 beta R^2) = 20 uA at tt} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=M15 w=3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l59 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1280 320 0 0 {name=l60 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1320 350 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 320 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {W/L 1/16 of the cascode: holds the unit devices near 0.25 V drain} 1260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 640 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l63 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1300 670 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {2 pF keeps the sinks quiet; the replica charges it} 1260 690 0 0 0.2 0.2 {}
T {OUTPUT SINKS} 1700 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M16 w=12u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l65 sig_type=std_logic lab=IOUT_LNA}
C {lab_pin.sym} 1680 0 0 0 {name=l66 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1720 30 0 1 {name=l67 sig_type=std_logic lab=lna_middle}
C {lab_pin.sym} 1720 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {cascode: flat to 0.4 V at the pin} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 160 0 0 {name=M17 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 1 {name=l69 sig_type=std_logic lab=lna_middle}
C {lab_pin.sym} 1680 160 0 0 {name=l70 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1720 190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {copy of M13, 1:1} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M18 w=12u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l73 sig_type=std_logic lab=IOUT_MIX}
C {lab_pin.sym} 2080 0 0 0 {name=l74 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2120 30 0 1 {name=l75 sig_type=std_logic lab=mixer_middle}
C {lab_pin.sym} 2120 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {cascode: flat to 0.4 V at the pin} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=M19 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l77 sig_type=std_logic lab=mixer_middle}
C {lab_pin.sym} 2080 160 0 0 {name=l78 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 2120 190 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {copy of M13, 1:1} 2060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M20 w=12u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l81 sig_type=std_logic lab=IOUT_LO}
C {lab_pin.sym} 2480 0 0 0 {name=l82 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2520 30 0 1 {name=l83 sig_type=std_logic lab=lo_middle}
C {lab_pin.sym} 2520 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {cascode: flat to 0.4 V at the pin} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 160 0 0 {name=M21 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 130 0 1 {name=l85 sig_type=std_logic lab=lo_middle}
C {lab_pin.sym} 2480 160 0 0 {name=l86 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 2520 190 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 160 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {copy of M13, 1:1} 2460 200 0 0 0.2 0.2 {}
T {START-UP} 1700 400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=M22 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 600 0 0 {name=l90 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1720 630 0 1 {name=l91 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 1720 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {about 1 uA pull-up, loses to M23 once the core runs} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 760 0 0 {name=M23 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l93 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 1680 760 0 0 {name=l94 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1720 790 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 760 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {sense, same as M13} 1660 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 920 0 0 {name=M24 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 890 0 1 {name=l97 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 1680 920 0 0 {name=l98 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1720 950 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 920 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {sleep pull-down} 1660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M25 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l101 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 2080 600 0 0 {name=l102 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 2120 630 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {pulls the 0.3 pF mirror gate down in about 10 ns} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M26 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l105 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 2080 800 0 0 {name=l106 sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 2120 830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {leakage bleed, far weaker than M25} 2060 840 0 0 0.2 0.2 {}
T {FAST CHARGE REPLICA} 2900 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=M27 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 0 0 0 {name=l110 sig_type=std_logic lab=replica_off}
C {lab_pin.sym} 2920 30 0 1 {name=l111 sig_type=std_logic lab=replica_supply}
C {lab_pin.sym} 2920 0 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {40 uA at the density of M8} 2860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 160 0 0 {name=M28 w=12u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 130 0 1 {name=l113 sig_type=std_logic lab=replica_supply}
C {lab_pin.sym} 2880 160 0 0 {name=l114 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 2920 190 0 1 {name=l115 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 2920 160 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {2 x M10} 2860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 320 0 0 {name=M29 w=24u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 290 0 1 {name=l117 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 2880 320 0 0 {name=l118 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2920 350 0 1 {name=l119 sig_type=std_logic lab=replica_middle}
C {lab_pin.sym} 2920 320 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {2 x M12, so the replica matches the core drain} 2860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 480 0 0 {name=M30 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 450 0 1 {name=l121 sig_type=std_logic lab=replica_middle}
C {lab_pin.sym} 2880 480 0 0 {name=l122 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 2920 510 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 480 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {2 x M13} 2860 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 320 0 0 {name=M31 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 290 0 1 {name=l125 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 3280 320 0 0 {name=l126 sig_type=std_logic lab=FAST_CHARGE}
C {lab_pin.sym} 3320 350 0 1 {name=l127 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 3320 320 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {carries the charging current only} 3260 360 0 0 0.2 0.2 {}
T {M26 holds the gate line at VSS while the start-up is idle, so a core that M25 cannot start stays off} 1700 1040 0 0 0.2 0.2 {}
T {and shows on the start-up bench. Only at ff_hot does leakage still start the core during a slow ramp.} 1700 1070 0 0 0.2 0.2 {}
T {The replica is cascoded like M12 and M13. Uncascoded, its higher drain voltage left the sinks 11% low} 2900 640 0 0 0.2 0.2 {}
T {at tt when FAST_CHARGE fell. At 4 x instead of 2 x, its turn-off kicked the mirror gates for 60 ns.} 2900 670 0 0 0.2 0.2 {}
