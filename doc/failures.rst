Design failures
===============

Each entry is a failure met while the blocks were designed or the lane was assembled, with its
cause and the fix that went in. Every figure comes from the schematic (kit devices, junction areas
and estimated wire loads), in the block's own bench run at the corner that the entry names, either
through ``signoff sim signoff/lane.toml BENCH --corner CORNER`` or as the same deck by hand with the
kit's corner sections. None comes from the link model or an extracted layout.

Channel
-------

Line impedance of 46 ohm
  The dielectric branches add capacitance, and the skin branches inductance, below their corner
  frequencies, so the ladder came out at 46 ohm. The generator now trims L0 up and C0 down together,
  keeping their product, until the line is 50.0 ohm at 3 GHz.

Termination of 96.6 ohm
  The first cut counted the rppd heads wrongly (16.16 ohm per unit instead of 16.7 ohm). Each arm is
  now three rppd units of w = 20 um and l = 1.015 um, 100.1 ohm differential at tt.

Loss packed into a short line (not fixed)
  The 14 dB channel has 400 ps of delay, so its loss per unit length is three to four times that of
  FR4, and below 100 MHz its impedance rises to about 70 ohm. The pulse response depends on the loss
  and not on the length, so we keep it.

Delay cell
----------

Gain 7.5 dB low
  The rppd heads were undercounted again, so the 150 ohm emitter resistors were 166 ohm. Every ratio
  is now tuned in simulation and the comments give the simulated values.

Group delay not flat
  Four plain RC poles give about 50 ps at DC but only 43 ps at 5 GHz. A series R and C between the
  emitters (a zero near 6 GHz) flattens the delay and cuts the loss from 2.7 to 1.3 dB.

Self-heating tail
  Pairs of Nx = 1 showed a 0.6 dB gain step below 50 MHz. Pairs of Nx = 4 leave about 2% a cell,
  settling over 5 ns to 1 us.

Cell 6 fast
  The last cell has no next cell to load it. An 8 fF capacitor across x6 matches it to the others.

Cascode base at vdd too low
  With the cascode base at 1.2 V the tail Vce fell to 0.22 V at slow and 0 C. The base now sits on a
  Vbe-plus-drop stack from VCC that tracks temperature.

Gain falls with temperature (not fixed)
  Each cell loses about 1.8 dB from 27 C to 105 C, because re rises and the tail mirror loses beta.
  At the slow corner a cell loses 2.0 dB at DC and 4.6 dB at 5 GHz. A bias current proportional to
  absolute temperature would recover most of it and is not built yet.

Tap array, tap DAC and sum buffer
---------------------------------

Tap DAC floating
  With 110 ports, ngspice silently replaced the tap DAC's vcc and vdd nodes by the parameters of the
  same name, so the DAC had no supply and every tap had zero gain. The DAC's outputs were cut to 47
  nets, under the 100-node limit, with a single-ended sign against a shared reference and the
  follower-tail switches moved into the array.

Parked taps over vce_max
  Floating slice emitters put 2.04 V on a tail at fast and 105 C. A parked tap now keeps a trickle
  of 0.3 uA in each tail unit (about 30 uA a tap), so the slice emitters stay defined.

Sum buffer gain of 1.48
  The HBT's series resistance adds about 20 ohm a side. The degeneration went to 60 ohm and the
  loads to 130 ohm.

MSB slice weight of 14.4
  Each bit's degeneration was trimmed to restore binary weights. Compression now varies a little
  with the code (0.4 to 0.86 dB at slow).

Boost of 12.5 dB at slow
  The delay cells lose 4 dB each at 5 GHz at slow. The tap gain was raised by taking I R_E from 0.2 V
  to 0.15 V and the load from 50 to 56 ohm, which gave 15.3 dB.

Slicers and clocking
--------------------

One divider phase for both second-stage groups
  The even and odd first-stage outputs change 100 ps apart, and every divider-2 edge fell on the
  same place within each 200 ps, so the odd group had 129 ps against 171 ps. A 50 ps delay on the
  divider outputs and a matching one on the slicer outputs put divider 2 halfway between the groups.

Decimator sampling near its data edge
  Its margin was 25 to 47 ps. A 70 ps delay at its input gives 83 ps at the latch.

Trim sources wired by weight
  The trim sources' bases were indexed by weight and not by bit, so the 8-unit sources floated and
  the thresholds were not monotonic. Found by ``slicer_tran`` and mended.

