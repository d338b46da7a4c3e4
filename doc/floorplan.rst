Tap array layout
================

The tap array is drawn by ``layout/tap_array.py`` (``make layout``, run by ``make build``), a KLayout
script that places the kit's PCells (npn13G2, rppd, the LV MOS, ptap1 and ntap1) and draws the wires
of this block. It reads the device sizes from ``circuits/tap_array.spice``, so the drawing and the
schematic carry the same sizes, and writes ``build/gds/tap_array.gds``, which is not committed.
``signoff/tap_array.toml`` checks it (DRC, LVS, extraction of capacitance) and holds its row,
ripple_rejection_drawn, on the extracted netlist. ``signoff/lane.toml`` names the same GDS as the tap
array's layout, so every bench of the lane simulates the extracted array.

.. image:: plots/tap_array.png
   :width: 220

Floorplan
---------

The seven taps stand in two rows that face one summing bus. Taps 0 to 3 form the upper row from left
to right. The lower row is drawn mirrored and holds, from the left, tap 6, the sum_buffer's slot,
tap 5 and tap 4. The bus runs between the rows, and the static lines run along the outer edge of
each row, where the delay line will pass. Each tap's inputs leave at that outer edge.

The sizes below are those of the GDS that ``make layout`` wrote at 70fe085, and the device count is
that of its LVS in the ``.ci/run`` at that commit.

.. list-table::
   :header-rows: 1

   * - Item
     - Size
   * - Array (bounding box, with the static lines)
     - 192.7 um by 609.0 um
   * - Tap width, pitch along the bus
     - 40.6 um, 41.6 um
   * - Tap height: full, half, quarter, tap 4
     - 229.4, 233.6, 236.8, 300.4 um
   * - Bus (Metal5 pair, 3 um wide, 2 um apart)
     - 166.4 um
   * - Devices (LVS)
     - 488, of which the shared load's four rppd fingers

A tap is one cell for each of the four tap sizes of the schematic (full, half, quarter and tap 4's
six-bit tap). The quarter-scale cell is placed four times and each of the others once.

Inside a tap
------------

A tap is a stack of device rows, each followed by a channel of Metal3 tracks. From the bus side out:

- the sign quad, turned so that its collectors face the bus and drop to it on Metal2;
- the p slices, then the n slices, so fp and fn each feed one row;
- the degeneration resistors laid along the row, two to four lanes;
- the slice tails, two Nx=8 (or four smaller) to a row, each with its emitter resistor standing
  under it on a Metal1 ground rail with substrate ties;
- the follower tails, the same way;
- the input followers, their cascodes and bit 0's tails, at the outer edge;
- the follower tail switch (PMOS in its own well, NMOS).

Neighbouring npn13G2 in a row share their substrate ring, which sets the pitch at 5.8 um for Nx=1 and
1.85 um more for each further emitter. Every pin rises on Metal2 to its net's track in the channel
above its row. A net that reaches more than one channel, or leaves the tap, gets its own Metal4
riser. The input, follower output and supply risers keep the neighbouring riser columns free.

The degeneration resistors of 35.88 um and 72.42 um did not fit a tap's width, so the schematic folds
each into two halves in series. Each half is 0.27 um shorter than half the whole, because the two
extra heads add 70 ohm um / w, so the resistance is unchanged.

Matching
--------

- The sign quad is placed in the order b, a, c, d, so that it maps onto itself under the exchange
  of p and n and a mirror about its centre, and both bus lines see the same two collectors from
  every tap.
- The shared load is four fingers of w = 10 um, a common-centroid quad (sump fingers on one
  diagonal, sumn on the other) under the bus in the sum_buffer's slot. The supply heads of its two
  rows face each other on one bar, and each summing head rises on Metal4 to its bus line.
- The two bus lines run the full four pitches, and every tap's four collector drops land at the
  same height on both lines.

Static lines
------------

