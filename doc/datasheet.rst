Inuslope datasheet
==================

Inuslope is a 10-bit single-slope column ADC macro for CMOS image sensors on SKY130. It runs
from 1.7 V to 1.9 V between -20 C and 85 C. A trimmed Miller integrator makes a falling ramp
from 1.2 V at 78.125 mV/us, so one LSB is 0.78125 mV at a 100 MHz clock. An auto-zeroed
comparator compares the ramp with the column input, and the control logic latches the count at
which the comparator is first seen high. A six-bit current DAC trims the slope, and the trim
code is set at test from conversions near 10% and 90% of full scale.

The ramp core (op-amp, trim DAC, C_int and reset switch) is simulated extracted: Magic's
capacitance-only extraction of the drawn core, with the DAC's parallel fingers merged. The bias
and the comparator are simulated from their schematics. Unless a figure names another run, it
comes from one whole ``signoff run signoff/inuslope.toml`` on commit ea93da1, which ended
SIGNOFF PASS. Figures marked model come from the real-number model characterised in that run.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high)
and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 1.7 V to 1.9 V
     - analog supply and ground
   * - VDDD, VSSD
     - supply
     - 1.7 V to 1.9 V
     - logic supply and ground
   * - IREF
     - in
     - about 0.94 V at tt
     - 10 uA reference current, sunk by the bias network
   * - VREF
     - in
     - 1.2 V
     - integrator reference, reset level and auto-zero level
   * - VIN
     - in
     - reset level, then down by the signal
     - column input; the signal is its fall after auto-zero
   * - RAMP
     - out
     - 1.2 V to 0.39 V
     - ramp, for test only. The ramp node takes at most about 2 pF in all, the column
       included, which is the load at which the op-amp's phase margin is stated. More load
       takes the margin below 60 degrees at ff_hot. A row of columns takes its ramp from its
       own line driver, not from this pin.
   * - TRIM[5:0]
     - in
     - CMOS, static
     - slope trim code
   * - CLK
     - in
     - 100 MHz
     - conversion clock
   * - RST_N
     - in
     - CMOS
     - asynchronous reset, released through a two-flop synchroniser
   * - START
     - in
     - CMOS
     - starts a conversion from idle; ignored while converting
   * - SETTLE
     - in
     - CMOS
     - extends hold while high (see Operation)
   * - CODE[9:0]
     - out
     - CMOS
     - raw code, held until the next START
   * - VALID, DONE
     - out
     - CMOS
     - code latched; one-cycle pulse at the end of the conversion
   * - UNDER
     - out
     - CMOS
     - comparator high at the last cycle before the count (CODE 0)
   * - OVER
     - out
     - CMOS
     - no crossing during the count (CODE 1023)
   * - HOLD
     - out
     - CMOS
     - high during hold, the window in which VIN moves to its signal level

Operation
---------

A conversion runs through four phases. Counts are cycles of CLK.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - az
     - ramp reset
     - Count
   * - auto-zero
     - 64
     - high
     - closed
     - cleared; VIN sits at its reset level
   * - hold
     - 4, longer with SETTLE
     - low
     - closed
     - cleared; VIN moves to its signal level
   * - ramp
     - 8 + 1024
     - low
     - open
     - waits 8 cycles, then counts every clock; the first count with the synchronised
       comparator high is latched
   * - done
     - 1
     - low
     - closed
     - DONE pulses; with no latch, CODE is 1023 with OVER

During auto-zero both comparator gates are switched to VREF while the preamplifier is closed in
unity gain, so its offset is stored on the RAMP-side input capacitor, and the common-source
stage stores its own trip point. As auto-zero ends, a pair of capacitors steps the input side
down by a pedestal of 13 to 15.5 LSB, so the comparator is firmly low when the ramp starts.

The count starts 8 cycles after the ramp, past the ramp's start (about 10 ns), the
comparator's delay (33 to 39 ns) and the synchroniser. A comparator rise t after the ramp starts
gives raw code floor(t / 10 ns) - 6. A comparator still high at the last cycle before the count
gives UNDER with CODE 0. The comparator leaves auto-zero high and has the hold and those 8
cycles to fall. Every raw code from 1 to 1023 is then a crossing on the settled ramp.

