# Sampler bench held full-scale codes through sampling

## Cause

The sampler bench tied every DAC code pin of the positive array high and every pin of the negative array low for the whole run, as the codes stand at the end of a full-scale conversion. With the bit drivers between floating rails, a bottom plate is joined through the conducting half of its driver to the rail of its code while ref_en is low. So all ten negative bottom plates hung on gnd_rail, whose footer leaks at ff, 125 C, and all positive ones on ref_rail, whose header does not. The leakage flowed through the 1 kohm source into the negative side only, and the settling error at ff_hot rose to 0.045 LSB (89 uV). The logic never holds such codes at the sampling instant: it returns both arrays to mid-scale on the falling edge of the first sampling cycle, 62.5 ns after the bottom switches close.

## Fix

The bench now drives the codes as the logic does: 1023 and 1 until 185.5 ns, then 512 on both arrays. The settling error is then at most 3.5e-7 LSB at every corner.

The rail drivers still cost some tracking linearity, because the bits of one code stay joined through their rail while they track and the joining device turns off at one end of the input range. On the same bench the spread of the tracking time constant over the input range is:

| corner | gated drivers | rail drivers |
|---|---|---|
| tt | 0.47 ns | 0.52 ns |
| ss_cold | 0.87 ns | 0.91 ns |
| ff_hot | 1.09 ns | 1.47 ns |

The budget of 1 ns at ss_cold still holds. Removing the rail wire loads or quartering the header changed the spread at ff_hot by under 0.02 ns, and turning every NMOS half off restored 1.11 ns.
