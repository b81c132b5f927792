Known tones for the single-tone amplitude
* 0.3 V at 1 GHz, 0.1 V at 1.5 GHz and a 0.2 V offset
v1 a b dc 0.2 sin(0.2 0.3 1e9)
v2 b 0 dc 0 sin(0 0.1 1.5e9)
r1 a 0 1k
.control
set num_threads=1
tran 2p 20n 0 2p
let tone_signal = v(a)
let tone_frequency = 1e9
let tone_from = 4n
let tone_to = 16n
.include ../../../tb/measure/tone.spice
echo "tone_1ghz = $&tone_amplitude"
let tone_frequency = 1.5e9
.include ../../../tb/measure/tone.spice
echo "tone_1p5ghz = $&tone_amplitude"
let tone_frequency = 1e9
let tone_to = 25n
.include ../../../tb/measure/tone.spice
echo "tone_past_end = $&tone_amplitude"
.endc
.end
