.subckt cml_to_cmos inp inn out ibias vcc vdd gnd

* BIAS REFERENCE
xqref ibias ibias eref gnd npn13G2 Nx=2 ; two emitters keep ibias under 0.95 V at 0 C
xrref eref gnd gnd rppd w=1u l=0.69u b=0 ; 250 ohm, 25 mV of degeneration leaves the OTA tail its Vce

* INPUT DIVIDER
* The divider draws its current from the driving CML stage, so vcc carries no current here.
* Its foot is a diode, which cuts the temperature drift of the pair emitters to 0.36 Vbe.
* The base sits low enough that a pair collector at 2 kohm below vdd keeps 0.35 V of Vce at ss 105 C.
xr1p inp bp gnd rppd w=0.5u l=45.88u b=0 ; 24 kohm, about 40 uA from each input
xr2p bp dm gnd rppd w=0.5u l=25.69u b=0 ; 13.5 kohm, base 0.36 of the way up from the foot
xr1n inn bn gnd rppd w=0.5u l=45.88u b=0 ; 24 kohm, about 40 uA from each input
xr2n bn dm gnd rppd w=0.5u l=25.69u b=0 ; 13.5 kohm, base 0.36 of the way up from the foot
xc1p inp bp cap_cmim w=3.2u l=3.2u ; 15.4 fF over-compensates the divider, so edges reach the base at about half the input swing and a 150 mV input switches the pair at ss 105 C with low rppd. More would slow the second CML divider.
xc1n inn bn cap_cmim w=3.2u l=3.2u ; as xc1p
xqd dm dm gnd gnd npn13G2 Nx=2 ; both divider currents at the pair's current density

* HBT PAIR
xq1 cp bp e gnd npn13G2 Nx=1 ; 50 uA each, smallest device
xq2 cn bn e gnd npn13G2 Nx=1 ; 50 uA each, smallest device
xqt e ibias et gnd npn13G2 Nx=2 ; 100 uA tail, copy of the reference
xrt et gnd gnd rppd w=1u l=0.69u b=0 ; same degeneration as the reference
xrlp vdd cn gnd rppd w=0.5u l=3.6u b=0 ; 2 kohm, 0.2 V swing keeps the OTA input near vdd
xrln vdd cp gnd rppd w=0.5u l=3.6u b=0 ; 2 kohm, 0.2 V swing keeps the OTA input near vdd

* SYMMETRIC OTA
xmn1 a1 cp s gnd sg13_lv_nmos w=18u l=0.13u ng=6 as=2.7p ad=2.7p ps=21.6u pd=21.6u ; wide for low Vgs, keeps the tail Vce over 0.35 V at ss 0 C
xmn2 a2 cn s gnd sg13_lv_nmos w=18u l=0.13u ng=6 as=2.7p ad=2.7p ps=21.6u pd=21.6u ; as xmn1
xqo s ibias eo gnd npn13G2 Nx=2 ; 100 uA tail, copy of the reference
xro eo gnd gnd rppd w=1u l=0.69u b=0 ; same degeneration as the reference
xmp3 a1 a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.6p ps=6.8u pd=4.6u ; wide diode, leaves the input pair out of triode
xmp4 a2 a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.6p ps=6.8u pd=4.6u ; wide diode, leaves the input pair out of triode
xmp5 x a1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.2p ad=1.6p ps=10.4u pd=12.8u ; mirror gain of 2 for output slew
xmp6 o1 a2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.2p ad=1.6p ps=10.4u pd=12.8u ; mirror gain of 2 for output slew
xmn7 x x gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.4p ad=0.3p ps=3.8u pd=2.6u ; unity mirror at the doubled current
xmn8 o1 x gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.4p ad=0.3p ps=3.8u pd=2.6u ; unity mirror at the doubled current

* OUTPUT INVERTERS
* The first threshold sits high because o1 falls through one more mirror than it rises.
xmn9 o2 o1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak pull-down raises the threshold
xmp9 o2 o1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; six times the NMOS, so an o1 that falls slowly at ss 105 C still ends the high half
xmn10 out o2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.6p ps=6.8u pd=4.6u ; ten clock inputs and 100 fF of wire
xmp10 out o2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=1.2p ps=11.2u pd=6.6u ; twice the NMOS for equal edges
.ends cml_to_cmos
