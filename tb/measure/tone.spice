* Amplitude of tone_signal at tone_frequency over tone_from to tone_to
* The window must hold whole periods of the tone. Old results are dropped
* first, because a failed meas keeps its last value.
unlet tone_cos_from tone_cos_to tone_sin_from tone_sin_to tone_amplitude
let tone_phase = 2 * pi * tone_frequency * time
let tone_cos = integ(tone_signal * cos(tone_phase))
let tone_sin = integ(tone_signal * sin(tone_phase))
meas tran tone_cos_from find tone_cos at=$&tone_from
meas tran tone_cos_to find tone_cos at=$&tone_to
meas tran tone_sin_from find tone_sin at=$&tone_from
meas tran tone_sin_to find tone_sin at=$&tone_to
let tone_amplitude = 2 / (tone_to - tone_from) * sqrt((tone_cos_to - tone_cos_from)^2 + (tone_sin_to - tone_sin_from)^2)
