v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/ortal_lna.tcl: edit the script, not this schematic} -560 -260 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MSLEEPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l_msleepn_d sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 540 0 0 0 {name=l_msleepn_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 30 0 1 {name=l_msleepn_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l_msleepn_b sig_type=std_logic lab=VSS}
T {minimum inverter} 500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPULLUP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_mpullup_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l_mpullup_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 30 0 1 {name=l_mpullup_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 0 0 1 {name=l_mpullup_b sig_type=std_logic lab=VDD}
T {switch only} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=MPULLDOWN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l_mpulldown1_d sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 1500 0 0 0 {name=l_mpulldown1_g sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 1540 30 0 1 {name=l_mpulldown1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 0 0 1 {name=l_mpulldown1_b sig_type=std_logic lab=VSS}
T {switch only} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 260 0 0 {name=MPULLDOWN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l_mpulldown2_d sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 60 260 0 0 {name=l_mpulldown2_g sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 100 290 0 1 {name=l_mpulldown2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 260 0 1 {name=l_mpulldown2_b sig_type=std_logic lab=VSS}
T {switch only} 20 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=MPULLDOWN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l_mpulldown3_d sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 540 260 0 0 {name=l_mpulldown3_g sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 580 290 0 1 {name=l_mpulldown3_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 260 0 1 {name=l_mpulldown3_b sig_type=std_logic lab=VSS}
T {switch only} 500 320 0 0 0.2 0.2 {}
T {BIAS MIRROR} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 700 0 0 {name=MDIODE l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 670 0 1 {name=l_mdiode_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 700 0 0 {name=l_mdiode_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 730 0 1 {name=l_mdiode_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 700 0 1 {name=l_mdiode_b sig_type=std_logic lab=VDD}
T {20 uA in 2 fingers, Vdsat 0.15 V} 20 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 700 0 0 {name=MMIRROR1 l=0.3u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 670 0 1 {name=l_mmirror1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 700 0 0 {name=l_mmirror1_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 730 0 1 {name=l_mmirror1_d sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 580 700 0 1 {name=l_mmirror1_b sig_type=std_logic lab=VDD}
T {6 fingers: 60 uA to the replica} 500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 700 0 0 {name=MMIRROR2 l=0.3u w=84u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l_mmirror2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 700 0 0 {name=l_mmirror2_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 730 0 1 {name=l_mmirror2_d sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 1060 700 0 1 {name=l_mmirror2_b sig_type=std_logic lab=VDD}
T {14 fingers: 140 uA, M2 reference} 980 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 700 0 0 {name=MMIRROR3 l=0.3u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 670 0 1 {name=l_mmirror3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 700 0 0 {name=l_mmirror3_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1540 730 0 1 {name=l_mmirror3_d sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 1540 700 0 1 {name=l_mmirror3_b sig_type=std_logic lab=VDD}
T {10 fingers: 100 uA, M3 reference} 1460 760 0 0 0.2 0.2 {}
T {REPLICA AND REFERENCES} 0 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1140 0 0 {name=MREPLICA l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1110 0 1 {name=l_mreplica_d sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 60 1140 0 0 {name=l_mreplica_g sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 100 1170 0 1 {name=l_mreplica_s sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 100 1140 0 1 {name=l_mreplica_b sig_type=std_logic lab=VSS}
T {M1 over 16: I1 = 16 x 60 uA} 20 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1140 0 0 {name=RREPLICA w=1u l=13.35u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1110 0 0 {name=l_rreplica_p sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 560 1170 0 0 {name=l_rreplica_m sig_type=std_logic lab=VSS}
T {R_ret times 16} 500 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1140 0 0 {name=MREFERENCE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l_mreference2_d sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 1020 1140 0 0 {name=l_mreference2_g sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 1060 1170 0 1 {name=l_mreference2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1140 0 1 {name=l_mreference2_b sig_type=std_logic lab=VSS}
T {one finger of M2: ratio 46} 980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1140 0 0 {name=MREFERENCE3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1110 0 1 {name=l_mreference3_d sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 1500 1140 0 0 {name=l_mreference3_g sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 1540 1170 0 1 {name=l_mreference3_s sig_type=std_logic lab=DEGEN_REFERENCE}
C {lab_pin.sym} 1540 1140 0 1 {name=l_mreference3_b sig_type=std_logic lab=VSS}
T {two fingers of M3: ratio 16} 1460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 1400 0 0 {name=RREFERENCE3 w=1u l=0.66u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1370 0 0 {name=l_rreference3_p sig_type=std_logic lab=DEGEN_REFERENCE}
C {lab_pin.sym} 80 1430 0 0 {name=l_rreference3_m sig_type=std_logic lab=VSS}
T {degeneration times 16} 20 1460 0 0 0.2 0.2 {}
T {GATE FEEDS} 0 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 80 1840 0 0 {name=RGATE1 w=0.5u l=9.46u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1810 0 0 {name=l_rgate1_p sig_type=std_logic lab=BIAS_M1}
C {lab_pin.sym} 80 1870 0 0 {name=l_rgate1_m sig_type=std_logic lab=GATE_M1}
T {5k: RC 20 ns with CGATE1} 20 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1840 0 0 {name=CGATE1 w=52u l=52u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 1810 0 0 {name=l_cgate1_c0 sig_type=std_logic lab=GATE_M1}
C {lab_pin.sym} 560 1870 0 0 {name=l_cgate1_c1 sig_type=std_logic lab=VSS}
T {4 pF: M1 gate AC ground} 500 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1840 0 0 {name=RGATE2 w=0.5u l=7.51u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1810 0 0 {name=l_rgate2_p sig_type=std_logic lab=BIAS_M2}
C {lab_pin.sym} 1040 1870 0 0 {name=l_rgate2_m sig_type=std_logic lab=GATE_M2}
T {4k: RC 32 ns with CGATE2} 980 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 1840 0 0 {name=CGATE2 w=73u l=73u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1810 0 0 {name=l_cgate2_c0 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 1870 0 0 {name=l_cgate2_c1 sig_type=std_logic lab=GATE_M2}
T {8 pF: 20x M2 input, 6% loss} 1460 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 2100 0 0 {name=RGATE3 w=0.5u l=30.87u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 80 2070 0 0 {name=l_rgate3_p sig_type=std_logic lab=BIAS_M3}
C {lab_pin.sym} 80 2130 0 0 {name=l_rgate3_m sig_type=std_logic lab=GATE_M3}
T {16k: RC 33 ns with CGATE3} 20 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2100 0 0 {name=CGATE3 w=37u l=37u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 2070 0 0 {name=l_cgate3_c0 sig_type=std_logic lab=Y}
C {lab_pin.sym} 560 2130 0 0 {name=l_cgate3_c1 sig_type=std_logic lab=GATE_M3}
T {2 pF: 20x M3 gate, 5% loss} 500 2160 0 0 0.2 0.2 {}
T {SIGNAL PATH} 0 2380 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 80 2540 0 0 {name=CINPUT w=100u l=100u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 80 2510 0 0 {name=l_cinput_c0 sig_type=std_logic lab=IN}
C {lab_pin.sym} 80 2570 0 0 {name=l_cinput_c1 sig_type=std_logic lab=X}
T {15 pF: -4 ohm in the match} 20 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2540 0 0 {name=RRETURN w=4u l=3.12u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 560 2510 0 0 {name=l_rreturn_p sig_type=std_logic lab=X}
C {lab_pin.sym} 560 2570 0 0 {name=l_rreturn_m sig_type=std_logic lab=VSS}
T {R_ret 220: V_X 0.22 V} 500 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2540 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2510 0 1 {name=l_m1_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 2540 0 0 {name=l_m1_g sig_type=std_logic lab=GATE_M1}
C {lab_pin.sym} 1060 2570 0 1 {name=l_m1_s sig_type=std_logic lab=X}
C {lab_pin.sym} 1060 2540 0 1 {name=l_m1_b sig_type=std_logic lab=VSS}
T {gm+gmb 15.6 mS at 1 mA: match} 980 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 2540 0 0 {name=R1 w=4u l=4.35u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2510 0 0 {name=l_r1_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2570 0 0 {name=l_r1_m sig_type=std_logic lab=Y}
T {300: I1 R1 0.30 V, CG gain 3} 1460 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2800 0 0 {name=M2 l=0.13u w=184u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 2770 0 1 {name=l_m2_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 2800 0 0 {name=l_m2_g sig_type=std_logic lab=GATE_M2}
C {lab_pin.sym} 100 2830 0 1 {name=l_m2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2800 0 1 {name=l_m2_b sig_type=std_logic lab=VSS}
T {gm 58 mS at 6.9 mA: NF} 20 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2800 0 0 {name=M3 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2770 0 1 {name=l_m3_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 2800 0 0 {name=l_m3_g sig_type=std_logic lab=GATE_M3}
C {lab_pin.sym} 580 2830 0 1 {name=l_m3_s sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 580 2800 0 1 {name=l_m3_b sig_type=std_logic lab=VSS}
T {1.7 mA: gm3 R1 = gm2 Rp cancels M1} 500 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2800 0 0 {name=RDEGEN w=20u l=0.88u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2770 0 0 {name=l_rdegen_p sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1040 2830 0 0 {name=l_rdegen_m sig_type=std_logic lab=VSS}
T {15: gm3 Rdegen 0.24 for IIP3} 980 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 2800 0 0 {name=RLOAD w=20u l=3.89u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 0 {name=l_rload_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2830 0 0 {name=l_rload_m sig_type=std_logic lab=OUT}
T {54: 1.8x drop + Vdsat fits 1.08 V} 1460 2860 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 3080 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 80 3240 0 0 {name=CWIREX C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 80 3210 0 0 {name=l_cwirex_c0 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 3270 0 0 {name=l_cwirex_c1 sig_type=std_logic lab=VSS}
T {input cap to M1 and CGATE2, about 120 um} 20 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 3240 0 0 {name=CWIREY C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 560 3210 0 0 {name=l_cwirey_c0 sig_type=std_logic lab=Y}
C {lab_pin.sym} 560 3270 0 0 {name=l_cwirey_c1 sig_type=std_logic lab=VSS}
T {M1 drain to R1 and CGATE3} 500 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3240 0 0 {name=CWIREOUT C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 3210 0 0 {name=l_cwireout_c0 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 3270 0 0 {name=l_cwireout_c1 sig_type=std_logic lab=VSS}
T {M2 and M3 drains to the cell edge} 980 3300 0 0 0.2 0.2 {}
