Slicer: sensitivity at 10 Gb/s, trim thresholds and hysteresis

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* CLOCK, 5 GHZ THROUGH THE LIMITER AND THE CLOCK BUFFER
* The limiter, which drives the clock buffer in the slice, takes the bench clock AC coupled.
* The edges are 24 ps because 25 ps edges with a 75 ps top stop ngspice on a timestep
* error at one clock breakpoint in a trimmed latch.
vckcm ckcm 0 {vcc-0.2}
vckp cksp ckcm pulse(-0.125 0.125 100p 24p 24p 76p 200p)
vckn cksn ckcm pulse(0.125 -0.125 100p 24p 24p 76p 200p)
rckp cksp ckinp 50
rckn cksn ckinn 50
xlimiter ckinp ckinn limp limn iblimiter vcc gnd clock_limiter
iblimiter vdd iblimiter dc 100u
xclock limp limn ck0p ck0n ck1p ck1n ck2p ck2n ibclock vcc gnd clock_buffer
ibclock vdd ibclock dc 100u
xdivide ck2p ck2n i1p i1n q1p q1n ibdivide vcc gnd divider
ibdivide vdd ibdivide dc 100u

* PRBS7 AT +-15 MV
vsmallp smallp 0 pwl(0.0p {vcc-0.2-0.0075} 665.0p {vcc-0.2-0.0075} 690.0p {vcc-0.2+0.0075} 765.0p {vcc-0.2+0.0075} 790.0p {vcc-0.2-0.0075} 1265.0p {vcc-0.2-0.0075} 1290.0p {vcc-0.2+0.0075} 1465.0p {vcc-0.2+0.0075} 1490.0p {vcc-0.2-0.0075} 1865.0p {vcc-0.2-0.0075} 1890.0p {vcc-0.2+0.0075} 1965.0p {vcc-0.2+0.0075} 1990.0p {vcc-0.2-0.0075} 2065.0p {vcc-0.2-0.0075} 2090.0p {vcc-0.2+0.0075} 2165.0p {vcc-0.2+0.0075} 2190.0p {vcc-0.2-0.0075} 2465.0p {vcc-0.2-0.0075} 2490.0p {vcc-0.2+0.0075} 2865.0p {vcc-0.2+0.0075} 2890.0p {vcc-0.2-0.0075} 3065.0p {vcc-0.2-0.0075} 3090.0p {vcc-0.2+0.0075} 3165.0p {vcc-0.2+0.0075} 3190.0p {vcc-0.2-0.0075} 3465.0p {vcc-0.2-0.0075} 3490.0p {vcc-0.2+0.0075} 3565.0p {vcc-0.2+0.0075} 3590.0p {vcc-0.2-0.0075} 3665.0p {vcc-0.2-0.0075} 3690.0p {vcc-0.2+0.0075} 3865.0p {vcc-0.2+0.0075} 3890.0p {vcc-0.2-0.0075} 4065.0p {vcc-0.2-0.0075} 4090.0p {vcc-0.2+0.0075} 4365.0p {vcc-0.2+0.0075} 4390.0p {vcc-0.2-0.0075} 4465.0p {vcc-0.2-0.0075} 4490.0p {vcc-0.2+0.0075} 4565.0p {vcc-0.2+0.0075} 4590.0p {vcc-0.2-0.0075} 4665.0p {vcc-0.2-0.0075} 4690.0p {vcc-0.2+0.0075} 4765.0p {vcc-0.2+0.0075} 4790.0p {vcc-0.2-0.0075} 4965.0p {vcc-0.2-0.0075} 4990.0p {vcc-0.2+0.0075} 5465.0p {vcc-0.2+0.0075} 5490.0p {vcc-0.2-0.0075} 5565.0p {vcc-0.2-0.0075} 5590.0p {vcc-0.2+0.0075} 5665.0p {vcc-0.2+0.0075} 5690.0p {vcc-0.2-0.0075} 6065.0p {vcc-0.2-0.0075} 6090.0p {vcc-0.2+0.0075} 6365.0p {vcc-0.2+0.0075} 6390.0p {vcc-0.2-0.0075} 6665.0p {vcc-0.2-0.0075} 6690.0p {vcc-0.2+0.0075} 6765.0p {vcc-0.2+0.0075} 6790.0p {vcc-0.2-0.0075} 6965.0p {vcc-0.2-0.0075} 6990.0p {vcc-0.2+0.0075} 7065.0p {vcc-0.2+0.0075} 7090.0p {vcc-0.2-0.0075} 7265.0p {vcc-0.2-0.0075} 7290.0p {vcc-0.2+0.0075} 7465.0p {vcc-0.2+0.0075} 7490.0p {vcc-0.2-0.0075} 7565.0p {vcc-0.2-0.0075} 7590.0p {vcc-0.2+0.0075} 7765.0p {vcc-0.2+0.0075} 7790.0p {vcc-0.2-0.0075} 7865.0p {vcc-0.2-0.0075} 7890.0p {vcc-0.2+0.0075} 7965.0p {vcc-0.2+0.0075} 7990.0p {vcc-0.2-0.0075})
vsmalln smalln 0 pwl(0.0p {vcc-0.2+0.0075} 665.0p {vcc-0.2+0.0075} 690.0p {vcc-0.2-0.0075} 765.0p {vcc-0.2-0.0075} 790.0p {vcc-0.2+0.0075} 1265.0p {vcc-0.2+0.0075} 1290.0p {vcc-0.2-0.0075} 1465.0p {vcc-0.2-0.0075} 1490.0p {vcc-0.2+0.0075} 1865.0p {vcc-0.2+0.0075} 1890.0p {vcc-0.2-0.0075} 1965.0p {vcc-0.2-0.0075} 1990.0p {vcc-0.2+0.0075} 2065.0p {vcc-0.2+0.0075} 2090.0p {vcc-0.2-0.0075} 2165.0p {vcc-0.2-0.0075} 2190.0p {vcc-0.2+0.0075} 2465.0p {vcc-0.2+0.0075} 2490.0p {vcc-0.2-0.0075} 2865.0p {vcc-0.2-0.0075} 2890.0p {vcc-0.2+0.0075} 3065.0p {vcc-0.2+0.0075} 3090.0p {vcc-0.2-0.0075} 3165.0p {vcc-0.2-0.0075} 3190.0p {vcc-0.2+0.0075} 3465.0p {vcc-0.2+0.0075} 3490.0p {vcc-0.2-0.0075} 3565.0p {vcc-0.2-0.0075} 3590.0p {vcc-0.2+0.0075} 3665.0p {vcc-0.2+0.0075} 3690.0p {vcc-0.2-0.0075} 3865.0p {vcc-0.2-0.0075} 3890.0p {vcc-0.2+0.0075} 4065.0p {vcc-0.2+0.0075} 4090.0p {vcc-0.2-0.0075} 4365.0p {vcc-0.2-0.0075} 4390.0p {vcc-0.2+0.0075} 4465.0p {vcc-0.2+0.0075} 4490.0p {vcc-0.2-0.0075} 4565.0p {vcc-0.2-0.0075} 4590.0p {vcc-0.2+0.0075} 4665.0p {vcc-0.2+0.0075} 4690.0p {vcc-0.2-0.0075} 4765.0p {vcc-0.2-0.0075} 4790.0p {vcc-0.2+0.0075} 4965.0p {vcc-0.2+0.0075} 4990.0p {vcc-0.2-0.0075} 5465.0p {vcc-0.2-0.0075} 5490.0p {vcc-0.2+0.0075} 5565.0p {vcc-0.2+0.0075} 5590.0p {vcc-0.2-0.0075} 5665.0p {vcc-0.2-0.0075} 5690.0p {vcc-0.2+0.0075} 6065.0p {vcc-0.2+0.0075} 6090.0p {vcc-0.2-0.0075} 6365.0p {vcc-0.2-0.0075} 6390.0p {vcc-0.2+0.0075} 6665.0p {vcc-0.2+0.0075} 6690.0p {vcc-0.2-0.0075} 6765.0p {vcc-0.2-0.0075} 6790.0p {vcc-0.2+0.0075} 6965.0p {vcc-0.2+0.0075} 6990.0p {vcc-0.2-0.0075} 7065.0p {vcc-0.2-0.0075} 7090.0p {vcc-0.2+0.0075} 7265.0p {vcc-0.2+0.0075} 7290.0p {vcc-0.2-0.0075} 7465.0p {vcc-0.2-0.0075} 7490.0p {vcc-0.2+0.0075} 7565.0p {vcc-0.2+0.0075} 7590.0p {vcc-0.2-0.0075} 7765.0p {vcc-0.2-0.0075} 7790.0p {vcc-0.2+0.0075} 7865.0p {vcc-0.2+0.0075} 7890.0p {vcc-0.2-0.0075} 7965.0p {vcc-0.2-0.0075} 7990.0p {vcc-0.2+0.0075})
rsmallp smallp sp 150
rsmalln smalln sn 150
xeven sp sn ck0p ck0n evenp evenn gnd gnd gnd gnd gnd gnd ibeven vcc vdd gnd slicer
xodd sp sn ck1n ck1p oddp oddn gnd gnd gnd gnd gnd gnd ibodd vcc vdd gnd slicer
ibeven vdd ibeven dc 100u
ibodd vdd ibodd dc 100u
xloade evenp evenn i1p i1n le0p le0n le1p le1n ibloade vcc gnd demux12
xloado oddp oddn q1p q1n lo0p lo0n lo1p lo1n ibloado vcc gnd demux12
ibloade vdd ibloade dc 100u
ibloado vdd ibloado dc 100u

