Design failures
===============

Each note gives what failed, its cause and the fix. All were met in schematic simulation.

PMOS levels of the plan
-----------------------
The op-amp's NMOS pair sat in triode at ss_cold with a long-channel mirror. The plan's pfet_01v8
diode drops (0.72, 0.81 and 0.60 V) were those of short devices. A 4/1 diode at 2 uA drops
1.09 V at tt, 1.18 V at ss_cold and 0.99 V at ff_hot. The op-amp mirror and second stage use
L = 0.5, which keeps the pair 62 mV above vdsat at ss_cold with 70.7 dB of gain.

DAC units four times too strong
-------------------------------
The first DAC units carried 30 nA instead of 6.9 nA. The models are binned by finger width, so a
1 um unit did not track one wide reference device. The reference and the fixed part are now
built of 1 um fingers (nf equal to W) and match the units.

Half-size bit steps at ff_hot
-----------------------------
Off-leakage of short bit switches flowed into pcas and starved the reference. The bit switches
are now L = 1.

Loop-gain probe showing -225 degrees
------------------------------------
The two copies of the double-injection probe shared the 1 kOhm VREF node, so the current
injection of one reached the other. Each copy has its own VREF resistor.

Wrong operating point of the loop-gain bench
--------------------------------------------
The DC servo that sets the output level found a summing node at -4 V. Its transconductance was
lowered to 1 mA/V and a nodeset added. The output levels now land within 1.6 mV of target.

Ramp release ringing
--------------------
The release disturbance was 0.51 LSB at tt and 0.86 LSB at ff_hot, because the reset switch's
channel charge kicked the loop into ringing. Half-size dummy switches on the summing node and a
nulling resistor of about 6.5 kOhm with Cc near 0.8 pF brought it to about 0.1 LSB.

Slow reset after a full ramp
----------------------------
With a 6/0.15 PMOS (2.4 kOhm) the ramp was still 0.082 LSB off 650 ns after reset closed at
ss_cold, since the first 200 ns were slower than R_on times C. An 8/0.15 PMOS with a 4/0.15
NMOS (about 1.8 kOhm at ss_cold) leaves 0.0024 LSB.

Comparator offset over mismatch
-------------------------------
The first comparator had an offset sigma of 1.35 mV at tt and 1.97 mV at ss_cold over 30
samples, and 5 and 6 samples did not convert. Its preamp gain of 40 to 75 turns the pair's
mismatch into 100 to 300 mV at its output, far from balance, so the stored operating point is
nonlinear and moves with the decision common mode. The preamp is now closed in unity gain
during auto-zero, so it sits at balance and stores its offset on the RAMP-side input
capacitor, and an NMOS common-source stage with an auto-zeroed PMOS load follows it. Over the
same 30 samples the sigma is 0.056 mV at tt and 0.054 mV at ss_cold, and every sample converts.

Comparator pedestal and delay across corners
--------------------------------------------
The pedestal spread by 2.4 LSB across corners because the output inverter's threshold did not
follow the sink's stored gate level. The inverter's NMOS now has the sink's W/L. A large
inverter NMOS loaded the common-source node and gave 40 to 70 ns of delay; a small one gives 20
to 40 ns. The pair was in triode at ss_cold during auto-zero with 6/0.3 loads of 1.05 V
threshold; 16/0.5 loads and a 12/1 pair meet the 50 mV margin.

Top-level ramp 8.6% fast
------------------------
In the first whole-circuit run the ramp fell at 84.8 V/ms where the ramp bench gave 78.0 V/ms.
The cosim library drives no outputs at the operating point, so the integrator started open,
the DAC cascodes collapsed, and the DAC's gate line (tens of pF on 2.5 uA) was still
recovering a microsecond later. The convert decks now start from the reset operating point
(.ic on RAMP and the summing node). The startup bench shows the same line settling in 4.4 us
after power-up at tt.

Unsynchronised settle and reset release
---------------------------------------
The flow's timing showed settle feeding the phase logic directly and rst_n released without a
synchroniser, so a change near a clock edge could split the phase flops. Both now pass two
flops. The benches start a conversion after the reset synchroniser has released.

