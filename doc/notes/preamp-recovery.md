# Preamp did not recover from a full-scale decision at ff_hot

## Cause

The recovery bench drives the comparator core from plates of the array's size: a full-scale first decision, then a residue of 0.25 LSB of the other sign one bit later. With the new trim DAC it left 0.39 LSB of error at ff_hot, and both second decisions were wrong (the first cut's trim DAC left 0.009 LSB). A full-scale input steers the whole tail, about 12 uA at ff_hot, into one load, and that output fell to 0.33 V, with the latch's kick on top. There the trim DAC's cascodes leave saturation, their sink drains are pulled down, and the sink capacitors then recharge over tens of nanoseconds. Without the sink capacitors the error was 0.11 LSB.

## Fix

Two diode-connected devices across the preamp outputs hold them within a threshold of each other, about 0.4 V, so the low output stays near 0.57 V at ff_hot. They are off near balance and cost the gain 1 % at ff_hot. The error fell to 0.07 LSB at ff_hot and 0.11 LSB at ss_cold, with every second decision right.
