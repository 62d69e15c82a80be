Run times
=========

Wall times of the whole ``signoff run signoff/inuslope.toml`` on commit ea93da1, with the ramp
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
   * - convert (the model's characterisation, then five conversions at tt, one of them to
       DONE, and four elsewhere, beside the check of the ramp at the chosen code)
     - 193 s
     - 113 s
     - 113 s
   * - model (characterisation, then about 14,500 model conversions)
     - 121 s
     - 126 s
     - 121 s
   * - flow (no corners)
     - 159 s
     -
     -
   * - trim, nominal
     - 65 s
     - 69 s
     - 65 s
   * - trim, each of 20 mismatch samples (mean and longest)
     -
     - 54 s, 66 s
     - 54 s, 66 s
   * - startup
     - 17 s
     - 17 s
     - 16 s
   * - comparator, each of 30 samples (mean)
     - 5 s
     - 5 s
     -
   * - noise
     - 4 s
     - 5 s
     - 4 s

The longest bench at one corner is the convert bench at tt, 193 s against a budget of 4
minutes, so idd_ua still comes from one whole conversion. The spec check took 551 s and the
planted faults 115 s. ``signoff run signoff/ramp_core.toml`` on commit 0bb4389 took about 2
minutes with three cores, its LVS fault 24 s of it. Before the DAC fingers were merged,
Magic's extracted netlist took 322 s for one ramp at tt against 37 s now.

The CI run of .ci/run in a fresh clone of commit ae8d715, with the build, the layout and its
extraction, the unit tests and both sign-off runs, took 658 s against the aim of 30 minutes
(881 s on commit a4e0950).

Row of columns
--------------

Wall times of the benches of ``signoff run signoff/inuslope_array.toml`` in the CI run of
commit 8fb5ccf, 2026-12-26, which ran it beside the other two configurations on 8 cores, so
every figure reads long. At the nominal draw the array bench runs the model's characterisation
from the line's ramp, then in parallel the ramp at the chosen code, a dark and a bright
double-sampled row, and one bright column in a dark row. A mismatch sample, in which only the
spread of crossing times is judged, takes its code from the DAC current and C_int and ends its
two rows past their last crossing (from commit 65a8a91). In the CI run of commit e750ec0, before
that change, a sample took up to 930 s; its figures were the same as in this run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - array, nominal
     - 797 s
     - 776 s
     - 737 s
   * - array, each of 4 mismatch samples (longest)
     - 543 s
     - 529 s
     -
   * - crosstalk (four rows to the last column's crossing)
     - 208 s
     - 197 s
     - 185 s
   * - line (loop gain, ten cases)
     - 173 s
     - 217 s
     - 173 s
   * - row_startup
     - 179 s
     - 214 s
     - 222 s
   * - row_kick
     - 42 s
     - 48 s
     - 37 s
   * - bias_loops
     - 6 s
     - 6 s
     - 6 s
   * - row_logic (no process corner bears on it, at 8 and 256 columns; longest of its three runs)
     - 46 s
     -
     -

Alone on the 8 cores, ``signoff sim signoff/inuslope_array.toml array --corner tt --samples 0``
took 250 s and 259 s (commits before e750ec0 with the same benches), against the budget of 8
minutes for the array bench at one corner. A double-sampled row of the reduced row takes about
100 s of one core with the control's clock from a digital oscillator, and took about 5 minutes
with an analog clock source. The whole CI run, with the three configurations side by side, took
1,689 s against the aim of 30 minutes (1,749 s at commit e750ec0).
