Ortal bias start-up from a slow supply ramp

.param ramp_time=20u
.param process_transconductance=300u unit_aspect=1.25 size_ratio=4
.param resistor_width=1u resistor_length=30.7u
.param resistance={rsh_rppd*resistor_length/(resistor_width+6n) + 70e-6/resistor_width}

* I = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2), with mu Cox fixed at its typical 300 uA/V^2
.param hand_current={2*(1-1/sqrt(size_ratio))*(1-1/sqrt(size_ratio))/(process_transconductance*unit_aspect*resistance*resistance)}
Vhand hand 0 {hand_current}

* RAMPED COPY
* FAST_CHARGE stays low, so only the start-up circuit can start the core.
Vramp supply_ramp 0 pwl(0 0 {ramp_time} {vdd})
xbias_ramp supply_ramp 0 ramp_lna ramp_mixer ramp_lo supply_ramp 0 ortal_bias
Vramp_lna ramp_lna_block ramp_lna 0
Vramp_mixer ramp_mixer_block ramp_mixer 0
Vramp_lo ramp_lo_block ramp_lo 0
rin_ramp in_ramp 0 50
xlna_ramp in_ramp rf_ramp supply_ramp ramp_lna_block supply_ramp 0 ortal_lna
xmixer_ramp rf_ramp lop_ramp lon_ramp ifp_ramp ifn_ramp supply_ramp ramp_mixer_block supply_ramp 0 ortal_mixer
rlop_ramp lo_inp_ramp 0 50
rlon_ramp lo_inn_ramp 0 50
xlobuf_ramp lo_inp_ramp lo_inn_ramp lop_ramp lon_ramp supply_ramp ramp_lo_block supply_ramp 0 ortal_lobuf
cifp_ramp ifp_ramp 0 1p
cifn_ramp ifn_ramp 0 1p

* REFERENCE COPY
Vsupply supply 0 {vdd}
xbias_ref supply 0 ref_lna ref_mixer ref_lo supply 0 ortal_bias
Vref_lna ref_lna_block ref_lna 0
Vref_mixer ref_mixer_block ref_mixer 0
Vref_lo ref_lo_block ref_lo 0
rin_ref in_ref 0 50
xlna_ref in_ref rf_ref supply ref_lna_block supply 0 ortal_lna
xmixer_ref rf_ref lop_ref lon_ref ifp_ref ifn_ref supply ref_mixer_block supply 0 ortal_mixer
rlop_ref lo_inp_ref 0 50
rlon_ref lo_inn_ref 0 50
xlobuf_ref lo_inp_ref lo_inn_ref lop_ref lon_ref supply ref_lo_block supply 0 ortal_lobuf
cifp_ref ifp_ref 0 1p
cifn_ref ifn_ref 0 1p

* The zero-current state is a valid operating point of a beta multiplier, so pin the reference running.
.nodeset v(xbias_ref.nmos_gate)=0.39 v(xbias_ref.pmos_gate)={vdd-0.53} v(xbias_ref.cascode_gate)=0.6

.control
set num_threads=1
save i(Vramp_lna) i(Vramp_mixer) i(Vramp_lo) i(Vref_lna) i(Vref_mixer) i(Vref_lo) v(hand)
tran 20n 25u

let last = length(time) - 1
let hand_value = v(hand)[last]
let hand_current_ua = hand_value*1e6
echo "hand_current_ua = $&hand_current_ua"

* RATIO OF EACH OUTPUT
* Every output prints its own current_ratio line, and each is judged. A
* reference under half the hand value is stuck, and gets no ratio. A failed
* let leaves -1 A rather than the previous output's value.
foreach output lna mixer lo
  let ramped = -1
  let reference = -1
  let ramped = i(vramp_$output)[last]
  let reference = i(vref_$output)[last]
  let reference_ua = reference*1e6
  echo "$output reference_ua = $&reference_ua"
  if reference >= 0.5*hand_value
    let current_ratio = ramped/reference
    echo "current_ratio = $&current_ratio"
  else
    echo "no current_ratio for $output: its reference is stuck"
  end
end
.endc

.end
