Latch offset after trim: even, odd and error slicers through the sum_buffer

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* CLOCK, 5 GHZ THROUGH THE LIMITER AND THE CLOCK BUFFER
* The limiter, which drives the clock buffer in the slice, takes the bench clock AC coupled. The
* clock is a sharpened sine with 25 ps edges that starts at its mean, so the coupling capacitors
* start charged as they run and the first cycles need no settling. It also has no corners, which
* keeps KLU from failing on "timestep too small" at a pulse source's breakpoints.
vckcm ckcm 0 {vcc-0.2}
bckp cksp ckcm v = 0.125 * tanh(2.8406 * sin(3.14159265359e10 * time)) / tanh(2.8406)
bckn cksn ckcm v = -0.125 * tanh(2.8406 * sin(3.14159265359e10 * time)) / tanh(2.8406)
rckp cksp ckinp 50
rckn cksn ckinn 50
xlimiter ckinp ckinn limp limn iblimiter vcc gnd clock_limiter
iblimiter vdd iblimiter dc 100u
xclock limp limn ck0p ck0n ck1p ck1n ck2p ck2n ibclock vcc gnd clock_buffer
ibclock vdd ibclock dc 100u

* SUMMING NODE
* Offset calibration parks every tap, so the summing node sits at vcc behind the shared load.
* The threshold search pulls one side or the other below vcc through the same load.
vsump sumdrivep 0 dc {vcc}
vsumn sumdriven 0 dc {vcc}
xrloadp sumdrivep sump gnd rppd w=20u l=4.038u b=0  ; the array's shared load
xrloadn sumdriven sumn gnd rppd w=20u l=4.038u b=0
xcsump sump gnd cparasitic c=40f
xcsumn sumn gnd cparasitic c=40f
xsum sump sumn latp latn ibsum vcc gnd sum_buffer
ibsum vdd ibsum dc 100u
xclatp latp gnd cparasitic c=20f
xclatn latn gnd cparasitic c=20f

* SLICERS
xeven latp latn ck0p ck0n evenp evenn te0 te1 te2 te3 te4 te5 ibeven vcc vdd gnd slicer
xodd latp latn ck1n ck1p oddp oddn to0 to1 to2 to3 to4 to5 ibodd vcc vdd gnd slicer
xerror latp latn ck0p ck0n errorp errorn tx0 tx1 tx2 tx3 tx4 tx5 iberror vcc vdd gnd slicer step=5m
ibeven vdd ibeven dc 100u
ibodd vdd ibodd dc 100u
iberror vdd iberror dc 100u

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
xdivide1 ck2p ck2n i1p i1n q1p q1n ibdivide1 vcc gnd divider
xdivide2 i1p i1n i2p i2n q2p q2n ibdivide2 vcc gnd divider
ibdivide1 vdd ibdivide1 dc 100u
ibdivide2 vdd ibdivide2 dc 100u
xdemuxe evenp evenn i1p i1n e0p e0n e1p e1n ibdemuxe vcc gnd demux12
xdemuxo oddp oddn q1p q1n o0p o0n o1p o1n ibdemuxo vcc gnd demux12
xdecimate errorp errorn i2p i2n s8p s8n ibdecimate vcc gnd error_decimator
ibdemuxe vdd ibdemuxe dc 100u
ibdemuxo vdd ibdemuxo dc 100u
ibdecimate vdd ibdecimate dc 100u
xcevenp evenp gnd cparasitic c=15f
xcevenn evenn gnd cparasitic c=15f
xcoddp oddp gnd cparasitic c=15f
xcoddn oddn gnd cparasitic c=15f
xcerrorp errorp gnd cparasitic c=15f
xcerrorn errorn gnd cparasitic c=15f

.control
set num_threads=1
option klu noopiter

* METHOD
* The logic steps each code after 16 words and ends at the midpoint of its two reversal codes. With
* decisions that depend only on the code, that is the highest code whose slicer reads ones at zero
* input. Each state below is one transient from its own operating point at a set of codes. It reads
* every slicer's decision at zero input, then brackets each clocked threshold, referred to the
* latch input, by bisecting the summing-node drive. State 0 runs at code 0 and places each slicer's
* next code by the nominal step. State 1 measures the threshold there, and with it the step.
* A code step inside one transient disturbs the trim DAC's bias line for about 4 ns (tt, schematic,
* codes 0 to 15 in one step), which costs more than a new operating point.

