Run times
=========

CI must land on a machine of two cores within its 120 minutes, so the whole CI run is budgeted
in CPU time: at most 150 core-minutes (9,000 s), user and system time counted by
``/usr/bin/time`` around ``.ci/run``. The run samples its own processes: ``.ci/run`` starts
``python3 doc/run_times.py sample`` beside ``make test``, which reads every process's CPU time
from /proc once a second, and ``python3 doc/run_times.py table`` sums them by the run folder
that signoff handed each process (its configuration, bench and corner), or for processes
outside every run folder (the build, the layout, the unit tests) by command. A process that
lives under a second may end unseen, so the table sums to a little less than the shell's count
of the run's children, which ``.ci/run`` prints beside it.

CPU by bench and corner
-----------------------

The table below is the CI run of commit 863c6e2, 2026-12-26: ``.ci/run`` in a fresh clone with
an empty HOME, on the 8 cores of this machine, ``/usr/bin/time`` around it. It ended SIGNOFF
PASS for ``signoff/inuslope.toml`` and ``signoff/ramp_core.toml`` and SIGNOFF OPEN for
``signoff/inuslope_array.toml`` (the two rows in ``signoff/pending``), and exited 0 in 1,194 s
of wall time. ``/usr/bin/time`` read 8,549 s of user and 133 s of system time: 144.7
core-minutes, within the budget of 150.

The machine is a virtual one whose speed varies with its host's load: a fixed single-thread
Python loop (30 million additions) took 2.1 to 2.3 s at idle after this run, 2.2 to 2.4 s after
the CI run of commit 3da0217 (169.7 core-minutes) and 3.2 to 4.4 s after that of commit 9f1a5e5
(236.6 core-minutes, the benches of commit 8c53281, which had read 131.6 earlier the same day).
Against the run of commit 3da0217 the benches took 0 to 24% less CPU time, except bias_loops,
whose new cases doubled it. The array bench also parses each row's readout once since commit
da9e392. The budget is met in this run with 3.5% to spare and missed in the two runs before it,
so ``signoff/pending`` keeps the row ``ci_cpu``. The array bench is the largest part (39%): its
nominal rows at each corner run the model's characterisation, the ramp at the chosen code, and
the dark and the bright row with sixteen transistor columns, and its eight mismatch samples two
rows each.

Each cell is the CPU seconds of one bench at one corner; a corner's "samples" column sums its
mismatch samples, and "no corner" holds a planted fault's runs and signoff's own cell, DRC
and LVS work.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - tt
     - tt samples
     - ss_cold
     - ss_cold samples
     - ff_hot
     - ff_hot samples
     - no corner
     - Sum
   * - inuslope
     - comparator
     - 6
     - 169
     - 5
     - 163
     - 5
     -
     -
     - 348
   * - inuslope
     - convert
     - 315
     -
     - 164
     -
     - 164
     -
     -
     - 642
   * - inuslope
     - flow
     - 85
     -
     -
     -
     -
     -
     -
     - 85
   * - inuslope
     - margins
     -
     -
     - 2
     -
     -
     -
     -
     - 2
   * - inuslope
     - model
     - 111
     -
     - 111
     -
     - 110
     -
     -
     - 332
   * - inuslope
     - noise
     - 1
     -
     - 2
     -
     - 2
     -
     -
     - 6
   * - inuslope
     - opamp
     - 2
     -
     - 6
     -
     - 6
     -
     -
     - 15
   * - inuslope
     - others, each under 1 s
     -
     -
     -
     -
     -
     -
     -
     - 0
   * - inuslope
     - planted fault coupling_caps_doubled
     -
     -
     -
     -
     -
     -
     - 305
     - 305
   * - inuslope
     - planted fault no_nulling_resistor
     -
     -
     -
     -
     -
     -
     - 34
     - 34
   * - inuslope
     - signoff's cells
     -
     -
     -
     -
     -
     -
     - 22
     - 22
   * - inuslope
     - spread
     -
     - 25
     -
     -
     -
     -
     -
     - 25
   * - inuslope
     - startup
     - 24
     -
     - 24
     -
     - 25
     -
     -
     - 73
   * - inuslope
     - trim
     - 74
     -
     - 75
     - 653
     - 75
     - 608
     -
     - 1485
   * - inuslope_array
     - array
     - 608
     - 757
     - 598
     - 718
     - 576
     -
     -
     - 3257
   * - inuslope_array
     - bias_loops
     - 10
     -
     - 10
     -
     - 9
     -
     -
     - 30
   * - inuslope_array
     - crosstalk
     - 201
     -
     - 197
     -
     - 178
     -
     -
     - 576
   * - inuslope_array
     - first_row
     - 246
     -
     -
     -
     -
     -
     -
     - 246
   * - inuslope_array
     - line
     - 89
     -
     - 107
     -
     - 87
     -
     -
     - 282
   * - inuslope_array
     - line_ring
     - 35
     -
     - 35
     -
     - 37
     -
     -
     - 107
   * - inuslope_array
     - planted fault columns_on_core_nb
     -
     -
     -
     -
     -
     -
     - 53
     - 53
   * - inuslope_array
     - planted fault driver_nulling_resistor_high
     -
     -
     -
     -
     -
     -
     - 95
     - 95
   * - inuslope_array
     - planted fault rail_strap_narrow
     -
     -
     -
     -
     -
     -
     - 57
     - 57
   * - inuslope_array
     - planted fault row_count_up_in_reset
     -
     -
     -
     -
     -
     -
     - 21
     - 21
   * - inuslope_array
     - row_kick
     - 16
     -
     - 16
     -
     - 14
     -
     -
     - 46
   * - inuslope_array
     - row_logic
     - 24
     -
     -
     -
     -
     -
     -
     - 24
   * - inuslope_array
     - row_startup
     - 14
     -
     - 18
     -
     - 12
     -
     -
     - 44
   * - inuslope_array
     - signoff's cells
     -
     -
     -
     -
     -
     -
     - 22
     - 22
   * - ramp_core
     - opamp
     - 3
     -
     - 7
     -
     - 8
     -
     -
     - 17
   * - ramp_core
     - planted fault quad_leg_wrong_drain
     -
     -
     -
     -
     -
     -
     - 23
     - 23
   * - ramp_core
     - signoff's cells
     -
     -
     -
     -
     -
     -
     - 22
     - 22
   * - ramp_core
     - signoff's drc
     -
     -
     -
     -
     -
     -
     - 38
     - 38
   * - build and unit tests
     - cc1plus
     -
     -
     -
     -
     -
     -
     - 21
     - 21
   * - build and unit tests
     - magicdnull
     -
     -
     -
     -
     -
     -
     - 51
     - 51
   * - build and unit tests
     - ngspice
     -
     -
     -
     -
     -
     -
     - 2
     - 2
   * - build and unit tests
     - others, each under 1 s
     -
     -
     -
     -
     -
     -
     - 1
     - 1
   * - build and unit tests
     - python3
     -
     -
     -
     -
     -
     -
     - 51
     - 51

