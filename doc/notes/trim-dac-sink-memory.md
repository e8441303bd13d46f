# Extracted core remembered a full-scale decision

## Cause

On the first extracted cores the recovery bench left 0.25 to 0.36 LSB of error one bit after a full-scale decision (0.05 to 0.11 LSB on the schematic), above the 0.25 LSB of the recovery row at ss_cold. Comparing the node voltages of the recovering copy and the reference copy at the second edge showed the trim DAC's sink nodes 1 to 3 mV apart. A full-scale decision swings the preamp outputs by about 0.4 V, and the steering cascodes' finite gain passes a few millivolts of that to their sources. The sink nodes span the interleaved sink array and carry 30 to 110 fF of wiring, and at a few tens of nanoamps a group they recharge over tens of nanoseconds, feeding the outputs an error current all the while. With that wiring removed from the extracted netlist (a check only) the error fell to 0.002 LSB. Doubling the cascodes' lengths brought it to 0.25 LSB and quadrupling to 0.21 LSB, but the longer cascodes' channel charge then moved the trim thresholds by up to 0.48 of a step under the latch's kick. Sink drain capacitors of 10 to 80 fF, which had been added against noise, were removed first, which left the error at 0.31 LSB.

## Fix

The preamp loads are tapped at the middle and the trim DAC feeds the taps, which swing half as far as the outputs. The unit current doubled (the unit diode takes delta / 2) to keep the step, so the sink nodes also recharge twice as fast. The extracted core's recovery error fell to 0.09 to 0.13 LSB, the trim curve's step error to 0.08 of a step, and the taps also sit well above the outputs at 1.08 V and 125 C, where the outputs fell to 0.6 V and the latch's kick crushed the cascodes.
