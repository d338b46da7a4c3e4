.subckt cmos_divider clk load clk312 vdd gnd

* FALLING-EDGE CLOCK
* The counter runs on the falling clk edge so that load rises between shift-register changes.
xmnc1 ckf clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives eight clock gates
xmpc1 ckf clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges

* START HOLD
* While clk stays low, as it does from power-up until the CML dividers run, node hold rises and
* discharges ya and yb through the evaluate footers, so na and nb are driven high and the count
* starts from a = b = 0. Each clk high pulls hold back to ground, and half a clock period lets it
* rise 0.15 V at most, far below the NMOS threshold.
xchold hold vdd cap_cmim w=2.6u l=2.6u ; 10 fF, also couples hold up with a fast vdd ramp
xmphold hold gnd vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u ; about 3 uA charges hold
xmnhold hold clk gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u ; minimum, resets hold each clk high

* JOHNSON COUNTER
xmp1a m1a nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2a xa ckf m1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1a xa nb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3a ya ckf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2a ya xa m2a gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3a m2a ckf gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmnha ya hold m2a gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u ; minimum, start hold
xmp4a na ya vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4a na ckf m3a gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5a m3a ya gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqa a na gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives the strobe driver
xmpqa a na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
xmp1b m1b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmp2b xb ckf m1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair, twice the NMOS
xmn1b xb a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, input load
xmp3b yb ckf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; precharge within half a clock
xmn2b yb xb m2b gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmn3b m2b ckf gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fast evaluate, outruns the output glitch
xmnhb yb hold m2b gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u ; minimum, start hold
xmp4b nb yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output pull-up
xmn4b nb ckf m3b gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmn5b m3b yb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak, keeps the output glitch short
xmnqb b nb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum, unloaded
xmpqb b nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges

* OUTPUT BUFFERS
xmnl1 load a gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; nine strobe inputs and about 100 fF of wire
xmpl1 load a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; twice the NMOS for equal edges
xmnk1 kb a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fan-out of four into the clock driver
xmpk1 kb a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges
xmnk2 clk312 kb gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; logic clock root and wire
xmpk2 clk312 kb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; twice the NMOS for equal edges
.ends cmos_divider
