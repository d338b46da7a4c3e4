latch_trim: residual offset of the even, odd and error slicers after trim, parked array

* SUPPLIES AND REFERENCE
vvcc vcc_die 0 {vcc}
vvdd vdd_die 0 {vdd}
iiref iref 0 100u
xbias iref ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5 ib_dl6 ib_dac ib_sum ib_sle ib_slo ib_slx ib_ckb
+ ib_div1 ib_div2 ib_dm1 ib_dm2 ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2 ib_cc3
+ ib_cc4 ib_cc5 ib_cc6 ib_cc7 ib_cc8 ib_cc9 ib_rep ib_lim vcm vcc_die vdd_die 0 bias

* UNUSED BIAS OUTPUTS
* Each output whose block is not in this bench ends in a reference diode like that block's own.
xqdl1 ib_dl1 ib_dl1 edl1 0 npn13G2 Nx=1
xrdl1 edl1 0 0 rppd w=0.5u l=1.27u b=0
xqdl2 ib_dl2 ib_dl2 edl2 0 npn13G2 Nx=1
xrdl2 edl2 0 0 rppd w=0.5u l=1.27u b=0
xqdl3 ib_dl3 ib_dl3 edl3 0 npn13G2 Nx=1
xrdl3 edl3 0 0 rppd w=0.5u l=1.27u b=0
xqdl4 ib_dl4 ib_dl4 edl4 0 npn13G2 Nx=1
xrdl4 edl4 0 0 rppd w=0.5u l=1.27u b=0
xqdl5 ib_dl5 ib_dl5 edl5 0 npn13G2 Nx=1
xrdl5 edl5 0 0 rppd w=0.5u l=1.27u b=0
xqdl6 ib_dl6 ib_dl6 edl6 0 npn13G2 Nx=1
xrdl6 edl6 0 0 rppd w=0.5u l=1.27u b=0
xqdm1 ib_dm1 ib_dm1 edm1 0 npn13G2 Nx=1
xrdm1 edm1 0 0 rppd w=0.5u l=1.27u b=0
xqdm2 ib_dm2 ib_dm2 edm2 0 npn13G2 Nx=1
xrdm2 edm2 0 0 rppd w=0.5u l=1.27u b=0
xqdec ib_dec ib_dec edec 0 npn13G2 Nx=1
xrdec edec 0 0 rppd w=0.5u l=1.27u b=0
xqdv1 ib_div1 ib_div1 edv1 0 npn13G2 Nx=1
xrdv1 edv1 0 0 rppd w=0.5u l=1.27u b=0
xqdv2 ib_div2 ib_div2 edv2 0 npn13G2 Nx=1
xrdv2 edv2 0 0 rppd w=0.5u l=1.27u b=0
xqdm3 ib_dm3 ib_dm3 edm3 0 npn13G2 Nx=1
xrdm3 edm3 0 0 rppd w=0.5u l=1.27u b=0
xqdm4 ib_dm4 ib_dm4 edm4 0 npn13G2 Nx=1
xrdm4 edm4 0 0 rppd w=0.5u l=1.27u b=0
xqdm5 ib_dm5 ib_dm5 edm5 0 npn13G2 Nx=1
xrdm5 edm5 0 0 rppd w=0.5u l=1.27u b=0
xqdm6 ib_dm6 ib_dm6 edm6 0 npn13G2 Nx=1
xrdm6 edm6 0 0 rppd w=0.5u l=1.27u b=0
xqcc0 ib_cc0 ib_cc0 ecc0 0 npn13G2 Nx=1
xrcc0 ecc0 0 0 rppd w=0.5u l=1.27u b=0
xqcc1 ib_cc1 ib_cc1 ecc1 0 npn13G2 Nx=1
xrcc1 ecc1 0 0 rppd w=0.5u l=1.27u b=0
xqcc2 ib_cc2 ib_cc2 ecc2 0 npn13G2 Nx=1
xrcc2 ecc2 0 0 rppd w=0.5u l=1.27u b=0
xqcc3 ib_cc3 ib_cc3 ecc3 0 npn13G2 Nx=1
xrcc3 ecc3 0 0 rppd w=0.5u l=1.27u b=0
xqcc4 ib_cc4 ib_cc4 ecc4 0 npn13G2 Nx=1
xrcc4 ecc4 0 0 rppd w=0.5u l=1.27u b=0
xqcc5 ib_cc5 ib_cc5 ecc5 0 npn13G2 Nx=1
xrcc5 ecc5 0 0 rppd w=0.5u l=1.27u b=0
xqcc6 ib_cc6 ib_cc6 ecc6 0 npn13G2 Nx=1
xrcc6 ecc6 0 0 rppd w=0.5u l=1.27u b=0
xqcc7 ib_cc7 ib_cc7 ecc7 0 npn13G2 Nx=1
xrcc7 ecc7 0 0 rppd w=0.5u l=1.27u b=0
xqcc8 ib_cc8 ib_cc8 ecc8 0 npn13G2 Nx=1
xrcc8 ecc8 0 0 rppd w=0.5u l=1.27u b=0
xqcc9 ib_cc9 ib_cc9 ecc9 0 npn13G2 Nx=1
xrcc9 ecc9 0 0 rppd w=0.5u l=1.27u b=0

