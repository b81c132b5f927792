* Wake-up time finder, included after a .control block of the deck, once for
* each wake-up. The deck defines the block supply currents dut_bias, dut_lna,
* dut_mix, dut_lo and their operating-point copies ref_bias, ref_lna, ref_mix,
* ref_lo (vectors, amperes), the vector ready_node, the scalars t_enable,
* t_window_end and logic_threshold, each block's current asleep before this
* wake-up (sleep_bias, sleep_lna, sleep_mix, sleep_lo) and the least current
* its hand calculation allows awake (floor_bias, floor_lna, floor_mix,
* floor_lo), the variable wake_figure, which names the figure printed in us,
* and the variable window_name, which prefixes the settling times. It leaves
* wake_valid (0 or 1) and wake_us for the deck.

.control

* WINDOW
let in_window = (time ge t_enable) and (time le t_window_end)
let hold_mask = (time ge t_window_end - 100n) and in_window
let wake_valid = 0
let wake_us = 0

* SETTLING BAND
let settle_band = 0.02
let outside_bias = abs(dut_bias - ref_bias) gt settle_band * abs(ref_bias)
let outside_lna = abs(dut_lna - ref_lna) gt settle_band * abs(ref_lna)
let outside_mix = abs(dut_mix - ref_mix) gt settle_band * abs(ref_mix)
let outside_lo = abs(dut_lo - ref_lo) gt settle_band * abs(ref_lo)
let outside = (outside_bias + outside_lna + outside_mix + outside_lo) gt 0
let ready_low = ready_node lt logic_threshold

* EACH BLOCK'S SETTLING AND READY
foreach block bias lna mix lo
  let last_block = vecmax(time * outside_{$block} * in_window)
  let settle_block_us = 0
  if last_block gt t_enable
    let settle_block_us = (last_block - t_enable) * 1e6
  end
  echo "{$window_name}_{$block}_settle_us = $&settle_block_us"
end
let last_not_ready = vecmax(time * ready_low * in_window)
let ready_us = (last_not_ready - t_enable) * 1e6
echo "{$window_name}_ready_us = $&ready_us"

* LAST SAMPLE OUT OF BAND OR NOT READY
let last_outside = vecmax(time * outside * in_window)
let wake_end = last_outside
if last_not_ready gt wake_end
  let wake_end = last_not_ready
end
if t_enable gt wake_end
  let wake_end = t_enable
end

* EVERY BLOCK AWAKE AT THE END
* The operating-point copy is the same netlist, so a block dead in both
* would sit in band. Each must end above ten times its own current asleep
* and above its hand-calculated floor. A failed let leaves the value of -1
* A, which no current asleep or floor can have. A current asleep may read a
* few pA below zero.
let awake = 0
let held_samples = mean(hold_mask) * length(hold_mask)
if held_samples gt 0
  let awake = 1
  foreach block bias lna mix lo
    let end_current = -1
    let block_sleep = -1
    let block_floor = -1
    let end_current = mean(dut_{$block} * hold_mask) / mean(hold_mask)
    let block_sleep = sleep_{$block}
    let block_floor = floor_{$block}
    if (block_sleep lt -0.5) or (block_floor le 0)
      let awake = 0
      echo "$wake_figure: no sleep current or floor for the $block block"
    end
    if (end_current le 10 * block_sleep) or (end_current le block_floor)
      let awake = 0
      echo "$wake_figure: the $block block ends below ten times its sleep current or its floor"
    end
  end
end

* A RESULT MUST HOLD TO THE END OF THE WINDOW
* The circuit must sit in band and ready for the last 100 ns of the window,
* so a current still drifting at its end gives no figure.
let hold_time = t_window_end - wake_end
if awake and (hold_time ge 100n)
  let wake_valid = 1
  let wake_us = (wake_end - t_enable) * 1e6
  echo "$wake_figure = $&wake_us"
else
  echo "no $wake_figure: a block did not wake, or the currents or ready did not settle in the window"
end

.endc
