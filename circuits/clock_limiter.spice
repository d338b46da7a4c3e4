.subckt clock_limiter inp inn outp outn ibias vcc gnd

* REFERENCE
* As in the delay cell, the diode's base current is taken through xrbase to make up for the tails'
* base currents. Three tails draw three quarters of the cell's four, so xrbase is 75 kohm.
xqr ibias bref ur gnd npn13G2 Nx=1                  ; the delay cell's reference diode
xrbase ibias bref gnd rppd w=0.5u l=143.96u b=0     ; 75 kohm, three quarters of the cell's
xrr ur gnd gnd rppd w=1u l=3.2u b=0                 ; 900 ohm, as in the delay cell

* PREAMPLIFIER
* A linear gain stage ahead of the coupling capacitors. Its offset is blocked with the replica's,
* and it about doubles the edge rate at the first limiting pair, whose offset is not.
xq1a l1n inp e1a gnd npn13G2 Nx=2                   ; 1 mA a side, near peak fT
xq1b l1p inn e1b gnd npn13G2 Nx=2                   ; pair of xq1a
xr1ea e1a t1 gnd rppd w=4u l=0.5u b=0               ; 50 ohm, linear to about 100 mV
xr1eb e1b t1 gnd rppd w=4u l=0.5u b=0               ; pair of xr1ea
xr1la vcc l1n gnd rppd w=2u l=1.19u b=0             ; 190 ohm, gain 2.5, BC junction under 0.25 V forward
xr1lb vcc l1p gnd rppd w=2u l=1.19u b=0             ; pair of xr1la
xr1s t1 s1 gnd rppd w=1u l=0.5u b=0                 ; 200 ohm, drops 0.4 V, tail Vce under 1.6 V at fast
xq1t s1 ibias u1 gnd npn13G2 Nx=10                  ; 2 mA tail, 20:1 as the delay cell's
xr1t u1 gnd gnd rppd w=8u l=0.81u b=0               ; 35 ohm, as the delay cell's tail

* AC COUPLING
* The offsets of the replica and the preamplifier are blocked here, because a DC offset ahead of
* the limiting stages would move the rising and falling clock edges in opposite directions.
xccp l1p ap cap_cmim w=10u l=10u                    ; 150 fF, 0.5 GHz corner with 2.1 kohm
xccn l1n an cap_cmim w=10u l=10u                    ; pair of xccp
xrbp ap acm gnd rppd w=0.5u l=3.77u b=0             ; 2.1 kohm to the input CM
xrbn an acm gnd rppd w=0.5u l=3.77u b=0             ; pair of xrbp
xrcmh vcc acm gnd rppd w=0.5u l=6.46u b=0           ; CM at 0.86 VCC keeps the limiting pair out of saturation
xrcml acm gnd gnd rppd w=0.5u l=41.08u b=0          ; 25 kohm in all, 0.1 mA
xccm acm vcc cap_cmim w=20u l=20u                   ; 600 fF

* LIMITING STAGE
* Each side is four single-emitter devices, not one of Nx=4, because the kit draws one area error
* for each device whatever its Nx, and only separate devices average as a larger area does.
xq2a1 l2n ap e2 gnd npn13G2 Nx=1                    ; 1 mA a side in four units, for matching
xq2a2 l2n ap e2 gnd npn13G2 Nx=1                    ; as xq2a1
xq2a3 l2n ap e2 gnd npn13G2 Nx=1                    ; as xq2a1
xq2a4 l2n ap e2 gnd npn13G2 Nx=1                    ; as xq2a1
xq2b1 l2p an e2 gnd npn13G2 Nx=1                    ; pair of xq2a1
xq2b2 l2p an e2 gnd npn13G2 Nx=1                    ; pair of xq2a1
xq2b3 l2p an e2 gnd npn13G2 Nx=1                    ; pair of xq2a1
xq2b4 l2p an e2 gnd npn13G2 Nx=1                    ; pair of xq2a1
xr2cm vcc c2 gnd rppd w=4u l=1.27u b=0              ; 100 ohm, drops 0.2 V so the output pair stays out of saturation
xr2la c2 l2n gnd rppd w=2u l=0.885u b=0             ; 150 ohm, 300 mV at 2 mA
xr2lb c2 l2p gnd rppd w=2u l=0.885u b=0             ; pair of xr2la
xr2s e2 s2 gnd rppd w=1u l=0.5u b=0                 ; as xr1s
xq2t s2 ibias u2 gnd npn13G2 Nx=10                  ; as xq1t
xr2t u2 gnd gnd rppd w=8u l=0.81u b=0               ; as xr1t

* OUTPUT STAGE
xq3a1 outn l2p e3 gnd npn13G2 Nx=1                  ; 1 mA per emitter unit, two units a side as xq2a1
xq3a2 outn l2p e3 gnd npn13G2 Nx=1                  ; as xq3a1
xq3b1 outp l2n e3 gnd npn13G2 Nx=1                  ; pair of xq3a1
xq3b2 outp l2n e3 gnd npn13G2 Nx=1                  ; pair of xq3a1
xr3cm vcc c3 gnd rppd w=8u l=0.885u b=0             ; 38 ohm, output CM at VCC - 0.2 V as the clock_buffer takes it
xr3la c3 outn gnd rppd w=2u l=0.69u b=0             ; 125 ohm, 250 mV at 2 mA, 500 mVppd
xr3lb c3 outp gnd rppd w=2u l=0.69u b=0             ; pair of xr3la
xr3s e3 s3 gnd rppd w=1u l=0.5u b=0                 ; as xr1s
xq3t s3 ibias u3 gnd npn13G2 Nx=10                  ; as xq1t
xr3t u3 gnd gnd rppd w=8u l=0.81u b=0               ; as xr1t

* WIRES
xcl1p l1p gnd cparasitic c=5f
xcl1n l1n gnd cparasitic c=5f
xcl2p l2p gnd cparasitic c=5f
xcl2n l2n gnd cparasitic c=5f
.ends clock_limiter
