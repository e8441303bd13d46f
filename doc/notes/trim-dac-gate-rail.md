# Trim DAC was 5 % low for microseconds after a code change

## Cause

The steering cascodes' gates were driven from the cascode bias rail itself. A code change charges some of those gates, and at code 15 that took about 22 fC from the rail. The rail sits on the cascode diodes and the unit diode, whose gate carries every sink and about 8.6 pF, so the charge pulled the unit diode gate down by a few millivolts. Every sink then ran about 5 % low and recovered with a time constant near 0.7 us. With 230 ns between a code change and the next decision, level +15 read 11.28 mV against 11.89 mV at its operating point. With 2.25 us it read 11.91 mV, and with the gate drivers on a separate ideal rail (a check only) it read 11.91 mV after 230 ns.

## Fix

The steering gates have a rail of their own: a copy of the cascode bias on a separate branch, with a 200 fF capacitor. Its charge never reaches the unit diode, so a new code is settled by the next decision. Its four diode units run at five times the unit density, so the rail sits about 55 mV above the cascode rail and every sink carries the same extra 1.5 %.
