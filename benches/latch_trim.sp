Latch offset after trim: even, odd and error slicers through the sum_buffer

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* CLOCK, 5 GHZ THROUGH THE LIMITER AND THE CLOCK BUFFER
* The limiter, which drives the clock buffer in the slice, takes the bench clock AC coupled.
vckcm ckcm 0 {vcc-0.2}
vckp cksp ckcm pulse(-0.125 0.125 100p 24p 24p 76p 200p)
vckn cksn ckcm pulse(0.125 -0.125 100p 24p 24p 76p 200p)
rckp cksp ckinp 50
rckn cksn ckinn 50
xlimiter ckinp ckinn limp limn iblimiter vcc gnd clock_limiter
iblimiter vdd iblimiter dc 100u
xclock limp limn ck0p ck0n ck1p ck1n ck2p ck2n ibclock vcc gnd clock_buffer
ibclock vdd ibclock dc 100u

* SUMMING NODE
* Offset calibration parks every tap, so the summing node sits at vcc behind the shared load.
* The residual sweep pulls one side or the other below vcc through the same load.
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
.param bit_e0=0 bit_e1=0 bit_e2=0 bit_e3=0 bit_e4=0 bit_e5=0 bit_o0=0 bit_o1=0 bit_o2=0 bit_o3=0 bit_o4=0 bit_o5=0 bit_x0=0 bit_x1=0 bit_x2=0 bit_x3=0 bit_x4=0 bit_x5=0
vte0 te0 0 {bit_e0*vdd}
vte1 te1 0 {bit_e1*vdd}
vte2 te2 0 {bit_e2*vdd}
vte3 te3 0 {bit_e3*vdd}
vte4 te4 0 {bit_e4*vdd}
vte5 te5 0 {bit_e5*vdd}
vto0 to0 0 {bit_o0*vdd}
vto1 to1 0 {bit_o1*vdd}
vto2 to2 0 {bit_o2*vdd}
vto3 to3 0 {bit_o3*vdd}
vto4 to4 0 {bit_o4*vdd}
vto5 to5 0 {bit_o5*vdd}
vtx0 tx0 0 {bit_x0*vdd}
vtx1 tx1 0 {bit_x1*vdd}
vtx2 tx2 0 {bit_x2*vdd}
vtx3 tx3 0 {bit_x3*vdd}
vtx4 tx4 0 {bit_x4*vdd}
vtx5 tx5 0 {bit_x5*vdd}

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

* SCHEDULE
* The even and error slicers sample on the rising edge of ck0, the odd slicer 100 ps later. Each
* decision is read from the slave 170 ps after its edge, while the slave holds it fully regenerated.
* Each code is judged from the slice's operating point at that code, because a code step
* disturbs the trim DAC's bias line for about 4 ns (this deck by hand at tt, schematic, every trim
* bit stepped at once), and the logic's step of 16 words is far longer.
* One word is shortened to the decision of the third sampling edge: with no noise, repeated
* decisions at one code are equal, so one decides the ones density.
tran 4p 1n
let found_vdd = v(vdd)[0]
let found_vcc = v(vcc)[0]
let clock_diff = v(ck0p) - v(ck0n)
meas tran clock_edge when clock_diff=0 rise=1 from=50p
let found_edge = clock_edge - 200p * floor(clock_edge / 200p)
set vdd_text = "$&found_vdd"
set vcc_text = "$&found_vcc"
set edge_text = "$&found_edge"

* The search state lives in the constants plot, which outlasts each run's own plot.
setplot const
let vdd_level = $vdd_text
let vcc_level = $vcc_text
let first_edge = $edge_text
let period = 200p
let judged_edge = 3
let step_limit = 60
let settle = 1n
let read_even = first_edge + judged_edge * period + 170p
let read_odd = read_even + 100p
let step_stop = read_odd + 20p
let weights = vector(6)
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let weights[4] = 16
let weights[5] = 32

