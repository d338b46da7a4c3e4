.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n ibias vcc gnd
* REFERENCE
xqref ibias ibias nref gnd npn13G2 Nx=1  ; 100 uA diode, pin near 0.87 V
xrref nref gnd gnd rppd w=0.5u l=1.27u b=0  ; 80 mV degeneration

* CLOCK FOLLOWERS
xqfp vcc ckp cke_p gnd npn13G2 Nx=1  ; five latches on each side
xrfp cke_p gnd gnd rppd w=0.5u l=5.69u b=0  ; 0.5 mA pulldown
xqfn vcc ckn cke_n gnd npn13G2 Nx=1
xrfn cke_n gnd gnd rppd w=0.5u l=5.69u b=0  ; 0.5 mA pulldown
xcckp cke_p gnd cparasitic c=10f  ; clock spine
xcckn cke_n gnd cparasitic c=10f

* RISING-EDGE PATH
xra1lp vcc a1p gnd rppd w=0.5u l=0.69u b=0  ; 250 mV at 0.5 mA
xra1ln vcc a1n gnd rppd w=0.5u l=0.69u b=0
xqa1d1 a1n dp a1_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqa1d2 a1p dn a1_ed gnd npn13G2 Nx=1
xqa1x1 a1n a1p a1_ex gnd npn13G2 Nx=1  ; matches the data pair
xqa1x2 a1p a1n a1_ex gnd npn13G2 Nx=1
xqa1c1 a1_ed cke_n a1_et gnd npn13G2 Nx=1  ; about 1 mA per emitter unit
xqa1c2 a1_ex cke_p a1_et gnd npn13G2 Nx=1
xra1k1 a1_ed a1_et gnd rppd w=0.5u l=307.4u b=0  ; 160 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xra1k2 a1_ex a1_et gnd rppd w=0.5u l=307.4u b=0
xqa1t a1_et ibias ea1t gnd npn13G2 Nx=2  ; 0.5 mA tail
xra1t ea1t gnd gnd rppd w=2.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xra2lp vcc q0p gnd rppd w=0.5u l=0.69u b=0  ; 250 mV at 0.5 mA
xra2ln vcc q0n gnd rppd w=0.5u l=0.69u b=0
xqa2d1 q0n a1p a2_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqa2d2 q0p a1n a2_ed gnd npn13G2 Nx=1
xqa2x1 q0n q0p a2_ex gnd npn13G2 Nx=1  ; matches the data pair
xqa2x2 q0p q0n a2_ex gnd npn13G2 Nx=1
xqa2c1 a2_ed cke_p a2_et gnd npn13G2 Nx=1  ; about 1 mA per emitter unit
xqa2c2 a2_ex cke_n a2_et gnd npn13G2 Nx=1
xra2k1 a2_ed a2_et gnd rppd w=0.5u l=307.4u b=0  ; 160 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xra2k2 a2_ex a2_et gnd rppd w=0.5u l=307.4u b=0
xqa2t a2_et ibias ea2t gnd npn13G2 Nx=2  ; 0.5 mA tail
xra2t ea2t gnd gnd rppd w=2.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xca2p q0p gnd cparasitic c=5f  ; output wiring
xca2n q0n gnd cparasitic c=5f

* FALLING-EDGE PATH, RETIMED TO THE RISING EDGE
xrb1lp vcc b1p gnd rppd w=0.5u l=0.69u b=0  ; 250 mV at 0.5 mA
xrb1ln vcc b1n gnd rppd w=0.5u l=0.69u b=0
xqb1d1 b1n dp b1_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqb1d2 b1p dn b1_ed gnd npn13G2 Nx=1
xqb1x1 b1n b1p b1_ex gnd npn13G2 Nx=1  ; matches the data pair
xqb1x2 b1p b1n b1_ex gnd npn13G2 Nx=1
xqb1c1 b1_ed cke_p b1_et gnd npn13G2 Nx=1  ; about 1 mA per emitter unit
xqb1c2 b1_ex cke_n b1_et gnd npn13G2 Nx=1
xrb1k1 b1_ed b1_et gnd rppd w=0.5u l=307.4u b=0  ; 160 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xrb1k2 b1_ex b1_et gnd rppd w=0.5u l=307.4u b=0
xqb1t b1_et ibias eb1t gnd npn13G2 Nx=2  ; 0.5 mA tail
xrb1t eb1t gnd gnd rppd w=2.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xrb2lp vcc b2p gnd rppd w=0.5u l=0.69u b=0  ; 250 mV at 0.5 mA
xrb2ln vcc b2n gnd rppd w=0.5u l=0.69u b=0
xqb2d1 b2n b1p b2_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqb2d2 b2p b1n b2_ed gnd npn13G2 Nx=1
xqb2x1 b2n b2p b2_ex gnd npn13G2 Nx=1  ; matches the data pair
xqb2x2 b2p b2n b2_ex gnd npn13G2 Nx=1
xqb2c1 b2_ed cke_n b2_et gnd npn13G2 Nx=1  ; about 1 mA per emitter unit
xqb2c2 b2_ex cke_p b2_et gnd npn13G2 Nx=1
xrb2k1 b2_ed b2_et gnd rppd w=0.5u l=307.4u b=0  ; 160 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xrb2k2 b2_ex b2_et gnd rppd w=0.5u l=307.4u b=0
xqb2t b2_et ibias eb2t gnd npn13G2 Nx=2  ; 0.5 mA tail
xrb2t eb2t gnd gnd rppd w=2.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xrb3lp vcc q1p gnd rppd w=0.5u l=0.69u b=0  ; 250 mV at 0.5 mA
xrb3ln vcc q1n gnd rppd w=0.5u l=0.69u b=0
xqb3d1 q1n b2p b3_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqb3d2 q1p b2n b3_ed gnd npn13G2 Nx=1
xqb3x1 q1n q1p b3_ex gnd npn13G2 Nx=1  ; matches the data pair
xqb3x2 q1p q1n b3_ex gnd npn13G2 Nx=1
xqb3c1 b3_ed cke_p b3_et gnd npn13G2 Nx=1  ; about 1 mA per emitter unit
xqb3c2 b3_ex cke_n b3_et gnd npn13G2 Nx=1
xrb3k1 b3_ed b3_et gnd rppd w=0.5u l=307.4u b=0  ; 160 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xrb3k2 b3_ex b3_et gnd rppd w=0.5u l=307.4u b=0
xqb3t b3_et ibias eb3t gnd npn13G2 Nx=2  ; 0.5 mA tail
xrb3t eb3t gnd gnd rppd w=2.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcb3p q1p gnd cparasitic c=5f  ; output wiring
xcb3n q1n gnd cparasitic c=5f
.ends
