front_dc: static curves of the termination, delay line, tap array and sum_buffer
.include @HEADER@
@SOLVER@
.include @NETLIST@
.include @ROOT@/circuits/delay_line.spice

* SUPPLIES AND REFERENCES
* The bias block takes the bench's 100 uA reference and feeds every block here, as in the lane. Its PTAT
* group sets the delay cells' tails (116 uA at slow in a schematic run of the bias block), which a fixed
* bench current would miss. Outputs for blocks outside this deck are left open and carry nothing.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvdd_dac vdd_dac 0 {vdd}                ; tap_dac's vdd sits past node 99, where vdd would read as the parameter
vfull full 0 {vdd}
iref iref 0 100u
xbias iref ib1 ib2 ib3 ib4 ib5 ib6 ibdac ibsum ibeven ibodd iberror ibclock ib_div1 ib_div2 ib_dm1
+ ib_dm2 ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2 ib_cc3 ib_cc4 ib_cc5 ib_cc6 ib_cc7
+ ib_cc8 ib_cc9 ib_rep ib_lim vcm vcc vdd 0 bias
* Bias outputs that feed no block here end in their blocks' reference diodes.
xqend_sle ibeven ibeven end_emitter_sle 0 npn13G2 Nx=1
xrend_sle end_emitter_sle 0 0 rppd w=0.5u l=1.27u b=0
xqend_slo ibodd ibodd end_emitter_slo 0 npn13G2 Nx=1
xrend_slo end_emitter_slo 0 0 rppd w=0.5u l=1.27u b=0
xqend_slx iberror iberror end_emitter_slx 0 npn13G2 Nx=1
xrend_slx end_emitter_slx 0 0 rppd w=0.5u l=1.27u b=0
xqend_ckb ibclock ibclock end_emitter_ckb 0 npn13G2 Nx=1
xrend_ckb end_emitter_ckb 0 0 rppd w=0.5u l=1.27u b=0
xqend_div1 ib_div1 ib_div1 end_emitter_div1 0 npn13G2 Nx=1
xrend_div1 end_emitter_div1 0 0 rppd w=0.5u l=1.27u b=0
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
xqend_rep ib_rep end_base_rep end_emitter_rep 0 npn13G2 Nx=1
xrend_base_rep ib_rep end_base_rep 0 rppd w=0.5u l=192.17u b=0
xrend_rep end_emitter_rep 0 0 rppd w=1u l=3.2u b=0
xqend_lim ib_lim end_base_lim end_emitter_lim 0 npn13G2 Nx=1
xrend_base_lim ib_lim end_base_lim 0 rppd w=0.5u l=192.17u b=0
xrend_lim end_emitter_lim 0 0 rppd w=1u l=3.2u b=0
* A starting guess for the bias core and the lines it feeds, because the first operating point at
* fast found none without it. A nodeset only seeds the solver and leaves the solution as it is.
.nodeset v(xbias.core1)=0.8 v(xbias.core2)={vdd-0.45} v(xbias.feed)=0.9
.nodeset v(ib1)=0.85 v(ib2)=0.85 v(ib3)=0.85 v(ib4)=0.85 v(ib5)=0.85 v(ib6)=0.85 v(ibdac)=0.85 v(ibsum)=0.85

* DRIVER
* A floating source behind 50 ohm a side, set by ctrl. The board trace is left out, because every static curve
* is taken against the node that drives the block and the trace's 1,400 nodes slow
* each operating point.
bemf sp sn v = pwl(v(ctrl), @EMF@)
rsp sp padp 50
rsn sn padn 50

* FRONT END
xterm padp padn x0p x0n vcm vcc 0 rx_termination
xline x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n ib1 ib2 ib3 ib4 ib5 ib6 full vcc vdd 0 delay_line
xdac code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1
+ code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3
+ code4_4 code4_5 code5_0 code5_1 code5_2 code5_3 code5_4 code6_0 code6_1 code6_2 code6_3 code6_4 sign0
+ sign1 sign2 sign3 sign4 sign5 sign6 park0 park1 park2 park3 park4 park5 park6 ibdac tb0_0 tb0_1
+ tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0
+ tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4
+ sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas vcc vdd_dac 0 tap_dac
xarray x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0
+ tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3
+ tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2
+ tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas park0 park1 park2 park3 park4 park5 park6 sump sumn vcc vdd 0
+ tap_array
xsum sump sumn latp latn ibsum vcc 0 sum_buffer
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f

* SLICER INPUTS
* The three slicers draw about 10 uA of base current between them, under 1% of the sum_buffer's
* load current, so at DC they are left as their input and wire capacitance.
xcslp latp 0 cparasitic c=30f
xcsln latn 0 cparasitic c=30f

* CONTROLS
* One DC sweep of ctrl walks through every code, sign and EMF in turn, each state on one whole
* value of ctrl. A sweep continues from its last point, where a new analysis for each state would
* start again from nothing and take three seconds to find its operating point.
vctrl ctrl 0 0
@CONTROLS@

.control
set num_threads=1
@RUNS@
.endc
.end
