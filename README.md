# alta-sar

alta-sar is a 10-bit, 500 kS/s differential SAR ADC with comparator offset trim, built in IHP SG13G2 with sg13_lv MOS devices, cap_cmim capacitors and rppd resistors. It is the housekeeping channel of a power-management chip and digitises rail, current-sense and die-temperature voltages. It runs from 1.08 to 1.32 V and from -40 to 125 C, with a 1.0 V reference, a 0.6 V top-plate common mode and an 8 MHz clock from outside. The differential full scale is 2.0 V, so one LSB is 1.953 mV. The datasheet, with pins, timing, the host's trim procedure and plots, is in [doc/datasheet.md](doc/datasheet.md).

## Results

The figures below come from the CI run of commit 39e4a37 (`.ci/run` on a clean clone, 8 cores), whose `signoff run signoff/sar_adc.toml` judged every row and ended SIGNOFF PASS. The CI run of commit 27eb996 (the same circuits, benches and layout; documents and a deck comment changed) gave the same figure on every row and also ended SIGNOFF PASS, with `../shared` beside the clone so that the locked limits were compared. The comparator core (preamp, trim DAC and latch) is drawn, with the balanced latch wiring of commit bdb5963, and every row that simulates it uses its extracted netlist (capacitance only); the other analog blocks are schematics with estimated wire loads. Model rows come from the real-number model with its parameters from block runs at the same corner. The whole-converter decks run at reltol 1e-3, which `make converter-tolerance` shows against the configuration's 1e-4 (below).

| Row | Limit | Worst figure | Where | Netlist or model |
|---|---|---|---|---|
| offset_trimmed | at most 1 mV | 0.420 mV | tt and ss_cold, 10 mismatch samples a corner (ff_hot 0.225) | extracted core |
| offset_trimmed_stretch | at most 0.5 mV | 0.420 mV, met | tt and ss_cold | extracted core |
| decision_time | at most 15 ns | 2.11 ns | ss_cold | extracted core |
| comparator_noise | at most 0.4 mV rms | 0.265 mV rms | ff_hot (tt 0.224, ss_cold 0.202) | extracted core, `.noise` estimate |
| Settling error at the sampling instant, mid-scale (sample_settling) | at most 0.5 LSB | 3.0e-7 LSB | ss_cold | schematic |
| dc_sweep_typical | at most 1 LSB | 0 LSB | tt | schematic blocks, extracted core |
| dc_sweep | at most 1.5 LSB | 1 LSB | ff_hot (tt and ss_cold 0) | schematic blocks, extracted core |
| dc_sweep_analog_typical (own row) | at most 1 LSB | 0.297 LSB | tt | schematic blocks, extracted core |
| dc_sweep_analog (own row) | at most 1.5 LSB | 0.520 LSB | ff_hot (ss_cold 0.42) | schematic blocks, extracted core |
| power | at most 200 uW | 51.2 uW | tt | schematic blocks, extracted core, gate-level logic |
| model_agreement | at most 1 LSB | 1 LSB | every corner | model against the transistors |
| bias_startup | at most 10 us | 2.14 us | ss_cold | schematic bias, extracted core as its load |
| bias_startup_slow_ramp (own row) | at most 10 us | 0 us: within 5 % before the ramp ended | ss_cold and ff_hot, 1 ms supply ramp | schematic bias, extracted core as its load |
| trim_startup (own row) | at most 10 us | 2.55 us (ff_hot 2.44 us) | ss_cold and ff_hot, reference 20 us after the supply | schematic bias, extracted core |
| dnl | at most 0.7 LSB | 0.31 LSB | tt, worst of 64 capacitor draws | model |
| sndr | at least 57 dB | 60.41 dB | ff_hot (tt 60.85, ss_cold 60.72) | model |
| sndr_stretch | at least 59 dB | 60.41 dB, met | ff_hot | model |
| logic_bench_failures | 0 | 0 | | RTL and model in Icarus |
| logic_bench_checked | at least 200 | 1054 | | RTL and model in Icarus |
| flow_violations | 0 | 0 | | routed SAR logic |
| flow_slack_slow | at least 0 ns | 0.299 ns (hold) | slow corner, 5 % derate | routed SAR logic |
| flow_slack_fast | at least 0 ns | 0.125 ns (hold) | fast corner, 5 % derate | routed SAR logic |
| dc_sweep_trimmed (own row) | at most 1.5 LSB | 0 LSB | ss_cold, 2 mismatch samples | schematic blocks, extracted core |
| top_plate_hold (own row) | at most 0.25 LSB | 0.121 LSB | ff_hot at 1.08 and 1.32 V | schematic |
| Largest device voltage on the boosted node and the top-switch gate (top_switch_stress, own row) | at most 1.45 V | 1.41 V | ff_hot | schematic |
| preamp_gain (own row) | 3.5 to 4.5 | 3.93 to 4.10 | every corner | extracted core |
| preamp_bandwidth (own row) | at least 20 MHz | 21.2 MHz | ss_cold | extracted core |
| preamp_headroom (own row) | at least 0.1 V | 0.108 V | ff_hot | extracted core |
| trim_step (own row) | 0.65 to 0.9 mV | 0.703 to 0.801 mV | every corner | extracted core |
| trim_step_low_supply (own row) | 0.65 to 0.9 mV | 0.872 mV | ff_hot at 1.08 V | extracted core |
| trim_range (own row) | at least 9.75 mV | 10.55 mV | ss_cold | extracted core |
| trim_monotonic (own row) | at least 0.5 step | 0.875 step | ff_hot | extracted core |
| trim_step_error (own row) | at most 0.25 step | 0.097 step | tt | extracted core |
| trim_half_step_low, trim_half_step_high (own rows) | 0.4 to 0.6 | 0.429 to 0.563 | ff_hot, ss_cold | extracted core |
| preamp_recovery (own row) | at most 0.25 LSB | 0.135 LSB | ss_cold | extracted core |
| preamp_recovery_decisions (own row) | 0 | 0 | ss_cold and ff_hot | extracted core |

