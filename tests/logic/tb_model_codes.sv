// Converter model code bench

`timescale 1ns / 1ps

module tb_model_codes;

  localparam real PERIOD = 125.0;
  localparam int CYCLES = 16;
  localparam int CODES = 1024;
  localparam int WAIT_LIMIT = 3 * CYCLES;
  localparam int MESSAGE_LIMIT = 20;
  localparam int PROGRESS_EVERY = 128;

  `include "model_harness.svh"

  // Keep score
  int  failures = 0;
  int  checked = 0;
  int  messages = 0;
  real plan_p[$];
  real plan_n[$];
  int  plan_code[$];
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

  // Queue a differential input
  // The fraction places the input inside its code, from 0.25 to 0.75 of an LSB above the lower transition.
  function automatic void plan_code_input(int code, real fraction);
    real difference;
    difference = (code - CODES / 2 + fraction) * lsb;
    plan_p.push_back(vcm + difference / 2.0);
    plan_n.push_back(vcm - difference / 2.0);
    plan_code.push_back(ideal_code(vcm + difference / 2.0, vcm - difference / 2.0));
  endfunction

  // Build the default plan
  task automatic plan_sweep();
    real fractions[3] = '{0.25, 0.5, 0.75};
    int  carries[6] = '{255, 256, 511, 512, 767, 768};

    for (int code = 0; code < CODES; code++) plan_code_input(code, fractions[code % 3]);
    foreach (carries[i]) begin
      plan_code_input(carries[i], 0.25);
      plan_code_input(carries[i], 0.75);
    end
    plan_code_input(0, 0.75);
    plan_code_input(CODES - 1, 0.75);

    // Add inputs beyond both ends of the range
    plan_code_input(-40, 0.5);
    plan_code_input(CODES + 40, 0.5);
    plan_code_input(-CODES / 2, 0.5);
    plan_code_input(CODES + CODES / 2, 0.5);
  endtask

  // Read a list of inputs
  // Each line holds vinp, vinn and the code of the ideal converter. Under other parameter files
  // the caller judges the printed codes itself and ignores this bench's verdicts.
  task automatic plan_from_file(string path);
    int  file;
    int  fields;
    int  code;
    real positive;
    real negative;
    string line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_model_codes: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%f %f %d", positive, negative, code);
      if (fields != 3) $fatal(1, "tb_model_codes: bad line in %s: %s", path, line);
      plan_p.push_back(positive);
      plan_n.push_back(negative);
      plan_code.push_back(code);
    end
    $fclose(file);
    if (plan_p.size() == 0) $fatal(1, "tb_model_codes: no inputs in %s", path);
  endtask

  // Check the output handshake
  // Data may change only on the edge that raises valid, and valid must be high for one cycle
  // in every sixteen.
  bit         running = 1'b0;
  int         edges_since_valid = -1;
  logic       last_valid;
  logic [9:0] last_data;

  always @(posedge clk) begin
    #1;
    if (running) begin
      if (edges_since_valid >= 0) edges_since_valid++;
      if (valid === 1'b1) begin
        if (last_valid === 1'b1) fail("valid high for more than one cycle");
        else if (edges_since_valid >= 0 && edges_since_valid != CYCLES)
          fail($sformatf("valid after %0d cycles", edges_since_valid));
        edges_since_valid = 0;
      end else if (data !== last_data) begin
        fail($sformatf("data moved from %0d to %0d with valid low", last_data, data));
      end
      last_valid = valid;
      last_data = data;
    end
  end

  always @(negedge clk) begin
    #1;
    if (running && data !== last_data) fail($sformatf("data moved on a falling edge, %0d to %0d", last_data, data));
  end

  // Convert the plan
  initial begin : convert
    string list_path;
    int    expected;
    int    waited;
    bit    ok;
    string verdict;

    #1;
    lsb = 2.0 * dut.vref / CODES;
    vcm = dut.vcm;
    if ($value$plusargs("inputs=%s", list_path)) plan_from_file(list_path);
    else plan_sweep();
    $display("progress %0d inputs, vref %0.4f V, vcm %0.4f V, LSB %0.6f mV", plan_p.size(), dut.vref, vcm, lsb * 1.0e3);

    // Reset and start with the first input on the plates
    vinp = plan_p[0];
    vinn = plan_n[0];
    #20 rst_n = 1'b0;
    #(2 * PERIOD) rst_n = 1'b1;
    @(posedge clk);
    #1;
    last_valid = valid;
    last_data = data;
    running = 1'b1;

    // Take each result and apply the next input at once
    // The result arrives with valid in cycle 0 of the next conversion, whose plates then track for
    // four more cycles, so the new input settles long before the top plates open.
    for (int i = 0; i < plan_p.size(); i++) begin
      waited = 0;
      do begin
        @(negedge clk);
        waited++;
      end while (valid !== 1'b1 && waited < WAIT_LIMIT);
      if (valid !== 1'b1) begin
        fail($sformatf("no valid within %0d cycles, %0d conversions not made", WAIT_LIMIT, plan_p.size() - i));
        failures += plan_p.size() - i - 1;
        break;
      end
      if (i + 1 < plan_p.size()) begin
        vinp = plan_p[i+1];
        vinn = plan_n[i+1];
      end

      expected = plan_code[i];
      ok = data === expected[9:0];
      verdict = "ok";
      if (!ok) begin
        verdict = "FAIL";
        fail($sformatf("input %0d: code %0d, expected %0d", i, data, expected));
      end
      $display("conversion %0d %0.9f %0.9f %0d %0d %s", i, plan_p[i], plan_n[i], expected, data, verdict);
      checked++;
      if (checked % PROGRESS_EVERY == 0) $display("progress %0d of %0d conversions, %0d failures", checked, plan_p.size(), failures);
    end

    // Watch one more result period for stray pulses
    repeat (CYCLES + 2) @(negedge clk);
    running = 1'b0;
    $display("summary planned %0d checked %0d failures %0d", plan_p.size(), checked, failures);
    $finish;
  end

endmodule
