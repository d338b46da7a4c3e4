.subckt divider ckp ckn ip in qp qn ibias vcc gnd
* REFERENCE
xqref ibias ibias nref gnd npn13G2 Nx=1  ; 100 uA diode, pin near 0.87 V
xrref nref gnd gnd rppd w=0.5u l=1.27u b=0  ; 80 mV degeneration

* CLOCK FOLLOWERS
xqfp vcc ckp cke_p gnd npn13G2 Nx=1  ; drives both clock pairs
xrfp cke_p gnd gnd rppd w=0.5u l=5.69u b=0  ; 0.5 mA pulldown
xqfn vcc ckn cke_n gnd npn13G2 Nx=1
xrfn cke_n gnd gnd rppd w=0.5u l=5.69u b=0  ; 0.5 mA pulldown
xcckp cke_p gnd cparasitic c=5f  ; clock wiring
xcckn cke_n gnd cparasitic c=5f

* START STATE
* Each cross pair has one device of twice the area, which gives the latch about 18 mV (VT ln 2)
* of offset, five times the Vbe mismatch of a pair. Whichever latch holds while the clock is
* static at power-up then settles with mp high or sp low, and the first clock edge finds it there.

* LATCH MARGIN
* The loads give 370 mV of swing, so that a holding latch rides out the base-charge kick from the
* pairs that turn on at the same edge together with its own start offset. Each clock pair's hold
* device has twice the area, so both latches hold from 18 mV before the clock crossing to 18 mV
* after it. Without that window the slow clock of the second divider leaves master and slave open
* together, and the state runs through both.

* MASTER, TRANSPARENT WHILE CKP IS LOW
xrmlp vcc mp gnd rppd w=2.0u l=1.5u b=0  ; 370 mV at 1.6 mA
xrmln vcc mn gnd rppd w=2.0u l=1.5u b=0
xqmd1 mn sn m_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqmd2 mp sp m_ed gnd npn13G2 Nx=1
xqmx1 mn mp m_ex gnd npn13G2 Nx=2  ; start offset, favours mp high
xqmx2 mp mn m_ex gnd npn13G2 Nx=1  ; matches the data pair
xqmc1 m_ed cke_n m_et gnd npn13G2 Nx=1  ; 1.6 mA while tracking
xqmc2 m_ex cke_p m_et gnd npn13G2 Nx=2  ; holds before the crossing
xrmk1 m_ed m_et gnd rppd w=0.5u l=95.9u b=0  ; 50 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xrmk2 m_ex m_et gnd rppd w=0.5u l=95.9u b=0
xqmt m_et ibias emt gnd npn13G2 Nx=6  ; 1.6 mA tail
xrmt emt gnd gnd rppd w=8.0u l=0.81u b=0  ; 56 mV, 24 mV of Vbe under the reference

* SLAVE
xrslp vcc sp gnd rppd w=2.0u l=1.5u b=0  ; 370 mV at 1.6 mA
xrsln vcc sn gnd rppd w=2.0u l=1.5u b=0
xqsd1 sn mp s_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqsd2 sp mn s_ed gnd npn13G2 Nx=1
xqsx1 sn sp s_ex gnd npn13G2 Nx=1  ; matches the data pair
xqsx2 sp sn s_ex gnd npn13G2 Nx=2  ; start offset, favours sp low
xqsc1 s_ed cke_p s_et gnd npn13G2 Nx=1  ; 1.6 mA while tracking
xqsc2 s_ex cke_n s_et gnd npn13G2 Nx=2  ; holds before the crossing
xrsk1 s_ed s_et gnd rppd w=0.5u l=95.9u b=0  ; 50 kohm, 1% of the tail gives the idle pair's emitters a DC path with the clock stopped
xrsk2 s_ex s_et gnd rppd w=0.5u l=95.9u b=0
xqst s_et ibias est gnd npn13G2 Nx=6  ; 1.6 mA tail
xrst est gnd gnd rppd w=8.0u l=0.81u b=0  ; 56 mV, 24 mV of Vbe under the reference

* OUTPUT DELAY
* Both outputs carry the slicer's 50 ps output delay. The second divider then switches
* about 50 ps after the first-stage demux12 outputs, halfway between the even and odd edges.
xroi1lp vcc oi1p gnd rppd w=0.5u l=1.65u b=0  ; 250 mV at 0.25 mA
xroi1ln vcc oi1n gnd rppd w=0.5u l=1.65u b=0
xqoi1a oi1n mp oi1_e gnd npn13G2 Nx=1  ; smallest device
xqoi1b oi1p mn oi1_e gnd npn13G2 Nx=1
xroi1s oi1_e oi1_c gnd rppd w=0.5u l=2.81u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqoi1t oi1_c ibias eoi1t gnd npn13G2 Nx=1  ; 0.25 mA tail
xroi1t eoi1t gnd gnd rppd w=1.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xroi2lp vcc ip gnd rppd w=0.5u l=1.65u b=0  ; 250 mV at 0.25 mA
xroi2ln vcc in gnd rppd w=0.5u l=1.65u b=0
xqoi2a in oi1p oi2_e gnd npn13G2 Nx=1  ; smallest device
xqoi2b ip oi1n oi2_e gnd npn13G2 Nx=1
xroi2s oi2_e oi2_c gnd rppd w=0.5u l=2.81u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqoi2t oi2_c ibias eoi2t gnd npn13G2 Nx=1  ; 0.25 mA tail
xroi2t eoi2t gnd gnd rppd w=1.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcoi1p oi1p gnd cap_cmim w=5.9u l=5.9u  ; 52 fF sets the delay
xcoi1n oi1n gnd cap_cmim w=5.9u l=5.9u
xroq1lp vcc oq1p gnd rppd w=0.5u l=1.65u b=0  ; 250 mV at 0.25 mA
xroq1ln vcc oq1n gnd rppd w=0.5u l=1.65u b=0
xqoq1a oq1n sp oq1_e gnd npn13G2 Nx=1  ; smallest device
xqoq1b oq1p sn oq1_e gnd npn13G2 Nx=1
xroq1s oq1_e oq1_c gnd rppd w=0.5u l=2.81u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqoq1t oq1_c ibias eoq1t gnd npn13G2 Nx=1  ; 0.25 mA tail
xroq1t eoq1t gnd gnd rppd w=1.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xroq2lp vcc qp gnd rppd w=0.5u l=1.65u b=0  ; 250 mV at 0.25 mA
xroq2ln vcc qn gnd rppd w=0.5u l=1.65u b=0
xqoq2a qn oq1p oq2_e gnd npn13G2 Nx=1  ; smallest device
xqoq2b qp oq1n oq2_e gnd npn13G2 Nx=1
xroq2s oq2_e oq2_c gnd rppd w=0.5u l=2.81u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqoq2t oq2_c ibias eoq2t gnd npn13G2 Nx=1  ; 0.25 mA tail
xroq2t eoq2t gnd gnd rppd w=1.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcoq1p oq1p gnd cap_cmim w=5.9u l=5.9u  ; 52 fF sets the delay
xcoq1n oq1n gnd cap_cmim w=5.9u l=5.9u
.ends