* CLOCK
* 5 GHz, 500 mVppd into the replica's 100 ohm termination through 50 ohm a side, 25 ps edges, as in
* the lane.
vckcm ckcm 0 {0.92*vcc}
vckp cksp ckcm pulse(-0.25 0.25 100p 25p 25p 75p 200p)
vckn cksn ckcm pulse(0.25 -0.25 100p 25p 25p 75p 200p)
rckp cksp ckinp 50
rckn cksn ckinn 50
xreplica ckinp ckinn repp repn ib_rep vcc_die 0 clock_replica
xcrepp repp 0 cparasitic c=10f
xcrepn repn 0 cparasitic c=10f
xlimiter repp repn limp limn ib_lim vcc_die 0 clock_limiter
xclimp limp 0 cparasitic c=23f
xclimn limn 0 cparasitic c=23f
xclock limp limn ck0p ck0n ck1p ck1n ck2p ck2n ib_ckb vcc_die 0 clock_buffer

* PARKED ARRAY
* Offset calibration parks every tap, so every code bit and sign is low and every park pin high.
xdac 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die ib_dac
+ tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3
+ tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0
+ tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas
+ vcc_die vdd_die 0 tap_dac
xarray x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n tb0_0 tb0_1 tb0_2 tb0_3 tb0_4
+ sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2
+ tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5
+ tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas vdd_die vdd_die vdd_die vdd_die
+ vdd_die vdd_die vdd_die sump sumn vcc_die vdd_die 0 tap_array

* TAP INPUTS
* The termination's tap and the delay cells hold the tap inputs at collector level. Each input sees
* a third of a termination arm, the source resistance of x0.
xrx0p vcm x0p 0 rppd w=20u l=1.015u b=0
xrx0n vcm x0n 0 rppd w=20u l=1.015u b=0
xrx1p vcm x1p 0 rppd w=20u l=1.015u b=0
xrx1n vcm x1n 0 rppd w=20u l=1.015u b=0
xrx2p vcm x2p 0 rppd w=20u l=1.015u b=0
xrx2n vcm x2n 0 rppd w=20u l=1.015u b=0
xrx3p vcm x3p 0 rppd w=20u l=1.015u b=0
xrx3n vcm x3n 0 rppd w=20u l=1.015u b=0
xrx4p vcm x4p 0 rppd w=20u l=1.015u b=0
xrx4n vcm x4n 0 rppd w=20u l=1.015u b=0
xrx5p vcm x5p 0 rppd w=20u l=1.015u b=0
xrx5n vcm x5n 0 rppd w=20u l=1.015u b=0
xrx6p vcm x6p 0 rppd w=20u l=1.015u b=0
xrx6n vcm x6n 0 rppd w=20u l=1.015u b=0

