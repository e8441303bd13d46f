# SAR logic constraints for the stock flow

set clk_period 125
create_clock -name clk -period $clk_period [get_ports clk]

# Derate every cell and net delay by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# cmp leaves the comparator's set-reset latch at most 15 ns after the rising edge that starts
# a decision, and holds it until the next decision.
set_input_delay -max 15 -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]
# rst_n is asynchronous and reaches only the reset synchroniser; its delay keeps the port
# constrained, and the false path takes it out of timing.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs
# The switch and DAC controls must leave the DAC, sampler and preamp 55 ns to settle before
# the next rising edge; a falling-edge launch leaves 7.5 ns for the logic. latch_clk is clk
# gated by latch_en, which moves while clk is low and must settle before the edge it passes.
set controls [get_ports {sample_top sample_bot ref_en dac_p[*] dac_n[*] latch_clk}]
set_output_delay -max 55 -clock clk $controls
set_output_delay -min 0 -clock clk $controls
# data and valid are read on the next rising edge, 20 ns allowed for the wire and the reader's setup.
set_output_delay -max 20 -clock clk [get_ports {data[*] valid}]
set_output_delay -min 0 -clock clk [get_ports {data[*] valid}]
