# Whole-converter run time and time-step failures

## Run time

The first whole-converter deck took 290 s for two conversions at tt, about 64 s for each microsecond simulated, so the trim search and the 16-point sweep would have taken about 50 minutes a corner. ngspice cuts trtol to 1 whenever XSPICE devices (the d_cosim logic and its bridges) are present, the corner header sets reltol to 1e-4, and the 2,048 unit capacitors each add an internal node through the kit's series resistor. KLU, which would help most, failed to find the initial operating point of the arrays, and with rshunt it stopped on a time step too small when the sampling switches closed.

The first speed-up set xtrtol=7 and reltol=1e-3. It was dropped, because at ff_hot a code-centre input then read 72 instead of 71, and because the relaxed decks often stopped on 'timestep too small'. The decks keep the corner's reltol, and each trim test stops once the first decision is registered. The decks later took reltol 1e-3 alone, with trtol kept at 1, once it was shown against 1e-4 (`converter-time-out.md`).

A profile of a trim deck with `.option acct` later showed that device evaluation took most of the time, that the default 1 ns maximum step set about 38 % of the time points, and that every clock edge added about 75 more, mostly from the kit buffer that drove the clock into the bridge. The decks were then cut as follows:

- The capacitor DAC drives each bit with an inverter between gated rails, 45 transistors a side in place of 103.
- The static trim pins come from their sources through 1 kohm, each analog control leaves the logic through one kit inverter (sg13g2_inv_2) in place of a buffer, and the RTL decks read the clock and reset pads directly. An RTL deck now holds about 460 transistors in place of 650.
- The maximum step is 5 ns in the RTL decks and 2 ns in the gate-level decks.
- Reset spans only the first clock edge, so the first conversion starts at 270 ns in place of 475 ns.
- The sweep runs in two decks of eight conversions side by side, and the power bench takes one conversion.

| `signoff sim ... --corner tt` unless named, CPU s (user plus sys) | Before | After |
|---|---|---|
| converter | 2163 | 811 |
| converter, ss_cold | not run | 696 |
| converter, ff_hot | not run | 806 |
| power | 2701 | 798 |

The times come from /usr/bin/time on `signoff sim` alone, on the shared 8-core machine at a load average of 1 to 3. The same converter run at tt took 761 s and 927 s at load averages near 4 and 7, so compare runs made under the same load. The "before" runs are those of the benches of commit d4065c6.

What is left is the converter's own activity. A clock half period in which the latch decides or the DAC switches takes about 150 time points at about three Newton iterations each, and an iteration costs about 2.5 ms, two thirds of it in the PSP evaluations. A conversion therefore costs about 43 CPU s at tt and the sweep's 16 conversions about 700 s, so the converter bench stays above its target of 8 CPU minutes a corner. The gate-level logic adds 2,400 transistors, an iteration of the power deck costs about 25 ms, and its one conversion about 13 CPU minutes against a target of 6. A copy of the power deck with trtol at its default of 7 took 541 s and measured 49.35 uW, where the bench with the configuration's trtol=1 took 798 to 929 s and measured 49.33 to 49.34 uW. xtrtol was not tried again in the RTL decks.

## Time step too small

With trtol at its default of 7, decks of every kind stopped now and then on 'timestep too small', each time at a clock or input edge and at a different node (vref, clk, inp, the preamp output). Any small change to the deck, such as one more option or a different seed, let the same deck finish, so the cause is numerical. Over the mismatch seeds of one trim bisection deck at ss_cold, 2 of 40 stopped with trtol 7, none of 60 with trtol 1 and none of 40 with trtol 3. The configuration now sets trtol=1 for every deck. The IP also gained its estimated wire loads on vref and vcm, and the converter benches on the clock and reset pads and the clock net, which the first decks left out.

A maximum step of 10 ns cut a sweep deck's time by a sixth, but with it the gate-level power decks stopped at node vref with trtol 1 as well, four times in four runs, once after 33 minutes at 6.0 of 6.5 us. Every stop came on a clock edge. In the one that was traced with its waveforms, the step before the edge was 7 ns long and nothing in the circuit was moving. The same deck finished with trap integration, with a 2 ns maximum step, or with ideal resistors in the trim divider, so this too is numerical. The gate-level decks therefore keep a 2 ns maximum step, at which a deck ran as fast as at 5 ns, and the RTL decks use 5 ns, which runs 5 % faster than 2 ns and 1.5 % slower than 10 ns.
