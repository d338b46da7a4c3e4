Design failures
===============

Each entry is a failure met while the blocks were designed or the lane was assembled, with its
cause and the fix that went in. Every figure comes from the schematic (kit devices, junction areas
and estimated wire loads), in the block's own bench run at the corner that the entry names, either
through ``signoff sim signoff/lane.toml BENCH --corner CORNER`` or as the same deck by hand with the
kit's corner sections, except under Link model and Logic, where the entry says which figures come
from the model, and under Tap array layout, where they come from the drawn array's checks and its
extracted netlist.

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

Gain lost at slow and hot
  At the slow corner a cell lost 2.0 dB at DC and 4.6 dB at 5 GHz, and 1.8 dB from 27 C to 105 C.
  With a fixed 100 uA reference the tail mirror's ratio fell from 19.4 to 15.9 at slow and 105 C,
  because the four tails' base currents take 22 uA of the reference and the Vt ln 2 term grows with
  temperature. The tail fell from 1.94 to 1.59 mA and re rose from 27 to 41 ohm. The slow corner's
  RC costs a further 1.6 dB at 5 GHz whatever the current. The delay line now takes references
  proportional to absolute temperature from the bias, a 100 kohm resistor feeds the reference
  diode's base to cancel the tails' base current, the loads rose to 209 ohm (1 dB more gain at tt to
  cover the slow RC) and the reference degeneration fell to 900 ohm to keep 8 mA a cell at tt.
  ``delay_line_ac`` at slow now gives +0.40 dB at DC and 2.25 dB of loss at 5 GHz.

Parked tails left to gmin
  In short reach a parked cell's tail collectors touched only junctions that were off, so their level
  was set by gmin and leakage, which fall about fifty times from 27 to 0 C. A 35 kohm resistor from
  each tail collector to ground keeps about 20 uA in the cascode of a parked cell. The parked Vce at
  fast fell from 1.26 to 1.21 V (``delay_line_ac`` at fast).

Phase margin rests on the line's wire estimate (not fixed)
  With the floorplan's tap inputs (the array's own Nx = 1 follower and 1 fF of drop) a cell gives
  47.4 ps and 83.0 degrees at tt, 3 degrees inside its row. ``delay_line.spice`` still carries 10 fF a
  node between cells, while the floorplan puts the cell-to-cell run near 10 um (about 1 fF). Cut to
  that, the cell gives 46.0 ps and 79.98 degrees at tt and misses the phase row, so the estimate stays
  until the cell's fourth stage is tuned again.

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

DC gain at slow devices with fast passives (not fixed)
  At ss MOS, wcs HBT, bcs passives and 105 C, ``ffe_ac`` gives boost_dc_gain 0.139 against 0.15 (boost
  18.14 dB). The tap currents are set by iref through the tap DAC (array 9.02 mA there, 8.97 mA at
  slow) while the 98 ohm rppd load follows the passives corner, so the gain drops with the sheet
  resistance (0.82 of its slow value). The locked slow corner pairs ss with wcs passives, which
  raises the load and hides this. A tap current that tracks rppd would hold the gain.

Tap 4 at its end stop at slow
  With the main on tap 2 at half-UI spacing, tap 4 is the 1 UI postcursor, but it was a 1 mA half tap
  and trained to -31 at slow while the 2 mA tap 3 trained near zero. Full scale now follows the role
  of each tap: tap 4 has a sixth bit (63 steps of 32 uA, so its step is as fine as before), taps 1, 3,
  5 and 6 are quarter taps and tap 0 a half tap. The array draws 6.98 mA at full scale instead of
  7.94 mA, and the summing node drops 0.371 V at slow instead of 0.426 V. Tap 4's best code at slow is
  -21 on the model, a third of its range.

Tap DAC rail lost past its 99th node
  With tap 4's sixth bit the tap DAC's instance line grew to 101 nodes, and ngspice turned its vdd node
  into the parameter of that name, so the DAC had no supply and gave no warning. Nodes up to the 99th
  are safe. The slice's rails are named vcc_die and vdd_die, and decks feed the DAC's vdd from a net
  of another name.

Strongest code that failed the DC gain
  The first search on the model with a DC bound of 0.19 picked a code that read 0.112 in ``ffe_ac`` at
  slow (boost 22 dB), because full-scale taps on both sides of the main cancel at DC and the model's
  static gain was read from a sweep slope. The search now takes a bound of 0.26 on the model, holds
  tap 2 at +31 and never flips the code, and the deck reads 0.180 at -31 -12 31 31 -63 31 31 (boost
  17.60 dB at slow).

DAC lines slow to settle (not fixed to 15 ns)
  The follower bias passed a 1 um switch into about 1 pF of tail bases, and the fbias reference had
  only 129 uA for about 3 pF, so the lines came within 1 mV of their final level 21 to 39 ns after
  power-up at slow. An 8 um pass, a 258 uA fbias reference, a 200 uA master and wider passes for the
  large bits bring that to 16.97 ns at slow (``array_start``). A master at four times the current was
  worse (18.2 ns). The bias block's own output into the DAC settles at about 12 ns, which sets the
  floor.

Switched-off slices floated
  In an unparked tap, a slice whose bit is off had no DC path at its emitters, and the model's
  front-end run at slow stopped on a singular matrix at xarray.xtap0.s2n. An idle line now keeps
  0.015 uA in each unit. It is held well under 1% of the tail because an idle slice passes signal
  through the quad with the gain of an undegenerated pair, so 1% would leave about 4% of full scale
  at code 0.

