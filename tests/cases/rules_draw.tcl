# Each case is a cell of painted boxes, given as layer x1 y1 x2 y2 in um.
proc draw_cell {name shapes} {
  load $name
  foreach {layer x1 y1 x2 y2} $shapes {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
  }
  save $name
}
