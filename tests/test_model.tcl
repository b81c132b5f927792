# CUBIC FIT
source [file join $root model fit.tcl]

proc cubic_outputs {inputs a1 a3 {errors {}}} {
  set outputs {}
  foreach input $inputs error $errors {
    if {$error eq ""} {
      set error 0.0
    }
    lappend outputs [expr {($a1 * $input + 0.75 * $a3 * $input ** 3) * (1.0 + $error)}]
  }
  return $outputs
}

foreach {name inputs a1 a3} {
  fit_compressive {0.01 0.03 0.05 0.08 0.1} 4.0 -20.0
  fit_expansive {0.05 0.1 0.2 0.3 0.4} 0.9 2.0
} {
  set outputs [cubic_outputs $inputs $a1 $a3]
  foreach {order fit_inputs fit_outputs} [list rising $inputs $outputs falling [lreverse $inputs] [lreverse $outputs]] {
    lassign [fit_cubic $fit_inputs $fit_outputs] fitted_a1 fitted_a3
    check ${name}_$order [expr {[near $fitted_a1 $a1 1e-6] && [near $fitted_a3 $a3 1e-4]}] \
      "a1=$fitted_a1 a3=$fitted_a3, expected $a1 $a3"
  }
}

# Errors of a few tenths of a percent move a3 by about 2%.
set inputs {0.02 0.05 0.1 0.15 0.2}
lassign [fit_cubic $inputs [cubic_outputs $inputs 4.0 -20.0 {0.002 -0.002 0.001 -0.001 0.002}]] fitted_a1 fitted_a3
check fit_small_errors [expr {[near $fitted_a1 4.0 0.02] && [near $fitted_a3 -20.0 1.0]}] \
  "a1=$fitted_a1 a3=$fitted_a3, expected 4 -20 within 0.02 and 1"

foreach {name inputs outputs} {
  fit_empty {} {}
  fit_unequal_lengths {0.01 0.02 0.03} {0.04 0.08}
  fit_garbled {0.01 abc 0.03} {0.04 0.08 0.12}
  fit_not_a_number {0.01 0.02 0.03} {0.04 nan 0.12}
  fit_single_point {0.01} {0.04}
  fit_negative {0.01 -0.02 0.03} {0.04 0.08 0.12}
  fit_equal_inputs {0.02 0.02} {0.08 0.08}
} {
  set raised [catch {fit_cubic $inputs $outputs} message]
  check $name $raised "fit_cubic '$inputs' '$outputs': [expr {$raised ? $message : {no error}}]"
}

# COMPRESSION
# a1 = 4 and a3 = -20 give gains 3.9985 at 0.01 and 3.85 at 0.1, so 0.3287 dB.
set inputs {0.01 0.05 0.1}
set outputs [cubic_outputs $inputs 4.0 -20.0]
foreach {order fit_inputs fit_outputs} [list rising $inputs $outputs falling [lreverse $inputs] [lreverse $outputs] \
  middle_first {0.05 0.1 0.01} [cubic_outputs {0.05 0.1 0.01} 4.0 -20.0]] {
  set value [compression_db $fit_inputs $fit_outputs]
  check compression_db_$order [near $value 0.328727 1e-5] "compression_db=$value, expected 0.328727"
}

set value [compression_db {0.05 0.4} [cubic_outputs {0.05 0.4} 0.9 2.0]]
check compression_db_expansive [near $value -2.017131 1e-5] "compression_db=$value, expected -2.017131"

foreach {name inputs outputs} {
  compression_db_single_step {0.01} {0.04}
  compression_db_unequal_lengths {0.01 0.02} {0.04}
  compression_db_garbled {0.01 0.02} {0.04 x}
  compression_db_zero_output {0.01 0.02} {0.04 0}
} {
  check $name [catch {compression_db $inputs $outputs}] "compression_db '$inputs' '$outputs' must fail"
}

# A^2 = 4/3 * 4/20 * (1 - 10^(-0.5/20)) for 0.5 dB, and 10^(-1/20) for 1 dB.
set value [compression_amplitude 4 -20 0.5]
check compression_amplitude_half_db [near $value 0.1221356 1e-6] "compression_amplitude=$value, expected 0.1221356"
set value [compression_amplitude 4 -20 1.0]
check compression_amplitude_one_db [near $value 0.1702931 1e-6] "compression_amplitude=$value, expected 0.1702931"
set gain [expr {20 * log10((4 - 15 * 0.1221356 ** 2) / 4)}]
check compression_amplitude_cubic_gain [near $gain -0.5 1e-5] "gain at the amplitude $gain dB, expected -0.5"

