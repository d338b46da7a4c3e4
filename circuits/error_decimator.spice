.subckt error_decimator ep en ckp ckn outp outn ibias vcc gnd
* REFERENCE
xqref ibias ibias nref gnd npn13G2 Nx=1  ; 100 uA diode, pin near 0.87 V
xrref nref gnd gnd rppd w=0.5u l=1.27u b=0  ; 80 mV degeneration

* CLOCK FOLLOWERS
xqfp vcc ckp cke_p gnd npn13G2 Nx=1
xrfp cke_p gnd gnd rppd w=0.5u l=7.18u b=0  ; 0.4 mA pulldown
xqfn vcc ckn cke_n gnd npn13G2 Nx=1
xrfn cke_n gnd gnd rppd w=0.5u l=7.18u b=0  ; 0.4 mA pulldown

* INPUT DELAY
* The error samples are held back about 70 ps so that the 1.25 GHz edge falls mid-sample.
xrid1lp vcc id1p gnd rppd w=0.5u l=1.65u b=0  ; 250 mV at 0.25 mA
xrid1ln vcc id1n gnd rppd w=0.5u l=1.65u b=0
xqid1a id1n ep id1_e gnd npn13G2 Nx=1  ; smallest device
xqid1b id1p en id1_e gnd npn13G2 Nx=1
xrid1s id1_e id1_c gnd rppd w=0.5u l=2.81u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqid1t id1_c ibias eid1t gnd npn13G2 Nx=1  ; 0.25 mA tail
xrid1t eid1t gnd gnd rppd w=1.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xrid2lp vcc dp gnd rppd w=0.5u l=1.65u b=0  ; 250 mV at 0.25 mA
xrid2ln vcc dn gnd rppd w=0.5u l=1.65u b=0
xqid2a dn id1p id2_e gnd npn13G2 Nx=1  ; smallest device
xqid2b dp id1n id2_e gnd npn13G2 Nx=1
xrid2s id2_e id2_c gnd rppd w=0.5u l=2.81u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqid2t id2_c ibias eid2t gnd npn13G2 Nx=1  ; 0.25 mA tail
xrid2t eid2t gnd gnd rppd w=1.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcid1p id1p gnd cap_cmim w=7.5u l=7.5u  ; 84 fF sets the delay
xcid1n id1n gnd cap_cmim w=7.5u l=7.5u

* SAMPLE ON THE RISING EDGE
xralp vcc ap gnd rppd w=0.5u l=0.69u b=0  ; 250 mV at 0.5 mA
xraln vcc an gnd rppd w=0.5u l=0.69u b=0
xqad1 an dp a_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqad2 ap dn a_ed gnd npn13G2 Nx=1
xqax1 an ap a_ex gnd npn13G2 Nx=1  ; matches the data pair
xqax2 ap an a_ex gnd npn13G2 Nx=1
xqac1 a_ed cke_n a_et gnd npn13G2 Nx=1  ; about 1 mA per emitter unit
xqac2 a_ex cke_p a_et gnd npn13G2 Nx=1
xrak1 a_ed a_et gnd rppd w=0.5u l=307.4u b=0  ; 160 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xrak2 a_ex a_et gnd rppd w=0.5u l=307.4u b=0
xqat a_et ibias eat gnd npn13G2 Nx=2  ; 0.5 mA tail
xrat eat gnd gnd rppd w=2.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xrblp vcc outp gnd rppd w=0.5u l=0.69u b=0  ; 250 mV at 0.5 mA
xrbln vcc outn gnd rppd w=0.5u l=0.69u b=0
xqbd1 outn ap b_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqbd2 outp an b_ed gnd npn13G2 Nx=1
xqbx1 outn outp b_ex gnd npn13G2 Nx=1  ; matches the data pair
xqbx2 outp outn b_ex gnd npn13G2 Nx=1
xqbc1 b_ed cke_p b_et gnd npn13G2 Nx=1  ; about 1 mA per emitter unit
xqbc2 b_ex cke_n b_et gnd npn13G2 Nx=1
xrbk1 b_ed b_et gnd rppd w=0.5u l=307.4u b=0  ; 160 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xrbk2 b_ex b_et gnd rppd w=0.5u l=307.4u b=0
xqbt b_et ibias ebt gnd npn13G2 Nx=2  ; 0.5 mA tail
xrbt ebt gnd gnd rppd w=2.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcbp outp gnd cparasitic c=5f  ; output wiring
xcbn outn gnd cparasitic c=5f
.ends
