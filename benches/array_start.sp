Array start: the tap DAC's reference lines after power-up, bias, DAC, array and sum buffer on ramped supplies

.param vcc=2.5 vdd=1.2
.include ../circuits/delay_line.spice
.include ../circuits/decap.spice

* PACKAGE AND RAMPS
* The ramps are those of the lane deck, each rail through 1 nH and 0.1 ohm.
vvcc_board vcc_board 0 pwl(0 0 3.1n {vcc})
lvcc vcc_board vcc_pkg 1n
rvcc vcc_pkg vcc_die 0.1
vvdd_board vdd_board 0 pwl(0 0 3.8n {vdd})
lvdd vdd_board vdd_pkg 1n
rvdd vdd_pkg vdd_die 0.1
iref iref 0 pwl(0 0 3n 100u)
xdecap vcc_die vdd_die 0 decap

* BIAS
xbias iref ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5 ib_dl6 ib_dac ib_sum ib_sle ib_slo ib_slx ib_ckb
+ ib_div1 ib_div2 ib_dm1 ib_dm2 ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2 ib_cc3
+ ib_cc4 ib_cc5 ib_cc6 ib_cc7 ib_cc8 ib_cc9 ib_rep ib_lim vcm vcc_die vdd_die 0 bias
* Bias outputs that feed no block here end in their blocks' reference diodes.
xqend_sle ib_sle ib_sle end_emitter_sle 0 npn13G2 Nx=1
xrend_sle end_emitter_sle 0 0 rppd w=0.5u l=1.27u b=0
xqend_slo ib_slo ib_slo end_emitter_slo 0 npn13G2 Nx=1
xrend_slo end_emitter_slo 0 0 rppd w=0.5u l=1.27u b=0
xqend_slx ib_slx ib_slx end_emitter_slx 0 npn13G2 Nx=1
xrend_slx end_emitter_slx 0 0 rppd w=0.5u l=1.27u b=0
xqend_ckb ib_ckb ib_ckb end_emitter_ckb 0 npn13G2 Nx=1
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

* INPUT
* The pads sit at the driver's common mode, so the line carries no data.
vdcm dcm 0 pwl(0 0 3.1n {vcc-0.2})
rdp dcm padp 50
rdn dcm padn 50
xterm padp padn x0p x0n vcm vcc_die 0 rx_termination

* DATA PATH
* Every tap is at full scale and none is parked, so every reference line carries all of its tail bases.
* The signs alternate to keep the sum buffer near balance.
vhigh high 0 pwl(0 0 3.8n {vdd})
xline x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5
+ ib_dl6 high vcc_die vdd_die 0 delay_line
xdac high high high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high high 0 high 0 high 0
+ high 0 0 0 0 0 0 0 ib_dac tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3
+ tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2
+ tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref
+ fbias vtrickle vcas vcc_die vdd_die 0 tap_dac
xarray x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0
+ tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3
+ tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2
+ tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas 0 0 0 0 0 0 0 sump sumn vcc_die vdd_die 0 tap_array
xsum sump sumn latp latn ib_sum vcc_die 0 sum_buffer
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f

.control
set num_threads=1
option klu

* POWER-UP
* The final value of each line is its mean over the last 2 ns. A line's settle time (ns) is the last
* moment it is more than 1 mV from that value, counted from the start of the ramps. Its drift (mV) is
* its change over the last 5 ns, which must stay far below 1 mV for the settle time to mean anything.
* The peak above the final value (mV) is large on sref only, because sref hangs from VCC through a
* resistor and starts above its final level.
tran 2p 50n 0 20p uic
foreach tap 0 1 2 3 4 5 6
  let vb$tap = v(xdac.vb$tap)
end
let fb0 = v(xarray.xtap0.xin.fb)
let fb1 = v(xarray.xtap1.xin.fb)
let fb2 = v(xarray.xtap2.xin.fb)
let fb3 = v(xarray.xtap3.xin.fb)
let fb4 = v(xarray.xtap4.xin.fb)
let fb5 = v(xarray.xtap5.xin.fb)
let fb6 = v(xarray.xtap6.xin.fb)
let vidle = v(xdac.vidle)
let worst_settle = 0
let worst_drift = 0
* The trickle and idle lines feed only tails that are parked or switched off, so they set no gain and
* are printed apart from the worst.
foreach name fbias sref vcas vb0 vb1 vb2 vb3 vb4 vb5 vb6 fb0 fb1 fb2 fb3 fb4 fb5 fb6
  meas tran final_$name avg $name from=48n to=50n
  meas tran early_$name find $name at=45n
  meas tran at20_$name find $name at=20n
  let line = $name
  let late = (abs(line - final_$name) gt 1m) * time
  let settle_$name = vecmax(late) * 1e9
  let drift_$name = abs(line[length(line) - 1] - early_$name) * 1e3
  let above_$name = (vecmax(line) - final_$name) * 1e3
  let off20_$name = (at20_$name - final_$name) * 1e3
  let worst_settle = max(worst_settle, settle_$name)
  let worst_drift = max(worst_drift, drift_$name)
  print final_$name settle_$name drift_$name above_$name off20_$name
end
foreach name vtrickle vidle
  meas tran final_$name avg $name from=48n to=50n
  meas tran early_$name find $name at=45n
  meas tran at20_$name find $name at=20n
  let line = $name
  let late = (abs(line - final_$name) gt 1m) * time
  let settle_$name = vecmax(late) * 1e9
  let drift_$name = abs(line[length(line) - 1] - early_$name) * 1e3
  let above_$name = (vecmax(line) - final_$name) * 1e3
  let off20_$name = (at20_$name - final_$name) * 1e3
  print final_$name settle_$name drift_$name above_$name off20_$name
end
meas tran vdd_ma avg i(vvdd_board) from=48n to=50n
meas tran vcc_ma avg i(vvcc_board) from=48n to=50n
let vdd_static_ma = -vdd_ma * 1e3
let vcc_static_ma = -vcc_ma * 1e3
let worst_settle_ns = worst_settle
let worst_drift_mv = worst_drift
print worst_settle_ns worst_drift_mv vdd_static_ma vcc_static_ma
.endc
.end
