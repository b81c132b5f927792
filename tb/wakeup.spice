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
vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p {15.625n-200p} 31.25n)
rclk clk_source clk 50
vreset reset_source 0 {vdd}
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 500n 0 500.2n {vdd})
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
tran 0.2n 2.8u 0 1n

* SLEEP CURRENT
* Taken from the transient before ENABLE rises, never from the operating point.
let sleep_total = -(i(vbias_dut) + i(vlna_dut) + i(vmix_dut) + i(vlo_dut))
meas tran sleep_average avg sleep_total from=300n to=490n
if length(sleep_average) gt 0
  let sleep_ua = sleep_average * 1e6
  echo "sleep_ua = $&sleep_ua"
end

* WAKE-UP TIME
let dut_bias = -i(vbias_dut)
let dut_lna = -i(vlna_dut)
let dut_mix = -i(vmix_dut)
let dut_lo = -i(vlo_dut)
let ref_bias = -i(vbias_ref)
let ref_lna = -i(vlna_ref)
let ref_mix = -i(vmix_ref)
let ref_lo = -i(vlo_ref)
let ready_node = v(ready)
let t_enable = 500n
let logic_threshold = 0.5 * supply_level
set wake_figure = wakeup_us
.endc
.include $ROOT/tb/measure/settle.spice
.end
