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