foreach {name a1 a3 decibels} {
  compression_amplitude_expansive 0.9 2.0 0.5
  compression_amplitude_linear 4 0 0.5
  compression_amplitude_negative_gain -4 -20 0.5
  compression_amplitude_garbled 4 -2x 0.5
  compression_amplitude_no_compression 4 -20 0
} {
  check $name [catch {compression_amplitude $a1 $a3 $decibels}] "compression_amplitude $a1 $a3 $decibels must fail"
}

# TOP STEP
# The sources are twice the block's inputs, as half EMF against EMF, so the
# top step is twice the cubic's 0.5 dB amplitude of 0.1221356.
set inputs {0.01 0.03 0.06}
set outputs [cubic_outputs $inputs 4.0 -20.0]
set sources [lmap input $inputs {expr {2 * $input}}]
foreach {order step_sources step_inputs step_outputs} [list rising $sources $inputs $outputs \
  falling [lreverse $sources] [lreverse $inputs] [lreverse $outputs]] {
  set value [top_step $step_sources $step_inputs $step_outputs 1.0]
  check top_step_$order [near $value 0.2442712 1e-6] "top_step=$value, expected 0.2442712"
}

set value [top_step $sources $inputs $outputs 0.2]
check top_step_ceiling [expr {$value == 0.2}] "top_step=$value, expected the ceiling 0.2"

set value [top_step $sources $inputs [cubic_outputs $inputs 0.9 2.0] 0.2]
check top_step_expansive [expr {$value == 0.2}] "top_step=$value, expected the ceiling 0.2"

# Fifth-order terms of either sign move the compression at the top step only a
# little from 0.5 dB: the fundamental of a5*x^5 is (5/8)*a5*A^5.
proc quintic_outputs {inputs a1 a3 a5} {
  lmap input $inputs {expr {$a1 * $input + 0.75 * $a3 * $input ** 3 + 0.625 * $a5 * $input ** 5}}
}
foreach {name inputs ceiling a1 a3 a5} {
  top_step_quintic_compressive {0.03 0.1} 0.2 2.62 -13.0 -150.0
  top_step_quintic_expansive {0.003 0.03 0.045 0.056} 0.1 3.1 -44.0 600.0
} {
  set top [top_step $inputs $inputs [quintic_outputs $inputs $a1 $a3 $a5] $ceiling]
  set steps [concat $inputs $top]
  set value [compression_db $steps [quintic_outputs $steps $a1 $a3 $a5]]
  check $name [expr {$top < $ceiling && [near $value 0.5 0.03]}] "top_step=$top with compression $value dB, expected 0.5 dB within 0.03"
}

set inputs {0.01 0.03 0.06}
set outputs [cubic_outputs $inputs 4.0 -20.0]
foreach {name sources inputs outputs ceiling} [list \
  top_step_lower_steps_compressed {0.01 0.1 0.15} {0.01 0.1 0.15} [cubic_outputs {0.01 0.1 0.15} 4.0 -20.0] 1.0 \
  top_step_ceiling_below_steps {0.02 0.06 0.12} $inputs $outputs 0.1 \
  top_step_unequal_lengths {0.02 0.06} $inputs $outputs 1.0 \
  top_step_garbled_source {0.02 abc 0.12} $inputs $outputs 1.0 \
  top_step_garbled_output {0.02 0.06 0.12} $inputs {0.04 0.12 nan} 1.0 \
  top_step_no_steps {} {} {} 1.0 \
] {
  check $name [catch {top_step $sources $inputs $outputs $ceiling}] "top_step '$sources' '$inputs' '$outputs' $ceiling must fail"
}

# INTERCEPTS AND POWER
set value [iip3_amplitude 4 -60]
check iip3_lna [near $value 0.298142 1e-6] "iip3_amplitude=$value, expected 0.298142"

set value [iip3_amplitude 2.5 15]
check iip3_expansive [near $value 0.471405 1e-6] "iip3_amplitude=$value, expected 0.471405"

check iip3_linear [catch {iip3_amplitude 4 0}] "iip3_amplitude with a3 = 0 must fail"

# 1/A^2 = 1/0.0888889 + 16/0.222222 = 83.25, and 1/0.222222 + 6.25/0.0888889 = 74.8125
set value [cascade_iip3_amplitude {4 -60 2.5 -15}]
check cascade_lna_first [near $value 0.1095993 1e-6] "cascade_iip3_amplitude=$value, expected 0.1095993"

set value [cascade_iip3_amplitude {2.5 -15 4 -60}]
check cascade_mixer_first [near $value 0.1156147 1e-6] "cascade_iip3_amplitude=$value, expected 0.1156147"

check cascade_linear [catch {cascade_iip3_amplitude {4 0 2.5 0}}] "cascade_iip3_amplitude with every a3 = 0 must fail"

