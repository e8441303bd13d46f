# Extracted trim DAC settled too slowly after a code change

## Cause

The trim curve bench changes the code every microsecond. On the first extracted cores it gave a step error of 0.45 to 1.2 steps and a trim_search step as low as 0.07 of a step at tt, against 0.14 steps on the schematic, although a deck that held each code still found the levels in a straight line. Removing the extracted capacitances net group by net group showed the cause: the steering gates (stay and leave) had 60 to 110 fF of wiring each, because every net ran to a spine column right of all rows. Their nand and inverter run from the gate rail, near 0.6 V, and need microseconds to swing that load, so each threshold still carried the previous code. The sink nodes added a smaller part, and spines of the latch's nets beside unrelated spines put up to 10 mV of offset into the latch.

## Fix

The steering logic sits directly under the cascode rows, and the spines of the steering gates stand at their own rows, so those nets fell to 20 to 40 fF. The sink nodes and the bias rails keep a free column from the other spines. The latch's rows are centred on one axis with mirrored halves and their spines on the axis. With the same bench on the extracted core at tt, the step was 0.752 mV (0.741 on the schematic), the step error 0.11 steps (0.14) and the trim_search shifts 0.47 to 0.57 of a step (0.31 to 0.48).

## Still open

At ss_cold the decision deck's second decision, at +1 mV right after a decision at -1 mV, needs 1.25 to 1.5 mV on the extracted core. With the trim DAC's extracted capacitances removed it needs 0.5 to 0.75 mV, and with the latch core's removed 0 to 0.25 mV, so the kick of the latch is remembered through the trim DAC's slow nodes into the next decision.