Library named .so by vlnggen
----------------------------
ngspice vlnggen names its library after the first argument ending in .v, so SystemVerilog
sources gave a hidden file ".so", and a failed build left the old library in place. The make
rule builds in its own folder, renames the result and deletes the target first.

Cancelled comparator events in the model
----------------------------------------
Icarus fired a cmp change that a new auto-zero should have cancelled, because a
fork/join_none inside an automatic task read the wrong captured tag. The model now uses a
tagged nonblocking update.

Asynchronous input bound in the flow
------------------------------------
Post-CTS repair stopped at -1.2 ns of setup from settle, because a half-period bound also
counts the 3 ns input delay and the clock latency. The bound is one period.

Trim out of range over mismatch
-------------------------------
With the first trim law, I_nom x (0.866 + 0.00442 x code), 5 of 10 mismatch samples at ss_cold
and 1 of 10 at ff_hot could not be trimmed. The untrimmed slope scattered by about 3% (one
sigma) between samples, on top of a corner spread that already filled the law.

The spread bench (benches/slope_spread.sp) splits the DAC current at code 30 between the bias
unit sink, the DAC fed from an ideal 2.5 uA sink, and the two together. A copy of it adapted to
the first-cut ports, run on the cells of commit f5659f4 at tt over 20 samples (schematic, not
kept), gave a sink current sigma of 3.0%, a DAC sigma of 0.32% from the ideal sink, and 2.3%
for the two together. The 2/2 NMOS sink at 2.5 uA and its 2/2 reference set the spread, since
their gm/I is high and their area small. A 2/2 sink mirroring a larger reference could not be
used, because the mirror ratio then moves with the corner (1.50, 1.30 and 1.73 uA at tt,
ss_cold and ff_hot).

Every unit of the NMOS mirror family (bias reference and sinks, op-amp tail and sinks,
comparator tail) is now 8/8. The DAC's reference, fixed part and units grew in area with the
law, which became I_nom x (0.857 + 0.00476 x code), -14.3% to +15.7%. The spread bench at
commit 9fd1e5f gives a sink sigma of 0.70% and a DAC sigma of 0.60% with its own sink at tt
(0.69% at ss_cold and 0.54% at ff_hot), all over 20 samples on the schematic. Over 20 samples of the trim bench on
the same commit (schematic), the untrimmed slope has a sigma of 0.74% at ss_cold and 0.80% at ff_hot, every sample trims
(codes 55 to 62 and 3 to 7), and the trimmed slope stays within -0.26% to +0.24%.

Pedestal across the range crossings
-----------------------------------
At the crossings of the ranges (``make crossings`` on commit 265f083, schematic), the pedestal
was 11.2 LSB with ss, 1.7 V, -20 C and cap low, and 16.8 LSB with ff, 1.9 V, 85 C and cap
high, outside its 12 to 16 LSB window. The pedestal capacitor was a lone 1.43 x 1.43 um MIM
switched across VDDA. The kit's MIM perimeter capacitance is 0.03 fF/um at cap low and
0.35 fF/um at cap high, so a small capacitor's ratio to the 22 x 22 um input capacitor moved by
a third, and the step followed VDDA as well. The pedestal is now the difference of two
capacitors of equal perimeter (4 x 4 um on the VIN side, 2.03 x 5.97 um on the RAMP side)
whose bottom plates are stepped together, and its driver swings from VREF. The comparator
bench then gives 13.1 to 15.3 LSB over the three corners and the four crossings (comparator
schematic, commit 49466d1).