Sum of the table: 8460 s (141.0 core-minutes).
Measured by the shell around the run: 8682 s (144.7 core-minutes), 2.6% of it in processes too short to sample.

Solver steps
------------

The longest time step of each transient was set from a known-answer comparison of the figures
that its rows judge, each at the step taken and at a shorter one, on this machine (schematic
columns and driver, extracted ramp core):

.. list-table::
   :header-rows: 1

   * - Bench and runs
     - Step
     - Figures at the step taken, against the shorter step
   * - trim, mismatch samples (the core's ramp, 20 samples at ss_cold and at ff_hot)
     - 2 ns
     - every sample's slope error equal to 0.0001% against 0.5 ns: -0.2411 to 0.1682% at
       ss_cold, -0.2542 to 0.2828% at ff_hot; -0.1634% at tt both ways
   * - trim and characterisation, nominal
     - 0.5 ns
     - kept: at 2 ns the ramp's INL moved from 0.107 to 0.127 LSB
   * - array, mismatch samples (rows read from crossing times)
     - 2 ns
     - FPN dark 0.0038 and 0.0041 LSB both ways; bright 0.2106 and 0.2135 LSB against 0.2105
       and 0.2133 LSB at 0.5 ns
   * - array, nominal rows
     - 0.5 ns
     - kept: a dark column's result 20.4947 LSB against 20.5062 at 1 ns and 20.529 at 2 ns;
       bright 901.2284 against 901.2748 at 1 ns
   * - first_row (difference of two rows)
     - 2 ns
     - 0.060 LSB against 0.059 LSB at 0.5 ns
   * - crosstalk
     - 0.5 ns
     - kept: at 2 ns the figure fell from 0.045 to 0.015 LSB, since the longer step misses the
       columns' kicks
   * - row_startup (settling to 1 mV over 40 us)
     - 20 ns
     - 6.64 us at tt
   * - line_ring (one column, a local quadratic over 40 ns)
     - 0.2 ns
     - 0.0028 LSB against 0.0027 LSB at 0.1 ns; the planted fault with the nulling resistor
       high rings 0.56 LSB at ss_cold at 0.2 ns

The baseline before these steps and the sampler, on main's commit b09f154 on this machine:
10,398 s user and 143 s system, 175.7 core-minutes, 1,447 s of wall time on 8 cores; its
largest parts were the array bench (about 4,455 s), the trim bench (2,614 s), crosstalk
(796 s), convert (544 s) and the single column's start-up (283 s), by the same sampler.
