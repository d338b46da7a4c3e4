Divider start: CML dividers and CMOS divider from a power-up at zero, four clock phases

.include ../circuits/clock_buffer.spice
.include ../circuits/divider.spice
.include ../circuits/demux12.spice
.include ../circuits/error_decimator.spice
.include ../circuits/cml_to_cmos.spice
.include ../circuits/cmos_divider.spice
.csparam vddval={vdd}

* CLOCK PATH OF ONE SLICE
* The demux12 and error_decimator data inputs sit at a fixed level, so only their clock inputs
* load the dividers. Each of the nine tspc_demux14 takes clk125 and load on one 0.5/1 um inverter.
.subckt startchain ckinp ckinn ck2p ck2n i1p i1n q1p q1n i2p i2n q2p q2n clk125 load clk312 vcc vdd
ibckb vdd ib_ckb pwl(0 0 3n 100u)
ibdiv1 vdd ib_div1 pwl(0 0 3n 100u)
ibdiv2 vdd ib_div2 pwl(0 0 3n 100u)
ibdm1 vdd ib_dm1 pwl(0 0 3n 100u)
ibdm2 vdd ib_dm2 pwl(0 0 3n 100u)
ibdm3 vdd ib_dm3 pwl(0 0 3n 100u)
ibdm4 vdd ib_dm4 pwl(0 0 3n 100u)
ibdm5 vdd ib_dm5 pwl(0 0 3n 100u)
ibdm6 vdd ib_dm6 pwl(0 0 3n 100u)
ibdec vdd ib_dec pwl(0 0 3n 100u)
ibcc9 vdd ib_cc9 pwl(0 0 3n 100u)
vdatp datp vcc dc -0.05
vdatn datn vcc dc -0.3

xclock ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ib_ckb vcc 0 clock_buffer
xcck0p ck0p 0 cparasitic c=40f
xcck0n ck0n 0 cparasitic c=40f
xcck1p ck1p 0 cparasitic c=20f
xcck1n ck1n 0 cparasitic c=20f

xdivide1 ck2p ck2n i1p i1n q1p q1n ib_div1 vcc 0 divider
xdivide2 i1p i1n i2p i2n q2p q2n ib_div2 vcc 0 divider
xdemuxe datp datn i1p i1n e0p e0n e1p e1n ib_dm1 vcc 0 demux12
xdemuxo datp datn q1p q1n o0p o0n o1p o1n ib_dm2 vcc 0 demux12
xdemuxe0 datp datn i2p i2n s0p s0n s1p s1n ib_dm3 vcc 0 demux12
xdemuxe1 datp datn i2p i2n s2p s2n s3p s3n ib_dm4 vcc 0 demux12
xdemuxo0 datp datn i2p i2n s4p s4n s5p s5n ib_dm5 vcc 0 demux12
xdemuxo1 datp datn i2p i2n s6p s6n s7p s7n ib_dm6 vcc 0 demux12
xdecimate datp datn i2p i2n s8p s8n ib_dec vcc 0 error_decimator
xci1p i1p 0 cparasitic c=15f
xci1n i1n 0 cparasitic c=15f
xcq1p q1p 0 cparasitic c=15f
xcq1n q1n 0 cparasitic c=15f
xci2p i2p 0 cparasitic c=15f
xci2n i2n 0 cparasitic c=15f

xconvertclk i2n i2p clk125 ib_cc9 vcc vdd 0 cml_to_cmos
xcmosdivide clk125 load clk312 vdd 0 cmos_divider
xmnck cb clk125 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=9 as=1.35p ad=1.35p ps=14.4u pd=14.4u
xmpck cb clk125 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=9 as=2.7p ad=2.7p ps=23.4u pd=23.4u
xmnld lb load 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=9 as=1.35p ad=1.35p ps=14.4u pd=14.4u
xmpld lb load vdd vdd sg13_lv_pmos w=1u l=0.13u ng=9 as=2.7p ad=2.7p ps=23.4u pd=23.4u
xccb cb 0 cparasitic c=30f
xclb lb 0 cparasitic c=30f
xcclk125 clk125 0 cparasitic c=40f
xcload load 0 cparasitic c=40f
xcclk312 clk312 0 cparasitic c=10f
.ends startchain

