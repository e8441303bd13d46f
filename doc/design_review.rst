Design review
=============

Findings R1 to R6 come from the design review of the plan, which worked
concrete cases through the specification and the plan before design
began. A second reading of the plan added cases S1 to S4. Findings F1 to
F5 and H1 come from the review of the first cut, which read its
circuits, benches, measurement code and notes. Findings D1 to D6 come
from the review of the drawn core, which also ran CI on a clean clone
and trim runs on seeds and corners that CI does not use, and D7 to D11
from the review of the plan's self-trim mode. Cases X1 to X3 came
from later runs of the design. Each row gives the
failing case, its severity, the fix and the run that covers it. Where
the covering run belongs to later work, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A search on the decision's sign alone leaves up to one whole trim
       step, 1.45 mV at ff_hot with a 1.2 mV step and -0.25 step of DAC
       error.
     - high
     - A half-unit sink, switched by ``trim_search``, shifts each test by
       half a step, so the search ends on the nearest level.
     - ``trim`` bench (row ``offset_trimmed``, every corner, 10 samples);
       ``tests/test_trim.py``
   * - R2
     - A unit current taken as a fixed fraction of the constant-gm bias
       spreads the trim step about twice over the corners.
     - high
     - The unit current comes from a replica of the input pair driven by
       about 25 mV from an rppd divider across vref.
     - ``trim`` bench, which prints ``trim_step_mv`` and ``trim_range_mv``
       at each corner
   * - R3
     - A step that follows temperature moves a power-up trim by more than
       1 mV between -40 and 125 C.
     - medium
     - The replica-based unit current of R2.
     - ``make trim-drift``, outside CI: on 10 mismatch samples trimmed at
       tt and 27 C, the residual with the same code was at most 0.46 mV at
       -40 C and 0.75 mV at 125 C (schematic); on the extracted core of
       commit bdb5963, with the benches of commit 40c0f56, at most
       0.81 mV at -40 C.
   * - R4
     - A transmission-gate sampler sized only to settle has a 74 to 180 ns
       time constant near mid-scale at ss_cold, and SNDR falls to about
       30 dB.
     - high
     - 1.5 um units, wide devices at L = 0.3 um, and a budget of 8 ns at
       mid-scale with at most 1 ns spread at ss_cold.
     - ``sampler`` bench (``tau_mid_ns``, ``tau_spread_ns`` at nine input
       levels); the ``sndr`` row of the model is later work.
   * - R5
     - The whole converter with transistor-level logic would take about
       30 minutes a corner.
     - high
     - The ``converter`` bench runs the RTL in Icarus through d_cosim, and
       the ``power`` bench alone runs the gate netlist.
     - Run times recorded in ``README.md``
   * - R6
     - Single noisy decisions misguide the trim search about 5 % of the
       time.
     - medium
     - Each test of the search is the majority of 9 conversions.
     - ``trim`` bench (seeded noise sized from ``.noise``);
       ``tests/test_trim.py``
   * - S1
     - One sampler time constant filters a sine linearly, so a model with
       it alone misses the tracking distortion that the spread over the
       input range causes, and its SNDR row could pass below 57 dB.
     - high
     - The ``sampler`` bench measures the time constant at nine input
       levels at every corner it runs. The model must take that table.
     - ``sampler`` bench; the model takes the table from the sampler's
       levels at its corner (``tau_table`` in ``altasar/model.py``), and
       the ``sndr`` row runs the sine through it.
   * - S2
     - A trim replica of 1/32 of the pair's size has 5.7 times the pair's
       offset sigma and spreads the step by about 34 %, which can collapse
       the range on a rare sample.
     - high
     - The replica is the pair's own size (four 2/4 um units a side on the
       same sixteen-unit tail as the preamp), and its difference current
       is divided by 40 in mirrors of long devices.
     - ``trim`` bench, which prints ``trim_step_mv`` and ``trim_range_mv``
       for each of its 10 mismatch samples at every corner. Larger sample
       counts have not been run.
   * - S3
     - The top plate reaches 1.1 V on a 1.08 V supply, where the top
       switch's PMOS is barely off, and leaks away at ff and 125 C.
     - high
     - The top switch is a bootstrapped NMOS alone, whose gate falls to
       vss once sampling ends, so no PMOS sits above the supply.
     - Rows ``top_plate_hold`` (at ff_hot with the supply at 1.08 and
       1.32 V) and ``top_switch_stress`` (the bootstrap's largest terminal
       voltage) of the project's configuration; ``make crossings`` ran the
       whole converter at ff, 125 C and 1.08 V, with points near both ends
       of the range (1 LSB worst, README).
   * - S4
     - A search that sets a bit and tests it at m + 0.5 steps ends one
       level low, with up to 1.5 steps left.
     - high
     - ``trim_search`` steers its half-unit sink against the trim's sign,
       so trial level m is tested at m - 0.5 steps and the ordinary
       set-test-keep search ends on the nearest level.
     - ``tests/test_trim.py`` (table of offsets with known nearest
       levels); ``trim`` bench
   * - F1
     - The trim DAC's code-to-threshold curve was never measured. At
       ss_cold the residual reached 0.73 mV, and the half-unit search step
       measured near 0.3 of a step.
     - high
     - Every unit of the trim DAC now always flows into one side or the
       other, two equal groups a bit, so the output common mode does not
       follow the code. Each group steers through a pair of cascodes with
       one drain on each side, so the latch's kick meets the same
       capacitance at every code. The steering gates have a rail of their
       own, so a new code settles quickly, and the DAC feeds the middle
       taps of the preamp loads, which swing half as far as the outputs.
     - ``trim_curve`` bench at every corner on the extracted core: rows
       ``trim_step``, ``trim_range``, ``trim_monotonic``,
       ``trim_step_error``, ``trim_half_step_low`` and
       ``trim_half_step_high`` from thresholds bisected at the levels on
       both sides of every carry and at the first search step of every
       bit, each decision a run of its own; ``trim_step_low_supply`` at
       ff, 1.08 V and 125 C; ``tests/test_trim.py``
   * - F2
     - The trim bench clocked the latch nine times back to back and rotated
       codes clock by clock, so a threshold followed another code's clock,
       unlike the first decision of a conversion.
     - medium
     - The comparator benches take each decision in a run of its own,
       from the operating point at its code and input with the latch's
       input tail where the idle phase of a conversion leaves it, from an
       idle run that starts as an evaluation ends, as for a conversion's
       first decision. From the settled operating point, the
       thresholds at ss_cold had been up to 0.083 mV off
       (``doc/notes/trim-bench-first-decision.md``). The host discards the
       conversion that starts with a new trim code. A trim made at 27 C is
       held at -40 and 125 C by the ``trim_drift`` bench.
     - ``make trim-clocking`` (outside CI, recorded in the README): first
       decisions after a whole conversion against the bench's thresholds,
       3 samples at ss_cold and ff_hot; ``trim`` and ``trim_curve``
       benches; ``make trim-drift``: on the extracted core of commit
       8e03a0f a trim made at 27 C left up to 1.28 mV at -40 C; with the
       balanced latch wiring of commit bdb5963 and the benches of commit
       40c0f56 at most 0.81 mV on 10 samples at tt
   * - F3
     - The whole converter never trimmed an offset, because every
       whole-converter row ran on nominal models.
     - high
     - An own row runs the whole converter on mismatch samples at
       ss_cold: the host's search, then conversions a quarter LSB either
       side of mid-scale.
     - Row ``dc_sweep_trimmed`` (two samples at ss_cold)
   * - F4
     - A DC sweep at code centres passes any error below half an LSB and
       never touched the major carries.
     - medium
     - The 16 points include points a quarter LSB from the transitions at
       255/256, 511/512 and 767/768, on both sides.
     - Rows ``dc_sweep_typical`` and ``dc_sweep``; ``tests/test_codes.py``
   * - F5
     - Recovery of the preamp after a full-scale first decision was only
       estimated by hand.
     - medium
     - The ``recovery`` bench drives the core from plates of the array's
       size, about the core's own threshold. It found 0.39 LSB of error at
       ff_hot on the schematic, which an output clamp mended, and 0.31 LSB
       on the extracted core, which the trim DAC's move to the load taps
       mended.
     - Rows ``preamp_recovery`` and ``preamp_recovery_decisions`` at
       ss_cold and ff_hot
   * - H1
     - One trim run in ten stopped on 'timestep too small' at a latch
       clock edge.
     - high
     - The stops are numerical (any small change to a stopped deck let it
       finish). The latch clock comes from a kit buffer, and a stopped
       comparator deck is rerun at tighter tolerances, which the bench
       counts and prints. The start-up asked for beside it, a 1 ms supply
       ramp with the reference 20 us later, is a deck of its own at
       ss_cold and ff_hot.
     - ``make mismatch``: the trim bench on 50 mismatch samples a
       corner, outside CI; rows ``bias_startup_slow_ramp`` and
       ``trim_startup`` (the trim DAC's shift at level -15, which follows
       its unit current)
   * - X1
     - The first look at the crossings of the ranges ran only the short
       block benches, on the first cut.
     - medium
     - ``make crossings`` runs each block's shortest bench, and the whole
       converter at ff, 1.08 V and 125 C, at five crossings. The trim step
       exceeded 0.9 mV at ff, 1.08 V and 125 C, and that case became a row.
       With the layout of commit 8e03a0f the decision after a full-scale
       decision and the search half step missed at some crossings; with
       the balanced latch wiring of commit bdb5963 every row is met there.
     - ``make crossings`` (outside CI); row ``trim_step_low_supply``
   * - X2
     - Reset held the top switch closed, so its bootstrap capacitor was
       never charged before the first sample, and the first conversion
       after reset sampled 4.8 mV off at ss_cold. The converter bench
       trims on first conversions after reset, so it trimmed that error
       in and the next conversion was 3 LSB off.
     - high
     - The top switch stays open while reset is asserted and closes as
       reset releases, boosted. This changes the reset state of the plan:
       the bottom switches track and the top switch is open.
     - Row ``dc_sweep_trimmed`` (two conversions in one deck on each
       sample); the SAR logic testbench checks the reset state
   * - X3
     - The datasheet promised a trim held over temperature; the sampling
       row omitted the top switch's charge injection, the stress row
       xpass_up and xpass_dn.
     - low
     - Sentence and row names say what the runs measure.
     - Documents only; D1 open
   * - D1
     - Trimmed at ss, 1.08 V and -40 C, one sample of six read 1.44 mV at
       125 C with the same code; the trim step rises 9 % from -40 to
       125 C, and the datasheet gave no rule for trimming again.
     - high
     - Not built yet: drift runs trimmed at both ends at ss, tt and ff, a
       re-trim step derived from them, held as a row, and the self-trim
       mode, so that a trim needs no external short.
     - Open, listed in ``signoff/pending``
   * - D2
     - The converter bench ran past its 30-minute time-out at every
       corner in a clean-clone CI run, and the whole run took 166 CPU
       minutes.
     - high
     - The converter's decks run at reltol 1e-3, shown against 1e-4 on
       every deck, the sweep runs in decks side by side with the model's
       block runs beside them, the decision deck has a maximum step, and
       the power deck runs at reltol 1e-3
       (``doc/notes/converter-time-out.md``).
     - ``make converter-tolerance``: the same codes and trim decisions,
       and at most 0.0104 LSB between the comparator inputs at any
       decision, every corner and two mismatch samples; run times of the
       CI runs in ``README.md``. The CI run of commit 5d85054 took 140
       CPU minutes with every bench within half its time-out, and that of
       commit 39e4a37, on a slower day, 171.5 CPU minutes, which stays
       open in ``signoff/pending``.
   * - D3
     - ``dc_sweep_typical`` (1 LSB) and ``dc_sweep`` (1.5 LSB) read the
       same integer code error, which at a code centre stands for any
       error from 0.5 to 1.5 LSB.
     - medium
     - The converter bench reads both top plates before every decision
       and prints each point's array error and the largest distance from
       the ideal of a transition that its decisions tested within 2 LSB,
       over every comparator threshold that all the sweep's decisions
       allow.
     - Own rows ``dc_sweep_analog_typical`` (1 LSB at tt) and
       ``dc_sweep_analog`` (1.5 LSB, every corner); ``tests/test_codes.py``
   * - D4
     - The recovery deck never checks that its two holding copies decide
       opposite ways, so its decision row could read 0 and test nothing.
     - medium
     - The decision figure adds two for each holding copy that is not on
       its side of the threshold, so it fails unless they decide opposite
       ways.
     - Row ``preamp_recovery_decisions`` at ss_cold and ff_hot
   * - D5
     - ``top_hold`` reads the larger single-plate drift with no load from
       the comparator's input devices, while the comparator reads the
       difference of both plates.
     - low
     - Not built yet.
     - Open
   * - D6
     - The datasheet called the input pair and trim replica one cross-quad
       array; the linearity plot has no INL; ``make crossings`` never runs
       the trim bench.
     - low
     - Not built yet.
     - Open
   * - D7
     - The self-trim plan read a trim_start after reset as ignored, and
       both restarted and ignored a trim_start during a trim.
     - high
     - In the plan: a busy state from an accepted trim_start to
       trim_done, trim_start accepted whenever no trim runs, trim_start and
       trim_load ignored while busy, reset ends a trim. Not built yet.
     - Open, with the self-trim mode
   * - D8
     - A re-trim step derived from the drift runs' largest samples misses
       the step's own drift at high trim levels, and leaves about 1.13 mV.
     - medium
     - In the plan: the re-trim step counts 15 times the step's drift per
       level. Not built yet.
     - Open, with D1
   * - D9
     - A code loaded within a conversion split its decisions between two
       thresholds and returned a code four off, flagged valid.
     - medium
     - In the plan: the trim register takes a loaded code at the start of
       the next conversion, which is not flagged valid. Not built yet.
     - Open, with the self-trim mode
   * - D10
     - The self-trim's first counted vote came too soon after a code
       change, its length shifted the conversion frame, the top switch had
       no sampling phase of its own, and its zero leaves out the arrays'
       mid-code mismatch step.
     - medium
     - In the plan: three short conversions discarded after each change,
       the trim padded to 23 frames, a top-switch phase of its own. Not
       built yet.
     - Open, with the self-trim mode
   * - D11
     - At every falling latch clock the preamp outputs jump to 1.53 V at
       ss_cold and 1.61 V at ff_hot for a few nanoseconds, and no stress
       row covers the preamp pair or the latch inputs.
     - low
     - Not built yet.
     - Open
