* Ortal receiving a 2.442 GHz tone, whole chain enabled
.include $ROOT/spice/ortal_rx.spice

.param lo_period={1/2.44e9} lo_edge=40p
.param tone_dbm=-40 tone=1
.param emf={tone*sqrt(8*50*10**((tone_dbm-30)/10))}
.csparam half_emf={sqrt(8*50*10**((tone_dbm-30)/10))/2}
.csparam supply_level={vdd}

* SUPPLIES
vbias vdd_bias 0 {vdd}
vlna vdd_lna 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
ven enable 0 {vdd}

* ANTENNA AND TRANSMIT PORTS
* The tone is -40 dBm available from 50 ohm, so its EMF is 6.32 mV peak.
vant ant_source 0 dc 0 sin(0 {emf} 2.442e9)
rant ant_source ant 50
rtx tx 0 50

* LO SOURCES
* Each square starts at its mean, halfway through an edge, so the operating
* point already holds the running charge of the LO coupling capacitors.
vlop lo_source_p 0 pwl(0 {vdd/2} {lo_edge/2} {vdd} {lo_period/2-lo_edge/2} {vdd}
+ {lo_period/2+lo_edge/2} 0 {lo_period-lo_edge/2} 0 {lo_period} {vdd/2}) r=0
vlon lo_source_n 0 pwl(0 {vdd/2} {lo_edge/2} 0 {lo_period/2-lo_edge/2} 0
+ {lo_period/2+lo_edge/2} {vdd} {lo_period-lo_edge/2} {vdd} {lo_period} {vdd/2}) r=0
rlop lo_source_p lo_inp 50
rlon lo_source_n lo_inn 50

* CHAIN
xdut ant tx lo_inp lo_inn ifp ifn enable 0 enable 0 enable enable enable
+ vdd_bias vdd_lna vdd_mix vdd_lo 0 ortal_rx

* next stage
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
save v(ifp) v(ifn) vbias#branch vlna#branch vmix#branch vlo#branch

* ONE IF PERIOD FROM THE OPERATING POINT
tran 4p 500n 0 4p
.include $ROOT/tb/measure/ifbin.spice
meas tran bias_supply avg vbias#branch from=0 to=500n
meas tran lna_supply avg vlna#branch from=0 to=500n
meas tran mix_supply avg vmix#branch from=0 to=500n
meas tran lo_supply avg vlo#branch from=0 to=500n
let active_power_mw = -1000 * supply_level * (bias_supply + lna_supply + mix_supply + lo_supply)
let if_bin_mv = 1000 * if_amplitude
let conversion_gain_db = 20 * log10(if_amplitude / half_emf)
echo "if_bin_mv = $&if_bin_mv"
echo "conversion_gain_db = $&conversion_gain_db"
echo "active_power_mw = $&active_power_mw"
.endc
.end
