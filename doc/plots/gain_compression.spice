Ortal receive chain model, conversion gain against input power
.include params.spice

.param lo_period={1/2.44e9} lo_edge=40p

* ANTENNA
vtone ant_source 0 dc 0 sin(0 1m 2.442e9)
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

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
pre_osdi $ROOT/build/model/ortal_rx.osdi
set num_threads=1
save v(ifp) v(ifn)

* POWER STEPS
* Each step is one IF period from the operating point, as in the model
* bench's gain run, so every gain carries the same start-up loss of the IF
* pole. The steps stop at -17.5 dBm, where LNA_OUT is near the top of the
* mixer's fitted range (about 130 mV at tt), since the cubic fits do not hold
* beyond.
foreach tone_dbm -50 -47.5 -45 -42.5 -40 -37.5 -35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5
  let emf = sqrt(8 * 50 * 10^(($tone_dbm - 30) / 10))
  alter @vtone[sin] = [ 0 $&emf 2.442e9 ]
  tran 5p 500n 0 5p
  let if_amplitude = 0
  .include $ROOT/tb/measure/ifbin.spice
  let gain_db = 20 * log10(if_amplitude / (emf / 2) + 1e-30)
  echo "gain_step $tone_dbm $&gain_db"
  destroy all
end
.endc
.end
