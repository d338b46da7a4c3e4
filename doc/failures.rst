Design failures
===============

Each entry is a failure met while the blocks were designed or the lane was assembled, with its
cause and the fix that went in.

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

No operating point of the whole slice
  ngspice found no DC solution of the assembled slice (gmin, source and transient stepping all
  failed), although each block alone converges. The lane now starts from zero with every source
  ramped over 1 ns and no operating point, and the dividers come up in whichever state that start
  gives. The word rotation that follows is found by the bit comparison's alignment search.

Lane too slow for CI
  The first lane deck took about 10 CPU seconds a bit (2,600 devices, 1,150 of them in the TSPC
  stages). KLU and a 5 ps step limit brought it to about 4.5 CPU seconds a bit.
