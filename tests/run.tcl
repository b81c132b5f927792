# Runs every tests/test_*.tcl file and prints one closing line of counts.
# A case named in tests/misses is reported but does not fail the run.

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set passed 0
set failed 0
set missed {}
set known_misses {}

if {[file exists [file join $tests_dir misses]]} {
  set handle [open [file join $tests_dir misses]]
  foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
      lappend known_misses [lindex $line 0]
    }
  }
  close $handle
}

proc check {name condition detail} {
  global passed failed missed known_misses
  if {$condition} {
    incr passed
    puts "pass  $name  $detail"
  } elseif {$name in $known_misses} {
    lappend missed $name
    puts "miss  $name  $detail (listed in tests/misses)"
  } else {
    incr failed
    puts "FAIL  $name  $detail"
  }
}

# NGSPICE HELPERS
# Runs a deck in its own scratch folder and returns its output, with the
# exit status as the first element.
proc run_ngspice {deck_text {name deck}} {
  global root
  set folder [file join $root build tests $name]
  file delete -force $folder
  file mkdir $folder
  set deck [file join $folder $name.spice]
  set handle [open $deck w]
  puts $handle $deck_text
  close $handle
  set status [catch {exec ngspice -b $deck 2>@1} output]
  return [list $status $output]
}

# Runs a deck that loads the kit's transistor models, beside a copy of the
# kit's .spiceinit, and returns its output alone.
proc run_kit_ngspice {name deck} {
  global root
  set folder [file join $root build tests $name]
  file delete -force $folder
  file mkdir $folder
  file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
  set handle [open [file join $folder $name.spice] w]
  puts $handle $deck
  close $handle
  set previous [pwd]
  cd $folder
  catch {exec env PDK=ihp-sg13g2 ngspice -b $name.spice 2>@1} output
  cd $previous
  return $output
}

# Value printed as "name = number", or the empty string when there is none.
proc figure {output name} {
  foreach line [split $output \n] {
    if {[regexp "^\\s*${name}\\s*=\\s*(\[-+0-9.eE]+)\\s*$" $line -> value]} {
      if {[string is double -strict $value]} {
        return $value
      }
    }
  }
  return ""
}

# Every value printed under a name, in order.
proc figures {output name} {
  set values {}
  foreach line [split $output \n] {
    if {[regexp "^\\s*${name}\\s*=\\s*(\[-+0-9.eE]+)\\s*$" $line -> value]} {
      if {[string is double -strict $value]} {
        lappend values $value
      }
    }
  }
  return $values
}

proc near {value expected tolerance} {
  expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

proc read_file {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# Deck text with ".param NAME=..." values replaced.
proc with_params {text params} {
  foreach {name value} $params {
    set text [regsub -all "(\[ \t\])${name}=\[^ \t\n\]+" $text "\\1${name}=${value}"]
  }
  return $text
}

# Test files named on the command line, or every one.
if {$argc > 0} {
  set files {}
  foreach name $argv {
    lappend files [file join $tests_dir $name]
  }
} else {
  set files [lsort [glob -nocomplain -directory $tests_dir test_*.tcl]]
}

foreach file $files {
  puts "== [file tail $file]"
  if {[catch {source $file} error]} {
    incr failed
    puts "FAIL  [file tail $file]  could not run: $error"
  }
}

if {[llength $missed] > 0} {
  puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
