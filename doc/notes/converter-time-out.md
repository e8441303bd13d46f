# Converter bench past its time-out in CI

## Cause

A clean-clone CI run ended on the converter bench's 30-minute time-out at tt, ss_cold and ff_hot, so `dc_sweep_typical`, `dc_sweep` and `model_agreement` had no figure. The bench ran five trim decks, then its 16 sweep points in one deck, then the model's block runs, all at the configuration's reltol of 1e-4. The sweep deck alone took 1025 to 1607 s of analysis in recorded runs, and a passing run took 26 to 29 minutes, within 10 % of the time-out.

The machine's speed also moves between runs, most of all when more runs than cores share it. Eight copies of a trim deck on the 8 cores took 6 % more CPU time each than one copy alone, sixteen copies 25 % more, and in `make converter-tolerance`, which ran 24 sweep decks on the 8 cores, each deck took about three times the CPU time of the same deck alone.

## Fix

The converter's decks (benches `converter` and `converter_trimmed`) run at reltol 1e-3. `make converter-tolerance` runs every one of their decks at 1e-3 and 1e-4 side by side and compares the comparator's input (top_n less top_p) just before each decision, in LSB of the top plates. The codes and the trim decisions were the same, and the largest difference was 0.0048 LSB at tt, 0.0054 LSB at ss_cold, 0.0104 LSB at ff_hot and 0.0101 LSB on two mismatch samples at ss_cold, a twenty-fourth of a quarter LSB or less. A deck at 1e-3 that stops on 'timestep too small' runs again at 1e-4.

An earlier try with xtrtol=7 and reltol 1e-3 (`converter-run-time.md`) had moved a code at ff_hot. That try let the truncation tolerance grow seven times as well, while these decks keep trtol=1.

A try at reltol 5e-3, which cut a conversion's Newton iterations by another 28 %, failed: at ff_hot the first trim test decided high where 1e-4 decided low, while the top plates agreed within 1 uV, so the comparator's own decision had moved and the search ended on level +1 in place of -1. The residues alone therefore do not show a tolerance to be safe, and the decks stay at 1e-3, where every decision of the trim searches and the sweeps came out the same as at 1e-4.

The sweep runs in decks side by side, three for every eight cores found and at most four, and the model's block runs go beside them. Each deck starts from reset. With one deck for every two cores, the first CI run held about 20 runs on the 8 cores while the three converter benches ran, and took 140 CPU minutes, with each converter bench's CPU time a fifth above that of the same bench alone. With one for every four cores, a later CI run on a slower day took 170 CPU minutes, and its converter benches took 15 minutes each, half their time-out.

The decision deck had no maximum step, so ngspice took its 20 ps print step as one. With 250 ps it measured 2.109 ns against 2.123 ns at ss_cold in 10 s of analysis against 78 s. The deck runs in the `decision` bench and in the model's block runs of the `converter`, `sndr` and `error_budget` benches. The noise deck's transient, which finds the latch's integration window, had the same default. With 250 ps a trim sample's noise run at ss_cold gave a window of 0.4412 ns against 0.4416 ns and the same input-referred noise (0.2031 mV) in 22 s against 38 s; every trim sample, the `noise` bench and the model's block runs take it.

Saving only the measured nodes in a trim deck changed nothing: two runs each, with and without, lay within the runs' own spread of 6 %.

## Comparator benches

Every decision run of the comparator benches solved its operating point from nothing, by about 600 Newton iterations of gmin stepping, as many as its transient took. Each pipe now starts from one batch run's operating point at code 0 and no input, given as nodesets on every net but the trim pins, the trim DAC (which follow the code) and the latch tail (which holds its initial condition), and the decision deck's own bisection does the same. The operating point then takes under a hundred iterations and no gmin stepping. Two trim samples at ss_cold gave the same codes and residuals in 43 and 46 CPU seconds against 68 and 63, and the trim curve at ss_cold gave every figure the same in 179 CPU seconds against 358. The trim bench's noise run leaves out the rppd thermal noise check, which is the noise bench's and cost two more operating points.

The gate-level power deck runs at reltol 1e-3 with the configuration's trtol=1 (at 5e-3 it stopped on the time step at vcm 0.83 us into the deck). It measured 51.190 uW against 51.184 uW at 1e-4 with trtol=7, as the bench ran before, in 584 s of analysis against 722 s. At reltol 1e-3 with trtol=7 it stopped on the time step at vref.

With these changes the converter bench took 4.5 minutes and 14.9 CPU minutes at ff_hot alone on the machine (`signoff sim`), against 27.8 minutes and 27.9 CPU minutes at tt before.
