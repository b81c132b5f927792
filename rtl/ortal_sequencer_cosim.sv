// One-vector wrapper of the sequencer for ngspice's d_cosim.
module ortal_sequencer_cosim (
  input  logic [2:0] in,   // {clk, rst_n, enable}
  output logic [6:0] out   // {bias_en, bias_fast_charge, lna_en, mixer_en, lo_en, rx_en, ready}
);

  ortal_sequencer sequencer (
    .clk              (in[2]),
    .rst_n            (in[1]),
    .enable           (in[0]),
    .bias_en          (out[6]),
    .bias_fast_charge (out[5]),
    .lna_en           (out[4]),
    .mixer_en         (out[3]),
    .lo_en            (out[2]),
    .rx_en            (out[1]),
    .ready            (out[0])
  );

endmodule
