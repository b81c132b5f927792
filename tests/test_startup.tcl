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
    "gsink_lna IOUT_LNA VSS nmos_gate VSS $transconductance" \
    "gsink_mixer IOUT_MIX VSS nmos_gate VSS $transconductance" \
    "gsink_lo IOUT_LO VSS VDD VSS $transconductance" \
    ".ends ortal_bias" \
    ".subckt ortal_lna IN OUT EN IBIAS VDD VSS" \
    "rfeed VDD IBIAS 1k" \
    "rout OUT VSS 1k" \
    ".ends ortal_lna" \
    ".subckt ortal_mixer RF LOP LON IFP IFN EN IBIAS VDD VSS" \
    "rfeed VDD IBIAS 1k" \
    ".ends ortal_mixer" \
    ".subckt ortal_lobuf INP INN OUTP OUTN EN IBIAS VDD VSS" \
    "rfeed VDD IBIAS 1k" \
    "routp OUTP VSS 1k" \
    "routn OUTN VSS 1k" \
    ".ends ortal_lobuf"] \n]
  return "$startup_deck\n$stub"
}

# The LNA and mixer sinks lag their supply by
# 1 - (tau/T)(1 - exp(-T/tau)) exp(-5 us/tau) at the end, tau = 2 us, T = 20 us,
# and the LO sink follows it at once.
set expected [expr {1 - 0.1 * (1 - exp(-10.0)) * exp(-2.5)}]
set output [run_kit_ngspice startup_stub_lagging [startup_stub_deck 16.67u]]
set ratios [figures $output current_ratio]
set detail "current_ratio=[join $ratios {, }], expected [format %.4f $expected] twice and then 1"
check startup_stub_lagging [expr {[llength $ratios] == 3 && [near [lindex $ratios 0] $expected 0.001]
  && [near [lindex $ratios 1] $expected 0.001] && [near [lindex $ratios 2] 1.0 0.001]}] $detail

set output [run_kit_ngspice startup_stub_stuck [startup_stub_deck 1e-12]]
set ratios [figures $output current_ratio]
check startup_stub_stuck [expr {[llength $ratios] == 0}] "current_ratio='$ratios', expected none"
