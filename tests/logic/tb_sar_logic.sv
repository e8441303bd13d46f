// SAR logic testbench

`timescale 1ns / 1ps

module tb_sar_logic;

  localparam real PERIOD = 125.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real SETTLE = 10.0;
  localparam real DECISION_DELAY = 5.0;
  localparam real VREF = 1.0;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam real IDLE_INPUT = 0.5 * LSB;
  localparam int RANDOM_POINTS = 96;
  localparam int MESSAGE_LIMIT = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       sample_top;
  logic       sample_bot;
  logic       ref_en;
  logic [9:0] dac_p;
  logic [9:0] dac_n;
  logic       latch_clk;
  logic [9:0] data;
  logic       valid;

  sar_logic dut (.*);

  // Run the clock
  always #(HALF) clk = ~clk;

  // Keep score
  int  passed = 0;
  int  failed = 0;
  int  messages = 0;
  int  conversion_errors = 0;
  int  checked_conversions = 0;
  real inputs[$];
  real held_input = 0.0;
  int  expected_codes[$];

  // Track phase
  int  cycle = -1;
  int  release_edges = -1;
  bit  have_result = 1'b0;

  // Record a failure
  function automatic void report(string text);
    conversion_errors++;
    if (messages < MESSAGE_LIMIT) $display("  FAIL at %0.1f ns: %s", $realtime, text);
    else if (messages == MESSAGE_LIMIT) $display("  further failures not shown");
    messages++;
  endfunction

  // Score a stand-alone test
  function automatic void tally(bit ok, string name);
    if (ok) passed++;
    else begin
      failed++;
      $display("  %s failed", name);
    end
  endfunction

  // Flag x or z
  // The reduction XOR is x when any bit is x or z.
  function automatic bit unknown(logic [34:0] outputs);
    return ^outputs === 1'bx;
  endfunction

  // Compute ideal code
  function automatic int ideal_code(real input_voltage);
    real position;
    position = (input_voltage + VREF) / LSB;
    if (position < 0.0) return 0;
    if (position >= 1023.0) return 1023;
    return int'($floor(position));
  endfunction

  // Compute DAC threshold
  function automatic real threshold(logic [9:0] positive, logic [9:0] negative);
    return (real'(int'(positive)) - real'(int'(negative))) / 1024.0 * VREF;
  endfunction

  always @(posedge rst_n) release_edges = 0;

  // Model the comparator
  always @(posedge latch_clk) begin
    if (!ref_en || sample_bot || sample_top) report("latch clocked while the array is not on the reference");
    #(DECISION_DELAY) cmp = held_input > threshold(dac_p, dac_n);
  end

  // Sample and queue input
  always @(negedge sample_top) begin
    if (rst_n) begin
      held_input = inputs.size() > 0 ? inputs.pop_front() : IDLE_INPUT;
      expected_codes.push_back(ideal_code(held_input));
    end
  end

  // Check break before make
  always @(sample_top, sample_bot, ref_en) begin
    if (ref_en && (sample_top || sample_bot)) report("reference switch closed with an input switch");
    if (sample_top && !sample_bot && rst_n) report("top plate closed with bottom plate open");
  end

  // Check that outputs move only at clock edges
  always @(sample_top, sample_bot, ref_en, latch_clk, valid, dac_p, dac_n, data) begin
    real offset;
    offset = $realtime - HALF * $floor($realtime / HALF);
    if (rst_n && offset > 0.001 && offset < HALF - 0.001) report("output moved between clock edges");
  end

  // Check phases after an edge
  task automatic check_phase(int now_cycle, bit high_half);
    if (unknown({sample_top, sample_bot, ref_en, dac_p, dac_n, latch_clk, data, valid}))
      report("unknown output");

    if (now_cycle < 0) begin
      if (!(!sample_top && sample_bot && !ref_en && !latch_clk && !valid))
        report("not tracking with the top switch open during reset");
      return;
    end

    if (sample_bot !== (now_cycle <= 4)) report($sformatf("sample_bot = %b in cycle %0d", sample_bot, now_cycle));
    if (sample_top !== (now_cycle < 4 || (now_cycle == 4 && high_half)))
      report($sformatf("sample_top = %b in cycle %0d", sample_top, now_cycle));
    if (ref_en !== ((now_cycle >= 6 && now_cycle <= 14) || (now_cycle == 5 && !high_half) || (now_cycle == 15 && high_half)))
      report($sformatf("ref_en = %b in cycle %0d", ref_en, now_cycle));
    if (latch_clk !== (now_cycle >= 6 && high_half)) report($sformatf("latch_clk = %b in cycle %0d", latch_clk, now_cycle));
    if (valid !== (now_cycle == 0 && have_result)) report($sformatf("valid = %b in cycle %0d", valid, now_cycle));
    if (ref_en && dac_n !== 10'(11'd1024 - {1'b0, dac_p}))
      report($sformatf("dac_n %0d does not mirror dac_p %0d", dac_n, dac_p));
    if (now_cycle == 5 && !high_half && (dac_p !== 10'd512 || dac_n !== 10'd512))
      report("DAC not at mid-code when the reference closes");
  endtask

  // Check a result
  task automatic check_result();
    int expected;
    if (expected_codes.size() == 0) begin
      report("valid without a sampled input");
      return;
    end
    expected = expected_codes.pop_front();
    if (data !== 10'(expected)) report($sformatf("code %0d, expected %0d", data, expected));
    checked_conversions++;
    if (conversion_errors == 0) passed++;
    else failed++;
    conversion_errors = 0;
  endtask

  // Track cycles and check rising edges
  // The logic leaves reset at the second rising edge after rst_n rises.
  always @(posedge clk) begin
    int now_cycle;
    if (!rst_n) begin
      cycle = -1;
      release_edges = -1;
      have_result = 1'b0;
    end else if (release_edges >= 0 && release_edges < 2) begin
      release_edges++;
      if (release_edges == 2) cycle = 0;
    end else if (cycle >= 0) begin
      if (cycle == 15) have_result = 1'b1;
      cycle = (cycle + 1) % 16;
    end
    now_cycle = cycle;

    #(SETTLE);
    check_phase(now_cycle, 1'b1);
    if (now_cycle == 0 && have_result) check_result();
  end

  // Check falling edges
  always @(negedge clk) begin
    int now_cycle;
    now_cycle = cycle;
    #(SETTLE);
    check_phase(now_cycle, 1'b0);
  end

  // Convert every queued input
  task automatic convert_all();
    while (inputs.size() != 0 || expected_codes.size() != 0) @(posedge clk);
  endtask

  // Reset for a few clocks
  task automatic hold_reset(int clocks);
    @(negedge clk);
    #(HALF / 3.0) rst_n = 1'b0;
    #1;
    if (conversion_errors != 0) failed++;
    tally(!unknown({sample_top, sample_bot, ref_en, dac_p, dac_n, latch_clk, data, valid}) &&
          !sample_top && sample_bot && !ref_en && !latch_clk && !valid, "asynchronous reset entry");
    expected_codes.delete();
    conversion_errors = 0;
    repeat (clocks) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  endtask

  initial begin
    $display("SAR logic testbench");

    // Reset at power-up
    $display("power-up reset");
    inputs.push_back(IDLE_INPUT);
    repeat (4) @(posedge clk);
    #(SETTLE);
    tally(!unknown({sample_top, sample_bot, ref_en, dac_p, dac_n, latch_clk, data, valid}) &&
          !sample_top && sample_bot && !ref_en && !latch_clk && !valid, "power-up reset");
    @(negedge clk) rst_n = 1'b1;

    // Convert code centres
    $display("1024 code centres");
    for (int code = 0; code < 1024; code++) inputs.push_back((real'(code) + 0.5) * LSB - VREF);
    convert_all();
    $display("  %0d passed, %0d failed so far", passed, failed);

    // Convert random and out-of-range inputs
    $display("%0d random inputs and the range ends", RANDOM_POINTS);
    begin
      int seed;
      seed = 20250;
      for (int index = 0; index < RANDOM_POINTS; index++) begin
        int  code;
        real offset;
        code = $unsigned($random(seed)) % 1024;
        offset = (real'($unsigned($random(seed)) % 900) / 1000.0 - 0.45) * LSB;
        inputs.push_back((real'(code) + 0.5) * LSB - VREF + offset);
      end
    end
    inputs.push_back(-1.3);
    inputs.push_back(1.3);
    inputs.push_back(-VREF + 0.01 * LSB);
    inputs.push_back(VREF - 0.01 * LSB);
    convert_all();
    $display("  %0d passed, %0d failed so far", passed, failed);

    // Reset during the search
    $display("reset during the search");
    inputs.push_back(0.3);
    wait (ref_en);
    repeat (3) @(posedge clk);
    hold_reset(3);
    inputs.push_back(-0.4);
    convert_all();

    // Reset while valid is high
    $display("reset while valid is high");
    inputs.push_back(0.7);
    inputs.push_back(0.2);
    @(posedge valid);
    hold_reset(2);
    inputs.delete();
    inputs.push_back(-0.75 + 0.5 * LSB);
    inputs.push_back(0.125 + 0.5 * LSB);
    convert_all();
    repeat (4) @(posedge clk);

    // Report
    if (conversion_errors != 0) failed++;
    $display("checked_conversions = %0d", checked_conversions);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "SAR logic testbench failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #(PERIOD * 16 * 1300);
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "SAR logic testbench timed out");
  end

endmodule
