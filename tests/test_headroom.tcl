# DRAIN-SOURCE MARGINS OF THE HEADROOM BENCH
# Each margin line of the bench is run on kit devices at a set bias, its
# device path swapped for a stand-in of the same type. A stand-in in
# saturation must give a positive margin and one in triode a negative one,
# each equal to |vds| - |vdss| as read straight from the device.
set headroom_deck [read_file [file join $root tb headroom.spice]]
set kit_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

set margin_lines {}
foreach line [split $headroom_deck \n] {
  if {[regexp {^let (\w+_margin_v) = (.*)$} $line -> name expression]} {
    lappend margin_lines $name $expression
  }
}
check headroom_lines_found [expr {[llength $margin_lines] == 22}] \
  "[expr {[llength $margin_lines] / 2}] margin lines in the bench (expected 11)"

# NMOS with its source at 0 V, PMOS with its source at 1.2 V
set stand_ins {
  saturated_n nmos 0.6 0.8
  triode_n nmos 0.8 0.05
  saturated_p pmos 0.6 0.8
  triode_p pmos 0.8 0.05
}

proc headroom_deck_for {name expression} {
  global kit_models stand_ins
  regexp {@n\.[\w.]+\.nsg13_lv_(nmos|pmos)\[} $expression -> type
  set lines [list "Headroom margins on kit devices" \
    ".lib [file join $kit_models cornerMOSlv.lib] mos_tt" \
    "vhigh high 0 1.2"]
  foreach {device device_type gate_drive drain_drive} $stand_ins {
    if {$device_type eq "nmos"} {
      lappend lines "vg_$device g_$device 0 $gate_drive" "vd_$device d_$device 0 $drain_drive" \
        "x$device d_$device g_$device 0 0 sg13_lv_nmos w=2u l=0.5u ng=1"
    } else {
      lappend lines "vg_$device g_$device 0 [expr {1.2 - $gate_drive}]" \
        "vd_$device d_$device 0 [expr {1.2 - $drain_drive}]" \
        "x$device d_$device g_$device high high sg13_lv_pmos w=4u l=0.5u ng=1"
    }
  }
  lappend lines ".control" "op"
  foreach {device device_type gate_drive drain_drive} $stand_ins {
    if {$device_type ne $type} {
      continue
    }
    set probe "@n.x$device.nsg13_lv_$type"
    set own [regsub -all {@n\.[\w.]+\.nsg13_lv_(nmos|pmos)} $expression $probe]
    lappend lines "let margin_$device = $own" \
      "let vds_$device = $probe\[vds\]" \
      "let vdss_$device = $probe\[vdss\]" \
      "echo \"margin_$device = \$&margin_$device\"" \
      "echo \"vds_$device = \$&vds_$device\"" \
      "echo \"vdss_$device = \$&vdss_$device\""
  }
  lappend lines ".endc" ".end"
  return [list $type [join $lines \n]]
}

foreach {name expression} $margin_lines {
  lassign [headroom_deck_for $name $expression] type deck
  set output [run_kit_ngspice headroom_$name $deck]
  foreach {device device_type gate_drive drain_drive} $stand_ins {
    if {$device_type ne $type} {
      continue
    }
    set margin [figure $output margin_$device]
    set vds [figure $output vds_$device]
    set vdss [figure $output vdss_$device]
    if {$margin eq "" || $vds eq "" || $vdss eq ""} {
      check headroom_${name}_$device 0 "margin='$margin', vds='$vds', vdss='$vdss'"
      continue
    }
    set expected [expr {abs($vds) - abs($vdss)}]
    set sign_right [expr {[string match saturated* $device] ? $margin > 0.05 : $margin < -0.05}]
    check headroom_${name}_$device [expr {[near $margin $expected 1e-6] && $sign_right}] \
      "margin=$margin (expected $expected from vds=$vds, vdss=$vdss)"
  }
}

# A probe of a device that does not exist must print no margin.
set expression [lindex $margin_lines 1]
set misnamed [regsub {@n\.[\w.]+\.nsg13_lv_(nmos|pmos)} $expression {@n.xmissing.nsg13_lv_nmos}]
set deck [join [list "Headroom margin of a missing device" \
  ".lib [file join $kit_models cornerMOSlv.lib] mos_tt" \
  "vd d 0 0.8" "vg g 0 0.6" "xsaturated_n d g 0 0 sg13_lv_nmos w=2u l=0.5u ng=1" \
  ".control" "op" "let margin = $misnamed" {echo "margin = $&margin"} ".endc" ".end"] \n]
set output [run_kit_ngspice headroom_misnamed $deck]
set margin [figure $output margin]
check headroom_misnamed [expr {$margin eq ""}] "margin='$margin', expected none"