A zero input reads raw code 12 at tt and ss_cold and 13 at ff_hot (pedestal and comparator
delay, less the 8 cycles). Product codes are raw codes minus the zero-input code Z, so the
usable input range is 0 to 1023 - Z LSB. An input above the reset level reads below Z, and one
more than about Z LSB above it reads UNDER.

SETTLE passes a two-flop synchroniser. It extends hold only when it is high at the second
rising edge of CLK after HOLD rises, and hold then ends two cycles after SETTLE is first
sampled low. A later SETTLE is ignored. With START held high, conversions repeat every 1102
cycles, with one idle cycle after DONE.

After power-up, the first conversion starts no sooner than 20 us after the supply reaches 90%,
as the row's first row does. RAMP settles sooner (Start-up, in Characteristics), but the DAC
current settles later, and a conversion started as soon as RAMP has settled reads slow, which
fails the slope limit at ss_cold.

Slope trim
----------

The tester procedure (trim/trim.py) needs only a converter that returns raw codes for a batch
of inputs at a trim code. It converts four inputs a quarter LSB apart near 10% of full scale
(102.0 to 102.75 LSB) and four near 90% (921.0 to 921.75 LSB), and estimates the slope error
from the difference of the mean codes. It first checks that codes 0 and 63 bracket the nominal
slope, then sets the bits from the top down, keeping a bit while the ramp is still slower than
nominal, and ends by comparing the final code with the next one up and keeping the nearer. A
ramp that overflows on the 90% inputs counts as slower than nominal. A garbled or missing code,
mean codes that fall as the input rises, or a slope that does not rise with the code stop the
procedure with an error and no code.

A part whose slope lies just past one end of the range keeps the end code when the estimated
slope error there is within 0.4%, and the procedure returns that code with a flag (trim_at_end).
A part further out stops with an error.

Each input is converted the number of times given by the procedure's ``conversions``
parameter (1 by default). On a tester the converter's noise scatters the estimate, and with one
conversion an input the order check stops most readings. The scatter of the estimate at the
nominal code, from ``python3 -m trim.scatter`` (a synthetic converter with 0.5 LSB rms of
input noise, 400 seeds), is:

.. list-table::
   :header-rows: 1

   * - Conversions an input
     - Readings stopped (of 400)
     - Rms scatter (% of slope)
     - 3 sigma (% of slope)
   * - 1
     - 283
     - 0.053
     - 0.159
   * - 4
     - 0
     - 0.025
     - 0.076
   * - 16
     - 0
     - 0.012
     - 0.037
   * - 64
     - 0
     - 0.0061
     - 0.018

The noise estimate below is 0.47 to 0.66 LSB rms. The tester must use 64 conversions an
input, which keeps 3 sigma of the estimate at 0.023% of slope at 0.66 LSB rms
(``trim.scatter.slope_scatter(64, noise_lsb=0.66)``), within the 0.03% that the slope budget
gives it. A trim then takes about 10 readings of 512 conversions, about 56 ms at 100 MHz.

In CI the procedure runs once a conversion on the real-number model characterised at the
corner (see Model), and its code is applied to the transistors. In each mismatch sample the DAC
currents, the ramp at code 30 and the check at the chosen code are simulated on one unchanged
netlist, so they share one mismatch draw. The trim bench prints the change of the DAC current
between the first and the last of these runs (dac_draw_change_pct), which is 0 in every sample.

The DAC's law is I_nom x (0.867 + 0.00482 x code), from -13.3% to +17.1% of the nominal
1.5625 uA in steps of 0.48%. It is centred on the extracted core's corner spread, so the
nominal codes are 57 at ss_cold and 5 at ff_hot.

Characteristics
---------------

