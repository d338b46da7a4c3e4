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
     - ``clocking`` rows at every corner: the worst margin of each stage over the four divider
       start states, at least 74.6 ps against 60 for the 200 ps stages and 131.0 ps against 120 for
       the 400 ps stage (slow, whole run at 2007cab).
   * - 7
     - A degenerated pair is linear to about 2Vt + R_E I. Code 5 compressed 4.4 dB at 133 mV and
       slow, an error of about 31% of the eye that a linear model misses.
     - Blocks model_agreement
     - Segmented taps of five binary-weighted slices, each with its own switched tail and the same
       I R_E.
     - ``tap_compression`` at codes 1, 5, 10 and 31. The model takes each tap's compression from
       its own block runs, and row model_agreement compares it with the lane.
   * - 8
     - The threshold moved one step for every usable error sample, so its code never settled
       within one step over 2,000 words and every training run timed out.
     - Blocks training_words
     - The threshold has an accumulator like the taps, and convergence is judged on 500-word block
       means.
     - The logic's unit tests (a one-step dither converges at 2,000 words, a drift of one step in
       500 words does not) and row training_words on the model.
   * - 9
     - The DAC sank 21.7 mA against a 16 mA budget, and the dummy current moved the summing node
       by 0.3 V in short reach.
     - Costs margin
     - No dummy. Taps are 2 mA at full scale, the summing node may sit from VCC to VCC - 0.4 V,
       and the sum_buffer restores the CM. Parked taps draw nothing.
     - ``op`` holds both modes. ``lane_short`` carries 256 PRBS7 bits over the 6 dB channel in
       short reach without error (stretch rows short_reach_errors and energy_short_reach).
   * - 10
     - The lane compared only the 64 data bits, so the error path and the pairing p0 were checked
       at no corner.
     - Costs margin
     - The lane checks every error bit against the latch-input waveform and the threshold.
     - ``lane`` row error_bits. ``clocking`` row clocking_start_states: each of the four start
       states only rotates the word (0, 4, 2 and 6 bits) at every corner.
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
     - The logic bench's 20 mV path-offset case on the tt model: 4.7 mV left at the data slicers.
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
     - The logic bench's 20 mV path-offset case on the tt model (4.7 mV left), and the training
       test on a linear plant (0.5 mV left). Saturation is built and no case drives it yet.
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
arithmetic on the project's own bench figures, and the revised plan and the clock replica were read
the same way. The table keeps each finding under its number in the review. Where a fix is built, the
last column names the run that shows it; the rest are listed in ``signoff/pending``. The failing
cases are the review's arithmetic. Every figure in the last column comes from the schematic, in the
named bench run at the named corner, except where it says the model. The lane's figures come from the
``.ci/run`` that the README states.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Each delay cell lost 2.0 dB at DC and 4.6 dB at 5 GHz at slow, so the main tap saw 4 dB and
       9 dB less, and the best code gave about 40 mVppd at the latch.
     - Blocks eye and PRBS at slow
     - The delay line takes references proportional to absolute temperature, the cell's reference
       cancels the tails' base current, and the loads rose to 209 ohm. Taps 0, 1 and 4 have half the
       main's full scale and taps 5 and 6 a quarter, and the shared load rose from 56 to 98 ohm
       within the same 0.37 V drop. The main stays on tap 2.
     - ``delay_line_ac`` at slow: +0.40 dB at DC and 2.25 dB at 5 GHz (rows delay_cell_dc_gain_slow
       and delay_cell_loss_slow). ``ffe_ac`` at slow: boost 17.79 dB at a DC gain of 0.175. The
       slow eye on the lane from 32 ns: 74.1 mVppd and 0.54 UI with the codes trained at slow, 0 of
       256 bits wrong (rows eye_height and eye_width, on the schematic until the array is drawn).
   * - 15
     - The data reach the latch through two cells and the array and the clock does not, so the
       sampling point moved about 20 ps from the tt eye centre at slow and at fast.
     - Blocks PRBS at slow or fast
     - A clock replica of six half-current delay-cell stages, an AC-coupled limiter and the
       clock_buffer.
     - ``clock_path`` (powered up from zero, read from 40 ns): clock less data -4.49, -7.38 and
       -4.19 ps at tt, slow and fast (rows clock_path_mismatch_typical and clock_path_mismatch),
       against -99 and -124 ps at tt and slow on the old clock path. The lane's sample_offset_ps
       at every corner (row sample_offset).
   * - 16
     - Hysteresis of 10 to 15 mV leaves a trim loop that stops on two reversals at up to 10 mV.
     - Blocks latch_offset
     - The hysteresis came from self-heating in the master's cross pair, not from kickback, and the
       pair is now Nx = 8. Offset calibration ends at the midpoint of the reversal codes.
     - ``slicer_tran`` at tt: 13.2 and 19.6 mV before, 5.2 and 5.2 mV after (data and error).
       The logic's unit test of the reversal search. ``latch_trim`` (``make latch-trim``): worst
       residual 4.17, 3.61 and 2.46 mV over the 14, 6 and 8 samples that finished at tt, slow and
       fast; 9 of 37 samples found no operating point and the 30-sample runs are not made (pending
       latch_offset).
   * - 17
     - The converter pairs sat at 0.29 V Vce at slow and 105 C.
     - Blocks hbt_vce_min
     - The base sits 0.36 of the way up from the diode foot, and the OTA pair is wider.
     - A hand operating point at slow, 0 C and 105 C: at least 0.37 V. The chained ``op`` at 105 C:
       the converters' lowest is 0.385 V at slow. At 0 C the chained op finds no operating point
       (pending op rows).
   * - 18
     - 31 mirrors on one gate line of about 175 pF took about a microsecond to bias the slice, and
       the dividers stayed on their balance point.
     - Blocks every lane row
     - The mirrors are split over lines of three to five devices with their own diodes, about a tenth
       of the gate area. The dividers start by themselves. The lane has no hold.
     - ``bias_start``: settled within 2% 7.1, 7.7 and 6.5 ns after the reference ramp at tt, slow and
       fast, outputs within 2.3% (rows bias_start_settle and bias_hold). ``divider_start`` (row
       divider_start). The lane at every corner.
   * - 19
     - The sum_buffer's gain was read at 1 MHz, ``ffe_ac`` loaded it with ideal sinks, the threshold
       DAC was never exercised, the decap bench used a resistive load, boost_dc_gain had 1% margin,
       and one side-tap LSB closed about 9 mVppd.
     - Costs margin
     - ``ffe_ac`` loads the sum_buffer with the three slicers and reads its gain at 2.5 and 5 GHz, and
       the DC gain from a DC sweep. The lane's error threshold comes from training. Side-tap steps
       are a half or a quarter of the main's. The decap is unchanged (pending decap_sizing).
     - ``ffe_ac`` at slow: sum_buffer gain 1.90 at 2.5 GHz and 1.88 at 5 GHz (2.06 and 2.05 at tt),
       boost_dc_gain 0.175. The lane prints the trained error threshold.
   * - 20
     - With the main on tap 0 or 1 the replica's match is lost by 20 to 60 ps.
     - Blocks PRBS at slow and fast
     - The logic holds the main on tap 2 at its programmed code in both modes.
     - The logic bench's register case and the trained codes at every corner.
   * - 21
     - The model's data moved with the cells while its sampling instant did not.
     - Blocks model_agreement
     - The model samples at the bench phase plus the clock path's delay and the latch's own sampling
       instant, both from block runs at the corner.
     - ``model`` at every corner; row model_agreement in the lane: 4.5%, 0.7% and 4.2% at tt, slow
       and fast. The slow miss of the earlier run (670%) came from the outer taps' response past
       their input floor and from block runs on ideal references, both mended in the model.
   * - 22
     - The logic's clock comes from the dividers, so its reset can never release them.
     - Blocks every lane row
     - Each CML cross pair has one device of twice the area, and the CMOS divider has a start hold.
       The logic has no divider reset.
     - ``divider_start`` (4 of 4 clock phases at tt, slow and fast). The lane at every corner.
   * - 23
     - 5 CPU s a bit over 580 UI takes 46 minutes a corner.
     - Costs the 30-minute aim
     - Smaller TSPC stages, and bench sources without breakpoints (a tanh clock, a behavioural
       driver).
     - ``cpu_s_per_bit`` in every lane run: 2.04, 1.84 and 2.32 CPU s a bit at tt, slow and fast
       with trtol held at 7, every bench of CI at once on 8 cores. The CI wall time in the README.
   * - 24
     - The replica's two full-current cells add 4 pJ/bit.
     - Costs margin on energy
     - The replica runs at half current with the same RC.
     - ``clock_path`` at tt: replica and limiter 12.1 mA. Row energy: 32.7 pJ/bit at tt.
   * - 25
     - The word was not in time order, and words delivered before about 32 ns carried bits latched
       before the slice settled.
     - Blocked prbs_errors_typical
     - ``rx_deserializer`` puts the word in time order, and the lane compares only words whose bits
       reached the latch after the settle (32 ns since the tap DAC start was measured).
     - Rows prbs_errors_typical and prbs_bits_typical, the deserializer's tests.
   * - 26
     - Clock-only stages after the replica drift 11 to 17 ps at slow and fast.
     - Blocks the 10 ps target
     - Fewer copied stages, matched in total delay: the replica's 76 ps against 33 ps of limiter,
       clock_buffer and latch follower at tt.
     - ``clock_path`` at tt, slow and fast: clock-only stages 33.6, 44.0 and 26.0 ps against a
       replica of 76.0, 93.4 and 61.6 ps, and cells of 93.2, 115.5 and 75.8 ps with tap and
       sum_buffer at 20.8, 29.2 and 16.0 ps (rows clock_path_mismatch_typical and
       clock_path_mismatch).
   * - 27
     - Ten DC-coupled pairs move the even and odd edges apart by up to 26 ps.
     - Costs margin on one stream
     - The replica is AC coupled into the limiter behind a linear preamp, and the matching pairs are
       drawn as Nx = 1 devices.
     - ``clock_mismatch`` at tt, 30 samples, powered up from zero: worst rise-to-fall error at the
       slicer clock pins 5.14 ps (row clock_rise_fall).
   * - 28
     - Part of the 55 ps shift was the slow eye centre moving under tt codes.
     - A replica alone may not reach 10 ps
     - The lane prints the sampling point's distance from the centre of the eye of the bits the
       slicer decides, without wrapping, from the latch's sampling instant (its clock edge plus its
       own sampling delay from the clock-path block run). The bench phase (45 ps) was set once on
       the tt model. The replica leaves less than 10 ps, so no clock delay trim is built.
     - ``sample_offset_ps`` at every corner (row sample_offset): +3.1, -2.7 and +1.9 ps at tt, slow
       and fast with trained codes.
   * - 29
     - The bench's 50 ohm source drove the first replica cell unterminated, and the group drew
       about 12 mA, not 8.
     - Costs energy margin
     - The termination sits at the replica's input, the clock_buffer lost its own, and the budget
       counts 12 mA.
     - ``clock_path`` at tt: 12.1 mA. Row energy.

