// Wake-up sequencer that brings up the Ortal receive front end block by block.
module ortal_sequencer #(
  parameter int FAST_CHARGE_CYCLES  = 6,
  parameter int BIAS_SETTLE_CYCLES  = 4,
  parameter int BLOCK_STEP_CYCLES   = 1,  // between lna_en, mixer_en and lo_en
  parameter int BLOCK_SETTLE_CYCLES = 8,
  parameter int SWITCH_CYCLES       = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic bias_en,
  output logic bias_fast_charge,
  output logic lna_en,
  output logic mixer_en,
  output logic lo_en,
  output logic rx_en,
  output logic ready
);

  typedef enum logic [2:0] {
    SLEEP,
    FAST_CHARGE,
    BIAS_SETTLE,
    BLOCKS_ON,
    BLOCK_SETTLE,
    SWITCH,
    READY
  } state_t;

  localparam int COUNT_WIDTH = 4;

  // ASYNCHRONOUS CLEAR
  // Sleep must not wait for the clock, which may already be stopped, so
  // either input low clears every register at once. It is an always_comb
  // and not an assign, because an always_comb runs once at time zero after
  // the registers wait on its edge. An assign can settle before them, and
  // the registers then stay unknown while ENABLE is low from time zero.
  logic clear_n;
  always_comb clear_n = rst_n & enable;

  // RELEASE SYNCHRONISER
  logic [1:0] release_sync;
  logic       running;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= '0;
    else          release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // STATE MACHINE
  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [1:0]             blocks_raised;

  function automatic logic [COUNT_WIDTH-1:0] last(input int cycles);
    return COUNT_WIDTH'(cycles - 1);
  endfunction

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state         <= SLEEP;
      count         <= '0;
      blocks_raised <= '0;
    end else begin
      count <= count + 1'b1;
      unique case (state)
        SLEEP: begin
          count <= '0;
          if (running) state <= FAST_CHARGE;
        end
        FAST_CHARGE:
          if (count == last(FAST_CHARGE_CYCLES)) begin
            state <= BIAS_SETTLE;
            count <= '0;
          end
        BIAS_SETTLE:
          if (count == last(BIAS_SETTLE_CYCLES)) begin
            state <= BLOCKS_ON;
            count <= '0;
          end
        BLOCKS_ON:
          if (count == last(BLOCK_STEP_CYCLES)) begin
            count         <= '0;
            blocks_raised <= blocks_raised + 1'b1;
            if (blocks_raised == 2'd2) state <= BLOCK_SETTLE;
          end
        BLOCK_SETTLE:
          if (count == last(BLOCK_SETTLE_CYCLES)) begin
            state <= SWITCH;
            count <= '0;
          end
        SWITCH:
          if (count == last(SWITCH_CYCLES)) begin
            state <= READY;
            count <= '0;
          end
        READY:
          count <= '0;
        default: begin
          state <= SLEEP;
          count <= '0;
        end
      endcase
    end
  end

  // REGISTERED OUTPUTS
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      bias_en          <= 1'b0;
      bias_fast_charge <= 1'b0;
      lna_en           <= 1'b0;
      mixer_en         <= 1'b0;
      lo_en            <= 1'b0;
      rx_en            <= 1'b0;
      ready            <= 1'b0;
    end else begin
      bias_en          <= state != SLEEP;
      bias_fast_charge <= state == FAST_CHARGE;
      lna_en           <= state >= BLOCKS_ON;
      mixer_en         <= state > BLOCKS_ON || (state == BLOCKS_ON && blocks_raised >= 2'd1);
      lo_en            <= state > BLOCKS_ON || (state == BLOCKS_ON && blocks_raised >= 2'd2);
      rx_en            <= state >= SWITCH;
      ready            <= state == READY;
    end
  end

endmodule