* TEST INPUT
* The threshold search drives the summing node through 10 kohm a side, about 1% of the shared
* load's conductance. Both sources sit at VCC, where the parked node also sits, so at zero drive
* they carry almost no current.
vdrivep drivep 0 dc {vcc}
vdriven driven 0 dc {vcc}
xrdrivep drivep sump 0 rppd w=0.5u l=19.2u b=0
xrdriven driven sumn 0 rppd w=0.5u l=19.2u b=0

* SUM BUFFER AND SLICERS
xsum sump sumn latp latn ib_sum vcc_die 0 sum_buffer
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f
xeven latp latn ck0p ck0n evenp evenn te0 te1 te2 te3 te4 te5 ib_sle vcc_die vdd_die 0 slicer
xodd latp latn ck1n ck1p oddp oddn to0 to1 to2 to3 to4 to5 ib_slo vcc_die vdd_die 0 slicer
xerror latp latn ck0p ck0n errorp errorn tx0 tx1 tx2 tx3 tx4 tx5 ib_slx vcc_die vdd_die 0 slicer step=5m

* TRIM CODES FROM THE LOGIC
vte0 te0 0 dc 0
vte1 te1 0 dc 0
vte2 te2 0 dc 0
vte3 te3 0 dc 0
vte4 te4 0 dc 0
vte5 te5 0 dc 0
vto0 to0 0 dc 0
vto1 to1 0 dc 0
vto2 to2 0 dc 0
vto3 to3 0 dc 0
vto4 to4 0 dc 0
vto5 to5 0 dc 0
vtx0 tx0 0 dc 0
vtx1 tx1 0 dc 0
vtx2 tx2 0 dc 0
vtx3 tx3 0 dc 0
vtx4 tx4 0 dc 0
vtx5 tx5 0 dc 0

* NEXT STAGES
* Each output carries its route and the input pairs of the stage it drives (demux12 or the
* error_decimator), about 20 fF a side. Those stages are left out, because with their clocks held their
* latches tripled the time of the operating point, and with their dividers running the cost of a
* run. Two output stages stand between each master and its load.
xcevenp evenp 0 cparasitic c=35f
xcevenn evenn 0 cparasitic c=35f
xcoddp oddp 0 cparasitic c=35f
xcoddn oddn 0 cparasitic c=35f
xcerrorp errorp 0 cparasitic c=35f
xcerrorn errorn 0 cparasitic c=35f

.control
set num_threads=1
option klu noopiter

* METHOD
* The clock path is AC coupled, so no operating point holds a latch transparent. The static threshold
* is therefore read from each master's tracking level 10 ps before its clock edge, which is linear in
* the input. That level also keeps part of the last cycle (up to 8 mV at tt, schematic), so it is read
* once after a forced one and once after a forced zero, and the threshold is taken where their mean
* crosses zero. Each slicer's code follows from the logic's end rule, the highest code whose static
* threshold lies below zero, where its search settles between the two reversals. The step is taken
* between the last two codes measured, or the first guess below. At that code the residual comes from
* a staircase ramp up and then down, with every slicer deciding on every cycle, so the hysteresis is
* in the figure. Note that the tracking level misses the master cross pair's mismatch and the
* kickback, so the clocked thresholds at the chosen code can sit several mV from zero, and the
* residual keeps that.
* Each set of codes gets its own operating point and transient. A code changed inside a transient
* charges the trim sources' bases through the minimum switches for several ns, and the odd slicer's
* threshold had moved 3.8 mV the wrong way two cycles after code 0 became -1 (tt, schematic).
* Cycle k holds one drive level from 10 ps after odd edge k-1 through even edge k (even and error
* slicers) and odd edge k. A run stops 10 ps after each odd edge to apply the next level.

* SETTINGS
setplot const
let period = 200p
let probe_mv = 60
let ramp_start_mv = 14
let ramp_step_mv = 2
let ramp_limit = 40
let start_cycles = 4
let run_limit = 3
* First guess of each step. The tracking thresholds of the even and error slicers move about twice
* as far a code as their clocked thresholds (tt, schematic).
let nominal_step_mv = vector(3)
let nominal_step_mv[0] = 3.0
let nominal_step_mv[1] = 1.8
let nominal_step_mv[2] = 7.2
let weights = vector(6)
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let weights[4] = 16
let weights[5] = 32
let sequence = vector(5)
let sequence[0] = probe_mv
let sequence[1] = probe_mv
let sequence[2] = 0
let sequence[3] = -probe_mv
let sequence[4] = 0
set names = ( e o x )
set slicer_names = ( even odd error )