Phase margin of the first drawn core
------------------------------------
The first extraction of the drawn ramp core gave 54.0 deg of op-amp phase margin at ff_hot,
against 60. The op-amp's internal nets ran to trunks about 170 um away, which put 124 fF on
o1 and 117 fF on d1, and the summing node crossed the DAC in met2 with 1.12 pF to ground.
Magic also counted the met4 over each C_int unit as about 80 fF across C_int. The op-amp's
trunks, Cc and Rz now sit beside its rows (o1 30 fF, d1 22 fF), the summing node runs in met4
(0.60 pF), and the C_int top plates are contacted over a tenth of their width (177 fF across
C_int in all). The reset lines moved away from the summing node and the cascode bias, which
took the release error from 0.27 to 0.09 LSB. The extracted core then gave 76.7, 85.0 and
67.7 deg at tt, ss_cold and ff_hot (commit 2d661f9, schematic of the bias).

Extracted core too slow to simulate
-----------------------------------
Magic extracts each finger of the DAC's reference and fixed part as its own transistor, so
the extracted core held about 1,470 MOSFETs against about 210 in the schematic. A ramp at tt
took 322 s against 19 s, and a trim run about 16 minutes, which put the mismatch runs of the
trim far past the CI budget. The make target now merges parallel fingers of equal terminals,
length and finger width into one multi-finger device (layout/merge_fingers.py) and drops the
supply dummies, keeping every extracted capacitor. The merged netlist gives the same ramp as
Magic's (slope 0.077438 against 0.077432 V/us, INL 0.0948 against 0.0949 LSB at tt) in 37 s.
A deck run by hand must set ngbehavior=hsa, as signoff's runs do. Without it a multi-finger
device of the kit carries 1.8 times less current than its fingers apart.

Reset kick graded as ramp INL
-----------------------------
On the extracted core the ramp at code 30 is 0.9% slow and still above 0.4 V when reset
closes, and the INL fit took the switch's kick at the closing edge as 0.53 LSB. The fit now
ends one clock cycle before reset closes, and the ramp bench gives 0.095 LSB.

Trim law centred on the schematic
---------------------------------
The wiring capacitance across C_int (177 fF) slows the extracted ramp by 0.9% at every corner,
so the nominal trim code at ss_cold rose from 58 to 60, the end of its allowed window. With a
reference of 334 fingers the 20 mismatch samples at ss_cold still reached code 63 while those
at ff_hot kept five codes above 0. The reference now has 332 fingers (four of its places in
the array's middle row are dummies), which moves the law to I_nom x (0.867 + 0.00482 x code),
-13.3% to +17.1%.

Initial condition lost with the summing node's port
---------------------------------------------------
Once the summing node became a port of the ramp core, its name in the whole-circuit deck
changed, and ngspice ignored the deck's initial condition on it with only a warning. The
integrator started open as in the first whole-circuit run, and conversions at tt read 8.5
codes high. The initial condition names the port's net, and the command benches now fail on
an initial condition that names no node.

Low codes crowded by the comparator's start
-------------------------------------------
The first model bench (schematic comparator, extracted core, tt) gave 3.4 LSB of model INL
over the raw codes. An input above the ramp's starting level decides on the overdrive it
already has in hold, faster than on the ramp, so raw codes 1 to 5 fell within 2 LSB of input.
These are the codes of the ramp's first 50 ns (its start delay, the comparator's delay and the
synchroniser), so no pedestal could move them. The count now starts 8 cycles into the ramp and
a comparator seen high before it reads UNDER. Every raw code from 1 to 1023 is then a crossing
on the settled ramp, and the model INL is 0.19 to 0.37 LSB, with zero-input codes of 12 to 13
(run of commit ea93da1).

Default delay of the co-simulated logic
---------------------------------------
The d_cosim instances of the whole-circuit and logic decks kept the model's default output
delay of 1 ns, so RAMP started 1.2 ns after its clock edge and the transistor conversions read
0.12 code late against the model. Both instances now set delay=100p, as the bridges do, and
the lag is 0.3 ns.

Unequal gate capacitance in the comparator
------------------------------------------
The pedestal pair puts 3.88 um2 more MIM area on the VIN-side gate than on the RAMP-side one,
so k was 0.3% lower for the input than for the ramp. The trip moved by 2.4 mV over the full
scale, and once the model took the comparator's offsets, the trim procedure set the ramp 0.48%
slow at ss_cold and ff_hot to correct the code gain. The RAMP side's attenuation capacitor is
now larger by that area, the offsets of the three levels agree within 0.4 mV at every corner,
and the trimmed slope errors are back to -0.07% and +0.08%.

