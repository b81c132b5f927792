# EXTBLOCK
# Magic writes rppd without EXTBlock (111/0), and without it the kit's decks
# see no resistor. A boundary on that layer is written into the top structure
# of the GDS over each resistor body, given in um as x1 y1 x2 y2.

proc record {type datatype data} {
  return [binary format Scc [expr {[string length $data] + 4}] $type $datatype]$data
}

proc add_extblock {name top bodies} {
  set file [open $name rb]
  set gds [read $file]
  close $file

  set position 0
  set structure ""
  set insert -1
  set um_per_unit 0
  while {$position + 4 <= [string length $gds]} {
    binary scan $gds @${position}Sucucu length type datatype
    if {$length < 4} {
      error "$name: broken record at byte $position"
    }
    set data [string range $gds [expr {$position + 4}] [expr {$position + $length - 1}]]
    if {$type == 3} {
      # UNITS holds two 8-byte GDS reals, the second in metres per unit
      binary scan $data @8cu@8Wu exponent mantissa
      set mantissa [expr {$mantissa & 0x00FFFFFFFFFFFFFF}]
      set um_per_unit [expr {$mantissa / 2.0**56 * 16.0**(($exponent & 0x7f) - 64) * 1e6}]
    } elseif {$type == 6} {
      set structure [string trimright $data "\0"]
    } elseif {$type == 7 && $structure eq $top} {
      set insert $position
    }
    incr position $length
  }
  if {$insert < 0 || $um_per_unit <= 0} {
    error "$name: no structure $top or no units"
  }

  set boxes ""
  foreach body $bodies {
    lassign [lmap value $body {expr {round($value / $um_per_unit)}}] x1 y1 x2 y2
    append boxes [record 8 0 ""] [record 13 2 [binary format S 111]] [record 14 2 [binary format S 0]] \
      [record 16 3 [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] [record 17 0 ""]
  }
  set file [open $name wb]
  puts -nonewline $file [string range $gds 0 [expr {$insert - 1}]]$boxes[string range $gds $insert end]
  close $file
}
