drc off
snap internal
cellname rename (UNNAMED) ortal_lna
load ortal_lna -silent

# PROCS
# Sizes and places are in microns. A device is placed by its centre and
# remembered, so that its fingers and terminals can be found again.
proc rect {layer x0 y0 x1 y1} {
  box $x0 $y0 $x1 $y1
  paint $layer
}

proc mos {name type cx cy w l nf {connect 1}} {
  global device
  set pitch [expr {$l + 0.38}]
  set halfx [expr {$nf * $pitch / 2.0 + 0.51}]
  set halfy [expr {$w / 2.0 + 0.59}]
  box [expr {$cx - $halfx}] [expr {$cy - $halfy}] [expr {$cx - $halfx}] [expr {$cy - $halfy}]
  magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates $connect
  dict set device $name [dict create cx $cx cy $cy w $w nf $nf pitch $pitch halfx $halfx halfy $halfy]
}

proc res {name cx cy w l} {
  global device resistors
  set halfx [expr {$w / 2.0 + 0.56}]
  set halfy [expr {$l / 2.0 + 0.99}]
  box [expr {$cx - $halfx}] [expr {$cy - $halfy}] [expr {$cx - $halfx}] [expr {$cy - $halfy}]
  magic::gencell sg13g2::rppd $name w $w l $l bar 0
  dict set device $name [dict create cx $cx cy $cy w $w l $l halfx $halfx halfy $halfy]
  lappend resistors [list [expr {$cx - $w / 2.0}] [expr {$cy - $l / 2.0}] [expr {$cx + $w / 2.0}] [expr {$cy + $l / 2.0}]]
}

# The generator puts an array's centre (2 - n) / 2 unit pitches off its origin.
proc mim {name cx cy w nx ny} {
  set pitch [expr {$w + 1.8}]
  set x [expr {$cx + 0.3 - (2 - $nx) * $pitch / 2.0}]
  set y [expr {$cy + 0.3 - (2 - $ny) * $pitch / 2.0}]
  box $x $y $x $y
  magic::gencell sg13g2::cap_cmim $name w $w l $w nx $nx ny $ny
}

proc get {name key} {
  global device
  return [dict get $device $name $key]
}

proc column {name i} {
  expr {[get $name cx] + ($i - [get $name nf] / 2.0) * [get $name pitch]}
}

# A metal3 strap across a device's diffusion, with via2 on its drains
# (even columns) or sources (odd columns), from x0 to x1.
proc strap {name terminal y0 y1 x0 x1} {
  set cy [get $name cy]
  rect metal3 $x0 [expr {$cy + $y0}] $x1 [expr {$cy + $y1}]
  set parity [expr {$terminal eq "D" ? 0 : 1}]
  for {set i $parity} {$i <= [get $name nf]} {incr i 2} {
    set x [column $name $i]
    rect via2 [expr {$x - 0.1}] [expr {$cy + $y0}] [expr {$x + 0.1}] [expr {$cy + $y1}]
  }
}

# metal2 on the top or bottom gate bar, carried out to x
proc gate {name side x} {
  set edge [expr {[get $name w] / 2.0}]
  set y0 [expr {$side eq "top" ? [get $name cy] + $edge + 0.12 : [get $name cy] - $edge - 0.32}]
  set x0 [expr {[get $name cx] - [get $name nf] * [get $name pitch] / 2.0}]
  set x1 [expr {[get $name cx] + [get $name nf] * [get $name pitch] / 2.0}]
  rect metal2 [expr {min($x0, $x)}] $y0 [expr {max($x1, $x)}] [expr {$y0 + 0.2}]
  return $y0
}

# metal2 from a resistor's top or bottom contact out past its ring to y
proc lead {name side y} {
  set cx [get $name cx]
  set half [expr {min([get $name w] / 2.0 - 0.07, 0.5)}]
  set inner [expr {[get $name l] / 2.0 + 0.2}]
  if {$side eq "top"} {
    rect metal2 [expr {$cx - $half}] [expr {[get $name cy] + $inner}] [expr {$cx + $half}] $y
  } else {
    rect metal2 [expr {$cx - $half}] $y [expr {$cx + $half}] [expr {[get $name cy] - $inner}]
  }
}

