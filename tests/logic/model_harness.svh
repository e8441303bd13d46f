// Model testbench signals

  real        vinp = 0.0;
  real        vinn = 0.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sample_top;
  logic       sample_bot;
  logic       ref_en;
  logic       latch_clk;
  logic [9:0] dac_p;
  logic [9:0] dac_n;
  logic       cmp;
  logic [9:0] data;
  logic       valid;

  sar_adc_model dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;
