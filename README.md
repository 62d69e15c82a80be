# Inuslope

Inuslope is a 10-bit single-slope column ADC hard macro for CMOS image sensors on SKY130, for
1.7 V to 1.9 V and -20 C to 85 C. A Miller integrator makes a falling ramp from 1.2 V to 0.4 V
in 1024 cycles of a 100 MHz clock (1 LSB = 0.78125 mV). A six-bit current DAC trims the ramp's
slope, and a tester procedure sets the trim code from conversions near 10% and 90% of full
scale. One auto-zeroed comparator compares the ramp with the column input, and SystemVerilog
control latches the count at which it trips. A real-number model of the converter runs the trim
procedure in CI, and its code is applied to the transistors.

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

## Results

Every figure below comes from the schematic (no block is drawn yet), from one whole
`signoff run signoff/inuslope.toml` on commit 87b29d1, 2026-12-25, which ended
SIGNOFF OPEN. Logic and flow rows come from the RTL and the routed logic of the same run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Ramp INL, trimmed (LSB) | at most 0.5 | 0.084 | 0.117 | 0.107 |
| Slope error with the procedure's code (%) | within 0.75 | -0.12 | 0.17 | 0.15 |
| Slope error untrimmed, code 30 (%) | reported | -0.12 | -11.55 | 13.54 |
| Trim code chosen | 3 to 60 (own row) | 30 | 61 | 4 |
| Op-amp phase margin with integrator load (deg) | at least 60 | 72.3 | 81.3 | 63.9 |
| Start-up to 1 mV (us) | at most 20 | 4.37 | 5.29 | 3.48 |
| Comparator offset sigma, 30 samples (mV) | at most 0.5 | 0.056 | 0.054 | not run |
| Auto-zero loop phase margin (deg) | at least 60 | 86.5 | 87.0 | 85.4 |
| Conversion error, 0, 20.5 and 80.5 LSB (codes) | 1 at tt, 2 elsewhere | 0.5 | 0.5 | 0.5 |
| Analog supply current (uA) | at most 250 | 66.4 | not run | not run |
| Input noise, estimate from .noise (uV) | at most 250 (stretch) | 346 | 297 | 423 |
| Model against transistors (codes) | at most 1 | 19 | 19 | 19 |
| Model INL and DNL | 1 and 0.3 LSB | not built | not built | not built |
| Logic bench failures, reset unknowns | 0 | 0, 0 | | |
| Routed logic: DRC, antenna, worst slack slow/fast (ns) | 0, 0, at least 0 | 0, 0, setup 3.93/5.94, hold 0.21/0.09 | | |

CI (`.ci/run` with an empty HOME in a fresh clone of commit 7028a43, 2026-12-25, 8 cores) passed
71 unit tests and ended SIGNOFF OPEN with exit 0 in 305 s; its figures equal those above.

Rows not yet met, and parts not built yet, are listed in `signoff/pending`, which `make test`
prints. The model's comparator and ramp terms, the model bench and the ramp core's layout are
still to come.

## Sign-off

The project needs the `signoff` command, installed on the build machine. It is the project's
sign-off: it runs the benches at the corners of `signoff/inuslope.limits.toml` and holds each
figure to the specification. Only a run whose last line says SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failure listed in `signoff/pending`.

## Use

The tools are those of the build machine: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys with slang, OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, and
Python 3 with numpy and pytest.

Run one conversion at typical (trim on the model, then the whole circuit on transistors):

    make conversion

Run the unit tests, then `signoff run` on each configuration in `signoff/`, then print the
open items:

    make test

`make` alone builds the cosim library (`build/ctrl.so`) and the model. CI runs `.ci/run`,
which installs the Python packages and runs `make test`.

| Folder | Contents |
|---|---|
| cells/ | SPICE blocks: bias, trim_dac (typed out by `gen_trim_dac.py`), opamp, ramp_core, comparator, inuslope |
| rtl/ | conversion control and its cosim top |
| model/ | real-number model around the same control, and its Python driver |
| trim/ | slope trim procedure |
| benches/ | ngspice decks and command benches |
| flow/ | OpenROAD flow settings for the control logic |
| signoff/ | configuration, copy of the locked limits, open items |
| tests/ | unit tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failure notes, run times, plots |
