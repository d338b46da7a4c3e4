.subckt clock_buffer ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ibias vcc gnd
* REFERENCE
xqref ibias ibias nref gnd npn13G2 Nx=1  ; 100 uA diode, pin near 0.87 V
xrref nref gnd gnd rppd w=0.5u l=1.27u b=0  ; 80 mV degeneration

* INPUT STAGE
* Every pair is two single-emitter devices a side, because the kit draws one area error for
* each device whatever its Nx, and only separate devices average as a larger area does.
xrinlp vcc ckap gnd rppd w=2.0u l=0.69u b=0  ; 250 mV at 2 mA
xrinln vcc ckan gnd rppd w=2.0u l=0.69u b=0
xqina1 ckan ckinp in_e gnd npn13G2 Nx=1  ; 1 mA per emitter unit, near peak fT
xqina2 ckan ckinp in_e gnd npn13G2 Nx=1  ; as xqina1
xqinb1 ckap ckinn in_e gnd npn13G2 Nx=1
xqinb2 ckap ckinn in_e gnd npn13G2 Nx=1  ; as xqinb1
xrins in_e in_c gnd rppd w=1.0u l=0.5u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqint in_c ibias eint gnd npn13G2 Nx=8  ; 2 mA tail
xrint eint gnd gnd rppd w=8.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcinp ckap gnd cparasitic c=10f  ; fan-out wiring
xcinn ckan gnd cparasitic c=10f

* EVEN AND ERROR SLICERS
xrs0lp vcc ck0p gnd rppd w=2.0u l=0.69u b=0  ; 250 mV at 2 mA
xrs0ln vcc ck0n gnd rppd w=2.0u l=0.69u b=0
xqs0a1 ck0n ckap s0_e gnd npn13G2 Nx=1  ; 1 mA per emitter unit, near peak fT
xqs0a2 ck0n ckap s0_e gnd npn13G2 Nx=1  ; as xqs0a1
xqs0b1 ck0p ckan s0_e gnd npn13G2 Nx=1
xqs0b2 ck0p ckan s0_e gnd npn13G2 Nx=1  ; as xqs0b1
xrs0s s0_e s0_c gnd rppd w=1.0u l=0.5u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqs0t s0_c ibias es0t gnd npn13G2 Nx=8  ; 2 mA tail
xrs0t es0t gnd gnd rppd w=8.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcs0p ck0p gnd cparasitic c=20f  ; fan-out wiring
xcs0n ck0n gnd cparasitic c=20f

* ODD SLICER
xrs1lp vcc ck1p gnd rppd w=2.0u l=0.69u b=0  ; 250 mV at 2 mA
xrs1ln vcc ck1n gnd rppd w=2.0u l=0.69u b=0
xqs1a1 ck1n ckap s1_e gnd npn13G2 Nx=1  ; 1 mA per emitter unit, near peak fT
xqs1a2 ck1n ckap s1_e gnd npn13G2 Nx=1  ; as xqs1a1
xqs1b1 ck1p ckan s1_e gnd npn13G2 Nx=1
xqs1b2 ck1p ckan s1_e gnd npn13G2 Nx=1  ; as xqs1b1
xrs1s s1_e s1_c gnd rppd w=1.0u l=0.5u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqs1t s1_c ibias es1t gnd npn13G2 Nx=8  ; 2 mA tail
xrs1t es1t gnd gnd rppd w=8.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcs1p ck1p gnd cparasitic c=20f  ; fan-out wiring
xcs1n ck1n gnd cparasitic c=20f

* FIRST DIVIDER
xrdvlp vcc ck2p gnd rppd w=2.0u l=0.69u b=0  ; 250 mV at 2 mA
xrdvln vcc ck2n gnd rppd w=2.0u l=0.69u b=0
xqdva1 ck2n ckap dv_e gnd npn13G2 Nx=1  ; 1 mA per emitter unit, near peak fT
xqdva2 ck2n ckap dv_e gnd npn13G2 Nx=1  ; as xqdva1
xqdvb1 ck2p ckan dv_e gnd npn13G2 Nx=1
xqdvb2 ck2p ckan dv_e gnd npn13G2 Nx=1  ; as xqdvb1
xrdvs dv_e dv_c gnd rppd w=1.0u l=0.5u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqdvt dv_c ibias edvt gnd npn13G2 Nx=8  ; 2 mA tail
xrdvt edvt gnd gnd rppd w=8.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcdvp ck2p gnd cparasitic c=20f  ; fan-out wiring
xcdvn ck2n gnd cparasitic c=20f
.ends
