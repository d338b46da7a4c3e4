Design review
=============

The plan was reviewed before any design work, by reading and arithmetic only. Each fault below was
shown with a failing case, and the plan was changed to carry its fix. A second reading of the plan
later added cases 14 to 17. The last column names the bench or row that covers each case, or says
that the part is not built yet (those parts stand in ``signoff/pending``). The figures in the failing
cases are the reviewers' own arithmetic on the plan, and none of them was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sum_buffer was an emitter follower, so the latch data pair sat at EF level on a clock
       pair also at EF level. The clock device's collector fell below its base and the tail was
       left under 0.1 V at slow.
     - Blocks every PRBS and eye row
     - The sum_buffer is a degenerated gain stage with collector-level outputs. Latch data pairs
       take collector level, clock pairs EF level.
     - ``op`` rows hbt_vce_min and hbt_vce_max at 0 C and 105 C. The ``latch_trim`` bench is not
       built yet.
   * - 2
     - One node x0 fed delay cell 1 at collector level and tap 0 at EF level. Either cell 1 saw
       1.8 V across its pair or tap 0 saturated.
     - Blocks hbt_vce_max, or boost, eye and PRBS
     - vcm at collector level, and every tap takes its input through its own EF pair inside the
       array.
     - ``op`` rows. ``ffe_ac`` prints each tap's delay.
   * - 3
     - A one-pole delay cell of 50 ps loses 5.4 dB and turns only 57 degrees at 5 GHz. The
       best-code eye at slow came out near 16 to 24 mVppd.
     - Blocks boost, eye and PRBS at slow
     - Three or four fast sub-stages a cell, held at tt to 50 +- 5 ps, 90 +- 10 degrees and at most
       2.5 dB of loss at 5 GHz.
     - ``delay_line_ac`` and ``ffe_ac`` print each cell's delay, phase and loss at 5 GHz.
   * - 4
     - With seven equal taps any partial code can cancel the DC gain and report 33 dB of boost.
     - Makes the boost row meaningless
     - The strongest code is the code of greatest boost whose DC gain from x0 to the summing node
       is at least 0.15.
     - ``ffe_ac`` at slow, rows boost and boost_dc_gain.
   * - 5
     - The termination leaves 53 mVppd at x0 at 5 GHz, and a linear array on a 26 to 50 ohm load
       gave 31 to 52 mVppd at the latch.
     - Blocks eye_height at slow
     - A sum_buffer with a gain of 2, and the load sized to the real full-scale current at slow.
     - ``ffe_ac`` prints absolute gain at DC and 5 GHz. Row eye_height at slow is not built yet.
   * - 6
     - The even and odd slicer outputs change 100 ps apart, so no single 2.5 GHz phase centres
       both. The best shared phase left 37 ps at slow.
     - Blocks prbs_errors at one or more corners
     - The first divider gives I and Q. The even demux12 takes I, the odd one Q, and the
       decimator the output that centres it.
     - ``clocking`` prints each stage's margin from each of the four divider start states.
   * - 7
     - A degenerated pair is linear to about 2Vt + R_E I. Code 5 compressed 4.4 dB at 133 mV and
       slow, an error of about 31% of the eye that a linear model misses.
     - Blocks model_agreement
     - Segmented taps of five binary-weighted slices, each with its own switched tail and the same
       I R_E.
     - ``tap_compression`` at codes 1, 5, 10 and 31. Row model_agreement is not built yet.
   * - 8
     - The threshold moved one step for every usable error sample, so its code never settled
       within one step over 2,000 words and every training run timed out.
     - Blocks training_words
     - The threshold has an accumulator like the taps, and convergence is judged on 500-word block
       means.
     - Not built yet (the logic's training and its bench).
   * - 9
     - The DAC sank 21.7 mA against a 16 mA budget, and the dummy current moved the summing node
       by 0.3 V in short reach.
     - Costs margin
     - No dummy. Taps are 2 mA at full scale, the summing node may sit from VCC to VCC - 0.4 V,
       and the sum_buffer restores the CM. Parked taps draw nothing.
     - ``op`` holds both modes. ``lane_short`` is not built yet.
   * - 10
     - The lane compared only the 64 data bits, so the error path and the pairing p0 were checked
       at no corner.
     - Costs margin
     - The lane checks every error bit against the latch-input waveform and the threshold.
     - ``lane`` row error_bits. ``clocking`` shows that each start state only rotates the word.
   * - 11
     - 2.375 V was paired only with 105 C and 2.625 V only with 0 C, which missed both Vce
       extremes.
     - Costs margin
     - ``op`` runs every corner at both ends of the temperature range.
     - Rows hbt_vce_max, hbt_vce_min and lv_mos_voltage at 0 C and 105 C.
   * - 12
     - Offset calibration parks every tap, so it cannot see about 6 mV rms of delay-line and array
       offset at the summing node.
     - Costs margin
     - Training step 4 measures the path offset with the error slicer and adds it to the trims.
     - Not built yet (the logic bench case with a 20 mV path offset).
   * - 13
     - 1 nH with 25 pF resonates at 1 GHz with a Q near 63, right on the ripple tone.
     - Costs margin on every row with ripple
     - 200 pF on VCC and 100 pF on VDD, half of each behind a damping resistor.
     - ``decap`` prints the die ripple at 1 GHz and the resonance peak.
   * - 14
     - The path offset is measured in error-DAC steps but was added unscaled to the finer data
       trims. With 6 mV against 2 mV steps, 24 mV of path offset leaves 16 mV at the data latches.
     - Costs margin
     - Step 4 multiplies the half-sum by the ratio of the DAC steps before adding it to the data
       trims, saturates at the end of range and reports it. The model carries a path offset.
     - Not built yet (training and the model).
   * - 15
     - The TSPC-to-logic transfer had no defined launch edge, so the logic's clock tree could
       capture on the data change, and no check saw it.
     - Blocks prbs_errors on silicon
     - The TSPC outputs change on the clk312 edge opposite the logic's capturing edge. The flow
       must constrain the 36 inputs with minimum and maximum delays from the TSPC simulations.
     - ``cmos_chain`` prints tq_min_ps and tq_max_ps (156 to 361 ps after the clk312 falling edge
       over the corners). The flow and its input delays are not built yet.
   * - 16
     - The eye rows require the extracted tap array, but the lane was built from schematics only,
       so the real wiring of seven taps onto one node was never judged.
     - Could hide an eye below 60 mVppd
     - The slow-corner lane substitutes the extracted array and fails if it is missing or older
       than the layout.
     - Not built yet (the array's layout).
   * - 17
     - Parked delay cells put over 2 V across their tail HBTs at fast and 0 C, and a rule applied
       only to conducting HBTs would not see it.
     - Blocks hbt_vce_max
     - A cascode HBT with its base near 1.2 V sits above every tail that parks, and the 1.6 V
       limit applies to every HBT, off ones included.
     - ``op`` row hbt_vce_max over every HBT in both modes, which has no whole-slice value yet
       because the slice has no operating point. Project row delay_cell_parked_vce holds
       ``delay_line_ac``'s parked_vce_max_v (1.26 V at fast) at every corner.

Review of the first lane
------------------------

The circuits, benches and first whole-lane runs were read again as a review, by reading and hand
arithmetic on the project's own bench figures. The table keeps each finding under its title in the
review. Where a fix is built, the last column names the run that shows it; the rest are listed in
``signoff/pending``. The failing cases are the review's arithmetic. Every figure in the last column
comes from the schematic, in the named bench or hand run, and the lane's figures from the ``.ci/run`` on 8 cores
that the README states.

.. list-table::
   :header-rows: 1
   :widths: 18 26 10 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The slow-corner eye is far under 60 mVppd
     - Each delay cell loses 2.0 dB at DC and 4.6 dB at 5 GHz at slow, so the main tap sees 4 dB
       and 9 dB less, and the best code gives about 40 mVppd at the latch.
     - Blocks eye and PRBS at slow
     - A cell bias that tracks re, and the tap full scales re-split toward the main tap.
     - Not built yet (``ptat_bias`` and ``tap_resplit`` in the pending list).
   * - The fixed clock phase does not follow the data path over corners
     - The data reach the latch through two cells and the array, the clock does not, so the
       sampling point moves about 20 ps from the tt eye centre at slow and at fast.
     - Blocks PRBS at slow or fast
     - A clock path built from stages of the data path's own design.
     - Not built yet (``clock_replica``).
   * - Error-slicer hysteresis sets the trim residual
     - 10 to 15 mV of hysteresis leaves a trim loop that stops on two reversals at up to 10 mV.
     - Blocks latch_offset
     - End the calibration at the midpoint of the reversal codes.
     - Not built yet (``slicer_hysteresis``, training).
   * - The converter pairs sit at 0.29 V Vce at slow and 105 C
     - The diode-foot divider put the pair emitters too close to their collectors when hot.
     - Blocks hbt_vce_min
     - The base sits 0.36 of the way up from the foot, and the OTA pair is wider.
     - A hand operating point of the converter gives at least 0.37 V at slow, 0 C and 105 C. The
       ``op`` rows still have no whole-slice value.
   * - The bias mirrors carry 200 pF and the lane cannot start
     - 31 mirrors on one gate line of about 175 pF, fed by 100 uA, take about a microsecond to bias
       the slice, and the dividers stay on their balance point.
     - Blocks every lane row
     - The lane powers up from zero with ramped supplies and KLU. The dividers start by themselves
       (next rows). The bias is not yet fast, so the lane bench holds the reference pin at its own
       operating level until the clock starts.
     - ``lane`` at every corner. ``bias_start`` shows that the bias itself does not settle (pending
       ``bias_start``).
   * - Lesser findings
     - The lane bench saved clk312 under the wrong name, read the wrong number of vectors, opened
       its eye window inside the power-up, and glitched the word clock with its bridge thresholds.
     - Blocked the lane's figures
     - clk312 is saved at the top level, every vector is read by name, the eye and the compared
       words start after the 20 ns settle, and the bridge thresholds sit at half of VDD. The other
       lesser findings (sum_buffer gain at the data rate, ffe_ac loads, threshold DAC, decap load,
       boost_dc_gain margin, LSB dither) are not built yet.
     - ``lane`` at tt.
   * - A movable main tap breaks the clock replica
     - With the main on tap 0 or 1 the replica's match is lost by 20 to 60 ps.
     - Blocks PRBS at slow and fast
     - The main stays on tap 2 in both modes.
     - The hand-set codes keep the main on tap 2. The replica is not built yet.
   * - The model sampled at the bench phase while the transistors track the data
     - The model's data move with the cells while its sampling instant does not.
     - Blocks model_agreement
     - The model samples at the bench phase plus the clock path's delay.
     - Not built yet (``linkmodel``).
   * - A divider reset from the logic can never start the slice
     - The logic's clock comes from the dividers, so its reset can never release them.
     - Blocks every lane row
     - Each cross pair of the CML divider has one device of twice the area (about 18 mV of offset),
       and the CMOS divider has a start hold that sets a = b = 0 while its clock is low. The latch
       swing and a hold window at each clock crossing let divider 2 divide at slow.
     - ``divider_start`` (row divider_start): the same start for four clock phases at tt, slow and
       fast. The lane at every corner starts with no hold on the dividers.
   * - The lane's CPU budget had no basis
     - 5 CPU s a bit over 580 UI takes 46 minutes a corner.
     - Costs the 30-minute aim
     - The TSPC demultiplexer lost its inverter chains (94 devices an instance, not 128).
     - ``cpu_s_per_bit`` in every lane run: 3.17, 2.83 and 3.45 CPU s a bit at tt, slow and fast in
       the CI run on 8 cores.
   * - The replica was missing from the energy budget
     - Two full-current cells add 4 pJ/bit.
     - Costs margin on energy
     - A scaled replica counted in the budget.
     - Not built yet (``clock_replica``).
   * - The lane compared the word in the wrong bit order, and too early
     - The TSPC outputs hold each stream's bits, not the word's time order, and words delivered
       before about 32 ns carry bits latched before the slice settled.
     - Blocked prbs_errors_typical
     - ``rx_deserializer`` puts the word in time order from the streams' fixed positions, which the
       dividers' own start sets, and the lane compares only words whose bits reached the latch after
       the 20 ns settle.
     - Rows prbs_errors_typical and prbs_bits_typical (0 of 256 bits wrong at tt), row error_bits
       (100% at tt and fast), and the deserializer's tests.
   * - A copied path leaves the clock-only stages to drift; untrimmed offset in the replica; part of
       the 55 ps is not a delay; the clock interface and the replica budget did not fit
     - The replica's own design cases.
     - Blocks the 10 ps target at slow and fast
     - As the review states.
     - Not built yet (``clock_replica``).
