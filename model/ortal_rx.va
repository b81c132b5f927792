`include "constants.vams"
`include "disciplines.vams"

module ortal_rx_model(ant, lop, lon, ifp, ifn);
  inout ant, lop, lon, ifp, ifn;
  electrical ant, lop, lon, ifp, ifn;
  electrical if_state;

  parameter real rin = 50 from (0:inf);
  parameter real input_a1 = 1;            // chip's ANT node over half the source EMF
  parameter real input_a3 = 0;
  parameter real switch_a1 = 0.9;         // V(rx) over the ANT node
  parameter real switch_a3 = -0.1;
  parameter real lna_a1 = 4;
  parameter real lna_a3 = -60;
  parameter real mixer_a1 = 2.5;          // IF amplitude over RF amplitude
  parameter real mixer_a3 = -15;
  parameter real if_pole = 30e6 from (0:inf);
  parameter real lo_knee = 0.05 from (0:inf);
  parameter real if_cm = 0.6;

  real v_source, v_ant, v_rx, v_lna, v_rf, lo_limited, pole_gain, v_mix;

  analog begin
    // INPUT
    I(ant) <+ V(ant) / rin;

    // ANT NODE
    // The port is a matched rin, so it sits at half the source EMF. The input
    // stage gives the chip's ANT node, whose level follows the switch and the
    // LNA's input impedance as they load the source.
    v_source = V(ant);
    v_ant = input_a1 * v_source + input_a3 * v_source * v_source * v_source;

    // SWITCH AND LNA
    v_rx = switch_a1 * v_ant + switch_a3 * v_ant * v_ant * v_ant;
    v_lna = lna_a1 * v_rx + lna_a3 * v_rx * v_rx * v_rx;

    // MIXER
    // A +-1 square LO passes 2/pi of the RF amplitude to the difference
    // frequency, so the product is scaled by pi/2 to give the fitted conversion.
    v_rf = mixer_a1 * v_lna + mixer_a3 * v_lna * v_lna * v_lna;
    lo_limited = tanh(V(lop, lon) / lo_knee);
    v_mix = `M_PI / 2 * v_rf * lo_limited;

    // IF POLE
    // The mixer fit was taken on the real IF load and already holds its loss
    // at 2 MHz, so the pole's own loss there is given back.
    pole_gain = sqrt(1 + (2e6 / if_pole) * (2e6 / if_pole));
    I(if_state) <+ V(if_state) - pole_gain * v_mix;
    I(if_state) <+ ddt(V(if_state)) / (2 * `M_PI * if_pole);

    // IF OUTPUTS
    V(ifp) <+ if_cm + V(if_state) / 2;
    V(ifn) <+ if_cm - V(if_state) / 2;
  end
endmodule
