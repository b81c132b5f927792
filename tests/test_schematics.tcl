# SCHEMATIC SCRIPTS
set scratch [file join $root build tests schematics]
file delete -force $scratch
file mkdir $scratch

foreach cell {ortal_trsw ortal_lna ortal_mixer ortal_lobuf ortal_bias} {
  set status [catch {exec tclsh [file join $root xschem $cell.tcl] $scratch 2>@1} output]
  set detail [expr {$status == 0 ? "xschem/$cell.tcl ran" : [string trim $output]}]
  check schematic_${cell}_runs [expr {$status == 0}] $detail
  foreach extension {sch sym} {
    set written [file join $scratch $cell.$extension]
    set committed [file join $root xschem $cell.$extension]
    set same [expr {[file exists $written] && [read_file $written] eq [read_file $committed]}]
    check schematic_${cell}_$extension $same "$cell.$extension as committed"
  }
}
