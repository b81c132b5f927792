* Sequencer in d_cosim with 1.2 V bridges and kit output buffers

.subckt sequencer_harness clk rst_n enable en_bias fast_charge en_lna en_mix en_lo rx_en ready vdd_logic vss

* INPUT BRIDGE
abridge_in [clk rst_n enable] [d_clk d_rst_n d_enable] bridge_in
.model bridge_in adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=20p fall_delay=20p)

* SEQUENCER
* The library is one input vector {clk, rst_n, enable} and one output vector
* {bias_en, bias_fast_charge, lna_en, mixer_en, lo_en, rx_en, ready}.
asequencer [d_clk d_rst_n d_enable] [d_bias_en d_fast d_lna d_mixer d_lo d_rx d_ready] sequencer
.model sequencer d_cosim simulation="$ROOT/build/rtl/ortal_sequencer_cosim.so"

* OUTPUT BRIDGE
abridge_out [d_bias_en d_fast d_lna d_mixer d_lo d_rx d_ready]
+ [bias_en_core fast_core lna_core mixer_core lo_core rx_core ready_core] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=150p t_fall=150p)

* KIT OUTPUT BUFFERS
xbuffer_bias en_bias bias_en_core vdd_logic vss sg13g2_buf_4
xbuffer_fast fast_charge fast_core vdd_logic vss sg13g2_buf_4
xbuffer_lna en_lna lna_core vdd_logic vss sg13g2_buf_4
xbuffer_mixer en_mix mixer_core vdd_logic vss sg13g2_buf_4
xbuffer_lo en_lo lo_core vdd_logic vss sg13g2_buf_4
xbuffer_rx rx_en rx_core vdd_logic vss sg13g2_buf_4
xbuffer_ready ready ready_core vdd_logic vss sg13g2_buf_1

.ends sequencer_harness
