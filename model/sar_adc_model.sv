// SAR ADC real-number model

`timescale 1ns / 1ps

module sar_adc_model #(
    parameter real STEP_NS = 1.0
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    output logic       sample_top,
    output logic       sample_bot,
    output logic       ref_en,
    output logic       latch_clk,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic       cmp,
    output logic [9:0] data,
    output logic       valid
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KELVIN = 273.15;
  localparam int BITS = 10;
  localparam int TAU_POINTS = 32;

  // Parameters from block runs
  // Index BITS of each weight array is the dummy unit, which goes to ground after sampling.
  real vref;
  real vcm;
  real temp_c;
  real array_cap;
  real weight_p[BITS + 1];
  real weight_n[BITS + 1];
  real tau_level[TAU_POINTS];
  real tau_ns[TAU_POINTS];
  int  tau_count = 0;
  real level_p[1 << BITS];
  real level_n[1 << BITS];
  real total_p;
  real total_n;
  real threshold_mv;
  real noise_mv;
  real decision_ns;
  int  seed = 1;

  // Bottom plates and held samples
  real bottom_p;
  real bottom_n;
  real held_p = 0.0;
  real held_n = 0.0;
  real last_vinp;
  real last_vinn;
  real top_p;
  real top_n;

  sar_logic logic_core (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .sample_top(sample_top),
      .sample_bot(sample_bot),
      .ref_en(ref_en),
      .dac_p(dac_p),
      .dac_n(dac_n),
      .latch_clk(latch_clk),
      .data(data),
      .valid(valid)
  );

  // Name parameter keys
  localparam int SCALARS = 7;
  localparam int KEYS = SCALARS + 2 * (BITS + 1);

  function automatic string key_name(int index);
    string scalars[SCALARS] = '{"vref", "vcm", "temp_c", "array_cap_f", "threshold_mv", "noise_mv", "decision_ns"};
    string side;
    int bit_index;
    if (index < SCALARS) return scalars[index];
    side = index < SCALARS + BITS + 1 ? "p" : "n";
    bit_index = (index - SCALARS) % (BITS + 1);
    if (bit_index == BITS) return {"weight_", side, "_dummy"};
    return $sformatf("weight_%s_%0d", side, bit_index);
  endfunction

  // Read parameter file
  // Every key must appear once and the time-constant table needs two levels, so a short or
  // garbled file stops the run rather than leaving a parameter at zero.
  initial begin : read_parameters
    string path;
    string line;
    string key;
    int    file;
    int    fields;
    int    found;
    real   value;
    real   level;
    real   values[KEYS];
    bit    seen[KEYS];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "sar_adc_model: no +params=FILE given");
    void'($value$plusargs("seed=%d", seed));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sar_adc_model: cannot open %s", path);

    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %f %f", key, level, value);
      if (key == "tau") begin
        if (fields != 3 || tau_count == TAU_POINTS) $fatal(1, "sar_adc_model: bad line in %s: %s", path, line);
        if (tau_count > 0 && level <= tau_level[tau_count-1])
          $fatal(1, "sar_adc_model: tau levels must rise in %s", path);
        if (value <= 0.0) $fatal(1, "sar_adc_model: tau must be positive in %s", path);
        tau_level[tau_count] = level;
        tau_ns[tau_count] = value;
        tau_count++;
        continue;
      end
      if (fields != 2) $fatal(1, "sar_adc_model: bad line in %s: %s", path, line);
      found = -1;
      for (int i = 0; i < KEYS; i++) if (key == key_name(i)) found = i;
      if (found < 0) $fatal(1, "sar_adc_model: unknown key %s in %s", key, path);
      if (seen[found]) $fatal(1, "sar_adc_model: %s appears twice in %s", key, path);
      seen[found] = 1'b1;
      values[found] = level;
    end
    $fclose(file);

    for (int i = 0; i < KEYS; i++)
      if (!seen[i]) $fatal(1, "sar_adc_model: %s missing from %s", key_name(i), path);
    if (tau_count < 2) $fatal(1, "sar_adc_model: %s needs tau at two levels or more", path);

    vref = values[0];
    vcm = values[1];
    temp_c = values[2];
    array_cap = values[3];
    threshold_mv = values[4];
    noise_mv = values[5];
    decision_ns = values[6];
    for (int i = 0; i <= BITS; i++) begin
      weight_p[i] = values[SCALARS + i];
      weight_n[i] = values[SCALARS + BITS + 1 + i];
    end
    if (array_cap <= 0.0 || noise_mv < 0.0 || decision_ns < 0.0)
      $fatal(1, "sar_adc_model: array_cap_f, noise_mv or decision_ns out of range in %s", path);

    // Tabulate DAC levels and total weights
    total_p = weight_p[BITS];
    total_n = weight_n[BITS];
    for (int i = 0; i < BITS; i++) begin
      total_p += weight_p[i];
      total_n += weight_n[i];
    end
    for (int code = 0; code < 1 << BITS; code++) begin
      level_p[code] = 0.0;
      level_n[code] = 0.0;
      for (int i = 0; i < BITS; i++)
        if (code[i]) begin
          level_p[code] += vref * weight_p[i];
          level_n[code] += vref * weight_n[i];
        end
    end

    bottom_p = vinp;
    bottom_n = vinn;
    last_vinp = vinp;
    last_vinn = vinn;
  end

  // Interpolate tracking time constant
  function automatic real tau_at(real level);
    if (level <= tau_level[0]) return tau_ns[0];
    for (int i = 1; i < tau_count; i++)
      if (level <= tau_level[i])
        return tau_ns[i-1] + (tau_ns[i] - tau_ns[i-1]) * (level - tau_level[i-1]) / (tau_level[i] - tau_level[i-1]);
    return tau_ns[tau_count-1];
  endfunction

  // Follow a ramp through a first-order lag
  // The step is exact for an input that moves linearly between two model steps.
  function automatic real follow(real plate, real start, real stop);
    real tau;
    real slope;
    tau = tau_at(0.5 * (start + stop));
    slope = (stop - start) / STEP_NS;
    return stop - tau * slope + (plate - start + tau * slope) * $exp(-STEP_NS / tau);
  endfunction

  // Draw a unit Gaussian
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Track input on bottom plates
  // Steps run only while the bottom switches are closed, which keeps long spectra fast.
  always begin
    if (sample_bot !== 1'b1) begin
      @(posedge sample_bot);
      last_vinp = vinp;
      last_vinn = vinn;
    end
    #(STEP_NS);
    bottom_p = follow(bottom_p, last_vinp, vinp);
    bottom_n = follow(bottom_n, last_vinn, vinn);
    last_vinp = vinp;
    last_vinn = vinn;
  end

  // Hold charge when top plates open
  // The top switch samples kT/C noise onto each array.
  always @(negedge sample_top) begin
    held_p = bottom_p + $sqrt(BOLTZMANN * (temp_c + KELVIN) / array_cap) * gaussian();
    held_n = bottom_n + $sqrt(BOLTZMANN * (temp_c + KELVIN) / array_cap) * gaussian();
  end

  // Redistribute charge on the DAC code
  // Every bottom plate leaves the held input for its code's level, and the dummy for ground.
  function automatic real top_plate(bit negative, real held, logic [BITS-1:0] code);
    if (negative) return vcm + level_n[code] - total_n * held;
    return vcm + level_p[code] - total_p * held;
  endfunction

  // Decide at the latch edge
  // top_p falls as vinp rises, so top_n is the comparator's positive input.
  initial cmp = 1'b0;
  always @(posedge latch_clk) begin
    real difference;
    top_p = top_plate(1'b0, held_p, dac_p);
    top_n = top_plate(1'b1, held_n, dac_n);
    difference = 1.0e3 * (top_n - top_p) - threshold_mv + noise_mv * gaussian();
    cmp <= #(decision_ns) difference > 0.0;
  end

  // Start bottom plates from the last DAC levels
  always @(posedge sample_bot) begin
    bottom_p = level_p[dac_p] / total_p;
    bottom_n = level_n[dac_n] / total_n;
  end

endmodule
