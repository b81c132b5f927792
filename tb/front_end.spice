* Ortal enabled with the LO static and every port in 50 ohm

* SUPPLIES AND CONTROLS
* The whole front end is enabled, so the LNA is biased by the bias block and
* loaded by the mixer, with the LO held static.
vsupply vdd 0 {vdd}
venable enable 0 {vdd}

* ANTENNA PORT
vport source 0 dc 0 ac 1
rsource source ant 50
rtransmit tx 0 50
rlop lo_inp 0 50
rlon lo_inn 0 50

xdut ant tx lo_inp lo_inn ifp ifn enable 0 enable 0 enable enable enable vdd vdd vdd vdd 0 ortal_rx
cifp ifp 0 1p
cifn ifn 0 1p
