v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND SLEEP} -1100 -600 0 0 0.3 0.3 {}
T {INPUT COUPLING} 200 -600 0 0 0.3 0.3 {}
T {PAIR AND LOADS} 560 -600 0 0 0.3 0.3 {}
T {L 1 um, as MFEED} -870 -356 0 0 0.2 0.2 {}
T {sleep pull-up
minimum} -710 -356 0 0 0.2 0.2 {}
T {inverter, minimum} -870 -56 0 0 0.2 0.2 {}
T {inverter, minimum} -870 104 0 0 0.2 0.2 {}
T {2x, 40 uA into
the tail diode} -510 -356 0 0 0.2 0.2 {}
T {two tail fingers, 72:1
as MTAIL} -490 -56 0 0 0.2 0.2 {}
T {sleep pull-down
minimum} -350 224 0 0 0.2 0.2 {}
T {opens the feed in sleep
10 mV drop, triode} -190 -416 0 0 0.2 0.2 {}
T {5.7 k, 1:3.6 with RCM, so
input_bias clears the tail
at ss 85 C and the pair
at ff 85 C on 1.08 V} -200 -320 0 0 0.2 0.2 {}
T {input pair density
at the crossing} -190 -56 0 0 0.2 0.2 {}
T {0.4 V lift at tt
room for the tail} -310 50 0 0 0.2 0.2 {}
T {sleep pull-down
minimum} -50 224 0 0 0.2 0.2 {}
T {3x the pair gate
swing 0.45 V} 240 20 0 0 0.2 0.2 {}
T {5 ns with the
coupling cap} 455 -180 0 0 0.2 0.2 {}
T {3x the pair gate
swing 0.45 V} 830 -160 0 0 0.2 0.2 {}
T {5 ns with the
coupling cap} 1035 -50 0 0 0.2 0.2 {}
T {switches 2.8 mA
within 0.4 V} 610 44 0 0 0.2 0.2 {}
T {switches 2.8 mA
within 0.4 V} 1250 44 0 0 0.2 0.2 {}
T {144 fingers, Vdsat
0.2 V at ss 85 C} 1010 184 0 0 0.2 0.2 {}
T {0.3 V swing, 20 ps
with the switches} 615 -460 0 0 0.2 0.2 {}
T {0.3 V swing, 20 ps
with the switches} 1255 -460 0 0 0.2 0.2 {}
T {route to the mixer} 675 -252 0 0 0.2 0.2 {}
T {route to the mixer} 1315 -252 0 0 0.2 0.2 {}
N -1100 -500 1240 -500 {lab=VDD}
N -1100 300 980 300 {lab=VSS}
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
N -520 -370 -520 -200 {lab=tail_gate}
N -520 -200 -520 -130 {lab=tail_gate}
N -560 -100 -600 -100 {lab=tail_gate}
N -600 -100 -600 -200 {lab=tail_gate}
N -600 -200 -520 -200 {lab=tail_gate}
N -520 -100 -500 -100 {lab=VSS}
N -500 -100 -500 -70 {lab=VSS}
N -500 -70 -520 -70 {lab=VSS}
N -520 -70 -520 300 {lab=VSS}
N -520 -200 -360 -200 {lab=tail_gate}
N -360 -200 -360 150 {lab=tail_gate}
N -400 180 -420 180 {lab=sleep}
N -360 180 -340 180 {lab=VSS}
N -340 180 -340 210 {lab=VSS}
N -340 210 -360 210 {lab=VSS}
N -360 210 -360 300 {lab=VSS}
N -220 -500 -220 -430 {lab=VDD}
N -220 -400 -200 -400 {lab=VDD}
N -200 -400 -200 -430 {lab=VDD}
N -200 -430 -220 -430 {lab=VDD}
N -260 -400 -280 -400 {lab=sleep}
N -220 -370 -220 -330 {lab=feed_top}
N -220 -270 -220 -200 {lab=input_bias}
N -220 -200 -220 -130 {lab=input_bias}
N -260 -100 -280 -100 {lab=input_bias}
N -280 -100 -280 -200 {lab=input_bias}
N -280 -200 -220 -200 {lab=input_bias}
N -220 -100 -200 -100 {lab=VSS}
N -200 -100 -200 300 {lab=VSS}
N -220 -70 -220 -30 {lab=input_source}
N -220 30 -220 300 {lab=VSS}
N -220 -200 -60 -200 {lab=input_bias}
N -60 -200 -60 150 {lab=input_bias}
N -100 180 -120 180 {lab=sleep}
N -60 180 -40 180 {lab=VSS}
N -40 180 -40 210 {lab=VSS}
N -40 210 -60 210 {lab=VSS}
N -60 210 -60 300 {lab=VSS}
N 260 -70 320 -70 {lab=INP}
N 320 -10 320 0 {lab=gate_p}
N 320 0 440 0 {lab=gate_p}
N 440 0 560 0 {lab=gate_p}
N 440 -50 440 0 {lab=gate_p}
N 440 -110 440 -150 {lab=input_bias}
N 600 -500 600 -410 {lab=VDD}
N 600 -350 600 -300 {lab=OUTN}
N 600 -300 600 -30 {lab=OUTN}
N 600 -300 660 -300 {lab=OUTN}
N 660 -300 760 -300 {lab=OUTN}
N 660 -240 660 -220 {lab=VSS}
N 600 0 660 0 {lab=VSS}
N 600 30 600 80 {lab=tail}
N 600 80 980 80 {lab=tail}
N 980 80 1240 80 {lab=tail}
N 1240 80 1240 30 {lab=tail}
N 880 -260 940 -260 {lab=INN}
N 940 -260 940 -230 {lab=INN}
N 940 -170 940 0 {lab=gate_n}
N 940 0 1020 0 {lab=gate_n}
N 1020 0 1200 0 {lab=gate_n}
N 1020 -70 1020 0 {lab=gate_n}
N 1020 -130 1020 -160 {lab=input_bias}
N 1240 -500 1240 -410 {lab=VDD}
N 1240 -350 1240 -300 {lab=OUTP}
N 1240 -300 1240 -30 {lab=OUTP}
N 1240 -300 1300 -300 {lab=OUTP}
N 1300 -300 1360 -300 {lab=OUTP}
N 1300 -240 1300 -220 {lab=VSS}
N 1240 0 1300 0 {lab=VSS}
N 980 110 980 80 {lab=tail}
N 940 140 920 140 {lab=tail_gate}
N 980 140 1000 140 {lab=VSS}
N 1000 140 1000 170 {lab=VSS}
N 1000 170 980 170 {lab=VSS}
N 980 170 980 300 {lab=VSS}
C {ipin.sym} 260 -70 0 0 {name=p1 lab=INP}
C {ipin.sym} 880 -260 0 0 {name=p2 lab=INN}
C {opin.sym} 1360 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} 760 -300 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1100 -20 0 0 {name=p5 lab=EN}
C {iopin.sym} -1100 -300 0 1 {name=p6 lab=IBIAS}
C {iopin.sym} -1100 -500 0 1 {name=p7 lab=VDD}
C {iopin.sym} -1100 300 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -400 0 0 {name=MREF l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -400 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -100 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 60 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -400 0 0 {name=MFEED l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -100 0 0 {name=MTAILREF l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 180 0 0 {name=MTAILOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -400 0 0 {name=MCMSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -220 -300 0 0 {name=RFEED w=0.50u l=11u model=rppd body=VSS b=0 m=1 value=5.7k spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -100 0 0 {name=MCM l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -220 0 0 1 {name=RCM w=0.50u l=40u model=rppd body=VSS b=0 m=1 value=20.7k spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 180 0 0 {name=MCMOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 -40 0 0 {name=CINP w=11.55u l=11.55u model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 -200 0 1 {name=CINN w=11.55u l=11.55u model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -80 0 0 {name=RINP w=0.50u l=48.38u model=rppd body=VSS b=0 m=1 value=25.0k spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 -100 0 0 {name=RINN w=0.50u l=48.38u model=rppd body=VSS b=0 m=1 value=25.0k spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MINP l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=MINN l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 140 0 0 {name=MTAIL l=0.26u w=288u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1240 -380 0 0 {name=RLOADP w=4.00u l=1.32u model=rppd body=VSS b=0 m=1 value=103 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 -380 0 0 {name=RLOADN w=4.00u l=1.32u model=rppd body=VSS b=0 m=1 value=103 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 -270 0 0 {name=CWIREP C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 -270 0 0 {name=CWIREN C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -780 -400 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} -880 -150 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -20 0 1 {name=l3 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -420 180 0 0 {name=l4 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -280 -400 0 0 {name=l5 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -120 180 0 0 {name=l6 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 440 -150 0 0 {name=l7 sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 1020 -160 0 1 {name=l8 sig_type=std_logic lab=input_bias}
C {lab_pin.sym} 660 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -220 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -220 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 140 0 0 {name=l13 sig_type=std_logic lab=tail_gate}
C {lab_wire.sym} -420 -200 0 0 {name=l14 sig_type=std_logic lab=tail_gate}
C {lab_wire.sym} -120 -200 0 0 {name=l15 sig_type=std_logic lab=input_bias}
C {lab_wire.sym} -220 -50 0 0 {name=l16 sig_type=std_logic lab=input_source}
C {lab_wire.sym} -220 -350 0 0 {name=l20 sig_type=std_logic lab=feed_top}
C {lab_wire.sym} 400 0 0 0 {name=l17 sig_type=std_logic lab=gate_p}
C {lab_wire.sym} 940 -100 0 0 {name=l18 sig_type=std_logic lab=gate_n}
C {lab_wire.sym} 860 80 0 0 {name=l19 sig_type=std_logic lab=tail}
