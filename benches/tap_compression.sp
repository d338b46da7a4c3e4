tap_compression: one tap of the array, large-signal gain against small-signal gain at four codes

.param vcc=2.5
.include ../circuits/tap_array.spice
.include ../circuits/tap_dac.spice
.include ../circuits/sum_buffer.spice
.include ../circuits/slicer.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bias.spice
.param code=31

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvdddac vdddac 0 {vdd}
iiref iref 0 100u
xbias iref nc_dl1 nc_dl2 nc_dl3 nc_dl4 nc_dl5 nc_dl6 ibdac ibsum ibsle ibslo ibslx ibckb nc_div1 nc_div2
+ nc_dm1 nc_dm2 nc_dm3 nc_dm4 nc_dm5 nc_dm6 nc_dec nc_cc0 nc_cc1 nc_cc2 nc_cc3 nc_cc4 nc_cc5 nc_cc6 nc_cc7
+ nc_cc8 nc_cc9 nc_rep nc_lim vcm_bias vcc vdd 0 bias
* Bias outputs that feed no block here end in their blocks' reference diodes.
xqend_dl1 nc_dl1 end_base_dl1 end_emitter_dl1 0 npn13G2 Nx=1
xrend_base_dl1 nc_dl1 end_base_dl1 0 rppd w=0.5u l=192.17u b=0
xrend_dl1 end_emitter_dl1 0 0 rppd w=1u l=3.2u b=0
xqend_dl2 nc_dl2 end_base_dl2 end_emitter_dl2 0 npn13G2 Nx=1
xrend_base_dl2 nc_dl2 end_base_dl2 0 rppd w=0.5u l=192.17u b=0
xrend_dl2 end_emitter_dl2 0 0 rppd w=1u l=3.2u b=0
xqend_dl3 nc_dl3 end_base_dl3 end_emitter_dl3 0 npn13G2 Nx=1
xrend_base_dl3 nc_dl3 end_base_dl3 0 rppd w=0.5u l=192.17u b=0
xrend_dl3 end_emitter_dl3 0 0 rppd w=1u l=3.2u b=0
xqend_dl4 nc_dl4 end_base_dl4 end_emitter_dl4 0 npn13G2 Nx=1
xrend_base_dl4 nc_dl4 end_base_dl4 0 rppd w=0.5u l=192.17u b=0
xrend_dl4 end_emitter_dl4 0 0 rppd w=1u l=3.2u b=0
xqend_dl5 nc_dl5 end_base_dl5 end_emitter_dl5 0 npn13G2 Nx=1
xrend_base_dl5 nc_dl5 end_base_dl5 0 rppd w=0.5u l=192.17u b=0
xrend_dl5 end_emitter_dl5 0 0 rppd w=1u l=3.2u b=0
xqend_dl6 nc_dl6 end_base_dl6 end_emitter_dl6 0 npn13G2 Nx=1
xrend_base_dl6 nc_dl6 end_base_dl6 0 rppd w=0.5u l=192.17u b=0
xrend_dl6 end_emitter_dl6 0 0 rppd w=1u l=3.2u b=0
xqend_div1 nc_div1 nc_div1 end_emitter_div1 0 npn13G2 Nx=1
xrend_div1 end_emitter_div1 0 0 rppd w=0.5u l=1.27u b=0
xqend_div2 nc_div2 nc_div2 end_emitter_div2 0 npn13G2 Nx=1
xrend_div2 end_emitter_div2 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm1 nc_dm1 nc_dm1 end_emitter_dm1 0 npn13G2 Nx=1
xrend_dm1 end_emitter_dm1 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm2 nc_dm2 nc_dm2 end_emitter_dm2 0 npn13G2 Nx=1
xrend_dm2 end_emitter_dm2 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm3 nc_dm3 nc_dm3 end_emitter_dm3 0 npn13G2 Nx=1
xrend_dm3 end_emitter_dm3 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm4 nc_dm4 nc_dm4 end_emitter_dm4 0 npn13G2 Nx=1
xrend_dm4 end_emitter_dm4 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm5 nc_dm5 nc_dm5 end_emitter_dm5 0 npn13G2 Nx=1
xrend_dm5 end_emitter_dm5 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm6 nc_dm6 nc_dm6 end_emitter_dm6 0 npn13G2 Nx=1
xrend_dm6 end_emitter_dm6 0 0 rppd w=0.5u l=1.27u b=0
xqend_dec nc_dec nc_dec end_emitter_dec 0 npn13G2 Nx=1
xrend_dec end_emitter_dec 0 0 rppd w=0.5u l=1.27u b=0
xqend_cc0 nc_cc0 nc_cc0 end_emitter_cc0 0 npn13G2 Nx=2
xrend_cc0 end_emitter_cc0 0 0 rppd w=1u l=0.69u b=0
xqend_cc1 nc_cc1 nc_cc1 end_emitter_cc1 0 npn13G2 Nx=2
xrend_cc1 end_emitter_cc1 0 0 rppd w=1u l=0.69u b=0
xqend_cc2 nc_cc2 nc_cc2 end_emitter_cc2 0 npn13G2 Nx=2
xrend_cc2 end_emitter_cc2 0 0 rppd w=1u l=0.69u b=0
xqend_cc3 nc_cc3 nc_cc3 end_emitter_cc3 0 npn13G2 Nx=2
xrend_cc3 end_emitter_cc3 0 0 rppd w=1u l=0.69u b=0
xqend_cc4 nc_cc4 nc_cc4 end_emitter_cc4 0 npn13G2 Nx=2
xrend_cc4 end_emitter_cc4 0 0 rppd w=1u l=0.69u b=0
xqend_cc5 nc_cc5 nc_cc5 end_emitter_cc5 0 npn13G2 Nx=2
xrend_cc5 end_emitter_cc5 0 0 rppd w=1u l=0.69u b=0
xqend_cc6 nc_cc6 nc_cc6 end_emitter_cc6 0 npn13G2 Nx=2
xrend_cc6 end_emitter_cc6 0 0 rppd w=1u l=0.69u b=0
xqend_cc7 nc_cc7 nc_cc7 end_emitter_cc7 0 npn13G2 Nx=2
xrend_cc7 end_emitter_cc7 0 0 rppd w=1u l=0.69u b=0
xqend_cc8 nc_cc8 nc_cc8 end_emitter_cc8 0 npn13G2 Nx=2
xrend_cc8 end_emitter_cc8 0 0 rppd w=1u l=0.69u b=0
xqend_cc9 nc_cc9 nc_cc9 end_emitter_cc9 0 npn13G2 Nx=2
xrend_cc9 end_emitter_cc9 0 0 rppd w=1u l=0.69u b=0
xqend_rep nc_rep end_base_rep end_emitter_rep 0 npn13G2 Nx=1
xrend_base_rep nc_rep end_base_rep 0 rppd w=0.5u l=192.17u b=0
xrend_rep end_emitter_rep 0 0 rppd w=1u l=3.2u b=0
xqend_lim nc_lim end_base_lim end_emitter_lim 0 npn13G2 Nx=1
xrend_base_lim nc_lim end_base_lim 0 rppd w=0.5u l=192.17u b=0
xrend_lim end_emitter_lim 0 0 rppd w=1u l=3.2u b=0

