Clocking: slicers to the 1.25 Gb/s streams from each divider start state

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* DATA PATTERN, PRBS7 AT 10 GB/S, +-60 MV AT THE SUM_BUFFER LEVEL
vdatap datap 0 pwl(0.0p {vcc-0.2-0.03} 665.0p {vcc-0.2-0.03} 690.0p {vcc-0.2+0.03} 765.0p {vcc-0.2+0.03} 790.0p {vcc-0.2-0.03} 1265.0p {vcc-0.2-0.03} 1290.0p {vcc-0.2+0.03} 1465.0p {vcc-0.2+0.03} 1490.0p {vcc-0.2-0.03} 1865.0p {vcc-0.2-0.03} 1890.0p {vcc-0.2+0.03} 1965.0p {vcc-0.2+0.03} 1990.0p {vcc-0.2-0.03} 2065.0p {vcc-0.2-0.03} 2090.0p {vcc-0.2+0.03} 2165.0p {vcc-0.2+0.03} 2190.0p {vcc-0.2-0.03} 2465.0p {vcc-0.2-0.03} 2490.0p {vcc-0.2+0.03} 2865.0p {vcc-0.2+0.03} 2890.0p {vcc-0.2-0.03} 3065.0p {vcc-0.2-0.03} 3090.0p {vcc-0.2+0.03} 3165.0p {vcc-0.2+0.03} 3190.0p {vcc-0.2-0.03} 3465.0p {vcc-0.2-0.03} 3490.0p {vcc-0.2+0.03} 3565.0p {vcc-0.2+0.03} 3590.0p {vcc-0.2-0.03} 3665.0p {vcc-0.2-0.03} 3690.0p {vcc-0.2+0.03} 3865.0p {vcc-0.2+0.03} 3890.0p {vcc-0.2-0.03} 4065.0p {vcc-0.2-0.03} 4090.0p {vcc-0.2+0.03} 4365.0p {vcc-0.2+0.03} 4390.0p {vcc-0.2-0.03} 4465.0p {vcc-0.2-0.03} 4490.0p {vcc-0.2+0.03} 4565.0p {vcc-0.2+0.03} 4590.0p {vcc-0.2-0.03} 4665.0p {vcc-0.2-0.03} 4690.0p {vcc-0.2+0.03} 4765.0p {vcc-0.2+0.03} 4790.0p {vcc-0.2-0.03} 4965.0p {vcc-0.2-0.03} 4990.0p {vcc-0.2+0.03} 5465.0p {vcc-0.2+0.03} 5490.0p {vcc-0.2-0.03} 5565.0p {vcc-0.2-0.03} 5590.0p {vcc-0.2+0.03} 5665.0p {vcc-0.2+0.03} 5690.0p {vcc-0.2-0.03} 6065.0p {vcc-0.2-0.03} 6090.0p {vcc-0.2+0.03} 6365.0p {vcc-0.2+0.03} 6390.0p {vcc-0.2-0.03} 6665.0p {vcc-0.2-0.03} 6690.0p {vcc-0.2+0.03} 6765.0p {vcc-0.2+0.03} 6790.0p {vcc-0.2-0.03} 6965.0p {vcc-0.2-0.03} 6990.0p {vcc-0.2+0.03} 7065.0p {vcc-0.2+0.03} 7090.0p {vcc-0.2-0.03} 7265.0p {vcc-0.2-0.03} 7290.0p {vcc-0.2+0.03} 7465.0p {vcc-0.2+0.03} 7490.0p {vcc-0.2-0.03} 7565.0p {vcc-0.2-0.03} 7590.0p {vcc-0.2+0.03} 7765.0p {vcc-0.2+0.03} 7790.0p {vcc-0.2-0.03} 7865.0p {vcc-0.2-0.03} 7890.0p {vcc-0.2+0.03})
vdatan datan 0 pwl(0.0p {vcc-0.2+0.03} 665.0p {vcc-0.2+0.03} 690.0p {vcc-0.2-0.03} 765.0p {vcc-0.2-0.03} 790.0p {vcc-0.2+0.03} 1265.0p {vcc-0.2+0.03} 1290.0p {vcc-0.2-0.03} 1465.0p {vcc-0.2-0.03} 1490.0p {vcc-0.2+0.03} 1865.0p {vcc-0.2+0.03} 1890.0p {vcc-0.2-0.03} 1965.0p {vcc-0.2-0.03} 1990.0p {vcc-0.2+0.03} 2065.0p {vcc-0.2+0.03} 2090.0p {vcc-0.2-0.03} 2165.0p {vcc-0.2-0.03} 2190.0p {vcc-0.2+0.03} 2465.0p {vcc-0.2+0.03} 2490.0p {vcc-0.2-0.03} 2865.0p {vcc-0.2-0.03} 2890.0p {vcc-0.2+0.03} 3065.0p {vcc-0.2+0.03} 3090.0p {vcc-0.2-0.03} 3165.0p {vcc-0.2-0.03} 3190.0p {vcc-0.2+0.03} 3465.0p {vcc-0.2+0.03} 3490.0p {vcc-0.2-0.03} 3565.0p {vcc-0.2-0.03} 3590.0p {vcc-0.2+0.03} 3665.0p {vcc-0.2+0.03} 3690.0p {vcc-0.2-0.03} 3865.0p {vcc-0.2-0.03} 3890.0p {vcc-0.2+0.03} 4065.0p {vcc-0.2+0.03} 4090.0p {vcc-0.2-0.03} 4365.0p {vcc-0.2-0.03} 4390.0p {vcc-0.2+0.03} 4465.0p {vcc-0.2+0.03} 4490.0p {vcc-0.2-0.03} 4565.0p {vcc-0.2-0.03} 4590.0p {vcc-0.2+0.03} 4665.0p {vcc-0.2+0.03} 4690.0p {vcc-0.2-0.03} 4765.0p {vcc-0.2-0.03} 4790.0p {vcc-0.2+0.03} 4965.0p {vcc-0.2+0.03} 4990.0p {vcc-0.2-0.03} 5465.0p {vcc-0.2-0.03} 5490.0p {vcc-0.2+0.03} 5565.0p {vcc-0.2+0.03} 5590.0p {vcc-0.2-0.03} 5665.0p {vcc-0.2-0.03} 5690.0p {vcc-0.2+0.03} 6065.0p {vcc-0.2+0.03} 6090.0p {vcc-0.2-0.03} 6365.0p {vcc-0.2-0.03} 6390.0p {vcc-0.2+0.03} 6665.0p {vcc-0.2+0.03} 6690.0p {vcc-0.2-0.03} 6765.0p {vcc-0.2-0.03} 6790.0p {vcc-0.2+0.03} 6965.0p {vcc-0.2+0.03} 6990.0p {vcc-0.2-0.03} 7065.0p {vcc-0.2-0.03} 7090.0p {vcc-0.2+0.03} 7265.0p {vcc-0.2+0.03} 7290.0p {vcc-0.2-0.03} 7465.0p {vcc-0.2-0.03} 7490.0p {vcc-0.2+0.03} 7565.0p {vcc-0.2+0.03} 7590.0p {vcc-0.2-0.03} 7765.0p {vcc-0.2-0.03} 7790.0p {vcc-0.2+0.03} 7865.0p {vcc-0.2+0.03} 7890.0p {vcc-0.2-0.03})

