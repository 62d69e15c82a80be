# Inuslope

Inuslope is a 10-bit single-slope column ADC hard macro for CMOS image sensors on SKY130, for
1.7 V to 1.9 V and -20 C to 85 C. A Miller integrator makes a falling ramp from 1.2 V to 0.4 V
in 1024 cycles of a 100 MHz clock (1 LSB = 0.78125 mV). A six-bit current DAC trims the ramp's
slope, and a tester procedure sets the trim code from conversions near 10% and 90% of full
scale. One auto-zeroed comparator compares the ramp with the column input, and SystemVerilog
control latches the count at which it trips. A real-number model of the converter runs the trim
procedure in CI, and its code is applied to the transistors.

The same ramp also serves a row of up to 256 columns. Each column's result is the difference of
a short reset conversion and the signal conversion after one auto-zero (double sampling). A
line driver takes over the integrator loop to drive the row's ramp line, and the columns take
their tail bias and their auto-zero reference from lines of their own. VDDA and VSSA run along
the row as met5 straps, fed at both ends: the row has supply pins at the head (VDDA, VSSA) and
at the far end (VDDA_END, VSSA_END).

```
 IREF 10 uA --> [bias] --isnk--> [trim_dac] --+------------------+
                  | nb, iref       TRIM[5:0]  | sum (1.2 V)      |
                  |                      +----+----+   C_int     |
                  |         VREF 1.2 V --| opamp   |--||---------+
                  |                      +----+----+  reset sw   |
                  |                           +------------------+--> RAMP
                  v                                              |
 VIN ---------> [comparator] <-----------------------------------+
                   | az                        CLK RST_N START SETTLE
                   v cmp                            |
              [inuslope_ctrl (SystemVerilog)] --> CODE[9:0], VALID, DONE,
                                                  UNDER, OVER, HOLD
```

The ramp core (`cells/ramp_core.sp`) holds the op-amp, the trim DAC, C_int and the reset
switch. The analog top is `cells/inuslope.sp`. The datasheet is `doc/datasheet.rst`.

```
 IREF, VREF, TRIM --> [bias] [ramp_core] --sum--> [ramp_driver] --100 Ohm--> ramp line, 5.12 mm
                        |       ^  C_int's bottom plate  |                    8 sections
                        |       +------------------------+                       |
                        +--> [column_bias] --nbc-------------------------+       |
                        +--> [column_ref]  --vrefc-----------------------+       |
                                                                         v       v
 VIN[0..255] -----------------------------------------------> [comparator] x 256 columns
                                                                  | cmp[0..255]
 CLK RST_N START SETTLE RD_COL[7:0] --> [inuslope_row (SystemVerilog)] --> DOUT[10:0], flags
```

The row's analog top is `cells/inuslope_array.sp`, typed out by `cells/gen_inuslope_array.py`,
and its control is `rtl/inuslope_row.sv`. The datasheet's section Row of columns describes it.

## Results

