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

The table below is the CI run of commit 9f1a5e5, 2026-12-26: ``.ci/run`` in a fresh clone with
an empty HOME, on the 8 cores of this machine, ``/usr/bin/time`` around it. It ended SIGNOFF
PASS for the three configurations and exited 0 in 1,949 s of wall time. ``/usr/bin/time`` read
14,009 s of user and 186 s of system time: 236.6 core-minutes, over the budget of 150.

The benches of that run are those of commit 8c53281, whose CI run read 131.6 core-minutes
(7,777 s user, 120 s system, 1,090 s of wall time) on the same machine earlier the same day;
the later commits changed only tests and documents. The machine is a virtual one whose speed
varies with its host's load: a fixed single-thread Python loop (30 million additions) took
between 3.2 and 4.4 s at idle just after the later run, and the later run as a whole took
1.8 times the CPU time of the earlier one. The budget is not met on such a host, and
the row on real rails adds benches: ``signoff/pending`` holds the row ``ci_cpu`` until a run
stays within 150 core-minutes.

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
     - azloop
     -
     -
     - 1
     -
     -
     -
     -
     - 1
   * - inuslope
     - comparator
     - 8
     - 265
     - 7
     - 259
     - 7
     -
     -
     - 546
   * - inuslope
     - convert
     - 545
     -
     - 301
     -
     - 306
     -
     -
     - 1152
   * - inuslope
     - flow
     - 129
     -
     -
     -
     -
     -
     -
     - 129
   * - inuslope
     - margins
     -
     -
     - 3
     -
     -
     -
     -
     - 3
   * - inuslope
     - model
     - 182
     -
     - 180
     -
     - 177
     -
     -
     - 539
   * - inuslope
     - noise
     - 2
     -
     - 4
     -
     - 4
     -
     -
     - 10
   * - inuslope
     - opamp
     - 4
     -
     - 15
     -
     - 14
     -
     -
     - 33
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
     - 489
     - 489
   * - inuslope
     - planted fault no_nulling_resistor
     -
     -
     -
     -
     -
     -
     - 49
     - 49
   * - inuslope
     - signoff's cells
     -
     -
     -
     -
     -
     -
     - 32
     - 32
   * - inuslope
     - spread
     -
     - 39
     -
     -
     -
     -
     -
     - 39
   * - inuslope
     - startup
     - 52
     -
     - 51
     -
     - 51
     -
     -
     - 154
   * - inuslope
     - trim
     - 149
     -
     - 141
     - 1188
     - 145
     - 1063
     -
     - 2686
   * - inuslope_array
     - array
     - 1053
     - 820
     - 1038
     - 840
     - 1015
     -
     -
     - 4766
   * - inuslope_array
     - bias_loops
     - 8
     -
     - 7
     -
     - 6
     -
     -
     - 21
   * - inuslope_array
     - crosstalk
     - 482
     -
     - 464
     -
     - 416
     -
     -
     - 1362
   * - inuslope_array
     - first_row
     - 303
     -
     -
     -
     -
     -
     -
     - 303
   * - inuslope_array
     - line
     - 171
     -
     - 192
     -
     - 158
     -
     -
     - 521
   * - inuslope_array
     - line_ring
     - 68
     -
     - 69
     -
     - 72
     -
     -
     - 210
   * - inuslope_array
     - planted fault columns_on_core_nb
     -
     -
     -
     -
     -
     -
     - 109
     - 109
   * - inuslope_array
     - planted fault driver_nulling_resistor_high
     -
     -
     -
     -
     -
     -
     - 141
     - 141
   * - inuslope_array
     - planted fault row_count_up_in_reset
     -
     -
     -
     -
     -
     -
     - 33
     - 33
   * - inuslope_array
     - row_kick
     - 34
     -
     - 37
     -
     - 32
     -
     -
     - 103
   * - inuslope_array
     - row_logic
     - 34
     -
     -
     -
     -
     -
     -
     - 34
   * - inuslope_array
     - row_startup
     - 26
     -
     - 37
     -
     - 31
     -
     -
     - 94
   * - inuslope_array
     - signoff's cells
     -
     -
     -
     -
     -
     -
     - 29
     - 29
   * - ramp_core
     - opamp
     - 4
     -
     - 14
     -
     - 14
     -
     -
     - 32
   * - ramp_core
     - planted fault quad_leg_wrong_drain
     -
     -
     -
     -
     -
     -
     - 36
     - 36
   * - ramp_core
     - signoff's cells
     -
     -
     -
     -
     -
     -
     - 30
     - 30
   * - ramp_core
     - signoff's drc
     -
     -
     -
     -
     -
     -
     - 54
     - 54
   * - build and unit tests
     - cc1plus
     -
     -
     -
     -
     -
     -
     - 40
     - 40
   * - build and unit tests
     - magicdnull
     -
     -
     -
     -
     -
     -
     - 76
     - 76
   * - build and unit tests
     - ngspice
     -
     -
     -
     -
     -
     -
     - 4
     - 4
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
     - 85
     - 85
   * - build and unit tests
     - yosys.bin
     -
     -
     -
     -
     -
     -
     - 2
     - 2

Sum of the table: 13950 s (232.5 core-minutes).
Measured by the shell around the run: 14196 s (236.6 core-minutes), 1.7% of it in processes too short to sample.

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
