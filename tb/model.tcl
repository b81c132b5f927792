source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

# The IF loads of the mixer (480 ohm with 9 pF and the next stage's 1 pF)
# put the IF pole near 33 MHz at tt. Only the model's start-up loss over one
# IF period follows it, by about 0.03 dB over the corners.
set if_pole 33e6

# OUTPUT READING
proc check_number {context value} {
  if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
    error "$context: '$value' is not a number"
  }
}

# Rows printed as "TAG value value ...", each with the given number of values.
proc step_rows {output tag count} {
  set rows {}
  foreach line [split $output \n] {
    if {[lindex [split [string trim $line]] 0] ne $tag} {
      continue
    }
    set values [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {[llength $values] != $count} {
      error "$tag: expected $count values, got '[string trim $line]'"
    }
    foreach value $values {
      check_number "$tag row '[string trim $line]'" $value
    }
    lappend rows $values
  }
  if {[llength $rows] == 0} {
    error "$tag: no rows printed"
  }
  return $rows
}

proc printed_value {output name} {
  set found ""
  foreach line [split $output \n] {
    if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
      set found $value
    }
  }
  if {$found eq ""} {
    error "$name: not printed"
  }
  check_number $name $found
  return $found
}

# The model's conversion gain against the transistors, as a magnitude.
proc gain_error {model chain} {
  return [expr {abs($model - $chain)}]
}

proc column {rows index} {
  set values {}
  foreach row $rows {
    lappend values [lindex $row $index]
  }
  return $values
}

# SIMULATION
# Each deck is the project's own, with the corner's header and the cells
# included ahead of its body.
proc write_deck {folder name source root {cells {}}} {
  set handle [open $source]
  set lines [split [read $handle] \n]
  close $handle
  set text [lindex $lines 0]\n
  foreach include $cells {
    append text ".include $include\n"
  }
  append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
  set handle [open [file join $folder $name.spice] w]
  puts $handle $text
  close $handle
}

proc simulate {folder name} {
  set previous [pwd]
  cd $folder
  set status [catch {exec ngspice -b $name.spice > $name.log 2>@1}]
  cd $previous
  set handle [open [file join $folder $name.log]]
  set output [read $handle]
  close $handle
  if {$status} {
    error "ngspice failed on $name, see [file join $folder $name.log]"
  }
  return $output
}

proc write_spiceinit {folder} {
  set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
  set handle [open [file join $folder .spiceinit] w]
  puts $handle "set num_threads=1"
  puts $handle "set ng_nomodcheck"
  foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    puts $handle "osdi [file join $osdi $model.osdi]"
  }
  close $handle
}

# BENCH
proc model_bench {} {
  global if_pole
  set root [pwd]
  set folder $::env(SIGNOFF_DIR)
  set cells [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
  write_spiceinit $folder

  # switch and LNA, LO static
  write_deck $folder compression_rf [file join $root tb compression_rf.spice] $root $cells
  set rf [step_rows [simulate $folder compression_rf] rf_step 4]
  lassign [fit_cubic [column $rf 1] [column $rf 2]] switch_a1 switch_a3
  lassign [fit_cubic [column $rf 2] [column $rf 3]] lna_a1 lna_a3

  # mixer with its LO buffer
  write_deck $folder compression_mixer [file join $root tb compression_mixer.spice] $root $cells
  set mixer [step_rows [simulate $folder compression_mixer] mixer_step 3]
  lassign [fit_cubic [column $mixer 1] [column $mixer 2]] mixer_a1 mixer_a3

  # transistor chain
  write_deck $folder chain [file join $root tb receive.spice] $root $cells
  set chain_gain [printed_value [simulate $folder chain] conversion_gain_db]

  # Verilog-A model
  set handle [open [file join $folder params.spice] w]
  puts $handle ".param vdd=$::env(SIGNOFF_VDD) rin=50 if_pole=$if_pole lo_knee=0.05 if_cm=0.6"
  foreach name {switch_a1 switch_a3 lna_a1 lna_a3 mixer_a1 mixer_a3} {
    puts $handle ".param $name=[set $name]"
  }
  close $handle
  write_deck $folder model_tones [file join $root tb model_tones.spice] $root
  set model [simulate $folder model_tones]
  set model_gain [printed_value $model model_gain_db]
  set model_iip3 [printed_value $model model_iip3_dbm]

  set figures {}
  foreach block {switch lna mixer} {
    set a1 [set ${block}_a1]
    set a3 [set ${block}_a3]
    lappend figures ${block}_gain_db [expr {20 * log10($a1)}]
    lappend figures ${block}_a3 $a3
    if {$a3 != 0} {
      lappend figures ${block}_iip3_mv [expr {1000 * [iip3_amplitude $a1 $a3]}]
    }
  }
  set cascade [cascade_iip3_amplitude [list $switch_a1 $switch_a3 $lna_a1 $lna_a3 $mixer_a1 $mixer_a3]]
  lappend figures cascade_iip3_dbm [amplitude_dbm $cascade]
  lappend figures chain_gain_db $chain_gain model_gain_db $model_gain
  lappend figures gain_error_db [gain_error $model_gain $chain_gain]
  lappend figures iip3_dbm $model_iip3
  return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {model_bench} figures]} {
    puts stderr "model bench: $figures"
    exit 1
  }
  foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
  }
}
