* Wake-up time finder, included after the deck's own .control block. The deck
* defines the block supply currents dut_bias, dut_lna, dut_mix, dut_lo and
* their operating-point copies ref_bias, ref_lna, ref_mix, ref_lo (vectors,
* amperes), the vector ready_node, the scalars t_enable and logic_threshold,
* and the variable wake_figure, which names the figure printed in us.

.control

* SETTLING BAND
let settle_band = 0.02
let outside_bias = abs(dut_bias - ref_bias) gt settle_band * abs(ref_bias)
let outside_lna = abs(dut_lna - ref_lna) gt settle_band * abs(ref_lna)
let outside_mix = abs(dut_mix - ref_mix) gt settle_band * abs(ref_mix)
let outside_lo = abs(dut_lo - ref_lo) gt settle_band * abs(ref_lo)
let outside = (outside_bias + outside_lna + outside_mix + outside_lo) gt 0
let ready_low = ready_node lt logic_threshold

* LAST SAMPLE OUT OF BAND OR NOT READY
let after_enable = time ge t_enable
let last_outside = vecmax(time * outside * after_enable)
let last_not_ready = vecmax(time * ready_low * after_enable)
let wake_end = last_outside
if last_not_ready gt wake_end
  let wake_end = last_not_ready
end
if t_enable gt wake_end
  let wake_end = t_enable
end

* A RESULT MUST HOLD TO THE END
* The circuit must sit in band and ready for the last 100 ns of the run, so a
* current still drifting at the end gives no figure.
let last_index = length(time) - 1
let hold_time = time[last_index] - wake_end
let settled = (outside[last_index] lt 0.5) and (ready_low[last_index] lt 0.5) and (hold_time ge 100n)
if settled
  let wake_us = (wake_end - t_enable) * 1e6
  echo "$wake_figure = $&wake_us"
else
  echo "no $wake_figure: the block currents or ready did not settle before the end of the run"
end

.endc
