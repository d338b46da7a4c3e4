.subckt rx_slice padp padn ckinp ckinn iref full code0_0 code0_1 code0_2 code0_3 code0_4 code1_0
+ code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2
+ code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code5_0 code5_1 code5_2 code5_3
+ code5_4 code6_0 code6_1 code6_2 code6_3 code6_4 sign0 sign1 sign2 sign3 sign4 sign5 sign6 park0
+ park1 park2 park3 park4 park5 park6 trime0 trime1 trime2 trime3 trime4 trime5 trimo0 trimo1 trimo2
+ trimo3 trimo4 trimo5 trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34
+ q35 clk312 vcc_die vdd_die gnd

* INPUT AND BIAS
xterm padp padn x0p x0n vcm vcc_die gnd rx_termination
xbias iref ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5 ib_dl6 ib_dac ib_sum ib_sle ib_slo ib_slx ib_ckb
+ ib_div1 ib_div2 ib_dm1 ib_dm2 ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2 ib_cc3
+ ib_cc4 ib_cc5 ib_cc6 ib_cc7 ib_cc8 ib_cc9 ib_rep ib_lim vcm vcc_die vdd_die gnd bias
xdecap vcc_die vdd_die gnd decap

* EQUALISER
xline x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5
+ ib_dl6 full vcc_die vdd_die gnd delay_line
* The die rails are not called vcc and vdd here. tap_dac's instance line has 101 nodes, and ngspice
* turns a node past the 99th that is named like a parameter into that parameter's value.
xdac code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1
+ code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3
+ code4_4 code4_5 code5_0 code5_1 code5_2 code5_3 code5_4 code6_0 code6_1 code6_2 code6_3 code6_4
+ sign0 sign1 sign2 sign3 sign4 sign5 sign6 park0 park1 park2 park3 park4 park5 park6 ib_dac tb0_0
+ tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2
+ tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2
+ tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas vcc_die vdd_die gnd
+ tap_dac
xarray x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0
+ tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3
+ tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1
+ tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas park0 park1 park2 park3 park4 park5 park6 sump
+ sumn vcc_die vdd_die gnd tap_array
xsum sump sumn latp latn ib_sum vcc_die gnd sum_buffer
xcsump sump gnd cparasitic c=2f                       ; bus to the sum_buffer's inputs in its slot
xcsumn sumn gnd cparasitic c=2f
xclatp latp gnd cparasitic c=23f                      ; sum_buffer to three slicers, about 150 um
xclatn latn gnd cparasitic c=23f

* CLOCK AND SLICERS
xreplica ckinp ckinn repp repn ib_rep vcc_die gnd clock_replica
xcrepp repp gnd cparasitic c=10f                      ; replica to limiter
xcrepn repn gnd cparasitic c=10f
xlimiter repp repn limp limn ib_lim vcc_die gnd clock_limiter
xclimp limp gnd cparasitic c=23f                      ; limiter to clock_buffer, about 150 um
xclimn limn gnd cparasitic c=23f
xclock limp limn ck0p ck0n ck1p ck1n ck2p ck2n ib_ckb vcc_die gnd clock_buffer
xeven latp latn ck0p ck0n evenp evenn trime0 trime1 trime2 trime3 trime4 trime5 ib_sle vcc_die vdd_die gnd slicer
xodd latp latn ck1n ck1p oddp oddn trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 ib_slo vcc_die vdd_die gnd slicer
xerror latp latn ck0p ck0n errorp errorn trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 ib_slx vcc_die vdd_die gnd slicer step=5m

* CML DEMULTIPLEXER
xdivide1 ck2p ck2n i1p i1n q1p q1n ib_div1 vcc_die gnd divider
xdivide2 i1p i1n i2p i2n q2p q2n ib_div2 vcc_die gnd divider
xdemuxe evenp evenn i1p i1n e0p e0n e1p e1n ib_dm1 vcc_die gnd demux12
xdemuxo oddp oddn q1p q1n o0p o0n o1p o1n ib_dm2 vcc_die gnd demux12
xdemuxe0 e0p e0n i2p i2n s0p s0n s1p s1n ib_dm3 vcc_die gnd demux12
xdemuxe1 e1p e1n i2p i2n s2p s2n s3p s3n ib_dm4 vcc_die gnd demux12
xdemuxo0 o0p o0n i2p i2n s4p s4n s5p s5n ib_dm5 vcc_die gnd demux12
xdemuxo1 o1p o1n i2p i2n s6p s6n s7p s7n ib_dm6 vcc_die gnd demux12
xdecimate errorp errorn i2p i2n s8p s8n ib_dec vcc_die gnd error_decimator
xcevenp evenp gnd cparasitic c=15f
xcevenn evenn gnd cparasitic c=15f
xcoddp oddp gnd cparasitic c=15f
xcoddn oddn gnd cparasitic c=15f
xcerrorp errorp gnd cparasitic c=15f
xcerrorn errorn gnd cparasitic c=15f
xci1p i1p gnd cparasitic c=15f
xci1n i1n gnd cparasitic c=15f
xcq1p q1p gnd cparasitic c=15f
xcq1n q1n gnd cparasitic c=15f
xci2p i2p gnd cparasitic c=15f
xci2n i2n gnd cparasitic c=15f
xce0p e0p gnd cparasitic c=15f
xce0n e0n gnd cparasitic c=15f
xce1p e1p gnd cparasitic c=15f
xce1n e1n gnd cparasitic c=15f
xco0p o0p gnd cparasitic c=15f
xco0n o0n gnd cparasitic c=15f
xco1p o1p gnd cparasitic c=15f
xco1n o1n gnd cparasitic c=15f

