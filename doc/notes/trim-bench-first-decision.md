# Trim bench's decisions differed from a conversion's first decision

## Cause

The trim bench took each decision in a run of its own, from the DC operating point at its code and input, with the latch clock rising 100 ns later. `make trim-clocking` bisects the threshold of the first decision of a conversion that follows a whole conversion (ten decisions on the residues of shorted inputs, then six cycles of reset and sampling) on the bench's own devices, and sets it against the bench's threshold. With the bench of commit 2c3863f, on 3 mismatch samples at ss_cold and ff_hot on the extracted core, the two agreed within 0.005 mV at ff_hot, but at ss_cold they were 0.044, 0.083 and 0.044 mV apart, whatever the sign of the conversion before.

Comparing every node of the two runs just before the latch edge (sample 2 at ss_cold) found one analog node apart: the latch's input tail, 0.776 V after the conversion and 0.843 V at the operating point. Each evaluation pulls the tail to vss. In reset the tail switch is off and the input pair's drains sit at vdd, so the tail charges only through the pair's subthreshold current, which at -40 C falls by a decade for every 60 mV that the tail rises. Seven cycles after an evaluation it is still rising, and the operating point gives the value that it reaches only after a long pause. The tail's charge at the edge moves the latch's offset, by an amount that follows each sample's mismatch.

## Fix

Each of the bench's runs now starts as the last conversion's last evaluation ends: the operating point holds the tail at vss (`.ic`), and the latch clock rises 812 ns later, seven cycles after that evaluation began, as the next conversion's first decision does. A whole run then costs about what it did, since the added idle time takes large time steps. With this bench (commit 55ea32a) the clocked and the bench's thresholds agreed within 0.005 mV, the bisection's half step, on every sample at both corners.

The same run found that the trim DAC needs longer than one conversion to settle after a code change at ss_cold: with the code turned from level 0 to the search's first test as the conversion started, the first decision was 0.044 to 0.054 mV from the settled threshold (0.015 to 0.024 mV at ff_hot); with the code turned a conversion earlier, within 0.015 mV. The host's trim procedure in the datasheet therefore discards the conversion that starts with a new code.
