Ortal switch and LNA noise figure
.include $ROOT/spice/ortal_rx.spice
.include $ROOT/tb/front_end.spice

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

.endc
.end
