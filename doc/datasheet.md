# alta-sar datasheet

alta-sar is a 10-bit, 500 kS/s differential successive-approximation ADC in IHP SG13G2, built with sg13_lv MOS devices, cap_cmim capacitors and rppd resistors. It is the housekeeping channel of a power-management chip and converts rail, current-sense and die-temperature voltages. The comparator has a 5-bit offset trim, which the host sets at power-up. A trim made at the operating point leaves a residual offset of at most 1 mV from -40 to 125 C and from 1.08 to 1.32 V. A code kept while the die moves across the temperature range can leave more (1.44 mV at 125 C on one of six samples trimmed at ss, 1.08 V and -40 C, extracted core, in the drift runs of the design review of the drawn core), so trim again after a large temperature move.

The input is sampled on the bottom plates of two binary-weighted arrays of 1024 unit capacitors (1.5 x 1.5 um, about 3.6 fF each). A preamp with rppd loads and a gain near 4 drives a StrongARM latch. The trim DAC steers its unit currents into taps of the preamp loads, and its step is set by a replica of the input pair driven from a slice of the reference, so the step holds over temperature. Synchronous SAR logic on sg13g2_stdcell runs each conversion in 16 cycles of an 8 MHz clock.

![Comparator core layout](plots/comparator_layout.png)

The comparator core (preamp, trim DAC and latch) is drawn in Magic from the PDK's device generators. Its input pair and the trim DAC's replica pair sit in one cross-quad array, and the loads, sinks and steering devices are matched between the two outputs. In the latch the mirrored nets of the two sides share their wiring tracks, each half on its own side of the axis, and the clock wiring stands at equal distances from both latch outputs, since a clock coupling that differs between them is read as an input offset that follows temperature (`doc/notes/trim-drift-extracted.md`).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the analog blocks and the logic |
| vref | input | 1.0 V | DAC reference and trim reference |
| vcm | input | 0.6 V | top-plate common mode during sampling |
| vinp, vinn | input | 0 to 1.0 V each, common mode 0.5 V | differential input, full scale ±1.0 V |
| clk | input | 8 MHz, 0 to vdd | conversion clock |
| rst_n | input | logic | asynchronous reset, active low |
| trim[4:0] | input | logic, static | comparator trim, trim[4] is the sign and trim[3:0] the magnitude |
| trim_search | input | logic, static | adds half a trim step while the host searches |
| data[9:0] | output | logic | offset-binary code, updated once a conversion |
| valid | output | logic | high for one cycle when data is new |

The ideal code is the integer part of (vinp - vinn + 1.0 V) / 1.953 mV, limited to 0 and 1023.

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference vref (source impedance 100 ohm) | | 1.0 | | V |
| Top-plate common mode vcm (source impedance 100 ohm) | | 0.6 | | V |
| Input source impedance | | 1 | | kohm |
| Clock frequency | | 8 | | MHz |
| Conversion rate | | 500 | | kS/s |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss devices, wcs passives, 1.08 V, -40 C) and ff_hot (ff devices, bcs passives, 1.32 V, 125 C).

## Timing

A conversion takes 16 clock cycles of 125 ns.

| Cycle | Rising edge | Falling edge |
|---|---|---|
| 0 | top and bottom switches close, data and valid from the last conversion | |
| 4 | | top switches open (sampling instant) |
| 5 | bottom switches open | reference switches close at mid-code |
| 6 to 15 | latch decides bit 9 down to bit 0 | decision registered, DAC updated |
| 15 | | reference switches open |

While rst_n is low the bottom switches track the input, the top switches stay open so that their bootstrap capacitors charge, and valid is low. The reset is synchronised to the clock and releases two rising edges after rst_n rises. The top switches then close, and the first sample is taken four and a half cycles later.

## Trim procedure

You trim the comparator once after power-up, no sooner than 10 us after the reference has arrived, with the inputs shorted at 0.5 V:

1. Set trim[4:0] to zero and trim_search low, and convert. The first decision of the conversion (data[9]) gives the sign of the offset. Set trim[4] to 1 if data[9] is 1, else to 0.
2. Set trim_search high. For trim[3] down to trim[0], set the bit, convert, and clear the bit again if the first decision has changed sign.
3. Set trim_search low and keep trim[4:0] for operation.

Take each decision as the majority of 9 conversions, so that comparator noise does not move the result, and discard the conversion that starts as trim[4:0] or trim_search changes: at ss_cold the trim DAC has not quite settled by that conversion's first decision (0.054 mV from its settled threshold on the extracted core, `make trim-clocking`), and it has by the next one. Each test then sits half a step beyond a trim level, so the search ends on the nearest level, and the residual is at most half a step plus the trim DAC's error. On the extracted core a trim made at 27 C left at most 0.81 mV at -40 C and 0.58 mV at 125 C on 10 mismatch samples at tt (`make trim-drift`, layout of commit bdb5963, benches of commit 40c0f56), so you should repeat the trim when the die temperature has moved far from the temperature of the last trim.

## Results

Every figure below comes from the CI run of commit 39e4a37, which ran `signoff run signoff/sar_adc.toml` at tt, ss_cold and ff_hot, unless a row names another run. "Extracted" means that the comparator core is its extracted layout (capacitance only) while the other analog blocks are schematics with estimated wire loads. "Model" means the real-number model with its parameters from block runs at the same corner.

