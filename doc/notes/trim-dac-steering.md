# Trim thresholds did not follow the trim DAC's currents

## Cause

The first trim DAC sank each enabled bit from one output and dumped a disabled bit's current to vdd, so the preamp output common mode moved with the code and the half-unit search step measured 0.2 to 0.25 mV against 0.54 mV a step. Its first replacement kept every unit in the outputs, with each bit split into two equal groups (one home on each output) and PMOS switches that moved an enabled bit's groups onto a shared node on the sign's output. Its operating points were right (0.753 mV a step, the half step at 0.49 of a step, common mode still to a few microvolts), but bisected thresholds were not: on a mismatch sample at tt, level +3 moved the threshold by 0.1 mV instead of 2.3 mV.

The latch's clock edge pulls both preamp outputs down by about 0.33 V, because the latch's input pair is large against the 70 fF of each output. Every steered group took the capacitance of its switch node from one output to the other, so the outputs met the kick with different capacitance, and the differential kick grew from 5 mV at code 0 to 22 mV at code 19. A smaller latch input pair (2/0.5 um) cut the kick eightfold but raised the preamp's noise bandwidth, and the input noise rose to 0.37 mV, so the latch was left as it was.

## Fix

Each group's sink now feeds a pair of cascodes with one drain on each output, and the code steers the current by which cascode's gate sits on the bias rail. Both outputs always carry the same drains, on or off. The bisected thresholds then matched the operating points within the bisection's resolution. The cascodes are 0.15 um wide, because at 0.3 um the long ones of the small groups moved the threshold by up to 0.04 mV for each group that the code steered.

The same bench showed that the threshold sits where the preamp's operating point puts it only once the steering gates have settled; the note on the gate rail covers that.