Figures are from the transistors, with the ramp core extracted, unless marked schematic or
model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Conversion error at 0, 20.5 and 80.5 LSB, trimmed (codes)
     - 1 at tt, 2 elsewhere
     - 0.5
     - 0.5
     - 0.5
   * - Zero-input raw code
     - 10 to 30
     - 12
     - 12
     - 13
   * - Input 5 mV above the reset level, codes below the zero-input code
     - at least 3
     - 6
     - 7
     - 6
   * - Input 300 ns late with SETTLE, against on time (codes)
     - at most 1
     - 0
     - not run
     - not run
   * - Model against transistors, raw codes of the three conversions (codes)
     - at most 1
     - 0
     - 0
     - 0
   * - Model INL over raw codes 1 to 1023, best-fit line (LSB, model)
     - at most 1
     - 0.288
     - 0.186
     - 0.365
   * - Model DNL (LSB, model)
     - at most 0.3 (stretch)
     - 0.012
     - 0.010
     - 0.013
   * - Model missing codes among raw codes 1 to 1023 (model)
     - 0
     - 0
     - 0
     - 0
   * - Ramp INL, 1.2 V to 0.4 V, trimmed (LSB)
     - at most 0.5
     - 0.107
     - 0.043
     - 0.205
   * - Slope error with the procedure's code (%)
     - within 0.75
     - -0.16
     - -0.07
     - 0.08
   * - Slope error with the procedure's code, 20 mismatch samples (%)
     - within 0.75
     - not run
     - -0.24 to 0.17
     - -0.25 to 0.28
   * - Trim code chosen, nominal (20 mismatch samples)
     - 3 to 60
     - 29
     - 57 (55 to 61)
     - 5 (4 to 8)
   * - Slope error one code below and above (%)
     - reported
     - -0.64, 0.31
     - -0.48, 0.34
     - -0.48, 0.64
   * - Slope error untrimmed, code 30 (%)
     - reported
     - 0.31
     - -11.12
     - 13.99
   * - Ramp recovery 65 cycles after a full ramp (LSB)
     - at most 0.1
     - 0.0061
     - 0.0061
     - 0.0036
   * - Start-up, supply at 90% to RAMP within 1 mV (us)
     - at most 20
     - 5.69
     - 6.68
     - 4.59
   * - Op-amp phase margin with its integrator load (deg)
     - at least 60
     - 76.7
     - 85.1
     - 67.7
   * - Op-amp DC gain, worst of 1.2, 0.8 and 0.4 V out (dB)
     - 70 (design target)
     - 77.5
     - 70.7
     - 78.1
   * - Op-amp unity-gain frequency (MHz)
     - reported
     - 16.6
     - 18.4
     - 14.9
   * - Trim DAC current spread at code 30, 20 samples (sigma/mean)
     - at most 0.0085
     - 0.0038
     - not run
     - not run
   * - Worst Vds - Vdsat of bias, op-amp and DAC, schematic (mV)
     - at least 50 at ss_cold
     - not run
     - 61.9
     - not run
   * - Comparator offset sigma at zero, mid and full-scale input, 30 samples (mV, schematic)
     - at most 0.5
     - 0.082, 0.122, 0.168
     - 0.089, 0.117, 0.159
     - not run
   * - Comparator offset at mid and full scale against zero input (mV, schematic)
     - reported
     - -0.05, -0.02
     - 0.22, 0.37
     - -0.11, -0.03
   * - Comparator delay at zero and full scale (ns, schematic)
     - reported
     - 35.7, 34.9
     - 39.2, 39.0
     - 33.3, 32.5
   * - Pedestal (LSB, schematic)
     - 12 to 16
     - 14.0
     - 13.1
     - 15.5
   * - Worst Vds - Vdsat of the comparator (mV, schematic)
     - at least 50 at ss_cold
     - 97.2
     - 73.3
     - 122.2
   * - Auto-zero loop phase margin, worse of two loops (deg, schematic)
     - at least 60
     - 86.4
     - 87.0
     - 85.3
   * - Input noise, comparator and ramp, estimate from .noise (uV rms)
     - at most 250 (stretch)
     - 425
     - 367
     - 513
   * - Analog supply current, mean over a conversion, IREF included (uA)
     - at most 250
     - 66.3
     - not run
     - not run

The op-amp's phase margin lies in the range of the two-stage Miller op-amps of Performance
Driven Design of Two-Stage CMOS Op-Amp Using Bio-Inspired Dung Beetle Optimization Algorithm
(section 4, Table 2: 59.8 to 74.9 degrees, 74.8 to 79.8 dB) and of Performance Driven
Optimization of CMOS Based Two Stage Operational Amplifier Using Metaheuristic Algorithms
(section V, Table 3: 65.0 to 73.9 degrees). Its unity-gain frequency is lower by design: it
drives 20 pF of integrator and the load on RAMP, at most about 2 pF (Pins), at 40 uA. On the
schematic, without the drawn core's wiring, the margin is 87.8, 95.6 and 78.2 degrees at tt,
ss_cold and ff_hot (``signoff sim signoff/inuslope.toml opamp --schematic`` on commit b258cb2),
so the extraction costs about 10 degrees.

