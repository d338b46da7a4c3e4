* Operating point of the receive slice in full and short-reach mode

.param vdd=1.2 vcc=2.5
.param full_mode=1 clock_sign=1

.include ../circuits/delay_line.spice
.include ../circuits/rx_slice.spice

.option savecurrents

* PACKAGE
* Die rails must not be named vcc or vdd. On an instance line of over 100 nodes, ngspice turns a
* node that shares its name with a parameter into that parameter, and the net comes loose.
vvcc_board vcc_board 0 {vcc}
rpkg_vcc vcc_board vcc_pkg 0.1
lpkg_vcc vcc_pkg vcc_die 1n
vvdd_board vdd_board 0 {vdd}
rpkg_vdd vdd_board vdd_pkg 0.1
lpkg_vdd vdd_pkg vdd_die 1n

* REFERENCE CURRENT
iref iref 0 100u

* DATA DRIVER, AC COUPLED
* The current source holds a long run of ones, 67 mV at x0, so the data pairs and the latches that
* track sit in a definite state and not at a balanced point. It carries no common-mode current.
ipattern padn padp 2m
vdata_p data_p 0 0
rdata_p data_p data_p_out 50
cdata_p data_p_out padp 10n
vdata_n data_n 0 0
rdata_n data_n data_n_out 50
cdata_n data_n_out padn 10n

* STATIC CLOCK
* The clock is AC coupled as in the lane, and a current across the input holds it at 250 mV either
* way. Each mode is taken at both clock levels so that every latch is seen transparent once.
vclock_p clock_p 0 0
rclock_p clock_p clock_p_out 50
cclock_p clock_p_out ckinp 10p
vclock_n clock_n 0 0
rclock_n clock_n clock_n_out 50
cclock_n clock_n_out ckinn 10p
iclock ckinn ckinp {clock_sign*2.5m}

* DIVIDER STATE
* A divider under a static clock holds either state, so the start state is set as the lane sets it.
.nodeset v(xslice.xdivide1.mp)={vcc} v(xslice.xdivide1.mn)={vcc-0.25}
.nodeset v(xslice.xdivide1.sp)={vcc} v(xslice.xdivide1.sn)={vcc-0.25}
.nodeset v(xslice.xdivide2.mp)={vcc} v(xslice.xdivide2.mn)={vcc-0.25}
.nodeset v(xslice.xdivide2.sp)={vcc} v(xslice.xdivide2.sn)={vcc-0.25}
.nodeset v(xslice.xcmosdivide.na)={vdd} v(xslice.xcmosdivide.nb)={vdd}

* CONTROLS
* Every tap runs at code 31 in full mode, the heaviest load on the summing node, with the side taps
* negative. Short reach parks every tap but the main one and turns delay cells 3 to 6 off.
vfull full 0 {vdd*full_mode}
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}
vcode6 code6 0 {vdd}
vsign0 sign0 0 {vdd}
vsign1 sign1 0 {vdd}
vsign2 sign2 0 0
vsign3 sign3 0 {vdd}
vsign4 sign4 0 {vdd}
vsign5 sign5 0 {vdd}
vsign6 sign6 0 {vdd}
vpark0 park0 0 {vdd*(1-full_mode)}
vpark1 park1 0 {vdd*(1-full_mode)}
vpark2 park2 0 0
vpark3 park3 0 {vdd*(1-full_mode)}
vpark4 park4 0 {vdd*(1-full_mode)}
vpark5 park5 0 {vdd*(1-full_mode)}
vpark6 park6 0 {vdd*(1-full_mode)}

* SLICE
xslice padp padn ckinp ckinn iref full code0 code0 code0 code0 code0 code1 code1 code1 code1 code1
+ code2 code2 code2 code2 code2 code3 code3 code3 code3 code3 code4 code4 code4 code4 code4 code5
+ code5 code5 code5 code5 code6 code6 code6 code6 code6 sign0 sign1 sign2 sign3 sign4 sign5 sign6
+ park0 park1 park2 park3 park4 park5 park6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 clk312 vcc_die vdd_die 0 rx_slice

.control
set num_threads=1

* FULL MODE, BOTH CLOCK LEVELS
op
listing e > op_listing.txt
print all > op_full_clock_high.txt
alterparam clock_sign=-1
reset
op
print all > op_full_clock_low.txt

* SHORT REACH, BOTH CLOCK LEVELS
alterparam full_mode=0
reset
op
print all > op_short_clock_low.txt
alterparam clock_sign=1
reset
op
print all > op_short_clock_high.txt
.endc

.end
