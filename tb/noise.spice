ortal switch and LNA noise figure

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

* NOISE AT 2.44 GHZ
* A save list would leave the noise plot empty, so everything is kept for this run.
noise v(out) vport lin 1 2.44e9 2.44e9 1
* The source resistor's noise is scaled from the corner's temperature to 290 K for the IEEE figure.
* Its own temp instance parameter is not used: ngspice-45 adds 27 K to it in .noise.
let source_kelvin = @rsource[temp] + 273.15
let source = onoise_rsource^2
let source_290 = source*290/source_kelvin
let total = onoise_spectrum^2 - source + source_290
let nf_db = 10*log10(total/source_290)
echo "nf_db = $&nf_db"

* GAIN AT 2.44 GHZ
save out
ac lin 1 2.44e9 2.44e9
let half_emf = 0.5
let gain_db = 20*log10(abs(v(out))/half_emf)
echo "gain_db = $&gain_db"

* NOISE SHARES
* These read device names inside the cells, so they come after the figures that a stub deck can check.
setplot noise1
let share_m2 = onoise_n.x2.xm2.nsg13_lv_nmos^2/total
let share_r_ret = onoise_n.x2.xrreturn.nr1^2/total
let share_rl = onoise_n.x2.xrload.nr1^2/total
let share_r1 = onoise_n.x2.xr1.nr1^2/total
let share_m3 = onoise_n.x2.xm3.nsg13_lv_nmos^2/total
let switch_devices = onoise_n.x1.xmseriesrx.nsg13_lv_nmos^2 + onoise_n.x1.xmseriestx.nsg13_lv_nmos^2
let switch_devices = switch_devices + onoise_n.x1.xmshuntrx.nsg13_lv_nmos^2 + onoise_n.x1.xmshunttx.nsg13_lv_nmos^2
let switch_devices = switch_devices + onoise_n.x1.xrgaterx.nr1^2 + onoise_n.x1.xrgatetx.nr1^2
let share_switch = switch_devices/total
echo "share_m2 = $&share_m2"
echo "share_r_ret = $&share_r_ret"
echo "share_rl = $&share_rl"
echo "share_r1 = $&share_r1"
echo "share_m3 = $&share_m3"
echo "share_switch = $&share_switch"
.endc
.end