signoff labels every row 'met on the schematic', because some blocks in each run are schematics; its notes list them (bias, sampler, cdac and the standard cells), and the comparator core in these runs is its extracted netlist. The run also caught all three planted faults of `signoff/sar_adc.toml`: a top switch drawn 0.5 um long in place of 0.13 um fails `top_plate_hold` (0.69 LSB), a negative DAC code one unit low fails the logic bench (530 failures), and a capacitor unit of bit 8 wired to bit 7's plate fails `dnl` (0.91 to 1 LSB, all 64 draws above the limit). `signoff/comparator.toml` passed DRC, LVS and its row, and caught its planted layout fault (a cross-quad unit drawn on the wrong input, five units on one side and three on the other) by LVS.

The power bench measured 44.4 uW from vdd and 6.75 uW from vref at tt; the vcm source exchanged 0.06 uW more, which the row does not count. The two rows on the transition error place what the integer code error cannot: each point's largest distance from the ideal of a transition that its decisions tested within 2 LSB of their trials, from the top plates' residue before each decision, over every comparator threshold that all the sweep's decisions allow (the threshold lay from -0.19 to -0.05 LSB at ff_hot).

Rows that are not met, and every part that is not built, stand in `signoff/pending`, which CI prints. Every row of the specification is built and met, on the runs in CI and on the recorded runs below. The list holds the findings of the design review of the drawn core that are still open: the self-trim mode and its logic, the re-trim rule for the trim's temperature drift, the differential top-plate droop, the preamp's kick above the supply, and smaller points of the datasheet, the plots and the crossings. The comparator's own configuration, `signoff/comparator.toml`, checks the drawn core's DRC in the PDK's deck, its LVS and one row on the core alone.

## Recorded runs outside CI

Longer runs are make targets. Each one below names its own run and commit.

### make converter-tolerance

Every deck of the converter benches ran at the benches' reltol of 1e-3 and at the configuration's 1e-4 side by side, with the decks of commit 5d85054 (byte for byte those of its CI run, paths aside), at tt, ss_cold and ff_hot on nominal models and on two mismatch samples at ss_cold. Both top plates were read 0.5 ns before each latch clock edge, and the comparator's input (top_n less top_p) compared in LSB of the plates, which the step between a conversion's first two decisions gives (256 LSB; 1.81 to 1.86 mV an LSB here).

| Corner | Codes | Trim decisions | Largest difference of the comparator input, sweep | Same, trim tests |
|---|---|---|---|---|
| tt | the same 16 | the same 5, code 1 | 0.0048 LSB | 0.0001 LSB |
| ss_cold | the same 16 | the same 5, code 1 | 0.0054 LSB | 0.0001 LSB |
| ff_hot | the same 16 | the same 5, code 1 | 0.0104 LSB | 0.0001 LSB |
| ss_cold, 2 mismatch samples | the same 2 each | the same 5 each, codes 1 and 18 | 0.0094 LSB | 0.0101 LSB |

