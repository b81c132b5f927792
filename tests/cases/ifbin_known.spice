* Fourier bin on a known IF
* A 2 MHz differential tone of if_peak, with a common-mode offset, an
* unwanted 6 MHz tone and an offset on one side, all of which a whole IF
* period integrates away.
.param if_peak=10m if_phase=30 spur_peak=20m offset=50m window=500n
vpositive ifp mid_positive sin(0.6 {if_peak/2} 2meg 0 0 {if_phase})
vspur mid_positive offset_node sin(0 {spur_peak} 6meg)
voffset offset_node 0 {offset}
vnegative ifn 0 sin(0.6 {-if_peak/2} 2meg 0 0 {if_phase})
.csparam window_value={window}
.control
tran 0.1n $&window_value
.include ../../tb/measure/ifbin.spice
let if_amplitude_mv = 1000 * if_amplitude
echo "if_amplitude_mv = $&if_amplitude_mv"
.endc
.end