* SLOW TRIANGLES, +-80 MV AND +-180 MV, UP THEN DOWN
vrampp rampp 0 pwl(0 {vcc-0.2-0.04} 1n {vcc-0.2-0.04} 21n {vcc-0.2+0.04} 41n {vcc-0.2-0.04})
vrampn rampn 0 pwl(0 {vcc-0.2+0.04} 1n {vcc-0.2+0.04} 21n {vcc-0.2-0.04} 41n {vcc-0.2+0.04})
rrampp rampp rp 150
rrampn rampn rn 150
vwidep widep 0 pwl(0 {vcc-0.2-0.09} 1n {vcc-0.2-0.09} 21n {vcc-0.2+0.09} 41n {vcc-0.2-0.09})
vwiden widen 0 pwl(0 {vcc-0.2+0.09} 1n {vcc-0.2+0.09} 21n {vcc-0.2-0.09} 41n {vcc-0.2+0.09})
rwidep widep wp 150
rwiden widen wn 150

xtrim0 rp rn ck0p ck0n t0p t0n gnd gnd gnd gnd gnd vdd ibtrim0 vcc vdd gnd slicer
ibtrim0 vdd ibtrim0 dc 100u
xctrim0p t0p gnd cparasitic c=30f
xctrim0n t0n gnd cparasitic c=30f
xtrim1 rp rn ck0p ck0n t1p t1n gnd gnd gnd gnd gnd gnd ibtrim1 vcc vdd gnd slicer
ibtrim1 vdd ibtrim1 dc 100u
xctrim1p t1p gnd cparasitic c=30f
xctrim1n t1n gnd cparasitic c=30f
xtrim2 rp rn ck0p ck0n t2p t2n vdd vdd vdd vdd vdd gnd ibtrim2 vcc vdd gnd slicer
ibtrim2 vdd ibtrim2 dc 100u
xctrim2p t2p gnd cparasitic c=30f
xctrim2n t2n gnd cparasitic c=30f
xtrim3 wp wn ck0p ck0n t3p t3n gnd gnd gnd gnd gnd vdd ibtrim3 vcc vdd gnd slicer step=5m
ibtrim3 vdd ibtrim3 dc 100u
xctrim3p t3p gnd cparasitic c=30f
xctrim3n t3n gnd cparasitic c=30f
xtrim4 rp rn ck0p ck0n t4p t4n gnd gnd gnd gnd gnd gnd ibtrim4 vcc vdd gnd slicer step=5m
ibtrim4 vdd ibtrim4 dc 100u
xctrim4p t4p gnd cparasitic c=30f
xctrim4n t4n gnd cparasitic c=30f
xtrim5 wp wn ck0p ck0n t5p t5n vdd vdd vdd vdd vdd gnd ibtrim5 vcc vdd gnd slicer step=5m
ibtrim5 vdd ibtrim5 dc 100u
xctrim5p t5p gnd cparasitic c=30f
xctrim5n t5n gnd cparasitic c=30f
.control
set num_threads=1
tran 4p 42n