The comparator's offset and pedestal are read at its output edge on a ramp of a fifth of the
real slope, so they include that ramp's lag. Its delay is counted on the real ramp from the
moment the ramp passes the level so found. The figure is therefore the real-slope delay less a
fifth of the slow-ramp delay, and a pure delay of 25 ns reads as 20 ns. The model takes the
pedestal, offsets and delays as they are read, so it crosses at the same time.

.. image:: ramp_inl.png

Residual of the trimmed ramp of the extracted core from its best-fit line at the three
corners, from the trim bench's waveforms. The only visible term is the release transient in
the first cycles. Drawn by doc/plots.py.

.. image:: trim_range.png

Slope error against trim code at the three corners and in the 20 mismatch samples at ss_cold
and ff_hot, scaled from each run's simulated code-30 ramp of the extracted core by the DAC
currents of the same run. Drawn by doc/plots.py.

Noise
-----

The input noise is an estimate from .noise, since ngspice's devices make no noise in
transient, and it misses its stretch limit. The noise bench (benches/noise_bench.py) takes four
parts from the spectra of the comparator at the end of auto-zero, of the comparator's core at
the full-scale decision with its switches open, and of the extracted ramp core held at 0.4 V
at the trim code of the nominal slope. Each part counts as the change of its noise between the
end of auto-zero and the full-scale crossing, 1036 cycles later, so white noise counts whole
and drift slower than that interval drops out. The preamplifier's noise and the ramp's change
are taken in the band of the preamplifier with its load (17.7, 16.4 and 21.3 MHz of noise
bandwidth). The second stage trips about 35 ns after the crossing, inside its own time constant
of about 50 ns at tt, so its small-signal pole would narrow the band too far, and taking the
preamplifier's whole band errs high. The spectra start at 100 Hz.

.. list-table::
   :header-rows: 1

   * - Part (uV rms at the input)
     - tt
     - ss_cold
     - ff_hot
   * - Ramp: DAC current and op-amp, to the full-scale crossing
     - 228.4
     - 212.8
     - 257.4
   * - Comparator gates as sampled at the end of auto-zero
     - 244.6
     - 203.2
     - 295.0
   * - Preamplifier at the decision
     - 259.4
     - 218.8
     - 328.2
   * - kT/C of the second stage's hold node
     - 32.9
     - 24.2
     - 50.1
   * - Total, in rms
     - 424.7
     - 367.5
     - 513.3

The three large parts are of similar size. The sampled gates hold mostly the preamplifier's own
noise in its unity-gain auto-zero loop, which goes as kT over the capacitance at the RAMP-side
gate. At the decision the preamplifier's noise goes as kT over its gain times its output load.
The ramp's part comes from the op-amp's input pair and load over the preamplifier's band, and
from the bias sink that feeds the DAC reference. Larger input capacitors and more preamplifier
current lowered the total by 11 to 15% at twice the capacitor area and 36% more comparator
current, and were not kept (see the design failure notes).

Model
-----

The real-number model (model/inuslope_model.sv) wraps the same control RTL. Its ramp is a line
from the reset level with a residual, and its comparator decides once its overdrive, integrated
over time, reaches a decision area. Every parameter is taken in the same run, at the corner,
from the netlists that signoff hands the bench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - S0 and S_bit0 to S_bit5, the slope of each trim bit
     - DAC current at each of the 64 codes (operating points), scaled by the ramp at code 30, and
       after the procedure scaled through the ramp simulated at the chosen code
   * - vref, t_start
     - reset level of the ramp at the chosen code, and the time after release at which its
       best-fit line passes that level
   * - inl_0 to inl_32
     - the ramp at the chosen code less its best-fit line, where the line passes 1.2 V to
       0.4 V in 25 mV steps
   * - pedestal, offset_zero, offset_mid, offset_full
     - the comparator bench's trip at zero input, and its trip at 0.4 V and 0.8 V against it
   * - delay_zero, delay_mid, delay_full
     - the comparator bench's delay on the nominal slope; the decision area is half the slope
       times the delay squared

