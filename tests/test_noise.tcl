# NOISE FIGURE AND GAIN FROM THE NOISE BENCH
# The chain is replaced by a stub of known noise: a 50 ohm termination at the
# antenna, read by a noiseless buffer of gain stub_gain. Its noise figure is
# 10 log10(1 + T/290) with the source at 290 K, and its gain over half the
# EMF is 20 log10(stub_gain).
set noise_deck [read_file [file join $root tb noise.spice]]
set noise_deck [string map [list {.include $ROOT/tb/front_end.spice} [read_file [file join $root tb front_end.spice]]] $noise_deck]

proc noise_stub_deck {temperature gain {termination rterm}} {
  global noise_deck root
  set stub [join [list \
    ".param vdd=1.2" \
    ".temp $temperature" \
    ".subckt ortal_rx ANT TX LO_INP LO_INN IFP IFN RX_EN TX_EN EN_BIAS FAST_CHARGE EN_LNA EN_MIX EN_LO" \
    "+ VDD_BIAS VDD_LNA VDD_MIX VDD_LO VSS" \
    "$termination ANT VSS 50" \
    "ebuffer LNA_OUT VSS ANT VSS $gain" \
    "rifp IFP VSS 1k" \
    "rifn IFN VSS 1k" \
    ".ends ortal_rx"] \n]
  set deck [string map [list {.include $ROOT/spice/ortal_rx.spice} $stub] $noise_deck]
  return [string map [list {$ROOT} $root] $deck]
}

foreach {name temperature gain expected_nf expected_gain} {
  noise_stub_27c 27 1 3.0856 0.0
  noise_stub_85c 85 2 3.4928 6.0206
  noise_stub_cold -40 1 2.5623 0.0
} {
  set output [lindex [run_ngspice [noise_stub_deck $temperature $gain] $name] 1]
  set nf [figure $output nf_db]
  set gain_db [figure $output gain_db]
  check $name [expr {[near $nf $expected_nf 0.01] && [near $gain_db $expected_gain 0.01]}] \
    "nf_db=$nf (expected $expected_nf), gain_db=$gain_db (expected $expected_gain)"
}

# A bench whose source resistor is gone must print no noise figure.
set broken [string map {"rsource source ant 50" "rsourcex source ant 50"} [noise_stub_deck 27 1]]
set output [lindex [run_ngspice $broken noise_no_source] 1]
set nf [figure $output nf_db]
check noise_no_source [expr {$nf eq ""}] "nf_db='$nf', expected none"
