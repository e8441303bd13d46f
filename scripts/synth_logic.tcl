# SAR logic synthesis

yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/rtl/sar_logic_gates.v
foreach path [list $liberty rtl/sar_logic.sv] {
    if {![file exists $path]} {
        error "missing $path"
    }
}

# Read cells and design
puts "synthesising rtl/sar_logic.sv with [file tail $liberty]"
read_liberty -lib -overwrite $liberty
read_slang rtl/sar_logic.sv
hierarchy -check -top sar_logic

# Map to generic gates
synth -top sar_logic -flatten

# Map flops
# The library holds only rising-edge flops with an active-low reset, so falling-edge flops
# get an inverted clock and the set flops of mid-code get an inverted D and Q. dfrbp_2
# is excluded as in the stock flow's platform settings.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2

# Map logic
opt -purge
abc -liberty $liberty -dont_use sg13g2_dfrbp_2
opt_clean -purge

# Tie constants and buffer port aliases
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Check and write
check -assert
tee -o build/rtl/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
puts "wrote $netlist"