The ramp core (op-amp, trim DAC, C_int and reset switch) is drawn by `layout/ramp_core.tcl` and
simulated extracted: Magic's capacitance-only extraction with the DAC's parallel fingers merged
(`make layout`). The bias and the comparator are simulated from their schematics. Every figure
below comes from the CI run of `.ci/run` in a fresh clone of commit 8c53281, 2026-12-26, whose
`signoff run signoff/inuslope.toml` ended SIGNOFF PASS, except the ramp core's own rows, which
come from `signoff run signoff/ramp_core.toml --release` on commit 3262c79 (SIGNOFF PASS) and
were met again in that CI run. Model rows come from the real-number model characterised in that
run, and logic and flow rows from the RTL and the routed logic. signoff labels every row of a
configuration of kind models "on the schematic"; the cell netlist of each run shows the
project's extraction of the ramp core.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Ramp INL, trimmed, extracted core (LSB) | at most 0.5 | 0.107 | 0.043 | 0.205 |
| Slope error with the procedure's code, extracted core (%) | within 0.75 | -0.16 | -0.07 | 0.08 |
| Same, 20 mismatch samples, extracted core (%) | within 0.75 | | -0.24 to 0.17 | -0.25 to 0.28 |
| Slope error untrimmed, code 30, extracted core (%) | reported | 0.31 | -11.12 | 13.99 |
| Trim code chosen, extracted core (20 samples) | 3 to 60 (own row) | 29 | 57 (55 to 61) | 5 (4 to 8) |
| Op-amp phase margin, extracted core (deg) | at least 60 | 76.7 | 85.1 | 67.7 |
| Start-up to 1 mV, extracted core (us) | at most 20 | 5.69 | 6.68 | 4.59 |
| Comparator offset sigma, 30 samples (mV) | at most 0.5 | 0.082 | 0.089 | not run |
| Auto-zero loop phase margin (deg) | at least 60 | 86.4 | 87.0 | 85.3 |
| Conversion error, 0, 20.5 and 80.5 LSB, extracted core (codes) | 1 at tt, 2 elsewhere | 0.5 | 0.5 | 0.5 |
| Zero-input raw code, extracted core | 10 to 30 (own row) | 12 | 12 | 13 |
| Analog supply current, extracted core (uA) | at most 250 | 66.3 | not run | not run |
| Input noise, comparator and ramp, estimate from .noise (uV) | at most 250 (stretch) | 425 | 367 | 513 |
| Model against transistors, three conversions (codes) | at most 1 | 0 | 0 | 0 |
| Model INL, raw codes 1 to 1023 (LSB, model) | at most 1 | 0.288 | 0.186 | 0.365 |
| Model DNL (LSB, model) | at most 0.3 (stretch) | 0.012 | 0.010 | 0.013 |
| Model missing codes, zero-input code (model) | 0, 10 to 30 (own rows) | 0, 12 | 0, 12 | 0, 13 |
| Logic bench failures (44 cases), reset unknowns | 0 | 0, 0 | | |
| Routed logic: DRC, antenna, worst slack slow/fast (ns) | 0, 0, at least 0 | 0, 0, setup 4.09/5.96, hold 0.93/0.24 | | |
| Ramp core: DRC, LVS, area | clean, matched | clean, 209 devices and 16 ports, 103,968 um2 (398.3 x 261.0 um) | | |

The routed logic's slacks repeat from run to run. The figures above are those of a hold and
removal target of 0.2 ns; the README's figures before it (setup 3.78/5.95, hold 0.44/0.16 ns)
were those of the control before its UNDER change.

### Row of columns

