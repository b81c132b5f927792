* Ortal enable dropped mid-sequence with the clock stopped, then a clean wake-up
.include $ROOT/spice/ortal_rx.spice
.include $ROOT/tb/sequencer_harness.spice

* SUPPLIES
vbias_dut vdd_bias_dut 0 {vdd}
vlna_dut vdd_lna_dut 0 {vdd}
vmix_dut vdd_mix_dut 0 {vdd}
vlo_dut vdd_lo_dut 0 {vdd}
vbias_ref vdd_bias_ref 0 {vdd}
vlna_ref vdd_lna_ref 0 {vdd}
vmix_ref vdd_mix_ref 0 {vdd}
vlo_ref vdd_lo_ref 0 {vdd}
vlogic vdd_logic 0 {vdd}
.csparam supply_level={vdd}

* ENABLE AND CLOCK
* Clock rising edges fall at 10.1 ns + k 31.25 ns. ENABLE first rises at
* 300 ns, so rx_en rises at 1072.6 ns and ready would at 1135.1 ns; ENABLE
* falls at 1114 ns in between, with every block on and the switch closed.
* The clock stops at that fall and restarts in its low phase at 2880 ns,
* before ENABLE rises again at 3 us, 10 ns before an edge. After that clean
* wake-up ENABLE falls once more at 4.8 us with the clock running, and rises
* a third time 1.2 ns after the edge at 5791.35 ns, so the synchroniser
* misses that edge and the wake-up takes up to one clock longer.
.param t_first_rise=300n t_drop=1114n t_clock_restart=2880n t_second_rise=3000n
.param t_second_fall=4800n t_third_rise=5792.5n t_end=7.6u
.csparam t_drop_value={t_drop}
.csparam t_second_value={t_second_rise}
.csparam t_second_fall_value={t_second_fall}
.csparam t_third_value={t_third_rise}
.csparam t_end_value={t_end}
vclk_free clk_free 0 pulse(0 {vdd} 10n 200p 200p {15.625n-200p} 31.25n)
vclk_gate clk_gate 0 pwl(0 1 {t_drop} 1 {t_drop+200p} 0 {t_clock_restart} 0 {t_clock_restart+200p} 1)
bclk clk_source 0 v=v(clk_free)*v(clk_gate)
rclk clk_source clk 50
vreset reset_source 0 {vdd}
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 {t_first_rise} 0 {t_first_rise+200p} {vdd} {t_drop} {vdd} {t_drop+200p} 0
+ {t_second_rise} 0 {t_second_rise+200p} {vdd} {t_second_fall} {vdd} {t_second_fall+200p} 0
+ {t_third_rise} 0 {t_third_rise+200p} {vdd})
renable enable_source enable 50

xsequencer clk rst_n enable en_bias fast_charge en_lna en_mix en_lo rx_en ready vdd_logic 0 sequencer_harness

* CIRCUIT UNDER TEST
rant_dut ant_dut 0 50
rtx_dut tx_dut 0 50
rlop_dut lo_inp_dut 0 50
rlon_dut lo_inn_dut 0 50
xdut ant_dut tx_dut lo_inp_dut lo_inn_dut ifp_dut ifn_dut rx_en 0 en_bias fast_charge en_lna en_mix en_lo
+ vdd_bias_dut vdd_lna_dut vdd_mix_dut vdd_lo_dut 0 ortal_rx
cifp_dut ifp_dut 0 1p
cifn_dut ifn_dut 0 1p

* OPERATING-POINT COPY
rant_ref ant_ref 0 50
rtx_ref tx_ref 0 50
rlop_ref lo_inp_ref 0 50
rlon_ref lo_inn_ref 0 50
xref ant_ref tx_ref lo_inp_ref lo_inn_ref ifp_ref ifn_ref vdd_logic 0 vdd_logic 0 vdd_logic vdd_logic vdd_logic
+ vdd_bias_ref vdd_lna_ref vdd_mix_ref vdd_lo_ref 0 ortal_rx
cifp_ref ifp_ref 0 1p
cifn_ref ifn_ref 0 1p

.control
set num_threads=1
save v(ready) v(rx_en) v(xdut.xswitch.gate_rx) i(vbias_dut) i(vlna_dut) i(vmix_dut) i(vlo_dut) i(vbias_ref) i(vlna_ref) i(vmix_ref) i(vlo_ref)
tran 0.2n 7.6u 0 1n

