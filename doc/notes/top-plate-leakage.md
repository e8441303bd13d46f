# Top plate drifted at ff and 125 C

The first sampler had a top switch of 48/0.5 um NMOS and PMOS in 4 um fingers. In the first decision the top plate sits at vcm + 0.5 V or vcm - 0.5 V for a whole cycle. At ff and 125 C the plate at 0.1 V lost 4.3 mV in 125 ns through the NMOS, whose gate is only 0.1 V below its source there. That is 2.2 LSB, and it happens at the ff_hot corner too, for inputs near full scale. At 1.08 V the plate at 1.1 V also lost 3.3 mV through the PMOS, whose gate then lies 20 mV below its source.

The NMOS is now 4/0.13 um. Short sg13_lv devices have a higher threshold, so its leak at the low end fell to 0.17 LSB a cycle, and the PMOS carries the switch's current. The PMOS leak at the high end scales with its on-conductance, about 1.2e-4 of the ss_cold on-current for every length and finger width tried, so a plain PMOS cannot both settle the top plate at ss_cold and hold 1.1 V at a 1.08 V supply. That case stays open in the row `top_plate_hold` until the top switch gets a gate above the supply.

The NMOS no longer helps at ss_cold, so the mid-scale time constant rose from 7.0 to 10.4 ns, above the 8 ns budget of the plan. Its spread over the input range, which is what distorts, stayed at 0.86 ns.

## Bootstrapped top switch

The PMOS is gone. The top switch is one NMOS of 10/0.13 um whose gate is lifted above the supply while it is closed. A 300 fF cap_cmim is charged to vdd while the switch is open, and when sample_top rises its bottom plate is pulled onto vcm and its top plate is passed to the gate. The gate then sits 0.85 to 0.9 vdd above vcm, so the switch sees nearly the same VGS at every corner. While the switch is open the gate is held at 0 V, which keeps it 0.6 V below the source at the 1.1 V end. At the 0.1 V end the leak is set by the width alone (0.6 nA/um at ff and 125 C), so the width was chosen for that.

A MOS capacitor would take a seventh of the area, but its gate current at ff and 125 C is about 12 nA for 300 fF. In a first try of the bootstrap it was one of three leaks, with the charger and the gate's discharge path, that let the boosted gate droop 0.2 V at ff_hot over the sampler deck's 2.8 us of tracking. With the cap_cmim, a 0.5 um charger and a three-device discharge stack, the droop is 47 mV.

The figures below come from `signoff sim signoff/sar_adc.toml top_hold --corner ff_hot` and `signoff sim signoff/sar_adc.toml sampler --corner CORNER` at each corner, on the schematic.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| top_hold droop_lsb at 1.08 V and 1.32 V | | | 0.121 and 0.121 |
| sampler tau_mid_ns | 5.87 | 5.38 | 5.05 |
| sampler tau_spread_ns | 0.87 | 0.47 | 1.09 |
| sampler settle_error_lsb | 1.2e-7 | 5.3e-8 | 4.5e-6 |
| gate boost above vcm (boost_v, V) | 0.97 | 1.06 | 1.13 |
| largest terminal-pair voltage (stress_v, V) | 1.27 | 1.29 | 1.41 |

The sampler deck gives both top plates an initial condition of vcm. They float at time zero, and without it the operating point failed at tt.

The 1.41 V at ff_hot is a short undershoot of the cascode's source when the switch closes. In steady state, open or closed, no pair of terminals sees more than vdd. The gate-to-bulk voltage of the switch and of the device that lifts the capacitor reaches 1.77 V at ff_hot while their channels are inverted, so the oxide itself sees less than vdd.
