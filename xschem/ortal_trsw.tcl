source [file join [file dirname [info script]] schematic.tcl]

set ports {
  ANT    iopin  left
  RX     iopin  right
  TX     iopin  right
  RX_EN  ipin   left
  TX_EN  ipin   left
  VSS    iopin  left
}

set sections {
  {SERIES ARMS} {
    MSERIESRX sg13_lv_nmos {l=0.13u w=100u ng=40} {D ANT G GATE_RX S RX B VSS} {6.5 ohm on: 0.6 dB in 50 ohm}
    MSERIESTX sg13_lv_nmos {l=0.13u w=50u ng=20} {D ANT G GATE_TX S TX B VSS} {half of RX arm: less ANT cap}
  }
  {SHUNTS} {
    MSHUNTRX sg13_lv_nmos {l=0.13u w=20u ng=8} {D RX G GATE_TX S VSS B VSS} {off in receive: small RX cap}
    MSHUNTTX sg13_lv_nmos {l=0.13u w=50u ng=20} {D TX G GATE_RX S VSS B VSS} {grounds the open TX arm}
  }
  {GATE RESISTORS} {
    RGATERX rppd {w=0.5u l=19.19u} {P RX_EN M GATE_RX} {10k: gate follows RF, RC 2 ns}
    RGATETX rppd {w=0.5u l=19.19u} {P TX_EN M GATE_TX} {10k: gate follows RF, RC 1 ns}
  }
}

set folder [output_folder]
write_schematic $folder ortal_trsw $ports $sections
write_symbol $folder ortal_trsw $ports
