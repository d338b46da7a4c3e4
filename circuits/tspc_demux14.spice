.subckt tspc_demux14 d clk load q0 q1 q2 q3 vdd gnd

* CLOCK BUFFER
* The chain is long on purpose, so the strobe lands halfway between shift-register changes.
xmnc1 cb1 clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; light load on the shared clock net
xmpc1 cb1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnc2 cb2 cb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; delay that centres the strobe
xmpc2 cb2 cb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnc3 cb3 cb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; delay that centres the strobe
xmpc3 cb3 cb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnc4 cb4 cb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; delay that centres the strobe
xmpc4 cb4 cb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnc5 cb5 cb4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; delay that centres the strobe
xmpc5 cb5 cb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnc6 cb6 cb5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; delay that centres the strobe
xmpc6 cb6 cb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnc7 cb7 cb6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; delay that centres the strobe
xmpc7 cb7 cb6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnc8 ck cb7 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; drives eight clock gates of the shift register
xmpc8 ck cb7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; twice the NMOS for equal edges

* DATA BUFFER
* Two more stages than the clock buffer, because the clock converter and ck carry heavier loads.
xmnd1 db1 d gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd1 db1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd2 db2 db1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd2 db2 db1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd3 db3 db2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd3 db3 db2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd4 db4 db3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd4 db4 db3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd5 db5 db4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd5 db5 db4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd6 db6 db5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd6 db6 db5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd7 db7 db6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd7 db7 db6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd8 db8 db7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd8 db8 db7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd9 db9 db8 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches the clock buffer delay
xmpd9 db9 db8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnd10 dd db9 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches the clock buffer delay
xmpd10 dd db9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges

* STROBE BUFFER
xmnl1 ldb load gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; light load on the shared strobe net
xmpl1 ldb load vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmnl2 ld ldb gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; drives the four output registers
xmpl2 ld ldb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; twice the NMOS for equal edges

* SHIFT REGISTER
xmp1s0 m1s0 dd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2s0 xs0 ck m1s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1s0 xs0 dd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3s0 ys0 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2s0 ys0 xs0 m2s0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3s0 m2s0 ck gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4s0 sb0 ys0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4s0 sb0 ck m3s0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5s0 m3s0 ys0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqs0 s0 sb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, one flop input
xmpqs0 s0 sb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmp1s1 m1s1 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2s1 xs1 ck m1s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1s1 xs1 s0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3s1 ys1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2s1 ys1 xs1 m2s1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3s1 m2s1 ck gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4s1 sb1 ys1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4s1 sb1 ck m3s1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5s1 m3s1 ys1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqs1 s1 sb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, one flop input
xmpqs1 s1 sb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmp1s2 m1s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2s2 xs2 ck m1s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1s2 xs2 s1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3s2 ys2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2s2 ys2 xs2 m2s2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3s2 m2s2 ck gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4s2 sb2 ys2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4s2 sb2 ck m3s2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5s2 m3s2 ys2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqs2 s2 sb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, one flop input
xmpqs2 s2 sb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges
xmp1s3 m1s3 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2s3 xs3 ck m1s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1s3 xs3 s2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3s3 ys3 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2s3 ys3 xs3 m2s3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3s3 m2s3 ck gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4s3 sb3 ys3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4s3 sb3 ck m3s3 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5s3 m3s3 ys3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqs3 s3 sb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, one flop input
xmpqs3 s3 sb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges

* OUTPUT REGISTERS
xmp1o0 m1o0 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2o0 xo0 ld m1o0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1o0 xo0 s3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3o0 yo0 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2o0 yo0 xo0 m2o0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3o0 m2o0 ld gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4o0 qb0 yo0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4o0 qb0 ld m3o0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5o0 m3o0 yo0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqo0 q0 qb0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the logic input and wire
xmpqo0 q0 qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
xmp1o1 m1o1 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2o1 xo1 ld m1o1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1o1 xo1 s2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3o1 yo1 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2o1 yo1 xo1 m2o1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3o1 m2o1 ld gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4o1 qb1 yo1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4o1 qb1 ld m3o1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5o1 m3o1 yo1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqo1 q1 qb1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the logic input and wire
xmpqo1 q1 qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
xmp1o2 m1o2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2o2 xo2 ld m1o2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1o2 xo2 s1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3o2 yo2 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2o2 yo2 xo2 m2o2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3o2 m2o2 ld gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4o2 qb2 yo2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4o2 qb2 ld m3o2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5o2 m3o2 yo2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqo2 q2 qb2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the logic input and wire
xmpqo2 q2 qb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
xmp1o3 m1o3 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2o3 xo3 ld m1o3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1o3 xo3 s0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3o3 yo3 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2o3 yo3 xo3 m2o3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3o3 m2o3 ld gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmp4o3 qb3 yo3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4o3 qb3 ld m3o3 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5o3 m3o3 yo3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqo3 q3 qb3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the logic input and wire
xmpqo3 q3 qb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
.ends tspc_demux14
