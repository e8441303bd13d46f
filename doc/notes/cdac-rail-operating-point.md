# Capacitor DAC rails left the operating point unsolved

## Cause

Each bit of the capacitor DAC is now driven by an inverter between two shared rails, ref_rail and gnd_rail, which a header and a footer connect to vref and vss while ref_en is high. The first netlist gave each rail its estimated wire load as a kit capacitor with the top plate on the rail. In a whole-converter deck with the RTL logic every control is low at the operating point, so the samplers, the header and the footer are all open and both rails float. The kit's cap_cmim puts 55 mohm in series with its top plate, so each rail became a pair of nodes joined by 18 S and held by nothing but leakage. At tt dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice went on from a transient operating point without an error. A trim deck took 66 s in place of 46 s, most of it in the failed attempts.

## Fix

The rail wire loads now have their top plate on vss, so the series resistor hangs from a fixed node. Dynamic gmin stepping then succeeds at once at tt, ss_cold and ff_hot. The whole-converter benches also refuse a run whose log shows failed source stepping or a transient operating point (`adcbench.run`), because such a run reports no error of its own.
