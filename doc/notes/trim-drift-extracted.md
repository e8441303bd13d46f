# Trim made at 27 C moved at -40 C on the extracted core

## Cause

`make trim-drift` trimmed 10 mismatch samples of the extracted core at tt and 27 C and bisected the threshold again at -40 and 125 C with the same code. Every sample's threshold moved up when cold (by +0.08 to +0.90 mV, +0.45 mV on average) and most moved down when hot, so the shift is systematic and not a matter of mismatch. The worst residual was 1.28 mV at -40 C (sample 3, +0.38 mV at 27 C), above the 1 mV that the plan budgets for a trim made once at power-up. On the schematic, with the earlier trim DAC, the same run gave at most 0.46 mV cold and 0.75 mV hot.

The drawn core has a systematic offset of its own, which the trim curve sees at level 0 (-0.6 mV at tt, +1.0 to +1.3 mV at ss_cold, -1.7 mV at ff_hot). The extraction holds capacitance only, so the offset is dynamic. The latch's internal nodes are not balanced: dp carries 7.98 fF and dq 9.35 fF of wiring (dq has 0.85 fF more to vss and 0.77 fF more to op than dp has to vss and on), and amp_p couples 0.76 fF to on while amp_n couples 0.61 fF to op. A dynamic offset from such imbalance scales with the latch's speed and so with temperature.

## Fix

None yet. The latch's track orders in `layout/comparator.tcl` have to give dp and dq the same neighbours in both of their rows, and the preamp outputs the same coupling to on and op; the trim drift then has to be run again. The case stays open in `signoff/pending` under `trim_drift` with its figure.
