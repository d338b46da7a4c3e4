Bias power-up: the mirror outputs into their blocks' reference diodes from ramped supplies

.include ../circuits/bias.spice
.include ../circuits/decap.spice

* PACKAGE AND RAMPS
* The ramps are those of the lane deck, each rail through 1 nH and 0.1 ohm. The DC values give
* the steady state that the power-up is measured against.
vvcc_board vcc_board 0 dc {vcc} pwl(0 0 3.1n {vcc})
lvcc vcc_board vcc_pkg 1n
rvcc vcc_pkg vcc_die 0.1
vvdd_board vdd_board 0 dc {vdd} pwl(0 0 3.8n {vdd})
lvdd vdd_board vdd_pkg 1n
rvdd vdd_pkg vdd_die 0.1
iref iref 0 dc 100u pwl(0 0 3n 100u)
xdecap vcc_die vdd_die 0 decap

* BIAS UNDER TEST
xbias iref out_dl1 out_dl2 out_dl3 out_dl4 out_dl5 out_dl6 out_dac out_sum out_sle out_slo out_slx out_ckb out_div1 out_div2
+ out_dm1 out_dm2 out_dm3 out_dm4 out_dm5 out_dm6 out_dec out_cc0 out_cc1 out_cc2 out_cc3 out_cc4 out_cc5 out_cc6 out_cc7 out_cc8 out_cc9 out_rep out_lim vcm vcc_die vdd_die 0 bias

