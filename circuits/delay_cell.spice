.subckt delay_cell inp inn outp outn ibias en vcc vdd gnd

* STAGE 1
xq1a o1n inp e1a gnd npn13G2 Nx=4                  ; 1 mA a side, Nx=4 to cut the self-heating tail
xq1b o1p inn e1b gnd npn13G2 Nx=4                  ; pair of xq1a
xr1la vcc o1n gnd rppd w=2u l=1.338u b=0           ; 209 ohm, 1 dB of gain at tt covers the slow corner's RC
xr1lb vcc o1p gnd rppd w=2u l=1.338u b=0           ; pair of xr1la
xr1ea e1a t1 gnd rppd w=2u l=1.012u b=0            ; 166 ohm, 0.15 V drop keeps 130 mV linear
xr1eb e1b t1 gnd rppd w=2u l=1.012u b=0            ; pair of xr1ea
xr1s e1a d1 gnd rppd w=1u l=2.477u b=0             ; 706 ohm, caps the high-frequency boost
xc1e d1 e1b cap_cmim w=4.03u l=4.03u               ; 24 fF, degeneration zero near 6 GHz
xc1l o1p o1n cap_cmim w=4.26u l=4.26u              ; 27 fF across the pair, 11 ps load pole
xq1c t1 vb s1 gnd npn13G2 Nx=2                     ; cascode, holds the tail Vce when the cell parks
xq1t s1 ibias u1 gnd npn13G2 Nx=10                 ; 2 mA tail, 20:1 mirror of the reference
xr1k s1 gnd gnd rppd w=0.5u l=67.0u b=0            ; 35 kohm, 20 uA through the cascode when the cell parks, so no node is left to leakage
xr1t u1 gnd gnd rppd w=8u l=0.81u b=0              ; 35 ohm, the reference drop less the tail's higher Vbe

* STAGE 2
xq2a o2n o1p e2a gnd npn13G2 Nx=4                  ; as stage 1
xq2b o2p o1n e2b gnd npn13G2 Nx=4                  ; as stage 1
xr2la vcc o2n gnd rppd w=2u l=1.338u b=0           ; as stage 1
xr2lb vcc o2p gnd rppd w=2u l=1.338u b=0           ; as stage 1
xr2ea e2a t2 gnd rppd w=2u l=1.012u b=0            ; as stage 1
xr2eb e2b t2 gnd rppd w=2u l=1.012u b=0            ; as stage 1
xr2s e2a d2 gnd rppd w=1u l=2.477u b=0             ; as stage 1
xc2e d2 e2b cap_cmim w=4.03u l=4.03u               ; as stage 1
xc2l o2p o2n cap_cmim w=4.26u l=4.26u              ; as stage 1
xq2c t2 vb s2 gnd npn13G2 Nx=2                     ; as stage 1
xq2t s2 ibias u2 gnd npn13G2 Nx=10                 ; as stage 1
xr2k s2 gnd gnd rppd w=0.5u l=67.0u b=0            ; as stage 1
xr2t u2 gnd gnd rppd w=8u l=0.81u b=0              ; as stage 1

* STAGE 3
xq3a o3n o2p e3a gnd npn13G2 Nx=4                  ; as stage 1
xq3b o3p o2n e3b gnd npn13G2 Nx=4                  ; as stage 1
xr3la vcc o3n gnd rppd w=2u l=1.338u b=0           ; as stage 1
xr3lb vcc o3p gnd rppd w=2u l=1.338u b=0           ; as stage 1
xr3ea e3a t3 gnd rppd w=2u l=1.012u b=0            ; as stage 1
xr3eb e3b t3 gnd rppd w=2u l=1.012u b=0            ; as stage 1
xr3s e3a d3 gnd rppd w=1u l=2.477u b=0             ; as stage 1
xc3e d3 e3b cap_cmim w=4.03u l=4.03u               ; as stage 1
xc3l o3p o3n cap_cmim w=4.26u l=4.26u              ; as stage 1
xq3c t3 vb s3 gnd npn13G2 Nx=2                     ; as stage 1
xq3t s3 ibias u3 gnd npn13G2 Nx=10                 ; as stage 1
xr3k s3 gnd gnd rppd w=0.5u l=67.0u b=0            ; as stage 1
xr3t u3 gnd gnd rppd w=8u l=0.81u b=0              ; as stage 1

* STAGE 4
* No load capacitor here, because the tap wire, the tap follower and the next cell load the output.
xq4a outn o3p e4a gnd npn13G2 Nx=4                 ; as stage 1
xq4b outp o3n e4b gnd npn13G2 Nx=4                 ; as stage 1
xr4la vcc outn gnd rppd w=2u l=1.338u b=0          ; as stage 1
xr4lb vcc outp gnd rppd w=2u l=1.338u b=0          ; as stage 1
xr4ea e4a t4 gnd rppd w=2u l=1.012u b=0            ; as stage 1
xr4eb e4b t4 gnd rppd w=2u l=1.012u b=0            ; as stage 1
xr4s e4a d4 gnd rppd w=1u l=2.477u b=0             ; as stage 1
xc4e d4 e4b cap_cmim w=4.03u l=4.03u               ; as stage 1
xq4c t4 vb s4 gnd npn13G2 Nx=2                     ; as stage 1
xq4t s4 ibias u4 gnd npn13G2 Nx=10                 ; as stage 1
xr4k s4 gnd gnd rppd w=0.5u l=67.0u b=0            ; as stage 1
xr4t u4 gnd gnd rppd w=8u l=0.81u b=0              ; as stage 1

* REFERENCE AND ENABLE
* The tails' base currents rise by half from tt to slow and hot, so the diode's own base current is
* taken through xrbase, whose drop makes up the loss. The reference current itself is PTAT from the bias.
xqr ibias bref ur gnd npn13G2 Nx=1                 ; 100 uA diode, pin stays under 0.95 V at 0 C
xrbase ibias bref gnd rppd w=0.5u l=192.17u b=0    ; 100 kohm, its base-current drop cancels the tails' base currents
xrr ur gnd gnd rppd w=1u l=3.2u b=0                ; 900 ohm, 2 mA tails at 100 uA
xmoff ibias enb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pulls the tail bases to ground when parked
xminvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; inverter, drives one small gate
xminvn enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter, drives one small gate

* CASCODE BIAS
* The cascode base is one Vbe plus a resistor drop, about 1.43 V, so that it tracks the tail Vbe over
* temperature. It stays on when the cell parks, because it keeps the parked tails under 1.6 V.
xrb1 vcc vb gnd rppd w=1u l=20.819u b=0            ; 5.4 kohm, 0.2 mA into the stack
xrb2 vb vbd gnd rppd w=1u l=12.935u b=0            ; 3.4 kohm, 0.65 V above the diode
xqb vbd vbd gnd gnd npn13G2 Nx=1                   ; diode, tracks the cascode Vbe
xcb vb gnd cap_cmim w=11.55u l=11.55u              ; 200 fF, holds vb against cascode base current steps
.ends delay_cell
