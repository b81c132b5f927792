# LAYOUT RULE CHECK
set rules_script [file join $root layout rules.tcl]
set rules_folder [file join $root build tests rules]
file delete -force $rules_folder
file mkdir $rules_folder

# Magic writes the case's GDS into the scratch folder.
proc rules_draw {case} {
  global root rules_folder
  set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
  set previous [pwd]
  cd $rules_folder
  catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root tests cases $case.tcl] </dev/null 2>@1}
  cd $previous
  return [file join $rules_folder $case.gds]
}

proc rules_run {gds cell} {
  global rules_script
  set status [catch {exec tclsh $rules_script $gds $cell 2>@1} output]
  list $status $output
}

# Passes when the run succeeds and each figure lies within its tolerance.
proc rules_expect {name gds cell expected} {
  lassign [rules_run $gds $cell] status output
  set good [expr {$status == 0}]
  set seen {}
  foreach {figure_name target} $expected {
    lassign $target value tolerance
    set measured [figure $output $figure_name]
    if {![near $measured $value $tolerance]} {
      set good 0
    }
    lappend seen "$figure_name=$measured (expected $value)"
  }
  check $name $good "exit $status, [join $seen {, }]"
}

# Passes when the run fails and prints no figure at all.
proc rules_refused {name gds cell} {
  lassign [rules_run $gds $cell] status output
  set figures [regexp -all -line {^\s*\w+\s*=\s*[-+0-9.eE]+\s*$} $output]
  check $name [expr {$status != 0 && $figures == 0}] "exit $status, $figures figures"
}

# LATCH-UP CASES
set lub_gds [rules_draw rules_lub]
check rules_draw_lub [file exists $lub_gds] "[file tail $lub_gds] exists: [file exists $lub_gds]"
rules_expect rules_lub_19 $lub_gds lub_19 {lub_worst_um {19.0 0.005} nplus_area_um2 {1.0 0.001} substrate_ties {1 0}}
rules_expect rules_lub_21 $lub_gds lub_21 {lub_worst_um {21.0 0.005}}
rules_expect rules_lub_long $lub_gds lub_long {lub_worst_um {61.0 0.005} nplus_area_um2 {60.0 0.001}}
rules_expect rules_lub_diagonal $lub_gds lub_diagonal {lub_worst_um {19.799 0.005}}
rules_expect rules_lub_between $lub_gds lub_between {lub_worst_um {16.5 0.005} substrate_ties {2 0}}
rules_expect rules_lub_far_right $lub_gds lub_far_right {lub_worst_um {18.0 0.005}}
rules_expect rules_lub_far_left $lub_gds lub_far_left {lub_worst_um {18.0 0.005}}
rules_expect rules_lub_uncontacted $lub_gds lub_uncontacted {lub_worst_um {15.0 0.005} substrate_ties {1 0}}
rules_expect rules_lub_bent_tie $lub_gds lub_bent_tie {lub_worst_um {2.0 0.005} substrate_ties {1 0}}
rules_expect rules_lub_well_tie $lub_gds lub_well_tie {lub_worst_um {15.0 0.005} substrate_ties {1 0}}
rules_expect rules_lub_pwell_block $lub_gds lub_pwell_block {lub_worst_um {15.0 0.005} substrate_ties {1 0}}
rules_expect rules_lub_ntap $lub_gds lub_ntap {lub_worst_um {5.0 0.005} nplus_area_um2 {1.0 0.001}}
rules_expect rules_lub_no_nplus $lub_gds lub_no_nplus {lub_worst_um {0 0} nplus_area_um2 {0 0}}
rules_refused rules_lub_untied $lub_gds lub_untied

# placed turned, flipped and arrayed
rules_expect rules_lub_rotate $lub_gds lub_rotate {lub_worst_um {29.069 0.005}}
rules_expect rules_lub_mirror $lub_gds lub_mirror {lub_worst_um {19.235 0.005}}
rules_expect rules_lub_array $lub_gds lub_array {lub_worst_um {20.224 0.005} nplus_area_um2 {3.0 0.001}}

