Design review
=============

The plan was reviewed before design work by reading concrete failing cases through it. A second
review of the plan added S1 and S2. T1 was found by simulating the trim over mismatch, R10 to
R14 were added to the review after it, R15 came from the first model bench, R16 from the noise
work and M4 from a reading of the datasheet. Each case below names the run or test that now
covers it. Figures are from the runs listed in the README, on the extracted ramp core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold, preamp gates auto-zeroed to their own drains sit near 0.89 V, and a
       full-scale input pulls them below one NMOS Vgs, so the pair cuts off.
     - blocking
     - Gates auto-zeroed to VREF, k near 0.4, one NMOS tail. The preamp's offset is stored on
       its RAMP-side input (unity feedback during auto-zero), and the common-source stage is
       auto-zeroed as well.
     - comparator bench at zero, mid and full scale at every corner, with vds_margin_mv; rows
       cmp_offset_sigma, cmp_offset_mid_sigma, cmp_offset_full_sigma and cmp_converts over 30
       samples at tt and ss_cold.
   * - R2
     - A small offset on the tripped side holds cmp high through hold, and an edge-triggered
       latch then reads 1023 with OVER.
     - blocking
     - Designed pedestal of about 14 LSB on the VIN-side gate as az falls, a level latch at
       the first synchronised count with cmp high, UNDER when cmp is high at the end of hold.
     - comparator bench (pedestal_lsb, delays); rows zero_code (10 to 30) and above_reset of
       the convert bench; logic bench cases with cmp high from hold.
   * - R3
     - Three whole conversions on about 570 devices take 13 to 21 minutes a corner.
     - blocking
     - Fixed part of the DAC as wide devices, conversions run in parallel from the reset
       operating point and read at VALID, one whole conversion at tt only.
     - wall times of the convert bench and of CI, in the README.
   * - R4
     - The last bit decision can leave a whole step, -0.77% with the other terms.
     - serious
     - The search ends by comparing c and c + 1 and keeping the nearer. Four inputs a quarter
       LSB apart near 10% and near 90%.
     - tests/test_trim.py (exact codes 32.9 and 40.2 give 33 and 40, both orders, a bowed
       ramp, garbled codes); trim bench prints the slope error at trim_code - 1 and + 1.
   * - R5
     - Cap high at ss_cold and a shunt beside IREF push the needed trim past code 63.
     - serious
     - 30 x 30 um MIM units, DAC law of -13.3% to +17.1% (0.867 + 0.00482 x code), centred
       on the extracted corner spread, IREF with 1 GOhm beside it.
     - row trim_range (codes 3 to 60). On the extracted core the search picks 57 at ss_cold
       and 5 at ff_hot, and 55 to 61 and 4 to 8 over 20 mismatch samples.
   * - R6
     - A 7.2 kOhm reset switch leaves RAMP rising through hold after a full ramp.
     - serious
     - PMOS-dominant gate, 8/0.15 PMOS with 4/0.15 NMOS, about 1.8 kOhm at ss_cold.
     - row reset_recovery (reset_error_lsb at most 0.1 LSB, every corner).
   * - R7
     - With a zero-input code of 5, inputs near full scale cross after the 1024-count window.
     - serious
     - The count stays 10 bits. "All 1024 codes" are the raw codes, reached by inputs from
       above the reset level to full scale. With the count's lead of R15, every raw code from
       1 to 1023 is a crossing on the ramp.
     - model bench, rows model_missing_codes (every raw code 1 to 1023 has a width) and
       model_inl at every corner.
   * - R8
     - At tt a trimmed slope of -0.6% and a 100.5 LSB input give an error of 1.5 codes.
     - serious
     - Inputs of 20.5 and 80.5 LSB, trimmed slope within 0.3% at tt.
     - rows convert_tt and convert_all; the trimmed slope at tt is -0.12%.
   * - R9
     - The op-amp's first stage was said to lack headroom at ss_cold.
     - not a fault
     - The plan's PMOS diode levels were those of short devices. A 4/1 pfet_01v8 diode at
       2 uA drops 1.09 V at tt and 1.18 V at ss_cold, so the mirror uses L = 0.5 and the
       pair keeps 62 mV above vdsat at ss_cold.
     - margins bench, Vds - Vdsat of every device of bias, op-amp, DAC and ramp core at
       output levels 1.2, 0.8 and 0.4 V, row vds_margin at ss_cold.
   * - S1
     - A pixel whose signal arrives 300 ns after az falls is still at its reset level when
       the ramp passes the pedestal, and reads as zero with no flag.
     - serious
     - Input SETTLE keeps the control in hold while high (through a two-flop
       synchroniser). Output HOLD marks the window in which VIN may move.
     - logic bench (settle held 10 cycles gives a 12-cycle hold); row late_input of the
       convert bench at tt, a transistor conversion whose input falls 300 ns into hold.
   * - S2
     - A 5 kOhm switch cannot settle the ramp in the 65 cycles between back-to-back
       conversions, and no row checked it.
     - serious
     - R_on near 1.8 kOhm at ss_cold, under the 3 kOhm asked.
     - row reset_recovery, 0.1 LSB at every corner.
   * - T1
     - Mismatch scatters the untrimmed slope by about 3% (one sigma), so 5 of 10 samples at
       ss_cold and 1 of 10 at ff_hot need a code past the end of the first law.
     - blocking
     - The bias sink and its reference set the spread. Every NMOS mirror unit is 8/8, the DAC
       grew with the law, and the law spans -13.3% to +17.1%.
     - rows slope_trimmed_mismatch (20 samples at ss_cold and ff_hot) and dac_spread (20
       samples at tt).
   * - R10
     - An 80.5 LSB input reads 82 when quantisation, 0.3% of tt slope error, INL and the
       pedestal rule's delay difference all add.
     - minor
     - None beyond keeping the tt slope within 0.3%. The delay differs by 0.02 code between
       zero and mid scale.
     - row convert_tt, and the comparator bench printing the delay at zero, mid and full
       scale.
   * - R11
     - A slow reset switch leaves millivolts on RAMP when az falls after a full ramp, and a
       long SETTLE hold lets all of it reach the code.
     - serious
     - The switch of S2, about 1.8 kOhm at ss_cold.
     - row reset_recovery, 650 ns after reset closes, at every corner and over the trim
       bench's mismatch samples.
   * - R12
     - A sample needing code -0.6 is stopped as out of range, although code 0 leaves 0.43%.
     - serious
     - At either end the procedure keeps the end code when its estimated error is within
       0.4%, returns it flagged (trim_at_end), and stops only beyond that.
     - tests/test_trim.py (exact codes -0.6 and 63.6 return the end code with the flag, -0.9,
       63.9, -3 and 70 stop), row slope_trimmed_mismatch.
   * - R13
     - Input noise of 0.43 to 0.59 LSB rms scatters the tester's slope estimate by 0.05% rms
       with four conversions an end.
     - serious
     - The noise estimate must include the ramp, and the procedure must take the number of
       conversions an end as a parameter.
     - row input_noise with the ramp's part, from benches/noise_bench.py (known answers in
       tests/test_noise_estimate.py); tests/test_trim.py (0.5 LSB rms of synthetic noise, the
       scatter falling as one over the root of the conversions, and the noiseless code kept
       at 64 an input).
   * - R14
     - The extracted tt convert bench runs past its 4-minute budget.
     - serious
     - The DAC's parallel fingers are merged in the extracted netlist, and the bench takes
       121 s at tt, so idd_ua still comes from one whole conversion.
     - run times per bench and corner in the run times document.
   * - R15
     - Inputs above the ramp's start level decide on the overdrive they already have in hold,
       so raw codes 1 to 5 fall within 2 LSB of input and the model's INL over all raw codes
       is 3.4 LSB at tt.
     - serious
     - The count starts 8 cycles (80 ns) into the ramp, past its start delay (about 10 ns),
       the comparator's delay (at most 40 ns) and the synchroniser. A comparator seen high
       before the count reads UNDER. Zero-input codes drop by 8, to 12 to 13.
     - rows model_inl, model_missing_codes and zero_code; logic bench cases with cmp forced
       high in the last two cycles of the lead.
   * - R16
     - The comparator leaves auto-zero high, and the logic read UNDER 18.8 ns after az fell.
       At ss_cold it fell in 13.1 ns, and any load that slowed it by 6 ns read a zero input
       as UNDER.
     - serious
     - UNDER is read only at the last edge of the lead, so the comparator has the hold and
       the lead (120 ns) to fall.
     - logic bench case with cmp high from auto-zero until 45 ns into the ramp; row
       zero_code at every corner.
   * - M4
     - The datasheet stated neither the wait before the first conversion nor the load allowed
       on RAMP.
     - minor
     - Stated in Operation and the pin table.
     - first_row starts 20 us after the supply; opamp_pm's bench loads RAMP with 1.6 pF.

