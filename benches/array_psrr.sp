array_psrr: 1 GHz ripple on the tap array's own VCC to the summing node, strongest code

.param vcc=2.5
.include ../circuits/delay_cell.spice
.include ../circuits/delay_line.spice
.include ../circuits/tap_array.spice
.include ../circuits/tap_dac.spice
.include ../circuits/sum_buffer.spice
.include ../circuits/bias.spice

* STRONGEST CODE
* As held by the ffe_ac bench.
.param code0=31 sign0=1 park0=0
.param code1=12 sign1=1 park1=0
.param code2=31 sign2=0 park2=0
.param code3=31 sign3=0 park3=0
.param code4=63 sign4=1 park4=0
.param code5=31 sign5=0 park5=0
.param code6=31 sign6=0 park6=0

* SUPPLIES AND BIAS
* Only the array's own VCC carries the ripple, with no package and no decap. The AC magnitude of 1
* stands for the 50 mVpp tone, so the differential response is the ratio to it.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccarray vccarray 0 dc {vcc} ac 1
vvddarray vddarray 0 {vdd}
vvccdac vccdac 0 {vcc}
vvdddac vdddac 0 {vdd}
vvccsum vccsum 0 {vcc}
vfull full 0 {vdd}
iiref iref 0 100u
xbias iref ib1 ib2 ib3 ib4 ib5 ib6 ibdac ibsum ibsle ibslo ibslx ibckb nc_div1 nc_div2 nc_dm1 nc_dm2
+ nc_dm3 nc_dm4 nc_dm5 nc_dm6 nc_dec nc_cc0 nc_cc1 nc_cc2 nc_cc3 nc_cc4 nc_cc5 nc_cc6 nc_cc7 nc_cc8 nc_cc9
+ nc_rep nc_lim vcm_bias vcc vdd 0 bias
* Bias outputs that feed no block here end in their blocks' reference diodes.
xqend_sle ibsle ibsle end_emitter_sle 0 npn13G2 Nx=1
xrend_sle end_emitter_sle 0 0 rppd w=0.5u l=1.27u b=0
xqend_slo ibslo ibslo end_emitter_slo 0 npn13G2 Nx=1
xrend_slo end_emitter_slo 0 0 rppd w=0.5u l=1.27u b=0
xqend_slx ibslx ibslx end_emitter_slx 0 npn13G2 Nx=1
xrend_slx end_emitter_slx 0 0 rppd w=0.5u l=1.27u b=0
xqend_ckb ibckb ibckb end_emitter_ckb 0 npn13G2 Nx=1
xrend_ckb end_emitter_ckb 0 0 rppd w=0.5u l=1.27u b=0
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
* The bias core is given a starting guess, and every node a 1 Tohm shunt, because one mismatch sample
* at slow found no operating point without both. A nodeset only seeds the solver, and the shunts
* carry under 3 pA.
.nodeset v(xbias.core1)=0.74 v(xbias.core2)={vdd-0.49}
.option rshunt=1e12

* SOURCE
* 17 ohm a side stands for the termination tap, CM at collector level, no signal
vsrcp srcp 0 {vcc-0.2}
vsrcn srcn 0 {vcc-0.2}
rsrcp srcp x0p 17
rsrcn srcn x0n 17

