# START-UP RATIO
# The bias cell is replaced by a stub whose sink current follows an RC-lagged
# copy of its supply, so the ramped copy ends 0.8% low while the reference
# copy starts from its operating point. A stub that sinks nothing stands for
# a reference stuck at zero, which must give no ratio.
set startup_deck [read_file [file join $root tb startup.spice]]
set kit_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc startup_stub_deck {transconductance} {
  global startup_deck kit_models
  set stub [join [list \
    ".param vdd=1.2" \
    ".lib [file join $kit_models cornerMOSlv.lib] mos_tt" \
    ".lib [file join $kit_models cornerRES.lib] res_typ" \
    ".subckt ortal_bias EN FAST_CHARGE IOUT_LNA IOUT_MIX IOUT_LO VDD VSS" \
    "rlag VDD nmos_gate 1meg" \
    "clag nmos_gate VSS 2p" \
    "rpmos VDD pmos_gate 1meg" \
    "rcascode VDD cascode_gate 1meg" \
    "gsink IOUT_LNA VSS nmos_gate VSS $transconductance" \
    "rmixer IOUT_MIX VSS 100k" \
    "rlo IOUT_LO VSS 100k" \
    ".ends ortal_bias"] \n]
  return "$startup_deck\n$stub"
}

# 1 - (tau/T)(1 - exp(-T/tau)) exp(-5 us/tau) short of the end, tau = 2 us, T = 20 us
set expected [expr {1 - 0.1 * (1 - exp(-10.0)) * exp(-2.5)}]
set output [run_kit_ngspice startup_stub_lagging [startup_stub_deck 16.67u]]
set ratio [figure $output current_ratio]
check startup_stub_lagging [near $ratio $expected 0.001] "current_ratio=$ratio, expected [format %.4f $expected]"

set output [run_kit_ngspice startup_stub_stuck [startup_stub_deck 1e-12]]
set ratio [figure $output current_ratio]
check startup_stub_stuck [expr {$ratio eq ""}] "current_ratio='$ratio', expected none"
