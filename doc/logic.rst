Logic
=====

The logic runs on the 156.25 MHz word clock. It takes the 64-bit word and its 8 error bits from
``rx_deserializer``, trains the slicer trims, the tap codes and the error threshold, checks PRBS7 or
PRBS31, and drives the slice's static control pins. The word is in time order (data[0] is the first
bit received), and error bit j pairs with data bit 8j + p0. The dividers start by themselves, so the
logic never resets them.

Training
--------

Training runs in this order after reset or a restart:

1. Offset calibration parks every tap and trims the three slicers at once. Each trim moves one step
   after 16 words toward a ones density of one half and stops after two reversals, at the midpoint
   of the reversal codes. A slicer whose code sits at the end of its range for 8 steps sets its
   end-stop bit and training stops.
2. Alignment sets the threshold at the error slicer's own zero code and takes as p0 the position
   whose data bits match the error bits in at least 90% of 64 words. On a random pattern a
   neighbouring position agrees only half the time, so at most one position passes and the lowest
   passing one is taken.
3. Adaptation runs sign-sign LMS on the side taps and the threshold, with accumulators of 64 and
   one step of leakage toward zero every 256 words on each side tap. Tap 4, the 1 UI postcursor,
   runs from -63 to +63 and every other side tap from -31 to +31. The main tap stays on tap 2 at
   its programmed code. The taps wait until the +1 samples no longer all read high, so that the
   threshold finds its level first.
4. The path step finds the median levels of the +1 and -1 samples with the error slicer, and adds
   their half-sum, scaled by the ratio of the nominal error and data trim steps (5 mV and 1.5 mV a
   code), to all three trims. The clocked steps are 3.11 and 1.44 mV at tt (schematic, the model
   bench's clock-path block run at 5 GHz, in the ``.ci/run`` at 90c9dbf), so the data trims take
   about 1.5 times the correction (path_step_ratio in the pending list). A correction past the end
   of range saturates and sets path_saturated.
5. Adaptation runs again until the mean code of every tap and of the threshold over 500-word blocks
   has moved by at most one step across the last 2,000 words, and then keeps tracking.

Convergence keeps each code's block sum (16 bits) and, for the three blocks before it, the sum over
32 (11 bits, 1/15.6 of a step). The blocks of code c end on word c of every 500, so one code is
checked a word, against its own three kept means, and the check of code 7 sets or clears
``converged``. A spread of at most 16 kept units passes, which is one step of mean within the
rounding of the kept values. Four steady blocks from a clear are seen on word 2,009.

Each step has a time-out in words, taken from its register when the step starts. A time-out sets
its status bit and stops training. Short-reach
mode parks taps 0, 1 and 3 to 6, turns delay cells 3 to 6 off and adapts only the threshold. Any
write to MODE restarts training.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 156.25 MHz word clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - data
     - in
     - 64
     - data word, data[0] received first
   * - err
     - in
     - 8
     - error bits, err[j] pairs with data[8j + p0]
   * - bus_address
     - in
     - 8
     - register address
   * - bus_write, bus_read
     - in
     - 1 each
     - one-word strobes
   * - bus_write_data
     - in
     - 32
     - write data
   * - bus_read_data
     - out
     - 32
     - read data, valid on the word after bus_read
   * - tap_code
     - out
     - 36
     - magnitude of each tap in the slice's pin order code0_0 to code6_4 (taps 0 to 3 at
       [5k+4:5k], tap 4 at [25:20] with code4_5 at bit 25, taps 5 and 6 at [30:26] and [35:31])
   * - tap_sign
     - out
     - 7
     - set for a negative weight
   * - tap_park
     - out
     - 7
     - parked taps
   * - full
     - out
     - 1
     - delay cells 3 to 6 on
   * - trim_even, trim_odd, trim_error
     - out
     - 6 each
     - two's complement trims; trim_error is also the error threshold
   * - converged, stopped
     - out
     - 1 each
     - training has converged (and tracks), or a time-out or end stop stopped it
   * - prbs_pattern
     - out
     - 64
     - generator word, [0] sent first

