v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SLEEP CONTROL} -1500 -600 0 0 0.4 0.4 {}
T {BIAS MIRROR AND REFERENCES} -1080 -600 0 0 0.4 0.4 {}
T {SIGNAL PATH} 40 -600 0 0 0.4 0.4 {}
C {iopin.sym} -1540 -480 0 1 {name=p5 lab=VDD}
C {iopin.sym} -1540 480 0 1 {name=p6 lab=VSS}
C {iopin.sym} -1540 -220 0 1 {name=p4 lab=IBIAS}
C {ipin.sym} -1540 100 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 240 0 0 {name=p1 lab=IN}
C {opin.sym} 1420 -200 0 0 {name=p2 lab=OUT}
N -1540 -480 1320 -480 {lab=VDD}
N -1540 480 1320 480 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 40 0 0 {name=MSLEEPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 160 0 0 {name=MSLEEPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1540 100 -1400 100 {lab=EN}
N -1380 40 -1400 40 {lab=EN}
N -1400 40 -1400 160 {lab=EN}
N -1400 160 -1380 160 {lab=EN}
N -1340 70 -1340 130 {lab=SLEEP}
N -1340 100 -1260 100 {lab=SLEEP}
C {lab_pin.sym} -1260 100 0 1 {name=l1 sig_type=std_logic lab=SLEEP}
N -1340 10 -1340 -480 {lab=VDD}
N -1340 40 -1340 10 {lab=VDD}
N -1340 190 -1340 480 {lab=VSS}
N -1340 160 -1340 190 {lab=VSS}
T {minimum inverter} -1500 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 -300 0 0 {name=MPULLUP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1140 -330 -1140 -480 {lab=VDD}
N -1140 -300 -1140 -330 {lab=VDD}
N -1140 -270 -1140 -220 {lab=IBIAS}
N -1180 -300 -1220 -300 {lab=EN}
C {lab_pin.sym} -1220 -300 0 0 {name=l2 sig_type=std_logic lab=EN}
T {switch only} -1260 -390 0 0 0.2 0.2 {}
N -1540 -220 -1140 -220 {lab=IBIAS}
N -1140 -220 -1020 -220 {lab=IBIAS}
N -1020 -220 -980 -220 {lab=IBIAS}
N -980 -220 -760 -220 {lab=IBIAS}
N -760 -220 -500 -220 {lab=IBIAS}
N -500 -220 -240 -220 {lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=MDIODE l=0.6u w=28u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1020 -300 -1020 -220 {lab=IBIAS}
N -980 -330 -980 -480 {lab=VDD}
N -980 -300 -980 -330 {lab=VDD}
N -980 -270 -980 -220 {lab=IBIAS}
T {20 uA in 2 fingers of 14 um,
L 0.6 um holds the
mirror over supply} -1080 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -300 0 0 {name=MMIRROR1 l=0.6u w=84u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N -760 -300 -760 -220 {lab=IBIAS}
N -720 -330 -720 -480 {lab=VDD}
N -720 -300 -720 -330 {lab=VDD}
N -720 -270 -720 -200 {lab=BIAS_M1}
N -720 -200 -720 -160 {lab=BIAS_M1}
N -720 -160 -720 -110 {lab=BIAS_M1}
N -720 -110 -720 -30 {lab=BIAS_M1}
T {6 fingers, 60 uA} -710 -390 0 0 0.2 0.2 {}
N -720 -200 -680 -200 {lab=BIAS_M1}
C {lab_pin.sym} -680 -200 0 1 {name=l3 sig_type=std_logic lab=BIAS_M1}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 0 0 0 {name=MREPLICA l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N -760 0 -760 -110 {lab=BIAS_M1}
N -760 -110 -720 -110 {lab=BIAS_M1}
N -720 0 -660 0 {lab=VSS}
C {lab_pin.sym} -660 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M1 over 16,
I1 = 16 x 60 uA} -880 50 0 0 0.2 0.2 {}
N -720 30 -720 80 {lab=REPLICA}
C {lab_wire.sym} -720 60 0 1 {name=l5 sig_type=std_logic lab=REPLICA}
C {sg13g2_pr/rppd.sym} -720 110 0 0 {name=RREPLICA w=1u l=20.03u model=rppd body=VSS b=0 m=1 spiceprefix=X}
N -720 140 -720 480 {lab=VSS}
T {16 x R_ret} -810 170 0 0 0.2 0.2 {}
N -720 -160 -600 -160 {lab=BIAS_M1}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -130 0 0 {name=MPULLDOWN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 -130 0 0 {name=l6 sig_type=std_logic lab=SLEEP}
N -600 -130 -600 -100 {lab=VSS}
N -600 -100 -600 480 {lab=VSS}
T {switch only} -590 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -300 0 0 {name=MMIRROR2 l=0.6u w=196u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
N -500 -300 -500 -220 {lab=IBIAS}
N -460 -330 -460 -480 {lab=VDD}
N -460 -300 -460 -330 {lab=VDD}
N -460 -270 -460 -200 {lab=BIAS_M2}
N -460 -200 -460 -160 {lab=BIAS_M2}
N -460 -160 -460 -110 {lab=BIAS_M2}
N -460 -110 -460 -30 {lab=BIAS_M2}
T {14 fingers, 140 uA} -450 -390 0 0 0.2 0.2 {}
N -460 -200 -420 -200 {lab=BIAS_M2}
C {lab_pin.sym} -420 -200 0 1 {name=l7 sig_type=std_logic lab=BIAS_M2}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 0 0 0 {name=MREFERENCE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -500 0 -500 -110 {lab=BIAS_M2}
N -500 -110 -460 -110 {lab=BIAS_M2}
N -460 0 -460 30 {lab=VSS}
N -460 30 -460 480 {lab=VSS}
T {one finger of M2,
ratio 46} -620 50 0 0 0.2 0.2 {}
N -460 -160 -340 -160 {lab=BIAS_M2}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -130 0 0 {name=MPULLDOWN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l8 sig_type=std_logic lab=SLEEP}
N -340 -130 -340 -100 {lab=VSS}
N -340 -100 -340 480 {lab=VSS}
T {switch only} -330 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -300 0 0 {name=MMIRROR3 l=0.6u w=140u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -240 -300 -240 -220 {lab=IBIAS}
N -200 -330 -200 -480 {lab=VDD}
N -200 -300 -200 -330 {lab=VDD}
N -200 -270 -200 -200 {lab=BIAS_M3}
N -200 -200 -200 -160 {lab=BIAS_M3}
N -200 -160 -200 -110 {lab=BIAS_M3}
N -200 -110 -200 -30 {lab=BIAS_M3}
T {10 fingers, 100 uA} -190 -390 0 0 0.2 0.2 {}
N -200 -200 -160 -200 {lab=BIAS_M3}
C {lab_pin.sym} -160 -200 0 1 {name=l9 sig_type=std_logic lab=BIAS_M3}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 0 0 0 {name=MREFERENCE3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -240 0 -240 -110 {lab=BIAS_M3}
N -240 -110 -200 -110 {lab=BIAS_M3}
N -200 0 -140 0 {lab=VSS}
C {lab_pin.sym} -140 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {two fingers of M3,
ratio 16} -360 50 0 0 0.2 0.2 {}
N -200 30 -200 80 {lab=DEGEN_REFERENCE}
C {lab_wire.sym} -200 60 0 1 {name=l11 sig_type=std_logic lab=DEGEN_REFERENCE}
C {sg13g2_pr/rppd.sym} -200 110 0 0 {name=RREFERENCE3 w=1u l=0.66u model=rppd body=VSS b=0 m=1 spiceprefix=X}
N -200 140 -200 480 {lab=VSS}
T {16 x RDEGEN} -300 170 0 0 0.2 0.2 {}
N -200 -160 -80 -160 {lab=BIAS_M3}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -130 0 0 {name=MPULLDOWN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -130 0 0 {name=l12 sig_type=std_logic lab=SLEEP}
N -80 -130 -80 -100 {lab=VSS}
N -80 -100 -80 480 {lab=VSS}
T {switch only} -70 -80 0 0 0.2 0.2 {}
N 40 240 100 240 {lab=IN}
C {sg13g2_pr/cap_cmim.sym} 130 240 3 0 {name=CINPUT[15:0] model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {15 pF in 16 units,
-4 ohm in the match} 60 300 0 0 0.2 0.2 {}
N 160 240 300 240 {lab=X}
N 300 240 460 240 {lab=X}
N 460 240 1060 240 {lab=X}
C {lab_wire.sym} 220 240 0 0 {name=l13 sig_type=std_logic lab=X}
C {sg13g2_pr/rppd.sym} 300 330 0 0 {name=RRETURN w=4u l=4.68u model=rppd body=VSS b=0 m=1 spiceprefix=X}
N 300 240 300 300 {lab=X}
N 300 360 300 480 {lab=VSS}
T {320 ohm, V_X 0.31 V,
noise share 0.08} 320 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 80 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 110 460 240 {lab=X}
N 460 80 560 80 {lab=VSS}
C {lab_pin.sym} 560 80 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {gm + gmb 15.7 mS
at 1 mA sets the match} 480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -120 0 0 {name=R1 w=4u l=4.79u model=rppd body=VSS b=0 m=1 spiceprefix=X}
N 460 -150 460 -480 {lab=VDD}
N 460 -90 460 -20 {lab=Y}
N 460 -20 460 50 {lab=Y}
T {330 ohm, I1 R1 0.32 V,
CG gain 3 at 2.44 GHz} 300 -230 0 0 0.2 0.2 {}
N 420 80 340 80 {lab=GATE_M1}
N 340 80 260 80 {lab=GATE_M1}
C {lab_wire.sym} 370 80 0 0 {name=l15 sig_type=std_logic lab=GATE_M1}
C {sg13g2_pr/cap_cmim.sym} 340 150 0 0 {name=CGATE1[3:0] model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 340 80 340 120 {lab=GATE_M1}
C {lab_pin.sym} 340 180 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {4 pF, M1 gate
AC ground} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 230 80 3 0 {name=RGATE1 w=0.5u l=9.46u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 200 80 0 0 {name=l17 sig_type=std_logic lab=BIAS_M1}
T {5 kohm, 20 ns
with CGATE1} 140 110 0 0 0.2 0.2 {}
N 460 -20 600 -20 {lab=Y}
C {lab_wire.sym} 540 -20 0 0 {name=l18 sig_type=std_logic lab=Y}
C {sg13g2_pr/cap_cmim.sym} 630 -20 3 0 {name=CGATE3[1:0] model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {2 pF, 20 x M3 gate,
5% loss} 560 30 0 0 0.2 0.2 {}
N 660 -20 740 -20 {lab=GATE_M3}
N 740 -20 900 -20 {lab=GATE_M3}
C {lab_wire.sym} 840 -20 0 0 {name=l19 sig_type=std_logic lab=GATE_M3}
C {sg13g2_pr/rppd.sym} 740 -90 0 0 {name=RGATE3 w=0.5u l=30.87u model=rppd body=VSS b=0 m=1 spiceprefix=X}
N 740 -60 740 -20 {lab=GATE_M3}
C {lab_pin.sym} 740 -120 0 0 {name=l20 sig_type=std_logic lab=BIAS_M3}
T {16 kohm, 33 ns
with CGATE3} 640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -20 0 0 {name=M3 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -20 1030 -20 {lab=VSS}
C {lab_pin.sym} 1030 -20 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {1.7 mA, gm3 R1 4.2 with RDEGEN
against gm2 Rp 2.8 at DC, balanced
near 2.44 GHz by the pole at Y} 1000 -160 0 0 0.2 0.2 {}
N 940 10 940 50 {lab=DEGEN}
C {lab_wire.sym} 940 30 0 0 {name=l22 sig_type=std_logic lab=DEGEN}
C {sg13g2_pr/rppd.sym} 940 80 0 0 {name=RDEGEN w=20u l=0.88u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 940 110 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {15 ohm, gm3 RDEGEN 0.24
for linearity} 800 140 0 0 0.2 0.2 {}
N 940 -50 940 -200 {lab=OUT}
N 940 -200 1110 -200 {lab=OUT}
N 1110 -200 1320 -200 {lab=OUT}
N 1320 -200 1420 -200 {lab=OUT}
C {sg13g2_pr/rppd.sym} 1110 -300 0 0 {name=RLOAD w=20u l=3.89u model=rppd body=VSS b=0 m=1 spiceprefix=X}
N 1110 -330 1110 -480 {lab=VDD}
N 1110 -270 1110 -200 {lab=OUT}
T {54 ohm, 0.47 V drop
at 8.6 mA} 1130 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1090 240 3 0 {name=CGATE2[7:0] model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {8 pF, 16 x M2 gate,
6% loss} 960 290 0 0 0.2 0.2 {}
N 1120 240 1160 240 {lab=GATE_M2}
N 1160 240 1220 240 {lab=GATE_M2}
C {sg13g2_pr/dpantenna.sym} 1160 300 2 0 {name=DGATE2 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
N 1160 240 1160 270 {lab=GATE_M2}
C {lab_pin.sym} 1160 330 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {0.2 um2 antenna diode for
CGATE2's Metal5 plates on
M2's gate, P+ because Magic's
resistance extraction stops
on the N+ one} 880 380 0 0 0.2 0.2 {}
N 1220 240 1280 240 {lab=GATE_M2}
C {lab_wire.sym} 1250 240 0 0 {name=l24 sig_type=std_logic lab=GATE_M2}
C {sg13g2_pr/rppd.sym} 1220 310 2 0 {name=RGATE2 w=0.5u l=7.51u model=rppd body=VSS b=0 m=1 spiceprefix=X}
N 1220 240 1220 280 {lab=GATE_M2}
C {lab_pin.sym} 1220 340 0 0 {name=l25 sig_type=std_logic lab=BIAS_M2}
T {4 kohm, 33 ns
with CGATE2} 1240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=M2 l=0.13u w=184u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 240 1320 270 {lab=VSS}
N 1320 270 1320 480 {lab=VSS}
N 1320 210 1320 -200 {lab=OUT}
T {gm 58 mS at 6.9 mA
sets the noise figure} 1350 150 0 0 0.2 0.2 {}
