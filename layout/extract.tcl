proc value {text} {
  set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
  set unit [string index $text end]
  if {[dict exists $scale $unit]} {
    return [expr {[string range $text 0 end-1] * [dict get $scale $unit]}]
  }
  return [expr {$text}]
}

# Magic names unlabelled nets like a_123_1020#, and ngspice reads # apart
proc read_lines {name} {
  set file [open $name]
  set text [read $file]
  close $file
  set text [regsub -all {\n\+} $text " "]
  return [split [string map {# _} $text] "\n"]
}

proc structures {name} {
  set file [open $name rb]
  set gds [read $file]
  close $file
  set names {}
  set position 0
  while {$position + 4 <= [string length $gds]} {
    binary scan $gds @${position}Sucu length type
    if {$length < 4} {
      error "$name: broken record at byte $position"
    }
    if {$type == 6} {
      lappend names [string trimright [string range $gds [expr {$position + 4}] [expr {$position + $length - 1}]] "\0"]
    }
    incr position $length
  }
  return $names
}

proc extract_cell {cell} {
  crashbackups stop
  drc off

  # Every cell below the top is flattened as it is read, because Magic finds
  # an rppd only where the top cell's EXTBlock lies over its poly, and splits
  # junction areas between fingers only in one flat cell.
  foreach name [structures $cell.gds] {
    if {$name ne $cell} {
      gds flatglob $name
    }
  }
  gds read $cell.gds
  if {[cellname list exists $cell] eq 0} {
    error "$cell.gds has no cell $cell"
  }
  load $cell
  select top cell
  expand
  extract do local
  extract no resistance
  extract all
  ext2spice lvs
  ext2spice hierarchy off
  ext2spice subcircuit top on
  ext2spice cthresh 0
  ext2spice -o ${cell}.fingers.spice
}

# Magic writes one transistor per finger, which makes the chain's transient
# four times slower, so the fingers of each transistor are merged back into
# one instance with the total w, its ng and the summed junction areas, as the
# schematic has it.
proc merge_fingers {cell} {
  set devices [dict create]
  set others {}
  set ports {}
  set capacitor_nets {}
  foreach line [read_lines ${cell}.fingers.spice] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
      .subckt { set ports [lrange $words 2 end] }
      x* {
        set model [lindex $words 5]
        if {![string match sg13_*mos $model]} {
          lappend others $line
          continue
        }
        lassign [lrange $words 1 4] drain gate source bulk
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
          lassign [split $word =] name setting
          dict set parameters $name $setting
        }
        foreach name {w l ad as pd ps} {
          if {![dict exists $parameters $name]} {
            error "finger without $name: $line"
          }
        }

        # Fingers of one device share gate, bulk, length, finger width and
        # the pair of source-drain nets, in either order.
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair [dict get $parameters l] [dict get $parameters w]]
        if {![dict exists $devices $key]} {
          dict set devices $key [dict create drain $drain source $source \
            ng 0 w 0 ad 0 as 0 pd 0 ps 0 l [dict get $parameters l] extra {}]
        }
        set device [dict get $devices $key]
        if {$drain eq [dict get $device drain]} {
          set sides {ad ad as as pd pd ps ps}
        } else {
          set sides {ad as as ad pd ps ps pd}
        }
        foreach {merged own} $sides {
          dict set device $merged [expr {[dict get $device $merged] + [value [dict get $parameters $own]]}]
        }
        dict set device w [expr {[dict get $device w] + [value [dict get $parameters w]]}]
        dict incr device ng
        dict set device extra [dict remove $parameters w l ad as pd ps]
        dict set devices $key $device
      }
      c* {
        if {[value [lindex $words 3]] > 0} {
          lappend others [join [lrange $words 0 3]]
          lappend capacitor_nets {*}[lrange $words 1 2]
        }
      }
      r* { lappend others $line }
    }
  }
  if {$ports eq {} || [dict size $devices] == 0} {
    error "${cell}.fingers.spice has no subcircuit or no transistor"
  }

  # Ports in the schematic's order
  set schematic ../xschem/$cell.spice
  if {[file exists $schematic]} {
    foreach line [read_lines $schematic] {
      if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)" $line -> names]} {
        if {[lsort $names] ne [lsort $ports]} {
          error "ports $ports of the layout differ from $names of $schematic"
        }
        set ports $names
      }
    }
  }

  # Nets that only capacitors reach get a DC path, as in signoff's own netlist
  set connected $ports
  dict for {key device} $devices {
    lappend connected [dict get $device drain] [dict get $device source] [lindex $key 1] [lindex $key 2]
  }
  foreach line $others {
    if {[string match -nocase x* $line]} {
      lappend connected {*}[lrange [regexp -all -inline {\S+} $line] 1 3]
    }
  }
  set floating {}
  foreach net [lsort -unique $capacitor_nets] {
    if {$net ni $connected} {
      lappend floating $net
    }
  }

  set file [open ${cell}.extracted.spice w]
  puts $file "* $cell, extracted by Magic with fingers merged"
  puts $file ".subckt $cell $ports"
  set index 0
  dict for {key device} $devices {
    dict with device {
      set line [format "XM%d %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=1" \
        $index $drain [lindex $key 1] $source [lindex $key 2] [lindex $key 0] \
        [expr {$w * 1e6}] $l $ng [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}]]
      dict for {name setting} $extra {
        append line " $name=$setting"
      }
    }
    puts $file $line
    incr index
  }
  foreach line $others {
    puts $file $line
  }
  set index 0
  foreach net $floating {
    puts $file "Rfloat$index $net 0 1e15"
    incr index
  }
  puts $file ".ends $cell"
  close $file
}

if {[catch {
  set cell [lindex $argv end]
  if {$cell eq "" || [string match *.tcl $cell]} {
    error "give the cell's name after the script, run in build/layout"
  }
  extract_cell $cell
  merge_fingers $cell
} problem]} {
  puts stderr "extract.tcl: $problem"
  exit 1
}
quit -noprompt
