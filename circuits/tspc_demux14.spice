.subckt tspc_demux14 d clk load q0 q1 q2 q3 vdd gnd

* CLOCK DELAY
* The delay sits on two loaded stages. One stage holding all of it does not finish its swing within
* a 400 ps clock phase at the slow corner.
xmnc1 c1 clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; light load on the shared clock net
xmpc1 c1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xcc1 c1 gnd cap_cmim w=2.5u l=2.5u ; 9.4 fF, first half of the delay
xmnc2 c2 c1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, sets the delay with its load
xmpc2 c2 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xcc2 c2 gnd cap_cmim w=2.5u l=2.5u ; 9.4 fF, second half of the delay
xmnc3 c3 c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; restores the edge
xmpc3 c3 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnc4 ck c3 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; drives the clock gates of the shift register
xmpc4 ck c3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; twice the NMOS for equal edges

* DATA DELAY
* About 40 ps longer than the clock delay, because the clock converter carries the heavier load.
xmnd1 d1 d gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, sets the delay with its load
xmpd1 d1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xcd1 d1 gnd cap_cmim w=4.4u l=4.4u ; 29 fF, half of the delay
xmnd2 dd d1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, sets the delay with its load
xmpd2 dd d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xcd2 dd gnd cap_cmim w=4.4u l=4.4u ; 29 fF, two short stages settle within a bit, one long stage would not

* STROBE BUFFER
xmnl1 ldb load gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; light load on the shared strobe net
xmpl1 ldb load vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnl2 ld ldb gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; drives the four output registers
xmpl2 ld ldb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; twice the NMOS for equal edges

* SHIFT REGISTER
* Stages 1 and 3 have no output inverter. Each takes the inverted output of the stage before it,
* so every s node still holds its bit true.
* The four evaluate stages share one foot. A stage whose x is low stays cut off by its own xmn2.
xmn3s fs ck gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; shared foot, four stages may evaluate at once
xmp1s0 m1s0 dd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2s0 xs0 ck m1s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1s0 xs0 dd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3s0 ys0 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2s0 ys0 xs0 fs gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4s0 sb0 ys0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4s0 sb0 ck m3s0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5s0 m3s0 ys0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqs0 s0 sb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, one flop input
xmpqs0 s0 sb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmp1s1 m1s1 sb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2s1 xs1 ck m1s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1s1 xs1 sb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3s1 ys1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2s1 ys1 xs1 fs gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4s1 s1 ys1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4s1 s1 ck m3s1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5s1 m3s1 ys1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmp1s2 m1s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2s2 xs2 ck m1s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1s2 xs2 s1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3s2 ys2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2s2 ys2 xs2 fs gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4s2 sb2 ys2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4s2 sb2 ck m3s2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5s2 m3s2 ys2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqs2 s2 sb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, one flop input
xmpqs2 s2 sb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmp1s3 m1s3 sb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2s3 xs3 ck m1s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1s3 xs3 sb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3s3 ys3 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2s3 ys3 xs3 fs gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4s3 s3 ys3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4s3 s3 ck m3s3 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5s3 m3s3 ys3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short

* TAP DELAY MATCH
* s1 and s3 switch one inverter earlier than s0 and s2. These loads give all four taps the same
* delay from ck, so one strobe phase centres every tap.
xcs1 s1 gnd cap_cmim w=2u l=2u ; 6 fF, s1 also drives a shift stage
xcs3 s3 gnd cap_cmim w=2.4u l=2.4u ; 8.6 fF, s3 drives one register only

* OUTPUT REGISTERS
* The four evaluate stages share one foot, as in the shift register.
xmn3o fo ld gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; shared foot, four stages may evaluate at once
xmp1o0 m1o0 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2o0 xo0 ld m1o0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1o0 xo0 s3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3o0 yo0 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2o0 yo0 xo0 fo gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4o0 qb0 yo0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4o0 qb0 ld m3o0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5o0 m3o0 yo0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqo0 q0 qb0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the logic input and wire
xmpqo0 q0 qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
xmp1o1 m1o1 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2o1 xo1 ld m1o1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1o1 xo1 s2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3o1 yo1 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2o1 yo1 xo1 fo gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4o1 qb1 yo1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4o1 qb1 ld m3o1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5o1 m3o1 yo1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqo1 q1 qb1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the logic input and wire
xmpqo1 q1 qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
xmp1o2 m1o2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2o2 xo2 ld m1o2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1o2 xo2 s1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3o2 yo2 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2o2 yo2 xo2 fo gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4o2 qb2 yo2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4o2 qb2 ld m3o2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5o2 m3o2 yo2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqo2 q2 qb2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the logic input and wire
xmpqo2 q2 qb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
xmp1o3 m1o3 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2o3 xo3 ld m1o3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1o3 xo3 s0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3o3 yo3 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2o3 yo3 xo3 fo gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4o3 qb3 yo3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4o3 qb3 ld m3o3 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5o3 m3o3 yo3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqo3 q3 qb3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the logic input and wire
xmpqo3 q3 qb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
.ends tspc_demux14
