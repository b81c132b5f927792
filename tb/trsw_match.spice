Ortal T/R switch input match in receive

* CONTROLS
venable rx_en 0 {vdd}

* PORTS
vport source 0 dc 0 ac 1
rsource source ant 50
rreceive rx 0 50
rtransmit tx 0 50

xdut ant rx tx rx_en 0 0 ortal_trsw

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