* CONTROLS
vcode0_0 code0_0 0 {vdd*(floor(code0/1)-2*floor(code0/2))}
vcode0_1 code0_1 0 {vdd*(floor(code0/2)-2*floor(code0/4))}
vcode0_2 code0_2 0 {vdd*(floor(code0/4)-2*floor(code0/8))}
vcode0_3 code0_3 0 {vdd*(floor(code0/8)-2*floor(code0/16))}
vcode0_4 code0_4 0 {vdd*(floor(code0/16)-2*floor(code0/32))}
vsign0 sign0 0 {vdd*sign0}
vpark0 park0 0 {vdd*park0}
vcode1_0 code1_0 0 {vdd*(floor(code1/1)-2*floor(code1/2))}
vcode1_1 code1_1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vcode1_2 code1_2 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
vcode1_3 code1_3 0 {vdd*(floor(code1/8)-2*floor(code1/16))}
vcode1_4 code1_4 0 {vdd*(floor(code1/16)-2*floor(code1/32))}
vsign1 sign1 0 {vdd*sign1}
vpark1 park1 0 {vdd*park1}
vcode2_0 code2_0 0 {vdd*(floor(code2/1)-2*floor(code2/2))}
vcode2_1 code2_1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vcode2_2 code2_2 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
vcode2_3 code2_3 0 {vdd*(floor(code2/8)-2*floor(code2/16))}
vcode2_4 code2_4 0 {vdd*(floor(code2/16)-2*floor(code2/32))}
vsign2 sign2 0 {vdd*sign2}
vpark2 park2 0 {vdd*park2}
vcode3_0 code3_0 0 {vdd*(floor(code3/1)-2*floor(code3/2))}
vcode3_1 code3_1 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
vcode3_2 code3_2 0 {vdd*(floor(code3/4)-2*floor(code3/8))}
vcode3_3 code3_3 0 {vdd*(floor(code3/8)-2*floor(code3/16))}
vcode3_4 code3_4 0 {vdd*(floor(code3/16)-2*floor(code3/32))}
vsign3 sign3 0 {vdd*sign3}
vpark3 park3 0 {vdd*park3}
vcode4_0 code4_0 0 {vdd*(floor(code4/1)-2*floor(code4/2))}
vcode4_1 code4_1 0 {vdd*(floor(code4/2)-2*floor(code4/4))}
vcode4_2 code4_2 0 {vdd*(floor(code4/4)-2*floor(code4/8))}
vcode4_3 code4_3 0 {vdd*(floor(code4/8)-2*floor(code4/16))}
vcode4_4 code4_4 0 {vdd*(floor(code4/16)-2*floor(code4/32))}
vcode4_5 code4_5 0 {vdd*(floor(code4/32)-2*floor(code4/64))}
vsign4 sign4 0 {vdd*sign4}
vpark4 park4 0 {vdd*park4}
vcode5_0 code5_0 0 {vdd*(floor(code5/1)-2*floor(code5/2))}
vcode5_1 code5_1 0 {vdd*(floor(code5/2)-2*floor(code5/4))}
vcode5_2 code5_2 0 {vdd*(floor(code5/4)-2*floor(code5/8))}
vcode5_3 code5_3 0 {vdd*(floor(code5/8)-2*floor(code5/16))}
vcode5_4 code5_4 0 {vdd*(floor(code5/16)-2*floor(code5/32))}
vsign5 sign5 0 {vdd*sign5}
vpark5 park5 0 {vdd*park5}
vcode6_0 code6_0 0 {vdd*(floor(code6/1)-2*floor(code6/2))}
vcode6_1 code6_1 0 {vdd*(floor(code6/2)-2*floor(code6/4))}
vcode6_2 code6_2 0 {vdd*(floor(code6/4)-2*floor(code6/8))}
vcode6_3 code6_3 0 {vdd*(floor(code6/8)-2*floor(code6/16))}
vcode6_4 code6_4 0 {vdd*(floor(code6/16)-2*floor(code6/32))}
vsign6 sign6 0 {vdd*sign6}
vpark6 park6 0 {vdd*park6}

* DEVICE UNDER TEST
xline x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n ib1 ib2 ib3 ib4 ib5 ib6 full vcc vdd 0 delay_line
xdac code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code5_0 code5_1 code5_2 code5_3 code5_4 code6_0 code6_1 code6_2 code6_3 code6_4 sign0 sign1 sign2 sign3 sign4 sign5 sign6 park0 park1 park2 park3 park4 park5 park6 ibdac tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas vccdac vdddac 0 tap_dac
xarray x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas park0 park1 park2 park3 park4 park5 park6 sump sumn vccarray vddarray 0 tap_array
xsum sump sumn latp latn ibsum vccsum 0 sum_buffer
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f
* The slicers are left out. They load only the sum_buffer's outputs, and their latches cost most of
* the operating point's time, which each of the mismatch samples repeats.

.control
set num_threads=1

* RIPPLE ON THE ARRAY ALONE
ac lin 1 1e9 1e9
let ripple_diff = mag(v(sump)-v(sumn))
let ripple_cm = mag(v(sump)+v(sumn))/2
let rejection_db = -20*log10(ripple_diff)
let sum_ripple_mvpp = 50*ripple_diff
let sum_cm_ripple_mvpp = 50*ripple_cm
print rejection_db sum_ripple_mvpp sum_cm_ripple_mvpp

.endc
.end
