# Flow timed the latch clock's enable against a period less 5 ns

## Cause

The first constraints gave latch_clk an output delay of the period less 5 ns, as if the comparator needed the gated clock 5 ns after the edge that launched it. The enable that gates it is launched on the falling edge, so OpenSTA timed it to the next rising edge with almost nothing left, and the flow ended at -58.5 ns of slack at the slow corner and -57.9 ns at the fast one. Routing was clean.

## Fix

latch_clk takes the same output delays as the other switch controls (55 ns at most, 0 at least), because the enable only has to settle while clk is low, before the rising edge that it passes. The worst slack became 0.30 ns at the slow corner and 0.13 ns at the fast one, both hold checks.
