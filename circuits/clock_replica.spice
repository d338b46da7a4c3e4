.subckt clock_replica ckinp ckinn outp outn ibias vcc gnd

* TERMINATION
* The same three-unit arms as the data termination, so the first stage sees the pin swing divided
* by three at collector level, as delay cell 1 does at x0.
xrp1 ckinp ap gnd rppd w=20u l=1.015u b=0          ; 16.7 ohm, a third of the 50 ohm arm
xrp2 ap inp gnd rppd w=20u l=1.015u b=0            ; as xrp1
xrp3 inp ckcm gnd rppd w=20u l=1.015u b=0          ; as xrp1
xrn1 ckinn an gnd rppd w=20u l=1.015u b=0          ; as xrp1
xrn2 an inn gnd rppd w=20u l=1.015u b=0            ; as xrp1
xrn3 inn ckcm gnd rppd w=20u l=1.015u b=0          ; as xrp1
xrcmh vcc ckcm gnd rppd w=0.5u l=3.58u b=0         ; CM at 0.92 VCC, the data termination's level
xrcml ckcm gnd gnd rppd w=0.5u l=43.96u b=0        ; 25 kohm in all, 0.1 mA
xccm ckcm vcc cap_cmim w=20u l=20u                 ; 600 fF, CM follows VCC as vcm does
xcinp inp gnd cparasitic c=10f                     ; route to the first stage
xcinn inn gnd cparasitic c=10f                     ; as xcinp

* REFERENCE
* As in the delay cell, the diode's base current is taken through xrbase to make up for the tails'
* base currents. Six half tails draw three quarters of the cell's four, so xrbase is 75 kohm.
xqr ibias bref ur gnd npn13G2 Nx=1                 ; the delay cell's reference diode
xrbase ibias bref gnd rppd w=0.5u l=143.96u b=0    ; 75 kohm, three quarters of the cell's
xrr ur gnd gnd rppd w=1u l=3.2u b=0                ; 900 ohm, as in the delay cell

* CASCODE BIAS
xrb1 vcc vb gnd rppd w=1u l=20.819u b=0            ; as in the delay cell
xrb2 vb vbd gnd rppd w=1u l=12.935u b=0            ; as in the delay cell
xqb vbd vbd gnd gnd npn13G2 Nx=1                   ; as in the delay cell
xcb vb gnd cap_cmim w=11.55u l=11.55u              ; as in the delay cell

* STAGE 1
* Every stage is a delay cell sub-stage at half its current: half the emitters, twice the
* resistors and half the capacitors, so each RC and each swing is the cell's own.
xq1a o1n inp e1a gnd npn13G2 Nx=2                  ; 0.5 mA a side, the cell's current density
xq1b o1p inn e1b gnd npn13G2 Nx=2                  ; pair of xq1a
xr1la vcc o1n gnd rppd w=1u l=1.338u b=0           ; 418 ohm, twice the cell's load
xr1lb vcc o1p gnd rppd w=1u l=1.338u b=0           ; pair of xr1la
xr1ea e1a t1 gnd rppd w=1u l=1.012u b=0            ; 333 ohm, twice the cell's degeneration
xr1eb e1b t1 gnd rppd w=1u l=1.012u b=0            ; pair of xr1ea
xr1s e1a d1 gnd rppd w=0.5u l=2.446u b=0           ; 1.41 kohm, twice the cell's
xc1e d1 e1b cap_cmim w=2.85u l=2.85u               ; 12 fF, half the cell's
xc1l o1p o1n cap_cmim w=3.01u l=3.01u              ; 14 fF, half the cell's
xq1c t1 vb s1 gnd npn13G2 Nx=1                     ; cascode
xq1t s1 ibias u1 gnd npn13G2 Nx=5                  ; 1 mA tail, 10:1 mirror at the cell's density
xr1t u1 gnd gnd rppd w=4u l=0.81u b=0              ; 70 ohm, twice the cell's

* STAGE 2
xq2a o2n o1p e2a gnd npn13G2 Nx=2                  ; as stage 1
xq2b o2p o1n e2b gnd npn13G2 Nx=2                  ; as stage 1
xr2la vcc o2n gnd rppd w=1u l=1.338u b=0           ; as stage 1
xr2lb vcc o2p gnd rppd w=1u l=1.338u b=0           ; as stage 1
xr2ea e2a t2 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr2eb e2b t2 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr2s e2a d2 gnd rppd w=0.5u l=2.446u b=0           ; as stage 1
xc2e d2 e2b cap_cmim w=2.85u l=2.85u               ; as stage 1
xc2l o2p o2n cap_cmim w=3.01u l=3.01u              ; as stage 1
xq2c t2 vb s2 gnd npn13G2 Nx=1                     ; as stage 1
xq2t s2 ibias u2 gnd npn13G2 Nx=5                  ; as stage 1
xr2t u2 gnd gnd rppd w=4u l=0.81u b=0              ; as stage 1