* SETTINGS, ONE COLUMN A SLICER (EVEN, ODD, ERROR)
setplot const
let period = 200p
let first_stop = 500p
let drive_step = 2m
let cycle_limit = 12
let state_limit = 5
* Steps from slicer_tran at tt, schematic
let nominal_step = vector(3)
let nominal_step[0] = 1.54m
let nominal_step[1] = 1.54m
let nominal_step[2] = 3.43m
let first_width = vector(3)
let first_width[0] = 6m
let first_width[1] = 6m
let first_width[2] = 12m
let first_resolution = vector(3)
let first_resolution[0] = 4m
let first_resolution[1] = 4m
let first_resolution[2] = 8m
let fine_resolution = vector(3)
let fine_resolution[0] = 0.6m
let fine_resolution[1] = 0.6m
let fine_resolution[2] = 1m
let resolution = first_resolution * 1
let span = first_width * 1
let weights = vector(6)
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let weights[4] = 16
let weights[5] = 32
set names = ( e o x )
set slicer_names = ( even odd error )

* SEARCH STATE
let code = vector(3) * 0
let final = vector(3) * 0
let reads_one = vector(3) * 0
let tracking = vector(3) * 0
let tracking_gain = vector(3) + 1
let tracking_zero = vector(3) * 0
let first_threshold = vector(3) * 0
let measured_step = nominal_step * 1
let threshold = vector(3) * 0
let low_drive = vector(3) * 0
let high_drive = vector(3) * 0
let low_level = vector(3) * 0
let high_level = vector(3) * 0
let low_found = vector(3) * 0
let high_found = vector(3) * 0
let done = vector(3) * 0
let gain = 2
let vcc_level = 0
let vdd_level = 0
let even_edge = 0
let odd_edge = 0
let zero_level = 0
let first_zero = 0
let state = 0
let states_run = 0

