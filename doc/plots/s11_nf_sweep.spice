Ortal switch and LNA S11 and noise figure from 2.30 to 2.60 GHz
.include $ROOT/spice/ortal_rx.spice
.include $ROOT/tb/front_end.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE FIGURE SWEEP
* A save list would leave the noise plot empty, so the noise runs first and
* keeps everything. The 5 MHz steps put a point on 2.44 GHz.
noise v(xdut.lna_out) vport lin 61 2.30e9 2.60e9 1
* With more than one point ngspice adds the integrated noise plot and makes
* it the current one, so the spectrum plot is selected again.
setplot noise1
let source_kelvin = @rsource[temp] + 273.15
let source = onoise_rsource^2
let source_290 = source*290/source_kelvin
let total = onoise_spectrum^2 - source + source_290
let nf_db = 10*log10(total/source_290)
wrdata nf_sweep.txt nf_db
let centre = 28
if abs(frequency[centre] - 2.44e9) lt 1
  let nf_centre_db = nf_db[centre]
  echo "nf_2g44_db = $&nf_centre_db"
else
  echo "no nf_2g44_db: the sweep has no point on 2.44 GHz"
end

* S11 SWEEP
save ant i(vport)
ac lin 61 2.30e9 2.60e9
let zin = v(ant)/(-i(vport))
let gamma = (zin - 50)/(zin + 50)
let s11_sweep_db = db(gamma)
wrdata s11_sweep.txt s11_sweep_db

* WORST S11 IN BAND
ac lin 17 2.40e9 2.48e9
let port_voltage = v(ant)
let port_current = i(vport)
.include $ROOT/tb/measure/s11.spice
.endc
.end
