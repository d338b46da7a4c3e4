clock_mismatch: rise-to-fall interval at the even and odd latch clocks

.param vcc=2.5 vdd=1.2

* SUPPLIES AND BIAS
vvcc vcc 0 pwl(0 0 2n {vcc})
vvdd vdd 0 pwl(0 0 3n {vdd})
iref iref 0 pwl(0 0 3n 100u)
xbias iref ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5 ib_dl6 ib_dac ib_sum ib_sle ib_slo ib_slx ib_ckb
+ ib_div1 ib_div2 ib_dm1 ib_dm2 ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2 ib_cc3
+ ib_cc4 ib_cc5 ib_cc6 ib_cc7 ib_cc8 ib_cc9 ib_rep ib_lim vcm vcc vdd 0 bias
* Bias outputs that feed no block here end in their blocks' reference diodes.
xqend_dl1 ib_dl1 end_base_dl1 end_emitter_dl1 0 npn13G2 Nx=1
xrend_base_dl1 ib_dl1 end_base_dl1 0 rppd w=0.5u l=192.17u b=0
xrend_dl1 end_emitter_dl1 0 0 rppd w=1u l=3.2u b=0
xqend_dl2 ib_dl2 end_base_dl2 end_emitter_dl2 0 npn13G2 Nx=1
xrend_base_dl2 ib_dl2 end_base_dl2 0 rppd w=0.5u l=192.17u b=0
xrend_dl2 end_emitter_dl2 0 0 rppd w=1u l=3.2u b=0
xqend_dl3 ib_dl3 end_base_dl3 end_emitter_dl3 0 npn13G2 Nx=1
xrend_base_dl3 ib_dl3 end_base_dl3 0 rppd w=0.5u l=192.17u b=0
xrend_dl3 end_emitter_dl3 0 0 rppd w=1u l=3.2u b=0
xqend_dl4 ib_dl4 end_base_dl4 end_emitter_dl4 0 npn13G2 Nx=1
xrend_base_dl4 ib_dl4 end_base_dl4 0 rppd w=0.5u l=192.17u b=0
xrend_dl4 end_emitter_dl4 0 0 rppd w=1u l=3.2u b=0
xqend_dl5 ib_dl5 end_base_dl5 end_emitter_dl5 0 npn13G2 Nx=1
xrend_base_dl5 ib_dl5 end_base_dl5 0 rppd w=0.5u l=192.17u b=0
xrend_dl5 end_emitter_dl5 0 0 rppd w=1u l=3.2u b=0
xqend_dl6 ib_dl6 end_base_dl6 end_emitter_dl6 0 npn13G2 Nx=1
xrend_base_dl6 ib_dl6 end_base_dl6 0 rppd w=0.5u l=192.17u b=0
xrend_dl6 end_emitter_dl6 0 0 rppd w=1u l=3.2u b=0
xqend_dac ib_dac ib_dac end_emitter_dac 0 npn13G2 Nx=2
xrend_dac end_emitter_dac 0 0 rppd w=2u l=3.577u b=0
xqend_sum ib_sum ib_sum end_emitter_sum 0 npn13G2 Nx=1
xrend_sum end_emitter_sum 0 0 rppd w=1u l=2.615u b=0
xqend_div2 ib_div2 ib_div2 end_emitter_div2 0 npn13G2 Nx=1
xrend_div2 end_emitter_div2 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm1 ib_dm1 ib_dm1 end_emitter_dm1 0 npn13G2 Nx=1
xrend_dm1 end_emitter_dm1 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm2 ib_dm2 ib_dm2 end_emitter_dm2 0 npn13G2 Nx=1
xrend_dm2 end_emitter_dm2 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm3 ib_dm3 ib_dm3 end_emitter_dm3 0 npn13G2 Nx=1
xrend_dm3 end_emitter_dm3 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm4 ib_dm4 ib_dm4 end_emitter_dm4 0 npn13G2 Nx=1
xrend_dm4 end_emitter_dm4 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm5 ib_dm5 ib_dm5 end_emitter_dm5 0 npn13G2 Nx=1
xrend_dm5 end_emitter_dm5 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm6 ib_dm6 ib_dm6 end_emitter_dm6 0 npn13G2 Nx=1
xrend_dm6 end_emitter_dm6 0 0 rppd w=0.5u l=1.27u b=0
xqend_dec ib_dec ib_dec end_emitter_dec 0 npn13G2 Nx=1
xrend_dec end_emitter_dec 0 0 rppd w=0.5u l=1.27u b=0
xqend_cc0 ib_cc0 ib_cc0 end_emitter_cc0 0 npn13G2 Nx=2
xrend_cc0 end_emitter_cc0 0 0 rppd w=1u l=0.69u b=0
xqend_cc1 ib_cc1 ib_cc1 end_emitter_cc1 0 npn13G2 Nx=2
xrend_cc1 end_emitter_cc1 0 0 rppd w=1u l=0.69u b=0
xqend_cc2 ib_cc2 ib_cc2 end_emitter_cc2 0 npn13G2 Nx=2
xrend_cc2 end_emitter_cc2 0 0 rppd w=1u l=0.69u b=0
xqend_cc3 ib_cc3 ib_cc3 end_emitter_cc3 0 npn13G2 Nx=2
xrend_cc3 end_emitter_cc3 0 0 rppd w=1u l=0.69u b=0
xqend_cc4 ib_cc4 ib_cc4 end_emitter_cc4 0 npn13G2 Nx=2
xrend_cc4 end_emitter_cc4 0 0 rppd w=1u l=0.69u b=0
xqend_cc5 ib_cc5 ib_cc5 end_emitter_cc5 0 npn13G2 Nx=2
xrend_cc5 end_emitter_cc5 0 0 rppd w=1u l=0.69u b=0
xqend_cc6 ib_cc6 ib_cc6 end_emitter_cc6 0 npn13G2 Nx=2
xrend_cc6 end_emitter_cc6 0 0 rppd w=1u l=0.69u b=0
xqend_cc7 ib_cc7 ib_cc7 end_emitter_cc7 0 npn13G2 Nx=2
xrend_cc7 end_emitter_cc7 0 0 rppd w=1u l=0.69u b=0
xqend_cc8 ib_cc8 ib_cc8 end_emitter_cc8 0 npn13G2 Nx=2
xrend_cc8 end_emitter_cc8 0 0 rppd w=1u l=0.69u b=0
xqend_cc9 ib_cc9 ib_cc9 end_emitter_cc9 0 npn13G2 Nx=2
xrend_cc9 end_emitter_cc9 0 0 rppd w=1u l=0.69u b=0

