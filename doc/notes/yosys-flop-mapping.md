# Unmapped flops in the first synthesis

The first Yosys script ran `dfflibmap` straight after `synth` and failed `check -assert` with every output reported as having no driver. Two things were wrong. sg13g2_stdcell has only rising-edge flops with an active-low reset (and a dont-use set/reset flop), so the falling-edge, enable and set flops of the SAR logic stayed generic. The cells were also unknown black boxes, so Yosys could not tell that Q is an output.

The script now reads the Liberty file with `read_liberty -lib` before the design, and runs `dfflegalize -cell $_DFF_PN0_ 01` before `dfflibmap`. Falling-edge flops then get an inverted clock, enables become multiplexers, and the flops that reset to mid-code store the inverted bit.