# Contacts from metal level low to high over one box, each metal grown past
# the cuts by grow_x and grow_y for the endcap rules. TopVia1 sits 0.42 um
# inside its TopMetal1.
proc stack {low high x0 y0 x1 y1 {grow_x 0} {grow_y 0}} {
  for {set level $low} {$level <= $high} {incr level} {
    rect metal$level [expr {$x0 - $grow_x}] [expr {$y0 - $grow_y}] [expr {$x1 + $grow_x}] [expr {$y1 + $grow_y}]
  }
  for {set level $low} {$level < $high} {incr level} {
    if {$level == 5} {
      set inset [expr {0.42 - min($grow_x, $grow_y)}]
      rect via5 [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    } else {
      rect via$level $x0 $y0 $x1 $y1
    }
  }
}

# Metal from level low to high over one box, every via kept 0.06 um inside it
proc plate {low high x0 y0 x1 y1} {
  stack $low $high [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] 0.06 0.06
}

# A row of via2 along a resistor's top or bottom contact head. The head's
# Metal2 bar is only 0.33 um tall, so a milliamp resistor's current has to
# leave it over its whole width instead of through one lead.
proc head {name side} {
  set cx [get $name cx]
  set half [expr {[get $name w] / 2.0 - 0.12}]
  set offset [expr {[get $name l] / 2.0 + 0.24}]
  set y [expr {$side eq "top" ? [get $name cy] + $offset : [get $name cy] - $offset}]
  rect via2 [expr {$cx - $half}] [expr {$y - 0.1}] [expr {$cx + $half}] [expr {$y + 0.1}]
}

# MIM ARRAYS
# Each unit is 25 or 26 um, as drawn in the schematic. Both plates leave each
# column by tabs at its top and bottom edges.
mim CINPUT 56 110 25 4 4
mim CGATE2 145 112 26 2 4
mim CGATE3 192 84.2 26 1 2
mim CGATE1 240 84.2 26 2 2

# PMOS MIRROR
# Units of two fingers, interdigitated. Each unit has a drain at either end
# and its source in the middle.
set mirror_order {M2 M3 M2 M1 M3 M2 M3 D M2 M3 M1 M2 M3 M2 M1 M2}
set unit 0
foreach member $mirror_order {
  mos MIRROR_$unit sg13_lv_pmos [expr {12 + 3.5 * $unit}] 11.59 14 0.6 2 0
  incr unit
}
mos MPULLUP sg13_lv_pmos 5 5.59 2 0.13 1

# NMOS NEAR THE SIGNAL PATH
mos M1 sg13_lv_nmos 135 43.59 2 0.13 80
mos MREPLICA sg13_lv_nmos 135 49.59 2 0.13 5
mos M2 sg13_lv_nmos 128 30.59 4 0.13 46
mos MREFERENCE2 sg13_lv_nmos 142.5 30.59 4 0.13 1
mos MREFERENCE3 sg13_lv_nmos 146 29.59 2 0.13 2
mos M3 sg13_lv_nmos 158 29.59 2 0.13 32

# SLEEP CONTROL
mos MSLEEPP sg13_lv_pmos 95 5.59 2 0.13 1
mos MSLEEPN sg13_lv_nmos 95 11.09 1 0.13 1
mos MPULLDOWN1 sg13_lv_nmos 82 23.09 1 0.13 1
mos MPULLDOWN2 sg13_lv_nmos 86 23.09 1 0.13 1
mos MPULLDOWN3 sg13_lv_nmos 90 23.09 1 0.13 1

# RESISTORS
res RREPLICA 102 38.915 1 20.03
res RRETURN 107.5 45.33 4 4.68
res R1 166 46.66 4 4.79
res RGATE2 112 30 0.5 7.51
res RREFERENCE3 145 25 1 0.66
res RDEGEN 158.5 25 20 0.88
res RLOAD 150 15 20 3.89
res RGATE3 200 25 0.5 30.87
res RGATE1 215 32 0.5 9.46

# SUBSTRATE AND WELL TIES
# Rails run 0.26 um below each row of guard rings, clear of the gate bars,
# and reach each ring by a narrow link at its lower left corner.
proc tie {name rail} {
  set corner [expr {[get $name cx] - [get $name halfx]}]
  set edge [expr {[get $name cy] - [get $name halfy]}]
  rect metal1 [expr {$corner - 0.08}] [expr {$rail - 0.1}] [expr {$corner + 0.08}] $edge
}
rect metal1 3.5 3.2 96 3.66
for {set unit 0} {$unit < 16} {incr unit} {
  tie MIRROR_$unit 3.66
}
tie MPULLUP 3.66
tie MSLEEPP 3.66
rect metal1 113.3 27.2 171.6 27.66
foreach name {M2 MREFERENCE2 MREFERENCE3 M3} {
  tie $name 27.66
}
rect metal1 104.7 41.2 156.1 41.66
tie M1 41.66
tie RRETURN 41.66
rect metal1 143 22.6 171.6 23.2
tie RDEGEN 23.2
tie RREFERENCE3 23.2
rect metal1 79.5 25.0 113.9 25.6
rect metal1 113.3 25.0 113.9 41.66
rect metal1 170.0 22.6 171.6 27.66

# VDD
# A TopMetal1 strap along the foot of the cell, over the Metal4 rail to the
# mirror sources, with a tab under RLOAD and a riser at the right edge to R1.
rect metal4 0 1.0 171 2.5
rect metal3 7.2 3.2 8.8 7.59
stack 1 3 7.2 3.26 8.8 3.6
stack 3 4 7.2 4.6 8.8 7.59
rect metal4 7.2 1.0 8.8 7.59
plate 4 6 0 1.0 171 2.5
rect metal6 0 0.9 171.1 4.1
head RLOAD bottom
plate 3 6 140.0 9.0 160.0 12.98
rect metal6 139.5 0.9 160.5 12.98
head R1 top
rect metal3 164.0 48.6 171.1 52.2
plate 3 6 165.0 49.2 171.1 52.2
rect metal6 168.9 0.9 171.1 51.7

# GATE CONTACT PADS
# Unused gate contacts of single-finger devices, and each contact of the
# mirror units, are widened to the Metal2 minimum area.
proc pad {name side} {
  set cx [get $name cx]
  set edge [expr {[get $name w] / 2.0 + 0.12}]
  if {$side eq "top"} {
    rect metal2 [expr {$cx - 0.3}] [expr {[get $name cy] + $edge}] [expr {$cx + 0.3}] [expr {[get $name cy] + $edge + 0.4}]
  } else {
    rect metal2 [expr {$cx - 0.3}] [expr {[get $name cy] - $edge - 0.4}] [expr {$cx + 0.3}] [expr {[get $name cy] - $edge}]
  }
}
foreach name {MPULLUP MSLEEPP MSLEEPN MPULLDOWN1 MPULLDOWN2 MPULLDOWN3} {
  pad $name top
}
pad MREFERENCE2 bottom
for {set unit 0} {$unit < 16} {incr unit} {
  foreach i {0.5 1.5} {
    set x [column MIRROR_$unit $i]
    rect metal2 [expr {$x - 0.19}] 18.71 [expr {$x + 0.19}] 19.11
    rect metal2 [expr {$x - 0.19}] 4.07 [expr {$x + 0.19}] 4.47
  }
}

# PMOS MIRROR STRAPS
# One metal3 bar for the sources and one for each drain net across the row,
# with via2 only where a unit's own net crosses it.
set bars {S {-5.5 -4.0 7.2 67} M1 {-3.0 -2.0 10.5 74.4} M2 {-1.0 0.0 10.5 76.4} M3 {1.0 2.0 10.5 78.4} D {3.0 4.0 4.645 69.5}}
dict for {net bar} $bars {
  lassign $bar y0 y1 x0 x1
  rect metal3 $x0 [expr {11.59 + $y0}] $x1 [expr {11.59 + $y1}]
}
set unit 0
foreach member $mirror_order {
  set name MIRROR_$unit
  foreach {terminal net} [list S S D $member] {
    lassign [dict get $bars $net] y0 y1
    set parity [expr {$terminal eq "D" ? 0 : 1}]
    for {set i $parity} {$i <= 2} {incr i 2} {
      set x [column $name $i]
      rect via2 [expr {$x - 0.1}] [expr {11.59 + $y0}] [expr {$x + 0.1}] [expr {11.59 + $y1}]
    }
  }
  incr unit
}

# IBIAS
# The mirror gates are joined on metal3, since a metal2 bar along the long
# PMOS fingers would sit 0.15 um from the ends of their source and drain
# columns.
rect metal3 10.5 18.66 69.5 18.96
for {set unit 0} {$unit < 16} {incr unit} {
  foreach i {0.5 1.5} {
    set x [column MIRROR_$unit $i]
    rect via2 [expr {$x - 0.1}] 18.71 [expr {$x + 0.1}] 18.91
  }
}
rect metal3 68.5 14.59 69.5 18.96
rect via2 4.645 5.0 4.845 6.4
rect metal3 4.645 5.0 4.845 15.59
rect via2 5.155 4.8 5.355 5.5
rect metal3 5.155 4.8 7.2 5.5

# BIAS TRUNKS
# Each mirror drain rises on metal4 at the end of the row. BIAS_M3 runs
# below BIAS_M2 so that no trunk crosses another.
rect via3 73.6 8.59 74.4 9.59
rect metal4 73.6 8.59 74.4 53.3
rect via3 75.6 10.59 76.4 11.59
rect metal4 75.6 10.59 76.4 22.0
rect metal4 75.6 21.2 142.45 22.0
rect via3 77.6 12.59 78.4 13.59
rect metal4 77.6 12.59 78.4 20.4
rect metal4 77.6 19.6 200.4 20.4
rect metal4 73.6 52.5 215.5 53.3

# EN
rect metal4 0 -1.0 94.0 -0.2
gate MPULLUP bottom 5
rect metal2 4.6 -1.0 5.4 4.47
stack 2 4 4.6 -1.0 5.4 -0.4 0.1 0.1
stack 2 4 93.4 -1.0 94.0 -0.4 0.1 0.1
gate MSLEEPP bottom 93.5
gate MSLEEPN bottom 93.5
rect metal2 93.4 -1.0 93.8 10.47

# SLEEP
rect via2 94.645 4.8 94.845 5.8
rect via2 94.645 10.8 94.845 11.4
rect metal3 94.645 4.8 94.845 19.0
rect metal3 81.5 18.6 94.845 19.0
foreach name {MPULLDOWN1 MPULLDOWN2 MPULLDOWN3} {
  set x [get $name cx]
  gate $name bottom $x
  rect metal2 [expr {$x - 0.3}] 18.6 [expr {$x + 0.3}] 22.47
  rect via2 [expr {$x - 0.3}] 18.6 [expr {$x + 0.3}] 19.0
}

# SLEEP CONTROL SOURCES
rect via2 95.155 4.9 95.355 5.6
rect metal3 95.155 2.9 95.355 5.6
stack 1 3 95.155 3.0 95.355 3.6 0.06 0.06
rect via2 95.155 10.8 95.355 11.4
rect metal3 95.155 10.8 95.355 25.7
stack 1 3 95.155 25.06 95.355 25.54 0.06 0.06
rect metal1 95.0 25.0 96.0 25.6

# PULLDOWNS
foreach name {MPULLDOWN1 MPULLDOWN2 MPULLDOWN3} {
  set drain [column $name 0]
  set source [column $name 1]
  rect via2 [expr {$drain - 0.1}] 22.8 [expr {$drain + 0.1}] 23.4
  rect via2 [expr {$source - 0.1}] 22.8 [expr {$source + 0.1}] 23.4
  rect metal3 [expr {$source - 0.1}] 22.8 [expr {$source + 0.1}] 25.7
  stack 1 3 [expr {$source - 0.1}] 25.06 [expr {$source + 0.1}] 25.54 0.06 0.06
}
set drain [column MPULLDOWN1 0]
rect metal3 73.5 22.8 [expr {$drain + 0.1}] 23.4
stack 3 4 73.6 22.8 74.4 23.4 0.1 0
set drain [column MPULLDOWN2 0]
rect metal3 [expr {$drain - 0.1}] 21.3 [expr {$drain + 0.1}] 23.4
stack 3 4 [expr {$drain - 0.1}] 21.3 [expr {$drain + 0.1}] 21.9 0 0.1
set drain [column MPULLDOWN3 0]
rect metal3 [expr {$drain - 0.1}] 19.7 [expr {$drain + 0.1}] 23.4
stack 3 4 [expr {$drain - 0.1}] 19.7 [expr {$drain + 0.1}] 20.3 0 0.1

# X
# The input MIM's bottom plates, the common-gate source, the DC return and
# the top plates of CGATE2 share one short node. Bars keep 0.6 um from the
# MIM plates (1.64 um on TopMetal1) and reach each tab by a link. A via4
# row takes M1's sources up to Metal5 along their whole length. GATE_M2
# crosses M1 on a Metal5 riser through a gap in that row and also goes round
# M1 on the right.
rect metal5 14 50.0 127 55.8
foreach x {15.8 42.6 69.4 96.2} {
  rect metal5 [expr {$x - 0.5}] 55.8 [expr {$x + 0.5}] 56.45
}
rect metal6 111.3 50.0 160 55.86
foreach x {131.1 158.9} {
  rect metal6 [expr {$x - 0.82}] 55.8 [expr {$x + 0.82}] 56.45
}
rect via5 111.8 50.5 126.5 55.4
strap M1 S -0.72 -0.12 110.5 156.1
plate 3 4 110.5 42.87 156.1 43.47
stack 3 5 110.6 42.87 112.9 43.47 0.1 0.1
rect metal5 110.5 42.8 113 55.8
rect metal5 104.0 42.8 127.9 50.0
rect metal5 134.1 42.8 155.9 43.5
rect via4 110.7 42.97 127.7 43.37
rect via4 134.3 42.97 155.5 43.37
head RRETURN top
rect metal3 105.5 46.1 113.0 48.2
stack 3 5 110.6 46.2 112.9 48.1 0.1 0.1

# Y
strap M1 D 0.12 0.72 114.5 192.82
plate 3 4 114.5 43.71 168.5 44.31
head R1 bottom
stack 3 6 191.18 43.2 192.82 44.85 0.1 0.1
rect metal6 191.08 43.1 192.92 55.86
rect metal6 191.18 55.8 192.82 56.45

# GATE_M1
gate M1 bottom 172
rect metal2 171 41.6 172 42.47
rect via2 171 41.7 172 42.3
rect metal3 171 41.7 226.92 42.3
lead RGATE1 top 42.3
rect via2 214.82 41.7 215.18 42.3
stack 3 6 225.28 41.7 226.92 43.4 0.1 0.1

# M1's gate row is strapped along its length by a via2 row to a Metal3 and
# Metal4 run, which widens past X's plate and steps over BIAS_M1 on Metal3.
rect via2 114.75 42.27 155.25 42.47
stack 3 4 114.7 41.8 214.1 42.42 0.1 0.1
stack 3 4 156.5 41.1 214.1 42.42 0.1 0.1
stack 3 4 215.9 41.1 220.0 42.2 0.1 0.1
stack 3 6 220.1 41.1 226.92 43.4 0.1 0.1
rect metal6 225.18 41.6 227.02 55.86
rect metal6 225.28 55.8 226.92 56.45
rect metal6 225.18 52.0 254.72 55.86
rect metal6 253.08 55.8 254.72 56.45

# BIAS_M1 AND THE REPLICA
strap MREPLICA D 0.12 0.72 133 138.2
strap MREPLICA S -0.72 -0.12 101.5 137.0
gate MREPLICA top 138.2
rect metal2 137.2 50.71 138.2 51.6
rect via2 137.2 51.0 138.2 51.6
rect metal3 137.2 49.71 138.2 53.3
stack 3 4 137.2 52.5 138.2 53.3 0.1 0
head RREPLICA top
head RREPLICA bottom
rect metal3 101.5 28.4 106.0 29.0
rect metal3 105.0 28.4 106.0 37.1
lead RGATE1 bottom 25.3
stack 2 4 214.82 25.3 215.18 25.9 0.1 0.1
rect metal4 214.5 25.2 215.5 53.3

# M2, GATE_M2 AND BIAS_M2
strap M2 D 0.12 1.72 115.8 140.2
strap M2 S -1.72 -0.12 114.0 140.2
stack 1 3 114.06 28.93 114.74 29.54 0.06 0.06
rect metal1 113.3 27.2 114.8 29.6
gate M2 top 131.8
lead RGATE2 top 34.3
rect metal2 111.82 33.8 132 34.3
rect metal2 130.2 32.71 131.8 34.3
stack 2 5 130.2 33.3 131.8 34.3 0.1 0.1

# Both gate rows of M2 are fed, so that no finger hangs on one contact. The
# top row has a via2 row under a plate that rises to Metal5 over the device,
# and the bottom row comes up a Metal2 riser at either end to the same plate.
rect via2 116.45 32.71 139.55 32.91
rect metal3 115.0 32.66 141.0 33.3
stack 3 5 115.1 33.2 140.9 40.7 0.1 0.1
foreach {x0 x1} {115.1 115.9 140.1 140.9} {
  rect metal2 $x0 28.27 $x1 34.3
  rect via2 [expr {$x0 + 0.1}] 33.5 [expr {$x1 - 0.1}] 34.1
}
rect metal2 115.1 28.27 116.5 28.47
rect metal2 139.5 28.27 140.9 28.47
rect metal5 140.9 33.1 163.0 42.2
rect metal5 128.5 40.0 133.5 55.8
rect metal5 156.6 33.1 163.0 55.8
rect metal5 130.2 50.6 163.0 55.8
rect metal5 130.2 53.0 131.8 56.45
rect metal5 158.1 53.0 159.7 56.45
lead RGATE2 bottom 24.4
stack 2 4 111.6 24.4 112.4 25.0 0.1 0.1
rect metal4 111.6 21.2 112.4 25.0
set drain [column MREFERENCE2 0]
set source [column MREFERENCE2 1]
rect via2 [expr {$drain - 0.1}] 29.8 [expr {$drain + 0.1}] 32.2
rect via2 [expr {$source - 0.1}] 28.8 [expr {$source + 0.1}] 29.3
rect metal3 140.2 28.87 [expr {$source + 0.1}] 29.3
gate MREFERENCE2 top 142.45
rect metal2 142.0 32.71 142.45 33.6
rect via2 142.0 33.1 142.45 33.6
rect metal3 142.0 29.8 142.45 33.6
stack 3 4 142.0 32.5 142.45 33.3 0 0.1
rect metal4 142.0 21.2 142.45 33.4

# OUT
# The drain straps rise to Metal5 along their whole length, and M2's drain
# current comes down a 7 um riser between its source plates to a wide bus
# over RLOAD. The bus runs to the pin on Metal5 and Metal4, stepping over
# BIAS_M3's trunk on Metal5.
rect metal5 124 13.4 240 19.2
stack 4 5 162.1 13.6 199.2 18.9 0.1 0.1
stack 4 5 200.8 13.6 239.9 18.9 0.1 0.1
rect metal5 121.5 13.4 161.6 19.2
rect metal5 121.5 19.2 147.5 21.0
plate 3 5 115.8 30.71 140.2 32.31
rect metal5 121.5 19.2 128.5 32.31
strap M3 D 0.12 0.72 149.3 166.7
plate 3 5 149.3 29.71 166.7 30.31
rect metal5 160.0 17.4 161.6 30.31
head RLOAD top
plate 3 5 140.0 17.0 160.0 19.2

# ANTENNA DIODE
# DGATE2 is the kit's P+ antenna diode, since Magic's resistance extraction
# stops on the N+ one. It sits under GATE_M2's riser, with its well ring
# joined to R1's VDD head. The anode's Metal1 is grown by 0.05 um for M1.c1.
box 160.0 46.0 160.0 46.0
magic::gencell sg13g2::dpantenna DGATE2 w 0.45 l 0.45 doports 0
rect metal1 160.33 46.375 160.84 46.795
stack 2 5 160.485 46.485 160.685 46.685 0.1 0.1
rect metal1 161.1 46.3 163.0 46.9
stack 1 3 162.5 46.4 162.9 46.8 0.1 0.1
rect metal3 162.4 46.3 163.0 48.9
rect metal3 162.4 48.6 164.5 48.9

# M3, DEGEN AND GATE_M3
strap M3 S -0.72 -0.12 149.3 167.6
head RDEGEN top
rect metal3 148.5 25.45 168.5 29.47
gate M3 top 197
rect metal2 196 30.5 197 31.1
rect via2 196 30.5 197 31.1
rect metal3 196 30.5 197 40.0
stack 2 5 196 39.4 197 40.0 0 0.1
rect metal5 191.5 54.6 197 56.45

# The top gate row leaves M3 on a wide Metal2 to Metal4 run, clear of the
# drain plate, to a Metal5 riser to CGATE3.
rect metal2 166.45 30.66 197.0 31.46
stack 2 4 167.4 30.76 196.9 31.36 0.1 0.1
stack 4 5 195.5 30.76 196.9 31.36 0.1 0.1
rect metal5 195.4 30.66 197.0 56.45
rect metal2 196 39.3 197 42.2
lead RGATE3 top 42.2
rect metal2 196 41.6 200.18 42.2
lead RGATE3 bottom 8.5
stack 2 4 199.6 8.5 200.4 9.1 0 0.1
rect metal4 199.6 8.4 200.4 20.4

# BIAS_M3 AND THE DEGENERATED REFERENCE
strap MREFERENCE3 D 0.12 0.72 145.3 147.6
strap MREFERENCE3 S -0.72 -0.12 144.57 146.7
gate MREFERENCE3 top 147.6
rect metal2 147.1 30.71 147.6 31.6
rect via2 147.1 31.0 147.6 31.6
rect metal3 147.1 29.71 147.6 31.6
stack 3 4 147.1 31.0 147.6 31.6 0 0.1
rect metal4 147.1 19.6 147.6 31.7
lead RREFERENCE3 top 27.0
rect via2 144.57 26.4 145.43 27.0
rect metal3 144.57 26.4 145.43 29.47
lead RREFERENCE3 bottom 22.6

# VSS
# Each ground point rises to one TopMetal1 plate: M2's source strap with
# MREFERENCE2 beside it, RDEGEN's foot with RREFERENCE3, and RRETURN's foot
# with RREPLICA. A reference shares its device's ground point, so the drop
# that is left along the plate is common to each mirror pair. The Metal1 tie
# rails reach ground only at M2's source strap, so that no supply current
# runs along them.
plate 3 4 114.0 28.87 140.2 30.47
plate 4 6 114.0 28.87 120.9 30.47
plate 4 6 129.1 28.87 140.2 30.47
head RDEGEN bottom
plate 3 4 148.4 21.7 168.6 24.47
rect metal3 144.4 21.7 148.4 23.3
rect via2 144.62 22.7 145.38 23.1
plate 4 6 148.4 21.7 159.4 24.47
plate 4 6 162.2 21.7 166.9 24.47
head RRETURN bottom
rect metal3 105.0 37.0 110.0 42.95
plate 3 6 105.0 37.0 110.0 41.6
rect metal6 104.5 21.6 166.9 41.6

# CGATE1 BOTTOM PLATES TO VSS
# The bus joins the Metal5 under RDEGEN's ground stack.
rect metal5 225.6 53.5 254.4 55.8
foreach x {226.1 253.9} {
  rect metal5 [expr {$x - 0.5}] 55.8 [expr {$x + 0.5}] 56.45
}
rect metal5 253.4 26.0 254.4 55.8
rect metal5 170.6 26.0 254.4 27.5
rect metal5 166.0 21.7 171.54 27.5
rect metal1 170.0 25.9 171.7 27.66

# IN
rect metal6 0 164.2 100 168.2
foreach x {15.8 42.6 69.4 96.2} {
  rect metal6 [expr {$x - 0.82}] 163.55 [expr {$x + 0.82}] 164.2
}

# PORTS AND INNER NETS
# One port at a time, each label box wholly on its metal. VSS has a pin at
# each ground point, all under one port number.
set pins {
  IN    metal6 0.2 164.4 1.8 166.0
  OUT   metal5 238 17.6 239.8 19.0
  EN    metal4 0.2 -0.9 1.0 -0.3
  IBIAS metal3 68.6 16.0 69.4 17.0
  VDD   metal6 148.0 5.0 152.0 9.0
  VSS   metal6 117.0 29.0 119.0 30.3
  VSS   metal6 152.0 22.0 154.0 24.0
  VSS   metal6 106.0 38.0 108.0 40.0
}
set ports [dict create]
foreach {net layer x0 y0 x1 y1} $pins {
  if {![dict exists $ports $net]} {
    dict set ports $net [expr {[dict size $ports] + 1}]
  }
  box $x0 $y0 $x1 $y1
  label $net FreeSans 0.1 0 0 0 c $layer
  select area label
  port make [dict get $ports $net]
}
box 111 50 112.5 51.5
label X FreeSans 0.1 0 0 0 c metal5
box 120 43.8 121 44.2
label Y FreeSans 0.1 0 0 0 c metal3

# OUTPUT
# Each resistor body is widened by 0.2 um on both sides for its EXTBlock.
# Magic goes on after a failed command, so an error in the GDS step ends the
# run with a status that make sees.
source [file join [file dirname [info script]] extblock.tcl]
set bodies [lmap body $resistors {
  lassign $body x0 y0 x1 y1
  list [expr {$x0 - 0.2}] $y0 [expr {$x1 + 0.2}] $y1
}]
select top cell
if {[catch {
  gds write ortal_lna.gds
  add_extblock ortal_lna.gds ortal_lna $bodies
} problem]} {
  puts stderr "ortal_lna.tcl: $problem"
  file delete ortal_lna.gds
  exit 1
}
quit -noprompt
