clock_path: delay from the clock pins to the latch clock against x0 to the latch data input

.param vcc=2.5 vdd=1.2
.include ../circuits/delay_line.spice

* SUPPLIES AND BIAS
* The replica and limiter run from their own copy of VCC so that the group's current can be read.
vvcc vcc 0 pwl(0 0 2n {vcc})
vvccclk vccclk 0 pwl(0 0 2n {vcc})
vvdd vdd 0 pwl(0 0 3n {vdd})
vvdddac vdd_dac 0 pwl(0 0 3n {vdd})          ; tap_dac's vdd sits past node 99, where vdd would read as the parameter
iref iref 0 pwl(0 0 3n 100u)
xbias iref ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5 ib_dl6 ib_dac ib_sum ib_sle ib_slo ib_slx ib_ckb
+ ib_div1 ib_div2 ib_dm1 ib_dm2 ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2 ib_cc3
+ ib_cc4 ib_cc5 ib_cc6 ib_cc7 ib_cc8 ib_cc9 ib_rep ib_lim vcm vcc vdd 0 bias
* Bias outputs that feed no block here end in their blocks' reference diodes.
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

* DATA SOURCE
* 11110000 at 10 Gb/s with 25 ps edges, 300 mVppd at the pads and so 100 mVppd at x0. The runs of
* four bits are longer than the whole data path, so every edge reaches the latch before the next one
* leaves x0 and no delay is read one period short or long.
vdcm dcm 0 pwl(0 0 2n {vcc-0.2})
vdp dsp dcm pulse(-0.15 0.15 4n 31.25p 31.25p 368.75p 800p)
vdn dsn dcm pulse(0.15 -0.15 4n 31.25p 31.25p 368.75p 800p)
rdp dsp padp 50
rdn dsn padn 50
xterm padp padn x0p x0n vcm vcc 0 rx_termination

* DATA PATH
* The main tap, tap 2, holds the lane's code 31. The side taps are at code 0 but not parked, so their
* followers load the line as in full mode while the sum carries the main tap alone.
vfull full 0 pwl(0 0 3n {vdd})
vhigh high 0 pwl(0 0 3n {vdd})
xline x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5
+ ib_dl6 full vcc vdd 0 delay_line
xdac 0 0 0 0 0 0 0 0 0 0 high high high high high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_dac tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3
+ tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2
+ tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref
+ fbias vtrickle vcas vcc vdd_dac 0 tap_dac
xarray x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0
+ tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3
+ tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1
+ tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas 0 0 0 0 0 0 0 sump sumn vcc vdd 0 tap_array
xsum sump sumn latp latn ib_sum vcc 0 sum_buffer
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f

* CLOCK SOURCE
* 5 GHz, 500 mVppd into the 100 ohm termination, 25 ps edges, DC coupled at the termination's CM
vckcm ckcm 0 pwl(0 0 2n {0.92*vcc})
vckp cksp ckcm pulse(-0.25 0.25 4n 31.25p 31.25p 68.75p 200p)
vckn cksn ckcm pulse(0.25 -0.25 4n 31.25p 31.25p 68.75p 200p)
rckp cksp ckinp 50
rckn cksn ckinn 50

* CLOCK PATH
xreplica ckinp ckinn repp repn ib_rep vccclk 0 clock_replica
xcrepp repp 0 cparasitic c=10f
xcrepn repn 0 cparasitic c=10f
xlimiter repp repn limp limn ib_lim vccclk 0 clock_limiter
xclimp limp 0 cparasitic c=23f
xclimn limn 0 cparasitic c=23f
xclock limp limn ck0p ck0n ck1p ck1n ck2p ck2n ib_ckb vcc 0 clock_buffer

* SLICERS AND FIRST DIVIDER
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
* The deck has no operating point that ngspice finds, and a transient op of 4 ns left the bias lines,
* the clock_buffer and the tap array far short of their currents. The deck therefore powers up from
* zero and opens its window at 40 ns. The slowest nodes are the tap_dac's follower bias and sign
* reference. In a 60 ns power-up of this deck at slow (schematic) the mismatch read from 28 ns was
* 0.9 ps off its final value and from 40 ns on it held within 0.05 ps. The drift of the follower bias
* across the window is printed to show that the start is over.
tran 1p 42.2n 0 4p uic
let window = 40n
let pin = v(ckinp)-v(ckinn)
let replica = v(repp)-v(repn)
let limiter = v(limp)-v(limn)
let buffer = v(ck0p)-v(ck0n)
let follower = v(xeven.cke_p)-v(xeven.cke_n)
let x0 = v(x0p)-v(x0n)
let x2 = v(x2p)-v(x2n)
let sum = v(sump)-v(sumn)
let latch = v(latp)-v(latn)