* CLOCK SOURCE
* 5 GHz, 500 mVppd into the 100 ohm termination, 25 ps edges, an exact half period high
vckcm ckcm 0 pwl(0 0 2n {0.92*vcc})
vckp cksp ckcm pulse(-0.25 0.25 4n 31.25p 31.25p 68.75p 200p)
vckn cksn ckcm pulse(0.25 -0.25 4n 31.25p 31.25p 68.75p 200p)
rckp cksp ckinp 50
rckn cksn ckinn 50

* CLOCK PATH
xreplica ckinp ckinn repp repn ib_rep vcc 0 clock_replica
xcrepp repp 0 cparasitic c=10f
xcrepn repn 0 cparasitic c=10f
xlimiter repp repn limp limn ib_lim vcc 0 clock_limiter
xclimp limp 0 cparasitic c=23f
xclimn limn 0 cparasitic c=23f
xclock limp limn ck0p ck0n ck1p ck1n ck2p ck2n ib_ckb vcc 0 clock_buffer

* SLICERS AND FIRST DIVIDER
* The slicers' data inputs hold 30 mV at the sum_buffer's output level. With equal inputs each latch
* would resolve from its own offset, late and by a different time in every sample, and its kickback
* would move the clock edges.
vlatp latp 0 pwl(0 0 2n {vcc-0.25+0.015})
vlatn latn 0 pwl(0 0 2n {vcc-0.25-0.015})
xeven latp latn ck0p ck0n evenp evenn 0 0 0 0 0 0 ib_sle vcc vdd 0 slicer
xodd latp latn ck1n ck1p oddp oddn 0 0 0 0 0 0 ib_slo vcc vdd 0 slicer
xerror latp latn ck0p ck0n errorp errorn 0 0 0 0 0 0 ib_slx vcc vdd 0 slicer step=5m
xdivide ck2p ck2n i1p i1n q1p q1n ib_div1 vcc 0 divider
xcevenp evenp 0 cparasitic c=15f
xcevenn evenn 0 cparasitic c=15f
xcoddp oddp 0 cparasitic c=15f
xcoddn oddn 0 cparasitic c=15f
xcerrorp errorp 0 cparasitic c=15f
xcerrorn errorn 0 cparasitic c=15f
xci1p i1p 0 cparasitic c=15f
xci1n i1n 0 cparasitic c=15f
xcq1p q1p 0 cparasitic c=15f
xcq1n q1n 0 cparasitic c=15f