* CLOCK SOURCE
* The clock edges are 24 ps because 25 ps edges with a 75 ps top stop ngspice on a
* timestep error at one clock breakpoint in the slicer latch. The pins take 500 mVppd, DC coupled
* at the termination's CM, as in the lane. The data here skip the data path, so the clock starts
* early by the typical delay of the replica and limiter, which the data path matches in the slice.
.param phase=6p
vckcm ckcm 0 {0.92*vcc}
vckp cksp ckcm pulse(-0.25 0.25 {phase} 24p 24p 76p 200p)
vckn cksn ckcm pulse(0.25 -0.25 {phase} 24p 24p 76p 200p)

* START STATES
* Each start state has its own clock path, slicers and demultiplexers, loaded as in the slice, from
* the same clock and data sources.
* The op sees the clock balanced behind the limiter's coupling, which left both latches of divider 1
* half open until the first edge had passed the replica, and its built-in offset took states 2 and 3
* back to 0 and 1 within 50 ps. Each divider 1 therefore sees its clock 300 mV low until 0.6 ns,
* when the clock runs at full swing, so it keeps the .ic state, in which its master is transparent.
.param release=0.6n

* START STATE 0
* CLOCK PATH AND SLICERS 0
rckp_0 cksp ckinp_0 50
rckn_0 cksn ckinn_0 50
xreplica_0 ckinp_0 ckinn_0 repp_0 repn_0 ibreplica_0 vcc gnd clock_replica
xlimiter_0 repp_0 repn_0 limp_0 limn_0 iblimiter_0 vcc gnd clock_limiter
xclock_0 limp_0 limn_0 ck0p_0 ck0n_0 ck1p_0 ck1n_0 ck2bp_0 ck2bn_0 ibclock_0 vcc gnd clock_buffer
vholdp_0 ck2bp_0 ck2p_0 pwl(0 0.15 {release} 0.15 {release+30p} 0)
vholdn_0 ck2n_0 ck2bn_0 pwl(0 0.15 {release} 0.15 {release+30p} 0)
rdatap_0 datap dp_0 150
rdatan_0 datan dn_0 150
xeven_0 dp_0 dn_0 ck0p_0 ck0n_0 evenp_0 evenn_0 gnd gnd gnd gnd gnd gnd ibeven_0 vcc vdd gnd slicer
xerror_0 dp_0 dn_0 ck0p_0 ck0n_0 errorp_0 errorn_0 gnd gnd gnd gnd gnd gnd iberror_0 vcc vdd gnd slicer step=5m
xodd_0 dp_0 dn_0 ck1n_0 ck1p_0 oddp_0 oddn_0 gnd gnd gnd gnd gnd gnd ibodd_0 vcc vdd gnd slicer
ibreplica_0 vdd ibreplica_0 dc 100u
iblimiter_0 vdd iblimiter_0 dc 100u
ibclock_0 vdd ibclock_0 dc 100u
ibeven_0 vdd ibeven_0 dc 100u
iberror_0 vdd iberror_0 dc 100u
ibodd_0 vdd ibodd_0 dc 100u
xrouterepp_0 repp_0 gnd cparasitic c=10f
xrouterepn_0 repn_0 gnd cparasitic c=10f
xroutelimp_0 limp_0 gnd cparasitic c=20f
xroutelimn_0 limn_0 gnd cparasitic c=20f
xrouteevenp_0 evenp_0 gnd cparasitic c=15f
xrouteevenn_0 evenn_0 gnd cparasitic c=15f
xrouteoddp_0 oddp_0 gnd cparasitic c=15f
xrouteoddn_0 oddn_0 gnd cparasitic c=15f
xrouteerrorp_0 errorp_0 gnd cparasitic c=15f
xrouteerrorn_0 errorn_0 gnd cparasitic c=15f