Trim acting during regeneration (partly open)
  The trim current stayed on while the latch held, so the step was three times too large. It is now
  steered by a clocked pair and acts only while the master tracks. Kickback from the slave still
  carries some of the last decision into the master: the error slicer shows 10 to 15 mV of
  hysteresis at tt.

Clock buffer tail at 1.62 V
  The series drop above each buffer tail went from 0.3 V to 0.4 V.

Dividers on their balance point
  A noiseless power-up leaves both CML dividers balanced, and they never divide, so the lane could
  only start with a bench's hold. One device of each cross pair now has twice the emitter area, which
  gives each latch about 18 mV of built-in offset, five times the Vbe mismatch of a pair. While the
  clock is static before it starts, divider 1 settles with i high and q low and divider 2 with both
  high, the same at tt, slow and fast and for four clock start phases (``benches/divider_start.sp``).
  The first cut put the offset in the master only, and divider 1 then settled the other way, because
  the holding slave followed the master through its data pair.

Divider 2 does not divide at slow
  At slow, i2 followed i1 at 2.5 GHz and q2 stayed high (``divider_start`` at slow), and in the
  lane divider 2 also stopped at tt while the bias ran 20% low. A latch going into hold lost its
  state at the clock edge, because its high output dips under the base charge of the pairs that
  turn on at that edge and the start offset pulls the same way. Divider 2's slow clock (5 mV/ps at
  slow against 13 to 19 mV/ps for divider 1) left both latches partly open long enough for the
  state to run through. The latch loads now give 370 mV instead of 250 mV, and each clock pair's
  hold device has twice the area of its track device, so a latch holds from 18 mV before the
  crossing to 18 mV after it. ``divider_start`` now agrees for four clock phases at tt, slow and fast,
  and the output delays at tt moved by 1 to 3 ps. Three first cuts failed: the hold window alone
  (the master then flipped as the slave opened), a hold device of four times the area (5 ps more
  delay, and divider 1 failed at slow with 80% bias), and a stronger I output stage (its 52 fF load
  still limited the slew).

Bias and decap
--------------

Bias too slow to start (not fixed)
  The 31 mirror outputs share one gate line of about 175 pF, tied to VDD by its own capacitance, so
  the ramp carries it up and the 100 uA reference must then open 0.45 V of Vsg on its own. In
  ``benches/bias_start.sp`` no output had settled 37 ns after the ramp at any corner, and at tt the
  outputs still carried 0.02 uA after 120 ns. Shorter devices (300u/0.5u, about 30 pF) and helper
  loops on the gate line were tried by hand at tt. The helper loops slewed the line in time but
  overshot by 60 to 450% or rang, and none settled within 5 ns. The lane bench therefore holds the
  reference pin at its own operating level until the clock starts (see Lane).

Mirror outputs outside 3% at slow (not fixed)
  At slow and 105 C a pin at 0.98 V leaves 0.16 V of Vsd, and the output falls to 95.6 uA
  (``bias_start`` at slow). No diode-referenced size met 3% over 0.8 to 0.98 V at slow. A mirror of
  300u/0.5u with its reference drain held at 0.91 V met it at every corner in DC sweeps, which needs
  a reference level flat within about 20 mV over the corners.

Mirror headroom
  Mirrors of W/L 20 to 50 lost 8 to 23% at 0.95 V on a 1.14 V rail. W/L of 200 at L = 2 um holds
  every output within 3.5%.

Decap targets in conflict (not fixed)
  With 200 pF, half behind 2.2 ohm, the die ripple is 10.4 mVpp and the resonance's Q is 2.45 at tt.
  Both the plan's 8 mVpp and a Q of 2 need about 300 pF. The plan's sizing was kept.

CMOS demultiplexer
------------------

Converter polarity inverted
  The OTA inputs took the wrong collectors, so the converted clock sampled on the data edges. The
  inputs were swapped.

Converter too weak for the clock net at slow
  At ss and 105 C the clock swung only 0.36 V to 1.13 V into 100 fF. The input divider ratio went
  from 0.3 to 0.4, the output mirror and last inverter were doubled, and the first inverter's
  threshold was raised.

Hold race at the output flops
  The load strobe reached the output flops as the shift register changed, which gave one error at
  slow. A divider stage came out of the strobe path and the buffers were lengthened. The bench now
  prints the strobe margin.

Converter headroom
  An emitter follower and a resistor shift left 0.16 V across the pair at ss 0 C. A resistor divider
  with a diode foot replaced it.