* SETTLING
meas tran fbias_start find v(fbias) at=40n > /dev/null
meas tran fbias_end find v(fbias) at=42n > /dev/null
let fbias_drift_mv = (fbias_end - fbias_start)*1000
echo "fbias_drift_mv = $&fbias_drift_mv"

* GROUP CURRENT
meas tran clock_group avg i(vvccclk) from=40n to=42n > /dev/null
let clock_group_ma = -1000*clock_group
echo "clock_group_ma = $&clock_group_ma"

* STAGE DELAYS
* Every stage is non-inverting and shorter than its input's period, so each delay is taken from an
* input crossing to the next output crossing in the same direction. The clock stages average four
* rising and four falling edges of the 200 ps clock, the data stages two of each in the 800 ps
* pattern. A failed meas keeps its old value, so each time is preset and a missing edge leaves the
* figures unprinted. The output search starts 20 ps ahead of the input edge, because a meas that
* starts at the input edge misses an output crossing that falls inside its first time step (the
* follower's 3.6 ps once read as 203.6 ps).
set inputs = ( pin replica limiter buffer x0 x2 sum )
set outputs = ( replica limiter buffer follower x2 sum latch )
set names = ( replica limiter buffer follower cells tap sum_buffer )
let missing = 0
let n = 1
while n <= 7
  set input = $inputs[$&n]
  set output = $outputs[$&n]
  set name = $names[$&n]
  let count = 4
  if n > 4
    let count = 2
  end
  let total = 0
  let k = 1
  while k <= count
    foreach edge rise fall
      let tin = 0
      meas tran tin when {$input}=0 {$edge}=$&k from=$&window > /dev/null
      let tout = 0
      let start = tin - 20p
      meas tran tout when {$output}=0 {$edge}=1 from=$&start > /dev/null
      if tin < window or tout <= tin
        let missing = missing + 1
      end
      let total = total + tout - tin
    end
    let k = k + 1
  end
  let delay = total/(2*count)*1e12
  let {$name}_delay_ps = delay
  let n = n + 1
end

* PATH DELAYS
let clock_delay_ps = replica_delay_ps + limiter_delay_ps + buffer_delay_ps + follower_delay_ps
let data_delay_ps = cells_delay_ps + tap_delay_ps + sum_buffer_delay_ps
let path_mismatch_ps = clock_delay_ps - data_delay_ps
if missing > 0
  echo "clock_path: $&missing edges not found, no delay printed"
else
  foreach name replica limiter buffer follower cells tap sum_buffer
    let delay = {$name}_delay_ps
    echo "{$name}_delay_ps = $&delay"
  end
  echo "clock_delay_ps = $&clock_delay_ps"
  echo "data_delay_ps = $&data_delay_ps"
  echo "path_mismatch_ps = $&path_mismatch_ps"
end

* SWINGS
meas tran limiter_high max limiter from=40n to=42n > /dev/null
meas tran limiter_low min limiter from=40n to=42n > /dev/null
let limiter_swing_mvppd = (limiter_high - limiter_low)*1000
echo "limiter_swing_mvppd = $&limiter_swing_mvppd"
meas tran replica_high max replica from=40n to=42n > /dev/null
meas tran replica_low min replica from=40n to=42n > /dev/null
let replica_swing_mvppd = (replica_high - replica_low)*1000
echo "replica_swing_mvppd = $&replica_swing_mvppd"
let coupled = v(xlimiter.ap)-v(xlimiter.an)
meas tran coupled_high max coupled from=40n to=42n > /dev/null
meas tran coupled_low min coupled from=40n to=42n > /dev/null
let limiter_input_mvppd = (coupled_high - coupled_low)*1000
echo "limiter_input_mvppd = $&limiter_input_mvppd"
meas tran latch_high max latch from=40n to=42n > /dev/null
meas tran latch_low min latch from=40n to=42n > /dev/null
let latch_swing_mvppd = (latch_high - latch_low)*1000
echo "latch_swing_mvppd = $&latch_swing_mvppd"
.endc
.end