* DIVIDERS AND DEMULTIPLEXERS 0
xdivide1_0 ck2p_0 ck2n_0 i1p_0 i1n_0 q1p_0 q1n_0 ibdivide1_0 vcc gnd divider
xdivide2_0 i1p_0 i1n_0 i2p_0 i2n_0 q2p_0 q2n_0 ibdivide2_0 vcc gnd divider
xdemuxe_0 evenp_0 evenn_0 i1p_0 i1n_0 e0p_0 e0n_0 e1p_0 e1n_0 ibdemuxe_0 vcc gnd demux12
xdemuxo_0 oddp_0 oddn_0 q1p_0 q1n_0 o0p_0 o0n_0 o1p_0 o1n_0 ibdemuxo_0 vcc gnd demux12
xdemuxe0_0 e0p_0 e0n_0 i2p_0 i2n_0 s0p_0 s0n_0 s1p_0 s1n_0 ibdemuxe0_0 vcc gnd demux12
xdemuxe1_0 e1p_0 e1n_0 i2p_0 i2n_0 s2p_0 s2n_0 s3p_0 s3n_0 ibdemuxe1_0 vcc gnd demux12
xdemuxo0_0 o0p_0 o0n_0 i2p_0 i2n_0 s4p_0 s4n_0 s5p_0 s5n_0 ibdemuxo0_0 vcc gnd demux12
xdemuxo1_0 o1p_0 o1n_0 i2p_0 i2n_0 s6p_0 s6n_0 s7p_0 s7n_0 ibdemuxo1_0 vcc gnd demux12
xdecimate_0 errorp_0 errorn_0 i2p_0 i2n_0 s8p_0 s8n_0 ibdecimate_0 vcc gnd error_decimator

* BIAS 0
ibdivide1_0 vdd ibdivide1_0 dc 100u
ibdivide2_0 vdd ibdivide2_0 dc 100u
ibdemuxe_0 vdd ibdemuxe_0 dc 100u
ibdemuxo_0 vdd ibdemuxo_0 dc 100u
ibdemuxe0_0 vdd ibdemuxe0_0 dc 100u
ibdemuxe1_0 vdd ibdemuxe1_0 dc 100u
ibdemuxo0_0 vdd ibdemuxo0_0 dc 100u
ibdemuxo1_0 vdd ibdemuxo1_0 dc 100u
ibdecimate_0 vdd ibdecimate_0 dc 100u

* ROUTING 0
xroutei1p_0 i1p_0 gnd cparasitic c=15f
xroutei1n_0 i1n_0 gnd cparasitic c=15f
xrouteq1p_0 q1p_0 gnd cparasitic c=15f
xrouteq1n_0 q1n_0 gnd cparasitic c=15f
xroutei2p_0 i2p_0 gnd cparasitic c=15f
xroutei2n_0 i2n_0 gnd cparasitic c=15f
xroutee0p_0 e0p_0 gnd cparasitic c=15f
xroutee0n_0 e0n_0 gnd cparasitic c=15f
xroutee1p_0 e1p_0 gnd cparasitic c=15f
xroutee1n_0 e1n_0 gnd cparasitic c=15f
xrouteo0p_0 o0p_0 gnd cparasitic c=15f
xrouteo0n_0 o0n_0 gnd cparasitic c=15f
xrouteo1p_0 o1p_0 gnd cparasitic c=15f
xrouteo1n_0 o1n_0 gnd cparasitic c=15f

* CML-TO-CMOS INPUTS 0
xloadp0_0 vcc s0p_0 load0_0 gnd npn13G2 Nx=1
xloadn0_0 vcc s0n_0 load0_0 gnd npn13G2 Nx=1
iload0_0 load0_0 0 dc 500u
xloadp1_0 vcc s1p_0 load1_0 gnd npn13G2 Nx=1
xloadn1_0 vcc s1n_0 load1_0 gnd npn13G2 Nx=1
iload1_0 load1_0 0 dc 500u
xloadp2_0 vcc s2p_0 load2_0 gnd npn13G2 Nx=1
xloadn2_0 vcc s2n_0 load2_0 gnd npn13G2 Nx=1
iload2_0 load2_0 0 dc 500u
xloadp3_0 vcc s3p_0 load3_0 gnd npn13G2 Nx=1
xloadn3_0 vcc s3n_0 load3_0 gnd npn13G2 Nx=1
iload3_0 load3_0 0 dc 500u
xloadp4_0 vcc s4p_0 load4_0 gnd npn13G2 Nx=1
xloadn4_0 vcc s4n_0 load4_0 gnd npn13G2 Nx=1
iload4_0 load4_0 0 dc 500u
xloadp5_0 vcc s5p_0 load5_0 gnd npn13G2 Nx=1
xloadn5_0 vcc s5n_0 load5_0 gnd npn13G2 Nx=1
iload5_0 load5_0 0 dc 500u
xloadp6_0 vcc s6p_0 load6_0 gnd npn13G2 Nx=1
xloadn6_0 vcc s6n_0 load6_0 gnd npn13G2 Nx=1
iload6_0 load6_0 0 dc 500u
xloadp7_0 vcc s7p_0 load7_0 gnd npn13G2 Nx=1
xloadn7_0 vcc s7n_0 load7_0 gnd npn13G2 Nx=1
iload7_0 load7_0 0 dc 500u
xloadp8_0 vcc s8p_0 load8_0 gnd npn13G2 Nx=1
xloadn8_0 vcc s8n_0 load8_0 gnd npn13G2 Nx=1
iload8_0 load8_0 0 dc 500u

