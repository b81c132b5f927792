* Ortal T/R switch compression in receive, one tone

* CONTROLS
venable rx_en 0 {vdd}

* PORTS
vant ant_source 0 dc 0 sin(0 1m 2.442e9)
rant ant_source ant 50
rreceive rx 0 50
rtransmit tx 0 50

xdut ant rx tx rx_en 0 0 ortal_trsw

.control
set num_threads=1
save v(ant_source) v(rx)

* TONE STEPS
* Gain is RX against half the source EMF, and compression is taken against
* the -10 dBm step.
let tone_frequency = 2.442e9
let tone_from = 20n
let tone_to = 20n + 48 / 2.442e9
let small_gain = 0
foreach tone_dbm -10 0 4 8 10 12 14
  let emf = sqrt(8 * 50 * 10^(($tone_dbm - 30) / 10))
  alter @vant[sin] = [ 0 $&emf 2.442e9 ]
  tran 5p 40n 0 10p
  let tone_signal = v(ant_source) / 2
  .include $ROOT/tb/measure/tone.spice
  let half_emf = tone_amplitude
  let tone_signal = v(rx)
  .include $ROOT/tb/measure/tone.spice
  let gain_db = 20 * log10(tone_amplitude / half_emf)
  if $tone_dbm eq -10
    set small_gain = $&gain_db
  end
  let compression_db = $small_gain - gain_db
  echo "switch_step $tone_dbm $&gain_db $&compression_db"
  destroy all
end
.endc
.end
