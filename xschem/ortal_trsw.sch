v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -160 0 0 0.4 0.4 {}
C {iopin.sym} -480 -80 0 0 {name=p1 lab=ANT}
C {iopin.sym} -480 -40 0 0 {name=p2 lab=RX}
C {iopin.sym} -480 0 0 0 {name=p3 lab=TX}
C {ipin.sym} -480 40 0 0 {name=p4 lab=RX_EN}
C {ipin.sym} -480 80 0 0 {name=p5 lab=TX_EN}
C {iopin.sym} -480 120 0 0 {name=p6 lab=VSS}
T {SERIES ARMS} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MSERIESRX l=0.13u w=100u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l_mseriesrx_d sig_type=std_logic lab=ANT}
C {lab_pin.sym} 60 0 0 0 {name=l_mseriesrx_g sig_type=std_logic lab=GATE_RX}
C {lab_pin.sym} 100 30 0 1 {name=l_mseriesrx_s sig_type=std_logic lab=RX}
C {lab_pin.sym} 100 0 0 1 {name=l_mseriesrx_b sig_type=std_logic lab=VSS}
T {6.5 ohm on: 0.6 dB in 50 ohm} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MSERIESTX l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l_mseriestx_d sig_type=std_logic lab=ANT}
C {lab_pin.sym} 480 0 0 0 {name=l_mseriestx_g sig_type=std_logic lab=GATE_TX}
C {lab_pin.sym} 520 30 0 1 {name=l_mseriestx_s sig_type=std_logic lab=TX}
C {lab_pin.sym} 520 0 0 1 {name=l_mseriestx_b sig_type=std_logic lab=VSS}
T {half of RX arm: less ANT cap} 440 60 0 0 0.2 0.2 {}
T {SHUNTS} 0 260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 420 0 0 {name=MSHUNTRX l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 390 0 1 {name=l_mshuntrx_d sig_type=std_logic lab=RX}
C {lab_pin.sym} 60 420 0 0 {name=l_mshuntrx_g sig_type=std_logic lab=GATE_TX}
C {lab_pin.sym} 100 450 0 1 {name=l_mshuntrx_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 420 0 1 {name=l_mshuntrx_b sig_type=std_logic lab=VSS}
T {off in receive: small RX cap} 20 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=MSHUNTTX l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l_mshunttx_d sig_type=std_logic lab=TX}
C {lab_pin.sym} 480 420 0 0 {name=l_mshunttx_g sig_type=std_logic lab=GATE_RX}
C {lab_pin.sym} 520 450 0 1 {name=l_mshunttx_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 420 0 1 {name=l_mshunttx_b sig_type=std_logic lab=VSS}
T {grounds the open TX arm} 440 480 0 0 0.2 0.2 {}
T {GATE RESISTORS} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 80 840 0 0 {name=RGATERX w=0.5u l=19.19u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 80 810 0 0 {name=l_rgaterx_p sig_type=std_logic lab=RX_EN}
C {lab_pin.sym} 80 870 0 0 {name=l_rgaterx_m sig_type=std_logic lab=GATE_RX}
T {10k: gate follows RF, RC 2 ns} 20 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 840 0 0 {name=RGATETX w=0.5u l=19.19u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 500 810 0 0 {name=l_rgatetx_p sig_type=std_logic lab=TX_EN}
C {lab_pin.sym} 500 870 0 0 {name=l_rgatetx_m sig_type=std_logic lab=GATE_TX}
T {10k: gate follows RF, RC 1 ns} 440 900 0 0 0.2 0.2 {}