* SUPPLIES
vvcc vcc_die 0 pwl(0 0 3.1n {vcc})
vvdd vdd_die 0 pwl(0 0 3.8n {vdd})

* CLOCKS
* 5 GHz, 500 mVppd into 100 ohm, 25 ps edges, DC coupled at the clock_buffer's input CM. Chain k
* starts 4 ns + k x 50 ps after power-up, and its source holds ckp low until then.
vckcm ckcm_src 0 pwl(0 0 3.1n {0.92 * vcc})
vckp0 ckp0 ckcm_src pulse(-0.25 0.25 4.00n 31.25p 31.25p 68.75p 200p)
vckn0 ckn0 ckcm_src pulse(0.25 -0.25 4.00n 31.25p 31.25p 68.75p 200p)
vckp1 ckp1 ckcm_src pulse(-0.25 0.25 4.05n 31.25p 31.25p 68.75p 200p)
vckn1 ckn1 ckcm_src pulse(0.25 -0.25 4.05n 31.25p 31.25p 68.75p 200p)
vckp2 ckp2 ckcm_src pulse(-0.25 0.25 4.10n 31.25p 31.25p 68.75p 200p)
vckn2 ckn2 ckcm_src pulse(0.25 -0.25 4.10n 31.25p 31.25p 68.75p 200p)
vckp3 ckp3 ckcm_src pulse(-0.25 0.25 4.15n 31.25p 31.25p 68.75p 200p)
vckn3 ckn3 ckcm_src pulse(0.25 -0.25 4.15n 31.25p 31.25p 68.75p 200p)
rckp0 ckp0 ckinp0 50
rckn0 ckn0 ckinn0 50
rckp1 ckp1 ckinp1 50
rckn1 ckn1 ckinn1 50
rckp2 ckp2 ckinp2 50
rckn2 ckn2 ckinn2 50
rckp3 ckp3 ckinp3 50
rckn3 ckn3 ckinn3 50

* CHAINS
xchain0 ckinp0 ckinn0 ck2p_0 ck2n_0 i1p_0 i1n_0 q1p_0 q1n_0 i2p_0 i2n_0 q2p_0 q2n_0
+ clk125_0 load0 clk312_0 vcc_die vdd_die startchain
xchain1 ckinp1 ckinn1 ck2p_1 ck2n_1 i1p_1 i1n_1 q1p_1 q1n_1 i2p_1 i2n_1 q2p_1 q2n_1
+ clk125_1 load1 clk312_1 vcc_die vdd_die startchain
xchain2 ckinp2 ckinn2 ck2p_2 ck2n_2 i1p_2 i1n_2 q1p_2 q1n_2 i2p_2 i2n_2 q2p_2 q2n_2
+ clk125_2 load2 clk312_2 vcc_die vdd_die startchain
xchain3 ckinp3 ckinn3 ck2p_3 ck2n_3 i1p_3 i1n_3 q1p_3 q1n_3 i2p_3 i2n_3 q2p_3 q2n_3
+ clk125_3 load3 clk312_3 vcc_die vdd_die startchain

.option klu
.control
set num_threads=1
foreach k 0 1 2 3
  save v(ck2p_$k) v(ck2n_$k) v(i1p_$k) v(i1n_$k) v(q1p_$k) v(q1n_$k) v(i2p_$k) v(i2n_$k) v(q2p_$k) v(q2n_$k)
  save v(clk125_$k) v(clk312_$k)
