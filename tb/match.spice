Ortal switch and LNA input match
.include $ROOT/spice/ortal_rx.spice
.include $ROOT/tb/front_end.spice

.control
set num_threads=1

* S11 OVER THE BAND
save ant i(vport)
ac lin 17 2.40e9 2.48e9
let port_voltage = v(ant)
let port_current = i(vport)
.include $ROOT/tb/measure/s11.spice
.endc
.end
