clock_path: bench clock pin through replica, limiter and clock_buffer to the latch clock followers, and the slicers' sampling instants
.include @HEADER@
@SOLVER@
.include @NETLIST@

* SUPPLIES AND REFERENCES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iibreplica vdd ibreplica 100u
iiblimiter vdd iblimiter 100u
iibclock vdd ibclock 100u
iibeven vdd ibeven 100u
iibodd vdd ibodd 100u
iiberror vdd iberror 100u
iibdivide vdd ibdivide 100u
iibdata0 vdd ibdata0 100u
iibdata31 vdd ibdata31 100u
iiberror31 vdd iberror31 100u
iibdemuxe vdd ibdemuxe 100u
iibdemuxo vdd ibdemuxo 100u
iibdecimate vdd ibdecimate 100u

* CLOCK
* The lane's source: 5 GHz, 500 mVppd behind 50 ohm a side, 31.25 ps edges, DC coupled at the
* replica's termination CM. Its rising EMF crossings fall @CLOCK_CROSSING@ s after each 200 ps.
vckcm ckcm_src 0 {0.92*vcc}
vckp ckp_src ckcm_src pulse(-0.25 0.25 @CLOCK_START@ 31.25p 31.25p 68.75p 200p)
vckn ckn_src ckcm_src pulse(0.25 -0.25 @CLOCK_START@ 31.25p 31.25p 68.75p 200p)
rckp ckp_src ckinp 50
rckn ckn_src ckinn 50
xreplica ckinp ckinn repp repn ibreplica vcc 0 clock_replica
xcrepp repp 0 cparasitic c=10f
xcrepn repn 0 cparasitic c=10f
xlimiter repp repn limp limn iblimiter vcc 0 clock_limiter
xclimp limp 0 cparasitic c=23f
xclimn limn 0 cparasitic c=23f
xclock limp limn ck0p ck0n ck1p ck1n ck2p ck2n ibclock vcc 0 clock_buffer
xdivide ck2p ck2n ip in qp qn ibdivide vcc 0 divider
xcip ip 0 cparasitic c=15f
xcin in 0 cparasitic c=15f
xcqp qp 0 cparasitic c=15f
xcqn qn 0 cparasitic c=15f

* DATA
* A 1010 pattern whose bits last @HALF_PERIOD@ s, a little longer than a UI, so its edges slide
* through every sampling phase within one pattern period. It drives the even and odd slicers
* behind the sum_buffer's 130 ohm a side.
vdcm dcm 0 {vcc-0.25}
vdata dp dcm pwl(@DATA_PWL@)
vdatan dn dcm pwl(@DATA_PWL_N@)
rdp dp latp 130
rdn dn latn 130
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f

* TRIM THRESHOLDS
* Slow triangles up and down through the thresholds at trim codes 0 and 31, read as the slicers
* decide them at speed. The extra slicers take their clock from the divider's branch of the
* clock_buffer, so the even and error slicers' branch carries only its own load.
vramp rp dcm pwl(@RAMP_PWL@)
vrampn rn dcm pwl(@RAMP_PWL_N@)
rrp rp ramp_p 130
rrn rn ramp_n 130
vdataramp drp dcm pwl(@DATA_RAMP_PWL@)
vdatarampn drn dcm pwl(@DATA_RAMP_PWL_N@)
rdrp drp data_ramp_p 130
rdrn drn data_ramp_n 130
verrorramp erp dcm pwl(@ERROR_RAMP_PWL@)
verrorrampn ern dcm pwl(@ERROR_RAMP_PWL_N@)
rerp erp error_ramp_p 130
rern ern error_ramp_n 130

* SLICERS AND THEIR NEXT STAGES
xeven latp latn ck0p ck0n evenp evenn 0 0 0 0 0 0 ibeven vcc vdd 0 slicer
xodd latp latn ck1n ck1p oddp oddn 0 0 0 0 0 0 ibodd vcc vdd 0 slicer
xerror ramp_p ramp_n ck0p ck0n errorp errorn 0 0 0 0 0 0 iberror vcc vdd 0 slicer step=5m
xdata0 ramp_p ramp_n ck2p ck2n data0p data0n 0 0 0 0 0 0 ibdata0 vcc vdd 0 slicer
xdata31 data_ramp_p data_ramp_n ck2p ck2n data31p data31n vdd vdd vdd vdd vdd 0 ibdata31 vcc vdd 0 slicer
xerror31 error_ramp_p error_ramp_n ck2p ck2n error31p error31n vdd vdd vdd vdd vdd 0 iberror31 vcc vdd 0 slicer step=5m
xcdata0p data0p 0 cparasitic c=30f
xcdata0n data0n 0 cparasitic c=30f
xcdata31p data31p 0 cparasitic c=30f
xcdata31n data31n 0 cparasitic c=30f
xcerror31p error31p 0 cparasitic c=30f
xcerror31n error31n 0 cparasitic c=30f
xdemuxe evenp evenn ip in e0p e0n e1p e1n ibdemuxe vcc 0 demux12
xdemuxo oddp oddn qp qn o0p o0n o1p o1n ibdemuxo vcc 0 demux12
xdecimate errorp errorn ip in s8p s8n ibdecimate vcc 0 error_decimator
xcevenp evenp 0 cparasitic c=15f
xcevenn evenn 0 cparasitic c=15f
xcoddp oddp 0 cparasitic c=15f
xcoddn oddn 0 cparasitic c=15f
xcerrorp errorp 0 cparasitic c=15f
xcerrorn errorn 0 cparasitic c=15f
xce0p e0p 0 cparasitic c=15f
xce0n e0n 0 cparasitic c=15f
xce1p e1p 0 cparasitic c=15f
xce1n e1n 0 cparasitic c=15f
xco0p o0p 0 cparasitic c=15f
xco0n o0n 0 cparasitic c=15f
xco1p o1p 0 cparasitic c=15f
xco1n o1n 0 cparasitic c=15f
xcs8p s8p 0 cparasitic c=15f
xcs8n s8n 0 cparasitic c=15f

.control
* The operating point comes from gmin stepping with a 1 nS shunt on every node, as in the front-end
* runs; the 3 ps transient operating point only makes a run without a point fail at once.
optran 1 1 1 1p 3p 0
set num_threads=1
save v(ckinp) v(ckinn) v(repp) v(repn) v(limp) v(limn) v(ck0p) v(ck0n) v(xeven.cke_p) v(xeven.cke_n)
+ v(xodd.cke_p) v(xodd.cke_n) v(evenp) v(evenn) v(oddp) v(oddn) v(errorp) v(errorn) v(data0p) v(data0n)
+ v(data31p) v(data31n) v(error31p) v(error31n)
tran 1p @STOP@ 0 4p
let clock_pin = v(ckinp) - v(ckinn)
let replica = v(repp) - v(repn)
let limiter = v(limp) - v(limn)
let clock_buffer = v(ck0p) - v(ck0n)
let even_clock = v(xeven.cke_p) - v(xeven.cke_n)
let odd_clock = v(xodd.cke_p) - v(xodd.cke_n)
let even = v(evenp) - v(evenn)
let odd = v(oddp) - v(oddn)
let error = v(errorp) - v(errorn)
let data0 = v(data0p) - v(data0n)
let data31 = v(data31p) - v(data31n)
let error31 = v(error31p) - v(error31n)
wrdata clock_path.txt clock_pin replica limiter clock_buffer even_clock odd_clock even odd error data0 data31 error31
.endc
.end