Every output is registered.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits (reset value)
   * - 0x00
     - MODE
     - rw
     - [0] short_reach (0), [1] train_enable (1); any write restarts training
   * - 0x01
     - CONTROL
     - w
     - [0] restart, [1] clear the PRBS counters
   * - 0x02
     - PRBS
     - rw
     - [0] prbs31 (0), [1] check_enable (1), [2] generate_enable (1); read [8] locked
   * - 0x03
     - STATUS
     - r
     - see below
   * - 0x08 to 0x0E
     - TAP0 to TAP6
     - rw
     - [5:0] signed code, [6:0] for tap 4 (tap 2 resets to 31, the others to 0), [8] override;
       read [21:16] live code ([22:16] for tap 4), [24] parked
   * - 0x10 to 0x12
     - TRIM_EVEN, TRIM_ODD, TRIM_ERROR
     - rw
     - [5:0] code (0), [8] override; read [21:16] live code
   * - 0x13
     - THRESHOLD
     - r
     - [6:0] LMS threshold from the zero code, [13:8] the error slicer's zero code
   * - 0x18 to 0x1B
     - TIMEOUT_OFFSET, TIMEOUT_ALIGN, TIMEOUT_ADAPT, TIMEOUT_PATH
     - rw
     - [19:0] words (2048, 1024, 16384, 4096)
   * - 0x1C
     - TRAIN_WORDS
     - r
     - [23:0] words since the restart, frozen at convergence
   * - 0x20, 0x21
     - PRBS_BITS
     - r
     - 48-bit count, low and high; reading the low word latches the high word
   * - 0x22, 0x23
     - PRBS_ERRORS
     - r
     - as PRBS_BITS

The STATUS bits are converged [0], training [1], offset_end_even [2], offset_end_odd [3],
offset_end_error [4], timeout_offset [5], timeout_align [6], timeout_adapt [7], timeout_path [8],
path_saturated [9], prbs_locked [10], the state [18:16] (0 idle, 1 offset, 2 align, 3 adapt, 4 path,
5 readapt, 6 track, 7 stopped) and p0 [22:20].

Pipelining
----------

Every word-clock path fits one word at the slow Liberty corner, so each long step is cut by a
register. The added latency does not change what the loops settle to.

.. list-table::
   :header-rows: 1

   * - Block
     - Registered step
     - Added words
   * - lms
     - samples picked by p0, per-word increments, step decisions before the codes
     - 3 in the loop
   * - path_offset
     - samples picked by p0, per-word count, then the division by 6 one quotient bit a word
     - 2 in the loop, 16 at the end of the step
   * - convergence
     - staggered block ends, kept mean before the compare
     - up to 9 on the decision
   * - error_align
     - matches per position, totals before the compare
     - 2 a window
   * - offset_cal
     - ones counted per word
     - 1 a decision
   * - prbs
     - wrong bits counted by bytes, then the word total and the 48-bit adds in two halves
     - 1 on the read-out counts
   * - rx_logic
     - threshold range after error_zero
     - 1

The PRBS7 and PRBS31 extensions are separate XOR trees and the pattern is selected once. The
checker uses one extension, from the received bits until it locks and from its reference after.
Each 48-bit counter adds its lower 24 bits on one word and its upper 24 bits with the carry on the
next, and the pending carry is added on the way out, so a count read out is always whole.

Top level and timing
--------------------

``rx_top`` places ``rx_deserializer`` and ``rx_logic`` under one top for the flow. The word clock
is the divider flop's output and reaches clock pins only. The deserializer's enables come from a
separate phase flop, which also sets the divider flop's next state. Each clock domain has its own
reset synchroniser (``reset_sync``), which asserts with ``rst_n`` and releases on the second edge of
its clock. The top keeps the register bus and the slice controls of ``rx_logic`` and adds these
ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk312
     - in
     - 1
     - 312.5 MHz clock from cmos_divider
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, synchronised in each domain
   * - din
     - in
     - 36
     - TSPC groups, changing after the clk312 falling edge
   * - data, err
     - out
     - 64, 8
     - the word and its error bits on the word clock

``make logic-timing`` synthesises ``rx_top`` with Yosys to the kit's standard cells, mapped at the
slow corner with ABC's buffering and sizing, and times the netlist with OpenSTA at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, clk312 at 3.2 ns and
the word clock as a generated clock of 6.4 ns. It fails on a missing tool or file, on any register
without a clock, port without a delay or unconstrained endpoint, on a report it cannot read, and on
negative slack. The clocks are ideal and the wires come from the Liberty wire-load model.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - din (TSPC groups)
     - 0.150 to 0.365 ns after the clk312 falling edge, from ``cmos_chain`` tq_min_ps at fast and
       tq_max_ps at slow (0.153 and 0.358 ns in the ``.ci/run`` at 90c9dbf)
   * - bus inputs and every output
     - 1.6 ns after the word clock at most, bus inputs 0.1 ns at least
   * - clock uncertainty
     - 0.1 ns
   * - rst_n and the synchronised resets
     - not timed here

