# Decision deck read the extracted core's offset as overdrive

## Cause

The decision deck decides at -1 mV and then at +1 mV, one clock apart, and takes the time of the second decision. On the extracted core at ss_cold the second decision never came. The drawn core has a nominal offset of its own (-0.6 mV at tt, +1.0 to +1.3 mV at ss_cold, -1.7 mV at ff_hot, from the trim curve's level 0 with no mismatch), so +1 mV left no overdrive at ss_cold. The recovery deck's check of the second decisions had the same fault: at tt its residue of 0.25 LSB sat 0.2 mV from the threshold.

## Fix

Both decks run from a command (`benches/threshold_deck.py`) that first bisects the core's threshold at trim code 0 as a first decision after idle, then runs the deck about it, so 1 mV of overdrive and a residue of 0.25 LSB are taken from the threshold. The converter trims the offset at power-up, so the threshold is where a trimmed comparator's decisions sit.

## Power bench

The power bench runs one conversion without a trim search, at the centre of code 300. With the extracted core the CI run of e0d2c80 read 301 at tt and the bench stopped. The bench was first made to accept one code of error, on the belief that the core's own offset moved the code. The cause was the unboosted top switch of the first conversion after reset (`top-switch-boost-at-reset.md`): once that was mended, the conversion read exactly 300 in the CI runs of 1cced83 and 71edffb, and the bench again requires exactly 300.
