Design review
=============

Findings R1 to R6 come from the design review of the plan, which worked
concrete cases through the specification and the plan before design
began. A second reading of the plan added cases S1 to S4. Each row gives the failing case, its
severity, the fix and the run that covers it. Where the covering run
belongs to later work, the row says so.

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
     - Later work: the make target that trims at 27 C and measures at -40
       and 125 C is not built yet (listed in ``signoff/pending``).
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
     - ``sampler`` bench; the model is later work, and the rule stands in
       ``signoff/pending``.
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
       voltage) of the project's configuration. Whole-converter points
       near both ends of the range at ff_hot and 1.08 V are later work,
       listed under ``crossings`` in ``signoff/pending``.
   * - S4
     - A search that sets a bit and tests it at m + 0.5 steps ends one
       level low, with up to 1.5 steps left.
     - high
     - ``trim_search`` steers its half-unit sink against the trim's sign,
       so trial level m is tested at m - 0.5 steps and the ordinary
       set-test-keep search ends on the nearest level.
     - ``tests/test_trim.py`` (table of offsets with known nearest
       levels); ``trim`` bench
