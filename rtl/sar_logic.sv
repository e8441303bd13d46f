// SAR conversion control

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sample_top,
    output logic       sample_bot,
    output logic       ref_en,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic       latch_clk,
    output logic [9:0] data,
    output logic       valid
);

  localparam logic [9:0] MID_CODE = 10'd512;
  localparam logic [3:0] LAST_CYCLE = 4'd15;
  localparam logic [3:0] TOP_OPEN_CYCLE = 4'd4;
  localparam logic [3:0] REF_CLOSE_CYCLE = 4'd5;
  localparam logic [3:0] FIRST_BIT_CYCLE = 4'd6;

  logic [1:0] reset_sync;
  logic       run_n;
  logic [3:0] cycle;
  logic       top_open;
  logic       latch_en;
  logic [9:0] trial;
  logic [9:0] test_bit;
  logic [9:0] next_trial;

  // Synchronise reset release
  // Every other register is cleared by run_n, which asserts with rst_n and releases just
  // after a rising edge, so no register sees rst_n rise next to its own clock edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // Count cycles
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) cycle <= 4'd0;
    else cycle <= cycle + 4'd1;

  // Drive rising-edge phases
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      sample_bot <= 1'b1;
      valid <= 1'b0;
      data <= 10'd0;
    end else begin
      if (cycle == LAST_CYCLE) sample_bot <= 1'b1;
      else if (cycle == TOP_OPEN_CYCLE) sample_bot <= 1'b0;

      valid <= cycle == LAST_CYCLE;
      if (cycle == LAST_CYCLE) data <= trial;
    end

  // Drive falling-edge phases
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      top_open <= 1'b0;
      ref_en <= 1'b0;
      latch_en <= 1'b0;
    end else begin
      if (cycle == TOP_OPEN_CYCLE) top_open <= 1'b1;
      else if (cycle == LAST_CYCLE) top_open <= 1'b0;

      if (cycle == REF_CLOSE_CYCLE) begin
        ref_en <= 1'b1;
        latch_en <= 1'b1;
      end else if (cycle == LAST_CYCLE) begin
        ref_en <= 1'b0;
        latch_en <= 1'b0;
      end
    end

  // Gate top plate and latch clock
  // The top switch stays open during reset, so its bootstrap capacitor is charged before
  // the first sample; it closes as run_n releases. Each AND sees only one input move at a
  // time, so neither output can glitch.
  assign sample_top = sample_bot & ~top_open & run_n;
  assign latch_clk = clk & latch_en;

  // Pick bit under test
  assign test_bit = cycle >= FIRST_BIT_CYCLE ? MID_CODE >> (cycle - FIRST_BIT_CYCLE) : 10'd0;
  assign next_trial = (cmp ? trial : trial & ~test_bit) | test_bit >> 1;

  // Register decision and drive DAC
  // The DAC keeps its last trial at the final decision, so dac_n never has to hold 1024.
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      trial <= MID_CODE;
      dac_p <= MID_CODE;
      dac_n <= MID_CODE;
    end else if (cycle == 4'd0) begin
      trial <= MID_CODE;
      dac_p <= MID_CODE;
      dac_n <= MID_CODE;
    end else if (cycle >= FIRST_BIT_CYCLE) begin
      trial <= next_trial;
      if (cycle != LAST_CYCLE) begin
        dac_p <= next_trial;
        dac_n <= 10'(11'd1024 - {1'b0, next_trial});
      end
    end

endmodule
