# Comparator decks stopped on 'timestep too small'

## Cause

Three of the first eighteen runs of the trim and trim-curve benches stopped on 'timestep too small' at a latch clock edge, once at node clk and twice at node vref, at tt and ss_cold, with the first cut's trtol of 1. Each stop repeated when its deck was run again, so none was random. In the first, the latch clock came straight from the bench's source through 100 ohm onto a few femtofarads of gate, and a kit buffer with its wire load between them let the deck finish. The vref stops stayed after that: the node moved by less than a microvolt around the edge, and the deck finished with the top resistor of the trim divider split in two, with an ideal resistor there, with trapezoidal integration, with reltol at 5e-5, or with a 1 Tohm shunt on every node. A larger iteration limit (itl4 = 100), second-order gear and a 3.7 pF load on vref did not help. With the shunt in place, the next stop came at an inner node of the clock buffer, during a slow regeneration near the threshold, and that deck in turn finished with any of trtol 1 or 3, trapezoidal integration or reltol 5e-5. The stops are numerical, in the solver's path through a latch that regenerates slowly, and not a fault of the circuit.

## Fix

The latch clock comes from a kit buffer with its wire load in every comparator deck, as it does in the converter. The comparator benches rerun a deck that stops on 'timestep too small' with reltol at 5e-5, which is tighter than the corner's, then once more with trtol at 1, and print how many reruns they made (`trim_reruns`, `curve_reruns`). A third stop fails the bench. On the extracted core one trim-curve deck at ff_hot stopped again at reltol 5e-5, and the second rerun was added for it. The comparator decks run at ngspice's default truncation tolerance (trtol = 7), because trtol = 1 did not prevent these stops and made them 1.5 times slower. The configuration keeps trtol = 1 for every other deck, because the start-up deck stopped at ss_cold at the default.

## Run on 50 samples a corner

`make mismatch` ran the trim bench on 50 mismatch samples at each of tt, ss_cold and ff_hot on the extracted core (commit 8e03a0f). No run stopped. One deck at ss_cold stopped once and finished when it was rerun. The residual offset after trim was at most 0.52 mV (ff_hot), with 1 of the 150 samples above 0.5 mV. An earlier run of the same target on the schematic, with the first trim DAC, also finished without a stop.

## Decks bisected on their own netlist

The bisection of a deck on its own netlist (`own_threshold`, for the decision deck and `make trim-clocking`) had no rerun, and the first try of `make trim-clocking` with the benches of commit b935832 stopped on 'timestep too small' at node vref, at the first decision of a clocked deck of sample 2 at ss_cold. It now runs such a run again in a deck of its own with the same two tighter settings and counts it with the bench's reruns (commit 55ea32a), and a test forces a stop in a toy deck to check that path.