* BLOCK REFERENCE DIODES
* Each output sees the diode and emitter resistor of the block it feeds, through an ammeter.
* delay cells
vsense_dl1 out_dl1 pin_dl1 0
xqload_dl1 pin_dl1 base_dl1 emit_dl1 0 npn13G2 Nx=1
xrbase_dl1 pin_dl1 base_dl1 0 rppd w=0.5u l=192.17u b=0
xrload_dl1 emit_dl1 0 0 rppd w=1u l=3.2u b=0
vsense_dl2 out_dl2 pin_dl2 0
xqload_dl2 pin_dl2 base_dl2 emit_dl2 0 npn13G2 Nx=1
xrbase_dl2 pin_dl2 base_dl2 0 rppd w=0.5u l=192.17u b=0
xrload_dl2 emit_dl2 0 0 rppd w=1u l=3.2u b=0
vsense_dl3 out_dl3 pin_dl3 0
xqload_dl3 pin_dl3 base_dl3 emit_dl3 0 npn13G2 Nx=1
xrbase_dl3 pin_dl3 base_dl3 0 rppd w=0.5u l=192.17u b=0
xrload_dl3 emit_dl3 0 0 rppd w=1u l=3.2u b=0
vsense_dl4 out_dl4 pin_dl4 0
xqload_dl4 pin_dl4 base_dl4 emit_dl4 0 npn13G2 Nx=1
xrbase_dl4 pin_dl4 base_dl4 0 rppd w=0.5u l=192.17u b=0
xrload_dl4 emit_dl4 0 0 rppd w=1u l=3.2u b=0
vsense_dl5 out_dl5 pin_dl5 0
xqload_dl5 pin_dl5 base_dl5 emit_dl5 0 npn13G2 Nx=1
xrbase_dl5 pin_dl5 base_dl5 0 rppd w=0.5u l=192.17u b=0
xrload_dl5 emit_dl5 0 0 rppd w=1u l=3.2u b=0
vsense_dl6 out_dl6 pin_dl6 0
xqload_dl6 pin_dl6 base_dl6 emit_dl6 0 npn13G2 Nx=1
xrbase_dl6 pin_dl6 base_dl6 0 rppd w=0.5u l=192.17u b=0
xrload_dl6 emit_dl6 0 0 rppd w=1u l=3.2u b=0
* clock replica and limiter, made as the delay cells
vsense_rep out_rep pin_rep 0
xqload_rep pin_rep base_rep emit_rep 0 npn13G2 Nx=1
xrbase_rep pin_rep base_rep 0 rppd w=0.5u l=192.17u b=0
xrload_rep emit_rep 0 0 rppd w=1u l=3.2u b=0
vsense_lim out_lim pin_lim 0
xqload_lim pin_lim base_lim emit_lim 0 npn13G2 Nx=1
xrbase_lim pin_lim base_lim 0 rppd w=0.5u l=192.17u b=0
xrload_lim emit_lim 0 0 rppd w=1u l=3.2u b=0
* tap DAC
vsense_dac out_dac pin_dac 0
xqload_dac pin_dac pin_dac emit_dac 0 npn13G2 Nx=2
xrload_dac emit_dac 0 0 rppd w=2u l=3.577u b=0
* sum buffer
vsense_sum out_sum pin_sum 0
xqload_sum pin_sum pin_sum emit_sum 0 npn13G2 Nx=1
xrload_sum emit_sum 0 0 rppd w=1u l=2.615u b=0
* slicers, clock buffer, dividers, demultiplexers and decimator
vsense_sle out_sle pin_sle 0
xqload_sle pin_sle pin_sle emit_sle 0 npn13G2 Nx=1
xrload_sle emit_sle 0 0 rppd w=0.5u l=1.27u b=0
vsense_slo out_slo pin_slo 0
xqload_slo pin_slo pin_slo emit_slo 0 npn13G2 Nx=1
xrload_slo emit_slo 0 0 rppd w=0.5u l=1.27u b=0
vsense_slx out_slx pin_slx 0
xqload_slx pin_slx pin_slx emit_slx 0 npn13G2 Nx=1
xrload_slx emit_slx 0 0 rppd w=0.5u l=1.27u b=0
vsense_ckb out_ckb pin_ckb 0
xqload_ckb pin_ckb pin_ckb emit_ckb 0 npn13G2 Nx=1
xrload_ckb emit_ckb 0 0 rppd w=0.5u l=1.27u b=0
vsense_div1 out_div1 pin_div1 0
xqload_div1 pin_div1 pin_div1 emit_div1 0 npn13G2 Nx=1
xrload_div1 emit_div1 0 0 rppd w=0.5u l=1.27u b=0
vsense_div2 out_div2 pin_div2 0
xqload_div2 pin_div2 pin_div2 emit_div2 0 npn13G2 Nx=1
xrload_div2 emit_div2 0 0 rppd w=0.5u l=1.27u b=0
vsense_dm1 out_dm1 pin_dm1 0
xqload_dm1 pin_dm1 pin_dm1 emit_dm1 0 npn13G2 Nx=1
xrload_dm1 emit_dm1 0 0 rppd w=0.5u l=1.27u b=0
vsense_dm2 out_dm2 pin_dm2 0
xqload_dm2 pin_dm2 pin_dm2 emit_dm2 0 npn13G2 Nx=1
xrload_dm2 emit_dm2 0 0 rppd w=0.5u l=1.27u b=0
vsense_dm3 out_dm3 pin_dm3 0
xqload_dm3 pin_dm3 pin_dm3 emit_dm3 0 npn13G2 Nx=1
xrload_dm3 emit_dm3 0 0 rppd w=0.5u l=1.27u b=0
vsense_dm4 out_dm4 pin_dm4 0
xqload_dm4 pin_dm4 pin_dm4 emit_dm4 0 npn13G2 Nx=1
xrload_dm4 emit_dm4 0 0 rppd w=0.5u l=1.27u b=0
vsense_dm5 out_dm5 pin_dm5 0
xqload_dm5 pin_dm5 pin_dm5 emit_dm5 0 npn13G2 Nx=1
xrload_dm5 emit_dm5 0 0 rppd w=0.5u l=1.27u b=0
vsense_dm6 out_dm6 pin_dm6 0
xqload_dm6 pin_dm6 pin_dm6 emit_dm6 0 npn13G2 Nx=1
xrload_dm6 emit_dm6 0 0 rppd w=0.5u l=1.27u b=0
vsense_dec out_dec pin_dec 0
xqload_dec pin_dec pin_dec emit_dec 0 npn13G2 Nx=1
xrload_dec emit_dec 0 0 rppd w=0.5u l=1.27u b=0
* converters
vsense_cc0 out_cc0 pin_cc0 0
xqload_cc0 pin_cc0 pin_cc0 emit_cc0 0 npn13G2 Nx=2
xrload_cc0 emit_cc0 0 0 rppd w=1u l=0.69u b=0
vsense_cc1 out_cc1 pin_cc1 0
xqload_cc1 pin_cc1 pin_cc1 emit_cc1 0 npn13G2 Nx=2
xrload_cc1 emit_cc1 0 0 rppd w=1u l=0.69u b=0
vsense_cc2 out_cc2 pin_cc2 0
xqload_cc2 pin_cc2 pin_cc2 emit_cc2 0 npn13G2 Nx=2
xrload_cc2 emit_cc2 0 0 rppd w=1u l=0.69u b=0
vsense_cc3 out_cc3 pin_cc3 0
xqload_cc3 pin_cc3 pin_cc3 emit_cc3 0 npn13G2 Nx=2
xrload_cc3 emit_cc3 0 0 rppd w=1u l=0.69u b=0
vsense_cc4 out_cc4 pin_cc4 0
xqload_cc4 pin_cc4 pin_cc4 emit_cc4 0 npn13G2 Nx=2
xrload_cc4 emit_cc4 0 0 rppd w=1u l=0.69u b=0
vsense_cc5 out_cc5 pin_cc5 0
xqload_cc5 pin_cc5 pin_cc5 emit_cc5 0 npn13G2 Nx=2
xrload_cc5 emit_cc5 0 0 rppd w=1u l=0.69u b=0
vsense_cc6 out_cc6 pin_cc6 0
xqload_cc6 pin_cc6 pin_cc6 emit_cc6 0 npn13G2 Nx=2
xrload_cc6 emit_cc6 0 0 rppd w=1u l=0.69u b=0
vsense_cc7 out_cc7 pin_cc7 0
xqload_cc7 pin_cc7 pin_cc7 emit_cc7 0 npn13G2 Nx=2
xrload_cc7 emit_cc7 0 0 rppd w=1u l=0.69u b=0
vsense_cc8 out_cc8 pin_cc8 0
xqload_cc8 pin_cc8 pin_cc8 emit_cc8 0 npn13G2 Nx=2
xrload_cc8 emit_cc8 0 0 rppd w=1u l=0.69u b=0
vsense_cc9 out_cc9 pin_cc9 0
xqload_cc9 pin_cc9 pin_cc9 emit_cc9 0 npn13G2 Nx=2
xrload_cc9 emit_cc9 0 0 rppd w=1u l=0.69u b=0

