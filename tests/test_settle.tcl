# WAKE-UP TIME FINDER
set settle_deck [read_file [file join $root tests cases settle_known.spice]]
set settle_deck [string map [list ../../tb/measure/settle.spice [file join $root tb measure settle.spice]] $settle_deck]

proc settle_case {name params} {
  global settle_deck
  set result [run_ngspice [with_params $settle_deck $params] $name]
  return [figure [lindex $result 1] wakeup_us]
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

# a current that never enters the band gives no figure
set value [settle_case settle_never {lna_settle 2.6u}]
check settle_never [expr {$value eq ""}] "wakeup_us='$value', expected none"

# a missing input vector must fail
set broken [string map {"let dut_lo = v(lo)" ""} $settle_deck]
set result [run_ngspice $broken settle_missing_vector]
set value [figure [lindex $result 1] wakeup_us]
check settle_missing_vector [expr {$value eq ""}] "wakeup_us='$value', expected none"
