set pitch 0.51    ;# source-drain stripe pitch of the kit's nmos at l = 0.13 um
set extblock {}   ;# resistor bodies, for the EXTBlock step

# PLACING AND PAINTING
# Coordinates are in um. A transistor is placed by the lower-left corner of
# its guard ring's centre line, and its stripes start one pitch inside it.

proc rect {layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

proc nmos {name x y fingers} {
  box values ${x}um ${y}um ${x}um ${y}um
  magic::gencell sg13g2::sg13_lv_nmos $name w 2.5 l 0.13 nf $fingers guard 1 conn_gates 1
}

# The kit's generator draws the resistor upright, so the gate resistors are
# made as cells and placed turned to lie along the transistor rows.
proc resistor {name x y length turn} {
  global extblock
  box values ${x}um ${y}um ${x}um ${y}um
  set savebox [box values]
  set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $length bar 0]
  box values {*}$savebox
  getcell $cell $turn
  identify $name

  set along [expr {$length / 2 + 0.61}]
  set across 0.43
  set centre_along [expr {($length + 1.98) / 2}]
  if {$turn == 0} {
    set x_centre [expr {$x + 0.81}]
    set y_centre [expr {$y + $centre_along}]
    lappend extblock [list [expr {$x_centre - $across}] [expr {$y_centre - $along}] \
      [expr {$x_centre + $across}] [expr {$y_centre + $along}]]
  } else {
    set x_centre [expr {$x + $centre_along}]
    set y_centre [expr {$y + 0.81}]
    lappend extblock [list [expr {$x_centre - $along}] [expr {$y_centre - $across}] \
      [expr {$x_centre + $along}] [expr {$y_centre + $across}]]
  }
}

# Stripes of one parity go up to a Metal3 band, the even ones (both ends)
# over the upper half of the fingers and the odd ones over the lower half.
proc band {x y fingers parity} {
  global pitch
  set centre [expr {$y + 1.84}]
  if {$parity eq "even"} {
    set first 0
    set low [expr {$centre + 0.15}]
    set high [expr {$centre + 1.05}]
  } else {
    set first 1
    set low [expr {$centre - 1.05}]
    set high [expr {$centre - 0.15}]
  }
  for {set stripe $first} {$stripe <= $fingers} {incr stripe 2} {
    set stripe_x [expr {$x + $pitch * ($stripe + 1)}]
    rect via2 [expr {$stripe_x - 0.1}] [expr {$low + 0.1}] [expr {$stripe_x + 0.1}] [expr {$high - 0.1}]
  }
  set last [expr {$fingers - ($fingers - $first) % 2}]
  rect metal3 [expr {$x + $pitch * ($first + 1) - 0.15}] $low [expr {$x + $pitch * ($last + 1) + 0.15}] $high
}

proc pin {name layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  label $name FreeSans 0.1 0 0 0 c $layer
  port make
}