* PIN SWEEP
* A second copy on steady supplies drives every output into one swept pin voltage.
vvdd_sweep vdd_sweep 0 {vdd}
vvcc_sweep vcc_sweep 0 {vcc}
iref_sweep iref_sweep 0 100u
xsweep iref_sweep swp_dl1 swp_dl2 swp_dl3 swp_dl4 swp_dl5 swp_dl6 swp_dac swp_sum swp_sle swp_slo swp_slx swp_ckb swp_div1 swp_div2
+ swp_dm1 swp_dm2 swp_dm3 swp_dm4 swp_dm5 swp_dm6 swp_dec swp_cc0 swp_cc1 swp_cc2 swp_cc3 swp_cc4 swp_cc5 swp_cc6 swp_cc7 swp_cc8 swp_cc9 swp_rep swp_lim vcm_sweep vcc_sweep vdd_sweep 0 bias
vswp_dl1 swp_dl1 pin_sweep 0
vswp_dl2 swp_dl2 pin_sweep 0
vswp_dl3 swp_dl3 pin_sweep 0
vswp_dl4 swp_dl4 pin_sweep 0
vswp_dl5 swp_dl5 pin_sweep 0
vswp_dl6 swp_dl6 pin_sweep 0
vswp_dac swp_dac pin_sweep 0
vswp_sum swp_sum pin_sweep 0
vswp_sle swp_sle pin_sweep 0
vswp_slo swp_slo pin_sweep 0
vswp_slx swp_slx pin_sweep 0
vswp_ckb swp_ckb pin_sweep 0
vswp_div1 swp_div1 pin_sweep 0
vswp_div2 swp_div2 pin_sweep 0
vswp_dm1 swp_dm1 pin_sweep 0
vswp_dm2 swp_dm2 pin_sweep 0
vswp_dm3 swp_dm3 pin_sweep 0
vswp_dm4 swp_dm4 pin_sweep 0
vswp_dm5 swp_dm5 pin_sweep 0
vswp_dm6 swp_dm6 pin_sweep 0
vswp_dec swp_dec pin_sweep 0
vswp_cc0 swp_cc0 pin_sweep 0
vswp_cc1 swp_cc1 pin_sweep 0
vswp_cc2 swp_cc2 pin_sweep 0
vswp_cc3 swp_cc3 pin_sweep 0
vswp_cc4 swp_cc4 pin_sweep 0
vswp_cc5 swp_cc5 pin_sweep 0
vswp_cc6 swp_cc6 pin_sweep 0
vswp_cc7 swp_cc7 pin_sweep 0
vswp_cc8 swp_cc8 pin_sweep 0
vswp_cc9 swp_cc9 pin_sweep 0
vswp_rep swp_rep pin_sweep 0
vswp_lim swp_lim pin_sweep 0
vpin pin_sweep 0 0.89

