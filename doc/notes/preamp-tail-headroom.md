# Preamp tail too close to triode at ff_hot

## Cause

The preamp tail was eight bias units on vbn, each at the full unit current. Its headroom row (drain-source voltage above the saturation voltage, at least 0.1 V) was judged only at ss_cold, on the reasoning that the low supply and cold threshold leave the least room there. That reasoning was wrong: the bias current and the saturation voltage both grow with temperature, and `signoff sim signoff/sar_adc.toml preamp --corner ff_hot` gave 0.082 V. A single 2/4 um unit in the kit's model at ff and 125 C has a saturation voltage of 0.213 V at 1.65 uA and 0.183 V at 0.83 uA.

The preamp check also loaded the preamp with the latch alone, without the trim DAC's sinks and the wire between them, so its bandwidth figure was optimistic.

## Fix

The bias generator has a second output, vbt: a PMOS copy of the two-unit reference current into a four-unit diode, so a unit on vbt carries half a unit current. The preamp tail and the trim DAC's replica tail are now sixteen units on vbt, the same current at half the density. The headroom row is judged at every corner. The preamp check now instantiates the whole comparator core (preamp, trim DAC with its codes at zero, wire loads and latch).

After the fix the preamp check gave, per corner (tt / ss_cold / ff_hot): gain 4.10 / 3.93 / 4.03, bandwidth 29.4 / 26.4 / 33.5 MHz, headroom 0.138 / 0.134 / 0.109 V, all from `signoff sim signoff/sar_adc.toml preamp --corner X` on the schematic. The bandwidth is lower than before because the trim DAC and the wire now load the preamp.

The start-up bench had the same gap: it loaded the bias with the preamp alone, although vbt also drives the replica tail. It now loads the bias with the whole comparator core and ramps vref with the supply. `signoff sim signoff/sar_adc.toml startup --corner X` then gave 1.34 us at ss_cold and 0.95 us at tt, against 1.27 and 0.92 us with the preamp alone in the CI run of cae8c84.
