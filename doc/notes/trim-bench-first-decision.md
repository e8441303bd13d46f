# Trim bench's decisions differed from a conversion's first decision

## Cause

The trim bench took each decision in a run of its own, from the DC operating point at its code and input, with the latch clock rising 100 ns later. `make trim-clocking` bisects the threshold of the first decision of a conversion that follows a whole conversion (ten decisions on the residues of shorted inputs, then six cycles of reset and sampling) on the bench's own devices, and sets it against the bench's threshold. With the bench of commit 2c3863f, on 3 mismatch samples at ss_cold and ff_hot on the extracted core, the two agreed within 0.005 mV at ff_hot, but at ss_cold they were 0.044, 0.083 and 0.044 mV apart, whatever the sign of the conversion before.

Comparing every node of the two runs just before the latch edge (sample 2 at ss_cold) found one analog node apart: the latch's input tail, 0.776 V after the conversion and 0.843 V at the operating point. Each evaluation pulls the tail to vss. In reset the tail switch is off and the input pair's drains sit at vdd, so the tail charges only through the pair's subthreshold current, which at -40 C falls by a decade for every 60 mV that the tail rises. Seven cycles after an evaluation it is still rising, and the operating point gives the value that it reaches only after a long pause. The tail's charge at the edge moves the latch's offset, by an amount that follows each sample's mismatch.

## Fix

The bench now runs, once at each temperature, an idle run that starts as the last conversion's last evaluation ends, with the tail held at vss by the operating point (`.ic`), and reads the tail's voltage 100 ns before the next first decision would come, seven cycles after that evaluation began. Every decision run then starts from the operating point at its code and input with the tail at that voltage, and the latch clock rises 100 ns later. With this bench (commit 40c0f56) the clocked and the bench's thresholds agreed within 0.005 mV, the bisection's half step, on every sample at both corners.

A first version of the fix (commit 55ea32a) ran the whole idle phase, 812 ns, in every decision run. It agreed as closely, but trim samples took more CPU time (26 % and 6 % more on two samples at tt, run side by side with the old bench), which the trim curve's CI part could not afford; with the idle run once a temperature, four samples at tt took 2 % more than with the old bench, run side by side.

The same run found that the trim DAC needs longer than one conversion to settle after a code change at ss_cold: with the code turned from level 0 to the search's first test as the conversion started, the first decision was 0.044 to 0.054 mV from the settled threshold (0.015 to 0.024 mV at ff_hot); with the code turned a conversion earlier, within 0.015 mV. The host's trim procedure in the datasheet therefore discards the conversion that starts with a new code.
