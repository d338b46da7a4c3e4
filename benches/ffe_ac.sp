ffe_ac: delay line and tap array, x0 to the summing node and through the sum_buffer into the slicers

.param vcc=2.5
.include ../circuits/delay_cell.spice
.include ../circuits/delay_line.spice
.include ../circuits/tap_array.spice
.include ../circuits/tap_dac.spice
.include ../circuits/sum_buffer.spice
.include ../circuits/slicer.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bias.spice

* STRONGEST CODE
* The code of greatest boost among those with the main tap at +31 whose DC gain, in the main tap's
* polarity, is at least 0.26 in the model's slice superposition, found at the slow corner by
* dorsaltaprx.taps from the model bench's block figures. This deck reads the DC gain of such codes
* about 0.08 below the superposition, because the taps at full scale on both sides of the main cancel
* at DC. The bound keeps the code above 0.15 here, on the extracted array and in the AC reading at
* 1 MHz, which self-heating pulls about 8% low. Its boost is a lower bound of the strongest code's.
.param code0=31 sign0=1 park0=0
.param code1=12 sign1=1 park1=0
.param code2=31 sign2=0 park2=0
.param code3=31 sign3=0 park3=0
.param code4=63 sign4=1 park4=0
.param code5=31 sign5=0 park5=0
.param code6=31 sign6=0 park6=0

* SUPPLIES AND BIAS
* The array, tap_dac and sum_buffer run from their own sources so that their currents can be read.
* Every block takes its reference from the bias block, fed by the bench's 100 uA.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccarray vccarray 0 {vcc}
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
* The bias core is given a starting guess, because one mismatch sample at slow found no operating
* point without it. A nodeset only seeds the solver and leaves the solution as it is.
.nodeset v(xbias.core1)=0.74 v(xbias.core2)={vdd-0.49}

* SOURCE
* 17 ohm a side stands for the termination tap, CM at collector level
vsrcp srcp 0 dc {vcc-0.2} ac 0.5
vsrcn srcn 0 dc {vcc-0.2} ac 0.5 180
vstepp srcp srcpd dc 0
vstepn srcn srcnd dc 0
rsrcp srcpd x0p 17
rsrcn srcnd x0n 17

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

* SLICERS
* The clock is held with the even and error masters tracking, so that their data pairs load the
* sum_buffer as they do before the sampling edge. The odd master holds.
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

* OPERATING POINT AT THE STRONGEST CODE
op
let array_ma = -1000*i(vvccarray)
let dac_vcc_ma = -1000*i(vvccdac)
let dac_vdd_ma = -1000*i(vvdddac)
let sum_buffer_ma = -1000*i(vvccsum)
print array_ma dac_vcc_ma dac_vdd_ma sum_buffer_ma
let sum_cm_v = (v(sump)+v(sumn))/2 - v(vcc)
print sum_cm_v

* STATIC GAINS
* Self-heating acts with the wrong sign in AC at low frequency, so the DC gains come from a sweep.
dc vstepp -0.005 0.005 0.005
let step_x = v(x0p)-v(x0n)
let step_sum = v(sump)-v(sumn)
let step_out = v(latp)-v(latn)
let dc_gain = (step_sum[2]-step_sum[0])/(step_x[2]-step_x[0])
let sum_gain_static = (step_out[2]-step_out[0])/(step_sum[2]-step_sum[0])
print dc_gain sum_gain_static
set static_gain = $&dc_gain

* RESPONSE AT THE STRONGEST CODE
* Every figure is read at 1 MHz, 2.5 GHz or 5 GHz, so 50 MHz steps serve, and on the extracted array
* the sweeps of 1001 points made this bench take 16.6 minutes in CI.
ac lin 201 1e6 10e9
let hx = v(x0p)-v(x0n)
let hsum = mag((v(sump)-v(sumn))/hx)
let hbuffer = mag((v(latp)-v(latn))/(v(sump)-v(sumn)))
meas ac dc_gain_1mhz find hsum at=1e6
meas ac gain_5ghz find hsum at=5e9
meas ac sum_gain_1mhz find hbuffer at=1e6
meas ac sum_gain_2g5 find hbuffer at=2.5e9
meas ac sum_gain_5ghz find hbuffer at=5e9
let boost_db = 20*log10(gain_5ghz/$static_gain)
print boost_db gain_5ghz dc_gain_1mhz sum_gain_1mhz sum_gain_2g5 sum_gain_5ghz