* INPUT
* The main tap is driven through 200 ohm a side, the delay cell's load resistor.
vcm cm 0 {vcc-0.2}
vdiff diff 0 dc 0
edrvp drvp cm diff 0 0.5
edrvn drvn cm diff 0 -0.5
rdrvp drvp x2p 200
rdrvn drvn x2n 200
rx0p cm x0p 200
rx0n cm x0n 200
rx1p cm x1p 200
rx1n cm x1n 200
rx3p cm x3p 200
rx3n cm x3n 200
rx4p cm x4p 200
rx4n cm x4n 200
rx5p cm x5p 200
rx5n cm x5n 200
rx6p cm x6p 200
rx6n cm x6n 200

* CONTROLS
vcode0_0 code0_0 0 0
vcode0_1 code0_1 0 0
vcode0_2 code0_2 0 0
vcode0_3 code0_3 0 0
vcode0_4 code0_4 0 0
vsign0 sign0 0 0
vpark0 park0 0 {vdd}
vcode1_0 code1_0 0 0
vcode1_1 code1_1 0 0
vcode1_2 code1_2 0 0
vcode1_3 code1_3 0 0
vcode1_4 code1_4 0 0
vsign1 sign1 0 0
vpark1 park1 0 {vdd}
vcode2_0 code2_0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode2_1 code2_1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2_2 code2_2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode2_3 code2_3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2_4 code2_4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vsign2 sign2 0 0
vpark2 park2 0 0
vcode3_0 code3_0 0 0
vcode3_1 code3_1 0 0
vcode3_2 code3_2 0 0
vcode3_3 code3_3 0 0
vcode3_4 code3_4 0 0
vsign3 sign3 0 0
vpark3 park3 0 {vdd}
vcode4_0 code4_0 0 0
vcode4_1 code4_1 0 0
vcode4_2 code4_2 0 0
vcode4_3 code4_3 0 0
vcode4_4 code4_4 0 0
vcode4_5 code4_5 0 0
vsign4 sign4 0 0
vpark4 park4 0 {vdd}
vcode5_0 code5_0 0 0
vcode5_1 code5_1 0 0
vcode5_2 code5_2 0 0
vcode5_3 code5_3 0 0
vcode5_4 code5_4 0 0
vsign5 sign5 0 0
vpark5 park5 0 {vdd}
vcode6_0 code6_0 0 0
vcode6_1 code6_1 0 0
vcode6_2 code6_2 0 0
vcode6_3 code6_3 0 0
vcode6_4 code6_4 0 0
vsign6 sign6 0 0
vpark6 park6 0 {vdd}

