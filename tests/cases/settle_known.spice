* Settling finder on known steps
* The LNA current settles into band at 1.5 us and ready rises at 1.2 us, so
* the wake-up from the enable at 0.5 us is 1.0 us. Each block sleeps at 1 uA.
.param ready_rise=1.2u lna_settle=1.5u mix_settle=0.9u lna_final=1.005m late_kick=2.6u window_end=2.5u
vref ref 0 1m
vbias bias 0 pwl(0 1u 0.6u 1u 0.601u 1m)
vlna lna 0 pwl(0 1u 1.0u 1u 1.001u 1.1m {lna_settle} 1.1m {lna_settle+1n} {lna_final})
vmix mix 0 pwl(0 1u {mix_settle} 1u {mix_settle+1n} 0.99m {late_kick} 0.99m {late_kick+1n} 2m)
vlo lo 0 pwl(0 1u 0.7u 1u 0.701u 1.019m)
vready ready 0 pwl(0 0 {ready_rise} 0 {ready_rise+1n} 1.2)
rref ref 0 1k
.csparam window_end_value={window_end}
.control
tran 1n 3u
let dut_bias = v(bias)
let dut_lna = v(lna)
let dut_mix = v(mix)
let dut_lo = v(lo)
let ref_bias = v(ref)
let ref_lna = v(ref)
let ref_mix = v(ref)
let ref_lo = v(ref)
let ready_node = v(ready)
let t_enable = 0.5u
let t_window_end = window_end_value
let logic_threshold = 0.6
let sleep_bias = 1u
let sleep_lna = 1u
let sleep_mix = 1u
let sleep_lo = 1u
let floor_bias = 0.25m
let floor_lna = 0.25m
let floor_mix = 0.25m
let floor_lo = 0.25m
set wake_figure = wakeup_us
set window_name = known
.endc
.include ../../tb/measure/settle.spice
.end
