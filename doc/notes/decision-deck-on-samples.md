# Decision deck found no second decision on mismatch samples

## Cause

The model benches take the decision delay from the decision deck, run about the comparator's threshold at trim code 0. In a run of the error budget on 2 mismatch samples a corner (commit d20354a), the deck saw no rising output after its second clock edge in 5 of 6 samples, so its measure found no event and the bench stopped. With the balanced layout of commit bdb5963 the deck still failed on all 6 samples (`signoff sim ... decision --samples 2` at tt, ss_cold and ff_hot); on nominal models it runs at every corner and crossing.

The threshold came from the trim bench's decks, and the decision deck is another netlist. The kit's mismatch models draw each device's deviation in the order in which the netlist expands, from the configuration's seed. The trim bench's decks hold a clock buffer cell and two reference capacitors before the bias and the core, the decision deck two flip-flops after them, so the core drew other deviations in each, and the bisected threshold was not the deck's: on sample 1 at tt the first decision, 1 mV under the bench's threshold of +2.17 mV, already read high.

## Fix

The decision deck's threshold is bisected on the deck's own netlist (`own_threshold` in `altasar/comparator_bench.py`): one ngspice process in pipe mode reads the deck without its analysis, and each step alters the deck's threshold and sets its overdrive to zero, resets and runs it with the trim bench's time steps, reading the first decision. A probe of the bias voltage at the operating point must agree between every step and the final run, which shows that all saw the same draw. The threshold bench and the model's decision delay both use it. The decision deck then ran on 2 samples at each of tt, ss_cold and ff_hot: 0.79 to 2.17 ns. The recovery deck holds four cores, which draw apart on a mismatch sample, so it runs on nominal models only.
