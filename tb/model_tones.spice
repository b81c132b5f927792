Ortal receive chain model, conversion gain and two-tone IIP3
.include params.spice

.param lo_period={1/2.44e9} lo_edge=40p
.param gain_dbm=-40 two_tone_dbm=-35 two_tones=0
.param gain_emf={sqrt(8*50*10**((gain_dbm-30)/10))}
.param two_tone_emf={sqrt(8*50*10**((two_tone_dbm-30)/10))}
.csparam half_emf={gain_emf/2}
.csparam tone_dbm={two_tone_dbm}
.param window_start={10n*ceil(max(100n, 20/(6.283185307*if_pole))/10n)}
.csparam window_start={window_start}
.csparam window_end={window_start+1u}

* ANTENNA
* The upper tone is off in the gain run.
vlow ant_source tone_mid dc 0 sin(0 {two_tones ? two_tone_emf : gain_emf} 2.442e9)
vhigh tone_mid 0 dc 0 sin(0 {two_tones*two_tone_emf} 2.443e9)
rant ant_source ant 50

* LO SOURCES
* Each square starts at its mean, halfway through an edge, as in the receive bench.
vlop lo_source_p 0 pwl(0 {vdd/2} {lo_edge/2} {vdd} {lo_period/2-lo_edge/2} {vdd}
+ {lo_period/2+lo_edge/2} 0 {lo_period-lo_edge/2} 0 {lo_period} {vdd/2}) r=0
vlon lo_source_n 0 pwl(0 {vdd/2} {lo_edge/2} 0 {lo_period/2-lo_edge/2} 0
+ {lo_period/2+lo_edge/2} {vdd} {lo_period-lo_edge/2} {vdd} {lo_period} {vdd/2}) r=0
rlop lo_source_p lo_inp 50
rlon lo_source_n lo_inn 50

* MODEL
nrx ant lo_inp lo_inn ifp ifn ortal_rx
.model ortal_rx ortal_rx_model rin={rin} input_a1={input_a1} input_a3={input_a3}
+ switch_a1={switch_a1} switch_a3={switch_a3}
+ lna_a1={lna_a1} lna_a3={lna_a3} mixer_a1={mixer_a1} mixer_a3={mixer_a3}
+ if_pole={if_pole} lo_knee={lo_knee} if_cm={if_cm}

* next stage
cifp ifp 0 1p
cifn ifn 0 1p

* The 5 ps step holds the numerical floor of the two-tone bins near -110 dBc
* (-90 dBc at 10 ps), and the tight tolerances gain a few dB more.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
pre_osdi $ROOT/build/model/ortal_rx.osdi
set num_threads=1
save v(ifp) v(ifn)

* ONE IF PERIOD FROM THE OPERATING POINT
* The IF pole starts from rest, so this bin reads about 2*tau/500 ns under the
* steady-state gain (0.19 dB for a 30 MHz pole).
let gain_done = 0
tran 5p 500n 0 5p
let gain_done = time[length(time) - 1] ge 499.999n
let if_amplitude = 0
.include $ROOT/tb/measure/ifbin.spice
if gain_done and if_amplitude gt 1e-12
  let model_gain_db = 20 * log10(if_amplitude / half_emf)
  echo "model_gain_db = $&model_gain_db"
else
  echo "no model_gain_db: the gain run did not finish or gave no IF"
end

* TWO TONES
* The bins span 1 us, a whole period of every IF product, and start once the
* IF pole has settled to far below the third-order products.
alterparam two_tones=1
reset
let two_tone_done = 0
tran 5p $&window_end 0 5p
let two_tone_done = time[length(time) - 1] ge window_end - 1p
let if_diff = v(ifp) - v(ifn)
let last = length(time) - 1
let start_index = floor(mean(time lt window_start) * length(time) + 0.5)
let start_fraction = (window_start - time[start_index - 1]) / (time[start_index] - time[start_index - 1])
let bin_1 = 0
let bin_2 = 0
let bin_3 = 0
let bin_4 = 0
foreach index 1 2 3 4
  let phase = 2 * pi * $index * 1e6 * time
  let cos_integral = integ(if_diff * cos(phase))
  let sin_integral = integ(if_diff * sin(phase))
  let cos_start = cos_integral[start_index - 1] + start_fraction * (cos_integral[start_index] - cos_integral[start_index - 1])
  let sin_start = sin_integral[start_index - 1] + start_fraction * (sin_integral[start_index] - sin_integral[start_index - 1])
  let bin_{$index} = 2 / 1u * sqrt((cos_integral[last] - cos_start)^2 + (sin_integral[last] - sin_start)^2)
end

* WORSE PRODUCT
* Each product is taken against its neighbouring tone (1 MHz against 2 MHz,
* 4 MHz against 3 MHz). Products under -80 dBc are too near the floor, so
* they give no IIP3 at all rather than a high one.
let two_tone_valid = 0
if two_tone_done and bin_2 gt 1e-12 and bin_3 gt 1e-12
  let im3_low_dbc = 20 * log10(bin_1 / bin_2 + 1e-30)
  let im3_high_dbc = 20 * log10(bin_4 / bin_3 + 1e-30)
  let model_im3_dbc = im3_low_dbc
  if im3_high_dbc gt im3_low_dbc
    let model_im3_dbc = im3_high_dbc
  end
  if model_im3_dbc gt -80
    let two_tone_valid = 1
  end
end
if two_tone_valid
  let model_iip3_dbm = tone_dbm - model_im3_dbc / 2
  echo "model_im3_dbc = $&model_im3_dbc"
  echo "model_iip3_dbm = $&model_iip3_dbm"
else
  echo "no model_iip3_dbm: the two-tone run did not finish, or its products lie under -80 dBc"
end
.endc
.end
