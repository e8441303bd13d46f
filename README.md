# alta-sar

alta-sar is a 10-bit, 500 kS/s differential SAR ADC with comparator offset trim, built in IHP SG13G2 with sg13_lv MOS devices, cap_cmim capacitors and rppd resistors. It is the housekeeping channel of a power-management chip and digitises rail, current-sense and die-temperature voltages. It runs from 1.08 to 1.32 V and from -40 to 125 C, with a 1.0 V reference, a 0.6 V top-plate common mode and an 8 MHz clock from outside. The differential full scale is 2.0 V, so one LSB is 1.953 mV.

The input is sampled on the bottom plates of two binary-weighted arrays of 1024 unit capacitors. A resistively loaded preamp with a gain near 4 drives a StrongARM latch, and a 5-bit signed current DAC on the preamp outputs trims the comparator offset. The trim step is set by a replica of the input pair driven by a fixed slice of the reference, so a trim made once at power-up holds over temperature. Synchronous SAR logic runs each conversion in 16 clock cycles.

```
 vinp --[1k]--+                                   trim[4:0], trim_search
              |                                       |
          sampler --> cdac_p --top_p--+--> preamp --+-+-> latch --> cmp --+
 vcm --[100]-/  \        |            |    (gain 4)  |  trimdac           |
          sampler --> cdac_n --top_n--+              |   (replica gm)     |
 vinn --[1k]--+          |                       bias (vbt)               v
 vref --[100]------------+-------------------------------+          sar_logic --> data[9:0], valid
 clk  --[100]--------------------------------------------------------->  |
                     dac_p[9:0], dac_n[9:0], sample_top, sample_bot  <----+
```

## Results

The figures below come from the schematic, from the whole run of `signoff run signoff/sar_adc.toml` that `.ci/run` made on a clean clone of commit a0e28e3 on 8 cores (the CI run), except where a row names another run. No block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| offset_trimmed | at most 1 mV | 0.732 mV | ss_cold, worst of 10 mismatch samples a corner (tt 0.34, ff_hot 0.63) |
| offset_trimmed_stretch | at most 0.5 mV | 0.732 mV, missed by 3 of 30 samples | ss_cold |
| decision_time | at most 15 ns | 1.08 ns | ss_cold |
| comparator_noise | at most 0.4 mV rms | 0.30 mV rms | ff_hot (tt 0.25, ss_cold 0.22) |
| sample_settling | at most 0.5 LSB | 1.2e-7 LSB | ss_cold |
| dc_sweep_typical | at most 1 LSB | 0 LSB | tt |
| dc_sweep | at most 1.5 LSB | 0 LSB | every corner |
| bias_startup | at most 10 us | 1.34 us | ss_cold (tt 0.95, ff_hot 0.87) |
| power | at most 200 uW | 48.5 uW | tt |
| top_plate_hold (own row) | at most 0.25 LSB | 0.121 LSB | ff_hot at 1.08 and 1.32 V |
| top_switch_stress (own row) | at most 1.45 V | 1.41 V | ff_hot |
| preamp_gain (own row) | 3.5 to 4.5 | 3.93 to 4.10 | every corner |
| preamp_bandwidth (own row) | at least 20 MHz | 26.4 MHz | ss_cold (up to 33.5 at ff_hot) |
| preamp_headroom (own row) | at least 0.1 V | 0.109 V | ff_hot (up to 0.138 at tt) |
| model_agreement, dnl, sndr, logic and flow rows | | not built | |

The trim bench also prints the trim DAC's step and range for every sample. Over the 30 samples the step was 0.67 to 0.79 mV, the range at least 9.96 mV and the untrimmed offset had an rms value of 1.3 to 1.9 mV a corner.

The power bench converted all three inputs correctly and measured 41.7 uW from vdd and 6.77 uW from vref, 48.5 uW in all; the vcm source exchanged 0.016 uW more, which the row does not count (CI run; `signoff sim signoff/sar_adc.toml power --corner tt` gave 48.495 uW before the whole-converter decks gained their node shunt). An earlier whole run with a 10 ns maximum time step lost one of its three gate-level decks to 'timestep too small' at a clock edge; `doc/notes/converter-run-time.md` describes that failure.

Rows that are not met, and every part of the specification that is not built yet, stand in `signoff/pending`, which CI prints.

## Getting started

The tools that the project needs are on the machine image: ngspice 45 with d_cosim, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

