# Trim codes did not settle between tests

## Cause

The first trim DAC turned a disabled bit off at its enable switch, so the sink and its cascode stopped conducting and their common node fell towards vss. When the bit was enabled again, that node was recharged by the sink's own current of about 34 nA through a 0.3/10 um cascode, which took microseconds. The trim bench changes the code 230 ns before its first clock, and its bisection runs four codes in turn, one a clock. Each threshold therefore depended on the codes before it. At tt the bench reported a step of 0.97 mV against 0.75 mV by design, code 4 and code 5 were 1.07 mV apart, and trim_search moved a threshold by anything from 0.5 to 2 mV. Cutting the divider taps to 24 mV brought the reported step to 0.8 mV and made the residual worse, which showed that the step itself was not the fault.

## Fix

Every sink now conducts all the time. A disabled bit's current is taken from vdd through a dump switch, so the cascode stays biased and a new code settles in nanoseconds. With one code a run held for the whole bisection, the thresholds of sample 5 at tt moved by 0.54 mV for code 1, 0.60 mV a step up to code 5, and 0.2 to 0.25 mV for trim_search. A DC operating point of the same sample gives 33.9 nA a unit and 16.6 nA for the half unit, so the smaller search step comes from the comparator's dynamics, not the DAC. The taps went back to 30 mV. With 10 samples a corner the trim bench then measured a step of 0.67 to 0.79 mV and a residual offset of at most 0.54 mV over tt, ss_cold and ff_hot.
