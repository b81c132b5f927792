# SINGLE-TONE AMPLITUDE
set tone_deck [read_file [file join $root tests cases tone_known.spice]]
set tone_deck [string map [list ../../../tb/measure/tone.spice [file join $root tb measure tone.spice]] $tone_deck]
set output [lindex [run_ngspice $tone_deck tone_known] 1]

set value [figure $output tone_1ghz]
check tone_known [near $value 0.3 0.0015] "tone_1ghz=$value, expected 0.3"

set value [figure $output tone_1p5ghz]
check tone_other_frequency [near $value 0.1 0.0005] "tone_1p5ghz=$value, expected 0.1"

# A window past the end of the run leaves no amplitude, not the last one.
set value [figure $output tone_past_end]
check tone_window_past_end [expr {$value eq ""}] "tone_past_end='$value', expected none"

# MODEL BENCH READING
source [file join $root tb model.tcl]

set text "rf_step -40 0.00316 0.00293 0.00988\nnoise\nrf_step -20 0.0316 0.0293 0.0977\n"
set rows [step_rows $text rf_step 4]
check step_rows_known [expr {[llength $rows] == 2 && [lindex $rows 1 3] == 0.0977}] "rows=$rows"

check step_rows_missing [catch {step_rows "nothing here\n" rf_step 4}] "no rows must fail"
check step_rows_short [catch {step_rows "rf_step -40 0.00316 0.00293\n" rf_step 4}] "three values for four must fail"
check step_rows_garbled [catch {step_rows "rf_step -40 0.00316 nan 0.00988\n" rf_step 4}] "nan must fail"
check step_rows_error_text [catch {step_rows "rf_step -40 0.00316 Error: 0.00988\n" rf_step 4}] "error text must fail"

check printed_known [expr {[printed_value "x\nconversion_gain_db = 18.25\n" conversion_gain_db] == 18.25}] "value read"
check printed_missing [catch {printed_value "conversion_gain = 18.25\n" conversion_gain_db}] "missing must fail"
check printed_garbled [catch {printed_value "conversion_gain_db = 1a8\n" conversion_gain_db}] "garbled must fail"

# the difference is a magnitude, in both orders
check gain_error_model_high [near [gain_error 18.7 18.2] 0.5 1e-9] "model 0.5 dB over the chain"
check gain_error_model_low [near [gain_error 17.7 18.2] 0.5 1e-9] "model 0.5 dB under the chain"

# DECK WRITING
set folder [file join $root build tests write_deck]
file delete -force $folder
file mkdir $folder
set source [file join $folder source.spice]
set handle [open $source w]
puts $handle "title\nr1 a 0 1k\n.control\nforeach x \$tone_steps\nend\n.endc\n.end"
close $handle
write_deck $folder steps $source $root {header.spice cells.spice} {{set tone_steps = ( -40 -20 )}}
set lines [split [read_file [file join $folder steps.spice]] \n]
check write_deck_controls [expr {[lrange $lines 0 5] eq {title {.include header.spice} {.include cells.spice} {r1 a 0 1k} .control {set tone_steps = ( -40 -20 )}}}] \
  "deck begins '[join [lrange $lines 0 5] { | }]'"

set handle [open $source w]
puts $handle "title\nr1 a 0 1k\n.end"
close $handle
check write_deck_no_control [catch {write_deck $folder steps $source $root {} {{set tone_steps = ( -40 )}}}] \
  "controls for a deck without .control must fail"

# RF COMPRESSION DECK
# A stub front end of 25 ohm in series and 75 ohm to ground puts ANT at 4/3
# of half the EMF and RX at 3/4 of ANT, and its LNA is 3*v - 20*v^3, whose
# fundamental is 3*A - 15*A^3.
set stub ".subckt ortal_rx ant tx lop lon ifp ifn e1 g1 e2 g2 e3 e4 e5 v1 v2 v3 v4 vss
rseries ant rx 25
rshunt rx 0 75
blna lna_out 0 v=3*v(rx)-20*v(rx)*v(rx)*v(rx)
rifp ifp 0 1k
rifn ifn 0 1k
.ends"
set rf_deck [string map [list {.include $ROOT/spice/ortal_rx.spice} $stub] [read_file [file join $root tb compression_rf.spice]]]
set handle [open [file join $folder rf_stub.spice] w]
puts $handle $rf_deck
close $handle
set header [file join $folder rf_header.spice]
set handle [open $header w]
puts $handle ".param vdd=1.2"
close $handle
write_deck $folder compression_rf_stub [file join $folder rf_stub.spice] $root [list $header] {{set tone_steps = ( -40 -12.5 )}}
set status [catch {step_rows [simulate $folder compression_rf_stub] rf_step 5} rows]
set expected {}
foreach dbm {-40 -12.5} {
  set half_emf [dbm_amplitude $dbm]
  lappend expected [list $dbm $half_emf [expr {4.0 / 3.0 * $half_emf}] $half_emf [expr {3 * $half_emf - 15 * $half_emf ** 3}]]
}
set matched [expr {!$status && [llength $rows] == 2 && $rf_deck ne [read_file [file join $root tb compression_rf.spice]]}]
foreach row [expr {$matched ? $rows : {}}] want $expected {
  foreach value $row wanted $want {
    set matched [expr {$matched && [near $value $wanted [expr {1e-3 * abs($wanted)}]]}]
  }
}
check compression_rf_stub $matched "rows '$rows', expected '$expected'"

write_deck $folder compression_rf_no_steps [file join $folder rf_stub.spice] $root [list $header]
set status [catch {step_rows [simulate $folder compression_rf_no_steps] rf_step 5} message]
check compression_rf_no_steps $status "a deck without tone_steps must print no rows: $message"
