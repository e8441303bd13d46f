# Whole-converter run time and time-step failures

## Run time

The first whole-converter deck took 290 s for two conversions at tt, about 64 s for each microsecond simulated, so the trim search and the 16-point sweep would have taken about 50 minutes a corner. ngspice cuts trtol to 1 whenever XSPICE devices (the d_cosim logic and its bridges) are present, the corner header sets reltol to 1e-4, and the 2,048 unit capacitors each add an internal node through the kit's series resistor. KLU, which would help most, failed to find the initial operating point of the arrays, and with rshunt it stopped on a time step too small when the sampling switches closed.

The first speed-up set xtrtol=7 and reltol=1e-3. It was dropped, because at ff_hot a code-centre input then read 72 instead of 71, and because the relaxed decks often stopped on 'timestep too small'. The decks now keep the corner's reltol and the default maximum step of 1 ns. Each trim test stops once the first decision is registered, and the sweep runs in four decks of four conversions side by side.

## Time step too small

With trtol at its default of 7, decks of every kind stopped now and then on 'timestep too small', each time at a clock or input edge and at a different node (vref, clk, inp, the preamp output). Any small change to the deck, such as one more option or a different seed, let the same deck finish, so the cause is numerical. Over the mismatch seeds of one trim bisection deck at ss_cold, 2 of 40 stopped with trtol 7, none of 60 with trtol 1 and none of 40 with trtol 3. The configuration now sets trtol=1 for every deck. The IP also gained its estimated wire loads on vref and vcm, and the converter benches on the clock and reset pads and the clock net, which the first decks left out.

A maximum step of 10 ns cut a sweep deck's time by a sixth, but with it the gate-level power decks stopped at node vref with trtol 1 as well, four times in four runs, once after 33 minutes at 6.0 of 6.5 us. Every stop came on a clock edge. In the one that was traced with its waveforms, the step before the edge was 7 ns long and nothing in the circuit was moving. The same deck finished with trap integration, with a 2 ns maximum step, or with ideal resistors in the trim divider, so this too is numerical. The decks went back to the default 1 ns maximum step, and with it `signoff sim signoff/sar_adc.toml power --corner tt` finished all three decks (codes 300, 700 and 512, each read correctly) and measured 45.8 uW. The power bench also runs each of its three conversions in a deck of its own, side by side, which cut its wall time from over half an hour to about 15 minutes.