| Quantity | Limit | Worst | Corner | Source | Run |
|---|---|---|---|---|---|
| Residual comparator offset after trim | at most 1 mV | 0.42 mV | tt and ss_cold (10 samples a corner) | extracted | CI |
| Residual offset after trim, 50 samples a corner | at most 1 mV | 0.48 mV | tt | extracted | `make mismatch`, 40c0f56 |
| Residual offset of a trim made at 27 C, at -40 and 125 C | 1 mV in the plan | 0.81 mV | -40 C, tt devices, 10 samples | extracted | `make trim-drift`, 40c0f56 |
| Decision time at 1 mV overdrive | at most 15 ns | 2.11 ns | ss_cold | extracted | CI |
| Input-referred comparator noise | at most 0.4 mV rms | 0.27 mV rms | ff_hot | extracted, `.noise` estimate | CI |
| Settling error at the sampling instant, mid-scale (the top switch's charge injection, which depends on the previous code, is not included) | at most 0.5 LSB | 3e-7 LSB | ss_cold | schematic | CI |
| DC code error after trim, typical | at most 1 LSB | 0 LSB | tt | extracted | CI |
| DC code error after trim, every corner | at most 1.5 LSB | 1 LSB | ff_hot | extracted | CI |
| Transition error over the DC sweep, from the top plates' residues | at most 1 LSB (typical), 1.5 LSB | 0.30 LSB (tt), 0.52 LSB (ff_hot) | tt, every corner | extracted | CI |
| DC code error after trim, mismatch samples | at most 1.5 LSB | 0 LSB | ss_cold (2 samples; 4 more in `make mismatch`) | extracted | CI |
| Power at 500 kS/s, supply and reference | at most 200 uW | 51.2 uW | tt | extracted, gate-level logic | CI |
| Model against transistor codes | at most 1 LSB | 1 LSB | every corner | model and extracted | CI |
| Bias start-up | at most 10 us | 2.14 us | ss_cold | schematic bias, extracted load | CI |
| Bias start-up after a 1 ms supply ramp | at most 10 us | 0 us, settled during the ramp | ss_cold and ff_hot | schematic bias, extracted load | CI |
| Trim DAC settled after the reference arrives, 20 us after the supply | at most 10 us | 2.55 us | ss_cold and ff_hot | schematic bias, extracted | CI |
| First decision after a whole conversion, against the trim bench's threshold | 0.05 mV in the review | 0.005 mV (code held), 0.015 mV (code turned a conversion earlier) | ss_cold and ff_hot, 3 samples | extracted | `make trim-clocking`, 40c0f56 |
| DNL, worst of 64 capacitor draws | at most 0.7 LSB | 0.31 LSB | tt | model | CI |
| SNDR, -0.5 dBFS near Nyquist | at least 57 dB (stretch 59 dB) | 60.41 dB | ff_hot | model | CI |
| Logic testbench and reset test | 0 failures, at least 200 conversions | 0 failures, 1054 conversions | | RTL and model | CI |
| Routed SAR logic | no violation, no negative slack | 0 violations, 0.30 ns (slow), 0.13 ns (fast) | 5 % derate | stock OpenROAD flow | CI |
| Top-plate droop in the first decision | at most 0.25 LSB | 0.12 LSB | ff_hot, 1.08 V | schematic | CI |
| Largest device voltage on the boosted node and the top-switch gate (the two devices that drive the gate of the charge switch, xpass_up and xpass_dn in the sampler, are not measured) | at most 1.45 V | 1.41 V | ff_hot | schematic | CI |
| Preamp gain | 3.5 to 4.5 | 3.93 to 4.10 | every corner | extracted | CI |
| Preamp bandwidth | at least 20 MHz | 21.2 MHz | ss_cold | extracted | CI |
| Preamp tail headroom | at least 0.1 V | 0.108 V | ff_hot | extracted | CI |
| Trim step | 0.65 to 0.9 mV | 0.70 to 0.80 mV (0.87 mV at ff, 1.08 V) | every corner | extracted | CI |
| Trim range from level 0 | at least 9.75 mV | 10.55 mV | ss_cold | extracted | CI |
| Trim step error | at most 0.25 step | 0.10 step | tt | extracted | CI |
| Search half step | 0.4 to 0.6 of a step | 0.43 to 0.56 | ff_hot, ss_cold | extracted | CI |
| Preamp error one bit after a full-scale decision | at most 0.25 LSB | 0.135 LSB | ss_cold | extracted | CI |

On 5 mismatch samples a corner of the extracted core the trim curve meets every trim row at every level, the search half step included (0.421 to 0.595 of the local step; `make trim-curve-samples`, commit 40c0f56).

The converter's error budget at each corner is in `doc/error_budget.md`.

## Plots

`scripts/plot_datasheet.py` draws these plots (`make plots`) from the runs' own output, with the circuits, layout, benches and model of commit 40c0f56 (the plot of the layout from its GDS by `scripts/plot_layout.py`); the files of the transfer curve, the spectrum and the layout came out byte for byte as from commit d01d54b.

![Transfer curve and DNL](plots/linearity.png)

The transfer curve near mid-scale and the DNL of the draw with the largest DNL (sample 4 of 64 at tt, 0.31 LSB at code 512) come from the model with the capacitor weights of that draw, measured on its arrays, and every transition bisected to 1/32 LSB (`dnl` bench, 64 draws at tt). The limit of 0.7 LSB is drawn in red.

![Spectrum](plots/spectrum.png)

The spectrum of the model's 2048 conversions of a -0.5 dBFS sine at 249.76 kHz at tt, with every parameter from block runs at tt (`sndr` bench), shows no spur above -81 dBc (SFDR 81.8 dB), and the SNDR is 60.8 dB.

![Offset before and after trim](plots/offset_trim.png)

The comparator offset of the extracted core before trim and the residual after the host's trim search, over 50 mismatch samples at each of tt, ss_cold and ff_hot (`make mismatch`, commit 40c0f56). The 1 mV limit is drawn in red. Before trim the offset had an rms value of 1.6 to 1.9 mV a corner, and after trim the residual was at most 0.48 mV.
