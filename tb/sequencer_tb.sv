// Self-checking testbench of the wake-up sequencer around a behavioural front end.
`timescale 1ns / 1ps

// Raises settled once on has been high for SETTLE_NS without a break.
module settling_timer #(
  parameter real SETTLE_NS = 100.0
) (
  input  logic on,
  output logic settled
);

  int unsigned generation;

  initial begin
    generation = 0;
    settled    = 1'b0;
  end

  task automatic settle_after(input int unsigned started);
    #(SETTLE_NS);
    if (generation == started) settled = 1'b1;
  endtask

  always @(on) begin
    generation++;
    settled = 1'b0;
    if (on === 1'b1)
      fork
        settle_after(generation);
      join_none
  end

endmodule

// Supply currents of the front end as the sequencer's outputs drive them.
module front_end_model #(
  parameter real FAST_CHARGE_MIN_NS = 187.5,  // 6 cycles, as the wakeup bench runs it
  parameter real BIAS_RELEASE_NS    = 105.0,  // wakeup bench, slow_hot_fast_passives
  parameter real LNA_SETTLE_NS      = 345.0,  // wakeup bench, slow_cold_high
  parameter real MIXER_SETTLE_NS    = 318.0,  // wakeup bench, fast_hot_low
  parameter real LO_SETTLE_NS       = 96.0,   // wakeup bench, slow_cold_high
  parameter real SWITCH_SETTLE_NS   = 45.0    // RX recharged through RRETURNRX (design review, L4)
) (
  input  logic bias_en,
  input  logic bias_fast_charge,
  input  logic lna_en,
  input  logic mixer_en,
  input  logic lo_en,
  input  logic rx_en,
  output logic bias_settled,
  output logic lna_settled,
  output logic mixer_settled,
  output logic lo_settled,
  output logic switch_settled,
  output logic all_settled
);

  // Settling times are the worst that the wakeup bench printed at tt and the
  // four crossings (Crossings, Results), on the schematic, each counted from
  // the block's enable. Only at slow_hot_fast_passives did the bias settle
  // before lna_en, and elsewhere it settled with lna_en, so that run gives
  // its time after the release.

  localparam real TIME_TOLERANCE = 0.001;

  // BIAS
  // A fast charge shorter than the simulated one leaves the decoupling node
  // short of its operating point, and the bias is then never taken as settled.
  logic    charging;
  logic    charge_complete;
  realtime charge_start;

  initial begin
    charging        = 1'b0;
    charge_complete = 1'b0;
  end

  always @(bias_en or bias_fast_charge) begin
    if (bias_en === 1'b1 && bias_fast_charge === 1'b1) begin
      if (!charging) charge_start = $realtime;
      charging        = 1'b1;
      charge_complete = 1'b0;
    end else begin
      if (bias_en !== 1'b1)
        charge_complete = 1'b0;
      else if (charging)
        charge_complete = $realtime - charge_start >= FAST_CHARGE_MIN_NS - TIME_TOLERANCE;
      charging = 1'b0;
    end
  end

  settling_timer #(.SETTLE_NS(BIAS_RELEASE_NS)) bias_timer (
    .on      (charge_complete && bias_en === 1'b1 && bias_fast_charge === 1'b0),
    .settled (bias_settled)
  );

  // BLOCKS
  settling_timer #(.SETTLE_NS(LNA_SETTLE_NS)) lna_timer (
    .on      (lna_en === 1'b1 && bias_settled),
    .settled (lna_settled)
  );

  settling_timer #(.SETTLE_NS(MIXER_SETTLE_NS)) mixer_timer (
    .on      (mixer_en === 1'b1 && bias_settled),
    .settled (mixer_settled)
  );

  settling_timer #(.SETTLE_NS(LO_SETTLE_NS)) lo_timer (
    .on      (lo_en === 1'b1 && bias_settled),
    .settled (lo_settled)
  );

  // SWITCH
  settling_timer #(.SETTLE_NS(SWITCH_SETTLE_NS)) switch_timer (
    .on      (rx_en === 1'b1),
    .settled (switch_settled)
  );

  assign all_settled = bias_settled && lna_settled && mixer_settled && lo_settled && switch_settled;

endmodule

module sequencer_tb;

  // CLOCK
  localparam real PERIOD      = 31.25;
  localparam real HALF_PERIOD = PERIOD / 2.0;
  localparam real FIRST_EDGE  = HALF_PERIOD;

  // WAKE-UP SEQUENCE
  // Cycles of each step, and the output register that follows the state
  // by one cycle. The last step of the sequence is that register for ready.
  localparam int SYNC_MIN_CYCLES     = 2;
  localparam int SYNC_MAX_CYCLES     = 3;
  localparam int OUTPUT_CYCLES       = 1;
  localparam int FAST_CHARGE_CYCLES  = 6;
  localparam int BIAS_SETTLE_CYCLES  = 4;
  localparam int BLOCK_STEP_CYCLES   = 1;
  localparam int BLOCKS_ON_CYCLES    = 3;
  localparam int BLOCK_SETTLE_CYCLES = 8;
  localparam int SWITCH_CYCLES       = 2;

  // Edges of each output, counted from the edge that raises bias_en
  localparam int FAST_CHARGE_END = FAST_CHARGE_CYCLES;
  localparam int LNA_ON          = FAST_CHARGE_END + BIAS_SETTLE_CYCLES;
  localparam int MIXER_ON        = LNA_ON + BLOCK_STEP_CYCLES;
  localparam int LO_ON           = MIXER_ON + BLOCK_STEP_CYCLES;
  localparam int RX_ON           = LNA_ON + BLOCKS_ON_CYCLES + BLOCK_SETTLE_CYCLES;
  localparam int READY_ON        = RX_ON + SWITCH_CYCLES;

  // From the release of ENABLE and RST_N to bias_en and to ready
  localparam real FIRST_MIN_NS = (SYNC_MIN_CYCLES + OUTPUT_CYCLES) * PERIOD;
  localparam real FIRST_MAX_NS = (SYNC_MAX_CYCLES + OUTPUT_CYCLES) * PERIOD;
  localparam real READY_MAX_NS = 844.0;

  // CHECKING
  // Outputs are read 1 ps after each rising edge, so ENABLE and RST_N never
  // move in the 0.3 ns after one.
  localparam real SAMPLE_NS      = 0.001;
  localparam real TIME_TOLERANCE = 0.001;
  localparam real WATCHDOG_NS    = 5.0e6;
  localparam int  HOLD_CYCLES    = 200;
  localparam int  SOAK_EVENTS    = 300;
  localparam int  SEED           = 1;

  logic clk;
  logic clock_on;
  logic rst_n;
  logic enable;

  logic bias_en;
  logic bias_fast_charge;
  logic lna_en;
  logic mixer_en;
  logic lo_en;
  logic rx_en;
  logic ready;

  logic bias_settled;
  logic lna_settled;
  logic mixer_settled;
  logic lo_settled;
  logic switch_settled;
  logic all_settled;

  logic [6:0] outputs;
  assign outputs = {bias_en, bias_fast_charge, lna_en, mixer_en, lo_en, rx_en, ready};

  // DESIGN AND MODEL
  ortal_sequencer sequencer (
    .clk              (clk),
    .rst_n            (rst_n),
    .enable           (enable),
    .bias_en          (bias_en),
    .bias_fast_charge (bias_fast_charge),
    .lna_en           (lna_en),
    .mixer_en         (mixer_en),
    .lo_en            (lo_en),
    .rx_en            (rx_en),
    .ready            (ready)
  );

  front_end_model front_end (
    .bias_en          (bias_en),
    .bias_fast_charge (bias_fast_charge),
    .lna_en           (lna_en),
    .mixer_en         (mixer_en),
    .lo_en            (lo_en),
    .rx_en            (rx_en),
    .bias_settled     (bias_settled),
    .lna_settled      (lna_settled),
    .mixer_settled    (mixer_settled),
    .lo_settled       (lo_settled),
    .switch_settled   (switch_settled),
    .all_settled      (all_settled)
  );

  // CLOCK GENERATOR
  // A stopped clock holds its level, and a restarted one keeps the grid of
  // rising edges at FIRST_EDGE + n PERIOD.
  initial begin
    clk = 1'b0;
    forever begin
      #(HALF_PERIOD);
      if (clock_on) clk = 1'b1;
      #(HALF_PERIOD);
      if (clock_on) clk = 1'b0;
    end
  end

  // REPORTING
  int failures;
  int wakes_checked;
  int ready_rises;
  int clears;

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

  task automatic fail(input string reason);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, reason);
  endtask

  // CHECKER STATE
  logic       checking;
  logic       released;
  logic       anchored;
  logic       early_reported;
  logic       late_reported;
  logic       clear_reported;
  logic [6:0] reported;
  realtime    release_time;
  realtime    last_edge_time;
  int         edge_count;
  int         anchor_edge;

  assign released = enable === 1'b1 && rst_n === 1'b1;

  function automatic logic [6:0] scheduled(input int k);
    return {1'b1, k < FAST_CHARGE_END, k >= LNA_ON, k >= MIXER_ON, k >= LO_ON, k >= RX_ON, k >= READY_ON};
  endfunction

  // RELEASE AND CLEAR
  always @(released) begin
    if (checking && released) begin
      release_time   = $realtime;
      anchored       = 1'b0;
      late_reported  = 1'b0;
      early_reported = 1'b0;
      reported       = '0;
    end else if (checking) begin
      clears++;
      clear_reported = 1'b0;
      fork
        check_cleared($sformatf("ENABLE=%b RST_N=%b", enable, rst_n));
      join_none
    end
  end

  task automatic check_cleared(input string cause);
    #(SAMPLE_NS);
    if (!released && outputs !== '0)
      fail($sformatf("outputs %b not low at once after %s", outputs, cause));
  endtask

  // CLOCK EDGES
  always @(posedge clk) begin
    edge_count++;
    last_edge_time = $realtime;
    #(SAMPLE_NS);
    if (checking) check_edge();
  end

  task automatic check_edge();
    logic [6:0] want;
    real        elapsed;
    int         k;

    if (!released) begin
      if (outputs !== '0 && !clear_reported) begin
        clear_reported = 1'b1;
        fail($sformatf("outputs %b not low at a clock edge with ENABLE=%b RST_N=%b", outputs, enable, rst_n));
      end
      return;
    end

    elapsed = last_edge_time - release_time;
    if (!anchored) begin
      if (bias_en !== 1'b1) begin
        if (outputs !== '0 && !early_reported) begin
          early_reported = 1'b1;
          fail($sformatf("outputs %b before bias_en", outputs));
        end
        if (elapsed > FIRST_MAX_NS + TIME_TOLERANCE && !late_reported) begin
          late_reported = 1'b1;
          fail($sformatf("bias_en still low %0.3f ns after the release", elapsed));
        end
        return;
      end
      if (elapsed < FIRST_MIN_NS - TIME_TOLERANCE || elapsed > FIRST_MAX_NS + TIME_TOLERANCE)
        fail($sformatf("bias_en rose %0.3f ns after the release, outside %0.2f to %0.2f ns",
                       elapsed, FIRST_MIN_NS, FIRST_MAX_NS));
      anchored    = 1'b1;
      anchor_edge = edge_count;
      wakes_checked++;
    end

    k    = edge_count - anchor_edge;
    want = scheduled(k);
    for (int index = 6; index >= 0; index--) begin
      if (outputs[index] !== want[index] && !reported[index]) begin
        reported[index] = 1'b1;
        fail($sformatf("%s is %b at edge %0d after bias_en rose, expected %b",
                       output_name(index), outputs[index], k, want[index]));
      end
    end
  endtask

  // OUTPUT CHANGES
  // Every output moves only at a rising clock edge, or falls at the clear.
  always @(outputs) begin
    if (checking && $isunknown(outputs))
      fail($sformatf("outputs %b unknown", outputs));
    else if (checking && $realtime != last_edge_time && !(outputs === '0 && !released))
      fail($sformatf("outputs changed to %b between clock edges", outputs));
  end

  // READY
  always @(posedge ready) begin
    ready_rises++;
    #(SAMPLE_NS);
    if (checking && ready === 1'b1) begin
      if ({bias_en, bias_fast_charge, lna_en, mixer_en, lo_en, rx_en} !== 6'b101111)
        fail($sformatf("ready rose with the other outputs at %b", outputs[6:1]));
      if (all_settled !== 1'b1)
        fail($sformatf("ready rose before the front end settled (bias %b, LNA %b, mixer %b, LO %b, switch %b)",
                       bias_settled, lna_settled, mixer_settled, lo_settled, switch_settled));
      if ($realtime - SAMPLE_NS - release_time > READY_MAX_NS + TIME_TOLERANCE)
        fail($sformatf("ready rose %0.3f ns after the release", $realtime - SAMPLE_NS - release_time));
    end
  end

  always @(negedge ready) begin
    if (checking && released)
      fail("ready fell with ENABLE and RST_N high");
  end

  always @(negedge all_settled) begin
    #(SAMPLE_NS);
    if (checking && ready === 1'b1)
      fail("ready high while the front end is not settled");
  end

  // STIMULUS HELPERS
  real wake_phases [5] = '{0.5, 7.8, 15.625, 24.0, 30.9};
  real drop_phases [2] = '{8.0, 24.0};

  // Waits for the first time after now that lies offset ns after a rising
  // edge of the clock's grid.
  task automatic to_phase(input real offset);
    real     now;
    real     next;
    longint  cycles;
    now    = $realtime;
    cycles = longint'($floor((now - FIRST_EDGE - offset) / PERIOD)) + 1;
    next   = FIRST_EDGE + offset + cycles * PERIOD;
    if (next - now < TIME_TOLERANCE) next = next + PERIOD;
    #(next - now);
  endtask

  task automatic wait_cycles(input int cycles);
    #(cycles * PERIOD);
  endtask

  // Raises ENABLE at a phase and waits until ready should have risen
  task automatic wake(input real phase);
    to_phase(phase);
    enable = 1'b1;
    wait_cycles(SYNC_MAX_CYCLES + OUTPUT_CYCLES + READY_ON + 2);
  endtask

  task automatic sleep(input real phase);
    to_phase(phase);
    enable = 1'b0;
    wait_cycles(4);
  endtask

  // ENABLE raised, then dropped cycles later at a phase
  task automatic interrupted_wake(input int cycles, input real drop_phase, input logic stop_clock);
    to_phase(20.0);
    enable = 1'b1;
    wait_cycles(cycles);
    to_phase(drop_phase);
    enable = 1'b0;
    if (stop_clock) begin
      clock_on = 1'b0;
      wait_cycles(10);
      if (outputs !== '0)
        fail($sformatf("outputs %b after the clock stood still for 10 cycles with ENABLE low", outputs));
      clock_on = 1'b1;
    end
    wait_cycles(3);
  endtask

  // RST_N pulled low cycles after ENABLE rose, and released with ENABLE high
  task automatic reset_in_wake(input int cycles, input real drop_phase, input logic stop_clock);
    to_phase(20.0);
    enable = 1'b1;
    wait_cycles(cycles);
    to_phase(drop_phase);
    rst_n = 1'b0;
    if (stop_clock) begin
      clock_on = 1'b0;
      wait_cycles(10);
      clock_on = 1'b1;
    end
    wait_cycles(3);
    to_phase(12.0);
    rst_n = 1'b1;
    wait_cycles(SYNC_MAX_CYCLES + OUTPUT_CYCLES + READY_ON + 2);
    sleep(12.0);
  endtask

  // ENABLE low for width ns, starting at a phase cycles after ENABLE rose
  task automatic glitch_in_wake(input int cycles, input real start_phase, input real width);
    to_phase(20.0);
    enable = 1'b1;
    wait_cycles(cycles);
    to_phase(start_phase);
    enable = 1'b0;
    #(width);
    enable = 1'b1;
    wait_cycles(SYNC_MAX_CYCLES + OUTPUT_CYCLES + READY_ON + 2);
    sleep(12.0);
  endtask

  // SEQUENCE OF CASES
  initial begin
    int  seed;
    real width;
    real phase;

    failures       = 0;
    edge_count     = 0;
    last_edge_time = -1.0;
    checking       = 1'b0;
    clock_on       = 1'b1;

    // POWER-UP RESET
    // The inputs leave X after time 0, so the clear is an edge the design sees.
    #1.0;
    rst_n  = 1'b0;
    enable = 1'b0;
    #(SAMPLE_NS);
    checking = 1'b1;
    wait_cycles(4);
    to_phase(10.0);
    rst_n = 1'b1;
    wait_cycles(10);

    // CLEAN WAKE-UPS AT FIVE PHASES OF ENABLE
    // Each stays awake long enough to show that ready holds.
    foreach (wake_phases[index]) begin
      wake(wake_phases[index]);
      wait_cycles(HOLD_CYCLES);
      sleep(12.0);
    end

    // ENABLE DROPPED IN EVERY STATE, CLOCK RUNNING AND CLOCK STOPPED
    for (int stop_clock = 0; stop_clock <= 1; stop_clock++)
      for (int cycles = 0; cycles <= 30; cycles++)
        foreach (drop_phases[index]) begin
          interrupted_wake(cycles, drop_phases[index], stop_clock[0]);
          wake(drop_phases[index]);
          sleep(12.0);
        end

    // RST_N LOW IN THE MIDDLE OF A SEQUENCE
    for (int cycles = 0; cycles <= 30; cycles++)
      reset_in_wake(cycles, 8.0, 1'b0);
    reset_in_wake(5, 24.0, 1'b1);
    reset_in_wake(14, 24.0, 1'b1);
    reset_in_wake(24, 8.0, 1'b1);

    // ENABLE GLITCHES
    // One whole cycle over an edge, 10 ns between edges, 10 ns across an
    // edge, and 0.5 ns just before an edge.
    for (int cycles = 0; cycles <= 30; cycles++) begin
      glitch_in_wake(cycles, 8.0, PERIOD);
      glitch_in_wake(cycles, 3.0, 10.0);
      glitch_in_wake(cycles, 26.0, 10.0);
      glitch_in_wake(cycles, 30.5, 0.5);
    end

    // RANDOM SOAK
    // Pulses of ENABLE and RST_N with the clock running, from a fixed seed.
    // Each pulse starts and ends at least 0.3 ns from a rising edge.
    seed = SEED;
    to_phase(20.0);
    enable = 1'b1;
    for (int event_index = 0; event_index < SOAK_EVENTS; event_index++) begin
      wait_cycles($dist_uniform(seed, 0, 32));
      phase = $dist_uniform(seed, 300, 30950) / 1000.0;
      to_phase(phase);
      width = $dist_uniform(seed, 200, 100000) / 1000.0;
      phase = $dist_uniform(seed, 300, 30950) / 1000.0;
      if ($dist_uniform(seed, 0, 3) == 0) begin
        rst_n = 1'b0;
        #(width);
        to_phase(phase);
        rst_n = 1'b1;
      end else begin
        enable = 1'b0;
        #(width);
        to_phase(phase);
        enable = 1'b1;
      end
    end
    wait_cycles(SYNC_MAX_CYCLES + OUTPUT_CYCLES + READY_ON + 2);
    if (ready !== 1'b1)
      fail("no ready after the random soak");
    sleep(12.0);

    $display("checked %0d wake-ups, %0d rises of ready and %0d clears", wakes_checked, ready_rises, clears);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(WATCHDOG_NS);
    $fatal(1, "sequencer_tb did not finish within %0.0f ns", WATCHDOG_NS);
  end

endmodule
