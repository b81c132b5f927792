source [file join [file dirname [info script]] rules_draw.tcl]

# CASES
# Lines are 5 um long unless the case is about the run.

# Metal1, 0.22 um beside a line wider than 0.3 um
draw_cell m1_gap_021 {metal1 0 0 1 5  metal1 1.21 0 1.71 5}
draw_cell m1_gap_023 {metal1 0 0 1 5  metal1 1.23 0 1.73 5}
draw_cell m1_across_021 {metal1 0 0 5 1  metal1 0 1.21 5 1.71}

# Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um
draw_cell m2_gap_023 {metal2 0 0 1 5  metal2 1.23 0 1.73 5}
draw_cell m2_gap_025 {metal2 0 0 1 5  metal2 1.25 0 1.75 5}
draw_cell m3_gap_023 {metal3 0 0 1 5  metal3 1.23 0 1.73 5}
draw_cell m4_gap_023 {metal4 0 0 1 5  metal4 1.23 0 1.73 5}
draw_cell m5_gap_023 {metal5 0 0 1 5  metal5 1.23 0 1.73 5}

# 0.6 um where width and run pass 10 um
draw_cell m3_gap_055 {metal3 0 0 12 12  metal3 12.55 0 24.55 12}
draw_cell m3_gap_065 {metal3 0 0 12 12  metal3 12.65 0 24.65 12}

# TopMetal2, 5 um beside a line wider than 5 um over a run above 50 um
draw_cell tm2_gap_49 {metal7 0 0 6 60  metal7 10.9 0 16.9 60}
draw_cell tm2_gap_51 {metal7 0 0 6 60  metal7 11.1 0 17.1 60}

# narrow beside wide, two narrow lines, and widths either side of 0.3 um
draw_cell m1_narrow_wide {metal1 0 0 1 5  metal1 1.2 0 1.4 5}
draw_cell m1_narrow_pair {metal1 0 0 0.25 5  metal1 0.45 0 0.7 5}
draw_cell m1_width_0300 {metal1 0 0 0.3 5  metal1 0.5 0 0.8 5}
draw_cell m1_width_0305 {metal1 0 0 0.305 5  metal1 0.505 0 0.805 5}

# runs of 0.9 and 1.1 um beside a long wide line
draw_cell m1_run_09 {metal1 0 0 1 5  metal1 1.2 2 1.7 2.9}
draw_cell m1_run_11 {metal1 0 0 1 5  metal1 1.2 2 1.7 3.1}

# margins of 0.03 and 0.01 um, in both orders
draw_cell m1_margins_ab {metal1 0 0 1 5  metal1 1.25 0 1.75 5  metal1 10 0 11 5  metal1 11.23 0 11.73 5}
draw_cell m1_margins_ba {metal1 0 0 1 5  metal1 1.23 0 1.73 5  metal1 10 0 11 5  metal1 11.25 0 11.75 5}

# two broken places, and lines on different layers
draw_cell m1_two_places {metal1 0 0 1 5  metal1 1.2 0 1.7 5  metal1 10 0 11 5  metal1 11.2 0 11.7 5}
draw_cell m1_m2_beside {metal1 0 0 1 5  metal2 1.2 0 1.7 5}

# a notch 0.2 um wide between the arms of one wide line
draw_cell m1_notch {metal1 0 0 2.2 1  metal1 0 1 1 6  metal1 1.2 1 2.2 6}

# LIBRARY
# Every case is placed in one top cell so that one GDS holds them all.
load rules_metal
set column 0
foreach name {m1_gap_021 m1_gap_023 m1_across_021 m2_gap_023 m2_gap_025 m3_gap_023 m4_gap_023
    m5_gap_023 m3_gap_055 m3_gap_065 tm2_gap_49 tm2_gap_51 m1_narrow_wide m1_narrow_pair
    m1_width_0300 m1_width_0305 m1_run_09 m1_run_11 m1_margins_ab m1_margins_ba m1_two_places
    m1_m2_beside m1_notch} {
  box [expr {$column * 100}]um 0 [expr {$column * 100}]um 0
  getcell $name
  incr column
}
gds write rules_metal

# the same cells again, each layer merged into polygons
gds merge true
gds write rules_metal_merged
quit -noprompt
