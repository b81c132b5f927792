* Ortal mixer and LO buffer compression, one tone in steps
.param lo_period={1/2.44e9} lo_edge=40p

* SUPPLIES
vbias vdd_bias 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
venable enable 0 {vdd}

* BIAS
* The LNA output of the bias block sinks into a copy of the LNA's input
* diode, with its sleep pull-up held off, as in the chain.
xbias enable 0 ibias_lna ibias_mix ibias_lo vdd_bias 0 ortal_bias
xlna_diode ibias_lna ibias_lna vdd_bias vdd_bias sg13_lv_pmos w=28u l=0.6u ng=2 m=1
xlna_pullup ibias_lna enable vdd_bias vdd_bias sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* LO SOURCES
* Each square starts at its mean, halfway through an edge, so the operating
* point already holds the running charge of the LO coupling capacitors.
vlop lo_source_p 0 pwl(0 {vdd/2} {lo_edge/2} {vdd} {lo_period/2-lo_edge/2} {vdd}
+ {lo_period/2+lo_edge/2} 0 {lo_period-lo_edge/2} 0 {lo_period} {vdd/2}) r=0
vlon lo_source_n 0 pwl(0 {vdd/2} {lo_edge/2} 0 {lo_period/2-lo_edge/2} 0
+ {lo_period/2+lo_edge/2} {vdd} {lo_period-lo_edge/2} {vdd} {lo_period} {vdd/2}) r=0
rlop lo_source_p lo_inp 50
rlon lo_source_n lo_inn 50

* RF TONE
* The source resistor is a copy of the LNA's load, which sets the LNA's output
* impedance, so it follows the resistor corner as the chain does.
vrf rf_source 0 dc 0 sin(0 1m 2.442e9)
xrsource rf_source rf 0 rppd w=20u l=3.89u m=1 b=0

* CELLS
xlobuf lo_inp lo_inn lop lon enable ibias_lo vdd_lo 0 ortal_lobuf
xmixer rf lop lon ifp ifn enable ibias_mix vdd_mix 0 ortal_mixer

* next stage
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
save v(rf) v(ifp) v(ifn)

* TONE STEPS
* The model bench sets tone_steps, as source EMF in volts. Each is one IF
* period, after 50 ns in which the IF loads settle from the operating point.
* The window holds whole periods of the tone, the LO and the IF.
let tone_from = 50n
let tone_to = 550n
foreach tone_emf $tone_steps
  alter @vrf[sin] = [ 0 $tone_emf 2.442e9 ]
  tran 4p 550n 0 4p
  let tone_frequency = 2.442e9
  let tone_signal = v(rf)
  .include $ROOT/tb/measure/tone.spice
  let rf_amplitude = tone_amplitude
  let tone_frequency = 2e6
  let tone_signal = v(ifp) - v(ifn)
  .include $ROOT/tb/measure/tone.spice
  echo "mixer_step $tone_emf $&rf_amplitude $&tone_amplitude"
  destroy all
end
.endc
.end
