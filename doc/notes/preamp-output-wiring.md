# Preamp outputs lost their bandwidth to the layout's wiring

## Cause

The first complete comparator layout stacked the preamp's tail and pair rows, the latch and then the trim DAC's cascode rows, and ran every net to a spine column right of the rows. The preamp outputs then had spines of about 115 um, on a 0.5 um track pitch beside other nets, and the extracted core gave them 67 to 69 fF of wiring each, against the 10 fF that the schematic had estimated. A copy of the preamp check without its tail-device probes, run by `signoff sim` on the extracted core, gave a bandwidth of 17.2 MHz at ss_cold with the latch decided, under the 20 MHz that the preamp bandwidth row asks for.

## Fix

The rows that the outputs reach follow each other: the latch's input row, the pair (with its two clamps) and the trim DAC's two cascode rows. The two output spines stand 1.5 um apart with no other spine beside them, no other spine crosses the outputs' tracks in the cascode rows, and every output track has a free track on each side. The wiring fell to 27 fF a side, balanced within 0.1 fF, and the same run gave 20.9 MHz at ss_cold (23.0 at tt, 25.5 at ff_hot). The margin is small, so any change near these rows should be checked with that run again.