Every figure below but the column bias's phase margins (named after the table) comes from the
CI run of commit 3da0217 (named below), whose `signoff run signoff/inuslope_array.toml` ended
SIGNOFF OPEN: every row met but the ramp's INL in the rows where the columns decide, which
stands in `signoff/pending`. The ramp core is extracted, and the line driver, the
column bias, the column reference and the columns are simulated from their schematics. The row
is the reduced row on its rails: the head, the line and the VDDA and VSSA straps fed at both
ends, sixteen transistor columns in three groups (the first tap, mid-row and the last tap), and
the other 240 columns as scaled copies of the column, one on each section's tap, each metered.
The line's ringing runs the head, the line and one transistor column.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Column fixed-pattern noise at 20.5 LSB, 16 columns, 4 samples (LSB) | reported; own limit 0.2 | 0.006 to 0.009 | 0.005 to 0.008 | not run |
| Column fixed-pattern noise at 900 LSB, 16 columns, 4 samples (LSB) | reported; own limit 0.4 | 0.19 to 0.31 | 0.18 to 0.29 | not run |
| Shading of the dark and the bright row (LSB) | at most 0.25 (own rows) | 0.002, 0.003 | 0.001, 0.002 | 0.003, 0.004 |
| Tail current, worst section against the first tap (%) | at most 3 (own row) | 1.35 | 1.57 | 1.18 |
| The same with 256 copies, auto-zero and a bright ramp (%) | at most 3 (own row) | 1.21 | 1.14 | 1.08 |
| Result of a 20.5 LSB input, every column (codes) | 1 at tt, 2 elsewhere (own rows) | 0.5 | 0.5 | 0.5 |
| Bright result against 900 LSB times its own tap's slope (codes) | 1 at tt, 2 elsewhere (own rows) | 0.61 | 1.41 | 0.77 |
| Gap between a code and its crossing-time result (codes) | at most 1 (own row) | 0.90 | 0.73 | 0.90 |
| Dark column in the bright row against the dark row (LSB) | at most 0.25 (own row) | 0.103 | 0.106 | 0.177 |
| Bright column in the dark row against the bright row (LSB) | at most 0.5, goal 0.25 (own rows) | 0.132 | 0.138 | 0.078 |
| Crosstalk, columns 1 to 3 LSB above a flat scene, against a quiet row (LSB) | at most 0.5 (own row) | 0.100 | 0.062 | 0.278 |
| Slope with the procedure's code, last column (%) | within 0.75 (own row) | -0.15 | -0.04 | 0.10 |
| Trim code from the last column's ramp | 3 to 60 (own row) | 29 | 57 | 5 |
| Ramp INL at the chosen code, first and last tap, from 200 ns (LSB) | at most 0.5 (own rows) | 0.11, 0.14 | 0.13, 0.17 | 0.09, 0.11 |
| Ramp INL in the rows where the columns decide, first and last tap (LSB) | at most 0.5 (own rows), not met | 2.00, 1.40 | 1.43, 0.94 | 3.19, 2.96 |
| Lag of the last tap behind the first (LSB) | at most 2 (own row) | 0.55 | 0.61 | 0.49 |
| Recovery after a full ramp (LSB) | at most 0.1 (own row) | 0.015 | 0.027 | 0.010 |
| Line driver phase margin, 10 cases (deg) | at least 60 (own row) | 69.0 | 73.3 | 64.6 |
| Line driver gain margin, 10 cases (dB) | at least 10 (own row) | 18.6 | 16.5 | 20.3 |
| Ringing of the line with one column, after each ramp start (LSB) | at most 0.1 (own row) | 0.003 | 0.004 | 0.002 |
| Saturation margin of the line driver, column bias and column reference (mV) | at least 50 at ss_cold (own rows) | | 79.4, 80.1, 79.9 | |
| Column bias phase margin, 256 columns (deg) | at least 60 (own row) | 116.5 | 119.5 | 104.1 |
| The same with 32, eight, one and no column (deg) | goal 60 (own rows) | 79.8, 50.1, 35.8, 33.5 | 76.7, 50.7, 39.5, 37.7 | 87.0, 59.7, 44.3, 41.6 |
| Column reference phase margin (deg) | at least 60 (own row) | 71.1 | 68.0 | 75.3 |
| Start-up from the control's reset state with the 256 columns' load (us) | at most 20 (own row) | 6.64 | 7.65 | 5.53 |
| First row after power-up against the next, every column (LSB) | at most 1 (own row) | 0.060 | | |
| Shading of that row with the far ground pin 3 mV high (LSB) | at most 0.25 (own row) | 0.002 | | |
| nb moved by a bright row (uV) | at most 20 (own row) | 12.1 | 11.0 | 12.6 |
| Line driver current (uA) | at most 400 (own row) | 302 | 307 | 299 |
| Current a column (uA) | at most 15 (own row) | 13.6 | | |
| Head without the driver and IREF, and the whole row (uA) | reported | 113, 3,907 | 113, 3,729 | 113, 4,090 |
| Row logic bench failures (42 cases at 8 and 256 columns), reset unknowns | 0 (own rows) | 0, 0 | | |

The head's 113 uA are the bias, the ramp core (its own op-amp idles in the row) and the column
bias and reference; the 10 uA of IREF come from the bench's source. The row draws half its
current through the far end's pins. The whole row of 256 transistor columns on the rails,
`make row-full` on commit 96ac680, ran its dark and bright rows to their end from the reduced
row's operating point: every group of the reduced row within 0.0028 LSB of the whole row's
columns at its place (row_full_groups, at most 0.25 LSB, met; datasheet, Row characteristics).

The column bias's phase margins come from `signoff sim signoff/inuslope_array.toml bias_loops`
at each corner on commit 6643140, read by double injection on the row's wiring with the columns
on its taps. With eight columns or fewer on its line the loop has less than 60 degrees
(datasheet, Row characteristics). The line's ringing and the gain margin are defined in the
datasheet's Row characteristics.
The start-up judges each line against its level at the operating point of the powered row:
the line's reset level sits 1.44 mV (tt), 2.93 mV (ss_cold) and 0.17 mV (ff_hot) below 1.2 V,
by the DAC current through the reset switch.

Eight planted faults are caught: the op-amp without its nulling resistor (opamp_pm on the
extracted core), both comparator coupling capacitors at twice their area (the model's
zero-input code), a single-flop comparator synchroniser (logic bench), a DAC quad with one leg
on the wrong drain (LVS of the ramp core), the row head exporting nb on its column bias port
(row_kick), the reset conversion counting up (row logic bench), the line driver's nulling
resistor at 1.2 kOhm (line_ring) and the row's supply straps at a tenth of their width
(tail_current_short).