Main tap's sign quad at 0.274 V at fast and 105 C
  The sign's high level sat 50 mV under VCC while the summing node dropped about 0.45 V at full scale,
  so the on quad kept only 0.274 V of Vce. The sign levels are now VCC - 0.10 V and VCC - 0.40 V
  about an unchanged sref, which gives 0.367 V (``op`` at fast and 105 C). The swing about sref falls
  from 0.2 to 0.15 V a side, and about 1% of a tap's current leaks to the wrong side at 105 C.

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

Trim acting during regeneration
  The trim current stayed on while the latch held, so the step was three times too large. It is now
  steered by a clocked pair and acts only while the master tracks.

Slicer hysteresis from self-heating
  ``slicer_tran`` at tt showed 13.2 mV of hysteresis in the data slicer and 19.6 mV in the error
  slicer, first put down to kickback from the slave. A scratch deck that moved one thing at a time
  showed otherwise: without the kickback dummies it grew, with the slave fed through ideal buffers it
  stayed, and with self-heating off in the master's cross and clock pairs it fell to 3 mV. The Nx = 1
  cross pair carries the whole 2 mA tail while it holds, about 11 kK/W with a 4.9 ns thermal time
  constant, so the device that decided last stays hot. The cross pair is now Nx = 8, which leaves
  5.2 mV in both slicers at tt.

Trim step upsets the slicer's bias line
  Stepping every trim bit at once (code 0 to -1) pulled the slicer's ibias pin from 0.865 V to
  0.69 V for about 4 ns, because the trim switch inverters take their supply from that line. The
  training's 16-word step is about 100 ns, so the design stays. ``latch_trim`` judges each code from
  its own operating point.

Latch trim runs too long for CI
  The first ``latch_trim`` stepped the trim codes one by one in a transient, 2 to 5 CPU minutes a
  mismatch sample. It now runs a few states, each one transient from its own operating point with
  all three slicers at once. A state reads each slicer's decision at zero input and bisects its
  clocked threshold at the latch input, and the final code is the highest that reads ones at zero
  input, where the logic's midpoint search ends. This costs 40 to 80 CPU s a sample at tt and fast
  and several minutes at slow. On tt sample 1 the bisection agrees with a slow staircase within
  1.1 mV. Some operating points depend on the path taken, up to 1.7 mV on one code, so every state
  first solves its operating point with all sources at zero. A pulse clock under KLU stopped on
  "timestep too small", and a sharpened sine that starts at its mean replaced it.

Latch trim samples without an operating point
  9 of 37 mismatch samples of the earlier bench (tt 4, 13, 15, slow 3, 4, 8, 9, fast 1, 3) found no
  operating point, with a singular matrix in the error slicer's trim mirror. That bench is replaced
  (next entries). In the new bench 2 of the first 5 tt samples fail, both because the code search
  flips between neighbouring codes whose static thresholds repeat only to about 0.2 mV.

Clock path did not follow the data path
  The fixed bench clock reached the latches in 16.5 ps at tt and 21.5 ps at slow, while the data took
  116 and 145 ps from x0, so the sampling point moved 25 ps from tt to slow (``clock_path`` on the
  earlier clock_buffer). The clock now passes a replica of six half-current delay-cell stages with the
  100 ohm termination at its input, an AC-coupled limiter and the clock_buffer, 109, 137 and 88 ps at
  tt, slow and fast, and the sampling point moves 3 ps from tt to slow.

Limiter swing at slow
  The first limiter (two stages, an Nx = 8 pair, 80 fF into 4 kohm) gave 234 mVppd at slow, because
  the coupling lost half of the 83 mVppd replica output into the pair's capacitance. The coupling is
  now 150 fF into 2.1 kohm with a third stage, 546 mVppd at slow.

Even and odd edges moved apart by the limiter's offset
  With the limiting pair right behind the coupling, its offset acted on an edge of about 1.7 mV/ps.
  A linear preamp of gain 2.5 ahead of the coupling doubles the swing there and its own offset is
  blocked, which leaves 5.14 ps at worst over 30 mismatch samples at the slicer clock pins
  (``clock_mismatch`` at tt, the power-up deck below).

Kit mismatch ignores Nx
  npn13G2 draws one area error a device whatever its Nx, so an Nx = 4 pair matched no better than
  Nx = 1. Matching pairs in the replica, limiter and clock_buffer are drawn as several Nx = 1
  devices.

Clock path operating point lost after small changes
  The operating point of the ``clock_path`` deck failed after changes as small as a 7 fF capacitor,
  with "temperature limiting function received NaN" from the VBIC self-heating. Both clock decks then
  took it from a 4 ns ``optran``, which is the next failure.

Clock decks measured before the bias had started
  The 4 ns ``optran`` handed on a state with the bias lines at a few percent of their currents, and
  nothing warned of it. In ``clock_path`` at tt the summing node swung less than 1 uV and the
  clock_buffer output 15 mV a side, so the data crossings were noise, and with a 1010 pattern that
  wraps any path over 100 ps the data path read -160.1, -176.0 and -264.1 ps. In ``clock_mismatch``
  sample 30 the clocks were about 20 mV a side and a falling edge never came. Both decks now power
  up from zero like the lane (KLU, ``uic``, no operating point). ``clock_path`` reads from 40 ns on
  an 11110000 pattern, whose runs are longer than the path, and prints ``fbias_drift_mv`` to show
  that the start is over. ``clock_mismatch`` reads from 16 ns.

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