The largest difference is a twenty-fourth of the quarter LSB by which the sweep's points near the major carries sit from their transitions. The power deck at 1e-3 measured 51.190 uW against 51.184 uW at 1e-4 (with ngspice's default trtol of 7, as the bench ran before) and the same code. A try of the converter decks at 5e-3 failed: at ff_hot the search's first decision went the other way while the top plates agreed within 1 uV (`doc/notes/converter-time-out.md`), so that run was stopped and the decks stay at 1e-3. On 8 cores the run took 21 to 22 minutes a corner and 52 to 55 CPU minutes a corner, with 24 decks sharing the cores.

### make mismatch

The trim bench, with the untrimmed threshold bisected too, ran on 50 mismatch samples at each of tt, ss_cold and ff_hot on the extracted core, with the layout of commit bdb5963 and the benches of commit 40c0f56 (one ngspice process in pipe mode a sample, one run a decision, the latch's input tail from an idle run). No run stopped. One run at tt stopped on 'timestep too small' and finished when the bench ran it again in a deck of its own. The trim part took 17.8 min wall on 8 cores and 139 CPU minutes, 46 to 71 CPU seconds a sample on average by corner with every core busy.

| Corner | Untrimmed offset, rms (mean) | Residual after trim, worst | Residual, rms | Samples above 0.5 mV |
|---|---|---|---|---|
| tt | 1.62 mV (+0.70 mV) | 0.479 mV | 0.229 mV | 0 |
| ss_cold | 1.87 mV (+0.62 mV) | 0.420 mV | 0.228 mV | 0 |
| ff_hot | 1.69 mV (+0.75 mV) | 0.420 mV | 0.214 mV | 0 |

The mean of the untrimmed offset is the drawn core's own, from the wiring of the preamp outputs (`doc/notes/trim-drift-extracted.md`). With the layout of commit 8e03a0f the untrimmed offset had been 1.91 to 2.31 mV rms and the worst residual 0.518 mV; with the layout of commit bdb5963 and the benches of commit 421036d, whose decisions started from the settled operating point (`doc/notes/trim-bench-first-decision.md`), the worst residual had been 0.518 mV at tt, the only sample above 0.5 mV.

The trimmed converter ran on 4 mismatch samples at ss_cold in the same target, 4.4 to 4.8 min wall each side by side. Every sample converted a quarter LSB either side of mid-scale to 511 and 512 (0 LSB of error), with trim codes from 1 to 19 (levels -1 to +3).

### make trim-drift

Ten mismatch samples of the extracted core were trimmed at tt and 27 C, and their thresholds were bisected again at -40 and 125 C with the same code, with the layout of commit bdb5963 and the benches of commit 40c0f56. The residual was at most 0.42 mV at 27 C, 0.81 mV at -40 C and 0.58 mV at 125 C, inside the 1 mV that the plan allows a trim made once at power-up. The thresholds move either way from sample to sample (sample 3: +0.42 mV at 27 C, +0.81 mV cold, -0.13 mV hot; sample 7: -0.19 mV, -0.54 mV and +0.46 mV), so what is left follows each sample's mismatch. The run took 2.7 min wall on 8 cores, 77 to 100 CPU seconds a sample. With the benches of commit 421036d the same samples had left at most 0.79 mV at -40 C.

The same run with the layout of commit 8e03a0f had left up to 1.28 mV at -40 C, with every threshold moving up when cold (by 0.45 mV on average). `doc/notes/trim-drift-extracted.md` traces that to clock and logic wiring that coupled more into one latch output than the other, and describes the balanced layout.

### make trim-clocking

The threshold of a conversion's first decision, bisected on the trim bench's own devices clocked as two conversions (the first on the residues of shorted inputs, from a first residue of +2 mV or -2 mV, then six cycles of reset and sampling before the second's first decision), against the trim bench's threshold at the same code, on 3 mismatch samples at ss_cold and ff_hot on the extracted core. In one case the code stays at level 0; in the others it turns from level 0 to the search's first test (bit 3 with trim_search high), either as the tested conversion starts or as the one before it starts. The table gives the largest distance between the two thresholds; 0.005 mV is the clocked bisection's half step.

| Bench | Corner | Code held | Code turned as the conversion starts | Code turned a conversion earlier |
|---|---|---|---|---|
| commit 2c3863f: decisions from the settled operating point | ss_cold | 0.083 mV | 0.122 mV | not run |
| | ff_hot | 0.005 mV | 0.024 mV | not run |
| commit 40c0f56: the tail from an idle run seven cycles long | ss_cold | 0.005 mV | 0.054 mV | 0.015 mV |
| | ff_hot | 0.005 mV | 0.024 mV | 0.005 mV |

The first run found the trim bench's thresholds up to 0.083 mV off at ss_cold, from the latch's input tail, which charges slowly in reset (`doc/notes/trim-bench-first-decision.md`); the bench now starts each decision with the tail where an idle phase of a conversion leaves it. Commit 55ea32a, which ran the whole idle phase in every decision run, gave the same figures as commit 40c0f56 in this run; before it, a try of commit b935832 stopped on 'timestep too small' in sample 2 at ss_cold, and the clocked bisection now runs such a run again in a deck of its own, as the bench does (twice there in the run of 55ea32a, none in that of 40c0f56). A code turned as the conversion starts has not quite settled by its first decision at ss_cold, so the host discards that conversion (datasheet, trim procedure). With commit 40c0f56 each sample took 10 to 12 min wall, 6 side by side on 8 cores, and 614 to 710 CPU seconds.

### make crossings

Each block's shortest bench ran at five crossings of the ranges on the extracted core, with the layout of commit bdb5963 and the benches of commit 40c0f56: ss, -40 C, 1.08 V with bcs passives (ss_cold_bcs); ff, 125 C, 1.08 V with bcs passives (ff_hot_low) and with wcs passives at 1.32 V (ff_hot_wcs); sf, -40 C, 1.08 V (sf_cold); fs, 125 C, 1.08 V (fs_hot). Every row was met. The block benches took 5.7 min wall on 8 cores (with the benches of commit 421036d, 7.5 min and 36 CPU minutes; the CPU time of this run was not summed).

| Row | Limit | Worst over the crossings | Where |
|---|---|---|---|
| decision_time | at most 15 ns | 2.13 ns | ss_cold_bcs |
| comparator_noise | at most 0.4 mV rms | 0.276 mV rms | fs_hot |
| Settling error at the sampling instant, mid-scale (sample_settling) | at most 0.5 LSB | 4.3e-7 LSB | ss_cold_bcs |
| bias_startup | at most 10 us | 1.98 us | ss_cold_bcs |
| top_plate_hold | at most 0.25 LSB | 0.121 LSB | ff_hot_low |
| Largest device voltage on the boosted node and the top-switch gate (top_switch_stress) | at most 1.45 V | 1.41 V | ff_hot_wcs |
| preamp_gain | 3.5 to 4.5 | 3.70 to 4.17 | |
| preamp_bandwidth | at least 20 MHz | 21.3 MHz | ff_hot_wcs |
| preamp_headroom | at least 0.1 V | 0.112 V | ff_hot_low |
| trim_step | 0.65 to 0.9 mV | 0.703 to 0.872 mV | |
| trim_range | at least 9.75 mV | 10.55 mV | ss_cold_bcs |
| trim_monotonic | at least 0.5 | 0.875 | ff_hot_low and fs_hot |
| trim_step_error | at most 0.25 step | 0.094 step | ff_hot_low and fs_hot |
| trim_half_step_low, trim_half_step_high | 0.4 to 0.6 | 0.429 to 0.563 | ff_hot_low, sf_cold |
| preamp_recovery | at most 0.25 LSB | 0.121 LSB | fs_hot |
| preamp_recovery_decisions | 0 | 0 | every crossing |

The whole converter then ran its trim search and its 16-point sweep at ff_hot_low (same commits), 22.5 min wall (17.6 min wall and 16.2 CPU minutes with the benches of commit 421036d). Its worst code error was 1 LSB (limit 1.5): a quarter LSB above the 255/256 transition read 255, and the point at the centre of code 1020 read 1019, as before. The model's codes differed from the transistors' by at most 1 LSB (limit 1), at those two points. The first try of this run stopped because the target did not build the logic that the converter bench co-simulates; `make crossings` now builds it first.

With the layout of commit 8e03a0f two rows had missed here: at ff_hot_low and fs_hot a second decision after a full-scale first decision differed from that of a core that held the residue all along (`preamp_recovery_decisions` 1), and at ss_cold_bcs the search's half step was 0.241 and 0.774 of the local step. Both came from the latch wiring that `doc/notes/trim-drift-extracted.md` describes, whose clock coupling differed between the latch outputs: with that wiring balanced both rows are met. The trim step above 0.9 mV at ff, 1.08 V and 125 C, seen on the first cut, became the row `trim_step_low_supply`.

### make trim-curve-samples

The trim curve at every level from -15 to 15 and at every search step ran on 5 mismatch samples at each of tt, ss_cold and ff_hot on the extracted core, with the layout of commit bdb5963 and the benches of commit 40c0f56, which resolve each threshold of this sweep to a 64th of a step. 15 runs of 243 decisions took 15.9 min wall on 8 cores and 102 CPU minutes. No run stopped; one run stopped on 'timestep too small' at ss_cold and finished when the bench ran it again.

| Corner | Step | Range | Smallest step between neighbours | Largest step error | Search half step |
|---|---|---|---|---|---|
| tt | 0.713 to 0.807 mV | at least 10.64 mV | 0.906 step | 0.15 step | 0.448 to 0.557 |
| ss_cold | 0.677 to 0.778 mV | at least 10.06 mV | 0.891 step | 0.21 step | 0.456 to 0.595 |
| ff_hot | 0.771 to 0.866 mV | at least 11.52 mV | 0.875 step | 0.15 step | 0.421 to 0.529 |

Every sample meets every trim row, the search half step included; its widest, 0.595 at ss_cold, lies closest to a limit. With the benches of commit 421036d, whose decisions started from the settled operating point, the same samples had given a step error of at most 0.18 step and a half step of 0.421 to 0.581. The same sweep with thresholds resolved to a 16th of a step had given 0.611 on sample 2 at ss_cold (commit 3ea15a6), and with the layout of commit 8e03a0f 0.385 on 3 of the 15 samples; at that resolution one step of the bisection moves the ratio by about 0.06.

### make error-budget and make plots

`make error-budget` measures each error term of the SNDR with the model, and `doc/error_budget.md` holds its results, from the run of commit d01d54b; it was not run again after the comparator benches began to take the latch's idle tail into account (commit 40c0f56), which moves the residual offsets that the model takes by at most 0.08 mV. `make plots` draws the datasheet's plots from a DNL run on 64 draws, an SNDR run at tt and the runs of `make mismatch`.


## Getting started

The tools that the project needs are on the machine image: ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, KLayout, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

To run the unit tests and both sign-off runs (this is what CI runs):

```
make setup test
```

To run the whole converter at the typical corner and print its trim search, codes and model codes:

```
make setup converter-tt
```

Both build what they need from source first: the gm/ID tables, the capacitor DAC netlist check, the logic for d_cosim, its gate netlist, and the comparator layout.

## Blocks

| File | Block |
|---|---|
| `spice/bias.spice` | constant-gm beta multiplier with an rppd resistor and a start-up branch; vbt biases the preamp and replica tails |
| `spice/sampler.spice` | bottom-plate transmission gates and the bootstrapped top-plate switch, one side |
| `spice/cdac.spice` | 1024 cap_cmim units and the reference switches, one side (generated by `scripts/gen_cdac.py`) |
| `spice/preamp.spice` | NMOS pair with tapped rppd loads, gain near 4 |
| `spice/trimdac.spice` | signed 4-bit current DAC with a half-unit search step, steered into the load taps, unit current from a replica of the input pair |
| `spice/latch.spice` | StrongARM latch with a NAND set-reset latch |
| `spice/comparator.spice` | preamp, trim DAC and latch connected |
| `spice/sar_adc.spice` | the analog core: bias, both samplers and arrays, comparator |
| `layout/comparator.tcl` | Magic script that draws the comparator core from the PDK's device generators |
| `rtl/sar_logic.sv` | SAR sequencing, DAC codes and output register |
| `flow/` | the SAR logic's configuration and constraints for the stock OpenROAD flow |
| `model/sar_adc_model.sv` | real-number model of the converter around `rtl/sar_logic.sv` |

The preamp is sized by the gm/ID method. `make gmid` sweeps sg13_lv devices in ngspice and tabulates gm, ID, Cgg and ro against gm/ID for each length, and `make preamp-sizing` prints each step of the preamp's sizing.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| `sampler` | deck | full-scale step to mid-scale through 1 kohm at ss_cold, and the tracking time constant at nine input levels |
| `preamp` | deck | preamp gain, its bandwidth loaded by the whole comparator core, and the tail's headroom |
| `top_hold` | deck | top-plate drift in the first decision's cycle at ff_hot, 1.08 and 1.32 V |
| `decision`, `recovery` | command | comparator core at 1 mV overdrive, and one bit after a full-scale decision, both about the core's own threshold (the decision deck's bisected on its own netlist) |
| `noise` | deck | `.noise` of the preamp, and of the latch pair referred through the preamp gain |
| `startup` | deck | bias from a supply and reference ramp, loaded by the whole comparator core |
| `startup_ramp` | deck | a 1 ms supply ramp with the reference 20 us after it: the bias's current, and the trim DAC's shift at level -15, which follows its unit current |
| `trim` | command | comparator core with seeded noise, the host's trim search with votes, residual offset by bisection |
| `trim_clocking` | command | for `make trim-clocking`: thresholds of first decisions after a whole conversion, against the trim bench's |
| `trim_curve`, `trim_ends` | command | thresholds beside every carry and at every search step of the trim DAC; levels 0 and ±15 alone at the low supply |
| `converter` | command | whole converter with the SAR RTL in Icarus through d_cosim at reltol 1e-3: trim search, a 16-point DC sweep in decks side by side with both top plates read before every decision, and the model's codes for the same points from block runs beside the sweep |
| `converter_tolerance`, `converter_trimmed_tolerance`, `power_tolerance` | command | for `make converter-tolerance`: every deck of the three benches at their own reltol and at the configuration's 1e-4 side by side |
| `converter_trimmed` | command | whole converter on two mismatch samples at ss_cold: trim search, then a quarter LSB either side of mid-scale |
| `power` | command | whole converter with the logic as its sg13g2 gate netlist in transistors, one conversion at tt |
| `dnl` | command | the arrays of one capacitor draw, then every transition of the model by bisection |
| `sndr` | command | every model parameter from block runs at the corner, then a coherent sine near Nyquist through the model |
| `logic` | command | self-checking testbench around the model and the SAR RTL, and the reset test, in Icarus |
| `flow` | command | the SAR logic through the stock OpenROAD flow, routed, timed at the slow and fast corners with a 5 % derate |

The comparator's command benches keep one ngspice process in pipe mode a temperature (`Pipe` in `altasar/ngspice.py`): the core's netlist is parsed once, and each decision is a run of its own from the operating point at its code and input, with the sources altered between runs. The latch's input tail starts each run where an idle phase of a conversion leaves it 100 ns before its first decision, from one idle run a temperature that starts as an evaluation ends, and the latch clock rises 100 ns later (`doc/notes/trim-bench-first-decision.md`). A run that stops on 'timestep too small' is run again in a deck of its own with tighter tolerances. Comparator noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in a transient. `scripts/kit_rules.py` measures the substrate-tie distance (LU.b) and the wide-metal spacing rules on the drawn core in KLayout, and `make test` runs it.

## Run times

The CI run of commit 27eb996 (`.ci/run` on a clean clone with an empty HOME and `../shared` beside it, `signoff run -j 8` on 8 cores) passed in 13.8 min wall and 81.2 CPU minutes (4802.2 s user and 68.2 s system, from `/usr/bin/time` around `.ci/run`). Its slowest runs against their time-outs were the power bench, 10.1 min of 40, and the converter, 7.3 to 7.6 min of 30. The machine ran about twice as fast as in the run of 39e4a37 below, on circuits and benches that did not change between the two (a converter corner took 11.7 to 12.3 CPU minutes against 23.7 to 25.1), so this run does not show that the 150 CPU minutes hold on a slow day; `signoff/pending` keeps that miss.

The CI run of commit 39e4a37 (`.ci/run` on a clean clone with an empty HOME, `signoff run -j 8` on 8 cores) passed in 28.3 min wall and 171.5 CPU minutes (10164.5 s user and 124.1 s system, from `/usr/bin/time` around `.ci/run`). That is above the 150 CPU minutes that a machine with 2 cores can finish inside CI's 120 minutes, and it is written down here and in `signoff/pending` as a miss of this run. Its converter benches took 15.1 to 15.3 min, just above half their 30-minute time-out, and its power bench 20.8 min, just above half of its 40.

The machine ran far slower in that run than earlier the same day. A trim deck of the converter at reltol 1e-3, run alone, took 28 CPU seconds just after it against 19 to 21 s before the first run below, and the trim curve, whose code did not change between them, took 841 CPU seconds in the run of commit 716f229 against 524 in that of 5d85054 below. The CI run of commit 5d85054, the first with the converter at reltol 1e-3, passed in 22.5 min wall and 140.4 CPU minutes (8328.6 s user, 96.4 s system), with every bench within half its time-out (converter 10.1 to 10.5 min). The run of commit 716f229 passed in 26.1 min and 169.5 CPU minutes. A run of commit 83e99dc shared the machine with other runs and is not counted.

Before this work, the CI run of commit b44a21a had passed in 35.9 min wall and 175.6 CPU minutes, and a clean-clone run of the same code had failed on the converter bench's time-out (`doc/notes/converter-time-out.md`). Between these runs the converter's decks went to reltol 1e-3, its sweep to decks side by side (one for two cores in 5d85054, one for four in 716f229, three for eight cores in 39e4a37), the model's block runs beside the sweep, the decision and noise decks to a 250 ps maximum step, the power deck to reltol 1e-3, and the comparator benches' pipes to starting from their own operating point (39e4a37), which halved the trim curve's CPU time and cut a trim sample's by a third on the same machine.

The table gives each bench's CPU time in the run of 27eb996, and in the run of 39e4a37 with that of 5d85054 in brackets: the CPU minutes or seconds that each command bench prints (its own and its simulators'). The wall times of the run of 27eb996 are those of each run folder, from its first file to its last, and agree within a second with the wall time that the converter and sndr benches print.

