# KIT SYMBOLS
# pin offsets from the origin
set kit_pins {
  sg13_lv_nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
  sg13_lv_pmos {S {20 -30} G {-20 0} D {20 30} B {20 0}}
  rppd         {P {0 -30} M {0 30}}
  cap_cmim     {c0 {0 -30} c1 {0 30}}
  cap_cpara    {c0 {0 -30} c1 {0 30}}
}

# attributes besides name and sizes
set kit_attributes {
  sg13_lv_nmos {m=1 model=sg13_lv_nmos spiceprefix=X}
  sg13_lv_pmos {m=1 model=sg13_lv_pmos spiceprefix=X}
  rppd         {model=rppd body=VSS b=0 m=1 spiceprefix=X}
  cap_cmim     {model=cap_cmim m=1 spiceprefix=X}
  cap_cpara    {model=cparasitic spiceprefix=X}
}

set version_line "v {xschem version=3.4.7 file_version=1.2}"
set empty_blocks "G {}\nK {}\nV {}\nS {}\nE {}"

set device_spacing 480
set row_spacing 260
set columns 4

# SCHEMATIC PIECES
proc text_object {x y words {size 0.2}} {
  return "T {$words} $x $y 0 0 $size $size {}"
}

proc pin_label {x y net name {flip 0}} {
  return "C {lab_pin.sym} $x $y 0 $flip {name=$name sig_type=std_logic lab=$net}"
}

proc port {x y net kind number} {
  return "C {$kind.sym} $x $y 0 0 {name=p$number lab=$net}"
}

proc place_device {x y name symbol sizes nets reason} {
  global kit_pins kit_attributes
  set pins [dict get $kit_pins $symbol]
  if {[lsort [dict keys $nets]] ne [lsort [dict keys $pins]]} {
    error "$name: pins [dict keys $nets] do not match $symbol"
  }

  set attributes [join [list name=$name {*}$sizes {*}[dict get $kit_attributes $symbol]]]
  set lines [list "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {$attributes}"]

  # labels face away from the device
  dict for {pin offset} $pins {
    lassign $offset dx dy
    set flip [expr {$dx > 0}]
    set label l_[string tolower $name]_[string tolower $pin]
    lappend lines [pin_label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $nets $pin] $label $flip]
  }
  lappend lines [text_object [expr {$x - 60}] [expr {$y + 60}] $reason]
  return $lines
}

# FILES
proc write_text {path lines} {
  set handle [open $path w]
  fconfigure $handle -translation lf -encoding utf-8
  puts $handle [join $lines \n]
  close $handle
}

# Ports come as {name kind side} triples and sections as {title devices}
# pairs, each device as name, kit symbol, sizes, {pin net ...} and reason.
proc write_schematic {folder cell ports sections {notes {}}} {
  global version_line empty_blocks device_spacing row_spacing columns
  set lines [list $version_line $empty_blocks]
  lappend lines [text_object -560 -260 "Typed out by xschem/$cell.tcl: edit the script, not this schematic" 0.3]

  # ports
  lappend lines [text_object -560 -160 PORTS 0.4]
  set number 0
  foreach {net kind side} $ports {
    lappend lines [port -480 [expr {-80 + 40 * $number}] $net $kind [incr number]]
  }

  # devices in rows under each title
  set y 0
  foreach {title devices} $sections {
    lappend lines [text_object 0 [expr {$y - 160}] $title 0.4]
    set count 0
    foreach {name symbol sizes nets reason} $devices {
      set x [expr {80 + ($count % $columns) * $device_spacing}]
      set row_y [expr {$y + ($count / $columns) * $row_spacing}]
      lappend lines {*}[place_device $x $row_y $name $symbol $sizes $nets $reason]
      incr count
    }
    set rows [expr {($count + $columns - 1) / $columns}]
    incr y [expr {$rows * $row_spacing + 180}]
  }

  # notes below the last section
  foreach note $notes {
    lappend lines [text_object 0 [expr {$y - 120}] $note]
    incr y 30
  }

  write_text [file join $folder $cell.sch] $lines
}

# xschem takes the subcircuit's port order from the order of the pins here,
# not from the schematic.
proc write_symbol {folder cell ports} {
  global version_line
  set lines [list $version_line "G {}"]
  lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
  lappend lines "V {}" "S {}" "E {}"

  # box
  set count(left) 0
  set count(right) 0
  foreach {net kind side} $ports {
    incr count($side)
  }
  set half [expr {10 * max($count(left), $count(right)) + 10}]
  lappend lines "L 4 -80 -$half 80 -$half {}" "L 4 -80 $half 80 $half {}"
  lappend lines "L 4 -80 -$half -80 $half {}" "L 4 80 -$half 80 $half {}"

  # pins
  set direction(ipin) in
  set direction(opin) out
  set direction(iopin) inout
  set place(left) 0
  set place(right) 0
  foreach {net kind side} $ports {
    set y [expr {-$half + 20 + 20 * $place($side)}]
    incr place($side)
    if {$side eq "left"} {
      lappend lines "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$net dir=$direction($kind)}"
      lappend lines "L 4 -100 $y -80 $y {}" "T {$net} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    } else {
      lappend lines "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$net dir=$direction($kind)}"
      lappend lines "L 4 80 $y 100 $y {}" "T {$net} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}"
    }
  }
  lappend lines "T {@symname} -40 [expr {-$half - 25}] 0 0 0.25 0.25 {}"
  lappend lines "T {@name} -40 [expr {$half + 5}] 0 0 0.2 0.2 {}"

  write_text [file join $folder $cell.sym] $lines
}

# first argument, else the script's folder
proc output_folder {} {
  global argv
  if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
  } else {
    set folder [file dirname [file normalize [info script]]]
  }
  file mkdir $folder
  return $folder
}
