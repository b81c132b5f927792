source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

# The IF loads of the mixer (480 ohm with 9 pF and the next stage's 1 pF)
# put the IF pole near 33 MHz at tt. Only the model's start-up loss over one
# IF period follows it, by about 0.03 dB over the corners.
set if_pole 33e6

# COMPRESSION STEPS
# The lower steps are fixed, in dBm available at ANT and in volts of the
# mixer's source EMF. top_step adds one step for each run at the 0.5 dB
# compression of its block (the LNA, the mixer), no higher than the ceiling.
# The lower steps must stay under 0.5 dB at every corner, and the mixer
# already loses 0.63 dB at 0.1 V at ss_cold, so its second step is 0.06 V.
set rf_steps {-40 -20 -17 -15}
set rf_ceiling_dbm -10
set mixer_steps {0.03 0.06}
set mixer_ceiling 0.2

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
# included ahead of its body. Control lines go at the top of its .control
# block.
proc write_deck {folder name source root {cells {}} {controls {}}} {
  set handle [open $source]
  set lines [split [read $handle] \n]
  close $handle
  set text [lindex $lines 0]\n
  foreach include $cells {
    append text ".include $include\n"
  }
  set body [lrange $lines 1 end]
  if {[llength $controls] > 0} {
    set start [lsearch -exact [lmap line $body {string trim $line}] .control]
    if {$start < 0} {
      error "write_deck: $source has no .control block for '[join $controls {; }]'"
    }
    set body [linsert $body [expr {$start + 1}] {*}$controls]
  }
  append text [string map [list {$ROOT} $root] [join $body \n]]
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
# A compression run over the given steps, read as rows of the given length.
proc compression_run {folder name source root cells tag count steps} {
  write_deck $folder $name $source $root $cells [list "set tone_steps = ( $steps )"]
  return [step_rows [simulate $folder $name] $tag $count]
}

proc model_bench {} {
  global if_pole rf_steps rf_ceiling_dbm mixer_steps mixer_ceiling
  set root [pwd]
  set folder $::env(SIGNOFF_DIR)
  set cells [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
  write_spiceinit $folder

  # switch and LNA, LO static
  # Columns: dBm, half EMF, ANT, RX, LNA_OUT.
  set deck [file join $root tb compression_rf.spice]
  set rf [compression_run $folder compression_rf $deck $root $cells rf_step 5 $rf_steps]
  set top [top_step [column $rf 1] [column $rf 3] [column $rf 4] [dbm_amplitude $rf_ceiling_dbm]]
  set rf_top_dbm [format %.2f [amplitude_dbm $top]]
  lappend rf {*}[compression_run $folder compression_rf_top $deck $root $cells rf_step 5 $rf_top_dbm]
  set stages {input 1 2 switch 2 3 lna 3 4}
  foreach {block input output} $stages {
    lassign [fit_cubic [column $rf $input] [column $rf $output]] ${block}_a1 ${block}_a3
    set ${block}_compression [compression_db [column $rf $input] [column $rf $output]]
  }

  # mixer with its LO buffer
  # Columns: EMF, RF, IF.
  set deck [file join $root tb compression_mixer.spice]
  set mixer [compression_run $folder compression_mixer $deck $root $cells mixer_step 3 $mixer_steps]
  set top [top_step [column $mixer 0] [column $mixer 1] [column $mixer 2] $mixer_ceiling]
  set mixer_top_emf_mv [format %.1f [expr {1000 * $top}]]
  lappend mixer {*}[compression_run $folder compression_mixer_top $deck $root $cells mixer_step 3 [expr {$mixer_top_emf_mv / 1000}]]
  lassign [fit_cubic [column $mixer 1] [column $mixer 2]] mixer_a1 mixer_a3
  set mixer_compression [compression_db [column $mixer 1] [column $mixer 2]]

  # transistor chain
  write_deck $folder chain [file join $root tb receive.spice] $root $cells
  set chain_gain [printed_value [simulate $folder chain] conversion_gain_db]

  # Verilog-A model
  set blocks {input switch lna mixer}
  set handle [open [file join $folder params.spice] w]
  puts $handle ".param vdd=$::env(SIGNOFF_VDD) rin=50 if_pole=$if_pole lo_knee=0.05 if_cm=0.6"
  foreach block $blocks {
    puts $handle ".param ${block}_a1=[set ${block}_a1] ${block}_a3=[set ${block}_a3]"
  }
  close $handle
  write_deck $folder model_tones [file join $root tb model_tones.spice] $root
  set model [simulate $folder model_tones]
  set model_gain [printed_value $model model_gain_db]
  set model_iip3 [printed_value $model model_iip3_dbm]

  set figures [list rf_top_dbm $rf_top_dbm mixer_top_emf_mv $mixer_top_emf_mv]
  set coefficients {}
  foreach block $blocks {
    set a1 [set ${block}_a1]
    set a3 [set ${block}_a3]
    lappend coefficients $a1 $a3
    lappend figures ${block}_gain_db [expr {20 * log10($a1)}]
    lappend figures ${block}_a3 $a3
    if {$a3 != 0} {
      lappend figures ${block}_iip3_mv [expr {1000 * [iip3_amplitude $a1 $a3]}]
    }
    lappend figures ${block}_top_compression_db [set ${block}_compression]
  }
  lappend figures cascade_iip3_dbm [amplitude_dbm [cascade_iip3_amplitude $coefficients]]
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
