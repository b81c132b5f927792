v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND SLEEP} -1100 -600 0 0 0.3 0.3 {}
T {BLEEDER BIAS} -300 -600 0 0 0.3 0.3 {}
T {TRANSCONDUCTOR} 0 -600 0 0 0.3 0.3 {}
T {SWITCHES AND LOADS} 420 -600 0 0 0.3 0.3 {}
T {L 1 um, as the feed} -870 -356 0 0 0.2 0.2 {}
T {sleep pull-up
minimum} -710 -356 0 0 0.2 0.2 {}
T {inverter, minimum} -870 -56 0 0 0.2 0.2 {}
T {inverter, minimum} -870 104 0 0 0.2 0.2 {}
T {1.25x, 25 uA
into the replica} -510 -356 0 0 0.2 0.2 {}
T {one finger of the
transconductor} -490 -56 0 0 0.2 0.2 {}
T {80x the
degeneration} -600 50 0 0 0.2 0.2 {}
T {sleep pull-down
minimum} -350 224 0 0 0.2 0.2 {}
T {one transconductor
finger, 25 uA} -170 -56 0 0 0.2 0.2 {}
T {80x the
degeneration} -280 50 0 0 0.2 0.2 {}
T {1 um finger
Vov 0.26 V} -190 -464 0 0 0.2 0.2 {}
T {holds the bleeder gate
at 2.44 GHz, 6 ns} -60 -250 0 0 0.2 0.2 {}
T {sleep pull-up
minimum} 50 -464 0 0 0.2 0.2 {}
T {10x the gate, 0.91
of the pin reaches it} -60 120 0 0 0.2 0.2 {}
T {20 ns with the
coupling cap} 160 -20 0 0 0.2 0.2 {}
T {80 fingers, 2 mA
Vdsat 0.17 V} 330 144 0 0 0.2 0.2 {}
T {50x, 1.2 mA past the
switches, Vov 0.26 V
for 8 fF} 330 -464 0 0 0.2 0.2 {}
T {gm R near 0.9
for the IIP3} 140 250 0 0 0.2 0.2 {}
T {coupling cap to the
160 um gate} 20 200 0 0 0.2 0.2 {}
T {transconductor drain
to both switch sources} 435 10 0 0 0.2 0.2 {}
T {half the width costs
0.5 dB of gain} 590 -116 0 0 0.2 0.2 {}
T {half the width costs
0.5 dB of gain} 870 -116 0 0 0.2 0.2 {}
T {gain 8 dB with
9 mS switched} 595 -420 0 0 0.2 0.2 {}
T {gain 8 dB with
9 mS switched} 780 -420 0 0 0.2 0.2 {}
T {30 MHz pole with
1 pF outside} 455 -420 0 0 0.2 0.2 {}
T {30 MHz pole with
1 pF outside} 880 -420 0 0 0.2 0.2 {}
N -1100 -500 1000 -500 {lab=VDD}
N -1100 300 420 300 {lab=VSS}
N -880 -500 -880 -430 {lab=VDD}
N -880 -400 -860 -400 {lab=VDD}
N -860 -400 -860 -430 {lab=VDD}
N -860 -430 -880 -430 {lab=VDD}
N -880 -370 -880 -300 {lab=IBIAS}
N -920 -400 -940 -400 {lab=IBIAS}
N -940 -400 -940 -300 {lab=IBIAS}
N -1100 -300 -940 -300 {lab=IBIAS}
N -940 -300 -880 -300 {lab=IBIAS}
N -880 -300 -720 -300 {lab=IBIAS}
N -720 -500 -720 -430 {lab=VDD}
N -720 -400 -700 -400 {lab=VDD}
N -700 -400 -700 -430 {lab=VDD}
N -700 -430 -720 -430 {lab=VDD}
N -720 -370 -720 -300 {lab=IBIAS}
N -760 -400 -780 -400 {lab=EN}
N -720 -300 -580 -300 {lab=IBIAS}
N -580 -300 -580 -400 {lab=IBIAS}
N -580 -400 -560 -400 {lab=IBIAS}
N -880 -130 -880 -150 {lab=VDD}
N -880 -100 -860 -100 {lab=VDD}
N -860 -100 -860 -130 {lab=VDD}
N -860 -130 -880 -130 {lab=VDD}
N -880 -70 -880 -20 {lab=sleep}
N -880 -20 -880 30 {lab=sleep}
N -880 -20 -820 -20 {lab=sleep}
N -880 60 -860 60 {lab=VSS}
N -860 60 -860 90 {lab=VSS}
N -860 90 -880 90 {lab=VSS}
N -880 90 -880 300 {lab=VSS}
N -920 -100 -940 -100 {lab=EN}
N -940 -100 -940 -20 {lab=EN}
N -940 -20 -940 60 {lab=EN}
N -940 60 -920 60 {lab=EN}
N -1100 -20 -940 -20 {lab=EN}
N -520 -500 -520 -430 {lab=VDD}
N -520 -400 -500 -400 {lab=VDD}
N -500 -400 -500 -430 {lab=VDD}
N -500 -430 -520 -430 {lab=VDD}
N -520 -370 -520 -200 {lab=replica_gate}
N -520 -200 -520 -130 {lab=replica_gate}
N -560 -100 -600 -100 {lab=replica_gate}
N -600 -100 -600 -200 {lab=replica_gate}
N -600 -200 -520 -200 {lab=replica_gate}
N -520 -100 -500 -100 {lab=VSS}
N -500 -100 -500 300 {lab=VSS}
N -520 -70 -520 -30 {lab=replica_source}
N -520 30 -520 300 {lab=VSS}
N -520 -200 -360 -200 {lab=replica_gate}
N -360 -200 -360 150 {lab=replica_gate}
N -400 180 -420 180 {lab=sleep}
N -360 180 -340 180 {lab=VSS}
N -340 180 -340 210 {lab=VSS}
N -340 210 -360 210 {lab=VSS}
N -360 210 -360 300 {lab=VSS}
N -360 -200 -260 -200 {lab=replica_gate}
N -260 -200 -260 -100 {lab=replica_gate}
N -260 -100 -240 -100 {lab=replica_gate}
N -200 -100 -180 -100 {lab=VSS}
N -180 -100 -180 300 {lab=VSS}
N -200 -70 -200 -30 {lab=bleed_copy_source}
N -200 30 -200 300 {lab=VSS}
N -200 -500 -200 -430 {lab=VDD}
N -200 -400 -180 -400 {lab=VDD}
N -180 -400 -180 -430 {lab=VDD}
N -180 -430 -200 -430 {lab=VDD}
N -240 -400 -260 -400 {lab=bleed_gate}
N -260 -400 -260 -330 {lab=bleed_gate}
N -260 -330 -200 -330 {lab=bleed_gate}
N -200 -370 -200 -330 {lab=bleed_gate}
N -200 -330 -200 -280 {lab=bleed_gate}
N -200 -280 -200 -130 {lab=bleed_gate}
N -200 -280 -80 -280 {lab=bleed_gate}
N -80 -280 40 -280 {lab=bleed_gate}
N -80 -500 -80 -360 {lab=VDD}
N -80 -300 -80 -280 {lab=bleed_gate}
N 40 -500 40 -430 {lab=VDD}
N 40 -400 60 -400 {lab=VDD}
N 60 -400 60 -430 {lab=VDD}
N 60 -430 40 -430 {lab=VDD}
N 0 -400 -20 -400 {lab=EN}
N 40 -370 40 -280 {lab=bleed_gate}
N 40 -280 160 -280 {lab=bleed_gate}
N 160 -280 160 -400 {lab=bleed_gate}
N 160 -400 280 -400 {lab=bleed_gate}
N 320 -500 320 -430 {lab=VDD}
N 320 -400 340 -400 {lab=VDD}
N 340 -400 340 -430 {lab=VDD}
N 340 -430 320 -430 {lab=VDD}
N 320 -370 320 -100 {lab=common}
N 320 -100 320 70 {lab=common}
N 320 130 320 170 {lab=degeneration}
N 320 230 320 300 {lab=VSS}
N 320 100 340 100 {lab=VSS}
N 340 100 340 300 {lab=VSS}
N -20 10 40 10 {lab=RF}
N 40 10 40 40 {lab=RF}
N 40 100 140 100 {lab=rf_gate}
N 140 100 280 100 {lab=rf_gate}
N 140 70 140 100 {lab=rf_gate}
N 140 10 140 -30 {lab=replica_gate}
N 140 100 140 130 {lab=rf_gate}
N 140 190 140 300 {lab=VSS}
N 320 -100 420 -100 {lab=common}
N 420 -100 580 -100 {lab=common}
N 580 -100 860 -100 {lab=common}
N 420 -100 420 -70 {lab=common}
N 420 -10 420 300 {lab=VSS}
N 440 -500 440 -350 {lab=VDD}
N 580 -500 580 -350 {lab=VDD}
N 440 -290 440 -250 {lab=IFP}
N 440 -250 580 -250 {lab=IFP}
N 580 -290 580 -250 {lab=IFP}
N 580 -250 580 -190 {lab=IFP}
N 580 -250 660 -250 {lab=IFP}
N 460 -160 540 -160 {lab=LOP}
N 580 -130 580 -100 {lab=common}
N 580 -160 640 -160 {lab=VSS}
N 860 -500 860 -350 {lab=VDD}
N 1000 -500 1000 -350 {lab=VDD}
N 860 -290 860 -250 {lab=IFN}
N 860 -250 1000 -250 {lab=IFN}
N 1000 -290 1000 -250 {lab=IFN}
N 860 -250 860 -190 {lab=IFN}
N 1000 -250 1080 -250 {lab=IFN}
N 780 -160 820 -160 {lab=LON}
N 860 -130 860 -100 {lab=common}
N 860 -160 960 -160 {lab=VSS}
C {ipin.sym} -20 10 0 0 {name=p1 lab=RF}
C {ipin.sym} 460 -160 0 0 {name=p2 lab=LOP}
C {ipin.sym} 780 -160 0 0 {name=p3 lab=LON}
C {opin.sym} 660 -250 0 0 {name=p4 lab=IFP}
C {opin.sym} 1080 -250 0 0 {name=p5 lab=IFN}
C {ipin.sym} -1100 -20 0 0 {name=p6 lab=EN}
C {iopin.sym} -1100 -300 0 1 {name=p7 lab=IBIAS}
C {iopin.sym} -1100 -500 0 1 {name=p8 lab=VDD}
C {iopin.sym} -1100 300 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -400 0 0 {name=MREF l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -400 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -100 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 60 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -400 0 0 {name=MFEED l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -100 0 0 {name=MREPLICA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -520 0 0 1 {name=RREPLICA w=1.00u l=11.49u model=rppd body=VSS b=0 m=1 value=3.04k spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 180 0 0 {name=MREPLICAOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -100 0 0 {name=MBLEEDCOPY l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 0 0 1 {name=RBLEEDCOPY w=1.00u l=11.49u model=rppd body=VSS b=0 m=1 value=3.04k spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -400 0 0 {name=MBLEEDREF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -80 -330 0 0 {name=CBLEED w=25.82u l=25.82u model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -400 0 0 {name=MBLEEDOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 40 70 0 0 {name=CRF w=36.51u l=36.51u model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 140 40 0 0 {name=RGATE w=0.50u l=19.19u model=rppd body=VSS b=0 m=1 value=10.0k spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MRF l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MBLEED l=0.13u w=50u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 200 0 1 {name=RDEGEN w=10.00u l=1.19u model=rppd body=VSS b=0 m=1 value=37.9 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -160 0 0 {name=MLOP l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -160 0 0 {name=MLON l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 -320 0 0 {name=RLOADP w=2.00u l=3.43u model=rppd body=VSS b=0 m=1 value=480 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 860 -320 0 1 {name=RLOADN w=2.00u l=3.43u model=rppd body=VSS b=0 m=1 value=480 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -320 0 0 {name=CLOADP w=77.46u l=77.46u model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -320 0 1 {name=CLOADN w=77.46u l=77.46u model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 -40 0 0 {name=CWIRECOMMON C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 140 160 0 0 {name=CWIREGATE C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -780 -400 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} -880 -150 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -20 0 1 {name=l3 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -420 180 0 0 {name=l4 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -20 -400 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 -30 0 0 {name=l6 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 640 -160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -420 -200 0 0 {name=l9 sig_type=std_logic lab=replica_gate}
C {lab_wire.sym} -520 -50 0 0 {name=l10 sig_type=std_logic lab=replica_source}
C {lab_wire.sym} -200 -50 0 0 {name=l11 sig_type=std_logic lab=bleed_copy_source}
C {lab_wire.sym} -120 -280 0 0 {name=l12 sig_type=std_logic lab=bleed_gate}
C {lab_wire.sym} 320 150 0 0 {name=l13 sig_type=std_logic lab=degeneration}
C {lab_wire.sym} 100 100 0 0 {name=l14 sig_type=std_logic lab=rf_gate}
C {lab_wire.sym} 400 -100 0 0 {name=l15 sig_type=std_logic lab=common}