* START 0
.ic v(xdivide1_0.mp)={vcc} v(xdivide1_0.mn)={vcc-0.37} v(xdivide1_0.sp)={vcc-0.37} v(xdivide1_0.sn)={vcc}
.ic v(xdivide2_0.mp)={vcc} v(xdivide2_0.mn)={vcc-0.37} v(xdivide2_0.sp)={vcc} v(xdivide2_0.sn)={vcc-0.37}

* START STATE 1
* CLOCK PATH AND SLICERS 1
rckp_1 cksp ckinp_1 50
rckn_1 cksn ckinn_1 50
xreplica_1 ckinp_1 ckinn_1 repp_1 repn_1 ibreplica_1 vcc gnd clock_replica
xlimiter_1 repp_1 repn_1 limp_1 limn_1 iblimiter_1 vcc gnd clock_limiter
xclock_1 limp_1 limn_1 ck0p_1 ck0n_1 ck1p_1 ck1n_1 ck2bp_1 ck2bn_1 ibclock_1 vcc gnd clock_buffer
vholdp_1 ck2bp_1 ck2p_1 pwl(0 0.15 {release} 0.15 {release+30p} 0)
vholdn_1 ck2n_1 ck2bn_1 pwl(0 0.15 {release} 0.15 {release+30p} 0)
rdatap_1 datap dp_1 150
rdatan_1 datan dn_1 150
xeven_1 dp_1 dn_1 ck0p_1 ck0n_1 evenp_1 evenn_1 gnd gnd gnd gnd gnd gnd ibeven_1 vcc vdd gnd slicer
xerror_1 dp_1 dn_1 ck0p_1 ck0n_1 errorp_1 errorn_1 gnd gnd gnd gnd gnd gnd iberror_1 vcc vdd gnd slicer step=5m
xodd_1 dp_1 dn_1 ck1n_1 ck1p_1 oddp_1 oddn_1 gnd gnd gnd gnd gnd gnd ibodd_1 vcc vdd gnd slicer
ibreplica_1 vdd ibreplica_1 dc 100u
iblimiter_1 vdd iblimiter_1 dc 100u
ibclock_1 vdd ibclock_1 dc 100u
ibeven_1 vdd ibeven_1 dc 100u
iberror_1 vdd iberror_1 dc 100u
ibodd_1 vdd ibodd_1 dc 100u
xrouterepp_1 repp_1 gnd cparasitic c=10f
xrouterepn_1 repn_1 gnd cparasitic c=10f
xroutelimp_1 limp_1 gnd cparasitic c=20f
xroutelimn_1 limn_1 gnd cparasitic c=20f
xrouteevenp_1 evenp_1 gnd cparasitic c=15f
xrouteevenn_1 evenn_1 gnd cparasitic c=15f
xrouteoddp_1 oddp_1 gnd cparasitic c=15f
xrouteoddn_1 oddn_1 gnd cparasitic c=15f
xrouteerrorp_1 errorp_1 gnd cparasitic c=15f
xrouteerrorn_1 errorn_1 gnd cparasitic c=15f

* DIVIDERS AND DEMULTIPLEXERS 1
xdivide1_1 ck2p_1 ck2n_1 i1p_1 i1n_1 q1p_1 q1n_1 ibdivide1_1 vcc gnd divider
xdivide2_1 i1p_1 i1n_1 i2p_1 i2n_1 q2p_1 q2n_1 ibdivide2_1 vcc gnd divider
xdemuxe_1 evenp_1 evenn_1 i1p_1 i1n_1 e0p_1 e0n_1 e1p_1 e1n_1 ibdemuxe_1 vcc gnd demux12
xdemuxo_1 oddp_1 oddn_1 q1p_1 q1n_1 o0p_1 o0n_1 o1p_1 o1n_1 ibdemuxo_1 vcc gnd demux12
xdemuxe0_1 e0p_1 e0n_1 i2p_1 i2n_1 s0p_1 s0n_1 s1p_1 s1n_1 ibdemuxe0_1 vcc gnd demux12
xdemuxe1_1 e1p_1 e1n_1 i2p_1 i2n_1 s2p_1 s2n_1 s3p_1 s3n_1 ibdemuxe1_1 vcc gnd demux12
xdemuxo0_1 o0p_1 o0n_1 i2p_1 i2n_1 s4p_1 s4n_1 s5p_1 s5n_1 ibdemuxo0_1 vcc gnd demux12
xdemuxo1_1 o1p_1 o1n_1 i2p_1 i2n_1 s6p_1 s6n_1 s7p_1 s7n_1 ibdemuxo1_1 vcc gnd demux12
xdecimate_1 errorp_1 errorn_1 i2p_1 i2n_1 s8p_1 s8n_1 ibdecimate_1 vcc gnd error_decimator

* BIAS 1
ibdivide1_1 vdd ibdivide1_1 dc 100u
ibdivide2_1 vdd ibdivide2_1 dc 100u
ibdemuxe_1 vdd ibdemuxe_1 dc 100u
ibdemuxo_1 vdd ibdemuxo_1 dc 100u
ibdemuxe0_1 vdd ibdemuxe0_1 dc 100u
ibdemuxe1_1 vdd ibdemuxe1_1 dc 100u
ibdemuxo0_1 vdd ibdemuxo0_1 dc 100u
ibdemuxo1_1 vdd ibdemuxo1_1 dc 100u
ibdecimate_1 vdd ibdecimate_1 dc 100u

