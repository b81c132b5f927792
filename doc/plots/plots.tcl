if {[llength $argv] != 3} {
  puts stderr "usage: tclsh doc/plots/plots.tcl ROOT RUN_FOLDER MODEL_RUN_FOLDER"
  exit 2
}
lassign $argv root_argument run_argument model_argument
set root [file normalize $root_argument]
set run [file normalize $run_argument]
set model_run [file normalize $model_argument]
set params [file join $model_run params.spice]
set plots [file join $root doc plots]

if {![info exists env(PDK_ROOT)]} {
  set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PYTHON_EXE)]} {
  set env(PYTHON_EXE) /opt/eda/bin/python3
}

# simulate, printed_value, step_rows, check_number and write_spiceinit
source [file join $root tb model.tcl]

# OUTPUTS
# Each PNG is committed beside this script, which alone writes it. They are
# drawn in the run folder and copied at the end, so a failed run leaves the
# committed ones as they were.
set outputs {s11_nf.png gain_compression.png wakeup_currents.png layout_ortal_trsw.png layout_ortal_lna.png}

# INPUTS
proc need_file {path hint} {
  if {![file isfile $path]} {
    puts stderr "plots: missing $path ($hint)"
    exit 1
  }
}

set extracted {ortal_trsw ortal_lna}
foreach cell $extracted {
  need_file [file join $root build layout $cell.gds] "run make layout"
}
need_file [file join $root build rtl ortal_sequencer_cosim.so] "run make cosim"
need_file [file join $root build model ortal_rx.osdi] "run make model"
# The model bench's run at tt holds signoff's own header and netlists for
# that corner beside the fitted parameters, so every deck here uses them.
foreach name {header.spice cells.spice params.spice} {
  need_file [file join $model_run $name] "the model bench writes it: signoff sim signoff/ortal.toml model --corner tt"
}
set handle [open [file join $model_run header.spice]]
set corner_line [gets $handle]
close $handle
if {$corner_line ne "* tt"} {
  puts stderr "plots: [file join $model_run header.spice] is not the header of tt"
  exit 1
}

set handle [open $params]
set params_text [read $handle]
close $handle
foreach name {input_a1 input_a3 switch_a1 switch_a3 lna_a1 lna_a3 mixer_a1 mixer_a3 if_pole} {
  if {![regexp "\[ \t\]$name=(\\S+)" $params_text -> value] || ![string is double -strict $value]} {
    puts stderr "plots: $params has no number for $name"
    exit 1
  }
}

set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
need_file $stdcells "the kit's standard cells"
set layer_properties [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
need_file $layer_properties "the kit's KLayout layer properties"
foreach tool {ngspice gnuplot} {
  if {[auto_execok $tool] eq ""} {
    puts stderr "plots: $tool is not installed (gnuplot comes with the Debian package gnuplot-nox)"
    exit 1
  }
}

set drawn [file join $run png]
file delete -force $drawn
file mkdir $drawn

# RUN NAME
# The PNGs themselves are left out, so a second run on the same tree gives
# the same name.
proc run_name {root} {
  if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    return "plots.tcl outside git"
  }
  if {[catch {exec git -C $root status --porcelain -- . ":!doc/plots/*.png"} changes] || $changes ne ""} {
    return "plots.tcl on commit $commit with uncommitted changes"
  }
  return "plots.tcl on commit $commit"
}
set run_name [run_name $root]

# DECKS
proc read_text {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# ngspice reads no $ROOT, and an included file may hold one too (the
# sequencer harness names its d_cosim library so), so project includes are
# copied in whole.
proc expand_includes {text root} {
  set lines {}
  foreach line [split $text \n] {
    if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
      lappend lines [expand_includes [read_text [file join $root $path]] $root]
    } else {
      lappend lines [string map [list {$ROOT} $root] $line]
    }
  }
  return [join $lines \n]
}

proc write_plot_deck {folder name root includes} {
  set lines [split [read_text [file join $root doc plots $name.spice]] \n]
  set text [lindex $lines 0]\n
  foreach include $includes {
    append text ".include $include\n"
  }
  append text [expand_includes [join [lrange $lines 1 end] \n] $root]
  set handle [open [file join $folder $name.spice] w]
  puts $handle $text
  close $handle
}

# WRDATA FILES
proc read_rows {path count} {
  if {![file isfile $path]} {
    error "$path was not written"
  }
  set rows {}
  foreach line [lrange [split [read_text $path] \n] 1 end] {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] == 0} {
      continue
    }
    if {[llength $values] != $count} {
      error "$path: expected $count values, got '$line'"
    }
    foreach value $values {
      check_number $path $value
    }
    lappend rows $values
  }
  if {[llength $rows] < 2} {
    error "$path: fewer than two rows"
  }
  return $rows
}