Latch idle emitter nodes left to gmin
  With the clock stopped, one pair of every latch touched only junctions that were off. A resistor of
  about 1% of the tail from each idle emitter node to its tail node (50 kohm in the divider, 160 kohm
  in the demux12 and the decimator) holds the node. The same paths in the slicer (40 and 53 kohm)
  were taken out again, because with them and the bias feed change below the front end's block run
  found no operating point at fast.

Clock path edge missed inside one time step
  ``clock_path`` once read the follower's delay as 203.6 ps, because ``meas ... from=`` misses an
  output crossing that falls within the first time step after the input edge. The search starts 20
  ps ahead of the input edge. A test with sine sources, which set no breakpoints, covers it, since a
  pulse source puts a time point on the edge and hides the miss.

Latch trim on a different circuit
  The latch bench loaded the slicers with a 56 ohm load where the array's is 98 ohm, had no quad
  collectors on the summing node and fed ideal 100 uA biases. It now drives the real tap array with
  every tap parked through the real tap DAC, the bias block, the sum_buffer, all three slicers and
  the clock path from the lane's clock source. The demux12 stages and the decimator are replaced by
  35 fF a side, because with their clocks held they made the operating point fail, and with their
  dividers running the transient cost three times as much.

No DC threshold through the clock path
  The limiter is AC coupled, so no operating point holds a latch transparent. The static threshold is
  read from each master's tracking level 10 ps before its clock edge, once after a forced one and once
  after a forced zero, because the level keeps 5 to 16 mV of the last cycle. The forcing probes are
  +-60 mV about the drive that zeros the latch input, since the front end puts up to 20 mV there.

Trim code changed inside one transient
  The trim sources' bases charge through minimum switches for several ns, and the odd slicer's
  threshold moved 3.8 mV the wrong way two cycles after a step from code 0 to -1 (tt). Each set of
  codes now starts from its own operating point.

Static threshold chooses the wrong trim code (not fixed)
  In mismatch samples the clocked threshold at the code chosen from the static curve sits 2 to 8 mV
  from the static one (tt samples 2 and 5), because the tracking level misses the master cross pair's
  mismatch and the kickback. The clocked residual is then 9.4 and 11.5 mV against the 8 mV row. A
  code search on clocked decisions is needed, and a sample already costs 4 to 10 CPU minutes, so the
  bench stays out of CI (``make latch-trim``).

Clocking deck showed two start states, not four
  The deck's ``.ic`` put divider 1 of states 2 and 3 in the other state, but the op sees the clock
  balanced behind the limiter's AC coupling, so both latches stayed half open until the first edge
  had passed the replica, and the built-in offset took them back within 50 ps. States 2 and 3 then
  carried the same stream bits as states 0 and 1 (``signoff sim signoff/lane.toml clocking`` at tt
  on 90c9dbf). Each divider 1 now takes its clock through a series source that holds it 300 mV low
  until 0.6 ns and is 0 V after, and the four states give rotations of 0, 4, 2 and 6 bits at tt, slow and fast (the
  same command on the tree committed as 2007cab). Two holds were taken out. Pulling the limiter's coupled
  nodes to their running level for the op kept the states, but the even and odd margins moved by 3
  to 5 ps and were still 3 ps off after 6 ns, which points to the self-heating of the devices that
  the op had left on one side (the deck by hand at tt). A 1 mA sink on one slave node of divider 1,
  released at 0.6 ns, is weaker than the latch's 1.6 mA, and states 2 and 3 fell back at fast.

Clocking deck too long for CI
  The four-state deck took 13.7 CPU minutes at tt (``signoff sim`` on 90c9dbf, sparse solver), against
  5 a corner. KLU alone gave the same figures to every printed digit in 9.4 minutes, about half of
  them in the control block's measurement loops, which ran one ``meas`` for each sampling edge. The
  figures now come from ``benches/clocking.py`` and the run stops at 7.9 ns instead of 11.28 ns. Each
  state keeps its own clock path, slicers and demultiplexers, because one shared set feeding the
  other states through ideal buffers would put ideal amplifiers between the blocks; at tt both gave
  every margin within 0.01 ps. The four full copies cost about 2.9 CPU minutes a corner (3.1 minutes
  of wall time for tt, slow and fast side by side, ``signoff sim`` on the tree committed as 2007cab). In
  a run to 11.28 ns the margins read up to 10.88 ns equalled those read up to 7.5 ns except the
  decimator's, 82.0 against 83.2 ps, which follows the pattern (by hand at tt).

Bias and decap
--------------

Bias too slow to start
  The 31 mirror outputs shared one gate line of about 175 pF, tied to VDD by its own capacitance, so
  the ramp carried it up and the 100 uA reference then had to open 0.45 V of Vsg on its own. In
  ``benches/bias_start.sp`` no output had settled 37 ns after the ramp at any corner. Shorter devices
  and helper loops on the gate line, tried by hand at tt, overshot by 60 to 450% or rang. The
  outputs are now split over lines of three to five PMOS (100u/0.5u), each with its own 200 uA diode
  fed by a beta-compensated npn mirror of the reference and a small cap_cmim to ground, about
  2,650 um2 of gate in all against 26,400 um2. ``bias_start`` settles within 2% 7.1, 7.7 and 6.5 ns
  after the reference ramp at tt, slow and fast. A PMOS-to-NMOS hop with resistor drops to match Vds
  was tried first and gave -7% at slow and +9% at fast, because the drops cannot follow Vgs.

Mirror outputs outside 3% at slow
  At slow and 105 C a pin at 0.98 V left 0.16 V of Vsd, and the output fell to 95.6 uA. With the
  split lines every fixed output holds within 2.27, 2.24 and 2.19% of the reference into its block's
  own reference diode at tt, slow and fast (``bias_start``).

