# Decision deck found no second decision on mismatch samples

## Cause

The model benches take the decision delay from the decision deck, run about the comparator's threshold at trim code 0 as the bench's bisection finds it for a first decision after an idle slot. In a run of the error budget on 2 mismatch samples a corner (commit d20354a), the deck saw no rising output after its second clock edge in 5 of 6 samples, so its measure found no event and the bench stopped. On nominal models the deck runs at every corner and crossing. Why the deck's decisions and the bisection's disagree by more than 1 mV on those samples has not been found.

## Fix

None in the circuit yet. The model benches that run in CI use nominal models, and the error budget takes the capacitor mismatch term from a bench of its own that needs only the arrays of a draw.
