Tap array floorplan
===================

The seven taps stand in two rows that face one summing bus. Taps 0 to 3 form the upper row, from
left to right, and taps 4 to 6 the lower row, from right to left, with the sum_buffer in the lower
row's second slot from the left. The delay line runs along the outer edge of both rows as a U:
cells 1 to 3 above the upper row, cell 4 across the right end, and cells 5 and 6 below the lower
row. Each cell is one tap pitch long, so every x node sits where its tap's input followers are. The
tap_dac stands at the open left end, next to the termination that delivers x0.

.. code-block:: text

              cell 1      cell 2      cell 3
        x0 ----+-----------+-----------+-----------+ x3
   tap_dac  | tap 0     | tap 1     | tap 2     | tap 3     |  cell 4
            |===========|====== sump, sumn ====|===========|  (right end)
            | tap 6     | sum_buffer| tap 5     | tap 4     |
        x6 ----+-----------+-----------+-----------+ x4
             (cell 6 runs one extra pitch)  cell 5

Tap pitch
---------

We count the devices of each tap in the schematic. Taps 0 to 3, 5 and 6 hold 38 npn13G2, 25 rppd
and 2 LV MOS each, and tap 4 holds 48 npn13G2, 34 rppd and 2 LV MOS because of its sixth bit. An
Nx=2 npn13G2 passed DRC at a pitch of 7.65 um, which is its cell width (8.55 um) less 0.9 um. We take
the same overlap for the other sizes, which gives 5.8, 7.65, 11.35 and 18.75 um along a row for
Nx=1, 2, 4 and 8, and a row pitch of 7.65 um. A standard tap then needs 424 um of device row and tap
4 needs 589 um, mostly in the Nx=8 tails.

The tap pitch along the bus is 34.4 um (4.5 Nx=2 pitches), which leaves rows of about 32 um, for
example one Nx=8 tail beside one Nx=2 and one Nx=1 device. A standard tap is then about 14 device
rows and 135 um deep with its resistor column, and tap 4 about 175 um. Resistors stand in a column
at one side of each tap, at least 0.9 um from any npn.

Inside a tap the devices are ordered by their signal:

- the input followers sit at the outer edge, beside the delay line, so x drops only a few um;
- the follower cascodes and the eight Nx=8 follower tails fill the outer half;
- the slices with their own tails and the sign quad fill the half next to the bus, so the quad's
  collectors reach the bus by stubs of a few um.

The follower outputs (fp, fn) cross the outer half on Metal4 to the slice bases. That wire sits on
the followers' emitters, whose impedance is far below that of x, so it costs the delay line nothing.

Summing bus and load
--------------------

The bus is a Metal5 pair, 3 um wide and 2 um apart, in a 14 um channel between the rows. It is four
tap pitches long (137.6 um). We chose Metal5 over TopMetal1 because TopMetal1's thick sidewalls
give the pair about two and a half times the coupling, which the differential signal sees twice.
The lower metals stay clear under the bus except for the quad stubs, and the bus is kept free of
metal fill.

The two halves of the shared rppd load (20 um by 7.27 um) lie in the channel under the bus, mirror
images about the bus centre, with their summing ends at the centre. The sum_buffer's input pair sits
at the right edge of its slot, so its inputs leave the bus at the centre too. The main tap (tap 2)
is the upper slot next to the centre.

Static lines
------------

Every static line comes from the tap_dac at the left end and runs along both rows.

.. list-table::
   :header-rows: 1

   * - Net
     - Arrives at
     - Route
   * - x0 to x6
     - input followers of each tap, at its outer edge
     - 8 um of Metal3 from the delay cell's output; x6 runs one extra pitch past the sum_buffer
   * - sref
     - bases of every quad, at the bus edge of each row
     - Metal2 along both rows of quads, 325 um
   * - vcas
     - follower cascode bases, outer half of each tap
     - Metal2 along both rows, 315 um
   * - fbias
     - follower tail switch of each tap, and the sign pairs in the tap_dac
     - Metal2 along both rows, 315 um
   * - sgn0 to sgn6
     - the two sgn bases of its own quad
     - Metal2, 40 um to taps 0 and 6, up to 160 um to taps 3 and 4
   * - tail bases
     - slice tails of each tap
     - Metal2 lane beside the sgn lines

Wire estimates
--------------

The capacitances come from the kit's own extraction deck for Magic (nominal section), in aF/um² to
substrate, aF/um of fringe on each edge, and a side-to-side coupling of k / (s + offset) aF/um for
two lines s um apart. Every figure in this section is that arithmetic on the wire lengths
of this floorplan: nothing here was simulated or extracted, because the array is not drawn yet.

.. list-table::
   :header-rows: 1

   * - Layer
     - Area
     - Fringe
     - Coupling k, offset
   * - Metal2
     - 18.180
     - 34.798
     - 40.981, -0.033
   * - Metal3
     - 11.994
     - 31.352
     - 37.679, -0.045
   * - Metal4
     - 8.948
     - 29.083
     - 49.526, 0.004
   * - Metal5
     - 7.136
     - 27.527
     - 53.129, 0.021

Where one line of a pair faces the other, we count half the fringe on the facing edge and the
coupling between the two. A via stack from Metal1 to Metal5 is taken as 0.15 fF. The sums below are
raised by 20% for vias, crossings and the routes that the floorplan does not fix, and rounded. In
the schematic each figure is one ``cparasitic``, which follows the kit's capacitor corner.

.. list-table::
   :header-rows: 1

   * - Net
     - Made of
     - To ground, a side
     - Across the pair
   * - sump, sumn
     - bus 8.6 fF, seven quad stubs of 8 um on Metal3 4.9 fF, load route 0.8 fF, sum_buffer route
       1.4 fF
     - 19 fF
     - 5 fF
   * - x0 to x6, tap input
     - 8 um Metal3 drop with a via stack
     - 1 fF
     - none
   * - fp, fn in each tap
     - 100 um Metal4 pair, 2 um apart, a quarter of it over Metal3
     - 7 fF
     - 3 fF
   * - sref
     - 325 um of 0.5 um Metal2, 14 quad bases
     - 33 fF
     -
   * - vcas
     - 315 um of 0.5 um Metal2, 14 cascode bases
     - 32 fF
     -
   * - fbias
     - 315 um of 0.5 um Metal2, 7 taps and the tap_dac
     - 32 fF
     -
   * - sgn
     - up to 160 um of 0.5 um Metal2 (the farthest tap, used for all)
     - 15 fF
     -

Seen differentially, the bus carries 29 fF a side (19 fF and twice the 5 fF across), against the
40 fF a side of the earlier estimate. On the 98 ohm load that is 2.8 ps of RC at tt, and it grows by
about a fifth at the slow corner, where both the rppd and the wire capacitance are 10% high.

Three wires stay outside these figures. The slice collectors (cp, cn) run about 50 um inside each
tap to the quad's emitters, whose 13 to 52 ohm makes that wire negligible. The tail-base lines from
the tap_dac are static. The delay line's own x wires (cell to cell) are about 10 um long in this
floorplan, except x3 at the turn and x6, which runs one extra pitch.

Clock replica
-------------

The clock replica copies the bus. Its fifth stage runs on 418 ohm, 4.27 times the 98 ohm load, so
the bus's 29 fF a side appears there as 3.4 fF across the pair. The replica's rppd and MIM capacitors
follow the same resistor and capacitor corners as the load and the wire, so the copy tracks.
