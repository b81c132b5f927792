Ortal headroom at the operating point
.include $ROOT/spice/ortal_rx.spice
.include $ROOT/tb/front_end.spice

.control
set num_threads=1
op

* DRAIN-SOURCE MARGIN ABOVE SATURATION
* PSP gives vds and vdss of either type as magnitudes, and abs keeps the
* margins right for a model that signs them.
let cg_margin_v = abs(@n.xdut.xlna.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlna.xm1.nsg13_lv_nmos[vdss])
let lna_m2_margin_v = abs(@n.xdut.xlna.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlna.xm2.nsg13_lv_nmos[vdss])
let lna_m3_margin_v = abs(@n.xdut.xlna.xm3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlna.xm3.nsg13_lv_nmos[vdss])
let mixer_rf_margin_v = abs(@n.xdut.xmixer.xmrf.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmixer.xmrf.nsg13_lv_nmos[vdss])
let lo_tail_margin_v = abs(@n.xdut.xlobuf.xmtail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlobuf.xmtail.nsg13_lv_nmos[vdss])
let lo_pair_margin_v = abs(@n.xdut.xlobuf.xminp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlobuf.xminp.nsg13_lv_nmos[vdss])
let bias_m11_margin_v = abs(@n.xdut.xbias.xm11.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xm11.nsg13_lv_pmos[vdss])
let bias_m14_margin_v = abs(@n.xdut.xbias.xm14.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xm14.nsg13_lv_nmos[vdss])
let bias_unit_margin_v = abs(@n.xdut.xbias.xm13.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xm13.nsg13_lv_nmos[vdss])
let bias_m12_margin_v = abs(@n.xdut.xbias.xm12.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xm12.nsg13_lv_nmos[vdss])
let bias_m32_margin_v = abs(@n.xdut.xbias.xm32.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xm32.nsg13_lv_nmos[vdss])
* The LO buffer's input bias is fed by a resistor and a sleep switch, so no
* current source sets it and it has no margin line.
echo "cg_margin_v = $&cg_margin_v"
echo "lna_m2_margin_v = $&lna_m2_margin_v"
echo "lna_m3_margin_v = $&lna_m3_margin_v"
echo "mixer_rf_margin_v = $&mixer_rf_margin_v"
echo "lo_tail_margin_v = $&lo_tail_margin_v"
echo "lo_pair_margin_v = $&lo_pair_margin_v"
echo "bias_m11_margin_v = $&bias_m11_margin_v"
echo "bias_m14_margin_v = $&bias_m14_margin_v"
echo "bias_unit_margin_v = $&bias_unit_margin_v"
echo "bias_m12_margin_v = $&bias_m12_margin_v"
echo "bias_m32_margin_v = $&bias_m32_margin_v"

* IF OFFSET
* Recorded under mismatch for information. The LO is static, so each switch
* carries half the transconductor's current as it would on average.
let if_offset_mv = 1000 * (v(ifp) - v(ifn))
echo "if_offset_mv = $&if_offset_mv"

* BLOCK CURRENTS
let lna_ma = 1000 * @n.xdut.xlna.xm2.nsg13_lv_nmos[ids]
let lo_tail_ma = 1000 * @n.xdut.xlobuf.xmtail.nsg13_lv_nmos[ids]
let mixer_rf_ma = 1000 * @n.xdut.xmixer.xmrf.nsg13_lv_nmos[ids]
let reference_ua = 1e6 * abs(@n.xdut.xbias.xm9.nsg13_lv_pmos[ids])
echo "lna_m2_ma = $&lna_ma"
echo "lo_tail_ma = $&lo_tail_ma"
echo "mixer_rf_ma = $&mixer_rf_ma"
echo "reference_ua = $&reference_ua"
.endc
.end
