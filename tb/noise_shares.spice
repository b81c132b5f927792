Ortal switch and LNA noise shares by device
.include $ROOT/spice/ortal_rx.spice
.include $ROOT/tb/front_end.spice

.control
set num_threads=1

* NOISE AT 2.44 GHZ
* A save list would leave the noise plot empty, so everything is kept here.
noise v(xdut.lna_out) vport lin 1 2.44e9 2.44e9 1
let total = onoise_spectrum^2

* SHARES OF THE OUTPUT NOISE
* Device names are the schematic's, so this bench runs on the schematic only.
* The M1 share is what the cancelling leaves of the common-gate device.
let share_source = onoise_rsource^2/total
let share_m1 = onoise_n.xdut.xlna.xm1.nsg13_lv_nmos^2/total
let share_m2 = onoise_n.xdut.xlna.xm2.nsg13_lv_nmos^2/total
let share_r_ret = onoise_n.xdut.xlna.xrreturn.nr1^2/total
let share_rl = onoise_n.xdut.xlna.xrload.nr1^2/total
let share_r1 = onoise_n.xdut.xlna.xr1.nr1^2/total
let share_m3 = onoise_n.xdut.xlna.xm3.nsg13_lv_nmos^2/total
let switch_devices = onoise_n.xdut.xswitch.xmseriesrx.nsg13_lv_nmos^2 + onoise_n.xdut.xswitch.xmseriestx.nsg13_lv_nmos^2
let switch_devices = switch_devices + onoise_n.xdut.xswitch.xmshuntrx.nsg13_lv_nmos^2 + onoise_n.xdut.xswitch.xmshunttx.nsg13_lv_nmos^2
let switch_devices = switch_devices + onoise_n.xdut.xswitch.xrgaterx.nr1^2 + onoise_n.xdut.xswitch.xrgatetx.nr1^2
let switch_devices = switch_devices + onoise_n.xdut.xswitch.xrreturnrx.nr1^2
let share_switch = switch_devices/total
echo "share_source = $&share_source"
echo "share_m1 = $&share_m1"
echo "share_m2 = $&share_m2"
echo "share_r_ret = $&share_r_ret"
echo "share_rl = $&share_rl"
echo "share_r1 = $&share_r1"
echo "share_m3 = $&share_m3"
echo "share_switch = $&share_switch"
.endc
.end