* CMOS DEMULTIPLEXER
xconvert0 s0p s0n d0 ib_cc0 vcc_die vdd_die gnd cml_to_cmos
xconvert1 s1p s1n d1 ib_cc1 vcc_die vdd_die gnd cml_to_cmos
xconvert2 s2p s2n d2 ib_cc2 vcc_die vdd_die gnd cml_to_cmos
xconvert3 s3p s3n d3 ib_cc3 vcc_die vdd_die gnd cml_to_cmos
xconvert4 s4p s4n d4 ib_cc4 vcc_die vdd_die gnd cml_to_cmos
xconvert5 s5p s5n d5 ib_cc5 vcc_die vdd_die gnd cml_to_cmos
xconvert6 s6p s6n d6 ib_cc6 vcc_die vdd_die gnd cml_to_cmos
xconvert7 s7p s7n d7 ib_cc7 vcc_die vdd_die gnd cml_to_cmos
xconvert8 s8p s8n d8 ib_cc8 vcc_die vdd_die gnd cml_to_cmos
xconvertclk i2n i2p clk125 ib_cc9 vcc_die vdd_die gnd cml_to_cmos
xtspc0 d0 clk125 load q0 q1 q2 q3 vdd_die gnd tspc_demux14
xtspc1 d1 clk125 load q4 q5 q6 q7 vdd_die gnd tspc_demux14
xtspc2 d2 clk125 load q8 q9 q10 q11 vdd_die gnd tspc_demux14
xtspc3 d3 clk125 load q12 q13 q14 q15 vdd_die gnd tspc_demux14
xtspc4 d4 clk125 load q16 q17 q18 q19 vdd_die gnd tspc_demux14
xtspc5 d5 clk125 load q20 q21 q22 q23 vdd_die gnd tspc_demux14
xtspc6 d6 clk125 load q24 q25 q26 q27 vdd_die gnd tspc_demux14
xtspc7 d7 clk125 load q28 q29 q30 q31 vdd_die gnd tspc_demux14
xtspc8 d8 clk125 load q32 q33 q34 q35 vdd_die gnd tspc_demux14
xcmosdivide clk125 load clk312 vdd_die gnd cmos_divider
xcclk125 clk125 gnd cparasitic c=40f                  ; clock spine over nine TSPC cells
xcload load gnd cparasitic c=40f                      ; load strobe over nine TSPC cells
xcq0 q0 gnd cparasitic c=10f
xcq1 q1 gnd cparasitic c=10f
xcq2 q2 gnd cparasitic c=10f
xcq3 q3 gnd cparasitic c=10f
xcq4 q4 gnd cparasitic c=10f
xcq5 q5 gnd cparasitic c=10f
xcq6 q6 gnd cparasitic c=10f
xcq7 q7 gnd cparasitic c=10f
xcq8 q8 gnd cparasitic c=10f
xcq9 q9 gnd cparasitic c=10f
xcq10 q10 gnd cparasitic c=10f
xcq11 q11 gnd cparasitic c=10f
xcq12 q12 gnd cparasitic c=10f
xcq13 q13 gnd cparasitic c=10f
xcq14 q14 gnd cparasitic c=10f
xcq15 q15 gnd cparasitic c=10f
xcq16 q16 gnd cparasitic c=10f
xcq17 q17 gnd cparasitic c=10f
xcq18 q18 gnd cparasitic c=10f
xcq19 q19 gnd cparasitic c=10f
xcq20 q20 gnd cparasitic c=10f
xcq21 q21 gnd cparasitic c=10f
xcq22 q22 gnd cparasitic c=10f
xcq23 q23 gnd cparasitic c=10f
xcq24 q24 gnd cparasitic c=10f
xcq25 q25 gnd cparasitic c=10f
xcq26 q26 gnd cparasitic c=10f
xcq27 q27 gnd cparasitic c=10f
xcq28 q28 gnd cparasitic c=10f
xcq29 q29 gnd cparasitic c=10f
xcq30 q30 gnd cparasitic c=10f
xcq31 q31 gnd cparasitic c=10f
xcq32 q32 gnd cparasitic c=10f
xcq33 q33 gnd cparasitic c=10f
xcq34 q34 gnd cparasitic c=10f
xcq35 q35 gnd cparasitic c=10f
xcclk312 clk312 gnd cparasitic c=10f
.ends rx_slice
