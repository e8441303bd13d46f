// Converter model reset bench

`timescale 1ns / 1ps

module tb_model_reset;

  localparam real PERIOD = 125.0;
  localparam int CYCLES = 16;
  localparam int CODES = 1024;
  localparam int WAIT_LIMIT = 3 * CYCLES;
  localparam int RESULTS = 3;
  localparam int PHASES = 4;
  localparam int MESSAGE_LIMIT = 20;

  `include "model_harness.svh"

  // Keep score
  int  failures = 0;
  int  checked = 0;
  int  planned = 0;
  int  known_checks = 0;
  int  messages = 0;
  bit  armed = 1'b0;
  bit  in_reset = 1'b0;
  real lsb;
  real vcm;

  function automatic void fail(string text);
    failures++;
    if (messages < MESSAGE_LIMIT) $display("FAIL at %0.1f ns: %s", $realtime, text);
    else if (messages == MESSAGE_LIMIT) $display("FAIL further messages suppressed");
    messages++;
  endfunction

  function automatic int ideal_code(real positive, real negative);
    real steps;
    steps = $floor((positive - negative) / lsb) + CODES / 2;
    if (steps < 0.0) return 0;
    if (steps > CODES - 1) return CODES - 1;
    return int'(steps);
  endfunction

  // Check every output for x and z
  function automatic void check_known(string where);
    known_checks++;
    for (int i = 0; i < 10; i++) begin
      if ($isunknown(data[i])) fail($sformatf("data[%0d] is %b %s", i, data[i], where));
      if ($isunknown(dac_p[i])) fail($sformatf("dac_p[%0d] is %b %s", i, dac_p[i], where));
      if ($isunknown(dac_n[i])) fail($sformatf("dac_n[%0d] is %b %s", i, dac_n[i], where));
    end
    if ($isunknown(valid)) fail($sformatf("valid is %b %s", valid, where));
    if ($isunknown(sample_top)) fail($sformatf("sample_top is %b %s", sample_top, where));
    if ($isunknown(sample_bot)) fail($sformatf("sample_bot is %b %s", sample_bot, where));
    if ($isunknown(ref_en)) fail($sformatf("ref_en is %b %s", ref_en, where));
    if ($isunknown(latch_clk)) fail($sformatf("latch_clk is %b %s", latch_clk, where));
    if ($isunknown(cmp)) fail($sformatf("cmp is %b %s", cmp, where));
    if (in_reset && valid === 1'b1) fail($sformatf("valid high in reset %s", where));
  endfunction

  // Check after every edge of clock and reset
  always @(clk) begin
    #1;
    if (armed) check_known(clk ? "after a rising edge" : "after a falling edge");
  end

  always @(rst_n) begin
    #1;
    if (armed) check_known(rst_n ? "after reset release" : "after reset assertion");
  end

  // Apply an input in the middle of a code
  task automatic set_input(int code, real fraction);
    real difference;
    difference = (code - CODES / 2 + fraction) * lsb;
    vinp = vcm + difference / 2.0;
    vinn = vcm - difference / 2.0;
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    in_reset = 1'b1;
    armed = 1'b1;
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    in_reset = 1'b0;
  endtask

  // Judge the first results after a release
  // A result left over from before the reset carries another input's code, so it fails here.
  task automatic collect(string phase);
    int waited;
    int expected;
    int made;
    string verdict;

    expected = ideal_code(vinp, vinn);
    made = 0;
    planned += RESULTS;
    for (int i = 0; i < RESULTS; i++) begin
      waited = 0;
      do begin
        @(negedge clk);
        waited++;
      end while (valid !== 1'b1 && waited < WAIT_LIMIT);
      if (valid !== 1'b1) begin
        fail($sformatf("%s: no valid within %0d cycles, %0d results not made", phase, WAIT_LIMIT, RESULTS - i));
        failures += RESULTS - i - 1;
        break;
      end
      verdict = "ok";
      if (data !== expected[9:0]) begin
        verdict = "FAIL";
        fail($sformatf("%s: code %0d, expected %0d", phase, data, expected));
      end
      $display("conversion %s %0d %0.9f %0.9f %0d %0d %s", phase, i, vinp, vinn, expected, data, verdict);
      checked++;
      made++;
    end
    $display("phase %s results %0d failures so far %0d", phase, made, failures);
  endtask

  // Wait for a result, then go some rising edges into the next conversion
  task automatic into_conversion(int edges);
    int waited;
    waited = 0;
    do begin
      @(negedge clk);
      waited++;
    end while (valid !== 1'b1 && waited < WAIT_LIMIT);
    if (valid !== 1'b1) fail("no valid before a reset in mid-conversion");
    repeat (edges) @(posedge clk);
  endtask

  initial begin
    #1;
    lsb = 2.0 * dut.vref / CODES;
    vcm = dut.vcm;

    // Assert reset between edges from power-up
    $display("progress power-up reset");
    set_input(700, 0.5);
    #20 assert_reset();
    repeat (3) @(posedge clk);
    #30 release_reset();
    collect("power_up");

    // Assert in the bit tests, release on a falling edge
    $display("progress reset in the bit tests, released on a falling edge");
    into_conversion(8);
    #20 assert_reset();
    set_input(301, 0.25);
    repeat (2) @(posedge clk);
    @(negedge clk) release_reset();
    collect("falling_release");

    // Assert while the latch clock is high, release on a rising edge
    // Reset then lands between the latch edge and the delayed decision on cmp.
    $display("progress reset at a latch edge, released on a rising edge");
    into_conversion(10);
    @(posedge latch_clk);
    #2 assert_reset();
    set_input(37, 0.75);
    repeat (3) @(posedge clk);
    release_reset();
    collect("rising_release");

    // Pulse reset for less than half a cycle
    $display("progress short reset pulse between edges");
    into_conversion(12);
    @(negedge clk);
    #10 assert_reset();
    set_input(1000, 0.25);
    #20 release_reset();
    collect("short_pulse");

    repeat (CYCLES) @(posedge clk);
    armed = 1'b0;
    $display("known checks %0d", known_checks);
    $display("summary planned %0d checked %0d failures %0d", planned, checked, failures);
    $finish;
  end

endmodule