Mirror headroom
  Mirrors of W/L 20 to 50 lost 8 to 23% at 0.95 V on a 1.14 V rail. W/L of 200 at L = 2 um holds
  every output within 3.5%.

Mirror outputs outside 3% at the crossed corners (not fixed)
  ``bias_start`` holds every output within 2.27, 2.24 and 2.19% at tt, slow and fast, but 9.76% at
  slow devices and 0 C and 3.61% at fast devices, 105 C and 1.14 V. At slow and 0 C the 0.5 um
  outputs lose 6.2% (0.24 V of Vsd into pins at 0.90 V, against 0.51 V in the group diode), the feed
  mirror 2.8% and the sinks 1.4%. A drop resistor in each group diode helped there (7.1 to 8.5%) but
  raised the fast corner to 4.0 to 5.5%. Longer PMOS still lost 3.5 to 3.9% and took four times the
  gate area, and an error amplifier has no headroom for its tail at pins of 0.9 V on 1.14 V. Either
  an internal rail of about 1.5 V from VCC, which leaves room to cascode, or reference pins about
  0.1 V lower would mend it. The feed with 50 mV of degeneration (below, taken out again) gave
  8.08% and 3.65%. Output mirrors of L = 1 um gave 6.29% and 2.63% but settled in 16.2 ns at slow,
  so they were not kept. A VCC-derived rail would need cascoded mirrors, because a plain higher rail
  widens the Vsd mismatch.

Operating point lost at 0 C with wcs passives (not fixed)
  At slow and 0 C, and at fast devices, 0 C and 1.26 V with wcs passives, ``tap_compression``,
  ``ffe_ac`` and the nominal ``array_psrr`` find no operating point. Dynamic gmin, true gmin and source
  stepping fail, then the transient op, and ngspice names the bias block's group-sink diode
  (xbias.xq_feed), whose feed mirror is short of headroom there (previous entry). The same blocks
  start in the power-up decks of ``clock_path`` and ``clock_mismatch`` at those crossings, so the
  operating point exists and the solver misses it. With the feed's headroom mended the nominal
  ``array_psrr`` solves at slow devices and 0 C (118.6 dB), while ``tap_compression`` solves code 5
  there and loses the next point, and finds none with fast devices and wcs passives.

Decap targets in conflict (not fixed)
  With 200 pF, half behind 2.2 ohm, the die ripple is 10.4 mVpp and the resonance's Q is 2.45 at tt.
  Both the plan's 8 mVpp and a Q of 2 need about 300 pF. The plan's sizing was kept.

Bias feed short of headroom at 0 C (not fixed)
  At ss, 1.14 V and 0 C the feed diode needs 0.835 V of Vbe and 0.113 V on its 1.13 kohm
  degeneration, so the feed sits at 0.93 V and leaves its PMOS 0.19 V of Vsd, and every failed
  operating point at 0 C names xbias.xq_feed. A feed of Nx = 2 with 50 mV of degeneration and group
  sinks scaled to match put the feed at 0.862 V with 0.28 V of Vsd and held 1.68, 0.97 and 2.14% at
  tt, slow and fast (``bias_start``). With it and the slicers' idle paths, the front end's block run
  at fast (0 C) found no operating point on either solver, while with both taken out it solves in a
  few minutes on the default solver, so the feed is back to its earlier design.

Chained op without a point at 0 C (not fixed)
  The op chain's behavioural level sources kept their full value while source stepping ramped the
  rails from zero, so junctions were forward biased and the solver hit NaN. Every level, control and
  set source is now scaled by one 1 V source, which took the chain at tt and 0 C past the sum_buffer.
  The slicer step still fails with the clock low. Bias, clock_buffer and the even slicer alone fail
  there, while any two of them converge, and so do all three at 27 C. A node shunt, more iterations
  and KLU did not help, and a temperature sweep from 27 C restarts from zero at 0 C.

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

Converter clock lost at slow devices and fast passives
  With ss MOS, wcs HBT, bcs resistors, 105 C and 1.14 V, the pair gave 110 mV a side to the OTA,
  whose NMOS pair sat in triode (Vds 0.02 to 0.09 V), so its output swung 0.38 to 1.0 V and the
  clock never fell below 0.96 V. ``cmos_chain`` measured nothing there, and even at the slow corner
  the clock's duty was 57%. The input divider's speed-up capacitors went from 8.6 to 15.4 fF
  (edges reach the base at 0.48 of the input at 1.25 GHz, 0.36 at DC) and the first inverter's PMOS
  from 2 to 3 um, which raises its threshold. The converter's operating point is unchanged. That
  crossing now gives 0 errors in 64 bits, a TSPC margin of 339 ps and a 55.8% duty, and the duty
  over the seven corners run is 40 to 56%. A first cut with 37.5 fF loaded the second CML divider
  and made ``divider_start`` miss 9 times a phase at the same crossing.

TSPC demultiplexer too costly to simulate
  Each of the nine instances held 128 devices, 36 of them in inverter chains that only set the
  strobe's timing. The delays now come from loaded stages (cap_cmim on weak inverters), stages 1 and
  3 of the shift register read the inverted output of the stage before, and the evaluate stages
  share one foot, which leaves 94 devices. ``cmos_chain`` ran 18% faster at tt, and its sampling
  margin was then 384, 298 and 353 ps at tt, slow and fast (341, 348 and 324 ps since the converter
  change below). Three first cuts failed on the way. One loaded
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