* SENSITIVITY, BIT J CENTRED ON 127.5 PS + J X 100 PS
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
let even = v(evenp) - v(evenn)
let odd = v(oddp) - v(oddn)
let errors = 0
let j = 10
while j < 76
  let at = 127.5p + j * 100p + 180p
  let parity = j % 2
  if parity = 0
    meas tran level find even at=$&at > /dev/null
  else
    meas tran level find odd at=$&at > /dev/null
  end
  let got = level gt 0
  if got ne sent[j]
    let errors = errors + 1
  end
  let j = j + 1
end
let compared = 76 - 10
echo "sensitivity_bits = $&compared"
echo "sensitivity_errors = $&errors"
meas tran swing pp even from=2n to=8.0n > /dev/null
let swing_mv = swing * 1000
echo "output_swing_mvppd = $&swing_mv"
meas tran supply avg i(vvcc) from=2n to=8.0n > /dev/null
let slicers_ma = -supply * 1000
echo "bench_vcc_ma = $&slicers_ma"

* TRIM THRESHOLDS, MIDWAY BETWEEN THE RISING AND FALLING FLIPS
* Each flip is dated by the sampling edge that made it, found from the slave, which changes within
* 100 ps of its edge. The ramp level at that edge and at the edge before it bracket the threshold.
set names = ( datam32 data0 data31 errorm32 error0 error31 )
let threshold = vector(6)
let k = 0
while k < 6
  let index = k + 1
  let slave = v(xtrim{$&k}.sp) - v(xtrim{$&k}.sn)
  let ramp = v(rampp) - v(rampn)
  if k = 3
    let ramp = v(widep) - v(widen)
  end
  if k = 5
    let ramp = v(widep) - v(widen)
  end
  meas tran tup when slave=0 rise=1 from=2n to=21n > /dev/null
  meas tran tdown when slave=0 fall=1 from=21n > /dev/null
  let edge_up = 127.5p + 200p * floor((tup - 127.5p) / 200p)
  let edge_down = 127.5p + 200p * floor((tdown - 127.5p) / 200p)
  let before_up = edge_up - 200p
  let before_down = edge_down - 200p
  meas tran up_at find ramp at=$&edge_up > /dev/null
  meas tran up_before find ramp at=$&before_up > /dev/null
  meas tran down_at find ramp at=$&edge_down > /dev/null
  meas tran down_before find ramp at=$&before_down > /dev/null
  let up_mv = 500 * (up_at + up_before)
  let down_mv = 500 * (down_at + down_before)
  let threshold_mv = (up_mv + down_mv) / 2
  let hysteresis_mv = up_mv - down_mv
  echo "threshold_$names[$&index]_mv = $&threshold_mv"
  echo "hysteresis_$names[$&index]_mv = $&hysteresis_mv"
  let threshold[$&k] = threshold_mv
  let k = k + 1
end
let step_mv = (threshold[2] - threshold[0]) / 63
echo "data_step_mv = $&step_mv"
let step_mv = (threshold[5] - threshold[3]) / 63
echo "error_step_mv = $&step_mv"
.endc
.end
