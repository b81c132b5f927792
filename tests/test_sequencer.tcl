# SEQUENCER BENCHES
# Both RTL benches run on copies of the sequencer under build/tests, with the
# planted fault applied as signoff applies it, and with changes whose effect
# is known. The reset test's counts are exact: with ready left out of the
# clear, ready is unknown in all 65 cases at the two checks with the clock
# still and at 4 + 8 clocks after them (910), an rx_en that is unknown until
# the switch step is unknown at the first 24 of the 40 clocks with ENABLE high
# (1560), and a clear by continuous assignment leaves the 7 outputs of the
# case with ENABLE low from time zero unknown at the two checks with the
# clock still (14).
set sequencer_patch [file join $root tests faults sequencer_clear_reset_only.patch]

# Copies the sequencer and its benches into build/tests/NAME and replaces
# each old text of the RTL by its new one. Old text that is missing is an
# error, so no case runs on the unchanged RTL by mistake.
proc sequencer_copy {name {edits {}}} {
  global root
  set folder [file join $root build tests $name]
  file delete -force $folder
  file mkdir [file join $folder rtl] [file join $folder tb]
  foreach path {rtl/ortal_sequencer.sv tb/sequencer_tb.sv tb/sequencer_reset.sv} {
    file copy [file join $root $path] [file join $folder $path]
  }
  set rtl [file join $folder rtl ortal_sequencer.sv]
  set text [read_file $rtl]
  foreach {old new} $edits {
    if {[string first $old $text] < 0} {
      error "no '$old' in the sequencer"
    }
    set text [string map [list $old $new] $text]
  }
  set handle [open $rtl w]
  puts -nonewline $handle $text
  close $handle
  return $folder
}

# Runs a bench in a copy as its command bench does, and returns its exit
# status and output.
proc sequencer_run {folder bench} {
  set previous [pwd]
  cd $folder
  set status [catch {exec sh -c "iverilog -g2012 -o $bench.vvp rtl/ortal_sequencer.sv tb/$bench.sv && vvp -n $bench.vvp" 2>@1} output]
  cd $previous
  return [list $status $output]
}

# CLEAN COPY
set folder [sequencer_copy sequencer_clean]
lassign [sequencer_run $folder sequencer_tb] status output
set value [figure $output failures]
check sequencer_tb_clean [expr {$status == 0 && $value ne "" && $value == 0}] "status=$status failures='$value', expected 0"
lassign [sequencer_run $folder sequencer_reset] status output
set value [figure $output unknown_outputs]
check sequencer_reset_clean [expr {$status == 0 && $value ne "" && $value == 0}] "status=$status unknown_outputs='$value', expected 0"

# PLANTED FAULT
set folder [sequencer_copy sequencer_fault]
set patched [expr {![catch {exec patch -p1 --fuzz=0 -d $folder -i $sequencer_patch 2>@1} patch_output]}]
check sequencer_fault_applies $patched "patch -p1 --fuzz=0: [string trim $patch_output]"
lassign [sequencer_run $folder sequencer_tb] status output
set value [figure $output failures]
check sequencer_fault_fails [expr {$patched && $status == 0 && $value ne "" && $value > 0}] "status=$status failures='$value', expected more than 0"

# ORDER AND TIMING FAULTS
# mixer_en and lo_en swapped, and a third synchroniser stage
set folder [sequencer_copy sequencer_swapped {
  "blocks_raised >= 2'd1);\n      lo_en" "blocks_raised >= 2'd2);\n      lo_en"
  "(state == BLOCKS_ON && blocks_raised >= 2'd2);\n      rx_en" "(state == BLOCKS_ON && blocks_raised >= 2'd1);\n      rx_en"
}]
lassign [sequencer_run $folder sequencer_tb] status output
set value [figure $output failures]
check sequencer_tb_swapped [expr {$status == 0 && $value ne "" && $value > 0}] "status=$status failures='$value', expected more than 0"

set folder [sequencer_copy sequencer_late {
  "logic \[1:0\] release_sync;" "logic \[2:0\] release_sync;"
  "{release_sync\[0\], 1'b1}" "{release_sync\[1:0\], 1'b1}"
  "assign running = release_sync\[1\];" "assign running = release_sync\[2\];"
}]
lassign [sequencer_run $folder sequencer_tb] status output
set value [figure $output failures]
check sequencer_tb_late [expr {$status == 0 && $value ne "" && $value > 0}] "status=$status failures='$value', expected more than 0"

# UNKNOWN OUTPUTS OF KNOWN COUNT
set folder [sequencer_copy sequencer_ready_not_cleared {
  "      rx_en            <= 1'b0;\n      ready            <= 1'b0;\n" "      rx_en            <= 1'b0;\n"
}]
lassign [sequencer_run $folder sequencer_reset] status output
set value [figure $output unknown_outputs]
check sequencer_reset_ready_not_cleared [expr {$status == 0 && $value ne "" && $value == 910}] "status=$status unknown_outputs='$value', expected 910"

set folder [sequencer_copy sequencer_rx_unknown {
  "rx_en            <= state >= SWITCH;" "rx_en            <= state >= SWITCH ? 1'b1 : 1'bx;"
}]
lassign [sequencer_run $folder sequencer_reset] status output
set value [figure $output unknown_outputs]
check sequencer_reset_rx_unknown [expr {$status == 0 && $value ne "" && $value == 1560}] "status=$status unknown_outputs='$value', expected 1560"

set folder [sequencer_copy sequencer_clear_assigned {
  "always_comb clear_n = rst_n & enable;" "assign clear_n = rst_n & enable;"
}]
lassign [sequencer_run $folder sequencer_reset] status output
set value [figure $output unknown_outputs]
check sequencer_reset_clear_assigned [expr {$status == 0 && $value ne "" && $value == 14}] "status=$status unknown_outputs='$value', expected 14"

# GARBLED AND MISSING RTL
# Neither bench may exit 0 or print its figure.
set folder [sequencer_copy sequencer_garbled {"endmodule" ""}]
foreach {bench name} {sequencer_tb failures sequencer_reset unknown_outputs} {
  lassign [sequencer_run $folder $bench] status output
  set value [figure $output $name]
  check ${bench}_garbled [expr {$status != 0 && $value eq ""}] "status=$status $name='$value', expected a failed run and no figure"
}

set folder [sequencer_copy sequencer_missing]
file delete [file join $folder rtl ortal_sequencer.sv]
foreach {bench name} {sequencer_tb failures sequencer_reset unknown_outputs} {
  lassign [sequencer_run $folder $bench] status output
  set value [figure $output $name]
  check ${bench}_missing [expr {$status != 0 && $value eq ""}] "status=$status $name='$value', expected a failed run and no figure"
}
