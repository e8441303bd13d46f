# SNDR error budget

The converter's SNDR near Nyquist is set by a handful of error terms that add in power: quantisation, comparator noise, the residual offset after trim, capacitor mismatch, sampler tracking distortion and kT/C noise of the top-plate sampling. Each term below is measured by the real-number model with that term alone on top of an ideal converter, from a coherent sine of -0.5 dBFS at 249.76 kHz (1023 cycles in 2048 conversions). A term's rms value is the noise and distortion of its run less that of quantisation alone, in power, referred to the differential input. Every parameter comes from block runs at the same corner: the capacitor weights from the arrays of the netlist, the tracking time constant against level from the sampler deck, the noise from the `.noise` estimate, the residual offset from the host's trim search on the comparator core, and kT/C from the arrays' capacitance.

The terms come from `make error-budget` with the circuits, layout, benches and model of commit d01d54b, on the extracted comparator core (6.3 min wall on 8 cores, 25 CPU minutes). The capacitor mismatch term needs a mismatch draw, so it comes from 8 draws of the arrays at each corner (`error_budget_mismatch`), while the other terms come from nominal models (`error_budget`). The draws are the same at every corner, so their term is too.

## Terms

| Term | Plan's budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Quantisation | 0.56 mV | 0.557 mV | 0.557 mV | 0.557 mV |
| Comparator noise | 0.25 mV | 0.227 mV | 0.198 mV | 0.267 mV |
| Residual offset | | 0.050 mV | 0.053 mV | 0.053 mV |
| Capacitor mismatch, 8 draws | 0.16 mV | 0.026 to 0.131 mV | 0.026 to 0.131 mV | 0.026 to 0.131 mV |
| Sampler tracking | 0.35 mV | below resolution | 0.126 mV | 0.070 mV |
| kT/C | 0.05 mV | 0.040 mV | 0.036 mV | 0.046 mV |
| All terms together, nominal weights | 0.73 mV | 0.606 mV | 0.615 mV | 0.637 mV |
| SNDR, all terms | 59.8 dB | 60.85 dB | 60.72 dB | 60.41 dB |

The residual offset is a DC shift, which the SNDR measurement leaves out, so its term is only the change that it makes to the quantisation pattern. At tt the run with sampler tracking alone gave a slightly higher SNDR (61.59 dB) than quantisation alone (61.57 dB), so that term is below what the 2048-point record resolves. The run with every term uses the nominal arrays, so capacitor mismatch adds to it by at most 0.131 mV in power, which moves the SNDR by less than 0.1 dB.

## Reading the budget

Comparator noise is the largest term after quantisation at every corner, and it is largest at ff_hot, where the preamp's gain is lowest and the latch's noise referred to the input is largest. It stays below the plan's 0.25 mV except at ff_hot (0.267 mV), where the noise estimate from `.noise` is 0.266 mV rms against the row's limit of 0.4 mV. Sampler tracking is well inside its budget, because the bottom-plate switches' time constant (4.2 to 6.6 ns) varies little with the input level. Every corner keeps more than 1.4 dB above the stretch target of 59 dB and 3.4 dB above the limit of 57 dB.

The comparator terms come from the nominal corners only. A first run of `error_budget` on 2 mismatch samples a corner stopped in 5 of 6 samples, because the decision deck, which decides 1 mV either side of the threshold bisected at trim code 0, saw no rising output after its second clock edge. The deck's core drew other mismatch deviations than the trim bench's decks, whose devices come in another order; the deck's threshold is now bisected on its own netlist and it runs on mismatch samples (`doc/notes/decision-deck-on-samples.md`). The mismatch term had meanwhile been split off into its own bench, which needs the arrays alone, and `error_budget` was not run on mismatch samples again.