Chained operating points lose latch states (partly open)
  The ``op`` bench solves the slice as blocks in order, each loaded by the blocks it drives and fed
  the levels found before it, with the limiter split at its coupling capacitors. A ``.nodeset`` does
  not hold a latch's state: Newton fails from it, gmin stepping starts from zero and the latch ends
  balanced (slicer master at 1 mV). Each step is now a DC sweep that starts from zero once for each
  clock level and then moves only data and mode, with a 30 uA set current ramped off before any
  point is kept, and 32 substeps where a latch holds. A source on a latch node that is also a
  subcircuit port made a new floating node once ngspice flattened the netlist, so ports are mapped
  to their nets. A step fails when any latch it solves sits within 30 mV of balance. At 105 C the
  bench gives every figure in 3 to 4 minutes a corner. At 0 C the sum_buffer step (tt and slow) and
  the clock_limiter step (fast) find no operating point from zero ("trouble with xbias.xq_feed"),
  which is not mended. At fast and 105 C the main tap's sign quad (xarray.xtap2.xqqa) has 0.274 V
  of Vce with the data low in full mode, under the 0.3 V of hbt_vce_min, which is not mended.

Tap DAC references settle slowly after power-up (open)
  The tap DAC's reference lines come within 1 mV of their final levels 19 to 27 ns after power-up at
  tt, 21 to 39 ns at slow and 15 to 22 ns at fast (``array_start``, which powers the bias, tap DAC,
  array, delay line and sum_buffer up as the lane does). The master gate is held off until the DAC's
  bias input arrives at about 5 ns and is then slewed by 100 uA, and fbias then closes its last tens
  of mV with a time constant of about 3 ns at tt and 6 to 7 ns at slow. The lines are already at
  0.45 to 0.55 V at the end of the VDD ramp, so kickers that trip on a low line level did nothing. A
  start-up pull-down on the master gate gained only 2 to 6 ns and put vb2 and vb3 5.35 mV above their
  final level at fast, so it was taken out. The lane reads every figure from 32 ns, where the slow
  lines are within a few mV, and runs 768 bits.