* ROUTING 1
xroutei1p_1 i1p_1 gnd cparasitic c=15f
xroutei1n_1 i1n_1 gnd cparasitic c=15f
xrouteq1p_1 q1p_1 gnd cparasitic c=15f
xrouteq1n_1 q1n_1 gnd cparasitic c=15f
xroutei2p_1 i2p_1 gnd cparasitic c=15f
xroutei2n_1 i2n_1 gnd cparasitic c=15f
xroutee0p_1 e0p_1 gnd cparasitic c=15f
xroutee0n_1 e0n_1 gnd cparasitic c=15f
xroutee1p_1 e1p_1 gnd cparasitic c=15f
xroutee1n_1 e1n_1 gnd cparasitic c=15f
xrouteo0p_1 o0p_1 gnd cparasitic c=15f
xrouteo0n_1 o0n_1 gnd cparasitic c=15f
xrouteo1p_1 o1p_1 gnd cparasitic c=15f
xrouteo1n_1 o1n_1 gnd cparasitic c=15f

* CML-TO-CMOS INPUTS 1
xloadp0_1 vcc s0p_1 load0_1 gnd npn13G2 Nx=1
xloadn0_1 vcc s0n_1 load0_1 gnd npn13G2 Nx=1
iload0_1 load0_1 0 dc 500u
xloadp1_1 vcc s1p_1 load1_1 gnd npn13G2 Nx=1
xloadn1_1 vcc s1n_1 load1_1 gnd npn13G2 Nx=1
iload1_1 load1_1 0 dc 500u
xloadp2_1 vcc s2p_1 load2_1 gnd npn13G2 Nx=1
xloadn2_1 vcc s2n_1 load2_1 gnd npn13G2 Nx=1
iload2_1 load2_1 0 dc 500u
xloadp3_1 vcc s3p_1 load3_1 gnd npn13G2 Nx=1
xloadn3_1 vcc s3n_1 load3_1 gnd npn13G2 Nx=1
iload3_1 load3_1 0 dc 500u
xloadp4_1 vcc s4p_1 load4_1 gnd npn13G2 Nx=1
xloadn4_1 vcc s4n_1 load4_1 gnd npn13G2 Nx=1
iload4_1 load4_1 0 dc 500u
xloadp5_1 vcc s5p_1 load5_1 gnd npn13G2 Nx=1
xloadn5_1 vcc s5n_1 load5_1 gnd npn13G2 Nx=1
iload5_1 load5_1 0 dc 500u
xloadp6_1 vcc s6p_1 load6_1 gnd npn13G2 Nx=1
xloadn6_1 vcc s6n_1 load6_1 gnd npn13G2 Nx=1
iload6_1 load6_1 0 dc 500u
xloadp7_1 vcc s7p_1 load7_1 gnd npn13G2 Nx=1
xloadn7_1 vcc s7n_1 load7_1 gnd npn13G2 Nx=1
iload7_1 load7_1 0 dc 500u
xloadp8_1 vcc s8p_1 load8_1 gnd npn13G2 Nx=1
xloadn8_1 vcc s8n_1 load8_1 gnd npn13G2 Nx=1
iload8_1 load8_1 0 dc 500u

* START 1
.ic v(xdivide1_1.mp)={vcc} v(xdivide1_1.mn)={vcc-0.37} v(xdivide1_1.sp)={vcc-0.37} v(xdivide1_1.sn)={vcc}
.ic v(xdivide2_1.mp)={vcc-0.37} v(xdivide2_1.mn)={vcc} v(xdivide2_1.sp)={vcc-0.37} v(xdivide2_1.sn)={vcc}

* START STATE 2
* CLOCK PATH AND SLICERS 2
rckp_2 cksp ckinp_2 50
rckn_2 cksn ckinn_2 50
xreplica_2 ckinp_2 ckinn_2 repp_2 repn_2 ibreplica_2 vcc gnd clock_replica
xlimiter_2 repp_2 repn_2 limp_2 limn_2 iblimiter_2 vcc gnd clock_limiter
xclock_2 limp_2 limn_2 ck0p_2 ck0n_2 ck1p_2 ck1n_2 ck2bp_2 ck2bn_2 ibclock_2 vcc gnd clock_buffer
vholdp_2 ck2bp_2 ck2p_2 pwl(0 0.15 {release} 0.15 {release+30p} 0)
vholdn_2 ck2n_2 ck2bn_2 pwl(0 0.15 {release} 0.15 {release+30p} 0)
rdatap_2 datap dp_2 150
rdatan_2 datan dn_2 150
xeven_2 dp_2 dn_2 ck0p_2 ck0n_2 evenp_2 evenn_2 gnd gnd gnd gnd gnd gnd ibeven_2 vcc vdd gnd slicer
xerror_2 dp_2 dn_2 ck0p_2 ck0n_2 errorp_2 errorn_2 gnd gnd gnd gnd gnd gnd iberror_2 vcc vdd gnd slicer step=5m
xodd_2 dp_2 dn_2 ck1n_2 ck1p_2 oddp_2 oddn_2 gnd gnd gnd gnd gnd gnd ibodd_2 vcc vdd gnd slicer
ibreplica_2 vdd ibreplica_2 dc 100u
iblimiter_2 vdd iblimiter_2 dc 100u
ibclock_2 vdd ibclock_2 dc 100u
ibeven_2 vdd ibeven_2 dc 100u
iberror_2 vdd iberror_2 dc 100u
ibodd_2 vdd ibodd_2 dc 100u
xrouterepp_2 repp_2 gnd cparasitic c=10f
xrouterepn_2 repn_2 gnd cparasitic c=10f
xroutelimp_2 limp_2 gnd cparasitic c=20f
xroutelimn_2 limn_2 gnd cparasitic c=20f
xrouteevenp_2 evenp_2 gnd cparasitic c=15f
xrouteevenn_2 evenn_2 gnd cparasitic c=15f
xrouteoddp_2 oddp_2 gnd cparasitic c=15f
xrouteoddn_2 oddn_2 gnd cparasitic c=15f
xrouteerrorp_2 errorp_2 gnd cparasitic c=15f
xrouteerrorn_2 errorn_2 gnd cparasitic c=15f

