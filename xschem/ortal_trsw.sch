v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRANSMIT ARM} -320 -480 0 0 0.3 0.3 {}
T {RECEIVE ARM} -320 -110 0 0 0.3 0.3 {}
T {10k into 70 um of gate, RC 1.1 ns} 180 -380 0 0 0.2 0.2 {}
T {half of the receive arm, less load at ANT} 110 -265 0 0 0.2 0.2 {}
T {shorts TX in receive} 440 -150 0 0 0.2 0.2 {}
T {10k into 150 um of gate, RC 2.4 ns} 70 -100 0 0 0.2 0.2 {}
T {6.5 ohm on, 0.65 dB loss in 50 ohm} -320 30 0 0 0.2 0.2 {}
T {off in receive, light on RX} -40 170 0 0 0.2 0.2 {}
T {2.9k DC return, 45 ns with the LNA's 15 pF} 260 130 0 0 0.2 0.2 {}
N -320 0 -240 0 {lab=ANT}
N -240 0 -90 0 {lab=ANT}
N -240 -280 -240 0 {lab=ANT}
N -240 -280 30 -280 {lab=ANT}
N -30 0 120 0 {lab=RX}
N 120 0 240 0 {lab=RX}
N 240 0 340 0 {lab=RX}
N 120 0 120 50 {lab=RX}
N 240 0 240 50 {lab=RX}
N 90 -280 420 -280 {lab=TX}
N 420 -280 540 -280 {lab=TX}
N 420 -280 420 -230 {lab=TX}
N 60 -280 60 -170 {lab=VSS}
N 420 -170 420 -130 {lab=VSS}
N 420 -200 460 -200 {lab=VSS}
N 460 -200 460 -130 {lab=VSS}
N 460 -130 420 -130 {lab=VSS}
N -60 0 -60 240 {lab=VSS}
N 120 110 120 240 {lab=VSS}
N 120 80 180 80 {lab=VSS}
N 180 80 180 240 {lab=VSS}
N 240 110 240 240 {lab=VSS}
N -320 240 -60 240 {lab=VSS}
N -60 240 120 240 {lab=VSS}
N 120 240 180 240 {lab=VSS}
N 180 240 240 240 {lab=VSS}
N -140 -140 -60 -140 {lab=RX_EN}
N -60 -140 -60 -120 {lab=RX_EN}
N -60 -60 -60 -50 {lab=GATE_RX}
N -60 -50 -60 -40 {lab=GATE_RX}
N 360 -200 380 -200 {lab=GATE_RX}
N -20 -420 60 -420 {lab=TX_EN}
N 60 -420 60 -400 {lab=TX_EN}
N 60 -340 60 -330 {lab=GATE_TX}
N 60 -330 60 -320 {lab=GATE_TX}
N 60 80 80 80 {lab=GATE_TX}
C {iopin.sym} -320 0 0 1 {name=p1 lab=ANT}
C {iopin.sym} 340 0 0 0 {name=p2 lab=RX}
C {iopin.sym} 540 -280 0 0 {name=p3 lab=TX}
C {ipin.sym} -140 -140 0 0 {name=p4 lab=RX_EN}
C {ipin.sym} -20 -420 0 0 {name=p5 lab=TX_EN}
C {iopin.sym} -320 240 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -20 3 1 {name=MSERIESRX l=0.13u w=100u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -300 3 1 {name=MSERIESTX l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MSHUNTRX l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MSHUNTTX l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -60 -90 0 0 {name=RGATERX w=0.5u l=19.19u model=rppd body=VSS b=0 m=1 value=9.9k spiceprefix=X}
C {sg13g2_pr/rppd.sym} 60 -370 0 0 {name=RGATETX w=0.5u l=19.19u model=rppd body=VSS b=0 m=1 value=9.9k spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 80 0 0 {name=RRETURNRX w=0.5u l=5.5u model=rppd body=VSS b=0 m=1 value=2.9k spiceprefix=X}
C {lab_pin.sym} 60 -170 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -130 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -50 0 0 {name=l3 sig_type=std_logic lab=GATE_RX}
C {lab_pin.sym} 360 -200 0 0 {name=l4 sig_type=std_logic lab=GATE_RX}
C {lab_pin.sym} 60 -330 0 0 {name=l5 sig_type=std_logic lab=GATE_TX}
C {lab_pin.sym} 60 80 0 0 {name=l6 sig_type=std_logic lab=GATE_TX}
