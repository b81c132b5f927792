* Ortal wake-up from sleep, whole circuit with the sequencer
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

* CLOCK, RESET AND ENABLE
* Clock edges fall at 10.1 ns + k 31.25 ns. ENABLE first rises at 500 ns,
* 10 ns before an edge, and the circuit sleeps again from 2.3 us. It rises a
* second time 1.2 ns after the edge at 3291.35 ns, so the synchroniser misses
* that edge and the wake-up takes up to one clock longer.
.param t_first_rise=500n t_fall=2300n t_second_rise=3292.5n t_end=5.1u
.csparam t_first_value={t_first_rise}
.csparam t_fall_value={t_fall}
.csparam t_second_value={t_second_rise}
.csparam t_end_value={t_end}
vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p {15.625n-200p} 31.25n)
rclk clk_source clk 50
vreset reset_source 0 {vdd}
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 {t_first_rise} 0 {t_first_rise+200p} {vdd} {t_fall} {vdd} {t_fall+200p} 0
+ {t_second_rise} 0 {t_second_rise+200p} {vdd})
renable enable_source enable 50

xsequencer clk rst_n enable en_bias fast_charge en_lna en_mix en_lo rx_en ready vdd_logic 0 sequencer_harness

* CIRCUIT UNDER TEST
* The LO is static and the RF port silent, so only the bias currents move.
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
save v(ready) v(enable) i(vbias_dut) i(vlna_dut) i(vmix_dut) i(vlo_dut) i(vbias_ref) i(vlna_ref) i(vmix_ref) i(vlo_ref)
tran 0.2n 5.1u 0 1n

let dut_bias = -i(vbias_dut)
let dut_lna = -i(vlna_dut)
let dut_mix = -i(vmix_dut)
let dut_lo = -i(vlo_dut)
let ref_bias = -i(vbias_ref)
let ref_lna = -i(vlna_ref)
let ref_mix = -i(vmix_ref)
let ref_lo = -i(vlo_ref)
let ready_node = v(ready)
let logic_threshold = 0.5 * supply_level

* OPERATING CURRENTS
foreach block bias lna mix lo
  unlet op_current
  meas tran op_current avg ref_{$block} from=300n to=490n
  let op_ma = op_current * 1000
  echo "{$block}_current_ma = $&op_ma"
end

* HAND-CALCULATED FLOORS
* A quarter of each block's typical current, below its least value at ss_cold.
let floor_bias = 25u
let floor_lna = 2.5m
let floor_mix = 0.5m
let floor_lo = 0.75m

* SLEEP CURRENT
* Taken from the transient before ENABLE rises, never from the operating point.
meas tran sleep_bias avg dut_bias from=300n to=490n
meas tran sleep_lna avg dut_lna from=300n to=490n
meas tran sleep_mix avg dut_mix from=300n to=490n
meas tran sleep_lo avg dut_lo from=300n to=490n
let sleep_ua = (sleep_bias + sleep_lna + sleep_mix + sleep_lo) * 1e6
echo "sleep_ua = $&sleep_ua"

* FIRST WAKE-UP, ENABLE BEFORE A CLOCK EDGE
let t_enable = t_first_value
let t_window_end = t_fall_value
set wake_figure = wakeup_before_edge_us
set window_name = before_edge
.endc
.include $ROOT/tb/measure/settle.spice

.control
let first_valid = wake_valid
let first_us = wake_us

* SECOND WAKE-UP, ENABLE JUST AFTER A CLOCK EDGE
* A failed meas would keep the first window's value, so the old ones go.
unlet sleep_bias sleep_lna sleep_mix sleep_lo
meas tran sleep_bias avg dut_bias from=3.0u to=3.28u
meas tran sleep_lna avg dut_lna from=3.0u to=3.28u
meas tran sleep_mix avg dut_mix from=3.0u to=3.28u
meas tran sleep_lo avg dut_lo from=3.0u to=3.28u
let t_enable = t_second_value
let t_window_end = t_end_value
set wake_figure = wakeup_after_edge_us
set window_name = after_edge
.endc
.include $ROOT/tb/measure/settle.spice

.control
* WORSE PHASE
if first_valid and wake_valid
  let wakeup_us = first_us
  if wake_us gt wakeup_us
    let wakeup_us = wake_us
  end
  echo "wakeup_us = $&wakeup_us"
else
  echo "no wakeup_us: a phase of ENABLE gave no wake-up figure"
end
.endc
.end
