v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SLEEP CONTROL} -1260 -660 0 0 0.3 0.3 {}
T {START-UP} -940 -660 0 0 0.3 0.3 {}
T {BETA MULTIPLIER CORE} -380 -660 0 0 0.3 0.3 {}
T {FAST CHARGE REPLICA} 800 -660 0 0 0.3 0.3 {}
T {OUTPUT SINKS} 1300 -660 0 0 0.3 0.3 {}
T {logic inverter
gate load only} -1130 -420 0 0 0.2 0.2 {}
T {logic inverter} -1130 -256 0 0 0.2 0.2 {}
T {logic inverter
drives M27} -1100 -80 0 0 0.2 0.2 {}
T {logic inverter} -1130 84 0 0 0.2 0.2 {}
T {about 1 uA pull-up
loses to M23
once the core runs} -870 -416 0 0 0.2 0.2 {}
T {sense, as M13} -870 84 0 0 0.2 0.2 {}
T {sleep pull-down} -690 84 0 0 0.2 0.2 {}
T {pulls the 0.3 pF mirror gate
down in about 10 ns} -450 -156 0 0 0.2 0.2 {}
T {leakage bleed
far weaker than M25} -570 104 0 0 0.2 0.2 {}
T {sleep pull-up
minimum leakage} -310 -416 0 0 0.2 0.2 {}
T {density of M27, so the replica
mirror sees the same drop} 230 -510 0 0 0.2 0.2 {}
T {W/L 128, Vsg 0.39 V at ss_hot
leaves M32 room at 1.08 V} -170 -286 0 0 0.2 0.2 {}
T {matches M9} 150 -316 0 0 0.2 0.2 {}
T {matches M9
feeds the cascode bias} 470 -316 0 0 0.2 0.2 {}
T {K = 4 unit devices} -170 -76 0 0 0.2 0.2 {}
T {cascode, 4 x M12, K holds over supply} -90 -196 0 0 0.2 0.2 {}
T {8.0 kohm
20 uA at tt} -165 50 0 0 0.2 0.2 {}
T {discharges 2 pF
in under 10 ns} -330 104 0 0 0.2 0.2 {}
T {cascode, as the output
cascodes, wide for least Vdsat} 170 -76 0 0 0.2 0.2 {}
T {unit device, W/L 1.25, so its Vgs
covers both Vdsat at 85 C} 170 104 0 0 0.2 0.2 {}
T {2 pF keeps the
sinks quiet, the
replica charges it} 330 -44 0 0 0.2 0.2 {}
T {W/L 1 tracks the unit
Vgs from -40 to 85 C} 470 104 0 0 0.2 0.2 {}
T {sleep pull-down} 650 104 0 0 0.2 0.2 {}
T {40 uA at the density of M8} 930 -436 0 0 0.2 0.2 {}
T {2 x M10} 930 -316 0 0 0.2 0.2 {}
T {2 x M12, so the replica
matches the core drain} 930 -76 0 0 0.2 0.2 {}
T {2 x M13} 930 104 0 0 0.2 0.2 {}
T {carries the charging
current only} 1190 -256 0 0 0.2 0.2 {}
T {gate line to the three
sinks and the replica} 1190 150 0 0 0.2 0.2 {}
T {cascode, flat to
0.4 V at the pin} 1450 -76 0 0 0.2 0.2 {}
T {copy of M13, 1:1} 1450 104 0 0 0.2 0.2 {}
T {cascode, flat to
0.4 V at the pin} 1750 -76 0 0 0.2 0.2 {}
T {copy of M13, 1:1} 1750 104 0 0 0.2 0.2 {}
T {cascode, flat to
0.4 V at the pin} 2050 -76 0 0 0.2 0.2 {}
T {copy of M13, 1:1} 2050 104 0 0 0.2 0.2 {}
T {M26 holds the gate line at VSS while the start-up is idle, so a core that M25 cannot start stays off
and shows on the start-up bench. Only at ff_hot does leakage still start the core during a slow ramp.
The replica is cascoded like M12 and M13. Uncascoded, its higher drain voltage left the sinks 11% low
at tt when FAST_CHARGE fell. At 4 x instead of 2 x, its turn-off kicked the mirror gates for 60 ns.} -1260 260 0 0 0.2 0.2 {}
N -1260 -560 920 -560 {lab=VDD}
N -1260 200 2040 200 {lab=VSS}
N -1260 -380 -1200 -380 {lab=EN}
N -1200 -460 -1200 -380 {lab=EN}
N -1200 -380 -1200 -300 {lab=EN}
N -1200 -460 -1180 -460 {lab=EN}
N -1200 -300 -1180 -300 {lab=EN}
N -1140 -560 -1140 -490 {lab=VDD}
N -1140 -460 -1120 -460 {lab=VDD}
N -1120 -460 -1120 -490 {lab=VDD}
N -1120 -490 -1140 -490 {lab=VDD}
N -1140 -430 -1140 -380 {lab=sleep}
N -1140 -380 -1140 -330 {lab=sleep}
N -1140 -380 -1080 -380 {lab=sleep}
N -1140 -300 -1120 -300 {lab=VSS}
N -1120 -300 -1120 -270 {lab=VSS}
N -1120 -270 -1140 -270 {lab=VSS}
N -1140 -270 -1140 -240 {lab=VSS}
N -1140 -150 -1140 -170 {lab=VDD}
N -1140 -120 -1120 -120 {lab=VDD}
N -1120 -120 -1120 -150 {lab=VDD}
N -1120 -150 -1140 -150 {lab=VDD}
N -1260 -40 -1200 -40 {lab=FAST_CHARGE}
N -1200 -120 -1200 -40 {lab=FAST_CHARGE}
N -1200 -40 -1200 40 {lab=FAST_CHARGE}
N -1200 -120 -1180 -120 {lab=FAST_CHARGE}
N -1200 40 -1180 40 {lab=FAST_CHARGE}
N -1140 -90 -1140 -40 {lab=replica_off}
N -1140 -40 -1140 10 {lab=replica_off}
N -1140 -40 -1080 -40 {lab=replica_off}
N -1140 40 -1120 40 {lab=VSS}
N -1120 40 -1120 70 {lab=VSS}
N -1120 70 -1140 70 {lab=VSS}
N -1140 70 -1140 200 {lab=VSS}
N -880 -560 -880 -490 {lab=VDD}
N -880 -460 -860 -460 {lab=VDD}
N -860 -460 -860 -490 {lab=VDD}
N -860 -490 -880 -490 {lab=VDD}
N -920 -460 -940 -460 {lab=sleep}
N -880 -430 -880 -200 {lab=start_sense}
N -880 -200 -880 10 {lab=start_sense}
N -880 -200 -700 -200 {lab=start_sense}
N -700 -200 -700 10 {lab=start_sense}
N -700 -200 -620 -200 {lab=start_sense}
N -620 -200 -500 -200 {lab=start_sense}
N -620 -200 -620 40 {lab=start_sense}
N -920 40 -940 40 {lab=nmos_gate}
N -880 40 -860 40 {lab=VSS}
N -860 40 -860 70 {lab=VSS}
N -860 70 -880 70 {lab=VSS}
N -880 70 -880 200 {lab=VSS}
N -740 40 -760 40 {lab=sleep}
N -700 40 -680 40 {lab=VSS}
N -680 40 -680 70 {lab=VSS}
N -680 70 -700 70 {lab=VSS}
N -700 70 -700 200 {lab=VSS}
N -580 10 -580 -40 {lab=nmos_gate}
N -580 40 -560 40 {lab=VSS}
N -560 40 -560 70 {lab=VSS}
N -560 70 -580 70 {lab=VSS}
N -580 70 -580 200 {lab=VSS}
N -460 -230 -460 -300 {lab=pmos_gate}
N -460 -300 -240 -300 {lab=pmos_gate}
N -460 -200 -440 -200 {lab=VSS}
N -440 -200 -440 -170 {lab=VSS}
N -440 -170 -460 -170 {lab=VSS}
N -460 -170 -460 200 {lab=VSS}
N -320 -560 -320 -490 {lab=VDD}
N -320 -460 -300 -460 {lab=VDD}
N -300 -460 -300 -490 {lab=VDD}
N -300 -490 -320 -490 {lab=VDD}
N -360 -460 -380 -460 {lab=EN}
N -320 -430 -320 -300 {lab=pmos_gate}
N 140 -560 140 -510 {lab=VDD}
N 140 -480 160 -480 {lab=VDD}
N 160 -480 160 -510 {lab=VDD}
N 160 -510 140 -510 {lab=VDD}
N 100 -480 80 -480 {lab=sleep}
N 140 -450 140 -420 {lab=core_supply}
N 140 -420 140 -390 {lab=core_supply}
N -180 -420 460 -420 {lab=core_supply}
N -180 -390 -180 -420 {lab=core_supply}
N 460 -390 460 -420 {lab=core_supply}
N -180 -360 -60 -360 {lab=VDD}
N -180 -330 -180 -300 {lab=pmos_gate}
N -180 -300 -240 -300 {lab=pmos_gate}
N -240 -300 -240 -360 {lab=pmos_gate}
N -240 -360 -220 -360 {lab=pmos_gate}
N -180 -300 80 -300 {lab=pmos_gate}
N 80 -300 80 -360 {lab=pmos_gate}
N 80 -360 100 -360 {lab=pmos_gate}
N -180 -300 -180 -240 {lab=pmos_gate}
N -180 -180 -180 -150 {lab=m14_drain}
N -240 -210 -220 -210 {lab=cascode_gate}
N -180 -210 -100 -210 {lab=VSS}
N -340 -120 -220 -120 {lab=nmos_gate}
N -340 30 -340 -120 {lab=nmos_gate}
N -180 -120 -100 -120 {lab=VSS}
N -180 -90 -180 -30 {lab=resistor_top}
N -180 30 -180 200 {lab=VSS}
N -380 60 -400 60 {lab=sleep}
N -340 60 -320 60 {lab=VSS}
N -320 60 -320 90 {lab=VSS}
N -320 90 -340 90 {lab=VSS}
N -340 90 -340 200 {lab=VSS}
N 140 -360 220 -360 {lab=VDD}
N 140 -330 140 -240 {lab=nmos_gate}
N 140 -240 140 -150 {lab=nmos_gate}
N 140 -240 320 -240 {lab=nmos_gate}
N 320 -240 320 120 {lab=nmos_gate}
N 320 180 320 200 {lab=VSS}
N 100 -120 80 -120 {lab=cascode_gate}
N 140 -120 160 -120 {lab=VSS}
N 160 -120 160 200 {lab=VSS}
N 140 -90 140 30 {lab=reference_drain}
N 100 60 80 60 {lab=nmos_gate}
N 140 60 160 60 {lab=VSS}
N 140 90 140 200 {lab=VSS}
N 420 -360 400 -360 {lab=pmos_gate}
N 460 -360 540 -360 {lab=VDD}
N 460 -330 460 -200 {lab=cascode_gate}
N 460 -200 460 0 {lab=cascode_gate}
N 460 0 460 30 {lab=cascode_gate}
N 420 60 400 60 {lab=cascode_gate}
N 400 60 400 0 {lab=cascode_gate}
N 400 0 460 0 {lab=cascode_gate}
N 460 60 480 60 {lab=VSS}
N 480 60 480 90 {lab=VSS}
N 480 90 460 90 {lab=VSS}
N 460 90 460 200 {lab=VSS}
N 460 -200 640 -200 {lab=cascode_gate}
N 640 -200 640 30 {lab=cascode_gate}
N 600 60 580 60 {lab=sleep}
N 640 60 660 60 {lab=VSS}
N 660 60 660 90 {lab=VSS}
N 660 90 640 90 {lab=VSS}
N 640 90 640 200 {lab=VSS}
N 900 -560 900 -510 {lab=VDD}
N 900 -480 920 -480 {lab=VDD}
N 920 -560 920 -480 {lab=VDD}
N 920 -480 920 -360 {lab=VDD}
N 860 -480 840 -480 {lab=replica_off}
N 900 -450 900 -390 {lab=replica_supply}
N 860 -360 840 -360 {lab=pmos_gate}
N 900 -360 920 -360 {lab=VDD}
N 900 -330 900 -240 {lab=replica_drain}
N 900 -240 900 -150 {lab=replica_drain}
N 900 -240 1160 -240 {lab=replica_drain}
N 1160 -240 1160 -230 {lab=replica_drain}
N 860 -120 840 -120 {lab=cascode_gate}
N 900 -120 920 -120 {lab=VSS}
N 920 -120 920 200 {lab=VSS}
N 900 -90 900 30 {lab=replica_middle}
N 860 60 840 60 {lab=nmos_gate}
N 900 60 920 60 {lab=VSS}
N 900 90 900 200 {lab=VSS}
N 1120 -200 1100 -200 {lab=FAST_CHARGE}
N 1160 -200 1180 -200 {lab=VSS}
N 1180 -200 1180 200 {lab=VSS}
N 1160 -170 1160 -140 {lab=nmos_gate}
N 1420 -150 1420 -300 {lab=IOUT_LNA}
N 1420 -300 2160 -300 {lab=IOUT_LNA}
N 1380 -120 1360 -120 {lab=cascode_gate}
N 1420 -120 1440 -120 {lab=VSS}
N 1440 -120 1440 200 {lab=VSS}
N 1420 -90 1420 30 {lab=lna_middle}
N 1380 60 1320 60 {lab=nmos_gate}
N 1320 60 1320 100 {lab=nmos_gate}
N 1320 160 1320 200 {lab=VSS}
N 1420 60 1440 60 {lab=VSS}
N 1420 90 1420 200 {lab=VSS}
N 1720 -150 1720 -260 {lab=IOUT_MIX}
N 1720 -260 2160 -260 {lab=IOUT_MIX}
N 1680 -120 1660 -120 {lab=cascode_gate}
N 1720 -120 1740 -120 {lab=VSS}
N 1740 -120 1740 200 {lab=VSS}
N 1720 -90 1720 30 {lab=mixer_middle}
N 1680 60 1660 60 {lab=nmos_gate}
N 1720 60 1740 60 {lab=VSS}
N 1720 90 1720 200 {lab=VSS}
N 2020 -150 2020 -220 {lab=IOUT_LO}
N 2020 -220 2160 -220 {lab=IOUT_LO}
N 1980 -120 1960 -120 {lab=cascode_gate}
N 2020 -120 2040 -120 {lab=VSS}
N 2040 -120 2040 200 {lab=VSS}
N 2020 -90 2020 30 {lab=lo_middle}
N 1980 60 1960 60 {lab=nmos_gate}
N 2020 60 2040 60 {lab=VSS}
N 2020 90 2020 200 {lab=VSS}
C {ipin.sym} -1260 -380 0 0 {name=p1 lab=EN}
C {ipin.sym} -1260 -40 0 0 {name=p2 lab=FAST_CHARGE}
C {iopin.sym} 2160 -300 0 0 {name=p3 lab=IOUT_LNA}
C {iopin.sym} 2160 -260 0 0 {name=p4 lab=IOUT_MIX}
C {iopin.sym} 2160 -220 0 0 {name=p5 lab=IOUT_LO}
C {iopin.sym} -1260 -560 0 1 {name=p6 lab=VDD}
C {iopin.sym} -1260 200 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 -460 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 -300 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 -120 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 40 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -460 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 60 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -480 0 0 {name=M8 w=15u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -360 0 0 {name=M9 w=128u l=1u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -360 0 0 {name=M10 w=128u l=1u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -360 0 0 {name=M11 w=128u l=1u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -120 0 0 {name=M12 w=48u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=M13 w=2.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=M14 w=10u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -180 0 0 0 {name=R1 w=1u l=30.7u model=rppd body=VSS b=0 m=1 value=8.0k spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=M15 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 150 0 0 {name=C1 w=36.5u l=36.5u model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=M16 w=48u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M17 w=2.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -120 0 0 {name=M18 w=48u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=M19 w=2.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=M20 w=48u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=M21 w=2.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -460 0 0 {name=M22 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 40 0 0 {name=M23 w=2.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 40 0 0 {name=M24 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -200 0 0 {name=M25 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 40 0 0 {name=M26 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -480 0 0 {name=M27 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -360 0 0 {name=M28 w=256u l=1u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -120 0 0 {name=M29 w=96u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=M30 w=5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -200 0 0 {name=M31 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 130 0 0 {name=CWIREGATE C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -1080 -380 0 1 {name=l1 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -1140 -240 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1140 -170 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1080 -40 0 1 {name=l4 sig_type=std_logic lab=replica_off}
C {lab_pin.sym} -940 -460 0 0 {name=l5 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -940 40 0 0 {name=l6 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} -760 40 0 0 {name=l7 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -580 -40 0 1 {name=l8 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} -380 -460 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 -480 0 0 {name=l10 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -60 -360 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 -120 0 0 {name=l12 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} -100 -120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 60 0 0 {name=l14 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 220 -360 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -120 0 0 {name=l16 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 80 60 0 0 {name=l17 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 400 -360 0 0 {name=l18 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 540 -360 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 60 0 0 {name=l20 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 840 -480 0 0 {name=l21 sig_type=std_logic lab=replica_off}
C {lab_pin.sym} 840 -360 0 0 {name=l22 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 840 -120 0 0 {name=l23 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 840 60 0 0 {name=l24 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1100 -200 0 0 {name=l25 sig_type=std_logic lab=FAST_CHARGE}
C {lab_pin.sym} 1160 -140 0 0 {name=l26 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1360 -120 0 0 {name=l27 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1320 60 0 0 {name=l28 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1660 -120 0 0 {name=l29 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1660 60 0 0 {name=l30 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1960 -120 0 0 {name=l31 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1960 60 0 0 {name=l32 sig_type=std_logic lab=nmos_gate}
C {lab_wire.sym} -780 -200 0 0 {name=l33 sig_type=std_logic lab=start_sense}
C {lab_wire.sym} -360 -300 0 0 {name=l34 sig_type=std_logic lab=pmos_gate}
C {lab_wire.sym} 40 -420 0 0 {name=l35 sig_type=std_logic lab=core_supply}
C {lab_wire.sym} 220 -240 0 0 {name=l36 sig_type=std_logic lab=nmos_gate}
C {lab_wire.sym} 580 -200 0 0 {name=l37 sig_type=std_logic lab=cascode_gate}
C {lab_wire.sym} -180 -50 0 0 {name=l38 sig_type=std_logic lab=resistor_top}
C {lab_wire.sym} 140 -10 0 0 {name=l39 sig_type=std_logic lab=reference_drain}
C {lab_wire.sym} 900 -410 0 0 {name=l40 sig_type=std_logic lab=replica_supply}
C {lab_wire.sym} 1060 -240 0 0 {name=l41 sig_type=std_logic lab=replica_drain}
C {lab_wire.sym} 900 -10 0 0 {name=l42 sig_type=std_logic lab=replica_middle}
C {lab_wire.sym} 1420 -10 0 0 {name=l43 sig_type=std_logic lab=lna_middle}
C {lab_wire.sym} 1720 -10 0 0 {name=l44 sig_type=std_logic lab=mixer_middle}
C {lab_wire.sym} 2020 -10 0 0 {name=l45 sig_type=std_logic lab=lo_middle}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -210 0 0 {name=M32 w=192u l=1u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -210 0 0 {name=l46 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} -100 -210 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -180 -165 0 0 {name=l48 sig_type=std_logic lab=m14_drain}
