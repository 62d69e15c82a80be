Run times
=========

Wall times of the whole ``signoff run signoff/inuslope.toml`` on commit e1e0084, with the ramp
core extracted, on the build machine's 8 cores with every bench and corner in one run. They are
read from the first and last file that each run wrote in its folder, so a bench that shared the
cores with others reads long. The mismatch rows run 20 trim samples at ss_cold and at ff_hot,
30 comparator samples at tt and at ss_cold, and 20 spread samples at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - convert (five conversions at tt, one of them to DONE; four elsewhere)
     - 121 s
     - 51 s
     - 50 s
   * - flow (no corners)
     - 108 s
     -
     -
   * - trim, nominal
     - 45 s
     - 48 s
     - 47 s
   * - trim, each of 20 mismatch samples (mean and longest)
     -
     - 43 s, 51 s
     - 44 s, 47 s
   * - startup
     - 17 s
     - 16 s
     - 16 s
   * - opamp
     - 2 s
     - 5 s
     - 5 s
   * - comparator, each of 30 samples
     - 4 s
     - 4 s
     - 3 s

The longest bench at one corner is the convert bench at tt, 121 s against a budget of 4
minutes; run alone it takes 124 s, so idd_ua still comes from one whole conversion. The
spec check took 410 s and the planted faults 40 s, and the whole run 449 s.
``signoff run signoff/ramp_core.toml`` on commit 0bb4389 took about 2 minutes with three cores,
its LVS fault 24 s of it. Before the DAC fingers were merged, Magic's extracted netlist took
322 s for one ramp at tt against 37 s now.

The CI run of .ci/run in a fresh clone of commit f838760, with the build, the layout and its
extraction, the unit tests and both sign-off runs, took 562 s against the aim of 30 minutes.
