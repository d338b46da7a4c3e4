Delay line AC response, supply current, compression and parked headroom
.param vcc=2.5 vdd=1.2
.include ../circuits/delay_cell.spice
.include ../circuits/delay_line.spice
.include ../circuits/bias.spice

* SUPPLIES AND BIAS
* The tap followers run from their own copy of vcc, so that icc_ma counts the delay line alone.
* The cells take their references from the bias block, whose other outputs are left open here.
vvcc vcc 0 {vcc}
vvccf vccf 0 {vcc}
vvdd vdd 0 {vdd}
vfull full 0 {vdd}
iref iref 0 100u
xbias iref ib1 ib2 ib3 ib4 ib5 ib6 nc_dac nc_sum nc_sle nc_slo nc_slx nc_ckb nc_div1 nc_div2 nc_dm1 nc_dm2
+ nc_dm3 nc_dm4 nc_dm5 nc_dm6 nc_dec nc_cc0 nc_cc1 nc_cc2 nc_cc3 nc_cc4 nc_cc5 nc_cc6 nc_cc7 nc_cc8 nc_cc9
+ nc_rep nc_lim vcm_bias vcc vdd 0 bias
* Bias outputs that feed no block here end in their blocks' reference diodes.
xqend_dac nc_dac nc_dac end_emitter_dac 0 npn13G2 Nx=2
xrend_dac end_emitter_dac 0 0 rppd w=2u l=3.577u b=0
xqend_sum nc_sum nc_sum end_emitter_sum 0 npn13G2 Nx=1
xrend_sum end_emitter_sum 0 0 rppd w=1u l=2.615u b=0
xqend_sle nc_sle nc_sle end_emitter_sle 0 npn13G2 Nx=1
xrend_sle end_emitter_sle 0 0 rppd w=0.5u l=1.27u b=0
xqend_slo nc_slo nc_slo end_emitter_slo 0 npn13G2 Nx=1
xrend_slo end_emitter_slo 0 0 rppd w=0.5u l=1.27u b=0
xqend_slx nc_slx nc_slx end_emitter_slx 0 npn13G2 Nx=1
xrend_slx end_emitter_slx 0 0 rppd w=0.5u l=1.27u b=0
xqend_ckb nc_ckb nc_ckb end_emitter_ckb 0 npn13G2 Nx=1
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

* INPUT AT COLLECTOR LEVEL
vcm cm 0 {vcc-0.2}
vdiff diff 0 dc 0 ac 1
einp sp cm diff 0 0.5
einn sn cm diff 0 -0.5
rsp sp x0p 25
rsn sn x0n 25

xline x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n ib1 ib2 ib3 ib4 ib5 ib6 full vcc vdd 0 delay_line

* TAP INPUT COPIES
* Each x node carries a copy of the array's input follower, its 8 um drop and its emitter route as
* the floorplan estimates them. The tails are ideal sinks, because the bench holds the cells alone.
xfol0p vccf x0p f0p 0 npn13G2 Nx=1
xfol0n vccf x0n f0n 0 npn13G2 Nx=1
xfol1p vccf x1p f1p 0 npn13G2 Nx=1
xfol1n vccf x1n f1n 0 npn13G2 Nx=1
xfol2p vccf x2p f2p 0 npn13G2 Nx=1
xfol2n vccf x2n f2n 0 npn13G2 Nx=1
xfol3p vccf x3p f3p 0 npn13G2 Nx=1
xfol3n vccf x3n f3n 0 npn13G2 Nx=1
xfol4p vccf x4p f4p 0 npn13G2 Nx=1
xfol4n vccf x4n f4n 0 npn13G2 Nx=1
xfol5p vccf x5p f5p 0 npn13G2 Nx=1
xfol5n vccf x5n f5n 0 npn13G2 Nx=1
xfol6p vccf x6p f6p 0 npn13G2 Nx=1
xfol6n vccf x6n f6n 0 npn13G2 Nx=1
ifol0p f0p 0 258u
ifol0n f0n 0 258u
ifol1p f1p 0 258u
ifol1n f1n 0 258u
ifol2p f2p 0 258u
ifol2n f2n 0 258u
ifol3p f3p 0 258u
ifol3n f3n 0 258u
ifol4p f4p 0 258u
ifol4n f4n 0 258u
ifol5p f5p 0 258u
ifol5n f5n 0 258u
ifol6p f6p 0 258u
ifol6n f6n 0 258u
xw0p x0p 0 cparasitic c=1f
xw0n x0n 0 cparasitic c=1f
xw1p x1p 0 cparasitic c=1f
xw1n x1n 0 cparasitic c=1f
xw2p x2p 0 cparasitic c=1f
xw2n x2n 0 cparasitic c=1f
xw3p x3p 0 cparasitic c=1f
xw3n x3n 0 cparasitic c=1f
xw4p x4p 0 cparasitic c=1f
xw4n x4n 0 cparasitic c=1f
xw5p x5p 0 cparasitic c=1f
xw5n x5n 0 cparasitic c=1f
xw6p x6p 0 cparasitic c=1f
xw6n x6n 0 cparasitic c=1f
xe0p f0p 0 cparasitic c=7f
xe0n f0n 0 cparasitic c=7f
xe0 f0p f0n cparasitic c=3f
xe1p f1p 0 cparasitic c=7f
xe1n f1n 0 cparasitic c=7f
xe1 f1p f1n cparasitic c=3f
xe2p f2p 0 cparasitic c=7f
xe2n f2n 0 cparasitic c=7f
xe2 f2p f2n cparasitic c=3f
xe3p f3p 0 cparasitic c=7f
xe3n f3n 0 cparasitic c=7f
xe3 f3p f3n cparasitic c=3f
xe4p f4p 0 cparasitic c=7f
xe4n f4n 0 cparasitic c=7f
xe4 f4p f4n cparasitic c=3f
xe5p f5p 0 cparasitic c=7f
xe5n f5n 0 cparasitic c=7f
xe5 f5p f5n cparasitic c=3f
xe6p f6p 0 cparasitic c=7f
xe6n f6n 0 cparasitic c=7f
xe6 f6p f6n cparasitic c=3f