| Bench | Corner | Runs | CPU, 27eb996 | CPU, 39e4a37 (5d85054) | Wall for one run, 27eb996 | Wall for one run, 39e4a37 (5d85054) |
|---|---|---|---|---|---|---|
| converter (trim search, sweep and the model's block runs) | tt, ss_cold, ff_hot | 1 each | 11.7, 12.3, 11.8 min | 23.7, 25.1, 23.9 min (17.6, 19.1, 17.7 min) | 7.3, 7.6, 7.4 min | 15.1, 15.3, 15.2 min (10.1 to 10.5 min) |
| converter_trimmed | ss_cold | 2 samples | 2.6, 2.6 min | 5.6, 6.1 min (3.7, 3.9 min) | 3.7, 3.5 min | 8.4, 8.0 min (5.7, 4.3 min) |
| power | tt | 1 | 7.2 min | 14.9 min (9.7 min) | 10.1 min | 20.8 min |
| trim | tt, ss_cold, ff_hot | 10 samples each | 159, 220, 161 s | 362, 513, 312 s (490, 656, 404 s) | at most 17, 33, 18 s | at most 44, 74, 36 s |
| trim_curve | tt, ss_cold, ff_hot | 1 each | 81, 82, 68 s | 209, 220, 202 s (159, 228, 138 s) | 114, 111, 69 s | 278, 293, 204 s |
| trim_ends | ff_hot at 1.08 V | 1 | 21 s | 54 s (36 s) | 21 s | |
| sndr | tt, ss_cold, ff_hot | 1 each | 89, 103, 93 s | 185, 208, 195 s (146, 187, 152 s) | 197, 237, 209 s | 426, 482, 454 s |
| dnl | tt | 64 samples | 214 s in all | 406 s in all (about 300 s) | at most 8 s | |
| recovery | ss_cold, ff_hot | 1 each | | | 56, 32 s | 142, 81 s |
| decision | ss_cold | 1 | | | 35 s | 87 s |
| flow | | 1 | | | 164 s | 278 s |
| faults | | 3 | | | 115 s in all | 215 s in all |

The plan's CPU-time targets are missed for the whole converter (10 min on one core a corner; 11.7 to 12.3 CPU minutes in the run of 27eb996, 24 to 25 in that of 39e4a37, 18 to 19 in that of 5d85054) and for the gate-level power deck (5 min; 7.2, 14.9 and 9.7 in the same runs), and met for the trim bench (1 min a sample; at most 33 s in the run of 27eb996 and 74 s of wall in that of 39e4a37).

## Documents

`doc/datasheet.md` describes the IP for its user. `doc/error_budget.md` splits the SNDR into its error terms, each measured by the model alone. `doc/design_review.rst` holds the cases found in the reviews of the plan and of the first cut and the runs that cover them. `doc/notes/` keeps one short note for each design failure met, with its cause and fix.
