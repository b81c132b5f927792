# RULES
set layer_numbers {
  activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21 cont 6/0
  metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 topmetal2 134/0
}
set metal_rules {
  metal1    {{0.3 1 0.22} {10 10 0.6}}
  metal2    {{0.39 1 0.24} {10 10 0.6}}
  metal3    {{0.39 1 0.24} {10 10 0.6}}
  metal4    {{0.39 1 0.24} {10 10 0.6}}
  metal5    {{0.39 1 0.24} {10 10 0.6}}
  topmetal2 {{5 50 5}}
}
set lub_tolerance_um 0.002
set margin_cap_um 1.0
set search_node_limit 2000000

proc fail {message} {
  puts stderr "rules: $message"
  exit 1
}

# GDS RECORDS
# type {name data_type}, data types as in the GDSII stream format: 0 none,
# 1 bit array, 2 int16, 3 int32, 5 real8, 6 string.
set record_kinds {
  0 {HEADER 2} 1 {BGNLIB 2} 2 {LIBNAME 6} 3 {UNITS 5} 4 {ENDLIB 0}
  5 {BGNSTR 2} 6 {STRNAME 6} 7 {ENDSTR 0} 8 {BOUNDARY 0} 9 {PATH 0}
  10 {SREF 0} 11 {AREF 0} 12 {TEXT 0} 13 {LAYER 2} 14 {DATATYPE 2}
  15 {WIDTH 3} 16 {XY 3} 17 {ENDEL 0} 18 {SNAME 6} 19 {COLROW 2}
  21 {NODE 0} 22 {TEXTTYPE 2} 23 {PRESENTATION 1} 25 {STRING 6}
  26 {STRANS 1} 27 {MAG 5} 28 {ANGLE 5} 31 {REFLIBS 6} 32 {FONTS 6}
  33 {PATHTYPE 2} 34 {GENERATIONS 2} 35 {ATTRTABLE 6} 38 {ELFLAGS 1}
  42 {NODETYPE 2} 43 {PROPATTR 2} 44 {PROPVALUE 6} 45 {BOX 0}
  46 {BOXTYPE 2} 47 {PLEX 3} 48 {BGNEXTN 3} 49 {ENDEXTN 3} 52 {STRCLASS 1}
  54 {FORMAT 2} 55 {MASK 6} 56 {ENDMASKS 0} 57 {LIBDIRSIZE 2}
  58 {SRFNAME 6} 59 {LIBSECUR 2}
}
set library_records {HEADER BGNLIB LIBNAME UNITS REFLIBS FONTS GENERATIONS
  ATTRTABLE FORMAT MASK ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR}
set element_starts {BOUNDARY PATH SREF AREF TEXT NODE BOX}
set element_records {LAYER DATATYPE WIDTH XY SNAME COLROW TEXTTYPE PRESENTATION
  STRING STRANS MAG ANGLE PATHTYPE ELFLAGS NODETYPE PROPATTR PROPVALUE BOXTYPE
  PLEX BGNEXTN ENDEXTN}

proc gds_real {bytes} {
  binary scan $bytes Wu bits
  set sign [expr {$bits >> 63}]
  set exponent [expr {($bits >> 56) & 0x7f}]
  set mantissa [expr {$bits & 0xffffffffffffff}]
  set value [expr {double($mantissa) / 72057594037927936.0 * pow(16.0, $exponent - 64)}]
  expr {$sign ? -$value : $value}
}

