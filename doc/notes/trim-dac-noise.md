# Trim DAC raised the comparator noise

## Cause

With every unit of the trim DAC always in the outputs, the sinks' noise reached the preamp outputs whatever the code. The `.noise` estimate rose from 0.25 to 0.31 mV rms at tt and to 0.36 mV at ff_hot, against a limit of 0.4 mV. The breakdown of `.noise` showed the sinks' induced gate noise as the largest part. Their 1/20 um units have an fT near 1 MHz, so across the preamp's 30 to 100 MHz band their channel noise reaches their drains.

## Fix

A capacitor on each group's sink drain, sized with the group (10 fF for one unit up to 80 fF for eight), takes that noise to ground before the cascodes pass it on. The estimate fell to 0.27 mV at tt and 0.32 mV at ff_hot. Sinks of 0.5/10 um would have done about as much, at twice the current mismatch.

The capacitors were later removed, because on the extracted core they slowed the sink nodes' recovery after a full-scale decision (see the note on sink memory). The extracted core's own wiring on the preamp outputs, about 27 fF a side, narrows the noise bandwidth, and its estimate is 0.20 to 0.27 mV rms over the three corners without them.

