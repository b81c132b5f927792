source [file join [file dirname [info script]] schematic.tcl]

set ports {
  RF     ipin   left
  LOP    ipin   left
  LON    ipin   left
  IFP    opin   right
  IFN    opin   right
  EN     ipin   left
  IBIAS  iopin  left
  VDD    iopin  left
  VSS    iopin  left
}

set sections {
  {BIAS AND SLEEP} {
    MREF sg13_lv_pmos {l=1u w=32u ng=16} {D IBIAS G IBIAS S VDD B VDD} {L 1 um, as the feed}
    MOFF sg13_lv_pmos {l=0.13u w=1u ng=1} {D IBIAS G EN S VDD B VDD} {sleep pull-up, minimum}
    MINVP sg13_lv_pmos {l=0.13u w=1u ng=1} {D sleep G EN S VDD B VDD} {inverter, minimum}
    MINVN sg13_lv_nmos {l=0.13u w=0.5u ng=1} {D sleep G EN S VSS B VSS} {inverter, minimum}
    MFEED sg13_lv_pmos {l=1u w=40u ng=20} {D replica_gate G IBIAS S VDD B VDD} {1.25x, 25 uA into the replica}
    MREPLICA sg13_lv_nmos {l=0.13u w=2u ng=1} {D replica_gate G replica_gate S replica_source B VSS}
      {one finger of the transconductor}
    RREPLICA rppd {w=1.00u l=11.49u} {P replica_source M VSS} {80x the degeneration}
    MREPLICAOFF sg13_lv_nmos {l=0.13u w=1u ng=1} {D replica_gate G sleep S VSS B VSS} {sleep pull-down, minimum}
    MBLEEDCOPY sg13_lv_nmos {l=0.13u w=2u ng=1} {D bleed_gate G replica_gate S bleed_copy_source B VSS}
      {one transconductor finger, 25 uA}
    RBLEEDCOPY rppd {w=1.00u l=11.49u} {P bleed_copy_source M VSS} {80x the degeneration}
    MBLEEDREF sg13_lv_pmos {l=0.13u w=1u ng=1} {D bleed_gate G bleed_gate S VDD B VDD} {1 um finger, Vov 0.26 V}
    CBLEED cap_cmim {w=25.82u l=25.82u} {c0 VDD c1 bleed_gate} {holds the bleeder gate at 2.44 GHz, 6 ns}
    MBLEEDOFF sg13_lv_pmos {l=0.13u w=1u ng=1} {D bleed_gate G EN S VDD B VDD} {sleep pull-up, minimum}
  }
  {TRANSCONDUCTOR} {
    CRF cap_cmim {w=36.51u l=36.51u} {c0 RF c1 rf_gate} {10x the gate, 0.91 of the pin reaches it}
    RGATE rppd {w=0.50u l=19.19u} {P replica_gate M rf_gate} {20 ns with the coupling cap}
    MRF sg13_lv_nmos {l=0.13u w=160u ng=80} {D common G rf_gate S degeneration B VSS} {80 fingers, 2 mA, Vdsat 0.17 V}
    MBLEED sg13_lv_pmos {l=0.13u w=50u ng=50} {D common G bleed_gate S VDD B VDD}
      {50x, 1.2 mA past the switches, Vov 0.26 V for 8 fF}
    RDEGEN rppd {w=10.00u l=1.19u} {P degeneration M VSS} {gm R near 0.9 for the IIP3}
  }
  {SWITCHES AND LOADS} {
    MLOP sg13_lv_nmos {l=0.13u w=96u ng=48} {D IFP G LOP S common B VSS} {half the width costs 0.5 dB of gain}
    MLON sg13_lv_nmos {l=0.13u w=96u ng=48} {D IFN G LON S common B VSS} {half the width costs 0.5 dB of gain}
    RLOADP rppd {w=2.00u l=3.43u} {P VDD M IFP} {gain 8 dB with 9 mS switched}
    RLOADN rppd {w=2.00u l=3.43u} {P VDD M IFN} {gain 8 dB with 9 mS switched}
    CLOADP cap_cmim {w=77.46u l=77.46u} {c0 VDD c1 IFP} {30 MHz pole with 1 pF outside}
    CLOADN cap_cmim {w=77.46u l=77.46u} {c0 VDD c1 IFN} {30 MHz pole with 1 pF outside}
  }
  {ESTIMATED WIRE LOADS} {
    CWIRECOMMON cap_cpara {C=10f} {c0 common c1 VSS} {transconductor drain to both switch sources}
    CWIREGATE cap_cpara {C=5f} {c0 rf_gate c1 VSS} {coupling cap to the 160 um gate}
  }
}

set folder [output_folder]
write_schematic $folder ortal_mixer $ports $sections
write_symbol $folder ortal_mixer $ports
