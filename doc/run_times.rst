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

The table below is the CI run of commit 3da0217, 2026-12-26, the row on its rails: ``.ci/run``
in a fresh clone with an empty HOME, on the 8 cores of this machine, ``/usr/bin/time`` around
it. It ended SIGNOFF PASS for ``signoff/inuslope.toml`` and ``signoff/ramp_core.toml`` and
SIGNOFF OPEN for ``signoff/inuslope_array.toml`` (the two rows in ``signoff/pending``), and
exited 0 in 1,476 s of wall time. ``/usr/bin/time`` read 10,039 s of user and 145 s of system
time: 169.7 core-minutes, over the budget of 150. The make target row-full ran beside it on one
core, outside the count.

The machine is a virtual one whose speed varies with its host's load: a fixed single-thread
Python loop (30 million additions) took 3.2 to 4.4 s at idle after the CI run of commit
9f1a5e5 (236.6 core-minutes, the benches of commit 8c53281, which had read 131.6 earlier the
same day) and 2.2 to 2.4 s after this one. The budget is not met, and ``signoff/pending`` holds
the row ``ci_cpu``. The array bench is the largest part: its nominal rows at each corner run
the model's characterisation, the ramp at the chosen code, and the dark and the bright row with
sixteen transistor columns, and its eight mismatch samples two rows each.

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
     - 168
     - 6
     - 173
     - 5
     -
     -
     - 359
   * - inuslope
     - convert
     - 350
     -
     - 180
     -
     - 186
     -
     -
     - 715
   * - inuslope
     - flow
     - 93
     -
     -
     -
     -
     -
     -
     - 93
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
     - 119
     -
     - 121
     -
     - 122
     -
     -
     - 363
   * - inuslope
     - noise
     - 2
     -
     - 3
     -
     - 2
     -
     -
     - 7
   * - inuslope
     - opamp
     - 3
     -
     - 7
     -
     - 7
     -
     -
     - 17
   * - inuslope
     - others, each under 1 s
     - 1
     -
     -
     -
     -
     -
     -
     - 1
   * - inuslope
     - planted fault coupling_caps_doubled
     -
     -
     -
     -
     -
     -
     - 357
     - 357
   * - inuslope
     - planted fault no_nulling_resistor
     -
     -
     -
     -
     -
     -
     - 37
     - 37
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
     - 27
     -
     -
     -
     -
     -
     - 27
   * - inuslope
     - startup
     - 25
     -
     - 24
     -
     - 25
     -
     -
     - 74
   * - inuslope
     - trim
     - 84
     -
     - 84
     - 723
     - 82
     - 648
     -
     - 1621
   * - inuslope_array
     - array
     - 800
     - 893
     - 808
     - 845
     - 787
     -
     -
     - 4133
   * - inuslope_array
     - bias_loops
     - 5
     -
     - 6
     -
     - 4
     -
     -
     - 15
   * - inuslope_array
     - crosstalk
     - 239
     -
     - 232
     -
     - 210
     -
     -
     - 681
   * - inuslope_array
     - first_row
     - 322
     -
     -
     -
     -
     -
     -
     - 322
   * - inuslope_array
     - line
     - 110
     -
     - 130
     -
     - 104
     -
     -
     - 344
   * - inuslope_array
     - line_ring
     - 41
     -
     - 40
     -
     - 40
     -
     -
     - 121
   * - inuslope_array
     - planted fault columns_on_core_nb
     -
     -
     -
     -
     -
     -
     - 67
     - 67
   * - inuslope_array
     - planted fault driver_nulling_resistor_high
     -
     -
     -
     -
     -
     -
     - 103
     - 103
   * - inuslope_array
     - planted fault rail_strap_narrow
     -
     -
     -
     -
     -
     -
     - 65
     - 65
   * - inuslope_array
     - planted fault row_count_up_in_reset
     -
     -
     -
     -
     -
     -
     - 22
     - 22
   * - inuslope_array
     - row_kick
     - 19
     -
     - 18
     -
     - 17
     -
     -
     - 54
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
     - 15
     -
     - 19
     -
     - 14
     -
     -
     - 49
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
     - 8
     -
     - 9
     -
     -
     - 20
   * - ramp_core
     - planted fault quad_leg_wrong_drain
     -
     -
     -
     -
     -
     -
     - 27
     - 27
   * - ramp_core
     - signoff's cells
     -
     -
     -
     -
     -
     -
     - 24
     - 24
   * - ramp_core
     - signoff's drc
     -
     -
     -
     -
     -
     -
     - 40
     - 40
   * - build and unit tests
     - cc1plus
     -
     -
     -
     -
     -
     -
     - 26
     - 26
   * - build and unit tests
     - magicdnull
     -
     -
     -
     -
     -
     -
     - 54
     - 54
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
     - 60
     - 60

Sum of the table: 9969 s (166.2 core-minutes).
Measured by the shell around the run: 10185 s (169.7 core-minutes), 2.1% of it in processes too short to sample.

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