proc write_rows {path rows} {
  set handle [open $path w]
  foreach row $rows {
    puts $handle [join $row " "]
  }
  close $handle
}

# GNUPLOT
proc gnuplot {folder name script} {
  set path [file join $folder $name.gp]
  set handle [open $path w]
  fconfigure $handle -encoding utf-8
  puts $handle $script
  close $handle
  if {[catch {exec gnuplot $path 2>@1} output]} {
    error "gnuplot failed on $path: $output"
  }
}

proc terminal {folder name {height 450}} {
  return "set terminal pngcairo size 720,$height font 'sans,10' noenhanced\nset output '[file join $folder $name]'"
}

# The caption names the source and the run, on the PNG and on stdout.
proc caption {name lines} {
  global run_name
  lappend lines $run_name
  puts "$name: [join $lines {, }]"
  set margin [expr {4 + [llength $lines]}]
  set top [expr {0.8 + 0.9 * ([llength $lines] - 1)}]
  return "set bmargin $margin\nset label 100 \"[join $lines {\n}]\" at character 1, character $top font 'sans,8'"
}

proc relative {root path} {
  set prefix $root/
  if {[string first $prefix $path] == 0} {
    return [string range $path [string length $prefix] end]
  }
  return $path
}

set micro \u00b5
set conditions "tt, 1.2 V, 27 C"
set core "switch and LNA from their extraction (fingers merged), mixer, LO buffer and bias from the schematic"

write_spiceinit $run
file copy -force [file join $model_run header.spice] [file join $run header.spice]
file copy -force [file join $model_run cells.spice] [file join $run cells.spice]

# S11 AND NOISE FIGURE
write_plot_deck $run s11_nf_sweep $root [list header.spice cells.spice]
set output [simulate $run s11_nf_sweep]
set nf_centre [printed_value $output nf_2g44_db]
set s11_worst [printed_value $output s11_db]
write_rows [file join $run nf_sweep.dat] [read_rows [file join $run nf_sweep.txt] 2]
write_rows [file join $run s11_sweep.dat] [read_rows [file join $run s11_sweep.txt] 2]
gnuplot $run s11_nf "
[terminal $drawn s11_nf.png]
set title 'Ortal switch and LNA, S11 and noise figure ($conditions)'
set xlabel 'Frequency (GHz)'
set ylabel 'S11 (dB)'
set y2label 'Noise figure (dB)'
set xrange \[2.30:2.60\]
set yrange \[-14:-6\]
set y2range \[3:7\]
set ytics nomirror
set y2tics
set grid
set key bottom right opaque box
set object 1 rectangle from 2.40, graph 0 to 2.48, graph 1 behind fillcolor rgb '#e4ecf7' fillstyle solid noborder
set label 1 '2.40 to 2.48 GHz' at 2.44, graph 0.95 center
set arrow 1 from graph 0, first -7 to graph 1, first -7 nohead dashtype 2 linecolor rgb '#1f5fa8'
set label 2 'S11 limit' at graph 0.99, first -7 right offset 0, 0.6 textcolor rgb '#1f5fa8'
set arrow 2 from graph 0, second 6 to graph 1, second 6 nohead dashtype 2 linecolor rgb '#c0392b'
set label 3 'noise figure limit' at graph 0.99, second 6 right offset 0, 0.6 textcolor rgb '#c0392b'
[caption s11_nf.png [list $core "noise figure of the switch and LNA at LNA_OUT"]]
plot '[file join $run s11_sweep.dat]' using (\$1/1e9):2 axes x1y1 with lines linewidth 2 linecolor rgb '#1f5fa8' \\
       title sprintf('S11, worst in band %.2f dB', $s11_worst), \\
     '[file join $run nf_sweep.dat]' using (\$1/1e9):2 axes x1y2 with lines linewidth 2 linecolor rgb '#c0392b' \\
       title sprintf('Noise figure, %.2f dB at 2.44 GHz', $nf_centre)
"

