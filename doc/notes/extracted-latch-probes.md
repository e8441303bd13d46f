# Trim bench probed schematic nets in the extracted core

## Cause

The trim bench sizes its injected noise from the noise deck, which it runs itself with the core's netlist. That deck finds the latch's evaluation window from the latch's inner nets, `xcomp.xlatch.on` and `xcomp.xlatch.op`. Once the core was extracted, Magic's flat netlist names those nets `xlatch_on` and `xlatch_op`, so the measure found no event and every trim run of the CI run of e0d2c80 stopped before its search. signoff maps such probes for the decks that it runs, but not for the decks that a command writes.

## Fix

The bench reads the comparator subcircuit that signoff hands it and takes `xlatch.` when the latch is an instance and `xlatch_` when the core is flat. A netlist with neither stops the bench.
