# Trim curve above its CPU target in CI

## Cause

The issue that drew the comparator core gave the trim curve's part of CI at most 10 CPU minutes. With the drawn core it took about 12.6 CPU minutes at tt, ss_cold and ff_hot (CI run of commit 1cced83). Each of its 130 decks a corner was a batch run of its own, and a deck spent about 0.6 s of its 1.4 s reading the corner's model libraries, the standard cells and the extracted core and expanding them, before about 0.8 s of analysis. Each point's bisection also began with two decks at the ends of its bracket, which only confirmed what the physics already fixes: the decision is low below the threshold and high above it.

## Fix

The comparator's command benches keep one ngspice process in pipe mode a temperature (`Pipe` in `altasar/ngspice.py`). The circuit is read once, and each decision alters the input and trim sources and runs the transient again from the operating point. In the CI run of commit 064946c the trim curve took 10.8 CPU minutes with every core busy (153 runs a corner). The bisections of the comparator benches now start without the bracket (`rising` in `trim.bisect`) and ask an end of it only where the halvings never left it, where a decision that does not fit fails as before: 107 runs a corner, with the same figures at every corner, and 7.8 CPU minutes for the three corners run side by side. Skipping the failed direct Newton step of each operating point (`.option noopiter`) saved another 5 % at tt but let one run stop on 'timestep too small', and was left out.
