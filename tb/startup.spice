Ortal bias start-up from a slow supply ramp

.param ramp_time=20u
.param process_transconductance=300u unit_aspect=2 size_ratio=4
.param resistor_width=1u resistor_length=24.4u
.param resistance={rsh_rppd*resistor_length/(resistor_width+6n) + 70e-6/resistor_width}

* I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2), with mu Cox fixed at its typical 300 uA/V^2
.param hand_current={2*(1-1/sqrt(size_ratio))*(1-1/sqrt(size_ratio))/(process_transconductance*unit_aspect*resistance*resistance)}
Vhand hand 0 {hand_current}

* RAMPED COPY
Vramp supply_ramp 0 pwl(0 0 {ramp_time} {vdd})
x1 supply_ramp 0 ramp_lna ramp_mixer ramp_lo supply_ramp 0 ortal_bias
Vramp_sense ramp_lna_load ramp_lna 0
* block input stand-in
XMramp_lna ramp_lna_load ramp_lna_load supply_ramp supply_ramp sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMramp_mixer ramp_mixer ramp_mixer supply_ramp supply_ramp sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMramp_lo ramp_lo ramp_lo supply_ramp supply_ramp sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* REFERENCE COPY
Vsupply supply 0 {vdd}
xref supply 0 ref_lna ref_mixer ref_lo supply 0 ortal_bias
Vref_sense ref_lna_load ref_lna 0
* block input stand-in
XMref_lna ref_lna_load ref_lna_load supply supply sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMref_mixer ref_mixer ref_mixer supply supply sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMref_lo ref_lo ref_lo supply supply sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* The zero-current state is a valid operating point of a beta multiplier, so pin the reference running.
.nodeset v(xref.nmos_gate)=0.47 v(xref.pmos_gate)={vdd-0.65} v(xref.cascode_gate)=0.6

.control
set num_threads=1
save i(Vramp_sense) i(Vref_sense) v(hand)
tran 20n 25u

let last = length(time) - 1
let ramped = i(Vramp_sense)[last]
let reference = i(Vref_sense)[last]
let hand_value = v(hand)[last]

let ref_current_ua = reference*1e6
let hand_current_ua = hand_value*1e6
echo "ref_current_ua = $&ref_current_ua"
echo "hand_current_ua = $&hand_current_ua"

* a reference under half the hand value is stuck, and gets no ratio
if reference >= 0.5*hand_value
  let current_ratio = ramped/reference
  echo "current_ratio = $&current_ratio"
end
.endc

.end
