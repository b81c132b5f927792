v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/ortal_trsw.tcl: edit the script, not this schematic} -560 -260 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MSERIESTX l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l_mseriestx_d sig_type=std_logic lab=ANT}
C {lab_pin.sym} 540 0 0 0 {name=l_mseriestx_g sig_type=std_logic lab=GATE_TX}
C {lab_pin.sym} 580 30 0 1 {name=l_mseriestx_s sig_type=std_logic lab=TX}
C {lab_pin.sym} 580 0 0 1 {name=l_mseriestx_b sig_type=std_logic lab=VSS}
T {half of RX arm: less ANT cap} 500 60 0 0 0.2 0.2 {}
T {SHUNTS} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 440 0 0 {name=MSHUNTRX l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 410 0 1 {name=l_mshuntrx_d sig_type=std_logic lab=RX}
C {lab_pin.sym} 60 440 0 0 {name=l_mshuntrx_g sig_type=std_logic lab=GATE_TX}
C {lab_pin.sym} 100 470 0 1 {name=l_mshuntrx_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 440 0 1 {name=l_mshuntrx_b sig_type=std_logic lab=VSS}
T {off in receive: small RX cap} 20 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 440 0 0 {name=MSHUNTTX l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 410 0 1 {name=l_mshunttx_d sig_type=std_logic lab=TX}
C {lab_pin.sym} 540 440 0 0 {name=l_mshunttx_g sig_type=std_logic lab=GATE_RX}
C {lab_pin.sym} 580 470 0 1 {name=l_mshunttx_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 440 0 1 {name=l_mshunttx_b sig_type=std_logic lab=VSS}
T {grounds the open TX arm} 500 500 0 0 0.2 0.2 {}
T {GATE RESISTORS} 0 720 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 80 880 0 0 {name=RGATERX w=0.5u l=19.19u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 80 850 0 0 {name=l_rgaterx_p sig_type=std_logic lab=RX_EN}
C {lab_pin.sym} 80 910 0 0 {name=l_rgaterx_m sig_type=std_logic lab=GATE_RX}
T {10k: gate follows RF, RC 2 ns} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 880 0 0 {name=RGATETX w=0.5u l=19.19u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 560 850 0 0 {name=l_rgatetx_p sig_type=std_logic lab=TX_EN}
C {lab_pin.sym} 560 910 0 0 {name=l_rgatetx_m sig_type=std_logic lab=GATE_TX}
T {10k: gate follows RF, RC 1 ns} 500 940 0 0 0.2 0.2 {}
