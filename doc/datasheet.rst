Receive slice datasheet
=======================

dorsaltaprx receives 10 Gb/s NRZ from a board trace and delivers a 64-bit word with 8 error bits
at 156.25 MHz. It is built in IHP SG13G2. The equaliser is a seven-tap transversal filter at half-UI
spacing. A 100 ohm termination passes a third of the pad swing to a line of six CML delay cells of
50 ps each, and each tap is an npn13G2 Gilbert cell whose current the tap DAC sets in
binary-weighted slices. All seven taps sum on one shared rppd load. Tap 2 is the main tap, taps 0
and 1 cancel precursors and taps 3 to 6 cancel postcursors. A sum_buffer with a gain of 2 drives
half-rate CML slicers for the even and odd bits and an error slicer on the even phase.

The 5 GHz clock reaches the slicers through a replica of the data path's delay cells, a limiter
and the clock buffer, so the sampling instant follows the data path over the corners without a
trim. Two CML dividers and six 1:2 demultiplexers bring the data down to eight streams at
1.25 Gb/s, and the error decimator keeps every fourth error sample as a ninth. Ten CML-to-CMOS
converters and nine TSPC 1:4 demultiplexers then give 36 bits at 312.5 MHz. The logic pairs them
into the word, trains the slicer trims, the tap codes and the error threshold, checks PRBS7 or
PRBS31, and holds the registers (Logic). The CML data path and its clocking run from VCC (2.5 V),
and the bias, the tap DAC, the CMOS demultiplexer and the logic from VDD (1.2 V).

The tap array is drawn, and every bench that holds it simulates its extracted netlist (Magic,
capacitance only, see Tap array layout). The other blocks are schematics with the kit's devices,
junction areas and estimated wire loads.

Operating corners
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - Temperature
     - VCC
     - VDD
   * - tt
     - tt
     - typical
     - 27 C
     - 2.5 V
     - 1.2 V
   * - slow
     - ss
     - wcs
     - 105 C
     - 2.375 V
     - 1.14 V
   * - fast
     - ff
     - bcs
     - 0 C
     - 2.625 V
     - 1.26 V

Slice pins
----------