# Rectangles of a closed Manhattan polygon, by horizontal slabs (even-odd rule).
proc polygon_rects {points} {
  set count [expr {[llength $points] / 2}]
  if {$count < 4 || [lindex $points 0] != [lindex $points end-1] || [lindex $points 1] != [lindex $points end]} {
    return -code error "polygon is not closed"
  }
  set verticals {}
  set ys {}
  for {set i 0} {$i < $count - 1} {incr i} {
    lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
    if {$x1 == $x2} {
      if {$y1 != $y2} {
        lappend verticals [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
      }
    } elseif {$y1 != $y2} {
      return -code error "polygon is not Manhattan"
    }
    lappend ys $y1
  }
  set ys [lsort -integer -unique $ys]
  set xs [lsort -integer -unique [lmap {x y} $points {set x}]]
  if {$count == 5 && [llength $ys] == 2 && [llength $xs] == 2} {
    return [list [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]]
  }
  set rects {}
  for {set i 0} {$i < [llength $ys] - 1} {incr i} {
    set low [lindex $ys $i]
    set high [lindex $ys [expr {$i + 1}]]
    set xs {}
    foreach edge $verticals {
      lassign $edge x y1 y2
      if {$y1 <= $low && $y2 >= $high} {
        lappend xs $x
      }
    }
    if {[llength $xs] % 2} {
      return -code error "polygon edges do not pair"
    }
    foreach {left right} [lsort -integer $xs] {
      if {$left < $right} {
        lappend rects [list $left $low $right $high]
      }
    }
  }
  return $rects
}

# READING GDS
# Fills cells(NAME) with a dict of layer name to rectangles and a list of
# placements {NAME reflect quarter_turns x y}, one for each copy.
proc read_gds {path} {
  global record_kinds library_records element_starts element_records cells dbu_um layer_numbers
  set wanted [dict create]
  foreach {name number} $layer_numbers {
    dict set wanted $number $name
  }
  if {[catch {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
  } error]} {
    fail "cannot read $path: $error"
  }
  set size [string length $data]
  set position 0
  set state start
  set units_seen 0
  set cell ""
  while 1 {
    if {$position + 4 > $size} {
      fail "$path ends at byte $position before ENDLIB"
    }
    binary scan $data @${position}Sucucu length type data_type
    if {$length < 4 || $length % 2 || $position + $length > $size} {
      fail "$path has a record of length $length at byte $position"
    }
    if {![dict exists $record_kinds $type]} {
      fail "$path has a record of type $type at byte $position that cannot be read"
    }
    lassign [dict get $record_kinds $type] name expected_type
    if {$data_type != $expected_type} {
      fail "$path has $name with data type $data_type at byte $position"
    }
    set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
    set body_length [expr {$length - 4}]
    set bad_length [switch -- $data_type {
      0 {expr {$body_length != 0}}
      1 {expr {$body_length != 2}}
      2 {expr {$body_length % 2}}
      3 {expr {$body_length % 4}}
      5 {expr {$body_length % 8}}
      default {expr 0}
    }]
    if {$bad_length} {
      fail "$path has $name with $body_length data bytes at byte $position"
    }
    set where $position
    incr position $length

    switch -- $state {
      start {
        if {$name ne "HEADER"} {
          fail "$path does not begin with a GDSII header"
        }
        set state library
      }
      library {
        if {$name eq "UNITS"} {
          if {$body_length != 16} {
            fail "$path has UNITS of $body_length bytes"
          }
          set meters [gds_real [string range $body 8 15]]
          if {!($meters > 0)} {
            fail "$path has a database unit of $meters m"
          }
          set dbu_um [expr {$meters * 1e6}]
          set units_seen 1
        } elseif {$name eq "BGNSTR"} {
          if {!$units_seen} {
            fail "$path has a structure before UNITS"
          }
          set state structure_name
        } elseif {$name eq "ENDLIB"} {
          break
        } elseif {$name ni $library_records} {
          fail "$path has $name at byte $where outside a structure"
        }
      }
      structure_name {
        if {$name ne "STRNAME"} {
          fail "$path has $name at byte $where in place of STRNAME"
        }
        set cell [string trimright $body "\0"]
        if {[info exists cells($cell)]} {
          fail "$path holds structure $cell twice"
        }
        set cells($cell) [dict create shapes {} refs {}]
        set state structure
      }
      structure {
        if {$name eq "ENDSTR"} {
          set state between
        } elseif {$name in $element_starts} {
          set element [dict create kind $name layer "" strans 0 mag 1.0 angle 0.0]
          set state element
        } elseif {$name ne "STRCLASS"} {
          fail "$path has $name at byte $where in structure $cell"
        }
      }
      between {
        if {$name eq "BGNSTR"} {
          set state structure_name
        } elseif {$name eq "ENDLIB"} {
          break
        } else {
          fail "$path has $name at byte $where between structures"
        }
      }
      element {
        switch -- $name {
          ENDEL {
            add_element $path $cell $element $wanted
            set state structure
          }
          LAYER {
            binary scan $body S layer
            dict set element layer $layer
          }
          DATATYPE - TEXTTYPE - BOXTYPE - NODETYPE {
            binary scan $body S datatype
            dict set element layer "[dict get $element layer]/$datatype"
          }
          XY {dict set element xy $body}
          SNAME {dict set element sname [string trimright $body "\0"]}
          STRING {dict set element string [string trimright $body "\0"]}
          COLROW {
            binary scan $body S* colrow
            dict set element colrow $colrow
          }
          STRANS {
            binary scan $body Su bits
            dict set element strans $bits
          }
          MAG {dict set element mag [gds_real $body]}
          ANGLE {dict set element angle [gds_real $body]}
          default {
            if {$name ni $element_records} {
              fail "$path has $name at byte $where inside an element of $cell"
            }
          }
        }
      }
    }
  }
  if {[regexp {[^\0]} [string range $data $position end]]} {
    fail "$path has data after ENDLIB"
  }
}

proc add_element {path cell element wanted} {
  global cells labels
  set kind [dict get $element kind]
  if {$kind eq "TEXT" && [dict exists $element string]} {
    lappend labels($cell) [dict get $element string]
  }
  if {$kind in {TEXT NODE BOX}} {
    return
  }
  if {![dict exists $element xy]} {
    fail "$path has $kind without XY in $cell"
  }
  if {$kind in {BOUNDARY PATH}} {
    if {![string match */* [dict get $element layer]]} {
      fail "$path has $kind without LAYER or DATATYPE in $cell"
    }
    if {![dict exists $wanted [dict get $element layer]]} {
      return
    }
  }
  binary scan [dict get $element xy] I* points
  if {$kind in {BOUNDARY PATH}} {
    set layer [dict get $wanted [dict get $element layer]]
    if {$kind eq "PATH"} {
      fail "$path has a PATH on $layer in $cell, which is not read"
    }
    if {[catch {polygon_rects $points} rects]} {
      fail "$path has a $kind on $layer in $cell at ([lrange $points 0 1]) that cannot be read: $rects"
    }
    set shapes [dict get $cells($cell) shapes]
    dict lappend shapes $layer {*}$rects
    dict set cells($cell) shapes $shapes
    return
  }

  # placements
  if {![dict exists $element sname]} {
    fail "$path has $kind without SNAME in $cell"
  }
  set strans [dict get $element strans]
  set mag [dict get $element mag]
  set angle [dict get $element angle]
  if {$strans & 0x0006} {
    fail "$path has $kind with absolute magnification or angle in $cell"
  }
  if {$mag != 1.0} {
    fail "$path has $kind with magnification $mag in $cell"
  }
  set quarter [expr {round($angle / 90.0)}]
  if {abs($angle - 90.0 * $quarter) > 1e-9} {
    fail "$path has $kind at angle $angle in $cell"
  }
  set quarter [expr {($quarter % 4 + 4) % 4}]
  set reflect [expr {($strans & 0x8000) != 0}]
  set child [dict get $element sname]
  set refs [dict get $cells($cell) refs]
  if {$kind eq "SREF"} {
    if {[llength $points] != 2} {
      fail "$path has SREF with [llength $points] coordinates in $cell"
    }
    lappend refs [list $child $reflect $quarter {*}$points]
  } else {
    if {![dict exists $element colrow] || [llength $points] != 6} {
      fail "$path has AREF without COLROW or three points in $cell"
    }
    lassign [dict get $element colrow] columns rows
    if {$columns < 1 || $rows < 1} {
      fail "$path has AREF of $columns by $rows in $cell"
    }
    lassign $points x0 y0 xc yc xr yr
    foreach {total count} [list [expr {$xc - $x0}] $columns [expr {$yc - $y0}] $columns \
        [expr {$xr - $x0}] $rows [expr {$yr - $y0}] $rows] {
      if {$total % $count} {
        fail "$path has AREF with a pitch off the grid in $cell"
      }
    }
    set column_dx [expr {($xc - $x0) / $columns}]
    set column_dy [expr {($yc - $y0) / $columns}]
    set row_dx [expr {($xr - $x0) / $rows}]
    set row_dy [expr {($yr - $y0) / $rows}]
    for {set row 0} {$row < $rows} {incr row} {
      for {set column 0} {$column < $columns} {incr column} {
        lappend refs [list $child $reflect $quarter \
          [expr {$x0 + $column * $column_dx + $row * $row_dx}] \
          [expr {$y0 + $column * $column_dy + $row * $row_dy}]]
      }
    }
  }
  dict set cells($cell) refs $refs
}

# FLATTENING
proc transform_rects {rects reflect quarter dx dy} {
  set result {}
  foreach rect $rects {
    lassign $rect x1 y1 x2 y2
    if {$reflect} {
      lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    switch -- $quarter {
      0 {lappend result [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]}
      1 {lappend result [list [expr {$dx - $y2}] [expr {$x1 + $dy}] [expr {$dx - $y1}] [expr {$x2 + $dy}]]}
      2 {lappend result [list [expr {$dx - $x2}] [expr {$dy - $y2}] [expr {$dx - $x1}] [expr {$dy - $y1}]]}
      3 {lappend result [list [expr {$y1 + $dx}] [expr {$dy - $x2}] [expr {$y2 + $dx}] [expr {$dy - $x1}]]}
    }
  }
  return $result
}

proc flatten {cell {trail {}}} {
  global cells flat
  if {[info exists flat($cell)]} {
    return $flat($cell)
  }
  if {$cell in $trail} {
    fail "structure $cell contains itself"
  }
  if {![info exists cells($cell)]} {
    fail "structure [lindex $trail end] places $cell, which the file lacks"
  }
  set shapes [dict get $cells($cell) shapes]
  foreach ref [dict get $cells($cell) refs] {
    lassign $ref child reflect quarter dx dy
    dict for {layer rects} [flatten $child [linsert $trail end $cell]] {
      dict lappend shapes $layer {*}[transform_rects $rects $reflect $quarter $dx $dy]
    }
  }
  set flat($cell) $shapes
  return $shapes
}

# REGIONS
# A region is held as slabs {y1 y2 {x1 x2 x1 x2 ...}}, each with its
# intervals sorted and merged, touching intervals joined.
proc merge_intervals {pairs} {
  set merged {}
  foreach pair [lsort -integer -index 0 $pairs] {
    lassign $pair x1 x2
    if {[llength $merged] && $x1 <= [lindex $merged end]} {
      if {$x2 > [lindex $merged end]} {
        lset merged end $x2
      }
    } else {
      lappend merged $x1 $x2
    }
  }
  return $merged
}

proc intersect_intervals {first second} {
  set result {}
  set i 0
  set j 0
  set first_count [llength $first]
  set second_count [llength $second]
  while {$i < $first_count && $j < $second_count} {
    set low [expr {max([lindex $first $i], [lindex $second $j])}]
    set first_end [lindex $first $i+1]
    set second_end [lindex $second $j+1]
    set high [expr {min($first_end, $second_end)}]
    if {$low < $high} {
      lappend result $low $high
    }
    if {$first_end < $second_end} {
      incr i 2
    } else {
      incr j 2
    }
  }
  return $result
}

proc subtract_intervals {first second} {
  set result {}
  set j 0
  set second_count [llength $second]
  foreach {x1 x2} $first {
    while {$j < $second_count && [lindex $second $j+1] <= $x1} {
      incr j 2
    }
    set k $j
    set start $x1
    while {$k < $second_count && [lindex $second $k] < $x2} {
      set cut_start [lindex $second $k]
      set cut_end [lindex $second $k+1]
      if {$cut_start > $start} {
        lappend result $start $cut_start
      }
      set start [expr {max($start, $cut_end)}]
      incr k 2
    }
    if {$start < $x2} {
      lappend result $start $x2
    }
  }
  return $result
}

# Slabs of "or" of first, "and" or "not" of first and second.
proc sweep {operation first {second {}}} {
  set starts [dict create]
  set ys {}
  foreach tag {0 1} rects [list $first $second] {
    foreach rect $rects {
      lassign $rect x1 y1 x2 y2
      if {$x1 < $x2 && $y1 < $y2} {
        dict lappend starts $y1 [list $tag $x1 $x2 $y2]
        lappend ys $y1 $y2
      }
    }
  }
  set ys [lsort -integer -unique $ys]
  set active {}
  set slabs {}
  set count [llength $ys]
  for {set i 0} {$i < $count - 1} {incr i} {
    set y [lindex $ys $i]
    set next [lindex $ys $i+1]
    set kept {}
    foreach item $active {
      if {[lindex $item 3] > $y} {
        lappend kept $item
      }
    }
    set active $kept
    if {[dict exists $starts $y]} {
      lappend active {*}[dict get $starts $y]
    }
    if {![llength $active]} {
      continue
    }
    set pairs_first {}
    set pairs_second {}
    foreach item $active {
      lassign $item tag x1 x2
      if {$tag} {
        lappend pairs_second [list $x1 $x2]
      } else {
        lappend pairs_first [list $x1 $x2]
      }
    }
    set intervals [merge_intervals $pairs_first]
    switch -- $operation {
      and {set intervals [intersect_intervals $intervals [merge_intervals $pairs_second]]}
      not {set intervals [subtract_intervals $intervals [merge_intervals $pairs_second]]}
    }
    if {![llength $intervals]} {
      continue
    }
    if {[llength $slabs]} {
      lassign [lindex $slabs end] previous_low previous_high previous_intervals
      if {$previous_high == $y && $previous_intervals eq $intervals} {
        lset slabs end 1 $next
        continue
      }
    }
    lappend slabs [list $y $next $intervals]
  }
  return $slabs
}

proc slab_rects {slabs} {
  set rects {}
  foreach slab $slabs {
    lassign $slab y1 y2 intervals
    foreach {x1 x2} $intervals {
      lappend rects [list $x1 $y1 $x2 $y2]
    }
  }
  return $rects
}

proc transpose {rects} {
  lmap rect $rects {
    lassign $rect x1 y1 x2 y2
    list $y1 $x1 $y2 $x2
  }
}

proc region {rects} {
  slab_rects [sweep or $rects]
}

# Erosion keeps only what has positive width, so a line exactly as wide as
# the square is dropped and the opening keeps lines wider than the square.
proc erode_x {slabs size} {
  set rects {}
  foreach slab $slabs {
    lassign $slab y1 y2 intervals
    foreach {x1 x2} $intervals {
      if {$x2 - $size > $x1} {
        lappend rects [list $x1 $y1 [expr {$x2 - $size}] $y2]
      }
    }
  }
  return $rects
}

proc dilate_x {rects size} {
  lmap rect $rects {
    lassign $rect x1 y1 x2 y2
    list $x1 $y1 [expr {$x2 + $size}] $y2
  }
}

proc opening {rects size} {
  set eroded [erode_x [sweep or $rects] $size]
  set eroded [transpose [erode_x [sweep or [transpose $eroded]] $size]]
  set grown [transpose [dilate_x [transpose $eroded] $size]]
  region [dilate_x $grown $size]
}

proc area {rects} {
  set total 0
  foreach rect $rects {
    lassign $rect x1 y1 x2 y2
    incr total [expr {($x2 - $x1) * ($y2 - $y1)}]
  }
  return $total
}

# Group index of each rectangle, rectangles that overlap or touch grouped.
proc components {rects} {
  set count [llength $rects]
  set parent {}
  for {set i 0} {$i < $count} {incr i} {
    lappend parent $i
  }
  set order [lsort -integer -indices -index 0 $rects]
  set active {}
  foreach i $order {
    lassign [lindex $rects $i] x1 y1 x2 y2
    set kept {}
    foreach j $active {
      lassign [lindex $rects $j] other_x1 other_y1 other_x2 other_y2
      if {$other_x2 < $x1} {
        continue
      }
      lappend kept $j
      if {$other_y1 <= $y2 && $y1 <= $other_y2} {
        set root_i $i
        while {[lindex $parent $root_i] != $root_i} {
          set root_i [lindex $parent $root_i]
        }
        set root_j $j
        while {[lindex $parent $root_j] != $root_j} {
          set root_j [lindex $parent $root_j]
        }
        lset parent $root_j $root_i
      }
    }
    lappend kept $i
    set active $kept
  }
  set groups {}
  for {set i 0} {$i < $count} {incr i} {
    set root $i
    while {[lindex $parent $root] != $root} {
      set root [lindex $parent $root]
    }
    lappend groups $root
  }
  return $groups
}

# SUBSTRATE TIES
# Contacts are binned on a coarse grid so that each tie rectangle meets
# only the contacts near it.
proc contacted_ties {pplus contacts bin} {
  set bins [dict create]
  set largest 0
  foreach contact $contacts {
    lassign $contact x1 y1 x2 y2
    dict lappend bins "[expr {$x1 / $bin}],[expr {$y1 / $bin}]" $contact
    set largest [expr {max($largest, $x2 - $x1, $y2 - $y1)}]
  }
  set groups [components $pplus]
  set contacted [dict create]
  foreach rect $pplus group $groups {
    if {[dict exists $contacted $group]} {
      continue
    }
    lassign $rect x1 y1 x2 y2
    set found 0
    for {set column [expr {($x1 - $largest) / $bin}]} {!$found && $column <= $x2 / $bin} {incr column} {
      for {set row [expr {($y1 - $largest) / $bin}]} {!$found && $row <= $y2 / $bin} {incr row} {
        if {![dict exists $bins "$column,$row"]} {
          continue
        }
        foreach contact [dict get $bins "$column,$row"] {
          lassign $contact cx1 cy1 cx2 cy2
          if {$cx1 < $x2 && $cx2 > $x1 && $cy1 < $y2 && $cy2 > $y1} {
            set found 1
            break
          }
        }
      }
    }
    if {$found} {
      dict set contacted $group 1
    }
  }
  set ties {}
  foreach rect $pplus group $groups {
    if {[dict exists $contacted $group]} {
      lappend ties $rect
    }
  }
  return [list [dict size $contacted] $ties]
}

# LATCH-UP DISTANCE
# Branch and bound over boxes of N+. A box's lower bound is the nearest-tie
# distance at its centre and corners. Its upper bound is, over the ties, the
# least of the farthest corner's distance, since the distance to one
# rectangle is convex. A box is split until the two bounds lie within the
# tolerance, and a tie farther from the box than the upper bound is dropped.
proc box_bounds {x1 y1 x2 y2 ties} {
  set xm [expr {0.5 * ($x1 + $x2)}]
  set ym [expr {0.5 * ($y1 + $y2)}]
  set d_centre Inf
  set d_11 Inf
  set d_12 Inf
  set d_21 Inf
  set d_22 Inf
  set upper Inf
  foreach tie $ties {
    lassign $tie tx1 ty1 tx2 ty2
    set ax1 [expr {max($tx1 - $x1, 0, $x1 - $tx2)}]
    set ax2 [expr {max($tx1 - $x2, 0, $x2 - $tx2)}]
    set axm [expr {max($tx1 - $xm, 0, $xm - $tx2)}]
    set ay1 [expr {max($ty1 - $y1, 0, $y1 - $ty2)}]
    set ay2 [expr {max($ty1 - $y2, 0, $y2 - $ty2)}]
    set aym [expr {max($ty1 - $ym, 0, $ym - $ty2)}]
    set d_centre [expr {min($d_centre, hypot($axm, $aym))}]
    set c11 [expr {hypot($ax1, $ay1)}]
    set c12 [expr {hypot($ax1, $ay2)}]
    set c21 [expr {hypot($ax2, $ay1)}]
    set c22 [expr {hypot($ax2, $ay2)}]
    set d_11 [expr {min($d_11, $c11)}]
    set d_12 [expr {min($d_12, $c12)}]
    set d_21 [expr {min($d_21, $c21)}]
    set d_22 [expr {min($d_22, $c22)}]
    set upper [expr {min($upper, max($c11, $c12, $c21, $c22))}]
  }
  set lower $d_centre
  set point [list $xm $ym]
  foreach value [list $d_11 $d_12 $d_21 $d_22] corner [list [list $x1 $y1] [list $x1 $y2] [list $x2 $y1] [list $x2 $y2]] {
    if {$value > $lower} {
      set lower $value
      set point $corner
    }
  }
  list $lower $upper $point
}

proc rect_distance {x1 y1 x2 y2 tie} {
  lassign $tie tx1 ty1 tx2 ty2
  expr {hypot(max($tx1 - $x2, 0, $x1 - $tx2), max($ty1 - $y2, 0, $y1 - $ty2))}
}

proc latchup_worst {nplus ties tolerance node_limit} {
  set best -1.0
  set best_point {}
  set nodes 0
  set starts {}
  foreach rect $nplus {
    lassign $rect x1 y1 x2 y2
    lassign [box_bounds $x1 $y1 $x2 $y2 $ties] lower upper point
    lappend starts [list $upper $x1 $y1 $x2 $y2]
  }
  foreach start [lsort -real -decreasing -index 0 $starts] {
    set stack [list [concat [lrange $start 1 4] [list $ties]]]
    while {[llength $stack]} {
      lassign [lindex $stack end] x1 y1 x2 y2 candidates
      set stack [lreplace $stack end end]
      if {[incr nodes] > $node_limit} {
        fail "the latch-up search passed $node_limit boxes"
      }
      lassign [box_bounds $x1 $y1 $x2 $y2 $candidates] lower upper point
      if {$lower > $best} {
        set best $lower
        set best_point $point
      }
      if {$upper <= $best + $tolerance} {
        continue
      }
      set near {}
      foreach tie $candidates {
        if {[rect_distance $x1 $y1 $x2 $y2 $tie] <= $upper} {
          lappend near $tie
        }
      }
      if {$x2 - $x1 >= $y2 - $y1} {
        set xm [expr {0.5 * ($x1 + $x2)}]
        lappend stack [list $x1 $y1 $xm $y2 $near] [list $xm $y1 $x2 $y2 $near]
      } else {
        set ym [expr {0.5 * ($y1 + $y2)}]
        lappend stack [list $x1 $y1 $x2 $ym $near] [list $x1 $ym $x2 $y2 $near]
      }
    }
  }
  list $best $best_point $nodes
}

# WIDE-METAL SPACING
# Vertical edges of a region, each {x y1 y2} joined along y, as two lists:
# edges with metal on their right (left sides) and on their left.
proc vertical_edges {slabs} {
  set left {}
  set right {}
  foreach slab $slabs {
    lassign $slab y1 y2 intervals
    foreach {x1 x2} $intervals {
      lappend left [list $x1 $y1 $y2]
      lappend right [list $x2 $y1 $y2]
    }
  }
  list [join_edges $left] [join_edges $right]
}

proc join_edges {edges} {
  set joined {}
  foreach edge [lsort -integer -index 0 [lsort -integer -index 1 $edges]] {
    lassign $edge x y1 y2
    if {[llength $joined]} {
      lassign [lindex $joined end] last_x last_y1 last_y2
      if {$last_x == $x && $last_y2 == $y1} {
        lset joined end 2 $y2
        continue
      }
    }
    lappend joined $edge
  }
  return $joined
}

# Parts of the wide region's edges that lie on the metal's own edges of the
# same side, so that empty space lies beyond them.
proc outer_parts {wide_edges metal_edges} {
  set by_x [dict create]
  foreach edge $metal_edges {
    dict lappend by_x [lindex $edge 0] $edge
  }
  set parts {}
  foreach edge $wide_edges {
    lassign $edge x y1 y2
    if {![dict exists $by_x $x]} {
      continue
    }
    foreach other [dict get $by_x $x] {
      lassign $other other_x other_y1 other_y2
      set low [expr {max($y1, $other_y1)}]
      set high [expr {min($y2, $other_y2)}]
      if {$low < $high} {
        lappend parts [list $x $low $high]
      }
    }
  }
  return $parts
}

# Facing pairs across x: wide edges with empty space on the side given by
# direction (1 for +x), against metal edges that face back. Returns the gap
# rectangles of broken pairs and the smallest margin seen.
proc facing {wide_parts metal_edges direction space run window} {
  set sorted [lsort -integer -index 0 $metal_edges]
  set xs [lmap edge $sorted {lindex $edge 0}]
  set count [llength $sorted]
  set gaps {}
  set margin Inf
  foreach edge $wide_parts {
    lassign $edge x y1 y2
    if {$direction > 0} {
      set index [expr {[lsearch -sorted -integer -bisect $xs $x] + 1}]
      set step 1
    } else {
      set index [lsearch -sorted -integer -bisect $xs [expr {$x - 1}]]
      set step -1
    }
    while {$index >= 0 && $index < $count} {
      lassign [lindex $sorted $index] other_x other_y1 other_y2
      set gap [expr {$direction * ($other_x - $x)}]
      if {$gap >= $space + $window} {
        break
      }
      set overlap [expr {min($y2, $other_y2) - max($y1, $other_y1)}]
      if {$gap > 0 && $overlap > $run} {
        set margin [expr {min($margin, $gap - $space)}]
        if {$gap < $space} {
          lappend gaps [list [expr {min($x, $other_x)}] [expr {max($y1, $other_y1)}] \
            [expr {max($x, $other_x)}] [expr {min($y2, $other_y2)}]]
        }
      }
      incr index $step
    }
  }
  list $gaps $margin
}

# Broken places and smallest margin of one layer, in database units.
proc wide_metal {rects rules dbu_um window} {
  set gaps {}
  set margin Inf
  if {![llength $rects]} {
    return [list 0 $margin]
  }
  foreach turned {0 1} {
    set metal [expr {$turned ? [transpose $rects] : $rects}]
    set metal_edges($turned) [vertical_edges [sweep or $metal]]
  }
  foreach rule $rules {
    lassign $rule width_um run_um space_um
    set width [to_dbu $width_um $dbu_um]
    set run [to_dbu $run_um $dbu_um]
    set space [to_dbu $space_um $dbu_um]
    set wide [opening $rects $width]
    if {![llength $wide]} {
      continue
    }
    foreach turned {0 1} {
      lassign $metal_edges($turned) metal_left metal_right
      lassign [vertical_edges [sweep or [expr {$turned ? [transpose $wide] : $wide}]]] wide_left wide_right
      foreach parts [list [outer_parts $wide_right $metal_right] [outer_parts $wide_left $metal_left]] \
          targets [list $metal_left $metal_right] direction {1 -1} {
        lassign [facing $parts $targets $direction $space $run $window] found smallest
        set margin [expr {min($margin, $smallest)}]
        if {$turned} {
          set found [transpose $found]
        }
        lappend gaps {*}$found
      }
    }
  }
  list [llength [lsort -unique [components $gaps]]] $margin
}

proc to_dbu {value_um dbu_um} {
  set units [expr {$value_um / $dbu_um}]
  if {abs($units - round($units)) > 1e-6} {
    fail "$value_um um is not on the database grid of $dbu_um um"
  }
  expr {round($units)}
}

# Ports of a subcircuit in a SPICE netlist, with continuation lines joined.
proc netlist_ports {path cell} {
  if {![file isfile $path]} {
    fail "no netlist $path"
  }
  set handle [open $path]
  set text [regsub -all {\n\+} [read $handle] " "]
  close $handle
  foreach line [split $text \n] {
    if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
      return [lrange $line 2 end]
    }
  }
  fail "$path has no subcircuit $cell"
}

# MAIN
# With a netlist, the layout measured must be the one it was extracted from,
# so every port of the cell's subcircuit must be a label of its top cell.
if {[llength $argv] ni {2 3}} {
  fail "usage: tclsh rules.tcl GDS CELL ?NETLIST?"
}
lassign $argv gds_path top netlist_path
if {![file isfile $gds_path]} {
  fail "no file $gds_path"
}
read_gds $gds_path
if {![info exists cells($top)]} {
  fail "$gds_path has no structure $top"
}
if {$netlist_path ne ""} {
  if {![info exists labels($top)]} {
    set labels($top) {}
  }
  foreach port [netlist_ports $netlist_path $top] {
    if {$port ni $labels($top)} {
      fail "port $port of $top in $netlist_path is not a label of $top in $gds_path"
    }
  }
}
set shapes [flatten $top]
foreach {name number} $layer_numbers {
  if {![dict exists $shapes $name]} {
    dict set shapes $name {}
  }
}

# latch-up
set nplus [slab_rects [sweep not [dict get $shapes activ] \
  [concat [dict get $shapes psd] [dict get $shapes nsd_block] [dict get $shapes nwell]]]]
set pplus [slab_rects [sweep and [dict get $shapes activ] [dict get $shapes psd]]]
set pplus [slab_rects [sweep not $pplus [concat [dict get $shapes nwell] [dict get $shapes pwell_block]]]]
lassign [contacted_ties $pplus [dict get $shapes cont] [to_dbu 2 $dbu_um]] tie_count ties
set nplus_area [expr {[area $nplus] * $dbu_um * $dbu_um}]
if {[llength $nplus] && ![llength $ties]} {
  fail "$top has N+ outside a well and no substrate tie"
}
if {[llength $nplus]} {
  lassign [latchup_worst $nplus $ties [expr {$lub_tolerance_um / $dbu_um}] $search_node_limit] \
    worst point nodes
  set lub_worst [expr {$worst * $dbu_um}]
  lassign $point x y
  puts stderr [format "rules: worst N+ point at (%.3f, %.3f) um, %d boxes searched" \
    [expr {$x * $dbu_um}] [expr {$y * $dbu_um}] $nodes]
} else {
  set lub_worst 0.0
}

# wide metal
set error_total 0
set margin Inf
set window [to_dbu $margin_cap_um $dbu_um]
foreach {layer rules} $metal_rules {
  lassign [wide_metal [dict get $shapes $layer] $rules $dbu_um $window] errors layer_margin
  dict set layer_errors $layer $errors
  incr error_total $errors
  set margin [expr {min($margin, $layer_margin)}]
}
set margin [expr {min($margin * $dbu_um, $margin_cap_um)}]

# FIGURES
# nplus_area_um2 is N+ outside NWell, N+ being Activ without pSD or nSD
# block. A substrate tie is a connected piece of P+ Activ outside NWell and
# PWell block that holds a contact. lub_worst_um is the
# largest distance from any point of that N+ to the nearest tie, and the true
# value lies at most lub_tolerance_um above it.
# A wide line is the part of a metal that holds a square wider than the
# rule's width. Where its edge faces empty space it is paired with each metal
# edge facing back, over a run that is the overlap of the two edges. A
# wide-metal error is a connected place where such pairs break the space, and
# the margin is the least space less its rule over pairs with a long enough
# run, capped at margin_cap_um.
puts [format "nplus_area_um2 = %.3f" $nplus_area]
puts "substrate_ties = $tie_count"
puts [format "lub_worst_um = %.3f" $lub_worst]
puts "wide_metal_errors = $error_total"
puts [format "wide_metal_margin_um = %.3f" $margin]
dict for {layer errors} $layer_errors {
  puts "${layer}_wide_errors = $errors"
}
