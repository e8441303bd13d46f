# SAR logic targets

LOGIC_BUILD := build/rtl
LOGIC_RTL := rtl/sar_logic.sv
LOGIC_BENCH := tests/logic/tb_sar_logic.sv
# The kit's cells, under $(PDK_ROOT); a recipe that needs them stops if it is not set.
LOGIC_CELLS = $(or $(PDK_ROOT),$(error PDK_ROOT is not set: it names the folder that holds ihp-sg13g2))/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_CELL_MODELS = $(LOGIC_CELLS)/verilog/sg13g2_udp.v $(LOGIC_CELLS)/verilog/sg13g2_stdcell.v
LOGIC_CELL_SPICE = $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: logic-test logic-gates-test cosim cosim-smoke synth

# Self-checking bench on the RTL
logic-test: $(LOGIC_BUILD)/tb_sar_logic.vvp
	@echo "running the SAR logic bench on the RTL"
	@vvp -n $< > $(LOGIC_BUILD)/logic_test.log 2>&1; status=$$?; cat $(LOGIC_BUILD)/logic_test.log; exit $$status

$(LOGIC_BUILD)/tb_sar_logic.vvp: $(LOGIC_RTL) $(LOGIC_BENCH)
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s tb_sar_logic -o $@ $^

# Same bench on the gate netlist
# The kit's cell models carry specify blocks that Icarus cannot parse, so they are skipped
# and the run is zero-delay.
logic-gates-test: $(LOGIC_BUILD)/tb_sar_logic_gates.vvp
	@echo "running the SAR logic bench on the gate netlist"
	@vvp -n $< > $(LOGIC_BUILD)/logic_gates_test.log 2>&1; status=$$?; cat $(LOGIC_BUILD)/logic_gates_test.log; exit $$status

$(LOGIC_BUILD)/tb_sar_logic_gates.vvp: $(LOGIC_BUILD)/sar_logic_gates.v $(LOGIC_BENCH)
	iverilog -g2012 -gno-specify -s tb_sar_logic -o $@ $(LOGIC_CELL_MODELS) $^ \
		2> $(LOGIC_BUILD)/logic_gates_compile.log || { cat $(LOGIC_BUILD)/logic_gates_compile.log; exit 1; }

# Logic for d_cosim
cosim: $(LOGIC_BUILD)/sar_logic.vvp

$(LOGIC_BUILD)/sar_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s sar_logic -o $@ $<

cosim-smoke: $(LOGIC_BUILD)/sar_logic.vvp
	python3 scripts/cosim_smoke.py $< $(LOGIC_BUILD)/cosim_smoke

# Gate netlist and its subcircuit
synth: $(LOGIC_BUILD)/sar_logic_gates.spice

$(LOGIC_BUILD)/sar_logic_gates.v: $(LOGIC_RTL) scripts/synth_logic.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_logic.tcl
	@cat $(LOGIC_BUILD)/synth_stat.txt

$(LOGIC_BUILD)/sar_logic_gates.spice: $(LOGIC_BUILD)/sar_logic_gates.v scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(LOGIC_CELL_SPICE) $@
