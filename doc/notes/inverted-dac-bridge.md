# Control pins kicked by an inverted bridge

## Cause

The whole-converter decks with the RTL logic now drive each analog control through one kit inverter (sg13g2_inv_2) in place of a two-stage buffer, so the logic's output must be complemented first. The first deck did this in the dac_bridge itself, with out_low at vdd and out_high at 0. A dac_bridge set up that way skips its 1 ns ramp and steps in under a picosecond, in both directions. The step reached the pins through the inverters' gate-drain capacitance: latch_clk fell to -0.18 V before it rose, and dp9 rose to 1.84 V before it fell, at 1.2 V.

## Fix

Each control is now complemented by an XSPICE d_inverter with 1 ps delays and then bridged with out_low = 0 and out_high = vdd, so the inverter sees the bridge's 1 ns ramp and the pins see the inverter's own edges.
