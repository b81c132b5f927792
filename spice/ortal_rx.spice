* Ortal receive front end, analog top

.subckt ortal_rx ANT TX LO_INP LO_INN IFP IFN RX_EN TX_EN EN_BIAS FAST_CHARGE EN_LNA EN_MIX EN_LO
+ VDD_BIAS VDD_LNA VDD_MIX VDD_LO VSS

* SIGNAL PATH
xswitch ANT RX TX RX_EN TX_EN VSS ortal_trsw
xlna RX LNA_OUT EN_LNA IBIAS_LNA VDD_LNA VSS ortal_lna
xmixer LNA_OUT LOP LON IFP IFN EN_MIX IBIAS_MIX VDD_MIX VSS ortal_mixer

* LO PATH
xlobuf LO_INP LO_INN LOP LON EN_LO IBIAS_LO VDD_LO VSS ortal_lobuf

* BIAS
xbias EN_BIAS FAST_CHARGE IBIAS_LNA IBIAS_MIX IBIAS_LO VDD_BIAS VSS ortal_bias

* ESTIMATED WIRE LOADS
* The block-to-block runs are taken as about 100 um of Metal2 to 4 at 0.1 to
* 0.15 fF/um, until the top is drawn. The LO lines carry theirs in ortal_lobuf.
xwire_rx RX VSS cparasitic C=15f
xwire_lna_out LNA_OUT VSS cparasitic C=15f
xwire_ifp IFP VSS cparasitic C=10f
xwire_ifn IFN VSS cparasitic C=10f
xwire_ibias_lna IBIAS_LNA VSS cparasitic C=20f
xwire_ibias_mix IBIAS_MIX VSS cparasitic C=20f
xwire_ibias_lo IBIAS_LO VSS cparasitic C=20f

.ends ortal_rx
