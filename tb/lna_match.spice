Ortal LNA input match, LNA alone
* The LNA is biased by the bias block and loaded by the mixer as in the
* chain, with the LO buffer holding the mixer's LO static, so that the drawn
* LNA is judged without the switch.
.include $ROOT/build/xschem/ortal_bias.spice
.include $ROOT/build/xschem/ortal_mixer.spice
.include $ROOT/build/xschem/ortal_lobuf.spice

* SUPPLIES AND CONTROLS
vsupply vdd 0 {vdd}
venable enable 0 {vdd}

* INPUT PORT
vport source 0 dc 0 ac 1
rsource source in 50

* LNA, BIAS, MIXER AND LO BUFFER
xdut in lna_out enable ibias_lna vdd 0 ortal_lna
xbias enable 0 ibias_lna ibias_mix ibias_lo vdd 0 ortal_bias
xmixer lna_out lop lon ifp ifn enable ibias_mix vdd 0 ortal_mixer
xlobuf lo_inp lo_inn lop lon enable ibias_lo vdd 0 ortal_lobuf
rlop lo_inp 0 50
rlon lo_inn 0 50
cifp ifp 0 1p
cifn ifn 0 1p

* ESTIMATED WIRE LOADS
* The same block-to-block runs as in the analog top.
xwire_lna_out lna_out 0 cparasitic C=15f
xwire_ibias_lna ibias_lna 0 cparasitic C=20f

.control
set num_threads=1

* S11 OVER THE BAND
save in i(vport)
ac lin 17 2.40e9 2.48e9
let port_voltage = v(in)
let port_current = i(vport)
.include $ROOT/tb/measure/s11.spice
.endc
.end