The pins of ``rx_slice`` (``circuits/rx_slice.spice``), as the lane deck written by
``benches/lane.py`` connects them. Control pins are CMOS levels on VDD, driven by registers of the
logic on the word clock, so they change at most once a word. Multi-bit codes are given bit 0 first.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 16 46

   * - Pin
     - Direction
     - Width
     - Domain
     - Description
   * - padp, padn
     - in
     - 2
     - analog, VCC
     - 10 Gb/s data from the channel into the 100 ohm differential termination (rx_termination),
       whose common mode the bias block holds at 0.92 VCC. The lane drives 800 mVppd with 25 ps
       edges through the 14 dB channel.
   * - ckinp, ckinn
     - in
     - 2
     - analog, VCC
     - 5 GHz clock into a 100 ohm differential termination in clock_replica with its own common
       mode at 0.92 VCC. The lane drives 500 mVppd with 25 ps edges through 50 ohm a side. At every
       corner, the rising differential zero crossing comes 55.6 ps after a bit boundary of the data
       driver, through the 14 dB channel (the lane deck's setting). A clock whose crossing comes at
       40 ps fails at the slow corner; the lane runs only its own phase.
   * - iref
     - in
     - 1
     - VDD
     - 100 uA reference, drawn out of the pin to ground. The pin is a PMOS diode to VDD.
   * - full
     - in
     - 1
     - VDD, static
     - Delay cells 3 to 6 on when high, off in short-reach mode.
   * - code0_0 to code6_4
     - in
     - 36
     - VDD, static
     - Tap magnitudes. Taps 0 to 3, 5 and 6 take 5 bits (codek_0 to codek_4), tap 4 takes 6
       (code4_0 to code4_5).
   * - sign0 to sign6
     - in
     - 7
     - VDD, static
     - High for a negative tap weight.
   * - park0 to park6
     - in
     - 7
     - VDD, static
     - High parks the tap, leaving a trickle in its tails.
   * - trime0 to trime5, trimo0 to trimo5, trimx0 to trimx5
     - in
     - 18
     - VDD, static
     - Two's complement offset trims of the even, odd and error slicers. The error slicer's code
       is also the error threshold.
   * - q0 to q35
     - out
     - 36
     - VDD, clk312
     - TSPC groups. q[4k+m] is bit m, oldest first, of stream k, where streams 0 to 7 carry data
       and stream 8 the decimated error samples. They change 0.153 to 0.358 ns after the clk312
       falling edge (``cmos_chain`` tq_min_ps at fast and tq_max_ps at slow in the ``.ci/run`` at
       90c9dbf, schematic).
   * - clk312
     - out
     - 1
     - VDD
     - 312.5 MHz clock from cmos_divider for the logic.
   * - vcc_die
     - supply
     - 1
     - 2.5 V
     - CML data path, clocking and tap array.
   * - vdd_die
     - supply
     - 1
     - 1.2 V
     - Bias, tap DAC, control switches and the CMOS demultiplexer.
   * - gnd
     - supply
     - 1
     -
     - Ground.

Logic ports
-----------

The ports of ``rx_top`` (``rtl/rx_top.sv``), which holds ``rx_deserializer`` and ``rx_logic``. The
word clock is clk312 divided by two inside ``rx_deserializer`` and is not a port. Every output is
registered.

.. list-table::
   :header-rows: 1
   :widths: 26 8 8 14 44

   * - Port
     - Direction
     - Width
     - Domain
     - Description
   * - clk312
     - in
     - 1
     - clk312
     - 312.5 MHz clock from the slice's clk312 pin.
   * - rst_n
     - in
     - 1
     - asynchronous
     - Reset, active low, synchronised in each clock domain.
   * - din
     - in
     - 36
     - clk312
     - TSPC groups from q0 to q35.
   * - data
     - out
     - 64
     - word clock
     - Data word in time order, data[0] received first.
   * - err
     - out
     - 8
     - word clock
     - Error bits, err[j] pairs with data[8j + p0].
   * - bus_address
     - in
     - 8
     - word clock
     - Register address.
   * - bus_write, bus_read
     - in
     - 1 each
     - word clock
     - Strobes of one word.
   * - bus_write_data
     - in
     - 32
     - word clock
     - Write data.
   * - bus_read_data
     - out
     - 32
     - word clock
     - Read data, valid on the word after bus_read.
   * - tap_code
     - out
     - 36
     - word clock
     - Tap magnitudes in pin order, code0_0 at bit 0. Taps 0 to 3 at [5k+4:5k], tap 4 at [25:20],
       taps 5 and 6 at [30:26] and [35:31].
   * - tap_sign
     - out
     - 7
     - word clock
     - To sign0 to sign6.
   * - tap_park
     - out
     - 7
     - word clock
     - To park0 to park6. All taps are parked during offset calibration.
   * - full
     - out
     - 1
     - word clock
     - To full.
   * - trim_even, trim_odd, trim_error
     - out
     - 6 each
     - word clock
     - To the trime, trimo and trimx pins.
   * - converged
     - out
     - 1
     - word clock
     - Training has converged and goes on tracking.
   * - stopped
     - out
     - 1
     - word clock
     - A time-out or an end stop has stopped training.
   * - prbs_pattern
     - out
     - 64
     - word clock
     - Generator word, prbs_pattern[0] sent first.

Registers
---------

Read from ``rtl/rx_regs.sv`` and the status word of ``rtl/rx_logic.sv``. Codes are two's
complement. Addresses not listed, and the write-only bits, read as zero. Any write to MODE restarts
training.

.. list-table::
   :header-rows: 1
   :widths: 10 20 9 7 12 42

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Description
   * - 0x00
     - MODE
     - [0]
     - rw
     - 0
     - short_reach: parks taps 0, 1 and 3 to 6, turns delay cells 3 to 6 off and adapts only the
       threshold.
   * -
     -
     - [1]
     - rw
     - 1
     - train_enable: training starts after reset and after each restart.
   * - 0x01
     - CONTROL
     - [0]
     - w
     -
     - Writing 1 restarts training.
   * -
     -
     - [1]
     - w
     -
     - Writing 1 clears the PRBS bit and error counters.
   * - 0x02
     - PRBS
     - [0]
     - rw
     - 0
     - prbs31: PRBS31 when set, PRBS7 when clear.
   * -
     -
     - [1]
     - rw
     - 1
     - check_enable.
   * -
     -
     - [2]
     - rw
     - 1
     - generate_enable.
   * -
     -
     - [8]
     - r
     - 0
     - The checker is locked.
   * - 0x03
     - STATUS
     - [0]
     - r
     - 0
     - converged: training tracks.
   * -
     -
     - [1]
     - r
     - 0
     - training: a step from offset to readapt runs.
   * -
     -
     - [4:2]
     - r
     - 0
     - End stop of the even, odd and error slicer trims in offset calibration.
   * -
     -
     - [8:5]
     - r
     - 0
     - Time-out of the offset, alignment, adaptation and path steps.
   * -
     -
     - [9]
     - r
     - 0
     - path_saturated: the path step's correction passed the end of a trim.
   * -
     -
     - [10]
     - r
     - 0
     - prbs_locked.
   * -
     -
     - [18:16]
     - r
     - 0
     - State: 0 idle, 1 offset, 2 align, 3 adapt, 4 path, 5 readapt, 6 track, 7 stopped.
   * -
     -
     - [22:20]
     - r
     - 0
     - p0, the data position that error bit 0 pairs with.
   * - 0x08 to 0x0E
     - TAP0 to TAP6
     - [5:0]
     - rw
     - 31 (TAP2), 0
     - Programmed code, [6:0] for TAP4. The main tap keeps it, and the side taps start from it.
   * -
     -
     - [8]
     - rw
     - 0
     - Override: the programmed code drives the tap instead of training.
   * -
     -
     - [21:16]
     - r
     - as [5:0]
     - Live code, [22:16] for TAP4.
   * -
     -
     - [24]
     - r
     - 1
     - The tap is parked.
   * - 0x10 to 0x12
     - TRIM_EVEN, TRIM_ODD, TRIM_ERROR
     - [5:0]
     - rw
     - 0
     - Programmed trim.
   * -
     -
     - [8]
     - rw
     - 0
     - Override: the programmed trim drives the slicer instead of training.
   * -
     -
     - [21:16]
     - r
     - 0
     - Live trim.
   * - 0x13
     - THRESHOLD
     - [6:0]
     - r
     - 0
     - LMS threshold from the error slicer's zero code.
   * -
     -
     - [13:8]
     - r
     - 0
     - The error slicer's zero code.
   * - 0x18 to 0x1B
     - TIMEOUT_OFFSET, TIMEOUT_ALIGN, TIMEOUT_ADAPT, TIMEOUT_PATH
     - [19:0]
     - rw
     - 2048, 1024, 16384, 4096
     - Time-out of each step in words, taken when the step starts.
   * - 0x1C
     - TRAIN_WORDS
     - [23:0]
     - r
     - 0
     - Words since the last restart, held once training tracks or stops.
   * - 0x20, 0x21
     - PRBS_BITS
     - [31:0], [15:0]
     - r
     - 0
     - 48-bit count of checked bits, low and high word. Reading the low word latches the high word.
   * - 0x22, 0x23
     - PRBS_ERRORS
     - [31:0], [15:0]
     - r
     - 0
     - 48-bit count of bit errors, read in the same way as PRBS_BITS.

Results
-------

Every figure below comes from the whole run at commit 2007cab (the steps of ``.ci/run`` on a clean
clone, with ``signoff run --release``), unless its Run column names another run. Every figure that
the ``.ci/run`` at 90c9dbf also printed is the same to the digits given, except the energy, which
now includes the logic. The run ended ``SIGNOFF
FAIL`` for the lane at release, on the four locked rows marked unmet below, and ``SIGNOFF PASS``
for the drawn array, with its four planted faults caught. The Run column names the bench. signoff tags every row of the lane as schematic, but the benches that hold
the tap array (``lane``, ``model``, ``op``, ``ffe_ac``, ``array_psrr``, ``tap_compression`` and
``clock_path``) simulate its extracted netlist, and the Source column calls those rows extracted
array. A blank cell is a corner at which the figure is neither held nor printed.

The lane runs the whole slice on transistors with the codes that the logic found by training on the
link model at the same corner. It drives PRBS7 through the 14 dB channel, feeds each rail through a
package of 1 nH and 0.1 ohm with 50 mVpp of 1 GHz ripple on VCC outside it, runs 613 bits from a
power-up ramp and compares 256 bits taken after 18 ns.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 15 10 12

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source
     - Run
   * - PRBS7 errors at the 64-bit output
     - 0 in 256 bits
     - 0 in 256 bits
     - 0 in 256 bits
     - 0 in at least 256 bits
     - extracted array
     - ``lane``
   * - Latch-input eye, height and width
     - 144.0 mVppd, 0.76 UI
     - 71.4 mVppd, 0.56 UI
     - 147.5 mVppd, 0.81 UI
     - at least 60 mVppd and 0.45 UI at slow
     - extracted array
     - ``lane``
   * - Error bits that agree with the latch input
     - 100% of 19
     - 100% of 21
     - 100% of 25
     - at least 95%
     - extracted array
     - ``lane``
   * - Even sampling instant from its eye centre
     - -0.02 ps
     - -9.71 ps
     - +2.96 ps
     - within 10 ps (project row)
     - extracted array
     - ``lane``
   * - Energy, slice and logic (slice alone)
     - 33.2 (32.8) pJ/bit
     - 31.0 (30.6) pJ/bit
     - 37.2 (36.8) pJ/bit
     - at most 44 pJ/bit at tt
     - extracted array, routed logic
     - ``lane``, ``make flow``
   * - Model's eye height against the transistors'
     - 3.9%
     - 13.8%
     - 4.2%
     - at most 20%
     - model, extracted array
     - ``lane``
   * - Model's latch-input eye with the trained codes
     - 149.5 mVppd, 0.78 UI
     - 81.2 mVppd, 0.56 UI
     - 141.4 mVppd, 0.80 UI
     - none
     - model
     - ``model``
   * - Words of training from reset to convergence
     - 15,213
     - 11,534
     - 9,154
     - at most 20,000
     - model
     - ``model``
   * - Calibration that cannot succeed times out and is reported
     - yes
     - yes
     - yes
     - yes
     - model
     - ``model``
   * - Trained taps 0 to 6
     - -10 -1 31 0 -21 0 2
     - -11 0 31 -1 -19 0 10
     - -8 -8 31 -9 -10 -7 -5
     - none
     - model
     - ``model``
   * - Fewest steps of a side tap from its end stop
     - 21 (tap 0)
     - 20 (tap 0)
     - 22 (tap 3)
     - at least 3 (Design review, case 30)
     - model
     - ``model``
   * - Estimated error rate, log10, with 1 ps rms jitter and the noise from ``.noise``
       (1.93, 1.49 and 2.20 mV rms)
     - -252.5
     - -127.9
     - -160.0
     - at most -12 (stretch)
     - model
     - ``model``
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     -
     -
     - 0, 0
     - model, RTL
     - ``logic``
   * - Boost at 5 GHz over DC at the strongest code (-31 -12 31 31 -63 31 31)
     -
     - 17.76 dB
     -
     - at least 14 dB at slow
     - extracted array
     - ``ffe_ac``
   * - DC gain from x0 to the summing node at that code
     -
     - 0.180
     -
     - at least 0.15 at slow
     - extracted array
     - ``ffe_ac``
   * - Rejection at the summing node of 1 GHz ripple on the tap array's own VCC pin, with the tap
       DAC, bias and delay line on a clean VCC, worst of 30 mismatch samples
     - 29.4 dB
     -
     -
     - at least 20 dB
     - extracted array
     - ``array_psrr``
   * - Rejection at the summing node of 1 GHz ripple on the tap array's own VCC pin, with the tap
       DAC, bias and delay line on a clean VCC, strongest code, no mismatch
     - 51.1 dB
     - 51.4 dB
     - 51.7 dB
     - at least 20 dB
     - extracted layout
     - ``array_psrr`` in ``signoff/tap_array.toml``
   * - Tap gain loss at 150 mV, codes 5 and 31
     -
     - 0.53, 0.79 dB
     -
     - none (stretch)
     - extracted array
     - ``tap_compression``
   * - Delay cell at 5 GHz, group delay, phase and loss
     - 47.3 ps, 83.0 deg, 0.06 dB
     - loss 1.45 dB
     -
     - tt 45 to 55 ps, 80 to 100 deg, 2.5 dB, slow 2.5 dB (project rows)
     - schematic
     - ``delay_line_ac``
   * - Delay cell DC gain
     - +1.05 dB
     - +0.43 dB
     - +1.40 dB
     - at least -1 dB at slow (project row)
     - schematic
     - ``delay_line_ac``
   * - Highest Vce in a parked delay cell
     - 1.13 V
     - 1.05 V
     - 1.21 V
     - at most 1.6 V (project row)
     - schematic
     - ``delay_line_ac``
   * - Channel loss at 5 GHz, pads included
     - 14.00 dB
     -
     -
     - 13.8 to 14.2 dB (project row)
     - schematic
     - ``channel``
   * - Clock path less data path
     - -2.40 ps
     - -4.40 ps
     - -2.84 ps
     - within 25 ps at tt, 10 ps at every corner (project rows)
     - extracted array
     - ``clock_path``
   * - Rise-to-fall error of the slicer clocks, worst of 30 mismatch samples
     - 4.46 ps
     -
     -
     - at most 10 ps (project row)
     - schematic
     - ``clock_mismatch``
   * - Clock start phases of four after which all dividers agree
     - 4
     - 4
     - 4
     - 4 (project row)
     - schematic
     - ``divider_start``
   * - CMOS chain errors, TSPC margin
     - 0, 341 ps
     - 0, 348 ps
     - 0, 324 ps
     - 0, at least 240 ps (project rows)
     - schematic
     - ``cmos_chain``
   * - Wrong bits out of rx_deserializer
     - 0
     -
     -
     - 0 (project row)
     - RTL
     - ``deserializer_cosim``
   * - Bias settling within 2% after the iref ramp
     - 7.09 ns
     - 7.65 ns
     - 6.51 ns
     - at most 10 ns (project row)
     - schematic
     - ``bias_start``
   * - Bias outputs against the reference
     - 2.27%
     - 2.24%
     - 2.19%
     - at most 3% (project row)
     - schematic
     - ``bias_start``
   * - Die ripple at 1 GHz for 50 mVpp outside the package, peak at the package resonance
     - 10.36 mVpp, 8.96 dB
     -
     -
     - none (stretch)
     - schematic
     - ``decap``
   * - Highest HBT Vce, 0 C and 105 C
     - 1.393 V at 105 C, no value at 0 C (unmet)
     - no value (unmet)
     - 1.526 V at 105 C, no value at 0 C (unmet)
     - at most 1.6 V
     - extracted array
     - ``op``
   * - Lowest Vce of an HBT that carries current, 0 C and 105 C
     - 0.295 V at 105 C, no value at 0 C (unmet)
     - no value (unmet)
     - 0.303 V at 105 C, no value at 0 C (unmet)
     - at least 0.3 V
     - extracted array
     - ``op``
   * - Highest voltage across an LV MOS, 0 C and 105 C
     - 1.213 V at 105 C, no value at 0 C (unmet)
     - no value (unmet)
     - 1.272 V at 105 C, no value at 0 C (unmet)
     - at most 1.32 V
     - extracted array
     - ``op``
   * - Residual slicer offset after trim
     - 3.55 mV nominal, 9.37 and 11.46 mV in the two mismatch samples that finished (unmet)
     - not run (unmet)
     - not run (unmet)
     - at most 8 mV, worst of 30 mismatch samples
     - schematic
     - ``make latch-trim`` at tt, recorded at 5602215
   * - Logic setup slack, worst, 5% derate (clk312, word clock)
     -
     - 0.267 ns (0.869, 0.267)
     - 1.046 ns (1.046, 2.902)
     - at least 0 ns
     - routed logic
     - ``flow``
   * - Logic hold slack, worst, 5% derate, removal included
     -
     - 0.235 ns
     - 0.033 ns
     - at least 0 ns
     - routed logic
     - ``flow``
   * - Violations left by detailed routing, derate of the flow
     - 0, 5%
     -
     -
     - 0, at least 5%
     - routed logic
     - ``flow``
   * - Short reach over the 6 dB channel, PRBS7 errors at the 64-bit output
     - 0 in 256 bits
     -
     -
     - 0 (stretch)
     - extracted array
     - ``lane_short``
   * - Short reach, energy of slice and logic (slice alone)
     - 24.45 (24.04) pJ/bit
     -
     -
     - at most 25 pJ/bit at tt (stretch)
     - extracted array, routed logic
     - ``lane_short``
   * - Short reach, latch-input eye (model), words of training
     - 209.0 mVppd, 0.85 UI (233.8 mVppd), 6,248
     -
     -
     - none
     - extracted array, model
     - ``lane_short``
   * - Clocking margin, worst of four divider start states, slicer to demux12
     - 91.2 ps
     - 86.3 ps
     - 93.9 ps
     - at least 60 ps (project row)
     - schematic
     - ``clocking``
   * - Clocking margin, error slicer to error_decimator
     - 83.8 ps
     - 74.6 ps
     - 88.2 ps
     - at least 60 ps (project row)
     - schematic
     - ``clocking``
   * - Clocking margin, demux12 to demux12
     - 145.5 ps
     - 131.0 ps
     - 140.5 ps
     - at least 120 ps (project row)
     - schematic
     - ``clocking``
   * - Divider start states that only rotate the word
     - 4
     - 4
     - 4
     - 4 (project row)
     - schematic
     - ``clocking``

Ripple on the tap DAC's VCC reaches the tail currents and is not in the ripple rejection figures.

The rows marked unmet stand in ``signoff/pending``:

- The ``op`` bench chains the blocks' operating points in both modes. At 0 C it found none at any
  corner (at tt the sum_buffer step and at slow the slicer step failed in ngspice's transient
  operating point, and at fast a latch of the second demultiplexer stage sat at its balanced point),
  and at slow and 105 C its CMOS step failed, so these rows have no value there. At tt and 105 C the
  lowest Vce is in parked tap 4 in short-reach mode, whose input follower carries only the 9.6 uA
  park trickle.
- The latch trim bench takes 4 to 10 CPU minutes a sample, so its 90 samples are not in CI. At tt
  the static curve that chooses the code misses the clocked threshold by 2 to 8 mV.

The routed logic is timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners, each in its own session, with the SPEF of the routed design. In short reach the main tap
stays at its programmed +31, so the +1 level lies past the error slicer's range and the path step
ends with path_saturated set, and the sampling instant falls 32.0 ps before the eye centre at the
bench's clock phase, which was chosen for the 14 dB channel. Neither stops the lane from carrying its
bits.

Release
-------

``signoff run --release`` on both configurations (the run at 2007cab) failed the lane's ``spec``
check on the four rows marked unmet above: hbt_vce_max, hbt_vce_min and lv_mos_voltage, because the
``op`` bench found no operating point at 0 C or at slow and 105 C, and latch_offset, because its 90
mismatch samples at 4 to 10 CPU minutes each run only in ``make latch-trim``. Each stands in
``signoff/pending`` with its figures and attempts. The drawn array passed at release.

Energy at tt
------------

The lane measures 328.3 mW from both rails for the whole slice at tt, which is 32.8 pJ/bit at
10 Gb/s (``lane`` at tt in the whole run at 2007cab, the same as at 90c9dbf, extracted array). The
routed logic adds 4.12 mW, 0.41 pJ/bit, for 33.2 pJ/bit in all. Three block groups carry
their own supply measurement in the same run, and the tap DAC has one at slow. The other rows are
estimates from the nominal tail and follower currents that the comments of their circuits give at
90c9dbf, taken at 2.5 V (1.2 V for the converters). The tap array's estimate scales each tap's full
scale by the code trained at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 8 10 10 10 32

   * - Block
     - Rail
     - Current
     - Power
     - Energy
     - Source
   * - Delay line, six cells, with the bias block's 0.25 mA divider for the termination's common
       mode
     - VCC
     - 48.50 mA
     - 121.3 mW
     - 12.1 pJ/bit
     - measured, ``delay_line_ac`` at tt, schematic
   * - Clock replica and limiter
     - VCC
     - 12.19 mA
     - 30.5 mW
     - 3.0 pJ/bit
     - measured, ``clock_path`` at tt, extracted array
   * - Bias block, every output into its block's reference diode
     - VDD
     - 5.10 mA
     - 6.1 mW
     - 0.6 pJ/bit
     - measured, ``bias_start`` at tt, schematic
   * - Tap array at the trained codes
     - VCC
     - 6.7 mA
     - 16.6 mW
     - 1.7 pJ/bit
     - estimate, 3.04 mA of tap current and 14 input followers of 258 uA
   * - Tap DAC
     - VCC, VDD
     - 0.86, 1.01 mA
     - 3.4 mW
     - 0.3 pJ/bit
     - measured at slow only, ``ffe_ac`` at the strongest code, power at the tt rails
   * - sum_buffer
     - VCC
     - 4.0 mA
     - 10.0 mW
     - 1.0 pJ/bit
     - estimate (``ffe_ac`` measured 3.47 mA at slow)
   * - Three slicers
     - VCC
     - 14.4 mA
     - 36.0 mW
     - 3.6 pJ/bit
     - estimate, 4.8 mA each in tails and clock followers, trim sources not counted
   * - clock_buffer
     - VCC
     - 8.0 mA
     - 20.0 mW
     - 2.0 pJ/bit
     - estimate, four stages of 2 mA
   * - Two dividers
     - VCC
     - 10.4 mA
     - 26.0 mW
     - 2.6 pJ/bit
     - estimate, 5.2 mA each
   * - Six demux12
     - VCC
     - 21.0 mA
     - 52.5 mW
     - 5.3 pJ/bit
     - estimate, 3.5 mA each
   * - error_decimator
     - VCC
     - 2.3 mA
     - 5.8 mW
     - 0.6 pJ/bit
     - estimate
   * - Ten cml_to_cmos
     - VDD
     - 2.0 mA
     - 2.4 mW
     - 0.2 pJ/bit
     - estimate, static current only
   * - TSPC demultiplexers and cmos_divider
     - VDD
     -
     -
     -
     - switching current only, not separated by any run
   * - Logic, routed, clk312 at 312.5 MHz and the word clock at 156.25 MHz
     - VDD
     - 3.44 mA
     - 4.12 mW
     - 0.41 pJ/bit
     - OpenROAD's power report at the typical Liberty corner, PRBS activity on the TSPC inputs,
       ``make flow`` at 2007cab

The slice's rows add up to 330.5 mW against the 328.3 mW that the lane measures. The estimates are
nominal, and they leave out the slicers' trim sources and the switching current of the CMOS
demultiplexer, so the close sum is no check of any single row. The lane runs the logic as RTL, so
its share comes from the routed design's power report, in which the clock tree (1.45 mW) and the
flops (2.38 mW) take 93%.

Plots
-----

.. figure:: plots/channel_loss.png
   :width: 600

   Insertion loss of the 14 dB and 6 dB board traces, from the ``channel`` bench at tt in the
   ``.ci/run`` at 0e04656 (channel model, unchanged since).

.. figure:: plots/eye_tt.png
   :width: 600

   Latch-input eye at tt, from the ``lane`` bench in the ``.ci/run`` at 70fe085 (transistors with
   the extracted array).

.. figure:: plots/eye_slow.png
   :width: 600

   Latch-input eye at slow, from the ``lane`` bench in the ``.ci/run`` at 70fe085 (transistors
   with the extracted array).

.. figure:: plots/bathtub_tt.png
   :width: 600

   Estimated error rate against the sampling instant at tt, from the ``model`` bench in the
   ``.ci/run`` at 70fe085 (link model).

.. figure:: plots/bathtub_slow.png
   :width: 600

   Estimated error rate against the sampling instant at slow, from the ``model`` bench in the
   ``.ci/run`` at 70fe085 (link model).

.. figure:: plots/bathtub_fast.png
   :width: 600

   Estimated error rate against the sampling instant at fast, from the ``model`` bench in the
   ``.ci/run`` at 70fe085 (link model).

.. figure:: plots/training_tt.png
   :width: 600

   Codes during training at tt, the logic against the link model, from the ``model`` bench in the
   ``.ci/run`` at 70fe085.

.. figure:: plots/training_slow.png
   :width: 600

   Codes during training at slow, the logic against the link model, from the ``model`` bench in
   the ``.ci/run`` at 70fe085.

.. figure:: plots/training_fast.png
   :width: 600

   Codes during training at fast, the logic against the link model, from the ``model`` bench in
   the ``.ci/run`` at 70fe085.

.. figure:: plots/tap_array.png
   :width: 220

   The drawn tap array, 192.7 um by 609.0 um, drawn by ``layout/tap_array.py`` at 70fe085 and
   written by ``make plots``.

.. figure:: plots/rx_top_routed.png
   :width: 300

   The routed logic, 703 um by 703 um at 45% utilisation, from the stock OpenROAD flow's GDS
   (``make flow`` on the tree of 2007cab), written by ``make plots``.
