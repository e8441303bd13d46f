# Trim made at 27 C moved at -40 C on the extracted core

## Cause

`make trim-drift` trimmed 10 mismatch samples of the extracted core at tt and 27 C and bisected the threshold again at -40 and 125 C with the same code. With the layout of commit 8e03a0f every sample's threshold moved up when cold (by +0.08 to +0.90 mV, +0.45 mV on average) and most moved down when hot, so the shift was systematic and not a matter of mismatch. The worst residual was 1.28 mV at -40 C (sample 3, +0.38 mV at 27 C), above the 1 mV that the plan budgets for a trim made once at power-up. The schematic core, with no wiring, has no offset at trim level 0 and its threshold did not move between -40 and 125 C (the same bench at tt with the comparator as a schematic: within 0.01 mV).

The drawn core had a systematic offset of its own that followed temperature. The extraction holds capacitance only, so the offset is dynamic, and it scales with the latch's speed. To find which wiring set it, the extracted netlist was edited outside the project: each pair of mirrored couplings (on to clk and op to clk, say) was set to its mean, and the threshold at trim level 0 was bisected at 27, -40 and 125 C at tt (nominal devices) for each edit:

| Extracted netlist | 27 C | -40 C | 125 C |
|---|---|---|---|
| drawn, first balancing of the latch tracks | +1.73 mV | +1.91 mV | +1.51 mV |
| every latch coupling mirrored | +0.65 mV | +0.65 mV | +0.56 mV |
| only on and op mirrored | +0.66 mV | +0.68 mV | +0.54 mV |
| only on-clk and op-clk mirrored | +0.81 mV | +0.85 mV | +0.65 mV |
| only the trim DAC's taps left out | +1.73 mV | +1.91 mV | +1.52 mV |

So the latch outputs on and op carried the offset and its drift: on coupled 0.12 fF more to clk than op did (0.365 against 0.248 fF), about 0.9 mV at the input, and on coupled 0.13 fF more to onb and 0.06 fF more to set. The clock kicks on and op as the reset releases them, so a clock coupling that differs between them is read as input. The trim DAC's taps, though 2 fF apart, moved nothing.

In the layout these came from track orders: a track of one latch output lay nearer the clock track or the tail's gates than its mirror, a stub of the set-reset side crossed only one output's track, and the clock and ground tracks ran from the row's centre out to spines on the right, over one half only. The first balancing of dp and dq had given dp and dq the same wiring (7.62 and 7.64 fF), but not on and op.

## Fix

In `layout/comparator.tcl` mirrored nets of the latch now share one track slot, each half on its own side of the axis (dp|dq, on|op, amp_p|amp_n, onb|opb, set|rst, outn|outp and the set-reset nets), so each couples to the same neighbours at the same distance. The clock, vdd and vss tracks of a centred row run over the whole row. In the latch's two core rows a second clock track (a track with no stubs, `=clk`) stands on the other side of on and op, so that both outputs sit at the same distances from clock wiring; the preamp outputs' slot lies between op and on. The latch tail became two mirrored 2 um units, with the drains outside and the sources inside, so that dp and dq each face a tail drain.

After the change on and op carry 15.34 and 15.32 fF and their mirrored couplings agree within 0.03 fF; at tt the drawn core's threshold at trim level 0 is +0.59, +0.60 and +0.56 mV at 27, -40 and 125 C. What offset remains comes from the preamp outputs (amp_n has 0.43 fF more than amp_p, most of it beside the vss track next to its load track), and it hardly follows temperature: with amp_p and amp_n's couplings mirrored in the netlist, the threshold was -0.055 mV at all three temperatures. The trim removes it.

`make trim-drift` with the new layout: at most 0.44 mV at 27 C, 0.79 mV at -40 C and 0.58 mV at 125 C on 10 samples, inside the plan's 1 mV (README, recorded runs).