* DIVIDERS AND DEMULTIPLEXERS 2
xdivide1_2 ck2p_2 ck2n_2 i1p_2 i1n_2 q1p_2 q1n_2 ibdivide1_2 vcc gnd divider
xdivide2_2 i1p_2 i1n_2 i2p_2 i2n_2 q2p_2 q2n_2 ibdivide2_2 vcc gnd divider
xdemuxe_2 evenp_2 evenn_2 i1p_2 i1n_2 e0p_2 e0n_2 e1p_2 e1n_2 ibdemuxe_2 vcc gnd demux12
xdemuxo_2 oddp_2 oddn_2 q1p_2 q1n_2 o0p_2 o0n_2 o1p_2 o1n_2 ibdemuxo_2 vcc gnd demux12
xdemuxe0_2 e0p_2 e0n_2 i2p_2 i2n_2 s0p_2 s0n_2 s1p_2 s1n_2 ibdemuxe0_2 vcc gnd demux12
xdemuxe1_2 e1p_2 e1n_2 i2p_2 i2n_2 s2p_2 s2n_2 s3p_2 s3n_2 ibdemuxe1_2 vcc gnd demux12
xdemuxo0_2 o0p_2 o0n_2 i2p_2 i2n_2 s4p_2 s4n_2 s5p_2 s5n_2 ibdemuxo0_2 vcc gnd demux12
xdemuxo1_2 o1p_2 o1n_2 i2p_2 i2n_2 s6p_2 s6n_2 s7p_2 s7n_2 ibdemuxo1_2 vcc gnd demux12
xdecimate_2 errorp_2 errorn_2 i2p_2 i2n_2 s8p_2 s8n_2 ibdecimate_2 vcc gnd error_decimator

* BIAS 2
ibdivide1_2 vdd ibdivide1_2 dc 100u
ibdivide2_2 vdd ibdivide2_2 dc 100u
ibdemuxe_2 vdd ibdemuxe_2 dc 100u
ibdemuxo_2 vdd ibdemuxo_2 dc 100u
ibdemuxe0_2 vdd ibdemuxe0_2 dc 100u
ibdemuxe1_2 vdd ibdemuxe1_2 dc 100u
ibdemuxo0_2 vdd ibdemuxo0_2 dc 100u
ibdemuxo1_2 vdd ibdemuxo1_2 dc 100u
ibdecimate_2 vdd ibdecimate_2 dc 100u

* ROUTING 2
xroutei1p_2 i1p_2 gnd cparasitic c=15f
xroutei1n_2 i1n_2 gnd cparasitic c=15f
xrouteq1p_2 q1p_2 gnd cparasitic c=15f
xrouteq1n_2 q1n_2 gnd cparasitic c=15f
xroutei2p_2 i2p_2 gnd cparasitic c=15f
xroutei2n_2 i2n_2 gnd cparasitic c=15f
xroutee0p_2 e0p_2 gnd cparasitic c=15f
xroutee0n_2 e0n_2 gnd cparasitic c=15f
xroutee1p_2 e1p_2 gnd cparasitic c=15f
xroutee1n_2 e1n_2 gnd cparasitic c=15f
xrouteo0p_2 o0p_2 gnd cparasitic c=15f
xrouteo0n_2 o0n_2 gnd cparasitic c=15f
xrouteo1p_2 o1p_2 gnd cparasitic c=15f
xrouteo1n_2 o1n_2 gnd cparasitic c=15f

* CML-TO-CMOS INPUTS 2
xloadp0_2 vcc s0p_2 load0_2 gnd npn13G2 Nx=1
xloadn0_2 vcc s0n_2 load0_2 gnd npn13G2 Nx=1
iload0_2 load0_2 0 dc 500u
xloadp1_2 vcc s1p_2 load1_2 gnd npn13G2 Nx=1
xloadn1_2 vcc s1n_2 load1_2 gnd npn13G2 Nx=1
iload1_2 load1_2 0 dc 500u
xloadp2_2 vcc s2p_2 load2_2 gnd npn13G2 Nx=1
xloadn2_2 vcc s2n_2 load2_2 gnd npn13G2 Nx=1
iload2_2 load2_2 0 dc 500u
xloadp3_2 vcc s3p_2 load3_2 gnd npn13G2 Nx=1
xloadn3_2 vcc s3n_2 load3_2 gnd npn13G2 Nx=1
iload3_2 load3_2 0 dc 500u
xloadp4_2 vcc s4p_2 load4_2 gnd npn13G2 Nx=1
xloadn4_2 vcc s4n_2 load4_2 gnd npn13G2 Nx=1
iload4_2 load4_2 0 dc 500u
xloadp5_2 vcc s5p_2 load5_2 gnd npn13G2 Nx=1
xloadn5_2 vcc s5n_2 load5_2 gnd npn13G2 Nx=1
iload5_2 load5_2 0 dc 500u
xloadp6_2 vcc s6p_2 load6_2 gnd npn13G2 Nx=1
xloadn6_2 vcc s6n_2 load6_2 gnd npn13G2 Nx=1
iload6_2 load6_2 0 dc 500u
xloadp7_2 vcc s7p_2 load7_2 gnd npn13G2 Nx=1
xloadn7_2 vcc s7n_2 load7_2 gnd npn13G2 Nx=1
iload7_2 load7_2 0 dc 500u
xloadp8_2 vcc s8p_2 load8_2 gnd npn13G2 Nx=1
xloadn8_2 vcc s8n_2 load8_2 gnd npn13G2 Nx=1
iload8_2 load8_2 0 dc 500u