To run the whole converter at the typical corner and print its trim search and codes:

```
make setup converter-tt
```

To run the unit tests and the whole sign-off run (this is what CI runs):

```
make setup test
```

Both commands build what they need from source first: the gm/ID tables, the capacitor DAC netlist check, the logic for d_cosim and its gate netlist.

## Blocks

| file | block |
|---|---|
| `spice/bias.spice` | constant-gm beta multiplier with an rppd resistor and a start-up branch; vbn is its reference diode (the gate voltage of a unit sink), vbt biases the preamp and replica tails at half the unit current |
| `spice/sampler.spice` | bottom-plate transmission gates and the top-plate switch, one side |
| `spice/cdac.spice` | 1024 cap_cmim units and the reference switches, one side (generated by `scripts/gen_cdac.py`) |
| `spice/preamp.spice` | NMOS pair with rppd loads, gain near 4 |
| `spice/trimdac.spice` | signed 4-bit current DAC with a half-unit search step, unit current from a replica transconductor |
| `spice/latch.spice` | StrongARM latch with a NAND set-reset latch |
| `spice/comparator.spice` | preamp, trim DAC and latch connected |
| `spice/sar_adc.spice` | the analog core: bias, both samplers and arrays, comparator |
| `rtl/sar_logic.sv` | SAR sequencing, DAC codes and output register |

The preamp is sized by the gm/ID method. `make gmid` sweeps sg13_lv devices in ngspice and tabulates gm, ID, Cgg and ro against gm/ID for each length, and `make preamp-sizing` prints each step of the preamp's sizing.

## Benches

| bench | kind | what it runs |
|---|---|---|
| `sampler` | deck | full-scale step to mid-scale through 1 kohm at ss_cold, and the tracking time constant at nine input levels |
| `preamp` | deck | preamp gain, its bandwidth loaded by the whole comparator core (trim DAC with its codes at zero, wire loads, latch), and the tail's headroom |
| `top_hold` | deck | top-plate drift in the first decision's cycle at ff_hot, 1.08 and 1.32 V |
| `decision` | deck | comparator core at 1 mV overdrive |
| `noise` | deck | `.noise` of the preamp, and of the latch pair referred through the preamp gain |
| `startup` | deck | bias from a supply and reference ramp starting at zero, loaded by the whole comparator core; the figure is the settling of the current that the core draws |
| `trim` | command | comparator core with seeded noise, the host's trim search with votes, residual offset by bisection |
| `converter` | command | whole converter with the SAR RTL in Icarus through d_cosim: trim search, then a 16-point DC sweep at code centres |
| `power` | command | whole converter with the logic as its sg13g2 gate netlist in transistors, three conversions at tt, each the first after reset in a deck of its own; it also prints the power exchanged with vcm, which is not part of the row |

Comparator noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in a transient.

## Run times

The plan sets CPU-time targets, and every one is missed. The times below were measured in the CI run, with all benches side by side on 8 cores, unless another run is named.

| Run | Target | Measured |
|---|---|---|
| converter, one corner | 10 min on one core | 30.6 to 32.8 min wall in the CI run: five trim decks one after another, then four sweep decks side by side; 19.9 min wall at ss_cold alone (`signoff sim ... converter --corner ss_cold`) |
| power, three conversions | 5 min | three decks of 34.5 to 35.6 min side by side in the CI run; finished within 27 min beside the trim bench (`signoff sim ... power --corner tt`) |
| trim, one sample | 1 min | 180 to 239 s in the CI run, about 16 decks a sample; one deck alone took 13.6 s at tt |
| whole `signoff run` on 8 cores | 30 min | 48.9 min wall for its rows (2935 s), with up to 15 decks at once on 8 cores; CPU time was not recorded. Earlier whole runs took 31.6 min (before the preamp rows, with a 10 ns maximum step), 36.3 min (before the preamp tail moved to half density and the node shunt) and 66.6 min (commit cae8c84, same circuits, on the same 8 cores) |

The gate-level logic costs most: alone, its 180 sg13g2 cells took 75 to 100 s for each microsecond simulated. The whole-converter decks run with trtol 1 and reltol 1e-4, because looser settings either moved a code or stopped on 'timestep too small'.

## Documents

`doc/design_review.rst` holds the cases found in the review of the plan and the runs that cover them. `doc/notes/` keeps one short note for each design failure met, with its cause and fix.
