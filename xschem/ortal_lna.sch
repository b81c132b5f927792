v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -480 -80 0 0 {name=p1 lab=IN}
C {opin.sym} -480 -40 0 0 {name=p2 lab=OUT}
C {ipin.sym} -480 0 0 0 {name=p3 lab=EN}
C {iopin.sym} -480 40 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -480 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -480 120 0 0 {name=p6 lab=VSS}
T {SLEEP CONTROL} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MSLEEPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l_msleepp_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l_msleepp_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 30 0 1 {name=l_msleepp_d sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 100 0 0 1 {name=l_msleepp_b sig_type=std_logic lab=VDD}
T {minimum inverter} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MSLEEPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l_msleepn_d sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 480 0 0 0 {name=l_msleepn_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 30 0 1 {name=l_msleepn_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l_msleepn_b sig_type=std_logic lab=VSS}
T {minimum inverter} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MPULLUP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l_mpullup_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 0 0 0 {name=l_mpullup_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 940 30 0 1 {name=l_mpullup_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 940 0 0 1 {name=l_mpullup_b sig_type=std_logic lab=VDD}
T {switch only} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=MPULLDOWN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l_mpulldown1_d sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 1320 0 0 0 {name=l_mpulldown1_g sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 1360 30 0 1 {name=l_mpulldown1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 0 0 1 {name=l_mpulldown1_b sig_type=std_logic lab=VSS}
T {switch only} 1280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MPULLDOWN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l_mpulldown2_d sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 1740 0 0 0 {name=l_mpulldown2_g sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 1780 30 0 1 {name=l_mpulldown2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=l_mpulldown2_b sig_type=std_logic lab=VSS}
T {switch only} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 260 0 0 {name=MPULLDOWN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l_mpulldown3_d sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 60 260 0 0 {name=l_mpulldown3_g sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 100 290 0 1 {name=l_mpulldown3_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 260 0 1 {name=l_mpulldown3_b sig_type=std_logic lab=VSS}
T {switch only} 20 320 0 0 0.2 0.2 {}
T {BIAS MIRROR} 0 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 680 0 0 {name=MDIODE l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 650 0 1 {name=l_mdiode_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 680 0 0 {name=l_mdiode_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 710 0 1 {name=l_mdiode_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 680 0 1 {name=l_mdiode_b sig_type=std_logic lab=VDD}
T {20 uA in 2 fingers, Vdsat 0.15 V} 20 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 680 0 0 {name=MMIRROR1 l=0.3u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 650 0 1 {name=l_mmirror1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 680 0 0 {name=l_mmirror1_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 520 710 0 1 {name=l_mmirror1_d sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 520 680 0 1 {name=l_mmirror1_b sig_type=std_logic lab=VDD}
T {6 fingers: 60 uA to the replica} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 680 0 0 {name=MMIRROR2 l=0.3u w=84u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 650 0 1 {name=l_mmirror2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 680 0 0 {name=l_mmirror2_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 940 710 0 1 {name=l_mmirror2_d sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 940 680 0 1 {name=l_mmirror2_b sig_type=std_logic lab=VDD}
T {14 fingers: 140 uA, M2 reference} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 680 0 0 {name=MMIRROR3 l=0.3u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 650 0 1 {name=l_mmirror3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 680 0 0 {name=l_mmirror3_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1360 710 0 1 {name=l_mmirror3_d sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 1360 680 0 1 {name=l_mmirror3_b sig_type=std_logic lab=VDD}
T {10 fingers: 100 uA, M3 reference} 1280 740 0 0 0.2 0.2 {}
T {REPLICA AND REFERENCES} 0 940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1100 0 0 {name=MREPLICA l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1070 0 1 {name=l_mreplica_d sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 60 1100 0 0 {name=l_mreplica_g sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 100 1130 0 1 {name=l_mreplica_s sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 100 1100 0 1 {name=l_mreplica_b sig_type=std_logic lab=VSS}
T {M1 over 16: I1 = 16 x 60 uA} 20 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1100 0 0 {name=RREPLICA w=1u l=13.35u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l_rreplica_p sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 500 1130 0 0 {name=l_rreplica_m sig_type=std_logic lab=VSS}
T {R_ret times 16} 440 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1100 0 0 {name=MREFERENCE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1070 0 1 {name=l_mreference2_d sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 900 1100 0 0 {name=l_mreference2_g sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 940 1130 0 1 {name=l_mreference2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1100 0 1 {name=l_mreference2_b sig_type=std_logic lab=VSS}
T {one finger of M2: ratio 46} 860 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1100 0 0 {name=MREFERENCE3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1070 0 1 {name=l_mreference3_d sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 1320 1100 0 0 {name=l_mreference3_g sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 1360 1130 0 1 {name=l_mreference3_s sig_type=std_logic lab=DEGEN_REFERENCE}
C {lab_pin.sym} 1360 1100 0 1 {name=l_mreference3_b sig_type=std_logic lab=VSS}
T {two fingers of M3: ratio 16} 1280 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 1100 0 0 {name=RREFERENCE3 w=1u l=0.66u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1070 0 0 {name=l_rreference3_p sig_type=std_logic lab=DEGEN_REFERENCE}
C {lab_pin.sym} 1760 1130 0 0 {name=l_rreference3_m sig_type=std_logic lab=VSS}
T {degeneration times 16} 1700 1160 0 0 0.2 0.2 {}
T {GATE FEEDS} 0 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 80 1520 0 0 {name=RGATE1 w=0.5u l=9.46u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1490 0 0 {name=l_rgate1_p sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 80 1550 0 0 {name=l_rgate1_m sig_type=std_logic lab=GATE_M1}
T {5k: RC 20 ns with CGATE1} 20 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1520 0 0 {name=CGATE1 w=52u l=52u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 500 1490 0 0 {name=l_cgate1_c0 sig_type=std_logic lab=GATE_M1}
C {lab_pin.sym} 500 1550 0 0 {name=l_cgate1_c1 sig_type=std_logic lab=VSS}
T {4 pF: M1 gate AC ground} 440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1520 0 0 {name=RGATE2 w=0.5u l=7.51u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1490 0 0 {name=l_rgate2_p sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 920 1550 0 0 {name=l_rgate2_m sig_type=std_logic lab=GATE_M2}
T {4k: RC 32 ns with CGATE2} 860 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 1520 0 0 {name=CGATE2 w=73u l=73u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1340 1490 0 0 {name=l_cgate2_c0 sig_type=std_logic lab=X}
C {lab_pin.sym} 1340 1550 0 0 {name=l_cgate2_c1 sig_type=std_logic lab=GATE_M2}
T {8 pF: 20x M2 input, 6% loss} 1280 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 1520 0 0 {name=RGATE3 w=0.5u l=30.87u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1490 0 0 {name=l_rgate3_p sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 1760 1550 0 0 {name=l_rgate3_m sig_type=std_logic lab=GATE_M3}
T {16k: RC 33 ns with CGATE3} 1700 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 1780 0 0 {name=CGATE3 w=37u l=37u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 80 1750 0 0 {name=l_cgate3_c0 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 1810 0 0 {name=l_cgate3_c1 sig_type=std_logic lab=GATE_M3}
T {2 pF: 20x M3 gate, 5% loss} 20 1840 0 0 0.2 0.2 {}
T {SIGNAL PATH} 0 2040 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 80 2200 0 0 {name=CINPUT w=100u l=100u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 80 2170 0 0 {name=l_cinput_c0 sig_type=std_logic lab=IN}
C {lab_pin.sym} 80 2230 0 0 {name=l_cinput_c1 sig_type=std_logic lab=X}
T {15 pF: -4 ohm in the match} 20 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2200 0 0 {name=RRETURN w=4u l=3.12u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2170 0 0 {name=l_rreturn_p sig_type=std_logic lab=X}
C {lab_pin.sym} 500 2230 0 0 {name=l_rreturn_m sig_type=std_logic lab=VSS}
T {R_ret 220: V_X 0.22 V} 440 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2200 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2170 0 1 {name=l_m1_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 900 2200 0 0 {name=l_m1_g sig_type=std_logic lab=GATE_M1}
C {lab_pin.sym} 940 2230 0 1 {name=l_m1_s sig_type=std_logic lab=X}
C {lab_pin.sym} 940 2200 0 1 {name=l_m1_b sig_type=std_logic lab=VSS}
T {gm+gmb 15.6 mS at 1 mA: match} 860 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1340 2200 0 0 {name=R1 w=4u l=4.35u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1340 2170 0 0 {name=l_r1_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 2230 0 0 {name=l_r1_m sig_type=std_logic lab=Y}
T {300: I1 R1 0.30 V, CG gain 3} 1280 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2200 0 0 {name=M2 l=0.13u w=184u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2170 0 1 {name=l_m2_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1740 2200 0 0 {name=l_m2_g sig_type=std_logic lab=GATE_M2}
C {lab_pin.sym} 1780 2230 0 1 {name=l_m2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 2200 0 1 {name=l_m2_b sig_type=std_logic lab=VSS}
T {gm 58 mS at 6.9 mA: NF} 1700 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2460 0 0 {name=M3 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 2430 0 1 {name=l_m3_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 2460 0 0 {name=l_m3_g sig_type=std_logic lab=GATE_M3}
C {lab_pin.sym} 100 2490 0 1 {name=l_m3_s sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 100 2460 0 1 {name=l_m3_b sig_type=std_logic lab=VSS}
T {1.7 mA: gm3 R1 = gm2 Rp cancels M1} 20 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2460 0 0 {name=RDEGEN w=20u l=0.88u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2430 0 0 {name=l_rdegen_p sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 500 2490 0 0 {name=l_rdegen_m sig_type=std_logic lab=VSS}
T {15: gm3 Rdegen 0.24 for IIP3} 440 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 2460 0 0 {name=RLOAD w=20u l=3.89u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 920 2430 0 0 {name=l_rload_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2490 0 0 {name=l_rload_m sig_type=std_logic lab=OUT}
T {54: 1.8x drop + Vdsat fits 1.08 V} 860 2520 0 0 0.2 0.2 {}