Phase margin of a loop with positive feedback
---------------------------------------------
The loop-gain decks read about 241 degrees of phase margin from a test loop with positive
feedback, which would pass the 60 degree limit. The op-amp and auto-zero decks now measure a
loop only when its loop gain is positive at the lowest frequency, and print no margin
otherwise.

Slow comparator edge at the logic
---------------------------------
The common-source stage slews slowly, and the single output inverter gave the logic a 5 ns
rising edge. The logic's input bridge switches at 0.65 of the supply, 1.3 ns after the half
supply at which the comparator bench times the delay, so the transistor conversions read up
to 0.13 code late against the model. Two short inverters now square the edge to about 50 ps.

Input noise over its stretch limit
----------------------------------
With the ramp's part the noise bench gave 423.8, 366.6 and 512.4 uV rms at tt, ss_cold and
ff_hot against 250 uV. Three parts were of similar size at tt: the ramp (228 uV), the gates as
sampled at the end of auto-zero (244 uV, mostly the preamplifier's own noise in its unity-gain
loop, as kT over the RAMP-side gate's capacitance) and the preamplifier at the decision
(259 uV). Three attempts were made on a branch from commit 3040ad0, before the count's lead,
each judged by ``signoff sim signoff/inuslope.toml noise comparator azloop convert`` at the
three corners. None is kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - Cost
   * - 1: input, attenuation and pedestal capacitors doubled in area at the same k
     - 379.0
     - 332.4
     - 455.9
     - MIM area 2,320 to 4,640 um2, twice the load on the column and the ramp, op-amp phase
       margin at ff_hot 67.7 to 63.1 deg, ramp INL at ff_hot 0.205 to 0.270 LSB
   * - 2: as 1, with six tail units (15 uA) and the pair and mirror 1.5 times wider
     - 361.9
     - 316.9
     - 434.8
     - comparator 14.0 to 19.1 uA at tt and 20.3 uA at ff_hot, over its 20 uA budget
   * - 3: as 2, with about 0.3 pF on the preamplifier's output to narrow its band
     - 274.5
     - 247.1
     - 318.8
     - 35 ns more comparator delay, and the zero input read as UNDER at ss_cold

Attempt 3 failed because the comparator leaves auto-zero high and the logic then read UNDER
18.8 ns after az fell. UNDER is now read at the end of the count's lead (design review R16),
but the lead of 8 cycles covers the ramp's start and a comparator delay of at most 50 ns, so a
load that adds 35 ns would again crowd the first codes. The remaining large part is the ramp's
(232 uV after attempt 2), from the op-amp's input pair and load in the preamplifier's band and
from the 2.5 uA bias sink of the DAC reference. A quieter sink (a 16/16 device or a
series-parallel stack) moved the DAC current by -5.4% or +2.8%, which the trim range cannot
take. The gains of attempts 1 and 2 are 11 to 15% and leave the row far from its limit, so the
design keeps its smaller capacitors and current and the row stays unmet (stretch).

Row of columns
--------------

The notes below come from the row's blocks and benches. Figures are from the schematic, with
the ramp core extracted, at tt unless a corner is named.

Class-A line driver
~~~~~~~~~~~~~~~~~~~
A first driver with a 250 uA class-A output, 265 Ohm to the line and an 8 pF Miller capacitor
had 70 to 80 degrees of margin, but with 256 columns its start error was 2.05 LSB at 200 ns,
its INL 0.70 LSB, and a row's level differed from the last by 2.15 LSB. The line settled with
C_L times (1/gm + R_iso), about 83 ns. A push-pull output, whose NMOS is driven from a
tenth-size replica of the PMOS and so adds twice the PMOS gm, with 100 Ohm to the line and a
3.5 pF Miller capacitor, brings the start error to 0.10 LSB.

Line driver ringing with one column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With one column at ss_cold the line rang by about 0.4 LSB at 165 MHz at every ramp start,
while the loop bench reported 98 degrees. The 1.2 kOhm nulling resistor made a pole with the
drive node that left the loop 1.7 dB of gain at -180 degrees. About 500 Ohm leaves 16.5 dB of
gain margin, and the loop bench now also rejects any loop gain above 0 dB beyond twice the
crossover.

Column bias as a diode
~~~~~~~~~~~~~~~~~~~~~~
Twelve diode-connected units on the columns' tail line met the start-up and the current
match, but a bright row's inputs falling in hold pulled the tails down and the line with them
by 7.1 mV (9.3 mV at ss_cold), and it took 2.2 to 2.4 us to recover. A dark column in a bright
row then crossed 0.57 LSB early. The column bias is now a follower, held by four sense units
in a loop, which recovers about twenty times faster (0.12 LSB). Its first mirror read 2.7%
low at ss_cold, because the PMOS diode sat at 1.2 V of source-drain voltage against 0.2 V on
the sense side. Level shifters on the diode side bring it to 1.1%.

VREF loaded by the columns
~~~~~~~~~~~~~~~~~~~~~~~~~~
With 256 columns' auto-zero switches and pedestal drivers on the VREF pin, VREF dipped 18 mV
at the start of auto-zero and was still 5.5 mV low at its end, so the ramp started about 7 LSB
above the level the columns stored. The columns now take their reference from a buffer of
VREF on a line of their own (column reference), and VREF moves by under 10 uV. Its first
version, with a short PMOS mirror on the pass gate, ended auto-zero 1.8 mV off, and a mirror
whose halves sat at different drain voltages gave 10 mV of offset at ff_hot. A 0.5 um mirror
with a replica-set gate level and 2 um pass fingers brings these to 0.2 mV and 6.2 mV.

Columns' release kicking the line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
256 columns releasing auto-zero knock the line down by about 25 mV, and a 4-cycle hold left
the reset ramp starting on a recovering line while the signal ramp did not. A 20.5 LSB input
read 20.345 LSB, and in mismatch samples the line's INL near the ramp's start reached 1.1 LSB.
The hold before the reset ramp is now 32 cycles, and the input reads 20.491 LSB.

Row bench with an analog clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the control's clock from an analog pulse source, as in the single column's decks, a
double-sampled row of the reduced row took about 5 minutes on an idle core, and the array
bench at one corner with its samples ran 14.6 minutes on 8 cores. Each clock edge is a
breakpoint for the solver, and ngspice also lowers trtol to 1 when XSPICE devices are present.
The clock now comes from a digital oscillator, since it reaches only the control, and the row
decks set xtrtol back to 7. A row takes about 100 s, and the crossing times moved by 0.003 ns.

Row ramp bench artefacts
~~~~~~~~~~~~~~~~~~~~~~~~
The first row ramp bench read a lag of 7.7 LSB along the line and a recovery error of 42 LSB.
The lag was taken from each tap's start time, which also holds the difference of the taps'
reset levels, and it is now taken where the two best-fit lines pass one level (0.54 LSB). The
recovery compared the line inside the next auto-zero with its level outside it, and the
columns' inputs stayed 0.85 V low through the next auto-zero. It now compares the line where
each row's reset ramp starts, with the inputs back at the reset level between rows.

Whole row through d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~~
The whole row's control, with 256 comparator inputs and 12 more, crashed ngspice at its start,
with the Verilator library and with Icarus alike. Models of up to 204 inputs ran and one of 252
crashed. The whole-row run therefore keeps the eight-column control on the last eight columns
and reads the other 248 columns from their crossing times, which is where the fixed-pattern
noise is taken in any case.

Line level judged against 1.2 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the columns in auto-zero and the ramp in reset, the line sits 1.44 mV below 1.2 V at tt,
since the DAC current (1.56 uA) flows from the summing node to RAMP through the reset switch.
A start-up bench that held the line to 1.2 V itself would never have seen it settle, and one
that held it to its own level at the end of the run could not see a line that never arrives.
The start-up bench now takes each line's level from the operating point of the powered row in
the control's reset state, and prints the line's distance from 1.2 V beside it.

START through two flops
~~~~~~~~~~~~~~~~~~~~~~~
With START synchronised, a START that is high in the last count of the signal ramp or in DONE
reaches the phase flops in idle, two edges later, and starts the next row. The row testbench
first failed in the case that drops a held START after DONE: a row started while the bench
took the control for idle, since idle and auto-zero now drive the same outputs. The datasheet
states the rule, and the testbench models the synchroniser, runs the row that such a START
starts, and fails an idle cycle in which the control took START.

First row with every input back at once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first bench of the first row after power-up returned all 256 inputs to their reset level
in 100 ps, on the clock edge where the second row's auto-zero begins. With a 2 ns longest step
ngspice stopped there on a time step too small, in the supply's branch. The inputs now return
in 1 ns, half a cycle after that edge, as a row select would move them.

Column bias loop at slow, cold and high supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At the range crossing of ss, 1.9 V and -20 C the column bias's follower loop had 56.8 degrees
of phase margin with no column on its line, against 63.4 at tt. Two more decoupling units (22
pF in all) lower its crossover, and the margin there is 62.9 degrees.

Column bias loop read through a voltage break
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The column bias loop was read with a voltage source alone across its break at the follower
gates, and gave 68.8, 67.6 and 76.1 degrees (tt, ss_cold, ff_hot) with no column on its line.
The note above was read the same way. A voltage break is exact only where the driving node's
impedance is far below that of its load. Above the Rz-Cz zero the sense node sits near the
impedance of Rz in parallel with the mirror's output, and the two 20/0.5 follower gates load
it. The source took that load off the node, and a pole near the crossover with it. Read at the
same break by double injection, the same deck gives 33.0, 37.3 and 41.0 degrees. On the row's
wiring the margin rises with the columns' tail gates on the line: 33.5 degrees with no column,
50.1 with eight, 79.8 with 32 and 116.5 with 256 at tt, and at the crossing of ss, 1.9 V and
-20 C 27.5 with none and 117.8 with 256. The circuit is unchanged, since the row's 256 columns
keep over 100 degrees. The bench reads the loop by double injection on the row's wiring with
none, one, eight, 32 and 256 columns, and the datasheet states the full row's margin and that
a row of eight columns or fewer has less than 60 degrees (``signoff sim`` of bias_loops on
commit 6643140, schematic).

Saturation margin of the bias units at the low-passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The saturation rule of 50 mV is stated at ss_cold, where every biasing device of the row's
head keeps 79 mV or more. At the 1.7 V crossings with low resistors (ss at -20 C, and ff at
85 C) the cascoded 8/8 unit sinks keep 23 to 27 mV, in the op-amp, the line driver, the column
bias and the column reference alike: their cascode gates sit a resistor's drop above nb, and
that drop falls with the resistor. The sinks stay in saturation and every other row holds at
those crossings. Raising the bias resistor would move every block of the signed-off single
column, so the case is listed here and in doc/crossings.rst rather than mended.

Row on real rails
-----------------

Transistor group on the head's outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first group of transistor columns was placed at tap 0, on the line driver's output and
the column bias and reference outputs themselves, for the row's first columns. The operating
point then needed source stepping, and 20 ns of a row took over a minute of one core against
13 s with the group at tap 1, where the columns sit behind their section as every other lump
does; a crosstalk row ran past its 30 minutes. The groups sit at taps 1, 4 and 8.

Crosstalk against a quiet row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The crosstalk bench held its victims against the same columns with the rest of the row at
300 LSB, whose tails still slide with the ramp while the victims decide. With the rest of the
row dark (decided some twenty cycles before the victims) as the reference, and the victims at
the head end, mid-row and the far end on the rails, the figure at tt rose from 0.045 to
0.10 LSB (``signoff sim signoff/inuslope_array.toml crosstalk --corner tt`` on the rails'
commit 7dd1ddf, schematic columns, extracted core), within its 0.5 LSB.

Ramp INL in rows where the columns decide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Read over every solver point, as the locked INL rows read the ramp at the chosen code, the
line in a flat dark or bright row deviates from its best-fit line by 1.4 to 2.0 LSB at the
first and the last tap at tt, against 0.5 allowed: each section's copy stands for 26 to 32 columns that decide at one
instant, and each such decision kicks the line by up to 2.8 LSB for about 0.1 ns, a train of
spikes a nanosecond apart while the row decides. Read at the count's clock edges the same
rows give 0.21 to 0.64 LSB, the largest where a spike falls on an edge in the bright row, and
through a first-order filter at the preamplifier's band (9 ns) 0.36 to 0.48 LSB. The kicks
of simultaneous decisions are real, and the crosstalk row judges what they do to a column
deciding among them (0.10 LSB); the copies' single instant makes each spike up to 32 times a
column's. The locked INL rows keep the ramp at the chosen code, where no column decides
(0.10 and 0.14 LSB), and the rows in which the columns decide stand as their own rows,
row_inl_first_deciding and row_inl_last_deciding, unmet and listed in signoff/pending.

The first attempt looked at the kick's path. In a dark row at tt stopped after its crossings
(the array bench's deck on commit c9568c1, run by hand with the rails' mid-row nodes saved),
mid-row VSSA jumps by about 3.3 mV and VDDA dips by 3.7 mV for some 30 ps as that section's
copy decides, the ramp-side gate follows VSSA through its attenuation capacitor, and the line
follows the gate: 2.6 LSB from a straight line over cycles 30 to 60 of the signal ramp. With
100 pF of MOS decoupling between VDDA and VSSA at each section's tap (about 370 um2 of gate a
column, under the straps) the rails' jump halves and the line's deviation falls to 1.1 LSB, at
channel lengths of 10 um and 1 um alike. That is still over 0.5 LSB, so the decoupling was not adopted.