proc draw {} {
  load ortal_trsw

  # DEVICES
  # Receive row at the bottom, transmit row above it, and each gate resistor
  # along the row whose series device it drives.
  nmos mseriesrx 0 0 40
  nmos mshuntrx 22.22 0 8
  nmos mseriestx 0 4.88 20
  nmos mshunttx 12.24 4.88 20
  resistor rgaterx 0 -2.62 19.19 90
  resistor rgatetx 0 9.7 19.19 90
  resistor rreturnrx 29.0 -5.53 5.5 0

  # ANT
  band 0 0 40 even
  band 0 4.88 20 even
  rect metal3 -1.5 1.99 0.5 2.89
  rect metal3 -1.5 6.87 0.5 7.77
  rect metal3 -1.5 1.99 -0.3 7.77

  # RX
  band 0 0 40 odd
  band 22.22 0 8 odd
  rect metal3 20.5 0.79 31.0 1.69
  rect metal2 29.55 0.95 30.07 1.55
  rect via2 29.61 1.04 30.01 1.44

  # TX
  band 0 4.88 20 odd
  band 12.24 4.88 20 odd
  rect metal3 10.3 5.67 25.2 6.57

  # ANT AND RX STRAPS
  # Both receive bands are widened on Metal3 and doubled on Metal4 and
  # Metal5, ANT over the upper half of the series device and RX over its
  # lower half and out to the pin.
  foreach {level via} {4 via3 5 via4} {
    rect metal$level -1.5 1.99 21.1 4.4
    rect $via -1.4 2.09 20.96 4.3
    rect metal$level 0.8 -1.5 31.0 1.69
    rect $via 0.97 -1.4 30.9 1.59
  }
  rect metal3 0.8 -1.5 31.0 0.79
  rect metal3 -1.5 2.89 21.06 4.4

  # SHUNT SOURCES
  # Each shunt's source band steps down to Metal1 beside its ring, with via2
  # and via1 side by side because Magic does not stack them here.
  band 22.22 0 8 even
  rect metal3 26.9 1.99 28.15 2.89
  rect via2 27.7 2.25 28.1 2.65
  rect metal2 27.65 2.2 28.95 2.7
  rect via1 28.5 2.25 28.9 2.65
  rect metal1 27.25 1.9 29.08 2.75
  band 12.24 4.88 20 even
  rect metal3 23.0 6.87 24.32 7.77
  rect via2 23.87 7.1 24.27 7.5
  rect metal2 23.82 7.05 25.12 7.55
  rect via1 24.67 7.1 25.07 7.5
  rect metal1 23.42 7.0 25.12 7.6

  # VSS
  # Guard rings are joined in Metal1, and the return resistor's far end goes
  # to its own ring.
  rect metal1 -0.1 3.6 0.3 4.96
  rect metal1 21.34 0.1 22.3 0.5
  rect metal1 11.14 4.98 12.32 5.38
  rect metal1 27.24 0.1 29.08 0.5
  rect metal1 2.0 -1.08 2.4 0.08
  rect metal1 2.0 8.48 2.4 9.78
  rect metal1 29.5 -5.5 30.12 -4.6
  rect metal2 29.55 -5.12 30.07 -4.52

  # GATE_RX
  # Each stub onto a gate bar is centred on one finger's contact, because a
  # stub between two contacts leaves a Metal2 notch under 0.21 um.
  rect metal2 20.505 -1.9 20.805 0.47
  rect metal2 16.935 3.21 17.235 5.35

  # GATE_TX
  rect metal2 4.695 8.09 4.995 9.35
  rect metal2 4.695 9.05 26.195 9.35
  rect metal2 20.31 9.05 20.61 10.69
  rect metal2 25.895 3.21 26.195 9.35

  # ENABLE PADS
  rect metal2 0.41 -2.11 1.01 -1.51
  rect metal2 0.41 10.21 1.01 10.81

  # PORTS AND INNER NETS
  pin ANT metal3 -1.5 4.0 -1.0 4.6
  pin RX metal3 30.4 0.95 30.9 1.5
  pin TX metal3 24.6 5.8 25.1 6.4
  pin RX_EN metal2 0.51 -2.01 0.91 -1.61
  pin TX_EN metal2 0.51 10.31 0.91 10.71
  pin VSS metal1 -0.05 4.0 0.25 4.5
  box values 16.985um 4.0um 17.185um 4.4um
  label GATE_RX FreeSans 0.1 0 0 0 c metal2
  box values 25.945um 4.0um 26.145um 4.4um
  label GATE_TX FreeSans 0.1 0 0 0 c metal2
}

# EXTBLOCK
# Each resistor's poly, grown by 0.18 um as the kit's own cell draws it.
source [file join [file dirname [info script]] extblock.tcl]

# Magic goes on after a failed command, so any error ends the run with a
# status that make sees.
if {[catch {
  draw
  gds write ortal_trsw
  add_extblock ortal_trsw.gds ortal_trsw $extblock
} problem]} {
  puts stderr "ortal_trsw.tcl: $problem"
  file delete ortal_trsw.gds
  exit 1
}
quit -noprompt