* DELAY CELLS
let ratio1 = (v(x1p)-v(x1n))/(v(x0p)-v(x0n))
let phase1 = -cph(ratio1)*180/pi
let delay1 = deriv(phase1)/360*1e12
let loss1 = -db(ratio1)
meas ac cell1_delay_ps find delay1 at=5e9
meas ac cell1_phase_deg find phase1 at=5e9
meas ac cell1_loss_db find loss1 at=5e9
let ratio2 = (v(x2p)-v(x2n))/(v(x1p)-v(x1n))
let phase2 = -cph(ratio2)*180/pi
let delay2 = deriv(phase2)/360*1e12
let loss2 = -db(ratio2)
meas ac cell2_delay_ps find delay2 at=5e9
meas ac cell2_phase_deg find phase2 at=5e9
meas ac cell2_loss_db find loss2 at=5e9
let ratio3 = (v(x3p)-v(x3n))/(v(x2p)-v(x2n))
let phase3 = -cph(ratio3)*180/pi
let delay3 = deriv(phase3)/360*1e12
let loss3 = -db(ratio3)
meas ac cell3_delay_ps find delay3 at=5e9
meas ac cell3_phase_deg find phase3 at=5e9
meas ac cell3_loss_db find loss3 at=5e9
let ratio4 = (v(x4p)-v(x4n))/(v(x3p)-v(x3n))
let phase4 = -cph(ratio4)*180/pi
let delay4 = deriv(phase4)/360*1e12
let loss4 = -db(ratio4)
meas ac cell4_delay_ps find delay4 at=5e9
meas ac cell4_phase_deg find phase4 at=5e9
meas ac cell4_loss_db find loss4 at=5e9
let ratio5 = (v(x5p)-v(x5n))/(v(x4p)-v(x4n))
let phase5 = -cph(ratio5)*180/pi
let delay5 = deriv(phase5)/360*1e12
let loss5 = -db(ratio5)
meas ac cell5_delay_ps find delay5 at=5e9
meas ac cell5_phase_deg find phase5 at=5e9
meas ac cell5_loss_db find loss5 at=5e9
let ratio6 = (v(x6p)-v(x6n))/(v(x5p)-v(x5n))
let phase6 = -cph(ratio6)*180/pi
let delay6 = deriv(phase6)/360*1e12
let loss6 = -db(ratio6)
meas ac cell6_delay_ps find delay6 at=5e9
meas ac cell6_phase_deg find phase6 at=5e9
meas ac cell6_loss_db find loss6 at=5e9

