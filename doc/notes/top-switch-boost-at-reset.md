# First conversion after reset sampled through an unboosted top switch

## Cause

The trimmed converter on mismatch samples at ss_cold converted -0.25 LSB about mid-scale correctly and +0.25 LSB three codes low, in the CI run of 53357aa. Its two conversions ran in one deck for the first time. Reset held the sampling state with the top switch closed from the start, so the switch's bootstrap capacitor, which charges only while the switch is open, was never charged before the first sample. At ss_cold the unboosted switch left the top plates at 0.575 and 0.580 V, not at vcm, when they opened, so the first conversion after reset carried 4.8 mV of error that later conversions did not. The converter bench's trim search takes the first decision after reset for each test, so it trimmed that error into the code, and the second conversion was 2 to 3 LSB off.

## Fix

The logic keeps the top switch open while reset is asserted (sample_top is gated by the released reset), so the bootstrap capacitor charges during reset and the switch closes boosted as reset releases, four and a half cycles before the first sample. The bottom switches still track during reset.

## Operating point of the gate-level deck

With the top switches open during reset, the top plates float in the operating point, where only femtoamps of leakage set them (near 0.05 V). The power bench's gate-level deck then failed gmin and source stepping and fell back to a transient operating point, which the bench refuses, in the CI run of 318da43. Node sets at vcm on the top plates did not help, and node sets on the bias generator helped only at their exact values. Every whole-converter deck now starts the top plates at vcm with `.ic`, as a conversion leaves them, and the operating point converges at once by gmin stepping; the plates are free from time zero, and the top switch resets them to vcm as reset releases.
