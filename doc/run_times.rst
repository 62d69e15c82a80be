Run times
=========

Wall times of the whole ``signoff run signoff/inuslope.toml`` on commit 87b29d1, on the build
machine's 8 cores, with every bench and corner in one run. They are read from the start and end
of each bench's run folder, so a bench that shared the cores with others reads long.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - convert (five conversions at tt, one of them to DONE; four elsewhere)
     - 211 s
     - 93 s
     - 102 s
   * - flow (no corners)
     - 167 s
     -
     -
   * - trim
     - 43 s
     - 73 s
     - 85 s
   * - startup
     - 24 s
     - 26 s
     - 25 s
   * - comparator, each of 30 samples
     - 9 s
     - 9 s
     - 9 s

The longest bench at one corner is the convert bench at tt, 211 s against a budget of 4
minutes. The whole run took 306 s, and its planted faults 13 s of it. The CI run of .ci/run in
a fresh clone of commit 7028a43, with the build, the unit tests and the whole sign-off, took
305 s against the aim of 30 minutes.