The static lines come from the left end, where the tap_dac stands. Each row carries gnd, vcc, vdd,
fbias, vtrickle and vcas along its whole length, and each tap's own tail bases, sign and park
line from the left end to the tap. The shared lines of the two rows meet on Metal4 at the left end.
sref runs along the quad channel of both rows, through every tap, and its two rows meet at the left
end too. Every port is labelled on metal in the top cell: the static lines at their left ends, the
inputs at the tops of their risers and the bus at its centre.

Wire loads, estimated and extracted
-----------------------------------

Before the array was drawn, the schematic carried wire loads estimated from the floorplan of the
design review (two rows at a 34.4 um pitch and a 137.6 um bus), by the kit's Magic capacitance
tables on the planned wire lengths. The drawn array now carries its own, and the schematic lost
those estimates. The extracted figures come from ``python3 flow/wire_caps.py``, which sums every
capacitor of the extracted netlist (``build/signoff/tap_array/netlists/tap_array.spice``, Magic,
capacitance only, from ``signoff run signoff/tap_array.toml`` in the ``.ci/run`` at 70fe085). The total of a net counts its
capacitance to ground and to every other net, and the last column the part of it to its partner.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate: to ground, across the pair
     - Extracted: total, to its partner
   * - sump, sumn
     - 19 fF, 5 fF
     - 36.5 fF, 8.4 fF
   * - x0 to x4, tap inputs (upper row and tap 4)
     - 1 fF
     - 5.1 to 8.5 fF, 0.1 to 1.6 fF
   * - x5, x6, tap inputs (lower row)
     - 1 fF
     - 9.5 to 10.1 fF, 3.0 fF
   * - fp, fn in each tap
     - 7 fF, 3 fF
     - 30.5 to 30.6 fF (tap 4 37.2 fF), 0.3 fF (tap 4 7.0 fF)
   * - sref
     - 33 fF
     - 43.3 fF
   * - vcas
     - 32 fF
     - 133.5 fF
   * - fbias
     - 32 fF
     - 111.7 fF
   * - vtrickle
     - none
     - 128.6 fF

The estimates ran low. The bus is 1.5 times the estimate, because the drawn bus is 166.4 um rather
than 137.6 um and each quad drop crosses the other line's via stack. The follower outputs run about
190 um, twice the planned length, because the followers stand at the outer edge of a tap that is
taller than planned, and the inputs cross the static lines at the outer edge. The shared static
lines carry the 600 um joins at the left end and the lines of both rows.

The floorplan's per-micron figures for a signal wire among neighbours (0.13 to 0.15 fF/um on the
drawn follower outputs and inputs) were set against the estimated loads of the blocks that are not
drawn. The sum_buffer output to the slicers and the limiter to clock_buffer routes of ``rx_slice``
(150 um each, 20 fF) were raised to 23 fF, and the bus's route into the sum_buffer, now outside the
array, is 2 fF there. The others are at or above that figure for their lengths.

Clock replica
-------------

The clock replica copies the bus in its fifth stage, which runs on 418 ohm, 4.27 times the 98 ohm
load, and carries 3.4 fF across its pair for the estimated bus. On the extracted array the data path
was 3.1, 3.5 and 3.0 ps slower at tt, slow and fast (clock_path_mismatch -2.40, -4.40 and -2.84 ps in
the ``.ci/run`` at 70fe085, against +0.68, -0.92 and +0.14 ps on the estimates in the one at
a2d092b). By its added capacitance on the 98 ohm load the bus accounts for about 1.6 ps of that, and
the tap inputs and follower outputs for the rest.

The replica keeps its 3.4 fF. With 7.5 fF, which added 2.6, 2.9 and 2.3 ps to the clock path and
brought clock_path_mismatch to -0.04, -1.85 and -0.72 ps (``signoff sim`` on the work tree), the slow lane on the extracted array sampled
10.69 ps from its eye centre (against 9.71 ps with 3.4 fF), its eye height was 66.9 mVppd (71.4),
and the model's eye height differed from the transistors' by 28.1% (13.8% with 3.4 fF), so the
sampling instant at slow is not set by the clock path's delay alone (``signoff sim
signoff/lane.toml lane`` on the work tree, both, and the figures with 3.4 fF are those of the
``.ci/run`` at 70fe085).