Row of columns
--------------

The plan's column array was reviewed the same way, and R17 to R21 came from that review. U1 to
U3 were found by simulating the reduced row, and P1 and P2 are repairs of checks that the
single column already had, and P3 a repair of one of the row's. R25, R26 and R29 came from a
review of the landed row and of the plan changed after it, with the minor findings M1 to M3.
R22 to R24, R27 and R28 came from the same reviews and put the row on real rails. Figures are
from the array runs named in the README, with the ramp core extracted and the other blocks from
their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R17
     - With 161 pF of row on RAMP the ramp op-amp has 17 degrees of phase margin (tt), and
       within 100 uA an output stage reaches a 100 ns time constant, so a zero input's
       crossing still sees 2 LSB of the ramp's start.
     - serious
     - A line driver takes over the core's integrator loop from the summing node, with
       both inputs at VREF. Its push-pull output gives 8 to 11 mS at about 190 uA a side,
       and 100 Ohm between its output and the line holds the output pole's lag for any
       load. A follower was not possible, since no input pair stays in saturation from
       0.4 to 1.2 V at 1.7 V. The core's own op-amp output is tied to VDDA.
     - rows line_pm (five states with 1 and 256 columns), row_inl_first, row_inl_last,
       row_lag, row_reset_recovery and driver_current at every corner.
   * - R18
     - 256 tails on the nb of the DAC reference and the op-amp take 22 us to start, and a
       bright row kicks nb by about 0.3 mV, moving the slope by 0.6%.
     - serious
     - A column bias block gives the tails a line of their own, held by a follower loop
       with 22 pF of decoupling. nb only reaches the gates of its reference sinks.
     - rows row_kick (nb moves 12 uV with a bright row), row_startup, column_bias_pm and
       row_flat_bright; the planted fault columns_on_core_nb.
   * - R19
     - A fixed pedestal overflows a 64-count reset conversion at gain 4.
     - serious
     - Not built yet: the gain modes come with the noise work.
     - a pending item (gain_modes).
   * - R20
     - Double sampling pays the decision noise twice, and the ramp's part is common to the
       row.
     - serious
     - Not built yet: the double-sampled noise estimate comes with the noise work.
     - a pending item (row_noise).
   * - R21
     - A whole row of 9,700 devices takes about an hour a corner.
     - serious
     - CI simulates a reduced row: the real head, line and rails, sixteen transistor columns
       in three groups and the other 240 as scaled copies, one a section. The control's clock
       comes from a digital oscillator, which cut a row from about 5 minutes to about 100 s.
       The whole row is the make target row-full, outside CI: its operating point comes from
       the reduced row's first transient point mapped onto it as a .nodeset, and its dark and
       bright rows run one after the other, each group of the reduced row held against the
       whole row's columns at its place.
     - the array bench's run times (doc/run_times.rst); the whole row's run on commit 96ac680
       (make row-full, tt): every group within 0.0028 LSB of the whole row, dark and bright.
   * - U1
     - With 256 columns on the VREF pin (1 kOhm), VREF dips 18 mV as auto-zero begins and
       is still 5.5 mV low when it ends, so the ramp starts about 7 LSB above the level
       the columns stored (tt).
     - serious
     - A column reference block buffers VREF onto a line of the columns' own, with 100 pF
       of decoupling. VREF now moves by under 10 uV.
     - rows column_ref_pm and row_startup; the row rows at every corner.
   * - U2
     - 256 columns releasing auto-zero knock the line down by about 25 mV, 40 ns before the
       reset ramp starts. The reset conversion starts on a recovering line and the signal
       conversion does not, so a 20.5 LSB input read 20.345 LSB from crossing times (tt),
       and in mismatch samples the ramp's INL near its start reached 1.1 LSB.
     - serious
     - The hold between auto-zero and the reset ramp is 32 cycles (ReleaseCycles). The same
       input reads 20.491 LSB.
     - row logic bench (phase lengths); rows row_convert_tt, row_convert_all and
       row_inl_first.
   * - U3
     - A capacitively coupled line buffer, reset once a row, would store the line's level
       while it still returns from the previous row's full ramp.
     - serious
     - Not built: the driver takes over the integrator loop instead (R17), so the row
       control has no line reset.
     - row_reset_recovery at every corner.
   * - P1
     - The convert and logic decks read a flag as ``let flag = level > vhalf``, which
       ngspice takes as ``let flag = level`` with its output sent to a file named vhalf, so
       the flags printed the pin's voltage.
     - minor
     - Flags compare with gt.
     - tests/test_deck_measure.py (flags of exactly 0 or 1 at pin levels of 1.3 V and
       0.5 V, no stray file, a missing pin fails).
   * - P2
     - The README's routed-logic slacks differed from a clean clone's. They were those of
       the control before its UNDER change, so they were stale rather than varying. The
       closest path at the fast corner was the reset synchroniser's removal check on the
       count flops, 0.11 ns.
     - minor
     - The flow repairs hold and removal to 0.2 ns, which gives 0.24 ns there. The slacks
       repeat from run to run: three runs at the old 0.1 ns target (two on four threads, one
       on one) gave equal figures, and so did two runs at 0.2 ns.
     - the flow bench's rows at every CI run.
   * - P3
     - A voltage source alone at the follower gates left out their load on the sense node,
       overstating the column bias loop's margin with few columns.
     - serious
     - Read by double injection on the row's wiring.
     - column_bias_pm_row and four short-row rows.
   * - R22
     - Every row bench sat the columns on node 0 and on a supply of their own, the driver on
       another, and referred the columns' tail line to the head's ground: the row's 3.5 mA
       on a strap fed from the head would lift the far ground by about 20 mV.
     - serious
     - VDDA and VSSA run along the row as met5 straps 40 um wide (about 3.5 Ohm end to end at
       tt, on the kit's metal model), fed at both ends: the top has supply pins at the head
       and at the far end. Every row bench feeds one VDDA and one VSSA at both ends, and
       meters the head, the driver, each section's copy and each group of transistor columns
       through 0 V sources. Straps this wide hold the tails with the landed follower.
     - rows tail_current (array bench, dark and bright rows, every corner) and
       tail_current_short (row_kick, every corner); the planted fault rail_strap_narrow (the
       straps at a tenth of their width, 10.9% at tt, caught by tail_current_short); the
       first-row bench with the far ground 3 mV above the head's (shading_ground_offset).
   * - R23
     - The flat-bright row shared the reset conversion's kick with its reference, the
       crosstalk reference put the other columns at 300 LSB, a lone column's absolute result
       was not judged, no row held a dark column in a bright row, and the ramp's INL and lag
       came from a row in which no column decides.
     - serious
     - Scenes are victims inside the two flat rows: two bright columns in the dark row and
       two dark ones in the bright row, mid-row and at the far end, each held against the
       same column in the other row. The crosstalk bench holds its victims against the same
       columns with the rest of the row dark. The ramp's INL and lag are read in both rows,
       at the first and the last tap. The INL there misses its 0.5 LSB: the copies'
       simultaneous decisions kick the line for about 0.1 ns (doc/design_failures.rst).
     - rows scene_dark_in_bright, row_flat_bright (the bright column in the dark row, with
       its goal of 0.25 LSB as a stretch row), crosstalk, row_lag;
       row_inl_first_deciding and row_inl_last_deciding (unmet, signoff/pending);
       tests/test_row_scenes.py.
   * - R24
     - The fixed-pattern noise came from eight columns at the last tap on one line, tail and
       reference node, so no shading could appear.
     - serious
     - Sixteen transistor columns in three groups: six at the first tap, five mid-row and
       five at the last tap, the copies filling each section. The fixed-pattern noise is the
       spread over all sixteen in each mismatch sample.
     - rows column_fpn_dark, column_fpn_bright (and their own limits), shading_dark and
       shading_bright at every corner; tests/test_row.py (groups, shading).
   * - R27
     - A flat 900 LSB row judged within 1 code of its input would fail on the trim's
       residue alone (up to 0.27% of slope, 2.4 codes).
     - serious
     - Each bright result is held against its input times the nominal slope over the slope
       measured at its own tap in the same row; absolute results are judged at 20.5 LSB.
     - rows row_bright_tt and row_bright_all; tests/test_row_scenes.py.
   * - R28
     - Rails fed at both ends put the worst ground rise mid-row, where no transistor column
       sat, and a first-to-last shading cannot see a symmetric bow.
     - serious
     - A transistor group sits mid-row (tap 4), every copy is metered, and the shading is
       the largest difference of a group's mean from the mean of the three. The tail-current
       budget is judged on the worst section against the first tap's columns.
     - rows shading_dark, shading_bright, tail_current, tail_current_short and
       shading_ground_offset.
   * - R25
     - The line loop bench judged the phase margin alone. The ringing found on the way (0.4
       LSB at 165 MHz with one column at ss_cold) came with 98 degrees of margin, the
       driver's saturation margins were printed and not judged, the column bias and column
       reference had none, and no row bench ran one column or the crossings of the ranges.
     - serious
     - The line bench also judges a gain margin of 10 dB in its ten cases: the highest loop
       gain above the crossover wherever the phase is past -180 degrees, or any loop gain
       above 0 dB beyond twice the crossover. A short deck runs the head, the line and one
       column through both ramp starts, and the line's ringing is what a local quadratic over
       40 ns leaves of it from 30 to 150 ns after each start. Every device of the driver, the
       column bias and the column reference is held 50 mV above its saturation voltage at
       ss_cold. The row's short benches run at the range crossings.
     - rows line_gain_margin, line_ring (every corner), driver_vds_margin,
       column_bias_vds_margin and column_ref_vds_margin (ss_cold); the planted fault
       driver_nulling_resistor_high (the 1.2 kOhm nulling resistor, caught by line_ring);
       doc/crossings.rst; tests/test_ring.py and the gain margin cases of
       tests/test_deck_measure.py.
   * - R26
     - The start-up bench held reset and auto-zero high from power-up, but the control left
       reset with az low and raised it only on START, so the columns' gates floated until
       the first row, and the bench judged each line against its own level at the end of the
       run.
     - serious
     - The control keeps az high from reset and between rows. The start-up bench drives az
       and reset from the logic supply as the control's reset outputs, and judges each line
       against its level at the operating point of the powered row in that state. A second
       bench powers the reduced row up with the control in d_cosim, takes START 20 us after
       the supply reaches 90%, and holds the first row against the one after it.
     - rows row_startup (every corner) and first_row (tt); the row logic bench (az in reset
       and in idle); tests/test_row_decks.py (a line short of its operating-point level is
       never settled).
   * - R29
     - The CI run took 203 core-minutes, about 102 minutes of wall time on two cores, and the
       row's new benches would add to it.
     - serious
     - Solver steps set per bench from a comparison of its figures at two steps: the trim
       bench's mismatch samples, which judge the slope alone, and the array bench's samples
       and the first-row bench, which judge spreads and differences, take a 2 ns step. The
       crosstalk bench keeps 0.5 ns, since its figure moved at 2 ns. The start-up bench steps
       at up to 20 ns once the supply is up. .ci/run samples every process's CPU time and
       prints it by bench and corner beside the shell's total.
     - doc/run_times.rst, from the CI run named in the README; tests/test_run_times.py.
   * - M1
     - An asynchronous START that reaches the phase flops on either side of an edge leaves az
       low for a whole row.
     - minor
     - START passes two flops, as RST_N and SETTLE do.
     - row logic bench cases with START raised 1 ps before, at and 1 ps after a rising edge.
   * - M2
     - The datasheet stated neither the read window of a row nor that a reset clears the
       held row.
     - minor
     - Both are stated in its Row operation.
     - the row logic bench checks DOUT at every cycle of each case, a reset in every phase
       among them.
   * - M3
     - ``make`` alone built only the single column's cosim library, since the included
       rules came ahead of the default target.
     - minor
     - The default target comes first.
     - tests/test_make.py.