Converter pair at 0.31 V Vce at slow and 105 C
  With the base 0.4 of the way up from the diode foot, the emitters sat too high under collectors at
  VDD less 0.2 V. The base now sits 0.36 of the way up (24 and 13.5 kohm), which leaves at least
  0.37 V at slow (a hand operating point of the converter at the demux12 output levels).

Converter OTA tail at 0.33 V Vce at slow and 0 C
  The NMOS pair's Vgs with body effect and 50 mV of degeneration left the tail short. The pair went
  to 18 um and the degeneration of the reference and both tails to 250 ohm (0.37 V at slow and 0 C).

TSPC demultiplexer too costly to simulate
  Each of the nine instances held 128 devices, 36 of them in inverter chains that only set the
  strobe's timing. The delays now come from loaded stages (cap_cmim on weak inverters), stages 1 and
  3 of the shift register read the inverted output of the stage before, and the evaluate stages
  share one foot, which leaves 94 devices. ``cmos_chain`` ran 18% faster at tt, and its sampling
  margin is 384, 298 and 353 ps at tt, slow and fast. Three first cuts failed on the way. One loaded
  stage holding the whole 250 ps of clock delay did not finish its swing within a 400 ps clock phase
  at slow. One long data stage had 77 to 87 ps of pattern-dependent delay. Large caps on the dynamic
  outputs of the stages without an inverter left them unfinished at slow. The final cut splits each
  delay over two stages and keeps only 6 and 8.6 fF on those outputs, which also equalise the four
  taps' clock-to-output delay.

Counter start state set by a bench
  The ``cmos_chain`` bench set the Johnson counter's storage nodes by ``.ic``, which never held,
  because ya floated and pulled na low, so the real start was a = 1, b = 0. The counter now has a
  start hold: while clk stays low after power-up a weak PMOS charges a hold node, which pulls ya and
  yb low through the evaluate footers, so the count starts from a = b = 0. Each clk high clears it.
  The bench lost its ``.ic`` and its capture offset moved by one bit.

Lane
----

No operating point of the whole slice (open)
  ngspice finds no DC solution of the assembled slice, because under a static clock the TSPC
  stages' storage nodes float, and the slice without them stopped converging once the slicer had
  its kickback dummies and trim steering. The lane no longer needs one: it starts by a power-up
  transient from zero. The ``op`` rows still have no whole-slice value.

Powering up from zero
  Ramped sources alone left the slice unbiased after 40 ns, because the bias mirrors' gate line
  (about 175 pF) rides up with VDD and 100 uA then takes about a microsecond to pull it down. The
  bench now holds the reference pin at its own operating level, taken from an operating point of the
  bias block at the corner, until the rail has settled. The first hold, through a 100 ohm switch,
  could not hold 175 pF against the ramp at all (a 17.5 ns time constant), and the lane ran 40 ns
  with no bias and no word. The second let go at 4 ns, while the die's VDD still rang 43 mV high,
  and the mirrors then ran about 20% low, drifting back over more than 100 ns; divider 2 stopped at
  tt and the eye closed. The hold is now 0.1 ohm, referred to the die's VDD, and lets go at 10 ns.

Word out of time order
  The TSPC output q(4k+m) holds the m-th bit of stream k, and the streams s0 to s7 carry bits 6, 2,
  4, 0, 7, 3, 5 and 1 of each group of eight, so the word the deserializer delivered was not in the
  order the bits were sent. The deserializer now places each stream's bits by a stream-position
  parameter, which the dividers' own start fixes, and data[0] is the first bit received.

Error bits one group late
  The decimated error sample of each TSPC group belongs to the first bit of the next group, so the
  error bits agreed with no data position of their own word (59% at tt). The deserializer moves each
  error bit one place later, carrying the last one into the next word, and error bit j now pairs
  with data bit 8j (100% at tt and fast).

Words compared too early
  Words delivered before about 32 ns carry bits latched before the slice settled. The lane finds each
  word's first bit from its alignment and the latch-to-word latency (16.1 ns at tt) and compares only
  the four words whose bits all reached the latch after 20 ns.

Lane too slow for CI
  The first lane deck took about 10 CPU seconds a bit (2,600 devices, 1,150 of them in the TSPC
  stages). A 4 ps step limit, KLU (possible once the lane needed no initial conditions) and the
  smaller TSPC stages bring it to 3.2 CPU s a bit at tt in the CI run.

Rails lost on long instance lines
  On an instance line of over 100 nodes, ngspice turns a node named like a parameter (vcc, vdd)
  into that parameter, and the net comes loose without a warning. Benches name the die rails
  vcc_die and vdd_die, and no instance inside the slice has 100 nodes.
