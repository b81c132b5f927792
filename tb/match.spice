Ortal switch and LNA input match
.include $ROOT/spice/ortal_rx.spice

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

.control
set num_threads=1

* M1 HEADROOM
op
let m1_margin_v = @n.xdut.xlna.xm1.nsg13_lv_nmos[vds] - @n.xdut.xlna.xm1.nsg13_lv_nmos[vdss]
echo "m1_margin_v = $&m1_margin_v"

* S11 OVER THE BAND
save ant i(vport)
ac lin 17 2.40e9 2.48e9
let zin = v(ant)/(-i(vport))
let gamma = (zin - 50)/(zin + 50)
let s11 = db(gamma)
let s11_db = vecmax(s11)
echo "s11_db = $&s11_db"
.endc
.end