CI (`.ci/run` with an empty HOME and no other environment than the tool paths, in a fresh
clone of commit 863c6e2, 2026-12-26, 8 cores) passed 343 unit tests, ended SIGNOFF PASS for
`signoff/inuslope.toml` and `signoff/ramp_core.toml` and SIGNOFF OPEN for
`signoff/inuslope_array.toml` (its two pending rows), run side by side, and exited 0 in
1,194 s. `/usr/bin/time` around it read 8,549 s of user and 133 s of system time, 144.7
core-minutes against the budget of 150: within it in this run, but over it in the runs of
commits 3da0217 (169.7) and 9f1a5e5 (236.6, on a slower host state), so `signoff/pending` keeps
the row `ci_cpu`. `.ci/run` prints its own CPU time by bench and corner at its end, and
`doc/run_times.rst` holds that table.

The drawn core is shown in `doc/ramp_core_layout.png`. `signoff/pending` lists the parts not
built yet (the gain modes, the row's double-sampled noise and the drawn column), the
ramp's INL in the rows where the columns decide (three attempts recorded) and the CPU budget. The
stretch row input_noise, which gates nothing, is also missed, and its three attempts are in
`doc/design_failures.rst`. The runs at the crossings of the supply, temperature and passive
ranges, for the single column's and the row's short benches on the rails, are in
`doc/crossings.rst` (commit d3e5a43). There the bias units of the row's head keep only 23 to 27
mV of saturation margin at the two 1.7 V crossings with low resistors, a case that the design
failure notes list, and every other row of the row's short benches is met.

## Sign-off

The project needs the `signoff` command, installed on the build machine. It is the project's
sign-off: it runs the benches at the corners of `signoff/inuslope.limits.toml` and holds each
figure to the specification. Only a run whose last line says SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failure listed in `signoff/pending`.

## Use

The tools are those of the build machine: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys with slang, OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, and
Python 3 with numpy and pytest (matplotlib for the plots), and Magic and netgen for the layout.

Run one conversion at typical (trim on the model, then the whole circuit on transistors):

    make conversion

Run the unit tests, draw and extract the ramp core, then `signoff run` on each configuration
in `signoff/` side by side (each into `build/NAME.signoff.log`, printed in turn), then print the
open items:

    make test

Simulate the whole row of 256 transistor columns at typical, a dark and a bright row, outside
CI (`make row-full`, output in `build/row_full/`). It reads the last eight columns through the
control and every column from its crossing times, starts from the reduced row's operating point
mapped onto the whole row, runs its two rows one after the other, and holds each transistor
group of the reduced row against the whole row's columns at its place.

Draw the ramp core into `build/layout/ramp_core.gds` and write its merged extracted netlist
(`make layout`), or plot it into `doc/ramp_core_layout.png` (`make layout-plot`). Run the
shortest bench of each block of the single column and of the row at the crossings of the
ranges, outside CI, and write `doc/crossings.rst` (`make crossings`).

Print the scatter of the trim procedure's slope estimate at 1, 4, 16 and 64 conversions an
input, on a synthetic converter with 0.5 LSB rms of input noise, and the fewest conversions that
keep 1.2 times its 3 sigma within 0.03% of slope (`python3 -m trim.scatter`).

`make` alone builds the cosim libraries (`build/ctrl.so`, `build/row.so`) and the model. CI
runs `.ci/run`, which installs the Python packages, runs `make test` and prints the run's CPU
time by bench and corner (`doc/run_times.py`).

| Folder | Contents |
|---|---|
| cells/ | SPICE blocks: bias, trim_dac (typed out by `gen_trim_dac.py`), opamp, ramp_core, comparator, inuslope, ramp_driver, column_bias, column_ref, inuslope_array (typed out by `gen_inuslope_array.py`) |
| rtl/ | conversion control, row control and their cosim tops |
| model/ | real-number model around the same control, and its Python driver |
| trim/ | slope trim procedure |
| benches/ | ngspice decks and command benches; scaled copies of the column for the row benches (typed out by `column_copy.py`) |
| flow/ | OpenROAD flow settings for the control logic |
| signoff/ | configuration, copy of the locked limits, open items |
| tests/ | unit tests, test inputs in tests/cases, planted faults in tests/faults |
| layout/ | Magic script of the ramp core, and the finger merge of its extracted netlist |
| doc/ | datasheet, design review, design failure notes, crossings, run times and the sampler that measures them, plots and their scripts |
