# WAKE-UP TIME FINDER
set settle_deck [read_file [file join $root tests cases settle_known.spice]]
set settle_deck [string map [list ../../tb/measure/settle.spice [file join $root tb measure settle.spice]] $settle_deck]

proc settle_case {name params {figure_name wakeup_us}} {
  global settle_deck
  set result [run_ngspice [with_params $settle_deck $params] $name]
  return [figure [lindex $result 1] $figure_name]
}

set value [settle_case settle_lna_last {}]
check settle_lna_last [near $value 1.0 0.005] "wakeup_us=$value, expected 1.0"

set value [settle_case settle_ready_last {ready_rise 1.7u}]
check settle_ready_last [near $value 1.2 0.005] "wakeup_us=$value, expected 1.2"

# worst block, in both orders
set value [settle_case settle_mixer_later {mix_settle 1.8u}]
check settle_mixer_later [near $value 1.3 0.005] "wakeup_us=$value, expected 1.3"

set value [settle_case settle_lna_later {mix_settle 1.4u lna_settle 1.6u}]
check settle_lna_later [near $value 1.1 0.005] "wakeup_us=$value, expected 1.1"

# each block's settling time
set value [settle_case settle_lna_time {} known_lna_settle_us]
check settle_lna_time [near $value 1.0 0.005] "known_lna_settle_us=$value, expected 1.0"

set value [settle_case settle_mixer_time {mix_settle 1.8u} known_mix_settle_us]
check settle_mixer_time [near $value 1.3 0.005] "known_mix_settle_us=$value, expected 1.3"

set value [settle_case settle_ready_time {ready_rise 1.7u} known_ready_us]
check settle_ready_time [near $value 1.2 0.005] "known_ready_us=$value, expected 1.2"

# a current that never enters the band gives no figure
set value [settle_case settle_never {lna_settle 2.6u}]
check settle_never [expr {$value eq ""}] "wakeup_us='$value', expected none"

# only the window counts: a kick after its end is not seen, one inside it is
set value [settle_case settle_kick_after_window {late_kick 2.6u window_end 2.5u}]
check settle_kick_after_window [near $value 1.0 0.005] "wakeup_us=$value, expected 1.0"

set value [settle_case settle_kick_in_window {late_kick 2.45u window_end 2.5u}]
check settle_kick_in_window [expr {$value eq ""}] "wakeup_us='$value', expected none"

# a block that ends asleep in both copies sits in band but gives no figure
set dead [string map {"let ref_lna = v(ref)" "let ref_lna = v(lna)"} [with_params $settle_deck {lna_final 5u}]]
set value [figure [lindex [run_ngspice $dead settle_lna_dead] 1] wakeup_us]
check settle_lna_dead [expr {$value eq ""}] "wakeup_us='$value', expected none (LNA ends at 5 uA, under ten times 1 uA)"

# above ten times its sleep current but under its floor
set low [string map {"let ref_lna = v(ref)" "let ref_lna = v(lna)"} [with_params $settle_deck {lna_final 0.2m}]]
set value [figure [lindex [run_ngspice $low settle_lna_under_floor] 1] wakeup_us]
check settle_lna_under_floor [expr {$value eq ""}] "wakeup_us='$value', expected none (LNA ends at 0.2 mA, under its 0.25 mA floor)"

# just above the floor the figure stands
set high [string map {"let ref_lna = v(ref)" "let ref_lna = v(lna)"} [with_params $settle_deck {lna_final 0.3m}]]
set value [figure [lindex [run_ngspice $high settle_lna_over_floor] 1] wakeup_us]
check settle_lna_over_floor [near $value 0.7 0.005] "wakeup_us=$value, expected 0.7 (mixer last, the LNA copy follows itself)"

# a missing input vector must fail
set broken [string map {"let dut_lo = v(lo)" ""} $settle_deck]
set result [run_ngspice $broken settle_missing_vector]
set value [figure [lindex $result 1] wakeup_us]
check settle_missing_vector [expr {$value eq ""}] "wakeup_us='$value', expected none"

set broken [string map {"let sleep_mix = 1u" ""} $settle_deck]
set result [run_ngspice $broken settle_missing_sleep]
set value [figure [lindex $result 1] wakeup_us]
check settle_missing_sleep [expr {$value eq ""}] "wakeup_us='$value', expected none"