# WIDE-METAL CASES
set metal_gds [rules_draw rules_metal]
check rules_draw_metal [file exists $metal_gds] "[file tail $metal_gds] exists: [file exists $metal_gds]"
foreach {cell errors margin layer} {
  m1_gap_021     1 -0.010 metal1
  m1_gap_023     0  0.010 metal1
  m1_across_021  1 -0.010 metal1
  m2_gap_023     1 -0.010 metal2
  m2_gap_025     0  0.010 metal2
  m3_gap_023     1 -0.010 metal3
  m4_gap_023     1 -0.010 metal4
  m5_gap_023     1 -0.010 metal5
  m3_gap_055     1 -0.050 metal3
  m3_gap_065     0  0.050 metal3
  tm2_gap_49     1 -0.100 topmetal2
  tm2_gap_51     0  0.100 topmetal2
  m1_narrow_wide 1 -0.020 metal1
  m1_narrow_pair 0  1.000 metal1
  m1_width_0300  0  1.000 metal1
  m1_width_0305  1 -0.020 metal1
  m1_run_09      0  1.000 metal1
  m1_run_11      1 -0.020 metal1
  m1_margins_ab  0  0.010 metal1
  m1_margins_ba  0  0.010 metal1
  m1_two_places  2 -0.020 metal1
  m1_m2_beside   0  1.000 metal1
  m1_notch       1 -0.020 metal1
} {
  rules_expect rules_$cell $metal_gds $cell [list wide_metal_errors [list $errors 0] \
    ${layer}_wide_errors [list $errors 0] wide_metal_margin_um [list $margin 0.0005]]
}

# merged polygons read as their rectangles
set merged_gds [file join $rules_folder rules_metal_merged.gds]
rules_expect rules_merged_notch $merged_gds m1_notch {wide_metal_errors {1 0} wide_metal_margin_um {-0.020 0.0005}}
rules_expect rules_merged_two_places $merged_gds m1_two_places {wide_metal_errors {2 0} wide_metal_margin_um {-0.020 0.0005}}

# INPUTS THAT MUST FAIL
rules_refused rules_missing_file [file join $rules_folder absent.gds] lub_19
rules_refused rules_missing_cell $lub_gds lub_absent

set text_file [file join $rules_folder text.gds]
set handle [open $text_file w]
puts $handle "lub_19 is not a stream file"
close $handle
rules_refused rules_text_file $text_file lub_19

set handle [open $lub_gds rb]
set stream [read $handle]
close $handle

set truncated [file join $rules_folder truncated.gds]
set handle [open $truncated wb]
puts -nonewline $handle [string range $stream 0 [expr {[string length $stream] / 2}]]
close $handle
rules_refused rules_truncated $truncated lub_19

# the first BOUNDARY turned into type 0x24, which the reader does not know
set unknown [file join $rules_folder unknown_record.gds]
set position [string first "\x00\x04\x08\x00" $stream [string first "\x06\x06" $stream]]
set handle [open $unknown wb]
puts -nonewline $handle [string replace $stream [expr {$position + 2}] [expr {$position + 2}] "\x24"]
close $handle
rules_refused rules_unknown_record $unknown lub_19

# lub_rotate placing a structure that the file lacks
set lacking [file join $rules_folder lacking_child.gds]
set handle [open $lacking wb]
puts -nonewline $handle [string map [list "\x12\x06lub_strip" "\x12\x06lub_strop"] $stream]
close $handle
rules_refused rules_missing_child $lacking lub_rotate

# NETLIST CROSS-CHECK
# The drawn switch against its own extraction, then against a netlist with a
# port that the layout does not label, and against no netlist at all.
set switch_gds [file join $root build layout ortal_trsw.gds]
set switch_netlist [file join $root build layout ortal_trsw.extracted.spice]
set status [catch {exec tclsh $rules_script $switch_gds ortal_trsw $switch_netlist 2>@1} output]
set worst [figure $output lub_worst_um]
check rules_netlist_ports [expr {$status == 0 && $worst ne ""}] "exit $status, lub_worst_um=$worst"

set extra [file join $rules_folder extra_port.spice]
set handle [open $extra w]
puts $handle ".subckt ortal_trsw ANT RX TX RX_EN TX_EN VSS SPARE\n.ends"
close $handle
set status [catch {exec tclsh $rules_script $switch_gds ortal_trsw $extra 2>@1} output]
set figures [regexp -all -line {^\s*\w+\s*=\s*[-+0-9.eE]+\s*$} $output]
check rules_netlist_unlabelled_port [expr {$status != 0 && $figures == 0}] "exit $status, $figures figures"

set status [catch {exec tclsh $rules_script $switch_gds ortal_trsw [file join $rules_folder none.spice] 2>@1} output]
set figures [regexp -all -line {^\s*\w+\s*=\s*[-+0-9.eE]+\s*$} $output]
check rules_netlist_missing [expr {$status != 0 && $figures == 0}] "exit $status, $figures figures"
