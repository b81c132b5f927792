* Ortal switch and LNA compression, one tone, LO static
.include $ROOT/spice/ortal_rx.spice

* SUPPLIES
* The whole front end is enabled, so the LNA is biased by the bias block and
* loaded by the mixer.
vsupply vdd 0 {vdd}
venable enable 0 {vdd}

* ANTENNA AND OTHER PORTS
vant ant_source 0 dc 0 sin(0 1m 2.442e9)
rant ant_source ant 50
rtx tx 0 50
rlop lo_inp 0 50
rlon lo_inn 0 50

xdut ant tx lo_inp lo_inn ifp ifn enable 0 enable 0 enable enable enable vdd vdd vdd vdd 0 ortal_rx
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
save v(ant_source) v(ant) v(xdut.rx) v(xdut.lna_out)

* TONE STEPS
* The model bench sets tone_steps, in dBm available. Each step starts from the
* operating point. The 20 ns before the window let the coupling capacitors
* take up the charge that the tone rectifies, and the window holds 48 whole
* periods.
let tone_frequency = 2.442e9
let tone_from = 20n
let tone_to = 20n + 48 / 2.442e9
foreach tone_dbm $tone_steps
  let emf = sqrt(8 * 50 * 10^(($tone_dbm - 30) / 10))
  alter @vant[sin] = [ 0 $&emf 2.442e9 ]
  tran 5p 40n 0 10p
  let tone_signal = v(ant_source) / 2
  .include $ROOT/tb/measure/tone.spice
  let half_emf = tone_amplitude
  let tone_signal = v(ant)
  .include $ROOT/tb/measure/tone.spice
  let ant_amplitude = tone_amplitude
  let tone_signal = v(xdut.rx)
  .include $ROOT/tb/measure/tone.spice
  let rx_amplitude = tone_amplitude
  let tone_signal = v(xdut.lna_out)
  .include $ROOT/tb/measure/tone.spice
  let lna_amplitude = tone_amplitude
  echo "rf_step $tone_dbm $&half_emf $&ant_amplitude $&rx_amplitude $&lna_amplitude"
  destroy all
end
.endc
.end