The model bench (benches/model_bench.py) converts from above the reset level through full
scale, finds every code edge by a sweep of eight inputs an LSB and six rounds of bisection,
and takes INL against the best-fit line through the edges of raw codes 1 to 1023 and the OVER
edge. Its figures at the three corners are in Characteristics. The model's zero-input codes are
12, 12 and 13.

.. image:: model_linearity.png

INL and DNL of the model against raw code at the three corners, from the model bench's code
edges. Below raw code 30 the ramp's start residual (about 0.3 LSB over its first 25 mV) shows.
Drawn by doc/plots.py.

Layout
------

.. image:: ramp_core_layout.png

The ramp core is 398.3 x 261.0 um (103,968 um2). The DAC's 63 units, its fixed part and its
reference fill a common-centroid array of 19 x 31 unit pairs inside a ring of dummies, above
the eleven 30 x 30 um units of C_int. The op-amp, with its input pair as a cross-coupled quad
between dummies, the reset switch and the bit switches sit below. ``signoff run
signoff/ramp_core.toml --release`` on commit 3262c79 ends SIGNOFF PASS: DRC clean in the
KLayout deck and in Magic, LVS matched (209 devices, 16 ports), 13.9 pF of extracted wiring
capacitance, the op-amp phase margin above on the extracted core, and the planted layout fault
caught by LVS. Drawn by doc/layout_plot.py from the GDS.

Row of columns
--------------

One ramp serves a row of up to 256 columns at a 20 um pitch (a 5.12 mm row). Each column is the
comparator above with its own up/down counter, and each result is the signed difference of two
conversions after one auto-zero: a short reset conversion and the signal conversion. The row's
analog top is cells/inuslope_array.sp, typed out by cells/gen_inuslope_array.py, and its
control is rtl/inuslope_row.sv. The row shares the single column's bias and drawn ramp core,
and adds three blocks in its head. Its column bias loop holds 60 degrees of phase margin with
32 columns and with 256, and not with eight or fewer (Row characteristics).

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Supply current (tt)
   * - line driver (ramp_driver)
     - a folded-cascode op-amp with a push-pull output that takes over the core's integrator
       loop from its summing node, with both inputs at VREF; it drives C_int's bottom plate,
       and the line through 100 Ohm
     - 302 uA
   * - column bias (column_bias)
     - the columns' tail line, held by a follower loop with 22 pF of decoupling
     - 35 uA
   * - column reference (column_ref)
     - a buffer of VREF for the columns' auto-zero switches and pedestal drivers, with
       100 pF of decoupling
     - 33 uA
   * - column (comparator)
     - one a column, tails on the column bias line, reference on the column reference line
     - 13.8 uA
   * - ramp line
     - met4, 3 um wide, about 80 Ohm end to end, simulated as eight sections of 32 columns
     -
   * - rails
     - VDDA and VSSA as met5 straps 40 um wide along the row, about 3.5 Ohm end to end at
       tt, fed at both ends: the row top has VDDA and VSSA pins at the head and VDDA_END and
       VSSA_END at the far end, joined by the chip's grid
     -

Fed at both ends, the rails rise most mid-row: the row's 3.5 mA lifts VSSA there by about
1.7 mV at tt. The columns' tail line is biased from the head's ground, so the straps are sized
to hold every section's tail current within 3% of that of the first tap's columns. A grid that
leaves a few millivolts between the two ground pins moves the far tails by more than that, and
the row's shading with the far ground 3 mV high is stated below.

No input pair stays in saturation from 0.4 V to 1.2 V at 1.7 V, so the driver cannot follow
RAMP as a buffer. It closes the integrator loop instead, and the slope stays the DAC current
over C_int. The core's own op-amp then drives nothing, and its output is tied to VDDA. The
columns' tails and reference have lines of their own because 256 columns on the core's nb or
on the VREF pin would move the slope and the ramp's reset level (design review R18 and U1).

Row operation
~~~~~~~~~~~~~

A row runs through the phases below. Counts are cycles of CLK. HOLD is high through the middle
reset and the signal hold, the window in which every column input moves to its pixel's signal
level, and SETTLE extends the signal hold as it extends hold in the single column.