* START 2
.ic v(xdivide1_2.mp)={vcc-0.37} v(xdivide1_2.mn)={vcc} v(xdivide1_2.sp)={vcc} v(xdivide1_2.sn)={vcc-0.37}
.ic v(xdivide2_2.mp)={vcc} v(xdivide2_2.mn)={vcc-0.37} v(xdivide2_2.sp)={vcc-0.37} v(xdivide2_2.sn)={vcc}

* START STATE 3
* CLOCK PATH AND SLICERS 3
rckp_3 cksp ckinp_3 50
rckn_3 cksn ckinn_3 50
xreplica_3 ckinp_3 ckinn_3 repp_3 repn_3 ibreplica_3 vcc gnd clock_replica
xlimiter_3 repp_3 repn_3 limp_3 limn_3 iblimiter_3 vcc gnd clock_limiter
xclock_3 limp_3 limn_3 ck0p_3 ck0n_3 ck1p_3 ck1n_3 ck2bp_3 ck2bn_3 ibclock_3 vcc gnd clock_buffer
vholdp_3 ck2bp_3 ck2p_3 pwl(0 0.15 {release} 0.15 {release+30p} 0)
vholdn_3 ck2n_3 ck2bn_3 pwl(0 0.15 {release} 0.15 {release+30p} 0)
rdatap_3 datap dp_3 150
rdatan_3 datan dn_3 150
xeven_3 dp_3 dn_3 ck0p_3 ck0n_3 evenp_3 evenn_3 gnd gnd gnd gnd gnd gnd ibeven_3 vcc vdd gnd slicer
xerror_3 dp_3 dn_3 ck0p_3 ck0n_3 errorp_3 errorn_3 gnd gnd gnd gnd gnd gnd iberror_3 vcc vdd gnd slicer step=5m
xodd_3 dp_3 dn_3 ck1n_3 ck1p_3 oddp_3 oddn_3 gnd gnd gnd gnd gnd gnd ibodd_3 vcc vdd gnd slicer
ibreplica_3 vdd ibreplica_3 dc 100u
iblimiter_3 vdd iblimiter_3 dc 100u
ibclock_3 vdd ibclock_3 dc 100u
ibeven_3 vdd ibeven_3 dc 100u
iberror_3 vdd iberror_3 dc 100u
ibodd_3 vdd ibodd_3 dc 100u
xrouterepp_3 repp_3 gnd cparasitic c=10f
xrouterepn_3 repn_3 gnd cparasitic c=10f
xroutelimp_3 limp_3 gnd cparasitic c=20f
xroutelimn_3 limn_3 gnd cparasitic c=20f
xrouteevenp_3 evenp_3 gnd cparasitic c=15f
xrouteevenn_3 evenn_3 gnd cparasitic c=15f
xrouteoddp_3 oddp_3 gnd cparasitic c=15f
xrouteoddn_3 oddn_3 gnd cparasitic c=15f
xrouteerrorp_3 errorp_3 gnd cparasitic c=15f
xrouteerrorn_3 errorn_3 gnd cparasitic c=15f

* DIVIDERS AND DEMULTIPLEXERS 3
xdivide1_3 ck2p_3 ck2n_3 i1p_3 i1n_3 q1p_3 q1n_3 ibdivide1_3 vcc gnd divider
xdivide2_3 i1p_3 i1n_3 i2p_3 i2n_3 q2p_3 q2n_3 ibdivide2_3 vcc gnd divider
xdemuxe_3 evenp_3 evenn_3 i1p_3 i1n_3 e0p_3 e0n_3 e1p_3 e1n_3 ibdemuxe_3 vcc gnd demux12
xdemuxo_3 oddp_3 oddn_3 q1p_3 q1n_3 o0p_3 o0n_3 o1p_3 o1n_3 ibdemuxo_3 vcc gnd demux12
xdemuxe0_3 e0p_3 e0n_3 i2p_3 i2n_3 s0p_3 s0n_3 s1p_3 s1n_3 ibdemuxe0_3 vcc gnd demux12
xdemuxe1_3 e1p_3 e1n_3 i2p_3 i2n_3 s2p_3 s2n_3 s3p_3 s3n_3 ibdemuxe1_3 vcc gnd demux12
xdemuxo0_3 o0p_3 o0n_3 i2p_3 i2n_3 s4p_3 s4n_3 s5p_3 s5n_3 ibdemuxo0_3 vcc gnd demux12
xdemuxo1_3 o1p_3 o1n_3 i2p_3 i2n_3 s6p_3 s6n_3 s7p_3 s7n_3 ibdemuxo1_3 vcc gnd demux12
xdecimate_3 errorp_3 errorn_3 i2p_3 i2n_3 s8p_3 s8n_3 ibdecimate_3 vcc gnd error_decimator