# WAKE-UP CURRENTS
write_plot_deck $run wakeup_currents $root [list header.spice cells.spice $stdcells]
set output [simulate $run wakeup_currents]
set ready_us [printed_value $output ready_us]
set wake_energy_nj [printed_value $output wake_energy_nj]
puts "wakeup_currents.png: wake-up energy of the analog blocks to READY [format %.2f $wake_energy_nj] nJ"
set rows {}
foreach row [read_rows [file join $run wakeup_currents.txt] 6] {
  lappend rows [lrange $row 1 end]
}
write_rows [file join $run wakeup_currents.dat] $rows
set current_tics {}
foreach {label value} {1 1e-6 10 1e-5 100 1e-4 1 1e-3 10 1e-2 100 1e-1 1 1 10 10 100 100} unit [list nA nA nA ${micro}A ${micro}A ${micro}A mA mA mA] {
  lappend current_tics "'$label $unit' $value"
}
gnuplot $run wakeup_currents "
[terminal $drawn wakeup_currents.png]
set title 'Ortal block supply currents through a wake-up from sleep ($conditions)'
set xlabel 'Time from ENABLE rising (${micro}s)'
set ylabel 'Supply current'
set logscale y
set yrange \[1e-6:100\]
set ytics ([join $current_tics {, }])
set xrange \[-0.1:1.5\]
set grid
set key top left opaque box
set arrow 1 from 0, graph 0 to 0, graph 1 nohead dashtype 2 linecolor rgb '#555555'
set arrow 2 from $ready_us, graph 0 to $ready_us, graph 1 nohead dashtype 2 linecolor rgb '#555555'
set label 1 sprintf('READY at %.3f ${micro}s', $ready_us) at $ready_us, graph 0.06 offset 0.5, 0
[caption wakeup_currents.png [list "whole circuit with the sequencer in d_cosim" $core]]
data = '[file join $run wakeup_currents.dat]'
plot data using 1:2 with lines linewidth 2 title 'Bias', \\
     data using 1:3 with lines linewidth 2 title 'LNA', \\
     data using 1:4 with lines linewidth 2 title 'Mixer', \\
     data using 1:5 with lines linewidth 2 title 'LO buffer'
"

# MODEL GAIN COMPRESSION
file copy -force $params [file join $run params.spice]
write_plot_deck $run gain_compression $root {}
set steps [step_rows [simulate $run gain_compression] gain_step 2]
write_rows [file join $run gain_compression.dat] $steps

lassign [lindex $steps 0] lowest_dbm small_signal_db
set highest_dbm [lindex $steps end 0]
gnuplot $run gain_compression "
[terminal $drawn gain_compression.png]
set title 'Ortal conversion gain against input power, Verilog-A model ($conditions)'
set xlabel 'Available input power at the antenna (dBm)'
set ylabel 'Conversion gain, antenna to IF (dB)'
set xrange \[$lowest_dbm:$highest_dbm\]
set grid
set key bottom left opaque box
[caption gain_compression.png [list "Verilog-A model model/ortal_rx.va, 2.442 GHz tone, LO at 2.440 GHz" "fits of the model bench at tt (signoff sim signoff/ortal.toml model) in [relative $root $params]"]]
plot '[file join $run gain_compression.dat]' using 1:2 with linespoints linewidth 2 pointtype 7 pointsize 0.6 linecolor rgb '#1f5fa8' \\
  title sprintf('Model, %.2f dB at %g dBm', $small_signal_db, $lowest_dbm)
"

# LAYOUTS
set render {
import sys
import klayout.lay as lay

gds, properties, image, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
box = view.cellview(index).cell.dbbox()
height = round(width * box.height() / box.width())
view.save_image_with_options(image, width, height, 0, 1, 0, box, False)
print(view.cellview(index).cell.name, box.left, box.bottom, box.right, box.top, width, height)
}
set handle [open [file join $run render_layout.py] w]
puts $handle $render
close $handle

foreach cell $extracted {
  set gds [file join $root build layout $cell.gds]
  set picture [file join $run $cell.png]
  lassign [exec $env(PYTHON_EXE) [file join $run render_layout.py] $gds $layer_properties $picture 520] \
    top_cell left bottom right top width height
  if {$top_cell ne $cell} {
    error "$gds: top cell is $top_cell, not $cell"
  }
  set size_x [expr {$right - $left}]
  set size_y [expr {$top - $bottom}]
  set canvas_height [expr {min(500, max(300, round(120 + 640.0 * $size_y / $size_x)))}]
  gnuplot $run layout_$cell "
[terminal $drawn layout_$cell.png $canvas_height]
set title sprintf('$cell layout, %.2f \u00d7 %.2f ${micro}m (%.0f ${micro}m\u00b2)', $size_x, $size_y, $size_x * $size_y)
set size ratio -1
set xrange \[$left:$right\]
set yrange \[$bottom:$top\]
set xlabel 'x (${micro}m)'
set ylabel 'y (${micro}m)'
set tics out
[caption layout_$cell.png [list "drawn layout [relative $root $gds] from layout/$cell.tcl"]]
plot '$picture' binary filetype=png dx=$size_x/$width dy=$size_y/$height origin=($left,$bottom) with rgbimage notitle
"
}

# COPY TO DOC/PLOTS
foreach name $outputs {
  need_file [file join $drawn $name] "not drawn"
}
foreach name $outputs {
  file copy -force [file join $drawn $name] [file join $plots $name]
}