set value [amplitude_dbm 0.1]
check amplitude_dbm [near $value -10.0 1e-9] "amplitude_dbm 0.1 = $value, expected -10"

set value [dbm_amplitude -40]
check dbm_amplitude [near $value 0.00316228 1e-8] "dbm_amplitude -40 = $value, expected 0.00316228"

# MODEL
set model_osdi [file join $root build tests model_osdi ortal_rx.osdi]
file delete -force [file dirname $model_osdi]
file mkdir [file dirname $model_osdi]
set built [expr {![catch {exec openvaf --target_cpu generic [file join $root model ortal_rx.va] -o $model_osdi 2>@1} message]}]
set message [string trim [regsub -all {\x1b\[[0-9;]*m} $message ""]]
check model_builds [expr {$built && [file exists $model_osdi]}] "openvaf: $message"

set model_text [read_file [file join $root model ortal_rx.va]]
set banned [regexp -all -inline {\m(?:cross|above|timer|transition|idtmod|absdelay|last_crossing)\s*\(|\$bound_step|@\s*\(} $model_text]
check model_continuous_time [expr {$banned eq ""}] "event or delay constructs in the model: '$banned'"

# TONES DECK
set model_deck [string map [list {$ROOT/build/model/ortal_rx.osdi} $model_osdi {$ROOT} $root] \
  [read_file [file join $root tb model_tones.spice]]]
set typical_params {vdd 1.2 rin 50 input_a1 1.1 input_a3 0.5 switch_a1 0.9 switch_a3 -0.1
  lna_a1 4 lna_a3 -60 mixer_a1 2.5 mixer_a3 -15 if_pole 30e6 lo_knee 0.05 if_cm 0.6}

proc model_run {name changes {deck ""} {params_line ""}} {
  global root model_deck typical_params
  if {$deck eq ""} {
    set deck $model_deck
  }
  if {$params_line eq ""} {
    set params [dict merge $typical_params $changes]
    set params_line .param
    dict for {key value} $params {
      append params_line " $key=$value"
    }
  }
  set folder [file join $root build tests $name]
  file delete -force $folder
  file mkdir $folder
  foreach {file text} [list model_tones.spice $deck params.spice $params_line] {
    set handle [open [file join $folder $file] w]
    puts $handle $text
    close $handle
  }
  set previous [pwd]
  cd $folder
  set status [catch {exec ngspice -b model_tones.spice 2>@1} output]
  cd $previous
  return [list $status $output]
}

# Gain of one IF period from rest through the pole, whose 2 MHz loss the
# model gives back: a1 * (1 - 2 tau (1 - exp(-T/tau)) / (T (1 + (w tau)^2))),
# less the single-tone compression (A/A_iip3)^2 at -40 dBm.
proc startup_gain_db {a1 if_pole {iip3_amplitude Inf}} {
  set tau [expr {1.0 / (2 * acos(-1) * $if_pole)}]
  set w [expr {2 * acos(-1) * 2e6}]
  set loss [expr {2 * $tau * (1 - exp(-500e-9 / $tau)) / (500e-9 * (1 + ($w * $tau) ** 2))}]
  set compression [expr {([dbm_amplitude -40] / $iip3_amplitude) ** 2}]
  return [expr {20 * log10($a1 * (1 - $loss) * (1 - $compression))}]
}

# The input and LNA cases run with a 300 MHz pole, whose start-up costs 0.02 dB.
foreach {name changes} {
  model_input_limits {input_a3 -30 lna_a3 -6 mixer_a3 -1.5 if_pole 300e6}
  model_lna_limits {lna_a3 -200 mixer_a3 -1.5 if_pole 300e6}
  model_mixer_limits {lna_a3 -6 mixer_a3 -40}
} {
  set params [dict merge $typical_params $changes]
  set coefficients {}
  set chain_a1 1.0
  foreach block {input switch lna mixer} {
    lappend coefficients [dict get $params ${block}_a1] [dict get $params ${block}_a3]
    set chain_a1 [expr {$chain_a1 * [dict get $params ${block}_a1]}]
  }
  set if_pole [dict get $params if_pole]
  set iip3_amplitude [cascade_iip3_amplitude $coefficients]
  set expected_iip3 [amplitude_dbm $iip3_amplitude]
  set expected_startup [startup_gain_db $chain_a1 $if_pole $iip3_amplitude]
  lassign [model_run $name $changes] status output
  set gain [figure $output model_gain_db]
  set iip3 [figure $output model_iip3_dbm]
  set im3 [figure $output model_im3_dbc]
  set expected_gain [expr {20 * log10($chain_a1)}]
  set expected_im3 [expr {2 * (-35 - $expected_iip3)}]
  if {$if_pole > 100e6} {
    check ${name}_gain [expr {$status == 0 && [near $gain $expected_gain 0.1]}] \
      "model_gain_db=$gain, expected [format %.3f $expected_gain] within 0.1"
  } else {
    check ${name}_gain [expr {$status == 0 && [near $gain $expected_startup 0.01]}] \
      "model_gain_db=$gain, expected [format %.3f $expected_startup] from the pole's start-up, [format %.3f $expected_gain] in steady state"
  }
  check ${name}_iip3 [expr {[near $iip3 $expected_iip3 0.5] && [near $im3 $expected_im3 1.0]}] \
    "model_iip3_dbm=$iip3 model_im3_dbc=$im3, expected [format %.2f $expected_iip3] and [format %.2f $expected_im3]"
}

# With every a3 at 0 the products lie at the floor, so no IIP3 is printed.
# The slow pole shows its 2 MHz loss given back, which is 0.26 dB here.
lassign [model_run model_linear {input_a3 0 switch_a3 0 lna_a3 0 mixer_a3 0 if_pole 8e6}] status output
set gain [figure $output model_gain_db]
set iip3 [figure $output model_iip3_dbm]
set im3 [figure $output model_im3_dbc]
set expected_gain [startup_gain_db 9.9 8e6]
check model_linear_gain [expr {$status == 0 && [near $gain $expected_gain 0.01]}] \
  "model_gain_db=$gain, expected [format %.3f $expected_gain]"
check model_linear_no_iip3 [expr {$iip3 eq "" && $im3 eq "" && [string match "*no model_iip3_dbm*" $output]}] \
  "model_iip3_dbm='$iip3' model_im3_dbc='$im3', expected none"

# WORSE PRODUCT, BOTH ORDERS
# A stub drives the IF with 100 mV tones at 2 and 3 MHz and unequal products
# at 1 and 4 MHz. The worse product (-40 dBc) gives -35 + 20 = -15 dBm.
set model_lines "nrx ant lo_inp lo_inn ifp ifn ortal_rx\n"
foreach {name low high} {
  model_stub_low_worse 1e-3 0.5e-3
  model_stub_high_worse 0.5e-3 1e-3
} {
  set stub_if "0.1*cos(2*pi*2e6*time)+0.1*cos(2*pi*3e6*time)+$low*cos(2*pi*1e6*time)+$high*cos(2*pi*4e6*time)"
  set stub "rstub ant 0 50\nbstubp ifp 0 v=0.6+0.5*($stub_if)\nbstubn ifn 0 v=0.6-0.5*($stub_if)\n"
  set deck [string map [list $model_lines $stub] $model_deck]
  lassign [model_run $name {} $deck] status output
  set iip3 [figure $output model_iip3_dbm]
  set im3 [figure $output model_im3_dbc]
  check $name [expr {$deck ne $model_deck && [near $im3 -40.0 0.05] && [near $iip3 -15.0 0.03]}] \
    "model_im3_dbc=$im3 model_iip3_dbm=$iip3, expected -40 and -15"
}

# FAILURES
set deck [string map [list $model_osdi [file join $root build tests model_osdi missing.osdi]] $model_deck]
lassign [model_run model_missing_osdi {} $deck] status output
set printed [concat [figures $output model_gain_db] [figures $output model_iip3_dbm] [figures $output model_im3_dbc]]
check model_missing_osdi [expr {$status != 0 && $printed eq ""}] "exit status $status, figures '$printed'"

foreach {name params_line} {
  model_params_missing ".param vdd=1.2 rin=50 input_a1=1.1 input_a3=0.5 switch_a1=0.9 switch_a3=-0.1 lna_a1=4 lna_a3=-60"
  model_input_missing ".param vdd=1.2 rin=50 switch_a1=0.9 switch_a3=-0.1 lna_a1=4 lna_a3=-60 mixer_a1=2.5 mixer_a3=-15 if_pole=30e6 lo_knee=0.05 if_cm=0.6"
  model_params_garbled ".param vdd=1.2 rin=50 input_a1=1.1 input_a3=0.5 switch_a1=0.9 switch_a3=-0.1 lna_a1=4 lna_a3=-60 mixer_a1=abc mixer_a3=-15 if_pole=30e6 lo_knee=0.05 if_cm=0.6"
} {
  lassign [model_run $name {} "" $params_line] status output
  set printed [concat [figures $output model_gain_db] [figures $output model_iip3_dbm] [figures $output model_im3_dbc]]
  check $name [expr {$status != 0 && $printed eq ""}] "exit status $status, figures '$printed'"
}