Powering up from zero
  Ramped sources alone left the slice unbiased after 40 ns, because the bias mirrors' gate line
  (about 175 pF) rides up with VDD and 100 uA then takes about a microsecond to pull it down. The
  bench now holds the reference pin at its own operating level, taken from an operating point of the
  bias block at the corner, until the rail has settled. The first hold, through a 100 ohm switch,
  could not hold 175 pF against the ramp at all (a 17.5 ns time constant), and the lane ran 40 ns
  with no bias and no word. The second let go at 4 ns, while the die's VDD still rang 43 mV high,
  and the mirrors then ran about 20% low, drifting back over more than 100 ns; divider 2 stopped at
  tt and the eye closed. A 0.1 ohm hold released at 10 ns carried the lane until the bias was split
  into small gate lines (see Bias and decap). The bias now starts by itself, and the lane has no hold.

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
  the four words whose bits all reached the latch after the settle (20 ns then, 32 ns since the tap
  DAC's slow start was found, see below).

Sampling point read at the clock pin
  The lane measured the even slicer's clock pin edge against the eye centre, +8.0, +11.0 and +6.2 ps
  at tt, slow and fast, over the 10 ps row at slow. The latch holds what its tracking stage shows,
  which lags the pin, so it samples 4.0 to 6.3 ps before its clock pin crosses (clock-path block run
  at each corner). The lane now adds that delay, and the sampling instant sits +3.1, -2.7 and
  +1.9 ps from the eye centre with the codes trained at each corner.

Lane too slow for CI
  The first lane deck took about 10 CPU seconds a bit (2,600 devices, 1,150 of them in the TSPC
  stages). A 4 ps step limit, KLU (possible once the lane needed no initial conditions) and the
  smaller TSPC stages brought it to 3.2 CPU s a bit at tt. Every corner of a pulse or PWL source is
  a breakpoint, after which ngspice cuts the step to a tenth and spends about three more points, and
  at three breakpoints a UI that was a quarter of all time points. The clock is now a tanh of a sine
  and the driver a behavioural ``pwl(time, ...)`` with the same edges and crossings, which cut a
  150-bit run by 20%; a behavioural ``pwl`` carries its last slope on past its last point, so the
  driver ends on a flat point. The lane at tt then took 2.34 CPU s a bit. Profiled by running each
  group alone, the nine TSPC stages and the CMOS divider take 38% of device evaluation and the tap
  DAC's static switches 13%. Leaving a group out of a run changes the time step and does not
  measure its cost.

Short and rejected steps from the cosim
  ngspice cuts trtol to 1 in a deck with XSPICE devices, which made 39% of the lane's time points
  shorter than the 4 ps limit and rejected 1,624 of them at tt. ``.option trtol`` does not undo
  this, ``set xtrtol=7`` before ``tran`` does. At tt with the same codes the lane then took 16,031
  time points with none rejected, 9.5% fewer Newton iterations, and gave the same eye (140.9
  against 140.8 mVppd), energy and offset. With every step on the 4 ps limit, a stop time on that
  grid failed on a last step of 5e-24 s, so the run stops 2 ps past the last bit. A step limit of 6
  or 8 ps makes the npn13G2 self-heating go NaN.

Trained codes with the clock on the crossing
  The first lane on trained codes put 64 of 256 bits wrong at tt. The bench's clock phase had been
  chosen for the earlier clock path, which arrived about 93 ps sooner, and with the clock replica
  the model sampled 27 ps before the eye centre at tt. From a main-tap-only start at that phase the
  sign-sign training settled on codes whose eye was closed (-8 mVppd in the model). The phase was
  swept on the tt model with training at each step, and 45 ps gives a 132 mVppd trained eye with the
  sample 4 ps after its centre.

Link model
----------

The figures here come from the model's own block runs on the schematic, and the eyes from the model.

Noise spectrum lost
  After several AC analyses ngspice does not name the noise plot ``noise1``, so the spectrum was not
  written. The deck selects it with ``setplot previous``.

Static sweeps too slow
  Every analysis after an ``alter`` solves the operating point again with gmin stepping, 3 to 10 s
  each, so 56 static sweeps took about 5 minutes. One DC sweep of a control voltage now steps
  behavioural tables through all 308 states in order, 2.4 minutes at tt.

Slicer thresholds outside the sweep at slow
  At slow the thresholds at trims -32 and 31 fell outside the +-80 mV and +-250 mV sweeps of the data
  and error slicers, and the characterisation failed. The sweeps are now +-200 mV and +-450 mV.

Aperture applied the wrong way
  The tracking-master filter was sampled one time constant early, and 67% of decisions were right.
  It is now sampled one time constant after the measured instant, and a test checks that noiseless
  words match PRBS7 exactly.

Decisions one bit off
  Bits were assigned by the main tap's cursor, which is one bit off when sampling far from the
  centre. Decisions are now aligned to the pattern itself.

Static trim step
  The trim step at DC, with the master tracking, is 1.7 times the step at speed (2.46 against 1.48 mV
  a code at tt). The model takes its thresholds at speed from slow ramps in a transient, and prints
  the static values only as a check.

Outer taps past their input floor
  Each tap's response is the summing node over its own input x_k. Above about 12 GHz the outer taps'
  x_k falls to the coupling floor on the summing node (about 5e-6 of the pad), so the ratio grew
  without bound (tap 6 read 185 at 20 GHz and 4,771 at 25 GHz in the slow block runs). The model's
  compression leaves broadband content at x_k, and tap 6 at code 30 gave 358 mVpp at the summing
  node against 148 mVpp from the main tap. Above the frequency where x_k is 40 dB under x_0, a tap
  now follows tap 0's roll-off. With this alone the model gives 55.4 mVppd on the slow codes of the
  earlier lane run, against 53.5 mVppd from a front-end transient on the schematic.

Block runs on ideal references
  The front-end decks fed every block an ideal 100 uA, where the bias block gives the delay cells a
  PTAT current of about 116 uA at slow. Cell DC gain was 0.95 in the model against 1.047 in the
  lane, and the model was 14 to 32% low from DC to 6 GHz. ``front_ac`` and ``front_dc`` now run the
  bias block from the bench's 100 uA reference. At fast the AC deck then found no operating point
  ("temperature limiting function received NaN"), and a ``.nodeset`` on the bias core, its feed and
  the fed ibias lines finds it in 15 to 20 s.

Sampling instant one alias off
  The clock-path block run searched the latch's sampling instant over 800 ps, but its vernier
  pattern repeated every 408 ps, and twice the search took the wrong one of two equally good answers
  (even at fast 85.4 ps where 77.4 ps is right, odd at slow 33.4 ps where 25.4 ps is right). The
  vernier is now a 1010 pattern of 102 ps bits, searched over one pattern period around the latch's
  own clock edge, and the run stops at 7.3 ns instead of 12 ns (2,692 time points against 4,020).
  It starts as soon as the slicer run ends, where it used to wait for the front-end runs.

Training that did not converge stopped the bench
  ``model.py`` exited with an error when training did not converge, so a fault that stops the
  offset calibration crashed the bench instead of failing a row. It now prints ``train_words`` as
  the 40,000 words spent, with ``train_converged = 0``.

Front-end runs ruled by their operating points
  One front-end operating point on the default solver took about 55 s at tt (2,188 Newton
  iterations ending in true gmin stepping) against 7.3 s for the 601-point AC sweep after it, and a
  circuit change raised the static sweep from 0.9 to 3.8 s a point. The front-end runs now use KLU
  with ``rshunt=1e12`` (every point within 2 uV of the default solver), the first tap decides the
  solver for the other six, and a run that KLU cannot finish is repeated on the default solver. The
  noise stays on the default solver, because KLU breaks ``.noise``. The block runs at tt fell from 34
  to 13 CPU minutes, and the model trained at tt to the same codes and eye on either solver.

Good runs failed on split warnings
  KLU's singular-matrix warnings, and an rppd vmax warning cut in two by another message so that a
  line began with "error." from the instance name xerror, failed runs whose figures were right.
  These two patterns are accepted, and every other error and a short sweep still fail.

Front-end AC kept every node
  ``front_ac`` saved every node vector, 1.2 GB a corner. It saves only the nodes read (93 MB).

Front end without an operating point at fast
  With the taps by role, tap 3 alone (a quarter tap) found no operating point at fast and 0 C on
  either solver in ``front_ac``, and with the bias feed change tap 0 alone found none. ngspice's own
  transient operating point (100 ns steps over 10 us) stops on a time step too small, or runs for
  over 20 CPU minutes. Power-ups of 20 and 60 ns in 10 ps steps with a 5 ns source ramp stood in,
  and gave wrong states that ngspice reported as successful: tap 6 at tt 2.3 at 5 GHz against 0.23
  at DC, so the model at tt trained tap 4 to its end stop and the tt lane saw no eye, and tap 0 at
  fast 0.036 against about 0.47. The clock-path run at slow took the same power-up and its replica
  gave no edges. Cause: the three slicers' nodes that only off devices touch (a tracking master's
  cross-pair emitters, a holding slave's data-pair emitters, the trim steering at code 0) leave the
  solver on a knife edge; the same deck with two slicers solved tap 0 at fast at once, and 10 uA
  into one side of each held latch did not help. Fix: every tap's AC run is a deck of its own on the
  default solver with a conductance from every node to ground (``rshunt``), tried at 10 nS and then
  at 100 nS until gmin stepping finds a point, and the clock path has 1 nS. At fast, 10 nS solved
  taps 0 and 2 to 6 and 1 nS tap 1; at slow 10 nS missed tap 1 too. In the whole run at f9a9b2b the
  planted slicer trim fault left taps 0, 1, 3 and 4 at fast without a point at 10, 1 and 0.1 nS, so
  the model bench there gave no value and the fault was not seen; 100 nS solved all four, and their
  gains came out 3% to 4% below the runs without the fault at 0.3 GHz and 0.8% to 1.5% below at
  5 GHz. Against 1 nS at tt, 10 nS moved the latch input's response to taps 0 and 6 by 0.7% and
  1.5% at 0.5 GHz and by under 0.1% at 5 GHz (single runs, schematic). No block run may take its
  point from the transient operating point: a run that reaches it is stopped and fails, and each
  tap's AC gain at 0.3 GHz must lie within 10% of its static sweep's (within 5% at tt, slow and fast
  in single runs). In the ``.ci/run`` at 0e04656 the ladder found every point at every corner:
  10 nS missed only tap 1 at slow and at fast, and with the trim fault taps 3 and 5 at slow and taps
  0, 1 and 3 to 6 at fast, all of which 100 nS solved, and the fault was caught at every corner.

Short-reach model on the full-reach channel
  The block runs drive the front end through the 14 dB board trace with every delay cell on, and the
  short-reach lane trained its codes on that model while its deck ran over the 6 dB trace. The pad
  takes 0.100 of the EMF at 5 GHz through the 14 dB trace and 0.250 through the 6 dB trace, and the
  short-reach codes (tap 2 alone at 31) give a closed eye of -8.8 mVppd on the 14 dB model against
  233.8 mVppd on the 6 dB one. The lane bench now runs the mode's own channel and the main tap's AC
  run with cells 3 to 6 off, and the model takes the channel, the pad, the termination, cells 1 and
  2, the main tap and the sum_buffer from them. With cells 3 to 6 off, cell 2's response at 5 GHz
  rises by 1%. The 14 dB figures come from the tt block runs of a ``signoff run`` on 90c9dbf, read
  through the store, and the 6 dB ones from ``signoff sim signoff/lane.toml lane_short --corner tt``
  on the tree committed as 2007cab, both with the tap array extracted. The eyes come from the model.

Logic
-----

The word counts here come from the RTL in Icarus, trained on the model or on a linear plant used by
the unit tests.

Threshold from zero drove the taps wrong
  With the threshold starting from zero, taps 1 and 3 ran to -14 before it had found its level, and
  leakage took about 10,000 words to undo it. Holding the taps until the threshold first stepped down
  hung between two ISI levels. The taps now wait until the +1 samples no longer all read high, and
  the plant trains in 8,461 words.

Path offset search stalled
  The PRBS7 period balances the error signs exactly, so the median search's accumulator never reached
  its count and the step timed out at 7,183 words. Each search now takes 16 signs a step, ends after
  128 words without a step, and starts from the error slicer's zero code, so the two edges mirror.

Path offset rounded twice
  Rounding each median down left 3 mV in the data trims on an offset-free plant. The sum of the
  reversal codes is kept and rounded once.

Tap 6 runs away at slow
  At slow the trained eye was closed in the model at the 45 ps phase (-130 mVppd). Tap 4 saturated at
  -31 and tap 6 crept to about +30 over the run; with only tap 6 set to 0 the eye opened to 65 mVppd.
  The update rule was not the cause. The model was wrong, as the next two entries under Link model
  show, and with both mended the slow model trains to -12 0 31 -1 -31 -1 22 in 15,064 words with a
  73.6 mVppd eye (model bench at slow).

Rails lost on long instance lines
  On an instance line of over 100 nodes, ngspice turns a node named like a parameter (vcc, vdd)
  into that parameter, and the net comes loose without a warning. Benches name the die rails
  vcc_die and vdd_die, and no instance inside the slice has 100 nodes.

Flops mapped to nothing
  ``dfflibmap`` mapped only the plain clear flop, so every output of the synthesised netlist was
  undriven. The flow reads the Liberty with ``-lib`` and legalises every flop to the clear type first.

Phase flop merged with the divider
  Yosys merged the enable phase flop with the word-clock divider (same next state and reset), so the
  divided clock drove 109 selects again and missed setup by 2 ns. The phase flop holds the inverse,
  resets to 1 and feeds the divider.

Counters as AND chains
  ABC's area recovery turned the 36-bit incrementers into AND chains of about 5.4 ns, and its
  buffering skipped flop outputs, which it sees as inputs. Delay balancing before mapping and
  ``buffer -p`` with a driving-cell constraint mend both, for about 800 more cells.

Injected-error count one word short
  Pipelining the PRBS counters cut the ``prbs_injected_errors`` case's count to 199 words, under its
  200-word bound. The checker counts bytes on the word's own cycle and adds the low 12 bits on the
  next, and the count is again 200 words (12,800 bits).

Convergence before tap 4 had settled
  With the earlier convergence rule training stopped at 13,558 words on the tt model, with tap 4 at
  -14 and still moving about 0.2 step a block (model eye 120.6 mVppd). The block means in a few bits,
  one code checked a word, carry on to -20 (146.5 mVppd).

Path step scaled by the nominal trim steps (not fixed)
  The path step converts the error slicer's median codes into data trim codes by the nominal steps,
  5 mV and 1.5 mV a code, but the model bench measures clocked steps of 3.11 and 1.44 mV at tt
  (.ci/run at 90c9dbf, slicer block runs on the schematic), so the data trims take about 1.5 times
  the correction. The measured ratio moved the trained trims by one code at every corner and changed
  nothing else on the model. The error slicer's clocked step, 3.11 mV where its trim DAC was sized
  for 5 mV, is the part to mend, so the logic keeps the nominal ratio (``signoff/pending``).

Word flops released by the clk312 reset
  The first routed run (``make flow`` and the ``flow`` bench on the work tree before 2007cab, routed
  logic with its SPEF) gave -0.95 ns of removal at slow on the deserializer's word flops, whose clear
  ``rst312_n`` comes from the clk312 synchroniser, and the flow had put three delay cells on every
  ``pair`` to ``data`` path for hold. Both paths launch only at clk312 edges where the word clock
  falls or is held low, which the timer cannot know. Hold and removal from clk312 to the word clock
  are now checked one clk312 cycle earlier, and the routed logic holds 0.033 ns of hold slack at fast
  (the same commands in the whole run at 2007cab).

Path step at its end stop in short reach (not fixed)
  In short reach the main tap stays at code 31, and the +1 samples at the latch sit at a median of
  153.6 mV in the 6 dB model at tt, past the error slicer's top threshold of 96.9 mV (code 31). The
  path step's +1 search ends on its end stop, so its correction is not measured. Training converges
  in 6,248 words with path_saturated set, and the threshold stays at code 31. The tt lane still
  carried 256 bits without error with a 209.0 mVppd eye. Tap 2 at code 16 would put the median at
  83.2 mV with a 126.0 mVppd eye in the model. Figures from ``signoff sim signoff/lane.toml
  lane_short --corner tt`` on the tree committed as 2007cab, the levels from the model.

Tap array layout
----------------

Drawing off the grid
  The first GDS failed DRC on every layer with thousands of off-grid edges. Seven resistor lengths
  of the schematic (4.858, 5.692, 2.712, 17.619, 3.904, 3.554 and 1.546 um) had come out of the
  sizing arithmetic and lie off the kit's 5 nm grid, and every row below such a resistor inherited
  the offset. The schematic now gives them on the grid (at most 0.065% of resistance), and the
  script snaps every coordinate to it.

Load fingers 0.08 um apart
  The two rows of the load quad left their EXTBlock and pSD 0.08 um apart (EXTB.b, pSD.b). The rows
  now overlap there, with 0.24 um between the heads' poly.

Lone via pads
  A net whose only pin in a channel sat under its own riser got a track of one via pad, 0.084 um² of
  Metal3 against the 0.144 um² minimum (M3.d, 43 places). Every track is now at least 0.6 um long.

Supply vias beside a riser
  The two-cut vias where vcc and vdd reach their lines are 0.7 um wide, and a riser in the next
  column came 0.205 um from them (M4.b). The supply risers now keep their neighbouring columns free,
  as the input and follower-output risers do.

sref up every tap
  The first layout brought sref from the static lines at the outer edge down each tap to the quad,
  352 fF in all, 14.7 fF of it to tap 2's follower output beside it. sref now runs along the quad
  channel of both rows through every tap and meets at the left end: 43.3 fF (both from
  ``signoff run signoff/tap_array.toml`` and ``flow/wire_caps.py`` on the extracted netlist, the
  first on the work tree, the second in the ``.ci/run`` at 70fe085).


Sampling instant at slow near its limit (not fixed)
  On the extracted array the slow lane samples 9.71 ps from its eye centre, against the 10 ps row,
  and the model's eye height is 13.8% above the transistors' (0.9% on the estimates), because the
  drawn wires slowed the data path by about 3.4 ps while the clock replica still copies the
  estimated bus. Copying the extracted wires in the replica (7.5 fF in its fifth stage) brought the
  clock path within 1.9 ps of the data path but moved the slow sampling instant to 10.69 ps and cut
  the slow eye from 71.4 to 66.9 mVppd, so it was taken out (``signoff sim signoff/lane.toml lane``
  on the work tree, both). Tap array layout, Clock replica, gives the figures.

ffe_ac four times slower on the extracted array
  On the extracted array (about 5,000 capacitors, flat) ``ffe_ac`` took 16.5 minutes in the
  ``.ci/run`` at 70fe085 against 4.3 on the schematic, and its planted fault set the length of the
  faults' phase. Every figure is read at 1 MHz, 2.5 GHz or 5 GHz, so its eight AC sweeps were cut
  from 1001 to 201 points: the same boost (17.761 dB) and DC gain (0.180), 12.8 minutes in the
  ``.ci/run`` at 3437ad4.

No operating point for ffe_ac at fast on the extracted array (not fixed)
  Run by hand at fast (``signoff sim signoff/lane.toml ffe_ac --corner fast``, a corner that no row
  asks of this bench), ``ffe_ac`` found no operating point on the extracted array and entered
  ngspice's transient fallback, with and without a 1 Tohm node shunt; the schematic with its wire
  loads removed failed the same way. Slow, the corner of its rows, solves by gmin stepping.

