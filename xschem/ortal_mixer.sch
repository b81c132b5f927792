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
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MREF l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l_mref_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l_mref_g sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 30 0 1 {name=l_mref_d sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 0 0 1 {name=l_mref_b sig_type=std_logic lab=VDD}
T {L 1 um, as the feed} 20 60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 80 260 0 0 {name=MFEED l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 80 520 0 0 {name=MBLEEDCOPY l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 490 0 1 {name=l_mbleedcopy_d sig_type=std_logic lab=bleed_gate}
C {lab_pin.sym} 60 520 0 0 {name=l_mbleedcopy_g sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 100 550 0 1 {name=l_mbleedcopy_s sig_type=std_logic lab=bleed_copy_source}
C {lab_pin.sym} 100 520 0 1 {name=l_mbleedcopy_b sig_type=std_logic lab=VSS}
T {one transconductor finger, 25 uA} 20 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 520 0 0 {name=RBLEEDCOPY w=1.00u l=11.49u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 560 490 0 0 {name=l_rbleedcopy_p sig_type=std_logic lab=bleed_copy_source}
C {lab_pin.sym} 560 550 0 0 {name=l_rbleedcopy_m sig_type=std_logic lab=VSS}
T {80x the degeneration} 500 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MBLEEDREF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l_mbleedref_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 520 0 0 {name=l_mbleedref_g sig_type=std_logic lab=bleed_gate}
C {lab_pin.sym} 1060 550 0 1 {name=l_mbleedref_d sig_type=std_logic lab=bleed_gate}
C {lab_pin.sym} 1060 520 0 1 {name=l_mbleedref_b sig_type=std_logic lab=VDD}
T {1 um finger, Vov 0.26 V} 980 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 520 0 0 {name=CBLEED w=25.82u l=25.82u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l_cbleed_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 550 0 0 {name=l_cbleed_c1 sig_type=std_logic lab=bleed_gate}
T {holds the bleeder gate at 2.44 GHz, 6 ns} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 780 0 0 {name=MBLEEDOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 750 0 1 {name=l_mbleedoff_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 780 0 0 {name=l_mbleedoff_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 810 0 1 {name=l_mbleedoff_d sig_type=std_logic lab=bleed_gate}
C {lab_pin.sym} 100 780 0 1 {name=l_mbleedoff_b sig_type=std_logic lab=VDD}
T {sleep pull-up, minimum} 20 840 0 0 0.2 0.2 {}
T {TRANSCONDUCTOR} 0 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 80 1220 0 0 {name=CRF w=36.51u l=36.51u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 80 1190 0 0 {name=l_crf_c0 sig_type=std_logic lab=RF}
C {lab_pin.sym} 80 1250 0 0 {name=l_crf_c1 sig_type=std_logic lab=rf_gate}
T {10x the gate, 0.91 of the pin reaches it} 20 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1220 0 0 {name=RGATE w=0.50u l=19.19u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1190 0 0 {name=l_rgate_p sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 560 1250 0 0 {name=l_rgate_m sig_type=std_logic lab=rf_gate}
T {20 ns with the coupling cap} 500 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1220 0 0 {name=MRF l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1190 0 1 {name=l_mrf_d sig_type=std_logic lab=common}
C {lab_pin.sym} 1020 1220 0 0 {name=l_mrf_g sig_type=std_logic lab=rf_gate}
C {lab_pin.sym} 1060 1250 0 1 {name=l_mrf_s sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 1060 1220 0 1 {name=l_mrf_b sig_type=std_logic lab=VSS}
T {80 fingers, 2 mA, Vdsat 0.17 V} 980 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1220 0 0 {name=MBLEED l=0.13u w=50u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1190 0 1 {name=l_mbleed_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 1220 0 0 {name=l_mbleed_g sig_type=std_logic lab=bleed_gate}
C {lab_pin.sym} 1540 1250 0 1 {name=l_mbleed_d sig_type=std_logic lab=common}
C {lab_pin.sym} 1540 1220 0 1 {name=l_mbleed_b sig_type=std_logic lab=VDD}
T {50x, 1.2 mA past the switches, Vov 0.26 V for 8 fF} 1460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 1480 0 0 {name=RDEGEN w=10.00u l=1.19u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1450 0 0 {name=l_rdegen_p sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 80 1510 0 0 {name=l_rdegen_m sig_type=std_logic lab=VSS}
T {gm R near 0.9 for the IIP3} 20 1540 0 0 0.2 0.2 {}
T {SWITCHES AND LOADS} 0 1760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1920 0 0 {name=MLOP l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1890 0 1 {name=l_mlop_d sig_type=std_logic lab=IFP}
C {lab_pin.sym} 60 1920 0 0 {name=l_mlop_g sig_type=std_logic lab=LOP}
C {lab_pin.sym} 100 1950 0 1 {name=l_mlop_s sig_type=std_logic lab=common}
C {lab_pin.sym} 100 1920 0 1 {name=l_mlop_b sig_type=std_logic lab=VSS}
T {half the width costs 0.5 dB of gain} 20 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1920 0 0 {name=MLON l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1890 0 1 {name=l_mlon_d sig_type=std_logic lab=IFN}
C {lab_pin.sym} 540 1920 0 0 {name=l_mlon_g sig_type=std_logic lab=LON}
C {lab_pin.sym} 580 1950 0 1 {name=l_mlon_s sig_type=std_logic lab=common}
C {lab_pin.sym} 580 1920 0 1 {name=l_mlon_b sig_type=std_logic lab=VSS}
T {half the width costs 0.5 dB of gain} 500 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1920 0 0 {name=RLOADP w=2.00u l=3.43u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1890 0 0 {name=l_rloadp_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1950 0 0 {name=l_rloadp_m sig_type=std_logic lab=IFP}
T {gain 8 dB with 9 mS switched} 980 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 1920 0 0 {name=RLOADN w=2.00u l=3.43u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l_rloadn_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1950 0 0 {name=l_rloadn_m sig_type=std_logic lab=IFN}
T {gain 8 dB with 9 mS switched} 1460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 2180 0 0 {name=CLOADP w=77.46u l=77.46u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 80 2150 0 0 {name=l_cloadp_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2210 0 0 {name=l_cloadp_c1 sig_type=std_logic lab=IFP}
T {30 MHz pole with 1 pF outside} 20 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2180 0 0 {name=CLOADN w=77.46u l=77.46u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 2150 0 0 {name=l_cloadn_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 2210 0 0 {name=l_cloadn_c1 sig_type=std_logic lab=IFN}
T {30 MHz pole with 1 pF outside} 500 2240 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 2460 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 80 2620 0 0 {name=CWIRECOMMON C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 80 2590 0 0 {name=l_cwirecommon_c0 sig_type=std_logic lab=common}
C {lab_pin.sym} 80 2650 0 0 {name=l_cwirecommon_c1 sig_type=std_logic lab=VSS}
T {transconductor drain to both switch sources} 20 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 2620 0 0 {name=CWIREGATE C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 560 2590 0 0 {name=l_cwiregate_c0 sig_type=std_logic lab=rf_gate}
C {lab_pin.sym} 560 2650 0 0 {name=l_cwiregate_c1 sig_type=std_logic lab=VSS}
T {coupling cap to the 160 um gate} 500 2680 0 0 0.2 0.2 {}