* STATE, KEPT IN THIS PLOT ACROSS RUNS
let code = vector(3) * 0
let threshold_mv = vector(3) * 0
let last_threshold_mv = vector(3) * 0
let last_code = vector(3) * 0
let step_mv = nominal_step_mv * 1
let gain = vector(3) * 0
let zero_level = vector(2) * 0
let rails = vector(2) * 0
let drive_gain = vector(2) * 0
let run = vector(2) * 0
let settled = vector(2) * 0

while run[0] lt run_limit
  * TRIM PINS, TWO'S COMPLEMENT
  let s = 0
  while s < 3
    let index = s + 1
    let bits = code[s]
    if bits lt 0
      let bits = bits + 64
    end
    let b = 0
    while b < 6
      let pin = rails[1] * (floor(bits / weights[b]) % 2)
      alter vt$names[$&index]$&b dc = $&pin
      let b = b + 1
    end
    let s = s + 1
  end
  if run[0] gt 0
    let level = rails[0]
    alter vdrivep dc = $&level
    alter vdriven dc = $&level
  end

  * OPERATING POINT, CLOCK EDGES, ZERO DRIVE
  delete all
  stop when time > 600p
  tran 1p 60n 0 4p
  let vcc_level = v(vcc_die)[0]
  let vdd_level = v(vdd_die)[0]
  let rails[0] = vcc_level
  let rails[1] = vdd_level
  let clock_even = v(ck0p) - v(ck0n)
  let clock_odd = v(ck1n) - v(ck1p)
  * The first crossings after the operating point can be start-up glitches, which put the even
  * slicers' readings in their hold phase in most mismatch samples, so the edges are taken later and
  * must lie half a period apart.
  meas tran even_edge when clock_even=0 rise=1 from=380p > /dev/null
  let from_time = even_edge + 50p
  meas tran odd_edge when clock_odd=0 rise=1 from=$&from_time > /dev/null
  let spacing_ps = (odd_edge - even_edge) * 1e12
  echo "clock edges $&even_edge $&odd_edge spacing_ps $&spacing_ps"
  if (spacing_ps lt 40) or (spacing_ps gt 160)
    echo "The clock edges are not half a period apart, so the search did not settle."
  end
  let cycle = 0
  while (odd_edge + cycle * period + 10p) lt 600p
    let cycle = cycle + 1
  end
  let cycle = cycle - 1 + start_cycles
  let stop_time = odd_edge + cycle * period + 10p
  delete all
  stop when time > $&stop_time
  resume
  let latch_input = v(latp) - v(latn)
  let even_time = even_edge + cycle * period
  let odd_time = odd_edge + cycle * period
  let from_time = even_time - 30p
  meas tran level_even avg latch_input from=$&from_time to=$&even_time > /dev/null
  let from_time = odd_time - 30p
  meas tran level_odd avg latch_input from=$&from_time to=$&odd_time > /dev/null
  let zero_level[0] = level_even
  let zero_level[1] = level_odd

  * DRIVE GAIN, IN RUN 0
  * From the summing-node drive to the latch input, over one cycle at 0.2 V of drive.
  if run[0] eq 0
    let drive = 0.2
    let high = vcc_level + drive / 2
    let low = vcc_level - drive / 2
    alter vdrivep dc = $&high
    alter vdriven dc = $&low
    let cycle = cycle + 1
    let stop_time = odd_edge + cycle * period + 10p
    delete all
    stop when time > $&stop_time
    resume
    let latch_input = v(latp) - v(latn)
    let even_time = even_edge + cycle * period
    let from_time = even_time - 30p
    meas tran level_probe avg latch_input from=$&from_time to=$&even_time > /dev/null
    let found = (level_probe - level_even) / drive
    let drive_gain[0] = found
    echo "drive_gain = $&found"
  end

  * STATIC THRESHOLDS
  * Levels +P, +P, 0, -P, 0 in five cycles about the drive that brings the latch input to zero: the
  * second +P and the first zero, both after a one, give the tracking gain, and the two zeros, one
  * after a one and one after a zero, the threshold. The sum_buffer and the load put up to about
  * 20 mV on the latch input at zero drive, and P forces a decision past the slicers' own offsets
  * at code 0. Later runs keep the gain and leave out the first +P.
  let base_mv = -1000 * zero_level[0]
  let first = cycle + 1
  let j = 0
  if run[0] gt 0
    let first = cycle
    let j = 1
  end
  while j lt 5
    let drive = (base_mv + sequence[j]) / 1000 / drive_gain[0]
    let high = vcc_level + drive / 2
    let low = vcc_level - drive / 2
    alter vdrivep dc = $&high
    alter vdriven dc = $&low
    let cycle = cycle + 1
    let stop_time = odd_edge + cycle * period + 10p
    delete all
    stop when time > $&stop_time
    resume
    let j = j + 1
  end
  let even_master = v(xeven.mp) - v(xeven.mn)
  let odd_master = v(xodd.mp) - v(xodd.mn)
  let error_master = v(xerror.mp) - v(xerror.mn)
  let track = vector(9) * 0
  let j = 1
  while j lt 5
    let even_time = even_edge + (first + j) * period - 10p
    let odd_time = odd_edge + (first + j) * period - 10p
    if (j gt 1) or (run[0] eq 0)
      meas tran track_even find even_master at=$&even_time > /dev/null
      meas tran track_odd find odd_master at=$&odd_time > /dev/null
      meas tran track_error find error_master at=$&even_time > /dev/null
      let row = -1
      if j eq 1
        let row = 0
      end
      if j eq 2
        let row = 3
      end
      if j eq 4
        let row = 6
      end
      if row ge 0
        let track[row] = track_even
        let track[row + 1] = track_odd
        let track[row + 2] = track_error
      end
    end
    let j = j + 1
  end

  * END RULE
  let moved = 0
  let next_code = vector(3) * 0
  let s = 0
  while s < 3
    let index = s + 1
    if run[0] eq 0
      let gain[s] = (track[s] - track[s + 3]) / probe_mv
    end
    let threshold_mv[s] = base_mv - (track[s + 3] + track[s + 6]) / 2 / gain[s]
    let shown_run = run[0]
    let shown_code = code[s]
    let shown_mv = threshold_mv[s]
    let shown_memory = (track[s + 3] - track[s + 6]) / 2 / gain[s]
    echo "static run $&shown_run slicer $slicer_names[$&index] code $&shown_code threshold_mv $&shown_mv memory_mv $&shown_memory"
    if run[0] gt 0
      if code[s] ne last_code[s]
        let step_mv[s] = (threshold_mv[s] - last_threshold_mv[s]) / (code[s] - last_code[s])
      end
    end
    if step_mv[s] le 0
      echo "The $slicer_names[$&index] slicer's trim moves its threshold the wrong way."
      let step_mv[s] = nominal_step_mv[s]
    end
    let last_threshold_mv[s] = threshold_mv[s]
    let last_code[s] = code[s]
    let candidate = code[s] + ceil(-threshold_mv[s] / step_mv[s]) - 1
    if candidate gt 31
      let candidate = 31
    end
    if candidate lt -32
      let candidate = -32
    end
    if candidate ne code[s]
      let moved = 1
    end
    let next_code[s] = candidate
    let s = s + 1
  end
  if moved eq 0
    let settled[0] = 1
    let run[0] = run_limit
  else
    let code[0] = next_code[0]
    let code[1] = next_code[1]
    let code[2] = next_code[2]
    let run[0] = run[0] + 1
  end
