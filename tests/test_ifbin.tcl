# FOURIER BIN OF THE IF
set ifbin_deck [read_file [file join $root tests cases ifbin_known.spice]]
set ifbin_deck [string map [list ../../tb/measure/ifbin.spice [file join $root tb measure ifbin.spice]] $ifbin_deck]

foreach {name params expected} {
  ifbin_10mv {} 10.0
  ifbin_25mv_shifted {if_peak 25m if_phase 120} 25.0
  ifbin_no_tone {if_peak 0} 0.0
  ifbin_two_periods {window 1000n if_peak 4m} 4.0
} {
  set output [lindex [run_ngspice [with_params $ifbin_deck $params] $name] 1]
  set value [figure $output if_amplitude_mv]
  check $name [near $value $expected 0.05] "if_amplitude_mv=$value, expected $expected"
}

# A deck without the IF nodes must give no figure.
set broken [string map {"vnegative ifn 0" "vnegative ifx 0"} $ifbin_deck]
set output [lindex [run_ngspice $broken ifbin_missing_node] 1]
set value [figure $output if_amplitude_mv]
check ifbin_missing_node [expr {$value eq ""}] "if_amplitude_mv='$value', expected none"