Between rows, and from reset until the first START, the control keeps az high and the ramp in
reset, so every column waits in auto-zero with its gates on the column reference line and none
floats before a row. START passes a two-flop synchroniser, as RST_N and SETTLE do, so a START
that changes near a clock edge reaches every phase flop on the same edge. The row begins at the
second rising edge after the one that first samples START high, and a START that is high in the
last count of the signal ramp or in DONE starts the next row after one idle cycle.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - az
     - ramp reset
     - Columns
   * - idle
     - until START, and 2 more for its synchroniser
     - high
     - closed
     - waiting in auto-zero; readout registers hold the last row
   * - auto-zero
     - 64
     - high
     - closed
     - counters cleared; inputs at their reset level
   * - release hold
     - 32
     - low
     - closed
     - the line settles from the columns' release
   * - reset ramp
     - 8 + 64
     - low
     - open
     - each column counts down until its synchronised comparator is high
   * - middle reset
     - 32
     - low
     - closed
     - inputs move to their signal level
   * - signal hold
     - 4, longer with SETTLE
     - low
     - closed
     -
   * - signal ramp
     - 8 + 1024
     - low
     - open
     - each column counts up until its synchronised comparator is high
   * - done
     - 1
     - low
     - closed
     - every result is copied into its readout register

Each conversion keeps the single column's code rule, so a column's result is code_S - code_R,
from -63 to 1023. The pedestal, the comparator's offset and delay and the line's lag are the
same in both conversions and drop out, so a zero input reads 0 and an input above the reset
level reads negative. UNDER marks a comparator high at the end of either lead, and OVER a
column that has not latched by the last count of either conversion. The results are held in
readout registers from DONE until the next DONE, so a row is read while the next converts:
RD_COL[7:0] selects a column, and DOUT[10:0] (two's complement) with DOUT_UNDER and DOUT_OVER
follows one rising CLK edge later. ROW_VALID is high once a row has finished. With START held
high, rows repeat every 1,238 cycles.

The read window of a row runs from the second rising edge after DONE rises through the first
rising edge after the next DONE rises. At each edge of that window DOUT takes the column that
RD_COL selects, from the row just finished. The next row replaces the registers at the edge
that ends its DONE, so a readout that runs past the window returns columns of two rows, and
nothing marks them. RST_N low clears the readout registers and ROW_VALID at once, so a reset
loses the row held in them.

Row characteristics
~~~~~~~~~~~~~~~~~~~

CI simulates a reduced row: the head, the row's wiring (the eight line sections with the
straps), sixteen transistor columns in three groups (six at the first tap, five mid-row, five at
the last tap), and the other 240 columns as scaled copies of the column, one on each section's
tap, with the control in d_cosim on the last eight transistor columns. One VDDA and one VSSA
feed the row at both ends, and the head, the driver, each copy and each group draw through a
meter of their own. Each result is taken from the columns' crossing times as well as from DOUT
where the control reads it, and the fixed-pattern noise is the standard deviation of the
crossing-time results across the sixteen columns. The scenes are victims inside the two flat
rows: two bright columns (mid-row and at the last tap) in the dark row, and two dark ones in
the bright row, each held against the same column in the other row. The figures come from the
CI run of commit 3da0217 (SIGNOFF OPEN for ``signoff/inuslope_array.toml``: every row met
but the two rows of the ramp's INL in deciding rows, listed in ``signoff/pending``), except the
column bias's phase margins, which come from ``signoff sim signoff/inuslope_array.toml
bias_loops`` at each corner on commit 6643140.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Result of a 20.5 LSB input, every column (codes from ideal)
     - 1 at tt, 2 elsewhere
     - 0.5
     - 0.5
     - 0.5
   * - Bright result against 900 LSB times the slope at its own tap (codes)
     - 1 at tt, 2 elsewhere
     - 0.61
     - 1.41
     - 0.77
   * - Largest gap between a code and its crossing-time result (codes)
     - at most 1
     - 0.90
     - 0.73
     - 0.90
   * - Column fixed-pattern noise at 20.5 LSB, 16 columns, 4 samples (LSB)
     - at most 0.2
     - 0.006 to 0.009
     - 0.005 to 0.008
     - not run
   * - Column fixed-pattern noise at 900 LSB, 16 columns, 4 samples (LSB)
     - at most 0.4
     - 0.19 to 0.31
     - 0.18 to 0.29
     - not run
   * - Shading, a group's mean against the mean of the three, dark and bright (LSB)
     - at most 0.25
     - 0.002, 0.003
     - 0.001, 0.002
     - 0.003, 0.004
   * - Tail current of the worst section against the first tap's (%)
     - at most 3
     - 1.35
     - 1.57
     - 1.18
   * - The same, 256 columns as copies, auto-zero and a bright ramp (%)
     - at most 3
     - 1.21
     - 1.14
     - 1.08
   * - Dark column in the bright row against the dark row (LSB)
     - at most 0.25
     - 0.103
     - 0.106
     - 0.177
   * - Bright column in the dark row against the bright row (LSB)
     - at most 0.5 (goal 0.25)
     - 0.132
     - 0.138
     - 0.078
   * - Crosstalk, columns 1 to 3 LSB above a flat scene, against a quiet row (LSB)
     - at most 0.5
     - 0.100
     - 0.062
     - 0.278
   * - Slope with the procedure's code, last column (%)
     - within 0.75
     - -0.15
     - -0.04
     - 0.10
   * - Trim code chosen from the last column's ramp
     - 3 to 60
     - 29
     - 57
     - 5
   * - Ramp INL from 200 ns into the ramp at the chosen code, first and last tap (LSB)
     - at most 0.5
     - 0.11, 0.14
     - 0.13, 0.17
     - 0.09, 0.11
   * - Ramp INL in the dark and bright rows, first and last tap, every solver point (LSB)
     - at most 0.5, not met
     - 2.00, 1.40
     - 1.43, 0.94
     - 3.19, 2.96
   * - Lag of the last tap behind the first, worst of the ramp and both rows (LSB)
     - at most 2
     - 0.55
     - 0.61
     - 0.49
   * - Recovery after a full ramp, where the next reset ramp starts (LSB)
     - at most 0.1
     - 0.015
     - 0.027
     - 0.010
   * - Line driver phase margin, worst of 10 cases (deg)
     - at least 60
     - 69.0
     - 73.3
     - 64.6
   * - Line driver gain margin, worst of 10 cases (dB)
     - at least 10
     - 18.6
     - 16.5
     - 20.3
   * - Ringing of the line with one column, after each ramp start (LSB)
     - at most 0.1
     - 0.0028
     - 0.0037
     - 0.0024
   * - Saturation margin of the line driver, column bias and column reference (mV)
     - at least 50 at ss_cold
     -
     - 79.4, 80.1, 79.9
     -
   * - Column bias phase margin, 256 columns (deg)
     - at least 60
     - 116.5
     - 119.5
     - 104.1
   * - The same with 32, eight, one and no column (deg)
     - goal 60
     - 79.8, 50.1, 35.8, 33.5
     - 76.7, 50.7, 39.5, 37.7
     - 87.0, 59.7, 44.3, 41.6
   * - Column reference phase margin (deg)
     - at least 60
     - 71.1
     - 68.0
     - 75.3
   * - Start-up of ramp, line, column bias and reference to 1 mV, tail current to 1% (us)
     - at most 20
     - 6.64
     - 7.65
     - 5.53
   * - Line's reset level against 1.2 V, at the operating point (mV)
     - reported
     - -1.44
     - -2.93
     - -0.17
   * - First row after power-up against the next, every column (LSB)
     - at most 1
     - 0.060
     -
     -
   * - Shading of that row with the far ground pin 3 mV above the head's (LSB)
     - at most 0.25
     - 0.002
     -
     -
   * - Move of nb under a bright row (uV)
     - at most 20
     - 12.1
     - 11.0
     - 12.6
   * - Line driver supply current (uA)
     - at most 400
     - 302
     - 307
     - 299
   * - Supply current a column (uA)
     - at most 15
     - 13.6
     - 12.9
     - 14.4
   * - Supply current of the head without the driver, and of the row (uA)
     - reported
     - 113, 3,907
     - 113, 3,729
     - 113, 4,090
   * - Share of the row's current through the far end's pins (%)
     - reported
     - 50.3
     - 50.0
     - 50.6

Columns 1, 2 and 3 LSB above a flat scene, whose other columns decide just before them, cross
0.06 to 0.28 LSB from where they cross with the rest of the row dark and decided some twenty
cycles earlier. A bright column in the dark row reads 0.08 to 0.14 LSB from the same column in
the bright row, and a dark column in the bright row 0.10 to 0.18 LSB from the same column in the
dark row. The groups' means agree within 0.004 LSB, so neither the rails nor the line leave a
shading that the fixed-pattern noise would show. Each bright result is held against 900 LSB
times the nominal slope over the slope measured at its own tap in the bright row, since the
trim leaves up to 0.27% of slope (2.4 codes at 900 LSB).

The ramp's INL at the chosen code, where no column decides, meets its 0.5 LSB. In the flat rows,
where every column decides within a few nanoseconds, the line read over every solver point
misses it: each section's copy stands for 26 to 32 columns that decide at one instant, and each
such decision kicks the line by up to about 3 LSB for about 0.1 ns. Read at the count's clock
edges the same rows give 0.21 to 0.64 LSB at tt (2.1 to 2.4 LSB at ff_hot in the dark row,
where the kicks fall on edges). What the kicks do to a column deciding among them is the
crosstalk above; the two rows stand unmet in ``signoff/pending``.

The ringing is what a least-squares quadratic over 40 ns leaves of the line from 30 to 150 ns
after each ramp start, with one column on the line and the head's strobes at the control's
timing: a ring above about 40 MHz reads at 0.8 to 1.25 of its amplitude, and the ramp's own
start transient is left out. The gain margin is the least loop gain below 0 dB above the
crossover wherever the phase is past -180 degrees, and a loop gain above 0 dB beyond twice the
crossover reads as a negative margin. Start-up runs from the control's reset state (az and
the ramp reset high) as the supply rises in 1 us, and each line is judged against its level at
the operating point of the powered row, since the line's reset level sits below 1.2 V by the
DAC current through the reset switch. The first row starts 20 us after the supply reaches 90%,
with START held for a second row, both at a 20.5 LSB input. The saturation margins of 50 mV
hold at ss_cold. At the 1.7 V range crossings with low resistors the bias units of the head
keep 23 to 27 mV (doc/crossings.rst).