* SEARCH STATE, ONE COLUMN A SLICER (EVEN, ODD, ERROR)
let code = vector(3) * 0
let first_reversal = vector(3) * 0
let moved = vector(3) * 0
let last_up = vector(3) * 0
let reversed = vector(3) * 0
let done = vector(3) * 0
let end_steps = vector(3) * 0
let at_end = vector(3) * 0
let decision = vector(3) * 0
let steps_taken = 0
set names = ( e o x )

let running = 1
while running > 0
  * DECISIONS AT THIS CODE
  destroy all
  reset
  tran 4p $&step_stop
  let even_slave = v(xeven.sp) - v(xeven.sn)
  let odd_slave = v(xodd.sp) - v(xodd.sn)
  let error_slave = v(xerror.sp) - v(xerror.sn)
  meas tran level_even find even_slave at=$&read_even
  meas tran level_odd find odd_slave at=$&read_odd
  meas tran level_error find error_slave at=$&read_even
  let decision[0] = level_even gt 0
  let decision[1] = level_odd gt 0
  let decision[2] = level_error gt 0

  * ONE STEP OF THE REVERSAL SEARCH
  * A slicer that reads ones sits above its threshold, so its code goes up. Each reversal code
  * is the first code that read the other way, and the search ends at their midpoint.
  let s = 0
  while s < 3
    if (done[s] eq 0) and (at_end[s] eq 0)
      let up = decision[s]
      let reversal = moved[s] and (up ne last_up[s])
      if reversal and reversed[s]
        let code[s] = floor((first_reversal[s] + code[s]) / 2)
        let done[s] = 1
      else
        if reversal
          let first_reversal[s] = code[s]
          let reversed[s] = 1
        end
        let moved[s] = 1
        let last_up[s] = up
        let blocked = (up and (code[s] ge 31)) or ((not up) and (code[s] le -32))
        if blocked
          let end_steps[s] = end_steps[s] + 1
          if end_steps[s] ge 8
            let at_end[s] = 1
          end
        else
          let end_steps[s] = 0
          let code[s] = code[s] + 2 * up - 1
        end
      end
    end
    let s = s + 1
  end
  let steps_taken = steps_taken + 1
  let even_code = code[0]
  let odd_code = code[1]
  let error_code = code[2]
  let even_read = decision[0]
  let odd_read = decision[1]
  let error_read = decision[2]
  echo "step $&steps_taken read $&even_read $&odd_read $&error_read codes $&even_code $&odd_code $&error_code"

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
      let level = floor(bits / weights[b]) % 2
      alterparam bit_$names[$&index]$&b = $&level
      let b = b + 1
    end
    let s = s + 1
  end

  let finished = (done[0] or at_end[0]) and (done[1] or at_end[1]) and (done[2] or at_end[2])
  if finished or (steps_taken ge step_limit)
    let running = 0
  end
end

* RESIDUAL SWEEP AT THE FINAL CODES
* The summing node steps through +-sweep_limit at the sum_buffer input, up and then down, one level
* a clock cycle. A level is applied 170 ps before an even edge, so it also holds through the odd
* slicer's tracking for the falling edge 70 ps later. A threshold lies between the latch-input levels
* of the last decision that reads one way and the first that reads the other, taken from the
* latch-input level at zero drive, because the trim also takes out the sum_buffer's own offset.
* The residual is the far end of the wider bracket.
destroy all
reset
setplot const
let sweep_step = 0.75m
let sweep_limit = 5.25m
let levels = 2 * sweep_limit / sweep_step + 1
let zero_level = (levels - 1) / 2
let drive_levels = 2 * levels
let first_level_edge = floor(settle / period)
let stop_time = first_edge + first_level_edge * period - 170p
stop when time > $&stop_time
tran 4p 40n
let n = 0
while n < drive_levels
  let drive = -sweep_limit + n * sweep_step
  if n ge levels
    let drive = sweep_limit - (n - levels) * sweep_step
  end
  let below_p = vcc_level - (drive lt 0) * abs(drive)
  let below_n = vcc_level - (drive gt 0) * drive
  let stop_time = first_edge + (first_level_edge + n) * period - 170p
  delete all
  stop when time > $&stop_time
  resume
  alter vsump dc = $&below_p
  alter vsumn dc = $&below_n
  let n = n + 1