Review of the corners lane and a trial of the logic's flow
----------------------------------------------------------

The lane that runs at every corner with trained codes was read again by reading and hand arithmetic
with the kit's device and wire values, then the plan revised for those findings was read by a fresh
reader, and the deserializer and the training logic were put once through the kit's stock flow
outside the project. The failing cases are the review's arithmetic and the flow trial's reports.
Every figure in the last column comes from the schematic in the named bench run, except where it says
the model or the logic's synthesis, and none from an extracted layout. Rows that are not met stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Tap 4 is the 1 UI postcursor but was a 1 mA half tap, and trained to -31 at slow (its end
       stop) while the 2 mA tap 3 trained near zero.
     - Costs margin on the slow eye, can block it on the extracted array
     - Full scale by role within less total current: tap 4 with a sixth bit (2.016 mA in 32 uA
       steps), taps 1, 3, 5 and 6 quarter taps, tap 0 a half tap, 6.98 mA in all against 7.94 mA.
       The strongest code was found again with tap 2 held at +31.
     - The model bench prints every tap's code and its distance from its end stop at every corner.
       In the ``.ci/run`` at 0e04656: -12 0 31 -1 -20 0 2 at tt, -11 0 31 -1 -23 0 13 at slow and
       -11 -8 31 -7 -9 -7 -5 at fast, no side tap nearer than 18 steps to its end stop and tap 4
       at least 40 from its own. ``ffe_ac`` at slow in the same run: boost 17.47 dB and DC gain
       0.180 at -31 -12 31 31 -63 31 31 (rows boost and boost_dc_gain).
   * - 31
     - The drawn summing bus adds 25 to 50 fF a side that the clock replica does not copy, 3 to 6 ps
       at slow, which takes clock less data past 10 ps.
     - Blocks clock_path_mismatch at slow on the extracted array
     - A floorplan of the array (two rows of taps at a 34.4 um pitch facing a 137.6 um Metal5 bus,
       load halves mirrored at the bus centre) gives the wire loads that the schematic now carries,
       and the replica carries a 3.4 fF copy of the bus across its fifth stage.
     - ``clock_path`` at tt, slow and fast with the floorplan's loads, rows clock_path_mismatch and
       clock_path_mismatch_typical: +0.68, -0.92 and +0.14 ps in the ``.ci/run`` at 0e04656.
       ``delay_line_ac`` in the same run, with the array's own followers as tap loads: 47.3 ps, 83.0
       degrees and 0.06 dB at tt, 1.45 dB and +0.43 dB at slow.
   * - 32
     - No operating point at 0 C: the bias feed left its PMOS 0.19 V of Vsd at ss, 1.14 V and 0 C,
       and latch idle emitters and parked tails touched only junctions that were off.
     - Blocks the op rows and latch_offset
     - A DC path of about 1% of the tail for the idle emitter nodes of the divider, demux12 and
       decimator latches and for every parked delay-cell tail, an idle line for switched-off tap
       slices, unused bias outputs ended in their blocks' diodes in every deck, the op chain's level
       sources ramped with the rails, and the main tap's sign levels moved for its quad's Vce. A feed
       of Nx = 2 with 50 mV of degeneration and the same paths in the slicers were tried and taken
       out, because with them the front end's block run at fast found no operating point.
     - ``op`` at 105 C in the ``.ci/run`` at 0e04656: highest Vce 1.393 V at tt and 1.526 V at
       fast, lowest 0.295 V at tt in a parked tap 4 slice and 0.303 V at fast; the run at slow and
       105 C reached the bench's 15-minute limit. At 0 C the chained op still gives no value, so the
       op rows stand in ``signoff/pending``.
   * - 33
     - The latch bench loaded the slicers with 56 ohm where the array's load is 98 ohm, had no quad
       collectors on the summing node and used ideal biases, and at 40 to 80 CPU s a sample its 90
       samples were not in CI.
     - Blocks latch_offset
     - The bench drives the real tap array with every tap parked, the tap DAC, the bias block, the
       sum_buffer, all three slicers and the real clock path.
     - ``latch_trim`` (``make latch-trim``): 3.55 mV nominal at tt, 9.4 and 11.5 mV in the two tt
       mismatch samples that finished, at 4 to 10 CPU minutes a sample, so not in CI and pending.
   * - 34
     - CI took 67 minutes, about 40 ngspice processes started at once on 8 cores, the logic bench
       made the slow and fast block runs again, and the lane waited 320 of its 768 bits for the tap
       DAC's fbias line.
     - The submission that completes the specification would not land
     - Front-end block runs on KLU with a node shunt, one board-trace instance for the channel,
       two continuous slicer sweeps, one block run at a time a bench (more only while cores are
       idle), the logic bench on the tt model only, DAC lines that settle by 17 ns at slow, and a lane
       of 613 bits read from 18 ns.
     - The ``.ci/run`` at a2d092b: 40.1 minutes on 8 cores, block runs and training of 6.8, 10.1 and
       8.2 CPU minutes at tt, slow and fast, made once a corner and shared between benches, and lane
       decks of 1.70, 1.51 and 2.07 CPU s a bit. The ``.ci/run`` at 0e04656, with the same figures,
       took 48.4 minutes with every bench 1.3 to 1.7 times slower, so the 45 minutes are not held
       with margin and stand in ``signoff/pending`` (ci_budget). The README gives each bench's CPU
       minutes.
   * - 35
     - A full-scale tap 4 doubles its step, and one step of a 2 mA tap moves the slow eye about 16
       mVppd.
     - Can take the whole slow eye margin
     - Tap 4's sixth bit keeps its 32 uA step. Its best code on the slow model is -21, a third of its
       range.
     - The model bench at slow prints the eye at the trained codes and with tap 4 one step either
       side. In the ``.ci/run`` at 0e04656: 73.2 mVppd at -23, 69.1 and 77.7 mVppd a step down and
       up; the transistor lane at the same codes gave 73.9 mVppd.
   * - 36
     - A static threshold misses the latch's hysteresis, the master cross pair's mismatch and
       kickback.
     - latch_offset judged on a smaller quantity
     - The residual comes from a clocked staircase ramp up and then down at the code that the static
       curve chooses.
     - Two tt mismatch samples measured both ways: the clocked threshold sits 2 to 8 mV from the
       static one, so the static curve chooses the wrong code and a clocked code search is needed
       (``signoff/pending``, latch_offset).
   * - 37
     - The CI budget left out the clocking deck, the true latch-trim cost, the fault phase and the
       order of the extraction.
     - The landing that completes the specification would miss 60 minutes
     - A budget for each part still to come, with the array's GDS made in ``make build``.
     - The whole run at 2007cab, with the drawn array, the flow, ``lane_short``, the clocking rows
       and the fourth fault, took 47.5 minutes on 8 cores (README, Cost of the run). latch_offset's
       samples are not in it.
   * - 38
     - The replica was already off centre (-4.5, -7.4 and -4.2 ps), so a copy of the bus alone leaves
       slow near -7.4 ps.
     - Misses the +-7 ps aim
     - The floorplan's lighter tap-input loads made the cells 3.3 ps faster at tt, which with the bus
       copy centred the replica. The bench clock's delay went from 45 to 40 ps, the middle of the
       model's sampling offsets over the corners.
     - ``clock_path`` (row 31) and the lane's sample_offset at every corner: +0.9, -2.6 and +3.0 ps
       at tt, slow and fast on transistors in the ``.ci/run`` at 0e04656.
   * - 39
     - The logic missed setup at the slow Liberty corner by 6.35 ns in paths of about 12.5 ns in one
       word clock, and held 21,488 cells, 6,778 of them in convergence.
     - Blocks setup_slack
     - Word-clock paths pipelined (error counts, PRBS selection, alignment totals, LMS increments,
       path offset), convergence on block means of a few bits checking one code a word, no divided
       clock as a port, a reset synchroniser for each clock domain.
     - ``make logic-timing`` (Yosys to the kit's cells, OpenSTA with a 5% derate, ideal clocks):
       setup slack 0.758 ns at slow and 0.992 ns at fast on clk312, 1.423 and 2.909 ns on the word
       clock, hold 0.153 and 0.008 ns, 12,515 cells. The logic bench and the reset test pass (rows
       logic_bench and logic_reset). The routed flow (``make flow``, bench ``flow``): setup slack
       0.267 ns at slow and 1.046 ns at fast, hold 0.235 and 0.033 ns, no violation after detailed
       routing, 14,969 instances after clock-tree synthesis, 386 s on 8 cores in the whole run at
       2007cab (rows setup_slack, hold_slack, route_violations and derate).
   * - 40
     - The documents gave the clock's 40 ps delay as its phase; its crossing comes 15.6 ps later.
     - Blocks prbs_errors at slow
     - Datasheet and README give the crossing, 55.6 ps after a driver bit boundary.
     - ``lane``, that phase only.