while state < state_limit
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
      let level = vdd_level * (floor(bits / weights[b]) % 2)
      alter vt$names[$&index]$&b dc = $&level
      let b = b + 1
    end
    let s = s + 1
  end

  * START FROM ZERO
  * Each state's operating point is found from an unpowered circuit, as the first one is. From the
  * last state's solution the latches and their self-heating settle in another state, and the
  * thresholds in the next few ns then moved by up to 3.6 mV at one code (tt, schematic). A reset
  * would also do, but it reads the kit's models again, about 10 s a state.
  if state gt 0
    delete all
    foreach source vvcc vvdd vckcm vsump vsumn iblimiter ibclock ibsum ibeven ibodd iberror ibdivide1 ibdivide2 ibdemuxe ibdemuxo ibdecimate
      alter $source dc = 0
    end
    op
    alter vvcc dc = $&vcc_level
    alter vvdd dc = $&vdd_level
    let found = vcc_level - 0.2
    alter vckcm dc = $&found
    alter vsump dc = $&vcc_level
    alter vsumn dc = $&vcc_level
    foreach source iblimiter ibclock ibsum ibeven ibodd iberror ibdivide1 ibdivide2 ibdemuxe ibdemuxo ibdecimate
      alter $source dc = 100u
    end
  end
  destroy all

  * OPERATING POINT AND ZERO INPUT
  * Edges are found after first_stop. The run then stops 10 ps after an odd edge, the point from
  * which every later drive level is applied.
  stop when time > $&first_stop
  tran 4p 20n
  let found = v(vcc)[0]
  let vcc_level[0] = found
  let found = v(vdd)[0]
  let vdd_level[0] = found
  alter vsump dc = $&vcc_level
  alter vsumn dc = $&vcc_level
  let clock_even = v(ck0p) - v(ck0n)
  let clock_odd = v(ck1n) - v(ck1p)
  meas tran edge_a when clock_even=0 rise=1 from=150p > /dev/null
  meas tran edge_b when clock_odd=0 rise=1 from=$&edge_a > /dev/null
  let found = edge_b + period * ceil((first_stop - edge_b) / period)
  let odd_edge[0] = found
  let found = odd_edge - edge_b + edge_a
  let even_edge[0] = found
  let stop_time = odd_edge + 10p
  delete all
  stop when time > $&stop_time
  resume

  * DECISIONS AND TRACKING LEVELS AT ZERO INPUT
  * The master's output 10 ps before its edge is the tracking level, which is linear in the input.
  let latch_input = v(latp) - v(latn)
  let from_time = even_edge - 30p
  meas tran level_zero avg latch_input from=$&from_time to=$&even_edge > /dev/null
  let zero_level[0] = level_zero
  let s = 0
  while s < 3
    let edge_time = even_edge
    if s eq 1
      let edge_time = odd_edge - period
    end
    let at_time = edge_time + 50p
    let track_time = edge_time - 10p
    if s eq 0
      let master = v(xeven.mp) - v(xeven.mn)
    end
    if s eq 1
      let master = v(xodd.mp) - v(xodd.mn)
    end
    if s eq 2
      let master = v(xerror.mp) - v(xerror.mn)
    end
    meas tran decision_level find master at=$&at_time > /dev/null
    meas tran track_level find master at=$&track_time > /dev/null
    let reads_one[s] = decision_level gt 0
    let tracking[s] = track_level
    let s = s + 1
  end
  let level = 0

  * TRACKING GAIN
  * Only at code 0, from one cycle with the drive stepped by drive_step.
  if state eq 0
    let first_zero = zero_level
    let drive = drive_step
    let below_n = vcc_level - drive
    alter vsumn dc = $&below_n
    let level = 1
    let stop_time = odd_edge + period + 10p
    delete all
    stop when time > $&stop_time
    resume
    let latch_input = v(latp) - v(latn)
    let edge_time = even_edge + period
    let from_time = edge_time - 30p
    meas tran level_step avg latch_input from=$&from_time to=$&edge_time > /dev/null
    let gain = (level_step - zero_level) / drive
    let s = 0
    while s < 3
      let track_time = even_edge + period - 10p
      if s eq 1
        let track_time = odd_edge + period - 10p
      end
      if s eq 0
        let master = v(xeven.mp) - v(xeven.mn)
      end
      if s eq 1
        let master = v(xodd.mp) - v(xodd.mn)
      end
      if s eq 2
        let master = v(xerror.mp) - v(xerror.mn)
      end
      meas tran track_level find master at=$&track_time > /dev/null
      let tracking_gain[s] = (track_level - tracking[s]) / (level_step - zero_level)
      let s = s + 1
    end
  end

  * BRACKETS, IN DRIVE AT THE SUMMING NODE
  * At code 0 each bracket is centred on the slicer's tracking threshold, which can lie some mV from
  * its clocked threshold. Later ones are centred on the threshold predicted from code 0 by the
  * step, and are as wide as an 8% error in the step over the codes moved, plus 0.5 mV.
  let s = 0
  while s < 3
    let tracking_zero[s] = -tracking[s] / tracking_gain[s]
    let predicted = tracking_zero[s]
    let span[s] = first_width[s]
    let resolution[s] = first_resolution[s]
    if state gt 0
      let predicted = first_threshold[s] + code[s] * measured_step[s]
      let span[s] = 0.5m + 0.08 * abs(code[s]) * measured_step[s]
      let resolution[s] = fine_resolution[s]
    end
    let low_drive[s] = (predicted - span[s]) / gain
    let high_drive[s] = (predicted + span[s]) / gain
    let low_found[s] = 0
    let high_found[s] = 0
    let done[s] = final[s]
    let s = s + 1
  end

  * BISECTION
  * Level n is applied 10 ps after odd edge n - 1 and holds for the next even edge (even and error
  * slicers) and the odd edge after it, so the run stops once a cycle. Each level bisects the widest
  * open bracket and narrows every bracket that it falls in. Decisions are read from the masters
  * 50 ps after their edges, the odd slicer's a cycle later than the others', and the latch-input
  * level is the mean over the 30 ps before each edge.
  let cycles = 0
  let odd_drive = 0
  let odd_pending = 0
  let drive = 0
  let probing = 1 - (done[0] and done[1] and done[2])
  while probing gt 0
    let drive = 0
    let widest = 0
    let pick = -1
    let s = 0
    while s < 3
      let width = (high_drive[s] - low_drive[s]) * gain / resolution[s]
      let open = (done[s] eq 0) and ((s ne 1) or (odd_pending eq 0))
      if open and (width gt widest)
        let widest = width
        let pick = s
      end
      let s = s + 1
    end
    if pick ge 0
      let drive = (low_drive[pick] + high_drive[pick]) / 2
    end
    let below_p = vcc_level - (drive lt 0) * abs(drive)
    let below_n = vcc_level - (drive gt 0) * drive
    alter vsump dc = $&below_p
    alter vsumn dc = $&below_n
    let level = level + 1
    let stop_time = odd_edge + level * period + 10p
    delete all
    stop when time > $&stop_time
    resume
    let latch_input = v(latp) - v(latn)

    * ODD SLICER, LEVEL BEFORE LAST
    if odd_pending gt 0
      let edge_time = odd_edge + (level - 1) * period
      let from_time = edge_time - 30p
      let at_time = edge_time + 50p
      let master = v(xodd.mp) - v(xodd.mn)
      meas tran probe_level avg latch_input from=$&from_time to=$&edge_time > /dev/null
      meas tran decision_level find master at=$&at_time > /dev/null
      if decision_level gt 0
        let high_drive[1] = odd_drive
        let high_level[1] = probe_level
        let high_found[1] = 1
      else
        let low_drive[1] = odd_drive
        let low_level[1] = probe_level
        let low_found[1] = 1
      end
      let odd_pending = 0
    end
    if (done[1] eq 0) and (drive gt low_drive[1]) and (drive lt high_drive[1])
      let odd_drive = drive
      let odd_pending = 1
    end

    * EVEN AND ERROR SLICERS, LAST LEVEL
    let edge_time = even_edge + level * period
    let from_time = edge_time - 30p
    let at_time = edge_time + 50p
    meas tran probe_level avg latch_input from=$&from_time to=$&edge_time > /dev/null
    let s = 0
    while s < 3
      if (done[s] eq 0) and (drive gt low_drive[s]) and (drive lt high_drive[s])
        if s eq 0
          let master = v(xeven.mp) - v(xeven.mn)
        else
          let master = v(xerror.mp) - v(xerror.mn)
        end
        meas tran decision_level find master at=$&at_time > /dev/null
        if decision_level gt 0
          let high_drive[s] = drive
          let high_level[s] = probe_level
          let high_found[s] = 1
        else
          let low_drive[s] = drive
          let low_level[s] = probe_level
          let low_found[s] = 1
        end
      end
      let s = s + 2
    end

    * SPAN AND END OF EACH BRACKET
    * A threshold outside its bracket shows as a side never probed. That side moves out by two
    * spans once the bracket has shrunk to half a span or to the resolution.
    let s = 0
    while s < 3
      if (done[s] eq 0) and ((s ne 1) or (odd_pending eq 0))
        let width = (high_drive[s] - low_drive[s]) * gain
        if (width le (span[s] / 2)) or (width le resolution[s])
          if low_found[s] eq 0
            let low_drive[s] = low_drive[s] - 2 * span[s] / gain
          end
          if high_found[s] eq 0
            let high_drive[s] = high_drive[s] + 2 * span[s] / gain
          end
        end
        let width = (high_drive[s] - low_drive[s]) * gain
        if (width le resolution[s]) and low_found[s] and high_found[s]
          let done[s] = 1
        end
      end
      let s = s + 1
    end
    let cycles = cycles + 1
    let probing = 1 - (done[0] and done[1] and done[2])
    if cycles ge cycle_limit
      let probing = 0
    end
  end

  * NEXT CODES
  * A clocked threshold is the mean of the latch-input levels at the two probes that bracket it, less
  * the level at zero drive. The step is measured between code 0 and each later state's code, when
  * they are 4 or more codes apart, because the first threshold is coarse. Closer, the nominal serves.
  * The slicer's own decision at zero input sets the direction, as in the logic, and the search ends
  * at the highest code whose threshold lies at or below zero. Within two codes of a measured one,
  * that code and its threshold follow from the measured step, so no further state is run.
  let s = 0
  while s < 3
    if final[s] eq 0
      let bracketed = low_found[s] and high_found[s]
      let low_at = low_level[s]
      if low_found[s] eq 0
        let low_at = zero_level + gain * low_drive[s]
      end
      let high_at = high_level[s]
      if high_found[s] eq 0
        let high_at = zero_level + gain * high_drive[s]
      end
      let threshold[s] = (low_at + high_at) / 2 - zero_level
      let index = s + 1
      let shown_code = code[s]
      let shown_reads = reads_one[s]
      let low_mv = 1000 * (low_at - zero_level)
      let high_mv = 1000 * (high_at - zero_level)
      let shown_low = low_found[s]
      let shown_high = high_found[s]
      echo "probe state $&state slicer $slicer_names[$&index] code $&shown_code reads $&shown_reads low_mv $&low_mv high_mv $&high_mv found $&shown_low $&shown_high"
      if state eq 0
        let first_threshold[s] = threshold[s]
      else
        if abs(code[s]) ge 4
          let measured_step[s] = (threshold[s] - first_threshold[s]) / code[s]
        end
      end
      let move = floor(-threshold[s] / measured_step[s])
      if (reads_one[s] gt 0) and (move lt 0)
        let move = 0
      end
      if (reads_one[s] eq 0) and (move gt -1)
        let move = -1
      end
      let next = code[s] + move
      if next gt 31
        let next = 31
      end
      if next lt -32
        let next = -32
      end
      let move = next - code[s]
      if (state gt 0) and bracketed and (abs(move) le 2)
        let final[s] = 1
      end
      let code[s] = next
    end
    let s = s + 1
  end
  let states_run = states_run + 1
  let state = state + 1
  if final[0] and final[1] and final[2]
    let state = state_limit + 1
  end
end

* FIGURES
* benches/latch_trim.py works out the final codes and residuals from the probe lines.
let offset_mv = 1000 * first_zero
echo "latch_zero_mv = $&offset_mv"
echo "sum_buffer_gain = $&gain"
echo "trim_states = $&states_run"
if (final[0] and final[1] and final[2]) eq 0
  echo "The search did not settle in $&state_limit states."
end
.endc
.end