The synchronised resets drive every clear of their domain, a buffer tree that only the physical
flow builds, so their recovery and removal are left to the routed timing.

.. list-table::
   :header-rows: 1

   * - Result of ``make logic-timing`` in the whole run at 2007cab
     - Slow
     - Fast
   * - worst setup slack, clk312
     - 0.754 ns
     - 0.988 ns
   * - worst setup slack, word clock
     - 1.423 ns
     - 2.909 ns
   * - worst hold slack
     - 0.153 ns
     - 0.008 ns
   * - cells, flip-flops
     - 12,515, 1,892
     -

The worst clk312 path is the capture of din, which the TSPC interface bounds, because the groups
arrive 0.365 ns after the falling edge and leave 1.235 ns before the rising edge. The worst hold path
is a synchroniser's flop-to-flop step, which has no logic and is set by the 0.1 ns uncertainty.

Routed flow
-----------

``make flow`` (``flow/route.py build``) runs the kit's stock OpenROAD flow, platform ihp-sg13g2, on
``rx_top``: synthesis with the slang front end and area-oriented mapping, floorplan at 45%
utilisation, placement, clock-tree synthesis, global and detailed routing, fill and the final
database. The flow repairs timing at the slow and fast Liberty corners together (``CORNERS``) with
50 ps of setup and hold margin. Its own ``make lvs`` fails as installed, so the run stops at the
final database and GDS and the routed netlist gets no LVS. The configuration is in
``flow/routed``:

- the constraints of ``make logic-timing``, with the synchronised resets timed (recovery and
  removal) and clocks propagated after the tree is built,
- routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, which sit on the cells' pin
  grid, and a global-routing layer adjustment of 0.3,
- clock-tree leaves of at most 8 sinks (the Liberty fanout limit holds on clock nets too), buffers
  every 100 um and no non-default rules, because repair after the tree stopped on ODB-0445 with them,
- fill of ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only.

``pair`` changes, and ``rst312_n`` releases the word-clock flops, only at clk312 edges where the word
clock falls or is held low. A word-clock flop therefore never captures at the clk312 edge that
launched its input, so hold and removal from clk312 to the word clock are checked one clk312 cycle
earlier (``set_multicycle_path -hold 1 -start``). Without it the first routed run (on the work tree before 2007cab) gave -0.95 ns of
removal at slow on the deserializer's word flops, and the flow added hold delay cells on every
``pair`` to ``data`` path.

The bench ``flow`` (``flow/route.py figures``) times the routed database with its SPEF in one
OpenROAD session for each Liberty corner, so a generated clock's latency comes from that corner
alone. It prints the worst setup and hold slack over both corners, recovery and removal included,
the violations left by detailed routing (its DRC report, which must agree with its metrics) and the
derate of the written SDC. It fails on a missing file, on any timing check problem (unclocked
register, unconstrained endpoint), on a report it cannot read and on a slack past the word period.

The logic's power comes from OpenROAD's power report on the routed design with its SPEF at the
typical Liberty corner (1.20 V, 25 C), clk312 at 312.5 MHz and the word clock at 156.25 MHz. Every
TSPC input toggles at 156.25 MHz (a PRBS bit each clk312 cycle), the register bus is idle, and
every other net takes the activity that OpenSTA propagates from the inputs and clocks. The lane adds
this power, divided by the 10 Gb/s line rate, to the slice's energy that its deck measures.

.. list-table::
   :header-rows: 1

   * - Result of ``make flow`` and the ``flow`` bench in the whole run at 2007cab (8 cores)
     - Slow
     - Fast
   * - worst setup slack (word clock, clk312)
     - 0.267 ns (0.267, 0.869)
     - 1.046 ns (2.902, 1.046)
   * - worst hold slack
     - 0.235 ns
     - 0.033 ns
   * - violations after detailed routing
     - 0
     -
   * - instances after clock-tree synthesis, die area
     - 14,969, 0.494 mm2
     -
   * - logic power at typical, energy per bit
     - 4.12 mW, 0.412 pJ/bit
     -
   * - flow wall time
     - 386 s, of which detailed routing 212 s
     -

