Ortal block supply currents through one wake-up from sleep
.include $ROOT/spice/ortal_rx.spice
.include $ROOT/tb/sequencer_harness.spice

* SUPPLIES
vbias vdd_bias 0 {vdd}
vlna vdd_lna 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
vlogic vdd_logic 0 {vdd}

.csparam supply_level={vdd}

* CLOCK, RESET AND ENABLE
* ENABLE rises 10 ns before a clock edge, as in the first wake-up of the
* wake-up bench.
.param t_rise=500n
.csparam t_rise_value={t_rise}
vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p {15.625n-200p} 31.25n)
rclk clk_source clk 50
vreset reset_source 0 {vdd}
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 {t_rise} 0 {t_rise+200p} {vdd})
renable enable_source enable 50

xsequencer clk rst_n enable en_bias fast_charge en_lna en_mix en_lo rx_en ready vdd_logic 0 sequencer_harness

* CIRCUIT
* The LO is static and the RF port silent, so only the bias currents move.
rant ant 0 50
rtx tx 0 50
rlop lo_inp 0 50
rlon lo_inn 0 50
xdut ant tx lo_inp lo_inn ifp ifn rx_en 0 en_bias fast_charge en_lna en_mix en_lo
+ vdd_bias vdd_lna vdd_mix vdd_lo 0 ortal_rx
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(enable) v(ready) i(vbias) i(vlna) i(vmix) i(vlo)
tran 0.2n 2u 400n 1n

* CURRENTS IN MA
let time_us = (time - t_rise_value) * 1e6
let bias_ma = -1000 * i(vbias)
let lna_ma = -1000 * i(vlna)
let mixer_ma = -1000 * i(vmix)
let lo_ma = -1000 * i(vlo)
wrdata wakeup_currents.txt time_us bias_ma lna_ma mixer_ma lo_ma

* READY
meas tran ready_time when v(ready)=$&supply_level/2 rise=1
let ready_us = (ready_time - t_rise_value) * 1e6
echo "ready_us = $&ready_us"

* WAKE-UP ENERGY
* The analog blocks' supply energy from the rise of ENABLE to READY
let supply_power = supply_level * (bias_ma + lna_ma + mixer_ma + lo_ma) / 1000
meas tran wake_energy integ supply_power from=$&t_rise_value to=$&ready_time
let wake_energy_nj = wake_energy * 1e9
echo "wake_energy_nj = $&wake_energy_nj"
.endc
.end