end
save v(xchain0.xcmosdivide.b) v(xchain1.xcmosdivide.b) v(xchain2.xcmosdivide.b) v(xchain3.xcmosdivide.b)
tran 1p 20n 0 4p uic
let vh = vddval / 2
let stop = 20n
let full = 0.15
let b_0 = v(xchain0.xcmosdivide.b)
let b_1 = v(xchain1.xcmosdivide.b)
let b_2 = v(xchain2.xcmosdivide.b)
let b_3 = v(xchain3.xcmosdivide.b)

* START OF EACH CHAIN
* A state is 2 x (i high) + (q high) for a CML divider and 2 x a + b for the Johnson counter, read
* just before the first clock edge. A cycle count is the number of the divider's own input clock
* periods from its first input edge to its first full-swing output edge.
let agreeing = 0
foreach k 0 1 2 3
  let t0 = 4n + $k * 50p
  let ck = v(ck2p_$k) - v(ck2n_$k)
  let i1 = v(i1p_$k) - v(i1n_$k)
  let q1 = v(q1p_$k) - v(q1n_$k)
  let i2 = v(i2p_$k) - v(i2n_$k)
  let q2 = v(q2p_$k) - v(q2n_$k)
  let b = b_$k
  meas tran si1 find i1 at=$&t0
  meas tran sq1 find q1 at=$&t0
  meas tran si2 find i2 at=$&t0
  meas tran sq2 find q2 at=$&t0
  meas tran sa find v(clk312_$k) at=$&t0
  meas tran sb find b at=$&t0
  let state1 = 2 * (si1 gt 0) + (sq1 gt 0)
  let state2 = 2 * (si2 gt 0) + (sq2 gt 0)
  let state3 = 2 * (sa gt vh) + (sb gt vh)

  let tck = stop
  let ti1 = stop
  let ti2 = stop
  let tclk = stop
  let t312 = stop
  meas tran tck when ck=0 cross=1 td=$&t0
  meas tran ti1 when i1=0 cross=1 td=$&t0
  meas tran ti2 when i2=0 cross=1 td=$&t0
  meas tran tclk when v(clk125_$k)=$&vh cross=1 td=$&t0
  meas tran t312 when v(clk312_$k)=$&vh cross=1 td=$&t0
  let cycles1 = floor((ti1 - tck) / 200p) + 1
  let cycles2 = floor((ti2 - ti1) / 400p) + 1
  let cycles3 = floor((t312 - tclk) / 800p) + 1

  * DIVISION TO THE END OF THE RUN
  * Every later period must repeat the level just after the first output edge at full swing.
  let misses = 0
  let sign1 = (si1 gt 0) * 2 - 1
  let t = ti1 + 100p
  while t lt stop - 100p
    meas tran level find i1 at=$&t
    if (level * sign1) gt (-full)
      let misses = misses + 1
    end
    let t = t + 400p
  end
  let sign2 = (si2 gt 0) * 2 - 1
  let t = ti2 + 200p
  while t lt stop - 200p
    meas tran level find i2 at=$&t
    if (level * sign2) gt (-full)
      let misses = misses + 1
    end
    let t = t + 800p
  end
  let high = sa lt vh
  let t = t312 + 400p
  while t lt stop - 400p
    meas tran level find v(clk312_$k) at=$&t
    if (level gt vh) ne high
      let misses = misses + 1
    end
    let t = t + 3.2n
  end

  echo "divide1_state_p$k = $&state1"
  echo "divide1_cycles_p$k = $&cycles1"
  echo "divide2_state_p$k = $&state2"
  echo "divide2_cycles_p$k = $&cycles2"
  echo "cmos_state_p$k = $&state3"
  echo "cmos_cycles_p$k = $&cycles3"
  echo "start_misses_p$k = $&misses"
  let code = state1 * 100 + state2 * 10 + state3 + 1000 * (cycles1 + 10 * cycles2 + 100 * cycles3)
  if $k eq 0
    let code0 = code
  end
  if (code eq code0) and (misses eq 0)
    let agreeing = agreeing + 1
  end
end
echo "start_phases_agreeing = $&agreeing"
.endc
.end
