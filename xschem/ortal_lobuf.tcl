source [file join [file dirname [info script]] schematic.tcl]

set ports {
  INP    ipin   left
  INN    ipin   left
  OUTP   opin   right
  OUTN   opin   right
  EN     ipin   left
  IBIAS  iopin  left
  VDD    iopin  left
  VSS    iopin  left
}

set sections {
  {BIAS AND SLEEP} {
    MREF sg13_lv_pmos {l=1u w=32u ng=16} {D IBIAS G IBIAS S VDD B VDD} {L 1 um, as the feeds}
    MOFF sg13_lv_pmos {l=0.13u w=1u ng=1} {D IBIAS G EN S VDD B VDD} {sleep pull-up, minimum}
    MINVP sg13_lv_pmos {l=0.13u w=1u ng=1} {D sleep G EN S VDD B VDD} {inverter, minimum}
    MINVN sg13_lv_nmos {l=0.13u w=0.5u ng=1} {D sleep G EN S VSS B VSS} {inverter, minimum}
    MFEED sg13_lv_pmos {l=1u w=64u ng=32} {D tail_gate G IBIAS S VDD B VDD} {2x, 40 uA into the tail diode}
    MTAILREF sg13_lv_nmos {l=0.26u w=2u ng=1} {D tail_gate G tail_gate S VSS B VSS} {one tail finger}
    MTAILOFF sg13_lv_nmos {l=0.13u w=1u ng=1} {D tail_gate G sleep S VSS B VSS} {sleep pull-down, minimum}
    MCMFEED sg13_lv_pmos {l=1u w=32u ng=16} {D input_bias G IBIAS S VDD B VDD} {1x, 20 uA}
    MCM sg13_lv_nmos {l=0.13u w=0.7u ng=1} {D input_bias G input_bias S input_source B VSS}
      {input pair density at the crossing}
    RCM rppd {w=0.50u l=33.6u} {P input_source M VSS} {0.33 V lift at tt, room for the tail}
    MCMOFF sg13_lv_nmos {l=0.13u w=1u ng=1} {D input_bias G sleep S VSS B VSS} {sleep pull-down, minimum}
  }
  {INPUT COUPLING} {
    CINP cap_cmim {w=11.55u l=11.55u} {c0 INP c1 gate_p} {3x the pair gate, swing 0.45 V}
    CINN cap_cmim {w=11.55u l=11.55u} {c0 INN c1 gate_n} {3x the pair gate, swing 0.45 V}
    RINP rppd {w=0.50u l=48.38u} {P input_bias M gate_p} {5 ns with the coupling cap}
    RINN rppd {w=0.50u l=48.38u} {P input_bias M gate_n} {5 ns with the coupling cap}
  }
  {PAIR AND LOADS} {
    MINP sg13_lv_nmos {l=0.13u w=48u ng=24} {D OUTN G gate_p S tail B VSS} {switches 2.7 mA within 0.4 V}
    MINN sg13_lv_nmos {l=0.13u w=48u ng=24} {D OUTP G gate_n S tail B VSS} {switches 2.7 mA within 0.4 V}
    MTAIL sg13_lv_nmos {l=0.26u w=144u ng=72} {D tail G tail_gate S VSS B VSS} {72 fingers, 2.7 mA at tt}
    RLOADP rppd {w=4.00u l=1.32u} {P VDD M OUTP} {0.3 V swing, 20 ps with the switches}
    RLOADN rppd {w=4.00u l=1.32u} {P VDD M OUTN} {0.3 V swing, 20 ps with the switches}
    CWIREP cap_cpara {C=20f} {c0 OUTP c1 VSS} {route to the mixer}
    CWIREN cap_cpara {C=20f} {c0 OUTN c1 VSS} {route to the mixer}
  }
}

set folder [output_folder]
write_schematic $folder ortal_lobuf $ports $sections
write_symbol $folder ortal_lobuf $ports