* BIAS 3
ibdivide1_3 vdd ibdivide1_3 dc 100u
ibdivide2_3 vdd ibdivide2_3 dc 100u
ibdemuxe_3 vdd ibdemuxe_3 dc 100u
ibdemuxo_3 vdd ibdemuxo_3 dc 100u
ibdemuxe0_3 vdd ibdemuxe0_3 dc 100u
ibdemuxe1_3 vdd ibdemuxe1_3 dc 100u
ibdemuxo0_3 vdd ibdemuxo0_3 dc 100u
ibdemuxo1_3 vdd ibdemuxo1_3 dc 100u
ibdecimate_3 vdd ibdecimate_3 dc 100u

* ROUTING 3
xroutei1p_3 i1p_3 gnd cparasitic c=15f
xroutei1n_3 i1n_3 gnd cparasitic c=15f
xrouteq1p_3 q1p_3 gnd cparasitic c=15f
xrouteq1n_3 q1n_3 gnd cparasitic c=15f
xroutei2p_3 i2p_3 gnd cparasitic c=15f
xroutei2n_3 i2n_3 gnd cparasitic c=15f
xroutee0p_3 e0p_3 gnd cparasitic c=15f
xroutee0n_3 e0n_3 gnd cparasitic c=15f
xroutee1p_3 e1p_3 gnd cparasitic c=15f
xroutee1n_3 e1n_3 gnd cparasitic c=15f
xrouteo0p_3 o0p_3 gnd cparasitic c=15f
xrouteo0n_3 o0n_3 gnd cparasitic c=15f
xrouteo1p_3 o1p_3 gnd cparasitic c=15f
xrouteo1n_3 o1n_3 gnd cparasitic c=15f

* CML-TO-CMOS INPUTS 3
xloadp0_3 vcc s0p_3 load0_3 gnd npn13G2 Nx=1
xloadn0_3 vcc s0n_3 load0_3 gnd npn13G2 Nx=1
iload0_3 load0_3 0 dc 500u
xloadp1_3 vcc s1p_3 load1_3 gnd npn13G2 Nx=1
xloadn1_3 vcc s1n_3 load1_3 gnd npn13G2 Nx=1
iload1_3 load1_3 0 dc 500u
xloadp2_3 vcc s2p_3 load2_3 gnd npn13G2 Nx=1
xloadn2_3 vcc s2n_3 load2_3 gnd npn13G2 Nx=1
iload2_3 load2_3 0 dc 500u
xloadp3_3 vcc s3p_3 load3_3 gnd npn13G2 Nx=1
xloadn3_3 vcc s3n_3 load3_3 gnd npn13G2 Nx=1
iload3_3 load3_3 0 dc 500u
xloadp4_3 vcc s4p_3 load4_3 gnd npn13G2 Nx=1
xloadn4_3 vcc s4n_3 load4_3 gnd npn13G2 Nx=1
iload4_3 load4_3 0 dc 500u
xloadp5_3 vcc s5p_3 load5_3 gnd npn13G2 Nx=1
xloadn5_3 vcc s5n_3 load5_3 gnd npn13G2 Nx=1
iload5_3 load5_3 0 dc 500u
xloadp6_3 vcc s6p_3 load6_3 gnd npn13G2 Nx=1
xloadn6_3 vcc s6n_3 load6_3 gnd npn13G2 Nx=1
iload6_3 load6_3 0 dc 500u
xloadp7_3 vcc s7p_3 load7_3 gnd npn13G2 Nx=1
xloadn7_3 vcc s7n_3 load7_3 gnd npn13G2 Nx=1
iload7_3 load7_3 0 dc 500u
xloadp8_3 vcc s8p_3 load8_3 gnd npn13G2 Nx=1
xloadn8_3 vcc s8n_3 load8_3 gnd npn13G2 Nx=1
iload8_3 load8_3 0 dc 500u

* START 3
.ic v(xdivide1_3.mp)={vcc-0.37} v(xdivide1_3.mn)={vcc} v(xdivide1_3.sp)={vcc} v(xdivide1_3.sn)={vcc-0.37}
.ic v(xdivide2_3.mp)={vcc-0.37} v(xdivide2_3.mn)={vcc} v(xdivide2_3.sp)={vcc} v(xdivide2_3.sn)={vcc-0.37}

.control
set num_threads=1
option klu
save v(datap) v(datan)
foreach state 0 1 2 3
  foreach name even odd error i1 q1 i2 e0 e1 o0 o1 s0 s1 s2 s3 s4 s5 s6 s7 s8
    save v({$name}p_$state) v({$name}n_$state)
  end
  save v(xdecimate_{$state}.dp) v(xdecimate_{$state}.dn)
end
* A 5 ps step stops with a timestep error in the clock buffer input pair.
tran 4p 7.9n

* WAVEFORMS FOR benches/clocking.py
let data = v(datap) - v(datan)
set names = ( data )
foreach state 0 1 2 3
  foreach name even odd error i1 q1 i2 e0 e1 o0 o1 s0 s1 s2 s3 s4 s5 s6 s7 s8
    let {$name}_$state = v({$name}p_$state) - v({$name}n_$state)
    set names = ( $names {$name}_$state )
  end
* The decimator samples behind its own input delay, so its margin is taken there.
  let decimator_$state = v(xdecimate_{$state}.dp) - v(xdecimate_{$state}.dn)
  set names = ( $names decimator_$state )
end
set wr_singlescale
set wr_vecnames
wrdata clocking_waves.txt $names
.endc
.end