let dut_bias = -i(vbias_dut)
let dut_lna = -i(vlna_dut)
let dut_mix = -i(vmix_dut)
let dut_lo = -i(vlo_dut)
let ref_bias = -i(vbias_ref)
let ref_lna = -i(vlna_ref)
let ref_mix = -i(vmix_ref)
let ref_lo = -i(vlo_ref)
let logic_threshold = 0.5 * supply_level

* STATE AT THE DROP
* Every block must be drawing at least half its operating current, the
* switch closed and ready still low, or the abort tests less than it claims.
meas tran bias_at_drop find dut_bias at=t_drop_value
meas tran lna_at_drop find dut_lna at=t_drop_value
meas tran mix_at_drop find dut_mix at=t_drop_value
meas tran lo_at_drop find dut_lo at=t_drop_value
meas tran rx_at_drop find v(rx_en) at=t_drop_value
meas tran ready_at_drop find v(ready) at=t_drop_value
meas tran bias_op find ref_bias at=t_drop_value
meas tran lna_op find ref_lna at=t_drop_value
meas tran mix_op find ref_mix at=t_drop_value
meas tran lo_op find ref_lo at=t_drop_value
let all_on = (bias_at_drop gt 0.5 * bias_op) and (lna_at_drop gt 0.5 * lna_op) and (mix_at_drop gt 0.5 * mix_op) and (lo_at_drop gt 0.5 * lo_op)
let mid_sequence = (rx_at_drop gt logic_threshold) and (ready_at_drop lt logic_threshold)

* SLEEP AFTER THE ABORT
* A block that draws no more at the drop than 10 times its current asleep
* never woke, even if its operating-point copy is as dead.
meas tran bias_after avg dut_bias from=2.0u to=2.8u
meas tran lna_after avg dut_lna from=2.0u to=2.8u
meas tran mix_after avg dut_mix from=2.0u to=2.8u
meas tran lo_after avg dut_lo from=2.0u to=2.8u
let all_woke = (bias_at_drop gt 10 * bias_after) and (lna_at_drop gt 10 * lna_after) and (mix_at_drop gt 10 * mix_after) and (lo_at_drop gt 10 * lo_after)
meas tran switch_gate_after max v(xdut.xswitch.gate_rx) from=2.0u to=2.8u
let switch_open = switch_gate_after lt 0.1 * supply_level
if all_on and all_woke and mid_sequence and switch_open
  let abort_sleep_ua = (bias_after + lna_after + mix_after + lo_after) * 1e6
  echo "abort_sleep_ua = $&abort_sleep_ua"
else
  echo "no abort_sleep_ua: the drop did not find every block awake and ready low, or the switch stayed closed"
end

* SECOND WAKE-UP, ENABLE BEFORE A CLOCK EDGE
* The blocks' currents after the abort are their sleep currents here.
let sleep_bias = bias_after
let sleep_lna = lna_after
let sleep_mix = mix_after
let sleep_lo = lo_after

* A quarter of each block's typical current, below its least value at ss_cold.
let floor_bias = 25u
let floor_lna = 2.5m
let floor_mix = 0.5m
let floor_lo = 0.75m

let ready_node = v(ready)
let t_enable = t_second_value
let t_window_end = t_second_fall_value
set wake_figure = rewake_before_edge_us
set window_name = before_edge
.endc
.include $ROOT/tb/measure/settle.spice

.control
let first_valid = wake_valid
let first_us = wake_us

* THIRD WAKE-UP, ENABLE JUST AFTER A CLOCK EDGE
* A failed meas would keep the first window's value, so the old ones go.
unlet sleep_bias sleep_lna sleep_mix sleep_lo
meas tran sleep_bias avg dut_bias from=5.5u to=5.78u
meas tran sleep_lna avg dut_lna from=5.5u to=5.78u
meas tran sleep_mix avg dut_mix from=5.5u to=5.78u
meas tran sleep_lo avg dut_lo from=5.5u to=5.78u
let t_enable = t_third_value
let t_window_end = t_end_value
set wake_figure = rewake_after_edge_us
set window_name = after_edge
.endc
.include $ROOT/tb/measure/settle.spice

.control
* WORSE PHASE
if first_valid and wake_valid
  let rewake_us = first_us
  if wake_us gt rewake_us
    let rewake_us = wake_us
  end
  echo "rewake_us = $&rewake_us"
else
  echo "no rewake_us: a phase of ENABLE gave no wake-up figure"
end
.endc
.end
