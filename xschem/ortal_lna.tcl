source [file join [file dirname [info script]] schematic.tcl]

set ports {
  IN     ipin   left
  OUT    opin   right
  EN     ipin   left
  IBIAS  iopin  left
  VDD    iopin  left
  VSS    iopin  left
}

set sections {
  {SLEEP CONTROL} {
    MSLEEPP sg13_lv_pmos {l=0.13u w=2u ng=1} {D SLEEP G EN S VDD B VDD} {minimum inverter}
    MSLEEPN sg13_lv_nmos {l=0.13u w=1u ng=1} {D SLEEP G EN S VSS B VSS} {minimum inverter}
    MPULLUP sg13_lv_pmos {l=0.13u w=2u ng=1} {D IBIAS G EN S VDD B VDD} {switch only}
    MPULLDOWN1 sg13_lv_nmos {l=0.13u w=1u ng=1} {D BIAS_M1 G SLEEP S VSS B VSS} {switch only}
    MPULLDOWN2 sg13_lv_nmos {l=0.13u w=1u ng=1} {D BIAS_M2 G SLEEP S VSS B VSS} {switch only}
    MPULLDOWN3 sg13_lv_nmos {l=0.13u w=1u ng=1} {D BIAS_M3 G SLEEP S VSS B VSS} {switch only}
  }
  {BIAS MIRROR} {
    MDIODE sg13_lv_pmos {l=0.3u w=12u ng=2} {D IBIAS G IBIAS S VDD B VDD} {20 uA in 2 fingers, Vdsat 0.15 V}
    MMIRROR1 sg13_lv_pmos {l=0.3u w=36u ng=6} {D BIAS_M1 G IBIAS S VDD B VDD} {6 fingers: 60 uA to the replica}
    MMIRROR2 sg13_lv_pmos {l=0.3u w=84u ng=14} {D BIAS_M2 G IBIAS S VDD B VDD} {14 fingers: 140 uA, M2 reference}
    MMIRROR3 sg13_lv_pmos {l=0.3u w=60u ng=10} {D BIAS_M3 G IBIAS S VDD B VDD} {10 fingers: 100 uA, M3 reference}
  }
  {REPLICA AND REFERENCES} {
    MREPLICA sg13_lv_nmos {l=0.13u w=10u ng=5} {D BIAS_M1 G BIAS_M1 S REPLICA B VSS} {M1 over 16: I1 = 16 x 60 uA}
    RREPLICA rppd {w=1u l=13.35u} {P REPLICA M VSS} {R_ret times 16}
    MREFERENCE2 sg13_lv_nmos {l=0.13u w=4u ng=1} {D BIAS_M2 G BIAS_M2 S VSS B VSS} {one finger of M2: ratio 46}
    MREFERENCE3 sg13_lv_nmos {l=0.13u w=4u ng=2} {D BIAS_M3 G BIAS_M3 S DEGEN_REFERENCE B VSS}
      {two fingers of M3: ratio 16}
    RREFERENCE3 rppd {w=1u l=0.66u} {P DEGEN_REFERENCE M VSS} {degeneration times 16}
  }
  {GATE FEEDS} {
    RGATE1 rppd {w=0.5u l=9.46u} {P BIAS_M1 M GATE_M1} {5k: RC 20 ns with CGATE1}
    CGATE1 cap_cmim {w=52u l=52u} {c0 GATE_M1 c1 VSS} {4 pF: M1 gate AC ground}
    RGATE2 rppd {w=0.5u l=7.51u} {P BIAS_M2 M GATE_M2} {4k: RC 32 ns with CGATE2}
    CGATE2 cap_cmim {w=73u l=73u} {c0 X c1 GATE_M2} {8 pF: 20x M2 input, 6% loss}
    RGATE3 rppd {w=0.5u l=30.87u} {P BIAS_M3 M GATE_M3} {16k: RC 33 ns with CGATE3}
    CGATE3 cap_cmim {w=37u l=37u} {c0 Y c1 GATE_M3} {2 pF: 20x M3 gate, 5% loss}
  }
  {SIGNAL PATH} {
    CINPUT cap_cmim {w=100u l=100u} {c0 IN c1 X} {15 pF: -4 ohm in the match}
    RRETURN rppd {w=4u l=3.12u} {P X M VSS} {R_ret 220: V_X 0.22 V}
    M1 sg13_lv_nmos {l=0.13u w=160u ng=80} {D Y G GATE_M1 S X B VSS} {gm+gmb 15.6 mS at 1 mA: match}
    R1 rppd {w=4u l=4.35u} {P VDD M Y} {300: I1 R1 0.30 V, CG gain 3}
    M2 sg13_lv_nmos {l=0.13u w=184u ng=46} {D OUT G GATE_M2 S VSS B VSS} {gm 58 mS at 6.9 mA: NF}
    M3 sg13_lv_nmos {l=0.13u w=64u ng=32} {D OUT G GATE_M3 S DEGEN B VSS} {1.7 mA: gm3 R1 = gm2 Rp cancels M1}
    RDEGEN rppd {w=20u l=0.88u} {P DEGEN M VSS} {15: gm3 Rdegen 0.24 for IIP3}
    RLOAD rppd {w=20u l=3.89u} {P VDD M OUT} {54: 1.8x drop + Vdsat fits 1.08 V}
  }
  {ESTIMATED WIRE LOADS} {
    CWIREX cap_cpara {C=20f} {c0 X c1 VSS} {input cap to M1 and CGATE2, about 120 um}
    CWIREY cap_cpara {C=10f} {c0 Y c1 VSS} {M1 drain to R1 and CGATE3}
    CWIREOUT cap_cpara {C=15f} {c0 OUT c1 VSS} {M2 and M3 drains to the cell edge}
  }
}

set folder [output_folder]
write_schematic $folder ortal_lna $ports $sections
write_symbol $folder ortal_lna $ports
