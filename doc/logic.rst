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
   whose data bits match the error bits in at least 90% of 64 words.
3. Adaptation runs sign-sign LMS on the side taps and the threshold, with accumulators of 64 and
   one step of leakage toward zero every 256 words on each side tap. The main tap stays on tap 2 at
   its programmed code. The taps wait until the +1 samples no longer all read high, so that the
   threshold finds its level first.
4. The path step finds the median levels of the +1 and -1 samples with the error slicer, and adds
   their half-sum, scaled by the ratio of the error and data trim steps (5 mV and 1.5 mV a code), to
   all three trims. A correction past the end of range saturates and sets path_saturated.
5. Adaptation runs again until the mean code of every tap and of the threshold over 500-word blocks
   has moved by at most one step across the last 2,000 words, and then keeps tracking.

Each step has a time-out in words. A time-out sets its status bit and stops training. Short-reach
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
     - 35
     - 5-bit magnitude of each tap, tap k at [5k+4:5k]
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
     - [5:0] signed code (tap 2 resets to 31, the others to 0), [8] override; read [21:16] live
       code, [24] parked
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

Yosys (``read_slang rtl/*.sv; synth -top rx_logic``) gives 16,278 generic cells, 1,598 of them
flip-flops. The logic has not been through the OpenROAD flow yet.