.control
set num_threads=1
option klu

* POWER-UP
* The operating point strays into a self-heating overflow, and a transient op of 4 ns left the
* clock_buffer and the slicers short of their bias, with about 20 mV of clock at their pins. In
* mismatch sample 30 at tt (schematic) the odd latch clock's interval then drifted from 121 to 137 ps
* over four periods and its fifth falling edge never came. The deck therefore powers up from zero and
* opens its window at 16 ns, once the bias lines and the self-heating have settled. In a 22 ns run of
* that sample the clocks swung over 200 mV and the intervals read from 16 ns and from 20 ns agreed
* within 0.1 ps.
tran 1p 17.3n 0 4p uic

* RISE TO FALL
* The odd slicer's clock pins are crossed, so its clock is taken with the same sense as the even
* one's and both intervals are rise to fall at the slicer. Each figure is the mean of five periods
* after the coupling capacitors have settled. The clock pins carry the clock path's own error, and
* the latch clocks after the slicers' followers add the slicers' share. A failed meas keeps its old
* value, so each time is preset and a missing edge leaves the figures unprinted.
let even = v(ck0p)-v(ck0n)
let odd = v(ck1n)-v(ck1p)
let even_latch = v(xeven.cke_p)-v(xeven.cke_n)
let odd_latch = v(xodd.cke_p)-v(xodd.cke_n)
let missing_pins = 0
foreach name even odd
  let total = 0
  let k = 1
  while k <= 5
    let trise = 0
    meas tran trise when {$name}=0 rise=$&k from=16n > /dev/null
    let tfall = 0
    meas tran tfall when {$name}=0 fall=1 from=$&trise > /dev/null
    if trise < 16n or tfall <= trise
      let missing_pins = missing_pins + 1
    end
    let total = total + tfall - trise
    let k = k + 1
  end
  let {$name}_error = (total/5 - 100p)*1e12
end

let missing_latch = 0
foreach name even_latch odd_latch
  let total = 0
  let k = 1
  while k <= 5
    let trise = 0
    meas tran trise when {$name}=0 rise=$&k from=16n > /dev/null
    let tfall = 0
    meas tran tfall when {$name}=0 fall=1 from=$&trise > /dev/null
    if trise < 16n or tfall <= trise
      let missing_latch = missing_latch + 1
    end
    let total = total + tfall - trise
    let k = k + 1
  end
  let {$name}_error = (total/5 - 100p)*1e12
end

* WORST OF EVEN AND ODD
if missing_pins > 0
  echo "clock_mismatch: $&missing_pins edges not found at the clock pins, no figure printed"
else
  let rise_fall_error_ps = abs(even_error)
  if abs(odd_error) > rise_fall_error_ps
    let rise_fall_error_ps = abs(odd_error)
  end
  echo "even_rise_fall_ps = $&even_error"
  echo "odd_rise_fall_ps = $&odd_error"
  echo "rise_fall_error_ps = $&rise_fall_error_ps"
end
if missing_latch > 0
  echo "clock_mismatch: $&missing_latch edges not found at the latch clocks, no latch figure printed"
else
  let latch_rise_fall_error_ps = abs(even_latch_error)
  if abs(odd_latch_error) > latch_rise_fall_error_ps
    let latch_rise_fall_error_ps = abs(odd_latch_error)
  end
  echo "even_latch_rise_fall_ps = $&even_latch_error"
  echo "odd_latch_rise_fall_ps = $&odd_latch_error"
  echo "latch_rise_fall_error_ps = $&latch_rise_fall_error_ps"
end
.endc
.end
