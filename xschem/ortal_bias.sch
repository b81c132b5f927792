v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/ortal_bias.tcl: edit the script, not this schematic} -560 -260 0 0 0.3 0.3 {}
T {PORTS} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -480 -80 0 0 {name=p1 lab=EN}
C {ipin.sym} -480 -40 0 0 {name=p2 lab=FAST_CHARGE}
C {iopin.sym} -480 0 0 0 {name=p3 lab=IOUT_LNA}
C {iopin.sym} -480 40 0 0 {name=p4 lab=IOUT_MIX}
C {iopin.sym} -480 80 0 0 {name=p5 lab=IOUT_LO}
C {iopin.sym} -480 120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -480 160 0 0 {name=p7 lab=VSS}
T {SLEEP CONTROL} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l_m1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l_m1_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 30 0 1 {name=l_m1_d sig_type=std_logic lab=sleep}
C {lab_pin.sym} 100 0 0 1 {name=l_m1_b sig_type=std_logic lab=VDD}
T {logic inverter, drives gate capacitance only} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l_m2_d sig_type=std_logic lab=sleep}
C {lab_pin.sym} 540 0 0 0 {name=l_m2_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 30 0 1 {name=l_m2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l_m2_b sig_type=std_logic lab=VSS}
T {logic inverter} 500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_m3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l_m3_g sig_type=std_logic lab=FAST_CHARGE}
C {lab_pin.sym} 1060 30 0 1 {name=l_m3_d sig_type=std_logic lab=replica_off}
C {lab_pin.sym} 1060 0 0 1 {name=l_m3_b sig_type=std_logic lab=VDD}
T {logic inverter, drives the M27 gate} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l_m4_d sig_type=std_logic lab=replica_off}
C {lab_pin.sym} 1500 0 0 0 {name=l_m4_g sig_type=std_logic lab=FAST_CHARGE}
C {lab_pin.sym} 1540 30 0 1 {name=l_m4_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 0 0 1 {name=l_m4_b sig_type=std_logic lab=VSS}
T {logic inverter} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 260 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l_m5_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 260 0 0 {name=l_m5_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 290 0 1 {name=l_m5_d sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 100 260 0 1 {name=l_m5_b sig_type=std_logic lab=VDD}
T {sleep pull-up, minimum leakage} 20 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l_m6_d sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 540 260 0 0 {name=l_m6_g sig_type=std_logic lab=sleep}
C {lab_pin.sym} 580 290 0 1 {name=l_m6_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 260 0 1 {name=l_m6_b sig_type=std_logic lab=VSS}
T {discharges 2 pF in under 10 ns} 500 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l_m7_d sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1020 260 0 0 {name=l_m7_g sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1060 290 0 1 {name=l_m7_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l_m7_b sig_type=std_logic lab=VSS}
T {sleep pull-down} 980 320 0 0 0.2 0.2 {}
T {BETA MULTIPLIER CORE} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 700 0 0 {name=M8 w=7.5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 670 0 1 {name=l_m8_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 700 0 0 {name=l_m8_g sig_type=std_logic lab=sleep}
C {lab_pin.sym} 100 730 0 1 {name=l_m8_d sig_type=std_logic lab=core_supply}
C {lab_pin.sym} 100 700 0 1 {name=l_m8_b sig_type=std_logic lab=VDD}
T {same current density as M27, so the replica mirror sees the same drop} 20 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 700 0 0 {name=M9 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 670 0 1 {name=l_m9_s sig_type=std_logic lab=core_supply}
C {lab_pin.sym} 540 700 0 0 {name=l_m9_g sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 580 730 0 1 {name=l_m9_d sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 580 700 0 1 {name=l_m9_b sig_type=std_logic lab=VDD}
T {Vsg 0.51 V at 20 uA, room for M11 at 1.08 V} 500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 700 0 0 {name=M10 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l_m10_s sig_type=std_logic lab=core_supply}
C {lab_pin.sym} 1020 700 0 0 {name=l_m10_g sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1060 730 0 1 {name=l_m10_d sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1060 700 0 1 {name=l_m10_b sig_type=std_logic lab=VDD}
T {matches M9} 980 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 700 0 0 {name=M11 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 670 0 1 {name=l_m11_s sig_type=std_logic lab=core_supply}
C {lab_pin.sym} 1500 700 0 0 {name=l_m11_g sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1540 730 0 1 {name=l_m11_d sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1540 700 0 1 {name=l_m11_b sig_type=std_logic lab=VDD}
T {matches M9, feeds the cascode bias} 1460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 960 0 0 {name=M12 w=24u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 930 0 1 {name=l_m12_d sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 60 960 0 0 {name=l_m12_g sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 100 990 0 1 {name=l_m12_s sig_type=std_logic lab=reference_drain}
C {lab_pin.sym} 100 960 0 1 {name=l_m12_b sig_type=std_logic lab=VSS}
T {cascode, same as the output cascodes} 20 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 960 0 0 {name=M13 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 930 0 1 {name=l_m13_d sig_type=std_logic lab=reference_drain}
C {lab_pin.sym} 540 960 0 0 {name=l_m13_g sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 580 990 0 1 {name=l_m13_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 960 0 1 {name=l_m13_b sig_type=std_logic lab=VSS}
T {unit device, W/L 4: Vdsat 0.19 V at tt} 500 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=M14 w=32u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l_m14_d sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1020 960 0 0 {name=l_m14_g sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1060 990 0 1 {name=l_m14_s sig_type=std_logic lab=resistor_top}
C {lab_pin.sym} 1060 960 0 1 {name=l_m14_b sig_type=std_logic lab=VSS}
T {K = 4 unit devices} 980 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 960 0 0 {name=R1 w=1u l=19.5u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l_r1_p sig_type=std_logic lab=resistor_top}
C {lab_pin.sym} 1520 990 0 0 {name=l_r1_m sig_type=std_logic lab=VSS}
T {5.1 kohm: 20 uA at tt} 1460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1220 0 0 {name=M15 w=3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1190 0 1 {name=l_m15_d sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 60 1220 0 0 {name=l_m15_g sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 100 1250 0 1 {name=l_m15_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1220 0 1 {name=l_m15_b sig_type=std_logic lab=VSS}
T {W/L 1/32 of the cascode: unit drains near 0.28 V at tt} 20 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1220 0 0 {name=C1 w=36.5u l=36.5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 1190 0 0 {name=l_c1_c0 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 560 1250 0 0 {name=l_c1_c1 sig_type=std_logic lab=VSS}
T {2 pF keeps the sinks quiet; the replica charges it} 500 1280 0 0 0.2 0.2 {}
T {OUTPUT SINKS} 0 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1660 0 0 {name=M16 w=24u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1630 0 1 {name=l_m16_d sig_type=std_logic lab=IOUT_LNA}
C {lab_pin.sym} 60 1660 0 0 {name=l_m16_g sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 100 1690 0 1 {name=l_m16_s sig_type=std_logic lab=lna_middle}
C {lab_pin.sym} 100 1660 0 1 {name=l_m16_b sig_type=std_logic lab=VSS}
T {cascode: flat to 0.4 V at the pin} 20 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1660 0 0 {name=M17 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1630 0 1 {name=l_m17_d sig_type=std_logic lab=lna_middle}
C {lab_pin.sym} 540 1660 0 0 {name=l_m17_g sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 580 1690 0 1 {name=l_m17_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1660 0 1 {name=l_m17_b sig_type=std_logic lab=VSS}
T {copy of M13, 1:1} 500 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1660 0 0 {name=M18 w=24u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l_m18_d sig_type=std_logic lab=IOUT_MIX}
C {lab_pin.sym} 1020 1660 0 0 {name=l_m18_g sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1060 1690 0 1 {name=l_m18_s sig_type=std_logic lab=mixer_middle}
C {lab_pin.sym} 1060 1660 0 1 {name=l_m18_b sig_type=std_logic lab=VSS}
T {cascode: flat to 0.4 V at the pin} 980 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1660 0 0 {name=M19 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1630 0 1 {name=l_m19_d sig_type=std_logic lab=mixer_middle}
C {lab_pin.sym} 1500 1660 0 0 {name=l_m19_g sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1540 1690 0 1 {name=l_m19_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1660 0 1 {name=l_m19_b sig_type=std_logic lab=VSS}
T {copy of M13, 1:1} 1460 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1920 0 0 {name=M20 w=24u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1890 0 1 {name=l_m20_d sig_type=std_logic lab=IOUT_LO}
C {lab_pin.sym} 60 1920 0 0 {name=l_m20_g sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 100 1950 0 1 {name=l_m20_s sig_type=std_logic lab=lo_middle}
C {lab_pin.sym} 100 1920 0 1 {name=l_m20_b sig_type=std_logic lab=VSS}
T {cascode: flat to 0.4 V at the pin} 20 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1920 0 0 {name=M21 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1890 0 1 {name=l_m21_d sig_type=std_logic lab=lo_middle}
C {lab_pin.sym} 540 1920 0 0 {name=l_m21_g sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 580 1950 0 1 {name=l_m21_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1920 0 1 {name=l_m21_b sig_type=std_logic lab=VSS}
T {copy of M13, 1:1} 500 1980 0 0 0.2 0.2 {}
T {START-UP} 0 2200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2360 0 0 {name=M22 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2330 0 1 {name=l_m22_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 2360 0 0 {name=l_m22_g sig_type=std_logic lab=sleep}
C {lab_pin.sym} 100 2390 0 1 {name=l_m22_d sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 100 2360 0 1 {name=l_m22_b sig_type=std_logic lab=VDD}
T {about 1 uA pull-up, loses to M23 once the core runs} 20 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2360 0 0 {name=M23 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2330 0 1 {name=l_m23_d sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 540 2360 0 0 {name=l_m23_g sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 580 2390 0 1 {name=l_m23_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2360 0 1 {name=l_m23_b sig_type=std_logic lab=VSS}
T {sense, same as M13} 500 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2360 0 0 {name=M24 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2330 0 1 {name=l_m24_d sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 1020 2360 0 0 {name=l_m24_g sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1060 2390 0 1 {name=l_m24_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2360 0 1 {name=l_m24_b sig_type=std_logic lab=VSS}
T {sleep pull-down} 980 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2360 0 0 {name=M25 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2330 0 1 {name=l_m25_d sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1500 2360 0 0 {name=l_m25_g sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 1540 2390 0 1 {name=l_m25_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2360 0 1 {name=l_m25_b sig_type=std_logic lab=VSS}
T {pulls the 0.3 pF mirror gate down in about 10 ns} 1460 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2620 0 0 {name=M26 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 2590 0 1 {name=l_m26_d sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 60 2620 0 0 {name=l_m26_g sig_type=std_logic lab=start_sense}
C {lab_pin.sym} 100 2650 0 1 {name=l_m26_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2620 0 1 {name=l_m26_b sig_type=std_logic lab=VSS}
T {leakage bleed, far weaker than M25} 20 2680 0 0 0.2 0.2 {}
T {FAST CHARGE REPLICA} 0 2900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3060 0 0 {name=M27 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 3030 0 1 {name=l_m27_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 3060 0 0 {name=l_m27_g sig_type=std_logic lab=replica_off}
C {lab_pin.sym} 100 3090 0 1 {name=l_m27_d sig_type=std_logic lab=replica_supply}
C {lab_pin.sym} 100 3060 0 1 {name=l_m27_b sig_type=std_logic lab=VDD}
T {40 uA at the density of M8} 20 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3060 0 0 {name=M28 w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3030 0 1 {name=l_m28_s sig_type=std_logic lab=replica_supply}
C {lab_pin.sym} 540 3060 0 0 {name=l_m28_g sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 580 3090 0 1 {name=l_m28_d sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 580 3060 0 1 {name=l_m28_b sig_type=std_logic lab=VDD}
T {2 x M10} 500 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3060 0 0 {name=M29 w=48u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3030 0 1 {name=l_m29_d sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 1020 3060 0 0 {name=l_m29_g sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1060 3090 0 1 {name=l_m29_s sig_type=std_logic lab=replica_middle}
C {lab_pin.sym} 1060 3060 0 1 {name=l_m29_b sig_type=std_logic lab=VSS}
T {2 x M12, so the replica matches the core drain} 980 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3060 0 0 {name=M30 w=16u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3030 0 1 {name=l_m30_d sig_type=std_logic lab=replica_middle}
C {lab_pin.sym} 1500 3060 0 0 {name=l_m30_g sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1540 3090 0 1 {name=l_m30_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 3060 0 1 {name=l_m30_b sig_type=std_logic lab=VSS}
T {2 x M13} 1460 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 3320 0 0 {name=M31 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 3290 0 1 {name=l_m31_d sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 60 3320 0 0 {name=l_m31_g sig_type=std_logic lab=FAST_CHARGE}
C {lab_pin.sym} 100 3350 0 1 {name=l_m31_s sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 100 3320 0 1 {name=l_m31_b sig_type=std_logic lab=VSS}
T {carries the charging current only} 20 3380 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 3600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 80 3760 0 0 {name=CWIREGATE C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 80 3730 0 0 {name=l_cwiregate_c0 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 80 3790 0 0 {name=l_cwiregate_c1 sig_type=std_logic lab=VSS}
T {gate line to the three sinks and the replica} 20 3820 0 0 0.2 0.2 {}
T {M26 holds the gate line at VSS while the start-up is idle, so a core that M25 cannot start stays off} 0 4080 0 0 0.2 0.2 {}
T {and shows on the start-up bench. Only at ff_hot does leakage still start the core during a slow ramp.} 0 4110 0 0 0.2 0.2 {}
T {The replica is cascoded like M12 and M13. Uncascoded, its higher drain voltage left the sinks 11% low} 0 4140 0 0 0.2 0.2 {}
T {at tt when FAST_CHARGE fell. At 4 x instead of 2 x, its turn-off kicked the mirror gates for 60 ns.} 0 4170 0 0 0.2 0.2 {}