end
let stop_time = first_edge + (first_level_edge + drive_levels) * period + 200p
delete all
stop when time > $&stop_time
resume

let threshold_up = vector(3) * 0
let threshold_down = vector(3) * 0
let bracket = vector(3) * 0
let previous_level = 0
let found_up = vector(3) * 0
let found_down = vector(3) * 0
let previous = vector(3) * 0
let latch_input = v(latp) - v(latn)
let even_slave = v(xeven.sp) - v(xeven.sn)
let odd_slave = v(xodd.sp) - v(xodd.sn)
let error_slave = v(xerror.sp) - v(xerror.sn)
let at_zero = first_edge + (first_level_edge + zero_level) * period - 50p
let at_bottom = first_edge + first_level_edge * period - 50p
let at_top = first_edge + (first_level_edge + levels - 1) * period - 50p
meas tran latch_zero find latch_input at=$&at_zero
meas tran latch_bottom find latch_input at=$&at_bottom
meas tran latch_top find latch_input at=$&at_top
let reach = abs(latch_top - latch_zero)
if abs(latch_bottom - latch_zero) lt reach
  let reach = abs(latch_bottom - latch_zero)
end
let n = 0
while n < drive_levels
  let at_sample = first_edge + (first_level_edge + n) * period
  let at_even = at_sample + 170p
  let at_odd = at_sample + 70p
  let at_level = at_sample - 50p
  meas tran level_even find even_slave at=$&at_even
  meas tran level_odd find odd_slave at=$&at_odd
  meas tran level_error find error_slave at=$&at_even
  meas tran latch_level find latch_input at=$&at_level
  let decision[0] = level_even gt 0
  let decision[1] = level_odd gt 0
  let decision[2] = level_error gt 0
  let s = 0
  while s < 3
    let flip = abs(latch_level - latch_zero)
    let before = abs(previous_level - latch_zero)
    if before gt flip
      let flip = before
    end
    if (n gt 0) and (n lt levels) and (found_up[s] eq 0) and (decision[s] gt previous[s])
      let threshold_up[s] = (latch_level + previous_level) / 2 - latch_zero
      let found_up[s] = 1
      if flip gt bracket[s]
        let bracket[s] = flip
      end
    end
    if (n gt levels) and (found_down[s] eq 0) and (decision[s] lt previous[s])
      let threshold_down[s] = (latch_level + previous_level) / 2 - latch_zero
      let found_down[s] = 1
      if flip gt bracket[s]
        let bracket[s] = flip
      end
    end
    let previous[s] = decision[s]
    let s = s + 1
  end
  let previous_level = latch_level
  let n = n + 1
end

* FIGURES
* A slicer that does not switch within the sweep reads as the sweep's reach at the latch input, a
* lower bound. The reach is kept above 8 mV at a sum_buffer gain of 1.6, so such a slicer fails.
set names = ( even odd error )
let residual = vector(3) * 0
let s = 0
while s < 3
  let index = s + 1
  let up_mv = 1000 * threshold_up[s]
  let down_mv = 1000 * threshold_down[s]
  let residual[s] = 1000 * bracket[s]
  if (found_up[s] eq 0) or (found_down[s] eq 0)
    let residual[s] = 1000 * reach
  end
  let final_code = code[s]
  let hysteresis_mv = up_mv - down_mv
  let residual_mv = residual[s]
  let ended = at_end[s]
  echo "trim_code_$names[$&index] = $&final_code"
  echo "end_stop_$names[$&index] = $&ended"
  if (found_up[s] gt 0) and (found_down[s] gt 0)
    echo "threshold_up_$names[$&index]_mv = $&up_mv"
    echo "threshold_down_$names[$&index]_mv = $&down_mv"
    echo "hysteresis_$names[$&index]_mv = $&hysteresis_mv"
  end
  echo "residual_$names[$&index]_mv = $&residual_mv"
  let s = s + 1
end
let worst = vecmax(residual)
let gain = (latch_top - latch_bottom) / (2 * sweep_limit)
echo "residual_offset_mv = $&worst"
echo "sum_buffer_gain = $&gain"
echo "trim_steps = $&steps_taken"
.endc
.end
