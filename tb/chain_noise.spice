Ortal chain noise figure with the LO static

* SUPPLIES AND CONTROLS
vsupply vdd 0 {vdd}
venable enable 0 {vdd}

* PORTS
vport source 0 dc 0 ac 1
rsource source ant 50
rtransmit tx 0 50
rlop lo_inp 0 50
rlon lo_inn 0 50

* CHAIN WITH THE LO HELD
* The LO buffer is AC-coupled, so the mixer's switch gates are driven here
* instead, LOP at the buffer's high level (the supply) and LON off. The
* mixer then works as an amplifier from LNA_OUT to the IF pair. Blocks and
* wire loads are those of the analog top.
xswitch ant rx tx enable 0 0 ortal_trsw
xlna rx lna_out enable ibias_lna vdd 0 ortal_lna
xmixer lna_out lop lon ifp ifn enable ibias_mix vdd 0 ortal_mixer
xlobuf lo_inp lo_inn lo_outp lo_outn enable ibias_lo vdd 0 ortal_lobuf
xbias enable 0 ibias_lna ibias_mix ibias_lo vdd 0 ortal_bias
vlop lop 0 {vdd}
vlon lon 0 0
xwire_rx rx 0 cparasitic C=15f
xwire_lna_out lna_out 0 cparasitic C=15f
xwire_ifp ifp 0 cparasitic C=10f
xwire_ifn ifn 0 cparasitic C=10f
xwire_ibias_lna ibias_lna 0 cparasitic C=20f
xwire_ibias_mix ibias_mix 0 cparasitic C=20f
xwire_ibias_lo ibias_lo 0 cparasitic C=20f
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1

* FRONT END AT LNA_OUT
* A save list would leave the noise plot empty, so everything is kept here.
* The source resistor's noise is taken at 290 K, as in the noise bench.
noise v(lna_out) vport lin 1 2.44e9 2.44e9 1
let source_kelvin = @rsource[temp] + 273.15
let source = onoise_rsource^2
let source_290 = source*290/source_kelvin
let front_factor = (onoise_spectrum^2 - source + source_290)/source_290
let front_nf_db = 10*log10(front_factor)
echo "front_nf_db = $&front_nf_db"
set source_kelvin = $&source_kelvin
set front_factor = $&front_factor

* CHAIN AT THE IF PAIR
* The IF loads filter the 2.44 GHz output, but every source is filtered alike,
* so the ratio holds.
noise v(ifp,ifn) vport lin 1 2.44e9 2.44e9 1
let source_kelvin = $source_kelvin
let front_factor = $front_factor
let source = onoise_rsource^2
let source_290 = source*290/source_kelvin
let static_factor = (onoise_spectrum^2 - source + source_290)/source_290
let static_nf_db = 10*log10(static_factor)
echo "static_nf_db = $&static_nf_db"

* COMMUTATION
* A hard-switched LO passes the wanted sideband at 2/pi of the static gain,
* while the mixer's own wideband noise reaches the IF at about its static
* level, so the mixer's added noise factor grows by (pi/2)^2 against the
* front end's. The image sideband's noise is not counted (double-sideband).
let mixer_added = static_factor - front_factor
let dsb_factor = front_factor + mixer_added*(pi/2)^2
let dsb_nf_db = 10*log10(dsb_factor)
echo "mixer_added_factor = $&mixer_added"
echo "chain_dsb_nf_db = $&dsb_nf_db"

* BLEEDER AND TRANSCONDUCTOR
* Their parts of the mixer's added noise factor, on the schematic's names
let bleeder_added = onoise_n.xmixer.xmbleed.nsg13_lv_pmos^2/source_290
let transconductor_added = onoise_n.xmixer.xmrf.nsg13_lv_nmos^2/source_290
let degeneration_added = onoise_n.xmixer.xrdegen.nr1^2/source_290
let loads_added = (onoise_n.xmixer.xrloadp.nr1^2 + onoise_n.xmixer.xrloadn.nr1^2)/source_290
let without_bleeder_db = 10*log10(dsb_factor - bleeder_added*(pi/2)^2)
echo "bleeder_added_factor = $&bleeder_added"
echo "transconductor_added_factor = $&transconductor_added"
echo "degeneration_added_factor = $&degeneration_added"
echo "loads_added_factor = $&loads_added"
echo "chain_dsb_nf_without_bleeder_db = $&without_bleeder_db"
.endc
.end
