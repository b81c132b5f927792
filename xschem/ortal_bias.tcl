source [file join [file dirname [info script]] schematic.tcl]

set ports {
  EN           ipin   left
  FAST_CHARGE  ipin   left
  IOUT_LNA     iopin  right
  IOUT_MIX     iopin  right
  IOUT_LO      iopin  right
  VDD          iopin  left
  VSS          iopin  left
}

set sections {
  {SLEEP CONTROL} {
    M1 sg13_lv_pmos {w=1u l=0.13u ng=1} {D sleep G EN S VDD B VDD} {logic inverter, drives gate capacitance only}
    M2 sg13_lv_nmos {w=0.5u l=0.13u ng=1} {D sleep G EN S VSS B VSS} {logic inverter}
    M3 sg13_lv_pmos {w=1u l=0.13u ng=1} {D replica_off G FAST_CHARGE S VDD B VDD}
      {logic inverter, drives the M27 gate}
    M4 sg13_lv_nmos {w=0.5u l=0.13u ng=1} {D replica_off G FAST_CHARGE S VSS B VSS} {logic inverter}
    M5 sg13_lv_pmos {w=1u l=0.13u ng=1} {D pmos_gate G EN S VDD B VDD} {sleep pull-up, minimum leakage}
    M6 sg13_lv_nmos {w=1u l=0.13u ng=1} {D nmos_gate G sleep S VSS B VSS} {discharges 2 pF in under 10 ns}
    M7 sg13_lv_nmos {w=1u l=0.13u ng=1} {D cascode_gate G sleep S VSS B VSS} {sleep pull-down}
  }
  {BETA MULTIPLIER CORE} {
    M8 sg13_lv_pmos {w=7.5u l=0.13u ng=2} {D core_supply G sleep S VDD B VDD}
      {same current density as M27, so the replica mirror sees the same drop}
    M9 sg13_lv_pmos {w=32u l=2u ng=8} {D pmos_gate G pmos_gate S core_supply B VDD}
      {Vsg 0.51 V at 20 uA, room for M11 at 1.08 V}
    M10 sg13_lv_pmos {w=32u l=2u ng=8} {D nmos_gate G pmos_gate S core_supply B VDD} {matches M9}
    M11 sg13_lv_pmos {w=32u l=2u ng=8} {D cascode_gate G pmos_gate S core_supply B VDD}
      {matches M9, feeds the cascode bias}
    M12 sg13_lv_nmos {w=24u l=1u ng=4} {D nmos_gate G cascode_gate S reference_drain B VSS}
      {cascode, same as the output cascodes}
    M13 sg13_lv_nmos {w=8u l=2u ng=2} {D reference_drain G nmos_gate S VSS B VSS}
      {unit device, W/L 4: Vdsat 0.19 V at tt}
    M14 sg13_lv_nmos {w=32u l=2u ng=8} {D pmos_gate G nmos_gate S resistor_top B VSS} {K = 4 unit devices}
    R1 rppd {w=1u l=19.5u} {P resistor_top M VSS} {5.1 kohm: 20 uA at tt}
    M15 sg13_lv_nmos {w=3u l=4u ng=1} {D cascode_gate G cascode_gate S VSS B VSS}
      {W/L 1/32 of the cascode: unit drains near 0.28 V at tt}
    C1 cap_cmim {w=36.5u l=36.5u} {c0 nmos_gate c1 VSS} {2 pF keeps the sinks quiet; the replica charges it}
  }
  {OUTPUT SINKS} {
    M16 sg13_lv_nmos {w=24u l=1u ng=4} {D IOUT_LNA G cascode_gate S lna_middle B VSS}
      {cascode: flat to 0.4 V at the pin}
    M17 sg13_lv_nmos {w=8u l=2u ng=2} {D lna_middle G nmos_gate S VSS B VSS} {copy of M13, 1:1}
    M18 sg13_lv_nmos {w=24u l=1u ng=4} {D IOUT_MIX G cascode_gate S mixer_middle B VSS}
      {cascode: flat to 0.4 V at the pin}
    M19 sg13_lv_nmos {w=8u l=2u ng=2} {D mixer_middle G nmos_gate S VSS B VSS} {copy of M13, 1:1}
    M20 sg13_lv_nmos {w=24u l=1u ng=4} {D IOUT_LO G cascode_gate S lo_middle B VSS}
      {cascode: flat to 0.4 V at the pin}
    M21 sg13_lv_nmos {w=8u l=2u ng=2} {D lo_middle G nmos_gate S VSS B VSS} {copy of M13, 1:1}
  }
  {START-UP} {
    M22 sg13_lv_pmos {w=0.15u l=10u ng=1} {D start_sense G sleep S VDD B VDD}
      {about 1 uA pull-up, loses to M23 once the core runs}
    M23 sg13_lv_nmos {w=8u l=2u ng=2} {D start_sense G nmos_gate S VSS B VSS} {sense, same as M13}
    M24 sg13_lv_nmos {w=0.3u l=0.13u ng=1} {D start_sense G sleep S VSS B VSS} {sleep pull-down}
    M25 sg13_lv_nmos {w=1u l=0.5u ng=1} {D pmos_gate G start_sense S VSS B VSS}
      {pulls the 0.3 pF mirror gate down in about 10 ns}
    M26 sg13_lv_nmos {w=0.15u l=4u ng=1} {D nmos_gate G start_sense S VSS B VSS} {leakage bleed, far weaker than M25}
  }
  {FAST CHARGE REPLICA} {
    M27 sg13_lv_pmos {w=5u l=0.13u ng=1} {D replica_supply G replica_off S VDD B VDD} {40 uA at the density of M8}
    M28 sg13_lv_pmos {w=64u l=2u ng=16} {D replica_drain G pmos_gate S replica_supply B VDD} {2 x M10}
    M29 sg13_lv_nmos {w=48u l=1u ng=8} {D replica_drain G cascode_gate S replica_middle B VSS}
      {2 x M12, so the replica matches the core drain}
    M30 sg13_lv_nmos {w=16u l=2u ng=4} {D replica_middle G nmos_gate S VSS B VSS} {2 x M13}
    M31 sg13_lv_nmos {w=10u l=0.13u ng=2} {D replica_drain G FAST_CHARGE S nmos_gate B VSS}
      {carries the charging current only}
  }
  {ESTIMATED WIRE LOADS} {
    CWIREGATE cap_cpara {C=20f} {c0 nmos_gate c1 VSS} {gate line to the three sinks and the replica}
  }
}

set notes {
  {M26 holds the gate line at VSS while the start-up is idle, so a core that M25 cannot start stays off}
  {and shows on the start-up bench. Only at ff_hot does leakage still start the core during a slow ramp.}
  {The replica is cascoded like M12 and M13. Uncascoded, its higher drain voltage left the sinks 11% low}
  {at tt when FAST_CHARGE fell. At 4 x instead of 2 x, its turn-off kicked the mirror gates for 60 ns.}
}

set folder [output_folder]
write_schematic $folder ortal_bias $ports $sections $notes
write_symbol $folder ortal_bias $ports
