# NOISE SHARES BY DEVICE
# The switch and LNA are replaced by resistors carrying the names that the
# bench probes, all at 27 C. The source and two switch resistors are in
# series from the antenna to the output, and every other part is a resistor
# from the output to ground, so each part's share is its own conductance
# over the sum of the branch conductances (Rk / Rb^2 for a series part of a
# branch of Rb).
set shares_deck [read_file [file join $root tb noise_shares.spice]]
set shares_deck [string map [list {.include $ROOT/tb/front_end.spice} [read_file [file join $root tb front_end.spice]]] $shares_deck]

# series from the 50 ohm source
set series_parts {xmseriesrx.nsg13_lv_nmos 10 xrgaterx.nr1 20}
# output to ground
set switch_shunts {xmseriestx.nsg13_lv_nmos 2000 xmshuntrx.nsg13_lv_nmos 3000
  xmshunttx.nsg13_lv_nmos 4000 xrgatetx.nr1 5000 xrreturnrx.nr1 6000}
set lna_shunts {xm1.nsg13_lv_nmos 400 xm2.nsg13_lv_nmos 500 xrreturn.nr1 600
  xrload.nr1 700 xr1.nr1 800 xm3.nsg13_lv_nmos 900}

proc shares_stub_deck {{drop ""}} {
  global shares_deck series_parts switch_shunts lna_shunts
  set switch_lines {}
  set node ANT
  set index 0
  foreach {part value} $series_parts {
    lassign [split $part .] instance element
    set next [expr {$index == [llength $series_parts] / 2 - 1 ? "OUT" : "series$index"}]
    lappend switch_lines "$instance $node $next stub_$element r=$value"
    set node $next
    incr index
  }
  foreach {part value} $switch_shunts {
    lassign [split $part .] instance element
    lappend switch_lines "$instance OUT VSS stub_$element r=$value"
  }
  set lna_lines {}
  foreach {part value} $lna_shunts {
    lassign [split $part .] instance element
    if {$instance ne $drop} {
      lappend lna_lines "$instance IN VSS stub_$element r=$value"
    }
  }
  set stub [join [concat \
    [list ".param vdd=1.2" ".temp 27" \
      ".model stub_resistor r3_cmc rsh=1" \
      ".subckt stub_nsg13_lv_nmos A B r=1k" \
      "nsg13_lv_nmos A 0 B stub_resistor w=1e-6 l={r*1e-6}" \
      ".ends stub_nsg13_lv_nmos" \
      ".subckt stub_nr1 A B r=1k" \
      "nr1 A 0 B stub_resistor w=1e-6 l={r*1e-6}" \
      ".ends stub_nr1" \
      ".subckt stub_switch ANT OUT VSS"] \
    $switch_lines \
    [list ".ends stub_switch" ".subckt stub_lna IN VSS"] \
    $lna_lines \
    [list ".ends stub_lna" \
      ".subckt ortal_rx ANT TX LO_INP LO_INN IFP IFN RX_EN TX_EN EN_BIAS FAST_CHARGE EN_LNA EN_MIX EN_LO" \
      "+ VDD_BIAS VDD_LNA VDD_MIX VDD_LO VSS" \
      "xswitch ANT RX VSS stub_switch" \
      "xlna RX VSS stub_lna" \
      "vlink RX LNA_OUT 0" \
      ".ends ortal_rx"]] \n]
  return [string map [list {.include $ROOT/spice/ortal_rx.spice} $stub] $shares_deck]
}

# hand shares
set branch [expr {50.0}]
foreach {part value} $series_parts {
  set branch [expr {$branch + $value}]
}
set conductance [expr {1.0 / $branch}]
foreach {part value} [concat $switch_shunts $lna_shunts] {
  set conductance [expr {$conductance + 1.0 / $value}]
}
set expected_share(source) [expr {50.0 / $branch / $branch / $conductance}]
set expected_share(switch) 0.0
foreach {part value} $series_parts {
  set expected_share(switch) [expr {$expected_share(switch) + $value / $branch / $branch / $conductance}]
}
foreach {part value} $switch_shunts {
  set expected_share(switch) [expr {$expected_share(switch) + 1.0 / $value / $conductance}]
}
foreach {name part} {m1 xm1 m2 xm2 r_ret xrreturn rl xrload r1 xr1 m3 xm3} {
  set expected_share($name) [expr {1.0 / [dict get [string map {.nsg13_lv_nmos "" .nr1 ""} $lna_shunts] $part] / $conductance}]
}

set output [run_kit_ngspice noise_shares_stub [shares_stub_deck]]
set total 0.0
foreach name {source m1 m2 r_ret rl r1 m3 switch} {
  set share [figure $output share_$name]
  check noise_shares_$name [near $share $expected_share($name) [expr {0.002 * $expected_share($name)}]] \
    "share_$name=$share (expected [format %.5f $expected_share($name)])"
  if {$share ne ""} {
    set total [expr {$total + $share}]
  }
}
check noise_shares_sum [near $total 1.0 0.002] "sum of shares [format %.5f $total] (expected 1)"

# M3 missing from the LNA: no share for it, rather than a zero or an old value
set output [run_kit_ngspice noise_shares_no_m3 [shares_stub_deck xm3]]
set share [figure $output share_m3]
check noise_shares_no_m3 [expr {$share eq ""}] "share_m3='$share', expected none"
