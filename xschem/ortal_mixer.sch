v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/ortal_mixer.tcl: edit the script, not this schematic} -560 -260 0 0 0.3 0.3 {}
T {PORTS} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -480 -80 0 0 {name=p1 lab=RF}
C {ipin.sym} -480 -40 0 0 {name=p2 lab=LOP}
C {ipin.sym} -480 0 0 0 {name=p3 lab=LON}
C {opin.sym} -480 40 0 0 {name=p4 lab=IFP}
C {opin.sym} -480 80 0 0 {name=p5 lab=IFN}
C {ipin.sym} -480 120 0 0 {name=p6 lab=EN}
C {iopin.sym} -480 160 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -480 200 0 0 {name=p8 lab=VDD}
C {iopin.sym} -480 240 0 0 {name=p9 lab=VSS}
T {BIAS AND SLEEP} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MREF l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l_mref_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l_mref_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 30 0 1 {name=l_mref_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 0 0 1 {name=l_mref_b sig_type=std_logic lab=VDD}
T {8 fingers, low density for the bleeders} 20 60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 80 260 0 0 {name=MFEED l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l_mfeed_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 260 0 0 {name=l_mfeed_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 290 0 1 {name=l_mfeed_d sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 100 260 0 1 {name=l_mfeed_b sig_type=std_logic lab=VDD}
T {1.25x, 25 uA into the replica} 20 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=MREPLICA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l_mreplica_d sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 540 260 0 0 {name=l_mreplica_g sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 580 290 0 1 {name=l_mreplica_s sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 580 260 0 1 {name=l_mreplica_b sig_type=std_logic lab=VSS}
T {one finger of the transconductor} 500 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RREPLICA w=1.00u l=11.49u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l_rreplica_p sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 1040 290 0 0 {name=l_rreplica_m sig_type=std_logic lab=VSS}
T {80x the degeneration} 980 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 260 0 0 {name=MREPLICAOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 230 0 1 {name=l_mreplicaoff_d sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 1500 260 0 0 {name=l_mreplicaoff_g sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1540 290 0 1 {name=l_mreplicaoff_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 260 0 1 {name=l_mreplicaoff_b sig_type=std_logic lab=VSS}
T {sleep pull-down, minimum} 1460 320 0 0 0.2 0.2 {}
T {TRANSCONDUCTOR} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 80 700 0 0 {name=CRF w=36.51u l=36.51u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 80 670 0 0 {name=l_crf_c0 sig_type=std_logic lab=RF}
C {lab_pin.sym} 80 730 0 0 {name=l_crf_c1 sig_type=std_logic lab=rf_gate}
T {10x the gate, 0.93 of the pin reaches it} 20 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 700 0 0 {name=RGATE w=0.50u l=19.19u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 560 670 0 0 {name=l_rgate_p sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 560 730 0 0 {name=l_rgate_m sig_type=std_logic lab=rf_gate}
T {20 ns with the coupling cap} 500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=MRF l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l_mrf_d sig_type=std_logic lab=common}
C {lab_pin.sym} 1020 700 0 0 {name=l_mrf_g sig_type=std_logic lab=rf_gate}
C {lab_pin.sym} 1060 730 0 1 {name=l_mrf_s sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 1060 700 0 1 {name=l_mrf_b sig_type=std_logic lab=VSS}
T {80 fingers, 2 mA, Vdsat 0.17 V} 980 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 700 0 0 {name=RDEGEN w=10.00u l=1.19u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l_rdegen_p sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 1520 730 0 0 {name=l_rdegen_m sig_type=std_logic lab=VSS}
T {gm R near 0.9 for the IIP3} 1460 760 0 0 0.2 0.2 {}
T {SWITCHES AND LOADS} 0 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1140 0 0 {name=MLOP l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1110 0 1 {name=l_mlop_d sig_type=std_logic lab=IFP}
C {lab_pin.sym} 60 1140 0 0 {name=l_mlop_g sig_type=std_logic lab=LOP}
C {lab_pin.sym} 100 1170 0 1 {name=l_mlop_s sig_type=std_logic lab=common}
C {lab_pin.sym} 100 1140 0 1 {name=l_mlop_b sig_type=std_logic lab=VSS}
T {Vgs 0.6 V at the LO crossing} 20 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1140 0 0 {name=MLON l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1110 0 1 {name=l_mlon_d sig_type=std_logic lab=IFN}
C {lab_pin.sym} 540 1140 0 0 {name=l_mlon_g sig_type=std_logic lab=LON}
C {lab_pin.sym} 580 1170 0 1 {name=l_mlon_s sig_type=std_logic lab=common}
C {lab_pin.sym} 580 1140 0 1 {name=l_mlon_b sig_type=std_logic lab=VSS}
T {Vgs 0.6 V at the LO crossing} 500 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1140 0 0 {name=RLOADP w=2.00u l=3.43u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1110 0 0 {name=l_rloadp_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1170 0 0 {name=l_rloadp_m sig_type=std_logic lab=IFP}
T {gain 8 dB with 9 mS switched} 980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 1140 0 0 {name=RLOADN w=2.00u l=3.43u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 0 {name=l_rloadn_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1170 0 0 {name=l_rloadn_m sig_type=std_logic lab=IFN}
T {gain 8 dB with 9 mS switched} 1460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 1400 0 0 {name=CLOADP w=77.46u l=77.46u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 80 1370 0 0 {name=l_cloadp_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1430 0 0 {name=l_cloadp_c1 sig_type=std_logic lab=IFP}
T {30 MHz pole with 1 pF outside} 20 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1400 0 0 {name=CLOADN w=77.46u l=77.46u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 1370 0 0 {name=l_cloadn_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 1430 0 0 {name=l_cloadn_c1 sig_type=std_logic lab=IFN}
T {30 MHz pole with 1 pF outside} 500 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MBLEEDP l=0.5u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l_mbleedp_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1400 0 0 {name=l_mbleedp_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 1430 0 1 {name=l_mbleedp_d sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1060 1400 0 1 {name=l_mbleedp_b sig_type=std_logic lab=VDD}
T {25x, 0.5 mA past the load} 980 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1400 0 0 {name=MBLEEDN l=0.5u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1370 0 1 {name=l_mbleedn_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 1400 0 0 {name=l_mbleedn_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1540 1430 0 1 {name=l_mbleedn_d sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1540 1400 0 1 {name=l_mbleedn_b sig_type=std_logic lab=VDD}
T {25x, 0.5 mA past the load} 1460 1460 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 80 1840 0 0 {name=CWIRECOMMON C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 80 1810 0 0 {name=l_cwirecommon_c0 sig_type=std_logic lab=common}
C {lab_pin.sym} 80 1870 0 0 {name=l_cwirecommon_c1 sig_type=std_logic lab=VSS}
T {transconductor drain to both switch sources} 20 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1840 0 0 {name=CWIREGATE C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 560 1810 0 0 {name=l_cwiregate_c0 sig_type=std_logic lab=rf_gate}
C {lab_pin.sym} 560 1870 0 0 {name=l_cwiregate_c1 sig_type=std_logic lab=VSS}
T {coupling cap to the 160 um gate} 500 1900 0 0 0.2 0.2 {}