* STAGE 3
xq3a o3n o2p e3a gnd npn13G2 Nx=2                  ; as stage 1
xq3b o3p o2n e3b gnd npn13G2 Nx=2                  ; as stage 1
xr3la vcc o3n gnd rppd w=1u l=1.338u b=0           ; as stage 1
xr3lb vcc o3p gnd rppd w=1u l=1.338u b=0           ; as stage 1
xr3ea e3a t3 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr3eb e3b t3 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr3s e3a d3 gnd rppd w=0.5u l=2.446u b=0           ; as stage 1
xc3e d3 e3b cap_cmim w=2.85u l=2.85u               ; as stage 1
xc3l o3p o3n cap_cmim w=3.01u l=3.01u              ; as stage 1
xq3c t3 vb s3 gnd npn13G2 Nx=1                     ; as stage 1
xq3t s3 ibias u3 gnd npn13G2 Nx=5                  ; as stage 1
xr3t u3 gnd gnd rppd w=4u l=0.81u b=0              ; as stage 1

* STAGE 4
xq4a o4n o3p e4a gnd npn13G2 Nx=2                  ; as stage 1
xq4b o4p o3n e4b gnd npn13G2 Nx=2                  ; as stage 1
xr4la vcc o4n gnd rppd w=1u l=1.338u b=0           ; as stage 1
xr4lb vcc o4p gnd rppd w=1u l=1.338u b=0           ; as stage 1
xr4ea e4a t4 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr4eb e4b t4 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr4s e4a d4 gnd rppd w=0.5u l=2.446u b=0           ; as stage 1
xc4e d4 e4b cap_cmim w=2.85u l=2.85u               ; as stage 1
xc4l o4p o4n cap_cmim w=3.01u l=3.01u              ; as stage 1
xq4c t4 vb s4 gnd npn13G2 Nx=1                     ; as stage 1
xq4t s4 ibias u4 gnd npn13G2 Nx=5                  ; as stage 1
xr4t u4 gnd gnd rppd w=4u l=0.81u b=0              ; as stage 1

* STAGE 5
xq5a o5n o4p e5a gnd npn13G2 Nx=2                  ; as stage 1
xq5b o5p o4n e5b gnd npn13G2 Nx=2                  ; as stage 1
xr5la vcc o5n gnd rppd w=1u l=1.338u b=0           ; as stage 1
xr5lb vcc o5p gnd rppd w=1u l=1.338u b=0           ; as stage 1
xr5ea e5a t5 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr5eb e5b t5 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr5s e5a d5 gnd rppd w=0.5u l=2.446u b=0           ; as stage 1
xc5e d5 e5b cap_cmim w=2.85u l=2.85u               ; as stage 1
xc5l o5p o5n cap_cmim w=3.01u l=3.01u              ; as stage 1
* The summing bus's wire RC is copied here at this stage's 4.27 times the load resistance, so the
* clock follows the bus over the resistor and capacitor corners.
xc5s o5p o5n cap_cmim w=1.51u l=1.51u              ; 3.4 fF, 29 fF a side of bus on 98 ohm
xq5c t5 vb s5 gnd npn13G2 Nx=1                     ; as stage 1
xq5t s5 ibias u5 gnd npn13G2 Nx=5                  ; as stage 1
xr5t u5 gnd gnd rppd w=4u l=0.81u b=0              ; as stage 1

* STAGE 6
* No load capacitor, because the coupling network and the limiter's input pair load the output.
xq6a outn o5p e6a gnd npn13G2 Nx=2                 ; as stage 1
xq6b outp o5n e6b gnd npn13G2 Nx=2                 ; as stage 1
xr6la vcc outn gnd rppd w=1u l=1.338u b=0          ; as stage 1
xr6lb vcc outp gnd rppd w=1u l=1.338u b=0          ; as stage 1
xr6ea e6a t6 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr6eb e6b t6 gnd rppd w=1u l=1.012u b=0            ; as stage 1
xr6s e6a d6 gnd rppd w=0.5u l=2.446u b=0           ; as stage 1
xc6e d6 e6b cap_cmim w=2.85u l=2.85u               ; as stage 1
xq6c t6 vb s6 gnd npn13G2 Nx=1                     ; as stage 1
xq6t s6 ibias u6 gnd npn13G2 Nx=5                  ; as stage 1
xr6t u6 gnd gnd rppd w=4u l=0.81u b=0              ; as stage 1
.ends clock_replica
