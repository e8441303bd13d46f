# Kit generator cells that failed the kit's DRC deck

## Cause

Magic's sg13g2 MOS generator puts the gate contact 0.22 um beyond the diffusion. On narrow short devices (0.3 to 0.6 um wide at 0.13 um) its Metal1, Via1 and Metal2 then lie 0.10 to 0.18 um from those of the drain contacts, and the kit's KLayout deck reported M1.b, V1.b and M2.b. The drain Metal1 of a 0.3 um device also stayed under the 0.09 um2 area of M1.d. Magic writes no EXTBlock over an rppd, and EXTBlock drawn around each of the two side-by-side loads left a 0.12 um notch between them (EXTB.b).

## Fix

The script passes gate_to_polycont 0.36 to every MOS generator call and reads each cell's terminal places back from its labels, so no place is assumed. Every source and drain gets a 0.3 um Metal1 strip down to the cell's edge. `layout/extblock.py` covers each resistor and its heads with EXTBlock grown by 0.18 um and closes gaps under 0.32 um. The kit's deck then found nothing.

## Two-finger latch tail

When the latch tail was redrawn as one 4 um device of two 0.13 um fingers, so that both its outer strips were drains, the generator placed the two gate contacts side by side over the middle source, and their Metal1 pads stood 0.08 um apart (M1.b, at the axis). The tail is now two mirrored 2 um single-finger units, drains outside and sources inside, which gives the same symmetry; the kit's deck then found nothing.
