v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/ortal_lobuf.tcl: edit the script, not this schematic} -560 -260 0 0 0.3 0.3 {}
T {PORTS} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -480 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} -480 -40 0 0 {name=p2 lab=INN}
C {opin.sym} -480 0 0 0 {name=p3 lab=OUTP}
C {opin.sym} -480 40 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -480 80 0 0 {name=p5 lab=EN}
C {iopin.sym} -480 120 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -480 160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -480 200 0 0 {name=p8 lab=VSS}
T {BIAS AND SLEEP} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MREF l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l_mref_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l_mref_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 30 0 1 {name=l_mref_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 0 0 1 {name=l_mref_b sig_type=std_logic lab=VDD}
T {L 1 um, as the feeds} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l_moff_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l_moff_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 30 0 1 {name=l_moff_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 0 0 1 {name=l_moff_b sig_type=std_logic lab=VDD}
T {sleep pull-up, minimum} 500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_minvp_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l_minvp_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 30 0 1 {name=l_minvp_d sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1060 0 0 1 {name=l_minvp_b sig_type=std_logic lab=VDD}
T {inverter, minimum} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l_minvn_d sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1500 0 0 0 {name=l_minvn_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1540 30 0 1 {name=l_minvn_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 0 0 1 {name=l_minvn_b sig_type=std_logic lab=VSS}
T {inverter, minimum} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 260 0 0 {name=MFEED l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l_mfeed_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 260 0 0 {name=l_mfeed_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 290 0 1 {name=l_mfeed_d sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 100 260 0 1 {name=l_mfeed_b sig_type=std_logic lab=VDD}
T {2x, 40 uA into the tail diode} 20 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=MTAILREF l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l_mtailref_d sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 540 260 0 0 {name=l_mtailref_g sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 580 290 0 1 {name=l_mtailref_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 260 0 1 {name=l_mtailref_b sig_type=std_logic lab=VSS}
T {one tail finger} 500 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MTAILOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l_mtailoff_d sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1020 260 0 0 {name=l_mtailoff_g sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1060 290 0 1 {name=l_mtailoff_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l_mtailoff_b sig_type=std_logic lab=VSS}
T {sleep pull-down, minimum} 980 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 260 0 0 {name=MCMFEED l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 230 0 1 {name=l_mcmfeed_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 260 0 0 {name=l_mcmfeed_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1540 290 0 1 {name=l_mcmfeed_d sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 1540 260 0 1 {name=l_mcmfeed_b sig_type=std_logic lab=VDD}
T {1x, 20 uA} 1460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 520 0 0 {name=MCM l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 490 0 1 {name=l_mcm_d sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 60 520 0 0 {name=l_mcm_g sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 100 550 0 1 {name=l_mcm_s sig_type=std_logic lab=input_source}
C {lab_pin.sym} 100 520 0 1 {name=l_mcm_b sig_type=std_logic lab=VSS}
T {input pair density at the crossing} 20 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 520 0 0 {name=RCM w=0.50u l=33.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 560 490 0 0 {name=l_rcm_p sig_type=std_logic lab=input_source}
C {lab_pin.sym} 560 550 0 0 {name=l_rcm_m sig_type=std_logic lab=VSS}
T {0.33 V lift at tt, room for the tail} 500 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MCMOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l_mcmoff_d sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 1020 520 0 0 {name=l_mcmoff_g sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1060 550 0 1 {name=l_mcmoff_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 520 0 1 {name=l_mcmoff_b sig_type=std_logic lab=VSS}
T {sleep pull-down, minimum} 980 580 0 0 0.2 0.2 {}
T {INPUT COUPLING} 0 800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 80 960 0 0 {name=CINP w=11.55u l=11.55u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 80 930 0 0 {name=l_cinp_c0 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 990 0 0 {name=l_cinp_c1 sig_type=std_logic lab=gate_p}
T {3x the pair gate, swing 0.45 V} 20 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 960 0 0 {name=CINN w=11.55u l=11.55u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 930 0 0 {name=l_cinn_c0 sig_type=std_logic lab=INN}
C {lab_pin.sym} 560 990 0 0 {name=l_cinn_c1 sig_type=std_logic lab=gate_n}
T {3x the pair gate, swing 0.45 V} 500 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 960 0 0 {name=RINP w=0.50u l=48.38u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 930 0 0 {name=l_rinp_p sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 1040 990 0 0 {name=l_rinp_m sig_type=std_logic lab=gate_p}
T {5 ns with the coupling cap} 980 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 960 0 0 {name=RINN w=0.50u l=48.38u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l_rinn_p sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 1520 990 0 0 {name=l_rinn_m sig_type=std_logic lab=gate_n}
T {5 ns with the coupling cap} 1460 1020 0 0 0.2 0.2 {}
T {PAIR AND LOADS} 0 1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1400 0 0 {name=MINP l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1370 0 1 {name=l_minp_d sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 60 1400 0 0 {name=l_minp_g sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 100 1430 0 1 {name=l_minp_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 1400 0 1 {name=l_minp_b sig_type=std_logic lab=VSS}
T {switches 2.7 mA within 0.4 V} 20 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=MINN l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l_minn_d sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 540 1400 0 0 {name=l_minn_g sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 580 1430 0 1 {name=l_minn_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 1400 0 1 {name=l_minn_b sig_type=std_logic lab=VSS}
T {switches 2.7 mA within 0.4 V} 500 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MTAIL l=0.26u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l_mtail_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 1400 0 0 {name=l_mtail_g sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1060 1430 0 1 {name=l_mtail_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1400 0 1 {name=l_mtail_b sig_type=std_logic lab=VSS}
T {72 fingers, 2.7 mA at tt} 980 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 1400 0 0 {name=RLOADP w=4.00u l=1.32u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l_rloadp_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1430 0 0 {name=l_rloadp_m sig_type=std_logic lab=OUTP}
T {0.3 V swing, 20 ps with the switches} 1460 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 1660 0 0 {name=RLOADN w=4.00u l=1.32u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1630 0 0 {name=l_rloadn_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1690 0 0 {name=l_rloadn_m sig_type=std_logic lab=OUTN}
T {0.3 V swing, 20 ps with the switches} 20 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1660 0 0 {name=CWIREP C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 560 1630 0 0 {name=l_cwirep_c0 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 560 1690 0 0 {name=l_cwirep_c1 sig_type=std_logic lab=VSS}
T {route to the mixer} 500 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1660 0 0 {name=CWIREN C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 1630 0 0 {name=l_cwiren_c0 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1040 1690 0 0 {name=l_cwiren_c1 sig_type=std_logic lab=VSS}
T {route to the mixer} 980 1720 0 0 0.2 0.2 {}
