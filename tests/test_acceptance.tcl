# WAKE-UP, ABORT AND SECOND WAKE-UP
# The analog top is replaced by a stub whose block currents follow their EN
# pins at once, around the real sequencer, bridges and kit buffers. The abort
# figure must appear only when every block was on at the drop and the switch
# gate is low after it.
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set harness [string map [list {$ROOT} $root] [read_file [file join $root tb sequencer_harness.spice]]]
set acceptance_deck [read_file [file join $root tb acceptance.spice]]
set wakeup_deck [read_file [file join $root tb wakeup.spice]]

# Each block draws 1 uA asleep and its EN pin times its transconductance awake.
proc acceptance_stub {lna_transconductance switch_gate {bench acceptance} {lna_sleep_load 1.2meg}} {
  global root kit harness
  set bench_deck [set ::${bench}_deck]
  set stub [join [list \
    ".param vdd=1.2" \
    ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
    ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
    ".subckt stub_switch RX_EN VDD" \
    "rgate $switch_gate gate_rx 10k" \
    ".ends stub_switch" \
    ".subckt ortal_rx ANT TX LO_INP LO_INN IFP IFN RX_EN TX_EN EN_BIAS FAST_CHARGE EN_LNA EN_MIX EN_LO" \
    "+ VDD_BIAS VDD_LNA VDD_MIX VDD_LO VSS" \
    "xswitch RX_EN VDD_LNA stub_switch" \
    "gbias VDD_BIAS VSS EN_BIAS VSS 50u" \
    "glna VDD_LNA VSS EN_LNA VSS $lna_transconductance" \
    "gmix VDD_MIX VSS EN_MIX VSS 1.67m" \
    "glo VDD_LO VSS EN_LO VSS 2.5m" \
    "rbias VDD_BIAS VSS 1.2meg" \
    "rlna VDD_LNA VSS $lna_sleep_load" \
    "rmix VDD_MIX VSS 1.2meg" \
    "rlo VDD_LO VSS 1.2meg" \
    "rifp IFP VSS 1k" \
    "rifn IFN VSS 1k" \
    ".ends ortal_rx"] \n]
  set deck [string map [list {.include $ROOT/spice/ortal_rx.spice} $stub] $bench_deck]
  return [string map [list {.include $ROOT/tb/sequencer_harness.spice} $harness \
    {.include $ROOT/tb/measure/settle.spice} ".include [file join $root tb measure settle.spice]"] $deck]
}

# four blocks asleep at 1 uA each; the rewake after the edge is the later
set output [run_kit_ngspice acceptance_stub_clean [acceptance_stub 8.33m RX_EN]]
set abort [figure $output abort_sleep_ua]
set early [figure $output rewake_before_edge_us]
set late [figure $output rewake_after_edge_us]
set rewake [figure $output rewake_us]
check acceptance_stub_clean [expr {[near $abort 4.0 0.05] && [near $early 0.824 0.002]
  && [near $late 0.844 0.002] && [near $rewake 0.844 0.002]}] \
  "abort_sleep_ua=$abort (expected 4.0), rewake_us=$rewake from $early and $late (expected 0.844 from 0.824 and 0.844)"

# an LNA that never woke: no abort figure and no rewake figure
set output [run_kit_ngspice acceptance_stub_lna_dead [acceptance_stub 1e-12 RX_EN]]
set abort [figure $output abort_sleep_ua]
set rewake [figure $output rewake_us]
check acceptance_stub_lna_dead [expr {$abort eq "" && $rewake eq ""}] \
  "abort_sleep_ua='$abort', rewake_us='$rewake', expected none"

# a switch gate held high after the drop
set output [run_kit_ngspice acceptance_stub_switch_closed [acceptance_stub 8.33m VDD]]
set abort [figure $output abort_sleep_ua]
check acceptance_stub_switch_closed [expr {$abort eq ""}] "abort_sleep_ua='$abort', expected none"

# the phases swapped: the second rise 1.15 ns after the edge at 2978.85 ns,
# the third 10.1 ns before the edge at 5791.35 ns, so the first is the later
set deck [with_params [acceptance_stub 8.33m RX_EN] {t_second_rise 2980n t_third_rise 5781.25n}]
set output [run_kit_ngspice acceptance_stub_swapped $deck]
set early [figure $output rewake_before_edge_us]
set late [figure $output rewake_after_edge_us]
set rewake [figure $output rewake_us]
check acceptance_stub_swapped [expr {[near $early 0.844 0.002] && [near $late 0.824 0.002]
  && [near $rewake 0.844 0.002]}] \
  "rewake_us=$rewake from $early and $late (expected 0.844 from 0.844 and 0.824)"

# ENABLE dropped after ready rose at 1135 ns
set deck [with_params [acceptance_stub 8.33m RX_EN] {t_drop 1200n}]
set output [run_kit_ngspice acceptance_stub_ready_high $deck]
set abort [figure $output abort_sleep_ua]
check acceptance_stub_ready_high [expr {$abort eq ""}] "abort_sleep_ua='$abort', expected none"

# the wake-up bench on the same stub, the second phase the later
set output [run_kit_ngspice wakeup_stub [acceptance_stub 8.33m RX_EN wakeup]]
set sleep [figure $output sleep_ua]
set early [figure $output wakeup_before_edge_us]
set late [figure $output wakeup_after_edge_us]
set wake [figure $output wakeup_us]
check wakeup_stub [expr {[near $sleep 4.0 0.05] && [near $early 0.824 0.002] && [near $late 0.844 0.002]
  && [near $wake 0.844 0.002]}] \
  "sleep_ua=$sleep (expected 4.0), wakeup_us=$wake from $early and $late (expected 0.844 from 0.824 and 0.844)"

# the phases swapped, so the first is the later
set deck [with_params [acceptance_stub 8.33m RX_EN wakeup] {t_first_rise 511.25n t_second_rise 3281.35n}]
set output [run_kit_ngspice wakeup_stub_swapped $deck]
set early [figure $output wakeup_before_edge_us]
set late [figure $output wakeup_after_edge_us]
set wake [figure $output wakeup_us]
check wakeup_stub_swapped [expr {[near $early 0.844 0.002] && [near $late 0.824 0.002] && [near $wake 0.844 0.002]}] \
  "wakeup_us=$wake from $early and $late (expected 0.844 from 0.844 and 0.824)"

# an LNA that never woke gives no wake-up figure, though its copy is as dead
set output [run_kit_ngspice wakeup_stub_lna_dead [acceptance_stub 1e-12 RX_EN wakeup]]
set wake [figure $output wakeup_us]
check wakeup_stub_lna_dead [expr {$wake eq ""}] "wakeup_us='$wake', expected none"

# an LNA that leaks 5 uA asleep, so the sleep figure is the sum of unequal blocks
set output [run_kit_ngspice wakeup_stub_lna_leak [acceptance_stub 8.33m RX_EN wakeup 240k]]
set sleep [figure $output sleep_ua]
check wakeup_stub_lna_leak [near $sleep 8.0 0.05] "sleep_ua=$sleep (expected 8.0: 1, 5, 1 and 1 uA)"
