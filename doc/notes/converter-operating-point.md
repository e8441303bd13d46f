# Whole-converter operating point failed at ss_cold

## Cause

In a whole `signoff run`, the converter bench at ss_cold stopped on its second trim test (trim code 8 with trim_search high, inputs shorted) with 'Transient op failed, timestep too small': gmin stepping, source stepping and the transient operating point all failed, and the node voltages ran to NaN. The same deck run again alone failed the same way, so it is not a random stop. The same deck with the blocks as they were before the preamp tail moved to vbt also failed gmin and source stepping, and only its transient operating point succeeded, so the operating point of the whole converter was already on the edge. Two changes each let the deck converge: node sets on the bias generator's nodes, or a 1 Tohm shunt on every node (ngspice's rshunt). With the shunt, dynamic gmin stepping succeeded at once.

## Fix

Every whole-converter deck (the converter and power benches) sets rshunt to 1 Tohm. The shunt takes 1 pA at 1 V. On a 3.7 pF top plate over a 2 us conversion that is 0.5 uV, below a thousandth of an LSB, and on the whole converter's few thousand nodes it is a few nanowatts. The block decks do not set it.
