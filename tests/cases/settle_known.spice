* Settling finder on known steps
* The LNA current settles into band at 1.5 us and ready rises at 1.2 us, so
* the wake-up from the enable at 0.5 us is 1.0 us.
.param ready_rise=1.2u lna_settle=1.5u mix_settle=0.9u
vref ref 0 1m
vbias bias 0 pwl(0 0 0.6u 0 0.601u 1m)
vlna lna 0 pwl(0 0 1.0u 0 1.001u 1.1m {lna_settle} 1.1m {lna_settle+1n} 1.005m)
vmix mix 0 pwl(0 0 {mix_settle} 0 {mix_settle+1n} 0.99m)
vlo lo 0 pwl(0 0 0.7u 0 0.701u 1.019m)
vready ready 0 pwl(0 0 {ready_rise} 0 {ready_rise+1n} 1.2)
rref ref 0 1k
.control
tran 1n 2.5u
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
let logic_threshold = 0.6
set wake_figure = wakeup_us
.endc
.include ../../tb/measure/settle.spice
.end
