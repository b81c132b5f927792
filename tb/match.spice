ortal switch and LNA input match

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vreceive rx_en 0 {vdd}
vtransmit tx_en 0 0
venable en 0 {vdd}

* bias block stand-in
ibias ibias 0 dc 20u

* ANTENNA PORT
vport source 0 dc 0 ac 1
rsource source ant 50
rtransmit tx 0 50

x1 ant rx tx rx_en tx_en 0 ortal_trsw
x2 rx out en ibias vdd 0 ortal_lna

* mixer input load
cmixer out 0 200f

.control
set num_threads=1

* M1 HEADROOM
op
let m1_margin_v = @n.x2.xm1.nsg13_lv_nmos[vds] - @n.x2.xm1.nsg13_lv_nmos[vdss]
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
