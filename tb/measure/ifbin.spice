* 2 MHz bin of the differential IF
* The window is the whole transient, so the deck must stop it after whole IF periods.
let if_diff = v(ifp) - v(ifn)
let if_phase = 2 * pi * 2e6 * time
let if_cos_integral = integ(if_diff * cos(if_phase))
let if_sin_integral = integ(if_diff * sin(if_phase))
let if_last = length(time) - 1
let if_cos = 2 / time[if_last] * if_cos_integral[if_last]
let if_sin = 2 / time[if_last] * if_sin_integral[if_last]
let if_amplitude = sqrt(if_cos^2 + if_sin^2)
