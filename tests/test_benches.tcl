# RECEIVE AND MATCH ARITHMETIC
# The chain is replaced by stubs of known behaviour, so only the benches'
# own figures are under test. The device probes of the benches then find no
# device, which ngspice reports and the figures under test do not use.
set ports "ANT TX LO_INP LO_INN IFP IFN RX_EN TX_EN EN_BIAS FAST_CHARGE EN_LNA EN_MIX EN_LO\n+ VDD_BIAS VDD_LNA VDD_MIX VDD_LO VSS"

proc stubbed {bench stub} {
  global root
  set text [read_file [file join $root tb $bench.spice]]
  set text [string map [list {.include $ROOT/tb/measure/ifbin.spice} ".include [file join $root tb measure ifbin.spice]"] $text]
  set text [string map [list {.include $ROOT/spice/ortal_rx.spice} ".param vdd=1.2\n$stub"] $text]
  return [string map [list {$ROOT} $root] $text]
}

# A 2 MHz differential IF of if_peak whatever the input, and a resistor on
# each supply pin.
proc receive_stub {if_peak bias_load lna_load mix_load lo_load} {
  global ports
  return [join [list \
    ".subckt ortal_rx $ports" \
    "rant ANT VSS 50" \
    "rlo_p LO_INP VSS 1k" \
    "rlo_n LO_INN VSS 1k" \
    "vifp IFP mid sin(0.6 [expr {$if_peak / 2.0}] 2meg)" \
    "vifn IFN mid sin(0 [expr {-$if_peak / 2.0}] 2meg)" \
    "rmid mid VSS 1k" \
    "rbias VDD_BIAS VSS $bias_load" \
    "rlna VDD_LNA VSS $lna_load" \
    "rmix VDD_MIX VSS $mix_load" \
    "rlo VDD_LO VSS $lo_load" \
    ".ends ortal_rx"] \n]
}

foreach {name if_peak loads tone_dbm expected_gain expected_power} {
  receive_stub_10db 0.01 {1.2k 1.2k 1.2k 1.2k} -40 10.0 4.8
  receive_stub_28db 0.04 {1.2k 600 1.2k 1.2k} -46 28.041 6.0
} {
  set deck [with_params [stubbed receive [receive_stub $if_peak {*}$loads]] [list tone_dbm $tone_dbm]]
  set output [lindex [run_ngspice $deck $name] 1]
  set gain [figure $output conversion_gain_db]
  set power [figure $output active_power_mw]
  check $name [expr {[near $gain $expected_gain 0.02] && [near $power $expected_power 0.01]}] \
    "conversion_gain_db=$gain (expected $expected_gain), active_power_mw=$power (expected $expected_power)"
}

# An IF vector missing from the saved results must give no figure.
set deck [string map {"save v(ifp) v(ifn)" "save v(ifp)"} [stubbed receive [receive_stub 0.01 1.2k 1.2k 1.2k 1.2k]]]
set output [lindex [run_ngspice $deck receive_stub_no_if] 1]
set gain [figure $output conversion_gain_db]
check receive_stub_no_if [expr {$gain eq ""}] "conversion_gain_db='$gain', expected none"

# The worst S11 of the band lies at its top edge for a shunt capacitor and at
# its bottom edge for a series one.
proc match_stub {elements} {
  global ports
  return [join [concat [list ".subckt ortal_rx $ports"] $elements \
    [list "rifp IFP VSS 1k" "rifn IFN VSS 1k" ".ends ortal_rx"]] \n]
}

foreach {name elements expected} {
  match_shunt_c {"rant ANT VSS 50" "cant ANT VSS 0.5p"} -14.371
  match_series_c {"cant ANT inner 2p" "rant inner VSS 50"} -10.041
} {
  set output [lindex [run_ngspice [stubbed match [match_stub $elements]] $name] 1]
  set s11 [figure $output s11_db]
  check $name [near $s11 $expected 0.01] "s11_db=$s11, expected $expected"
}

# A missing port current or an open antenna must give no S11.
set deck [string map {"save ant i(vport)" "save ant"} [stubbed match [match_stub {"rant ANT VSS 50"}]]]
set output [lindex [run_ngspice $deck match_no_current] 1]
set s11 [figure $output s11_db]
check match_no_current [expr {$s11 eq ""}] "s11_db='$s11', expected none"

set output [lindex [run_ngspice [stubbed match [match_stub {"rant inner VSS 50"}]] match_open_antenna] 1]
set s11 [figure $output s11_db]
check match_open_antenna [expr {$s11 eq ""}] "s11_db='$s11', expected none"