.control
set num_threads=1

* CURRENT OVER THE PIN RANGE
* Each output is held to its own current at the middle of the range, because the delay-line group is
* PTAT and runs away from 100 uA at the slow and fast corners by design.
dc vpin 0.8 0.98 0.09
let pin_low = 1
let pin_high = 0
let pin_error = 0
foreach name dl1 dl2 dl3 dl4 dl5 dl6 dac sum sle slo slx ckb div1 div2 dm1 dm2 dm3 dm4 dm5 dm6 dec cc0 cc1 cc2 cc3 cc4 cc5 cc6 cc7 cc8 cc9 rep lim
  let current = i(vswp_$name)
  let middle = current[1]
  let pin_error = max(pin_error, vecmax(abs(current / middle - 1)))
  let pin_low = min(pin_low, vecmin(current))
  let pin_high = max(pin_high, vecmax(current))
end
let pin_error_pct = 100 * pin_error
let pin_min_ua = pin_low * 1e6
let pin_max_ua = pin_high * 1e6
print pin_error_pct pin_min_ua pin_max_ua

* STEADY STATE
op
foreach name dl1 dl2 dl3 dl4 dl5 dl6 dac sum sle slo slx ckb div1 div2 dm1 dm2 dm3 dm4 dm5 dm6 dec cc0 cc1 cc2 cc3 cc4 cc5 cc6 cc7 cc8 cc9 rep lim
  let steady_$name = i(vsense_$name)
end
let steady_vdd = -i(vvdd_board)

* HOLD UNDER THE REAL LOADS
* The fixed outputs are held to the 100 uA reference. The delay-line group is PTAT by design and is
* judged by the delay line's own rows.
let hold = 0
foreach name dac sum sle slo slx ckb div1 div2 dm1 dm2 dm3 dm4 dm5 dm6 dec cc0 cc1 cc2 cc3 cc4 cc5 cc6 cc7 cc8 cc9
  let hold = max(hold, abs(steady_$name / 100u - 1))
end
let hold_error_pct = 100 * hold
print hold_error_pct

* POWER-UP
* The settle times count from the end of the iref ramp, for every output and for the delay-line group
* alone. Either reads 37 when an output is still more than 2% from its steady current at the end of the run.
tran 2p 40n 0 20p
let settle = 0
let line_settle = 0
let overshoot = 0
let final_low = 1
let final_high = 0
foreach name dl1 dl2 dl3 dl4 dl5 dl6 rep lim dac sum sle slo slx ckb div1 div2 dm1 dm2 dm3 dm4 dm5 dm6 dec cc0 cc1 cc2 cc3 cc4 cc5 cc6 cc7 cc8 cc9
  let final = op1.steady_$name
  let current = i(vsense_$name)
  let late = (abs(current / final - 1) gt 0.02) * time
  let settle = max(settle, vecmax(late))
  let overshoot = max(overshoot, vecmax(current / final - 1))
  let final_low = min(final_low, final)
  let final_high = max(final_high, final)
end
foreach name dl1 dl2 dl3 dl4 dl5 dl6 rep lim
  let current = i(vsense_$name)
  let late = (abs(current / op1.steady_$name - 1) gt 0.02) * time
  let line_settle = max(line_settle, vecmax(late))
end
let start_settle_ns = (settle - 3n) * 1e9
let line_start_settle_ns = (line_settle - 3n) * 1e9
let overshoot_pct = overshoot * 100
let steady_min_ua = final_low * 1e6
let steady_max_ua = final_high * 1e6
let line_steady_ua = op1.steady_dl1 * 1e6
let vdd_ma = op1.steady_vdd * 1e3
print start_settle_ns line_start_settle_ns overshoot_pct steady_min_ua steady_max_ua line_steady_ua vdd_ma
.endc
.end