end

if settled[0] eq 0
  echo "The code search did not settle in $&run_limit runs."
else
  * FINAL CODES
  let centre_mv = 0
  let s = 0
  while s < 3
    let index = s + 1
    let shown_code = code[s]
    let shown_step = step_mv[s]
    let shown_mv = threshold_mv[s]
    let centre_mv = centre_mv + threshold_mv[s] / 3
    echo "final slicer $slicer_names[$&index] code $&shown_code step_mv $&shown_step threshold_mv $&shown_mv"
    let s = s + 1
  end

  * STAIRCASE RAMP
  * From ramp_start_mv below the mean static threshold, up in steps of ramp_step_mv until every slicer
  * has read a one, then down until every slicer has read a zero, and one cycle more. A long run of one
  * decision moves the thresholds by several mV through the latches' self-heating, so the ramp turns as
  * soon as the last slicer has decided, which keeps about as many cycles on either side of each
  * threshold. The odd slicer's decision is known one cycle later than the others'.
  let level = centre_mv - ramp_start_mv
  let direction = 1
  let ramp_cycles = 0
  let first = cycle + 1
  let ramping = 1
  while ramping gt 0
    let drive = level / 1000 / drive_gain[0]
    let high = vcc_level + drive / 2
    let low = vcc_level - drive / 2
    alter vdrivep dc = $&high
    alter vdriven dc = $&low
    let cycle = cycle + 1
    let ramp_cycles = ramp_cycles + 1
    let stop_time = odd_edge + cycle * period + 10p
    delete all
    stop when time > $&stop_time
    resume
    let even_master = v(xeven.mp) - v(xeven.mn)
    let odd_master = v(xodd.mp) - v(xodd.mn)
    let error_master = v(xerror.mp) - v(xerror.mn)
    let at_time = even_edge + cycle * period + 50p
    meas tran decision_even find even_master at=$&at_time > /dev/null
    meas tran decision_error find error_master at=$&at_time > /dev/null
    let at_time = odd_edge + (cycle - 1) * period + 50p
    meas tran decision_odd find odd_master at=$&at_time > /dev/null
    let ones = (decision_even gt 0) + (decision_error gt 0) + (decision_odd gt 0)
    if ramp_cycles gt 2
      if (direction gt 0) and (ones eq 3)
        let direction = -1
      end
      if (direction lt 0) and (ones eq 0)
        let ramping = 0
      end
    end
    if ramp_cycles ge ramp_limit
      let ramping = 0
    end
    let level = level + direction * ramp_step_mv
  end
  let cycle = cycle + 1
  let stop_time = odd_edge + cycle * period + 60p
  delete all
  stop when time > $&stop_time
  resume

  * DECISIONS
  * Each decision is read from its master 50 ps after its edge, and each level is the latch input's
  * mean over the 30 ps before the edge, less its level at zero drive at the same clock phase.
  let latch_input = v(latp) - v(latn)
  let even_master = v(xeven.mp) - v(xeven.mn)
  let odd_master = v(xodd.mp) - v(xodd.mn)
  let error_master = v(xerror.mp) - v(xerror.mn)
  let j = 0
  while j lt ramp_cycles
    let k = first + j
    let even_time = even_edge + k * period
    let odd_time = odd_edge + k * period
    let from_time = even_time - 30p
    let at_time = even_time + 50p
    meas tran level_even avg latch_input from=$&from_time to=$&even_time > /dev/null
    meas tran decision_even find even_master at=$&at_time > /dev/null
    meas tran decision_error find error_master at=$&at_time > /dev/null
    let from_time = odd_time - 30p
    let at_time = odd_time + 50p
    meas tran level_odd avg latch_input from=$&from_time to=$&odd_time > /dev/null
    meas tran decision_odd find odd_master at=$&at_time > /dev/null
    let even_mv = 1000 * (level_even - zero_level[0])
    let odd_mv = 1000 * (level_odd - zero_level[1])
    let even_reads = decision_even gt 0
    let odd_reads = decision_odd gt 0
    let error_reads = decision_error gt 0
    echo "ramp step $&j slicer even level_mv $&even_mv reads $&even_reads"
    echo "ramp step $&j slicer odd level_mv $&odd_mv reads $&odd_reads"
    echo "ramp step $&j slicer error level_mv $&even_mv reads $&error_reads"
    let j = j + 1
  end
  let ramp_run_ns = 1e9 * stop_time
  echo "ramp_run_ns = $&ramp_run_ns"
end
rusage cputime
.endc
.end