* TAPS ONE AT A TIME, FULL SCALE
alterparam park0=0
alterparam park1=1
alterparam park2=1
alterparam park3=1
alterparam park4=1
alterparam park5=1
alterparam park6=1
alterparam code0=31
alterparam sign0=0
reset
ac lin 201 1e6 10e9
let tap = (v(sump)-v(sumn))/(v(x0p)-v(x0n))
let lag = -cph(tap)/(2*pi*frequency)*1e12
meas ac tap0_delay_ps find lag at=5e9
let tapmag = mag(tap)
meas ac tap0_gain_dc find tapmag at=1e6
meas ac tap0_gain_5ghz find tapmag at=5e9
let tapreal = real(tap)
meas ac tap0_dc_real find tapreal at=1e6
alterparam park0=1
alterparam park1=0
alterparam park2=1
alterparam park3=1
alterparam park4=1
alterparam park5=1
alterparam park6=1
alterparam code1=31
alterparam sign1=0
reset
ac lin 201 1e6 10e9
let tap = (v(sump)-v(sumn))/(v(x0p)-v(x0n))
let lag = -cph(tap)/(2*pi*frequency)*1e12
meas ac tap1_delay_ps find lag at=5e9
let tapmag = mag(tap)
meas ac tap1_gain_dc find tapmag at=1e6
meas ac tap1_gain_5ghz find tapmag at=5e9
let tapreal = real(tap)
meas ac tap1_dc_real find tapreal at=1e6
alterparam park0=1
alterparam park1=1
alterparam park2=0
alterparam park3=1
alterparam park4=1
alterparam park5=1
alterparam park6=1
alterparam code2=31
alterparam sign2=0
reset
ac lin 201 1e6 10e9
let tap = (v(sump)-v(sumn))/(v(x0p)-v(x0n))
let lag = -cph(tap)/(2*pi*frequency)*1e12
meas ac tap2_delay_ps find lag at=5e9
let tapmag = mag(tap)
meas ac tap2_gain_dc find tapmag at=1e6
meas ac tap2_gain_5ghz find tapmag at=5e9
let tapreal = real(tap)
meas ac tap2_dc_real find tapreal at=1e6
alterparam park0=1
alterparam park1=1
alterparam park2=1
alterparam park3=0
alterparam park4=1
alterparam park5=1
alterparam park6=1
alterparam code3=31
alterparam sign3=0
reset
ac lin 201 1e6 10e9
let tap = (v(sump)-v(sumn))/(v(x0p)-v(x0n))
let lag = -cph(tap)/(2*pi*frequency)*1e12
meas ac tap3_delay_ps find lag at=5e9
let tapmag = mag(tap)
meas ac tap3_gain_dc find tapmag at=1e6
meas ac tap3_gain_5ghz find tapmag at=5e9
let tapreal = real(tap)
meas ac tap3_dc_real find tapreal at=1e6
alterparam park0=1
alterparam park1=1
alterparam park2=1
alterparam park3=1
alterparam park4=0
alterparam park5=1
alterparam park6=1
alterparam code4=63
alterparam sign4=0
reset
ac lin 201 1e6 10e9
let tap = (v(sump)-v(sumn))/(v(x0p)-v(x0n))
let lag = -cph(tap)/(2*pi*frequency)*1e12
meas ac tap4_delay_ps find lag at=5e9
let tapmag = mag(tap)
meas ac tap4_gain_dc find tapmag at=1e6
meas ac tap4_gain_5ghz find tapmag at=5e9
let tapreal = real(tap)
meas ac tap4_dc_real find tapreal at=1e6
alterparam park0=1
alterparam park1=1
alterparam park2=1
alterparam park3=1
alterparam park4=1
alterparam park5=0
alterparam park6=1
alterparam code5=31
alterparam sign5=0
reset
ac lin 201 1e6 10e9
let tap = (v(sump)-v(sumn))/(v(x0p)-v(x0n))
let lag = -cph(tap)/(2*pi*frequency)*1e12
meas ac tap5_delay_ps find lag at=5e9
let tapmag = mag(tap)
meas ac tap5_gain_dc find tapmag at=1e6
meas ac tap5_gain_5ghz find tapmag at=5e9
let tapreal = real(tap)
meas ac tap5_dc_real find tapreal at=1e6
alterparam park0=1
alterparam park1=1
alterparam park2=1
alterparam park3=1
alterparam park4=1
alterparam park5=1
alterparam park6=0
alterparam code6=31
alterparam sign6=0
reset
ac lin 201 1e6 10e9
let tap = (v(sump)-v(sumn))/(v(x0p)-v(x0n))
let lag = -cph(tap)/(2*pi*frequency)*1e12
meas ac tap6_delay_ps find lag at=5e9
let tapmag = mag(tap)
meas ac tap6_gain_dc find tapmag at=1e6
meas ac tap6_gain_5ghz find tapmag at=5e9
let tapreal = real(tap)
meas ac tap6_dc_real find tapreal at=1e6

* FULL SCALE
alterparam park0=0
alterparam code0=31
alterparam park1=0
alterparam code1=31
alterparam park2=0
alterparam code2=31
alterparam park3=0
alterparam code3=31
alterparam park4=0
alterparam code4=63
alterparam park5=0
alterparam code5=31
alterparam park6=0
alterparam code6=31
reset
op
let array_full_scale_ma = -1000*i(vvccarray)
let sum_cm_full_scale_v = (v(sump)+v(sumn))/2 - v(vcc)
print array_full_scale_ma sum_cm_full_scale_v
.endc
.end