.control
set num_threads=1

* SUPPLY CURRENT AND REFERENCES
op
let icc_ma = -1e3*i(vvcc)
print icc_ma

* DC GAIN AND COMPRESSION
* Points 12 and 14 of the sweep sit at -10 and +10 mV, points 0 and 26 at -130 and +130 mV.
dc vdiff -0.13 0.13 0.01
foreach k 1 2 3 4 5 6
  let before = $k - 1
  set previous = "$&before"
  let output = v(x{$k}p) - v(x{$k}n)
  let input = v(x{$previous}p) - v(x{$previous}n)
  let cell{$k}_dc_gain_db = db((output[14] - output[12]) / (input[14] - input[12]))
  print cell{$k}_dc_gain_db
end
let out1 = v(x1p) - v(x1n)
let out6 = v(x6p) - v(x6n)
let cell1_compression_db = db(13*(out1[14] - out1[12]) / (out1[26] - out1[0]))
let line_compression_db = db(13*(out6[14] - out6[12]) / (out6[26] - out6[0]))
print cell1_compression_db line_compression_db

* RESPONSE OF EACH CELL
ac lin 1001 1e6 10.001e9
foreach k 1 2 3 4 5 6
  let before = $k - 1
  set previous = "$&before"
  let response = (v(x{$k}p) - v(x{$k}n)) / (v(x{$previous}p) - v(x{$previous}n))
  let phase = -180/pi*cph(response)
  let delay = -1e12*deriv(cph(response))/(2*pi)
  let loss = -db(response)
  meas ac cell{$k}_delay_ps find delay at=5e9
  meas ac cell{$k}_delay_1g_ps find delay at=1e9
  meas ac cell{$k}_phase_deg find phase at=5e9
  meas ac cell{$k}_loss_db find loss at=5e9
end

* PARKED CELLS AT BOTH ENDS OF THE TEMPERATURE RANGE
* Each op opens a new plot, so the running worst case is carried in a shell variable.
alter vfull dc=0
set parked = 0
foreach t 0 105
  option temp=$t
  op
  let worst = $parked
  foreach c 3 4 5 6
    foreach s 1 2 3 4
      let worst = max(worst, v(xline.xcell{$c}.t{$s}) - v(xline.xcell{$c}.s{$s}))
      let worst = max(worst, v(xline.xcell{$c}.s{$s}) - v(xline.xcell{$c}.u{$s}))
    end
    foreach s 1 2 3
      let worst = max(worst, v(xline.xcell{$c}.o{$s}n) - v(xline.xcell{$c}.e{$s}a))
      let worst = max(worst, v(xline.xcell{$c}.o{$s}p) - v(xline.xcell{$c}.e{$s}b))
    end
    let worst = max(worst, v(x{$c}n) - v(xline.xcell{$c}.e4a))
    let worst = max(worst, v(x{$c}p) - v(xline.xcell{$c}.e4b))
    let worst = max(worst, v(ib{$c}) - v(xline.xcell{$c}.ur))
    let worst = max(worst, v(xline.xcell{$c}.vbd))
  end
  set parked = "$&worst"
end
let parked_vce_max_v = $parked
print parked_vce_max_v
.endc
.end
