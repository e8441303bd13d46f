# Logic never left reset in a shortened preamble

## Cause

To shorten the whole-converter decks, reset was released at 20 ns, before the first rising clock edge at 50 ns. The SAR RTL clears its reset synchroniser only on a clock edge while rst_n is low, and every other register clears when run_n falls from its unknown start. With no edge under reset the synchroniser went from unknown to 1, run_n rose instead of falling, and every output of the logic stayed unknown. The deck ran to its end without a conversion, and the code measures failed.

## Fix

The first rising edge is now at 20 ns and reset is released at 80 ns, between the first and second edges. Edge one clears the synchroniser, edges two and three release the logic, and the first conversion starts at 270 ns in place of 475 ns. A unit test holds the release inside the first clock period.