The column bias loop is read by double injection at the follower gates (a series voltage, then a
shunt current, combined by Tian's method) on the row's wiring, with the columns on its taps. Its
margin comes from the columns' tail gates on the line, so it depends on the length of the row. A
row of eight columns or fewer has less than 60 degrees at every corner, and 27.5 degrees with no
column at the crossing of ss, 1.9 V and -20 C. With 32 columns the margin is at least 71.7
degrees and with 256 at least 103.6, at the three corners and at the four range crossings
(``signoff sim signoff/crossings_array.toml bias_loops`` on commit 6643140). The row
column_bias_pm reads the same loop through a voltage source alone at the follower gates. That
source takes the gates' load off the sense node and a pole near the crossover with it, so the
row's figure is not the loop's margin.

The whole row of 256 transistor columns runs as ``make row-full``: the control on the last
eight columns and every column's crossing times, since ngspice's d_cosim fails with a whole
row's 268 inputs. From scratch its operating point does not converge in minutes, so the bench
first runs the reduced row and maps its first transient point onto the whole row as a
``.nodeset``, then runs the whole row's dark and bright rows one after the other. Its first run
on the rails (commit 31adc6e, tt) simulated the dark row to its end in about 37 minutes of one
core: the 256 columns read 20.4784 to 20.4822 LSB from their crossing times, the eight read
out 20, and each group's mean lay within 0.0022 LSB of the reduced row's. The bench then
stopped on ngspice's warnings for two nodes of its mapping that a comparator names one level
up, so the bright row did not run. Run again on commit 96ac680 with the mapping mended, the
dark row converged from the mapped point without gmin stepping, read 20.4791 to 20.4827 LSB,
and its groups lay within 0.0028 LSB of the reduced row's; its bright row read 901.2170 to
901.2208 LSB, its groups within 0.0024 LSB of the reduced row's (row_full_groups, at most 0.25
LSB, met at tt, ``make row-full`` on commit 96ac680).

Limitations
-----------

The input noise estimate misses its stretch limit of 250 uV at every corner. The bias network
and the comparator are not drawn, so their figures are from schematics with estimated wire
loads.

In the row, the line driver, the column bias and the column reference are also schematics. The
column bias loop has less than 60 degrees of phase margin in a row of eight columns or fewer.
The core's own op-amp draws its 40 uA and drives nothing. CI simulates the reduced row, in which
240 of the 256 columns are scaled copies sharing one mismatch draw a section, so their
spread is not in the fixed-pattern noise. The row's double-sampled noise and the gain modes are
not built yet.
