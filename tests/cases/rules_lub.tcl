source [file join [file dirname [info script]] rules_draw.tcl]

# CASES
# 19 and 21 um, the worst point at the far edge
draw_cell lub_19 {ndiff 0 0 1 1  psc 19 0 19.5 1}
draw_cell lub_21 {ndiff 0 0 1 1  psc 21 0 21.5 1}

# near end 1 um from the tie, far end 61 um
draw_cell lub_long {ndiff 0 0 60 1  psc 61 0 61.5 1}

# diagonal, 14 um in x and in y
draw_cell lub_diagonal {ndiff 0 0 1 1  psc 14 14 14.5 14.5}

# nearest of two ties, equal at x = 14
draw_cell lub_between {ndiff 0 0 30 1  psc -3 0 -2.5 1  psc 30.5 0 31 1}

# two areas at 13 and 18 um, in both orders
draw_cell lub_far_right {ndiff 0 0 1 1  psc -12.5 0 -12 1  ndiff 100 0 101 1  psc 118 0 118.5 1}
draw_cell lub_far_left {ndiff 0 0 1 1  psc -17.5 0 -17 1  ndiff 100 0 101 1  psc 113 0 113.5 1}

# P+ without a contact and a contacted P+ in a well are no ties
draw_cell lub_uncontacted {ndiff 0 0 1 1  psubdiff 2 0 2.5 1  psc 15 0 15.5 1}
draw_cell lub_well_tie {ndiff 0 0 1 1  nwell 1.5 -1 6 2  psc 2.5 0 3 1  psc 15 0 15.5 1}

# a tie contacted only at the far end of its bent strip
draw_cell lub_bent_tie {ndiff 0 0 1 1  psubdiff 2 0 2.5 30  psc 2 30 4 31}

# N+ under PWell block is judged, and P+ there is no tie
draw_cell lub_pwell_block {ndiff 0 0 1 1  pblock -1 -1 3 2  psc 2 0 2.5 1  psc 15 0 15.5 1}

# N+ in a well is not judged
draw_cell lub_ntap {ndiff 0 0 1 1  psc 5 0 5.5 1  nwell 49 -1 52 2  ndiff 50 0 51 1}

# no N+ at all, and N+ with no tie
draw_cell lub_no_nplus {psc 0 0 0.5 1}
draw_cell lub_untied {ndiff 0 0 1 1  psubdiff 5 0 5.5 1}

# HIERARCHY
# A strip turned a quarter, so that it runs from y = 0 to 30 at x = 0 to 1.
draw_cell lub_strip {ndiff 0 0 30 1}
load lub_rotate
box 0 0 0 0
getcell lub_strip 90
box 2um 0 2.5um 1um
paint psc
save lub_rotate

# Metal1 holds the bounding box, so that the flip moves N+ to y = 19 to 20.
draw_cell lub_flag {ndiff 0 0 1 1  metal1 0 0 1 20}
load lub_mirror
box 0 0 0 0
getcell lub_flag v
box 3um 0 3.5um 1um
paint psc
save lub_mirror

# The box sets the array's pitch, 10 um, so N+ reaches y = 21.
draw_cell lub_unit {ndiff 0 0 1 1}
load lub_array
box 0 0 0 0
getcell lub_unit
box 0 0 10um 10um
array 1 3
box 3um 0 3.5um 1um
paint psc
save lub_array

# LIBRARY
# Every case is placed in one top cell so that one GDS holds them all.
load rules_lub
set column 0
foreach name {lub_19 lub_21 lub_long lub_diagonal lub_between lub_far_right
    lub_far_left lub_uncontacted lub_bent_tie lub_well_tie lub_pwell_block lub_ntap lub_no_nplus lub_untied lub_rotate
    lub_mirror lub_array} {
  box [expr {$column * 200}]um 0 [expr {$column * 200}]um 0
  getcell $name
  incr column
}
gds write rules_lub
quit -noprompt
