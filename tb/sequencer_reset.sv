// Reset test of the wake-up sequencer from every starting value of its inputs.
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD          = 31.25;
  localparam int  VALUES          = 4;  // 0, 1, X, Z
  localparam int  STARTS          = VALUES * VALUES * VALUES;
  localparam int  HELD            = STARTS;      // ENABLE low from time zero
  localparam int  CASES           = STARTS + 1;
  localparam int  OUTPUTS         = 7;
  localparam int  RESET_CYCLES    = 4;
  localparam int  DISABLED_CYCLES = 8;
  localparam int  ENABLED_CYCLES  = 40;

  function automatic logic value_of(input int index);
    case (index)
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // INPUTS
  // Each case starts its clock, RST_N and ENABLE at its own values, and the
  // common clock takes over once RST_N has been held low.
  // The last case has its stopped clock and its low ENABLE from their
  // declarations, so ENABLE gives the sequencer no edge at all, and its RST_N
  // falls from X just after time zero.
  logic             clock;
  logic             clock_common;
  logic [CASES-1:0] clock_start = {1'b0, {STARTS{1'bx}}};
  logic [CASES-1:0] rst_n;
  logic [CASES-1:0] enable      = {1'b0, {STARTS{1'bx}}};
  wire  [CASES-1:0] clk = clock_common ? {CASES{clock}} : clock_start;

  wire [CASES*OUTPUTS-1:0] outputs;

  // DESIGNS
  for (genvar index = 0; index < CASES; index++) begin : cases
    ortal_sequencer sequencer (
      .clk              (clk[index]),
      .rst_n            (rst_n[index]),
      .enable           (enable[index]),
      .bias_en          (outputs[index*OUTPUTS + 6]),
      .bias_fast_charge (outputs[index*OUTPUTS + 5]),
      .lna_en           (outputs[index*OUTPUTS + 4]),
      .mixer_en         (outputs[index*OUTPUTS + 3]),
      .lo_en            (outputs[index*OUTPUTS + 2]),
      .rx_en            (outputs[index*OUTPUTS + 1]),
      .ready            (outputs[index*OUTPUTS + 0])
    );
  end

  // COUNTING
  int unknown_outputs;
  int samples;

  function automatic string output_name(input int index);
    case (index)
      6:       return "bias_en";
      5:       return "bias_fast_charge";
      4:       return "lna_en";
      3:       return "mixer_en";
      2:       return "lo_en";
      1:       return "rx_en";
      default: return "ready";
    endcase
  endfunction

  function automatic string case_name(input int index);
    if (index == HELD) return "ENABLE low from time zero";
    return $sformatf("clk %b, RST_N %b, ENABLE %b first", value_of(index % VALUES),
                     value_of(index / VALUES % VALUES), value_of(index / (VALUES * VALUES)));
  endfunction

  task automatic count_unknown(input string step);
    logic bit_value;
    samples++;
    for (int index = 0; index < CASES; index++)
      for (int output_index = OUTPUTS - 1; output_index >= 0; output_index--) begin
        bit_value = outputs[index*OUTPUTS + output_index];
        if ($isunknown(bit_value)) begin
          unknown_outputs++;
          $display("FAIL %s: %s is %b (%s)", step, output_name(output_index), bit_value,
                   case_name(index));
        end
      end
  endtask

  // Counts every output at the falling edge of each of cycles clocks
  task automatic count_cycles(input int cycles, input string step);
    repeat (cycles) begin
      @(negedge clock);
      count_unknown(step);
    end
  endtask

  // COMMON CLOCK
  initial begin
    clock = 1'b0;
    forever #(PERIOD / 2.0) clock = ~clock;
  end

  initial begin
    unknown_outputs = 0;
    samples         = 0;
    clock_common    = 1'b0;

    // STARTING VALUES
    // The other cases' inputs are X at time 0 and take their starting values
    // 1 ns later.
    #0.1;
    rst_n[HELD] = 1'b0;
    #0.9;
    for (int index = 0; index < STARTS; index++) begin
      clock_start[index] = value_of(index % VALUES);
      rst_n[index]       = value_of(index / VALUES % VALUES);
      enable[index]      = value_of(index / (VALUES * VALUES));
    end

    // RESET HELD, CLOCK STILL
    #20.0;
    rst_n = '0;
    #20.0;
    count_unknown("reset held with the clock still");

    // RESET PULSED, CLOCK STILL
    rst_n = '1;
    #1.0;
    rst_n = '0;
    #1.0;
    count_unknown("RST_N pulsed with the clock still");

    // RESET HELD, CLOCK RUNNING
    @(negedge clock);
    clock_common = 1'b1;
    count_cycles(RESET_CYCLES, "reset held with the clock running");

    // RESET RELEASED WITH ENABLE LOW, THEN ENABLE HIGH
    enable = '0;
    @(negedge clock);
    rst_n = '1;
    count_cycles(DISABLED_CYCLES, "RST_N released with ENABLE low");
    enable = '1;
    count_cycles(ENABLED_CYCLES, "ENABLE high");

    $display("checked %0d cases of %0d outputs at %0d times", CASES, OUTPUTS, samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