* DEVICE UNDER TEST
xdac code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code5_0 code5_1 code5_2 code5_3 code5_4 code6_0 code6_1 code6_2 code6_3 code6_4 sign0 sign1 sign2 sign3 sign4 sign5 sign6 park0 park1 park2 park3 park4 park5 park6 ibdac tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas vcc vdddac 0 tap_dac
xarray x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas park0 park1 park2 park3 park4 park5 park6 sump sumn vcc vdd 0 tap_array
xsum sump sumn latp latn ibsum vcc 0 sum_buffer
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f

* SLICERS
* The clock is held with the even and error masters tracking, as before their sampling edge.
vckinp ckinsp 0 {vcc-0.3}
vckinn ckinsn 0 {vcc-0.1}
rckinp ckinsp ckinp 50
rckinn ckinsn ckinn 50
xclock ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ibckb vcc 0 clock_buffer
vtrim trim 0 0
xeven latp latn ck0p ck0n evenp evenn trim trim trim trim trim trim ibsle vcc vdd 0 slicer
xodd latp latn ck1n ck1p oddp oddn trim trim trim trim trim trim ibslo vcc vdd 0 slicer
xerror latp latn ck0p ck0n errorp errorn trim trim trim trim trim trim ibslx vcc vdd 0 slicer step=5m

.control
set num_threads=1

* CODE 1
alterparam code=1
reset
dc vdiff -0.15 0.15 0.005
let out = v(sump)-v(sumn)
let small = (out[31]-out[29])/(v(diff)[31]-v(diff)[29])
let large = (out[60]-out[0])/(v(diff)[60]-v(diff)[0])
let compression_code1_db = 20*log10(small/large)
let gain_code1 = small
print compression_code1_db gain_code1

* CODE 5
alterparam code=5
reset
dc vdiff -0.15 0.15 0.005
let out = v(sump)-v(sumn)
let small = (out[31]-out[29])/(v(diff)[31]-v(diff)[29])
let large = (out[60]-out[0])/(v(diff)[60]-v(diff)[0])
let compression_code5_db = 20*log10(small/large)
let gain_code5 = small
print compression_code5_db gain_code5

* CODE 10
alterparam code=10
reset
dc vdiff -0.15 0.15 0.005
let out = v(sump)-v(sumn)
let small = (out[31]-out[29])/(v(diff)[31]-v(diff)[29])
let large = (out[60]-out[0])/(v(diff)[60]-v(diff)[0])
let compression_code10_db = 20*log10(small/large)
let gain_code10 = small
print compression_code10_db gain_code10

* CODE 31
alterparam code=31
reset
dc vdiff -0.15 0.15 0.005
let out = v(sump)-v(sumn)
let small = (out[31]-out[29])/(v(diff)[31]-v(diff)[29])
let large = (out[60]-out[0])/(v(diff)[60]-v(diff)[0])
let compression_code31_db = 20*log10(small/large)
let gain_code31 = small
print compression_code31_db gain_code31
.endc
.end
