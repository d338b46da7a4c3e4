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

Bias and decap
--------------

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

Lane
----

No operating point of the whole slice (open)
  ngspice finds no DC solution of the assembled slice, because under a static clock the TSPC
  stages' storage nodes float. The slice without the TSPC stages converges once a current across
  the clock input holds every latch in one state. The lane takes that operating point, starts the
  transient from it, and lets the TSPC stages settle from zero within a few clock cycles. The
  ``op`` rows have no value for the whole slice yet.

Powering up from zero
  A first try ramped every source from zero instead. The bias mirrors' gates carry about 180 pF,
  which 100 uA charges in microseconds, so the slice was still unbiased after 40 ns.

Lane too slow for CI
  The first lane deck took about 10 CPU seconds a bit (2,600 devices, 1,150 of them in the TSPC
  stages). A 4 ps step limit brought it down. KLU would halve it again, but it cannot take the
  initial conditions of the start.

Rails lost on long instance lines
  On an instance line of over 100 nodes, ngspice turns a node named like a parameter (vcc, vdd)
  into that parameter, and the net comes loose without a warning. Benches name the die rails
  vcc_die and vdd_die, and no instance inside the slice has 100 nodes.