The second attempt quadrupled it: 400 pF a section (about 1,500 um2 of gate a column, nearly all
the area under the two straps) leaves 1.2 mV of jump on VSSA and 0.67 LSB on the line, the
same deck and window. The returns fall off because the rest of the kick reaches the gate inside
the column, whose pair's drain swings at the decision, and it does not scale with the rails'
capacitance. Neither attempt was adopted.

The third attempt tried the column's own kick-back: a cascode on each side of the preamplifier
pair, its gate on the column reference, so the pair's drains hold still when pout swings. In
the same short dark row it left 2.3 LSB on the line, 1.0 LSB with 100 pF of decoupling a
section, much as without it, so the pair's drain is not the path. What moves the line is the
rails' jump under each decision: the output inverters and their load draw some 17 fC a column
from VDDA to VSSA in tens of picoseconds, and the ramp-side gate follows VSSA through its
attenuation capacitor. The cascode was not adopted. A fourth trial, the same deck with the comparator's three output
inverters on an ideal logic supply, took VDDA's jump away (0.07 mV) but left 2.5 mV on VSSA and
2.2 LSB on the line: the second stage's output, which swings the whole supply at the decision,
couples into VSSA through its drain junctions and wire load, 27 columns at once. The kick is a
property of the column's decision edge on its analog ground; holding the row's ramp INL in a
flat scene within 0.5 LSB needs that edge slowed or kept off VSSA, with local decoupling beside
it, and is left open.

Whole row's operating point mapped one level too deep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The whole-row bench maps each section's copy onto its 32 columns as a .nodeset. A copy names
every node of the comparator's core flat, but the comparator itself joins its core's auto-zero
ports, so pout and cso are the comparator's nodes, not its core's. ngspice warned of 512
nodesets on nodes that do not exist and ignored them; the dark row still ran to its end in about
37 minutes (commit 31adc6e), and the bench, which fails a run on any such warning, stopped
before the bright row. The mapping now names those two nodes one level up.
