Ortal mixer driven by its LO buffer

.param lo_period = {1 / 2.44e9}
.param edge = 40p
.param rf_emf = 25m

* SUPPLIES
VDDMIX vdd_mixer 0 {vdd}
VDDLO vdd_lo 0 {vdd}
VEN en 0 {vdd}

* BIAS
* The bias block feeds both cells as in the chain, and its LNA output sinks
* into a diode of the LNA's input size.
VDDBIAS vdd_bias 0 {vdd}
xbias en 0 ibias_lna ibias_mixer ibias_lo vdd_bias 0 ortal_bias
XMLNALOAD ibias_lna ibias_lna vdd_bias vdd_bias sg13_lv_pmos w=12u l=0.3u ng=2 m=1

* LO SOURCES
* Each square starts at its mean, halfway through an edge, so the operating point holds the
* running charge of the LO coupling caps.
VLOP lo_source_p 0 pwl(0 {vdd / 2} {edge / 2} {vdd} {lo_period / 2 - edge / 2} {vdd}
+ {lo_period / 2 + edge / 2} 0 {lo_period - edge / 2} 0 {lo_period} {vdd / 2}) r=0
VLON lo_source_n 0 pwl(0 {vdd / 2} {edge / 2} 0 {lo_period / 2 - edge / 2} 0
+ {lo_period / 2 + edge / 2} {vdd} {lo_period - edge / 2} {vdd} {lo_period} {vdd / 2}) r=0
RLOP lo_source_p lo_inp 50
RLON lo_source_n lo_inn 50

* RF TONE
* The 50 ohm source stands in for the LNA output.
VRF rf_source 0 dc {vdd / 2} ac {rf_emf} sin({vdd / 2} {rf_emf} 2.442e9)
RRF rf_source rf 50

* CELLS
xlobuf lo_inp lo_inn lop lon en ibias_lo vdd_lo 0 ortal_lobuf
xmixer rf lop lon ifp ifn en ibias_mixer vdd_mixer 0 ortal_mixer

* next stage
CIFP ifp 0 1p
CIFN ifn 0 1p

.control
set num_threads=1
save v(ifp) v(ifn) v(rf) vddmix#branch vddlo#branch

* margins at the LO crossing
* The LO sources start at their mean, so the operating point is the crossing, where the
* common node of the switches sits lowest.
op
let tcond_margin_v = @n.xmixer.xmrf.nsg13_lv_nmos[vds] - @n.xmixer.xmrf.nsg13_lv_nmos[vdss]
let switch_margin_v = @n.xmixer.xmlop.nsg13_lv_nmos[vds] - @n.xmixer.xmlop.nsg13_lv_nmos[vdss]
let switch_n_margin = @n.xmixer.xmlon.nsg13_lv_nmos[vds] - @n.xmixer.xmlon.nsg13_lv_nmos[vdss]
if switch_n_margin < switch_margin_v
  let switch_margin_v = switch_n_margin
end
echo "tcond_margin_v = $&tcond_margin_v"
echo "switch_margin_v = $&switch_margin_v"

ac lin 1 2.442e9 2.442e9
let rf_amplitude = mag(v(rf))
let rf_amplitude_mv = 1000 * rf_amplitude
echo "rf_amplitude_mv = $&rf_amplitude_mv"

tran 4p 500n 0 4p
.include $ROOT/tb/measure/ifbin.spice

* mean supply currents over the window
let last = length(time) - 1
let mixer_charge = integ(vddmix#branch)
let lobuf_charge = integ(vddlo#branch)
let mixer_current_ma = -1000 * mixer_charge[last] / time[last]
let lobuf_current_ma = -1000 * lobuf_charge[last] / time[last]

* A tone under 1 uV at the pin gives no gain.
if ac1.rf_amplitude gt 1u
  let mixer_gain_db = 20 * log10(if_amplitude / ac1.rf_amplitude)
  echo "mixer_gain_db = $&mixer_gain_db"
else
  echo "no mixer_gain_db: no tone at the RF pin"
end
echo "mixer_current_ma = $&mixer_current_ma"
echo "lobuf_current_ma = $&lobuf_current_ma"
.endc
.end
