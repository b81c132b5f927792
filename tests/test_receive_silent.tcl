# TONE OFF
# With the tone off, the 2 MHz bin of the receive bench must stay under 1% of
# its value with the tone on, or the gain window is not in steady state. CI
# runs tt, and make tone-off-cold runs ss_cold, where the gain is least.
proc receive_bin {log corner tone} {
  set value ""
  foreach line [split [read_file $log] \n] {
    if {[regexp "^receive ${corner} tone=${tone}(\\.0)?:.*\\mif_bin_mv=(\[-+0-9.eE\]+)" $line -> fraction number]} {
      set value $number
    }
  }
  return $value
}

set tone_corners tt
if {[info exists ::env(TONE_OFF_CORNERS)]} {
  set tone_corners $::env(TONE_OFF_CORNERS)
}

cd $root
file mkdir [file join $root build tests]
foreach corner $tone_corners {
  set log [file join $root build tests receive_tone_$corner.log]
  catch {exec signoff sim signoff/ortal.toml receive --corner $corner --at tone=0,1 > $log 2>@1}
  set tone_on [receive_bin $log $corner 1]
  set tone_off [receive_bin $log $corner 0]
  check receive_tone_on_measured_$corner [expr {$tone_on ne "" && $tone_on > 1.0}] "if_bin_mv=$tone_on with the tone on"
  check receive_tone_off_under_1pct_$corner \
    [expr {$tone_on ne "" && $tone_off ne "" && $tone_off < 0.01 * $tone_on}] \
    "if_bin_mv=$tone_off with the tone off against $tone_on with it on"
}
