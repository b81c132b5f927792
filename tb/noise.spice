Ortal switch and LNA noise figure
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

* NOISE AT 2.44 GHZ
* A save list would leave the noise plot empty, so everything is kept here.
noise v(xdut.lna_out) vport lin 1 2.44e9 2.44e9 1

* IEEE NOISE FIGURE
* The source resistor's noise is scaled from the corner's temperature to
* 290 K. Its own temp instance parameter is not used, because ngspice-45
* reads it 27 K high in .noise.
let source_kelvin = @rsource[temp] + 273.15
let source = onoise_rsource^2
let source_290 = source*290/source_kelvin
let total = onoise_spectrum^2 - source + source_290
let nf_db = 10*log10(total/source_290)
echo "nf_db = $&nf_db"

* GAIN AT 2.44 GHZ
save xdut.lna_out
ac lin 1 2.44e9 2.44e9
let half_emf = 0.5
let gain_db = 20*log10(abs(v(xdut.lna_out))/half_emf)
echo "gain_db = $&gain_db"

* NOISE SHARES
* These read device names inside the cells, so they come after the figures
* that a stub deck can check.
setplot noise1
let share_m2 = onoise_n.xdut.xlna.xm2.nsg13_lv_nmos^2/total
let share_r_ret = onoise_n.xdut.xlna.xrreturn.nr1^2/total
let share_rl = onoise_n.xdut.xlna.xrload.nr1^2/total
let share_r1 = onoise_n.xdut.xlna.xr1.nr1^2/total
let share_m3 = onoise_n.xdut.xlna.xm3.nsg13_lv_nmos^2/total
let switch_devices = onoise_n.xdut.xswitch.xmseriesrx.nsg13_lv_nmos^2 + onoise_n.xdut.xswitch.xmseriestx.nsg13_lv_nmos^2
let switch_devices = switch_devices + onoise_n.xdut.xswitch.xmshuntrx.nsg13_lv_nmos^2 + onoise_n.xdut.xswitch.xmshunttx.nsg13_lv_nmos^2
let switch_devices = switch_devices + onoise_n.xdut.xswitch.xrgaterx.nr1^2 + onoise_n.xdut.xswitch.xrgatetx.nr1^2
let share_switch = switch_devices/total
echo "share_m2 = $&share_m2"
echo "share_r_ret = $&share_r_ret"
echo "share_rl = $&share_rl"
echo "share_r1 = $&share_r1"
echo "share_m3 = $&share_m3"
echo "share_switch = $&share_switch"
.endc
.end
