.subckt tap_array_input xp xn fp fn fbias vtrickle vcas park vcc vdd gnd

* INPUT FOLLOWERS
xqfp vcc xp fp gnd npn13G2 Nx=1                     ; 258 uA, near peak fT
xqfn vcc xn fn gnd npn13G2 Nx=1                     ; pair of xqfp
* The cascodes hold the follower tails under 1.6 V when the tap parks and fp, fn float up toward x.
xqcp fp vcas fcp gnd npn13G2 Nx=2                   ; base two Vbe up, 0.4 V Vce at 2.375 V and 0 C
xqcn fn vcas fcn gnd npn13G2 Nx=2                   ; pair of xqcp
* The follower tails run at a quarter of the reference density with extra degeneration, so that
* the park trickle through them is four times that of a slice unit and holds fp well below x.
xqtfpa fcp fb fepa gnd npn13G2 Nx=8                 ; 32 units for 258 uA, 8 uA a unit
xrtfpa fepa gnd gnd rppd w=1u l=4.86u b=0          ; 86 mV, the reference drop and Vt ln 4
xqtfpb fcp fb fepb gnd npn13G2 Nx=8                 ; as xqtfpa
xrtfpb fepb gnd gnd rppd w=1u l=4.86u b=0          ; as xrtfpa
xqtfpc fcp fb fepc gnd npn13G2 Nx=8                 ; as xqtfpa
xrtfpc fepc gnd gnd rppd w=1u l=4.86u b=0          ; as xrtfpa
xqtfpd fcp fb fepd gnd npn13G2 Nx=8                 ; as xqtfpa
xrtfpd fepd gnd gnd rppd w=1u l=4.86u b=0          ; as xrtfpa
xqtfna fcn fb fena gnd npn13G2 Nx=8                 ; as xqtfpa
xrtfna fena gnd gnd rppd w=1u l=4.86u b=0          ; as xrtfpa
xqtfnb fcn fb fenb gnd npn13G2 Nx=8                 ; as xqtfpa
xrtfnb fenb gnd gnd rppd w=1u l=4.86u b=0          ; as xrtfpa
xqtfnc fcn fb fenc gnd npn13G2 Nx=8                 ; as xqtfpa
xrtfnc fenc gnd gnd rppd w=1u l=4.86u b=0          ; as xrtfpa
xqtfnd fcn fb fend gnd npn13G2 Nx=8                 ; as xqtfpa
xrtfnd fend gnd gnd rppd w=1u l=4.86u b=0          ; as xrtfpa
xmfbp fb park fbias vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.16p ad=1.16p ps=10.6u pd=10.6u ; Vsg 0.7 V, so wide to charge the tail bases in under 1 ns
xmfbn fb park vtrickle gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; parked, 9.6 uA holds fp down
.ends tap_array_input

.subckt tap_array_full xp xn tb0 tb1 tb2 tb3 tb4 sgn sref fbias vtrickle vcas park sump sumn vcc vdd gnd

* INPUT
xin xp xn fp fn fbias vtrickle vcas park vcc vdd gnd tap_array_input

* SLICES
* Each slice has a tail on either side and its degeneration between the emitters, so the resistor
* drops no DC and the tails keep 0.3 V at 2.375 V and 0 C.
xqs0p cp fp s0p gnd npn13G2 Nx=1                    ; 64 uA slice
xqs0n cn fn s0n gnd npn13G2 Nx=1                    ; pair of xqs0p
xrd0 s0p s0n gnd rppd w=1u l=17.62u b=0            ; 0.3 V over the slice current
xqt0p s0p tb0 t0p gnd npn13G2 Nx=1                  ; 1 unit of 32 uA
xqt0n s0n tb0 t0n gnd npn13G2 Nx=1                  ; pair of xqt0p
xrt0p t0p gnd gnd rppd w=1u l=5.69u b=0            ; 50 mV degeneration
xrt0n t0n gnd gnd rppd w=1u l=5.69u b=0            ; pair of xrt0p
xqs1p cp fp s1p gnd npn13G2 Nx=1                    ; 129 uA slice
xqs1n cn fn s1n gnd npn13G2 Nx=1                    ; pair of xqs1p
xrd1 s1p s1n gnd rppd w=1u l=8.450u b=0             ; as bit 0, trimmed for binary weight
xqt1p s1p tb1 t1p gnd npn13G2 Nx=2                  ; 2 units of 32 uA
xqt1n s1n tb1 t1n gnd npn13G2 Nx=2                  ; pair of xqt1p
xrt1p t1p gnd gnd rppd w=1u l=2.71u b=0            ; 50 mV degeneration
xrt1n t1n gnd gnd rppd w=1u l=2.71u b=0            ; pair of xrt1p
xqs2p cp fp s2p gnd npn13G2 Nx=1                    ; 258 uA slice
xqs2n cn fn s2n gnd npn13G2 Nx=1                    ; pair of xqs2p
xrd2 s2p s2n gnd rppd w=1u l=3.905u b=0             ; as bit 0, trimmed for binary weight
xqt2p s2p tb2 t2p gnd npn13G2 Nx=4                  ; 4 units of 32 uA
xqt2n s2n tb2 t2n gnd npn13G2 Nx=4                  ; pair of xqt2p
xrt2p t2p gnd gnd rppd w=2u l=2.71u b=0            ; 50 mV degeneration
xrt2n t2n gnd gnd rppd w=2u l=2.71u b=0            ; pair of xrt2p
xqs3p cp fp s3p gnd npn13G2 Nx=1                    ; 516 uA slice
xqs3n cn fn s3n gnd npn13G2 Nx=1                    ; pair of xqs3p
xrd3 s3p s3n gnd rppd w=2u l=3.555u b=0             ; as bit 0, trimmed for binary weight
xqt3p s3p tb3 t3p gnd npn13G2 Nx=8                  ; 8 units of 32 uA
xqt3n s3n tb3 t3n gnd npn13G2 Nx=8                  ; pair of xqt3p
xrt3p t3p gnd gnd rppd w=4u l=2.71u b=0            ; 50 mV degeneration
xrt3n t3n gnd gnd rppd w=4u l=2.71u b=0            ; pair of xrt3p
xqs4p cp fp s4p gnd npn13G2 Nx=2                    ; 1 mA slice, Nx=2 for a lower Vbe
xqs4n cn fn s4n gnd npn13G2 Nx=2                    ; pair of xqs4p
xrd4 s4p s4n gnd rppd w=2u l=1.545u b=0             ; as bit 0, trimmed for binary weight
xqt4pa s4p tb4 t4pa gnd npn13G2 Nx=8                ; 16 units as two of 8
xrt4pa t4pa gnd gnd rppd w=4u l=2.71u b=0          ; 50 mV degeneration
xqt4pb s4p tb4 t4pb gnd npn13G2 Nx=8                ; as xqt4pa
xrt4pb t4pb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa
xqt4na s4n tb4 t4na gnd npn13G2 Nx=8                ; as xqt4pa
xrt4na t4na gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa
xqt4nb s4n tb4 t4nb gnd npn13G2 Nx=8                ; as xqt4pa
xrt4nb t4nb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa

* SIGN QUAD
xqqa sumn sgn cp gnd npn13G2 Nx=1                   ; 2 mA at most
xqqb sump sref cp gnd npn13G2 Nx=1                  ; as xqqa
xqqc sump sgn cn gnd npn13G2 Nx=1                   ; as xqqa
xqqd sumn sref cn gnd npn13G2 Nx=1                  ; as xqqa
.ends tap_array_full

.subckt tap_array_half xp xn tb0 tb1 tb2 tb3 tb4 sgn sref fbias vtrickle vcas park sump sumn vcc vdd gnd

* INPUT
xin xp xn fp fn fbias vtrickle vcas park vcc vdd gnd tap_array_input

* SLICES
* The slices of bits 1 to 4 are those of bits 0 to 3 of a full tap, at the same currents.
* Bit 0 is a half unit, with its degeneration doubled and the series resistance added.
xqs0p cp fp s0p gnd npn13G2 Nx=1                    ; 32 uA slice
xqs0n cn fn s0n gnd npn13G2 Nx=1                    ; pair of xqs0p
xrd0a s0p d0 gnd rppd w=1u l=17.805u b=0           ; 9.4 kohm, 0.15 V a side at 16 uA, folded
xrd0b d0 s0n gnd rppd w=1u l=17.805u b=0           ; as xrd0a
xqt0p s0p tb0 t0p gnd npn13G2 Nx=1                  ; 1 unit of 16 uA
xqt0n s0n tb0 t0n gnd npn13G2 Nx=1                  ; pair of xqt0p
xrt0p t0p gnd gnd rppd w=1u l=5.69u b=0            ; 25 mV, as in the tap's reference
xrt0n t0n gnd gnd rppd w=1u l=5.69u b=0            ; pair of xrt0p
xqs1p cp fp s1p gnd npn13G2 Nx=1                    ; 64 uA slice
xqs1n cn fn s1n gnd npn13G2 Nx=1                    ; pair of xqs1p
xrd1 s1p s1n gnd rppd w=1u l=17.62u b=0            ; as bit 0 of a full tap
xqt1p s1p tb1 t1p gnd npn13G2 Nx=2                  ; 2 units of 16 uA
xqt1n s1n tb1 t1n gnd npn13G2 Nx=2                  ; pair of xqt1p
xrt1p t1p gnd gnd rppd w=1u l=2.71u b=0            ; 25 mV, as in the tap's reference
xrt1n t1n gnd gnd rppd w=1u l=2.71u b=0            ; pair of xrt1p
xqs2p cp fp s2p gnd npn13G2 Nx=1                    ; 129 uA slice
xqs2n cn fn s2n gnd npn13G2 Nx=1                    ; pair of xqs2p
xrd2 s2p s2n gnd rppd w=1u l=8.450u b=0             ; as bit 1 of a full tap
xqt2p s2p tb2 t2p gnd npn13G2 Nx=4                  ; 4 units of 16 uA
xqt2n s2n tb2 t2n gnd npn13G2 Nx=4                  ; pair of xqt2p
xrt2p t2p gnd gnd rppd w=2u l=2.71u b=0            ; 25 mV, as in the tap's reference
xrt2n t2n gnd gnd rppd w=2u l=2.71u b=0            ; pair of xrt2p
xqs3p cp fp s3p gnd npn13G2 Nx=1                    ; 258 uA slice
xqs3n cn fn s3n gnd npn13G2 Nx=1                    ; pair of xqs3p
xrd3 s3p s3n gnd rppd w=1u l=3.905u b=0             ; as bit 2 of a full tap
xqt3p s3p tb3 t3p gnd npn13G2 Nx=8                  ; 8 units of 16 uA
xqt3n s3n tb3 t3n gnd npn13G2 Nx=8                  ; pair of xqt3p
xrt3p t3p gnd gnd rppd w=4u l=2.71u b=0            ; 25 mV, as in the tap's reference
xrt3n t3n gnd gnd rppd w=4u l=2.71u b=0            ; pair of xrt3p
xqs4p cp fp s4p gnd npn13G2 Nx=1                    ; 516 uA slice
xqs4n cn fn s4n gnd npn13G2 Nx=1                    ; pair of xqs4p
xrd4 s4p s4n gnd rppd w=2u l=3.555u b=0             ; as bit 3 of a full tap
xqt4pa s4p tb4 t4pa gnd npn13G2 Nx=8                ; 16 units as two of 8
xrt4pa t4pa gnd gnd rppd w=4u l=2.71u b=0          ; 25 mV, as in the tap's reference
xqt4pb s4p tb4 t4pb gnd npn13G2 Nx=8                ; as xqt4pa
xrt4pb t4pb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa
xqt4na s4n tb4 t4na gnd npn13G2 Nx=8                ; as xqt4pa
xrt4na t4na gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa
xqt4nb s4n tb4 t4nb gnd npn13G2 Nx=8                ; as xqt4pa
xrt4nb t4nb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa

* SIGN QUAD
xqqa sumn sgn cp gnd npn13G2 Nx=1                   ; 1 mA at most
xqqb sump sref cp gnd npn13G2 Nx=1                  ; as xqqa
xqqc sump sgn cn gnd npn13G2 Nx=1                   ; as xqqa
xqqd sumn sref cn gnd npn13G2 Nx=1                  ; as xqqa
.ends tap_array_half

.subckt tap_array_six xp xn tb0 tb1 tb2 tb3 tb4 tb5 sgn sref fbias vtrickle vcas park sump sumn vcc vdd gnd

* INPUT
xin xp xn fp fn fbias vtrickle vcas park vcc vdd gnd tap_array_input

* SLICES
* The first postcursor keeps the half tap's 32 uA step and gains a sixth bit, so it reaches 2 mA.
* Bits 1 to 5 are the slices of bits 0 to 4 of a full tap, with tails of 16 uA units.
xqs0p cp fp s0p gnd npn13G2 Nx=1                    ; 32 uA slice
xqs0n cn fn s0n gnd npn13G2 Nx=1                    ; pair of xqs0p
xrd0a s0p d0 gnd rppd w=1u l=17.805u b=0           ; 9.4 kohm, 0.15 V a side at 16 uA, folded
xrd0b d0 s0n gnd rppd w=1u l=17.805u b=0           ; as xrd0a
xqt0p s0p tb0 t0p gnd npn13G2 Nx=1                  ; 1 unit of 16 uA
xqt0n s0n tb0 t0n gnd npn13G2 Nx=1                  ; pair of xqt0p
xrt0p t0p gnd gnd rppd w=1u l=5.69u b=0            ; 25 mV, as in the tap's reference
xrt0n t0n gnd gnd rppd w=1u l=5.69u b=0            ; pair of xrt0p
xqs1p cp fp s1p gnd npn13G2 Nx=1                    ; 64 uA slice
xqs1n cn fn s1n gnd npn13G2 Nx=1                    ; pair of xqs1p
xrd1 s1p s1n gnd rppd w=1u l=17.62u b=0            ; as bit 0 of a full tap
xqt1p s1p tb1 t1p gnd npn13G2 Nx=2                  ; 2 units of 16 uA
xqt1n s1n tb1 t1n gnd npn13G2 Nx=2                  ; pair of xqt1p
xrt1p t1p gnd gnd rppd w=1u l=2.71u b=0            ; 25 mV, as in the tap's reference
xrt1n t1n gnd gnd rppd w=1u l=2.71u b=0            ; pair of xrt1p
xqs2p cp fp s2p gnd npn13G2 Nx=1                    ; 129 uA slice
xqs2n cn fn s2n gnd npn13G2 Nx=1                    ; pair of xqs2p
xrd2 s2p s2n gnd rppd w=1u l=8.450u b=0             ; as bit 1 of a full tap
xqt2p s2p tb2 t2p gnd npn13G2 Nx=4                  ; 4 units of 16 uA
xqt2n s2n tb2 t2n gnd npn13G2 Nx=4                  ; pair of xqt2p
xrt2p t2p gnd gnd rppd w=2u l=2.71u b=0            ; 25 mV, as in the tap's reference
xrt2n t2n gnd gnd rppd w=2u l=2.71u b=0            ; pair of xrt2p
xqs3p cp fp s3p gnd npn13G2 Nx=1                    ; 258 uA slice
xqs3n cn fn s3n gnd npn13G2 Nx=1                    ; pair of xqs3p
xrd3 s3p s3n gnd rppd w=1u l=3.905u b=0             ; as bit 2 of a full tap
xqt3p s3p tb3 t3p gnd npn13G2 Nx=8                  ; 8 units of 16 uA
xqt3n s3n tb3 t3n gnd npn13G2 Nx=8                  ; pair of xqt3p
xrt3p t3p gnd gnd rppd w=4u l=2.71u b=0            ; 25 mV, as in the tap's reference
xrt3n t3n gnd gnd rppd w=4u l=2.71u b=0            ; pair of xrt3p
xqs4p cp fp s4p gnd npn13G2 Nx=1                    ; 516 uA slice
xqs4n cn fn s4n gnd npn13G2 Nx=1                    ; pair of xqs4p
xrd4 s4p s4n gnd rppd w=2u l=3.555u b=0             ; as bit 3 of a full tap
xqt4pa s4p tb4 t4pa gnd npn13G2 Nx=8                ; 16 units as two of 8
xrt4pa t4pa gnd gnd rppd w=4u l=2.71u b=0          ; 25 mV, as in the tap's reference
xqt4pb s4p tb4 t4pb gnd npn13G2 Nx=8                ; as xqt4pa
xrt4pb t4pb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa
xqt4na s4n tb4 t4na gnd npn13G2 Nx=8                ; as xqt4pa
xrt4na t4na gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa
xqt4nb s4n tb4 t4nb gnd npn13G2 Nx=8                ; as xqt4pa
xrt4nb t4nb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa

xqs5p cp fp s5p gnd npn13G2 Nx=2                    ; 1 mA slice, Nx=2 for a lower Vbe
xqs5n cn fn s5n gnd npn13G2 Nx=2                    ; pair of xqs5p
xrd5 s5p s5n gnd rppd w=2u l=1.545u b=0             ; as bit 4 of a full tap
xqt5pa s5p tb5 t5pa gnd npn13G2 Nx=8                ; 32 units as four of 8
xrt5pa t5pa gnd gnd rppd w=4u l=2.71u b=0          ; 25 mV, as in the tap's reference
xqt5pb s5p tb5 t5pb gnd npn13G2 Nx=8                ; as xqt5pa
xrt5pb t5pb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt5pa
xqt5pc s5p tb5 t5pc gnd npn13G2 Nx=8                ; as xqt5pa
xrt5pc t5pc gnd gnd rppd w=4u l=2.71u b=0          ; as xrt5pa
xqt5pd s5p tb5 t5pd gnd npn13G2 Nx=8                ; as xqt5pa
xrt5pd t5pd gnd gnd rppd w=4u l=2.71u b=0          ; as xrt5pa
xqt5na s5n tb5 t5na gnd npn13G2 Nx=8                ; as xqt5pa
xrt5na t5na gnd gnd rppd w=4u l=2.71u b=0          ; as xrt5pa
xqt5nb s5n tb5 t5nb gnd npn13G2 Nx=8                ; as xqt5pa
xrt5nb t5nb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt5pa
xqt5nc s5n tb5 t5nc gnd npn13G2 Nx=8                ; as xqt5pa
xrt5nc t5nc gnd gnd rppd w=4u l=2.71u b=0          ; as xrt5pa
xqt5nd s5n tb5 t5nd gnd npn13G2 Nx=8                ; as xqt5pa
xrt5nd t5nd gnd gnd rppd w=4u l=2.71u b=0          ; as xrt5pa

* SIGN QUAD
xqqa sumn sgn cp gnd npn13G2 Nx=1                   ; 2 mA at most
xqqb sump sref cp gnd npn13G2 Nx=1                  ; as xqqa
xqqc sump sgn cn gnd npn13G2 Nx=1                   ; as xqqa
xqqd sumn sref cn gnd npn13G2 Nx=1                  ; as xqqa
.ends tap_array_six

.subckt tap_array_quarter xp xn tb0 tb1 tb2 tb3 tb4 sgn sref fbias vtrickle vcas park sump sumn vcc vdd gnd

* INPUT
xin xp xn fp fn fbias vtrickle vcas park vcc vdd gnd tap_array_input

* SLICES
* The slices of bits 2 to 4 are those of bits 0 to 2 of a full tap, at the same currents.
* Bits 0 and 1 are a quarter and a half unit, each with twice the next bit's degeneration.
xqs0p cp fp s0p gnd npn13G2 Nx=1                    ; 16 uA slice
xqs0n cn fn s0n gnd npn13G2 Nx=1                    ; pair of xqs0p
xrd0a s0p d0 gnd rppd w=1u l=36.075u b=0           ; 18.9 kohm, 0.15 V a side at 8 uA, folded
xrd0b d0 s0n gnd rppd w=1u l=36.075u b=0           ; as xrd0a
xqt0p s0p tb0 t0p gnd npn13G2 Nx=1                  ; 1 unit of 8 uA
xqt0n s0n tb0 t0n gnd npn13G2 Nx=1                  ; pair of xqt0p
xrt0p t0p gnd gnd rppd w=1u l=5.69u b=0            ; 12 mV, as in the tap's reference
xrt0n t0n gnd gnd rppd w=1u l=5.69u b=0            ; pair of xrt0p
xqs1p cp fp s1p gnd npn13G2 Nx=1                    ; 32 uA slice
xqs1n cn fn s1n gnd npn13G2 Nx=1                    ; pair of xqs1p
xrd1a s1p d1 gnd rppd w=1u l=17.805u b=0           ; as bit 0 of a half tap, folded
xrd1b d1 s1n gnd rppd w=1u l=17.805u b=0           ; as xrd1a
xqt1p s1p tb1 t1p gnd npn13G2 Nx=2                  ; 2 units of 8 uA
xqt1n s1n tb1 t1n gnd npn13G2 Nx=2                  ; pair of xqt1p
xrt1p t1p gnd gnd rppd w=1u l=2.71u b=0            ; 12 mV, as in the tap's reference
xrt1n t1n gnd gnd rppd w=1u l=2.71u b=0            ; pair of xrt1p
xqs2p cp fp s2p gnd npn13G2 Nx=1                    ; 64 uA slice
xqs2n cn fn s2n gnd npn13G2 Nx=1                    ; pair of xqs2p
xrd2 s2p s2n gnd rppd w=1u l=17.62u b=0            ; as bit 0 of a full tap
xqt2p s2p tb2 t2p gnd npn13G2 Nx=4                  ; 4 units of 8 uA
xqt2n s2n tb2 t2n gnd npn13G2 Nx=4                  ; pair of xqt2p
xrt2p t2p gnd gnd rppd w=2u l=2.71u b=0            ; 12 mV, as in the tap's reference
xrt2n t2n gnd gnd rppd w=2u l=2.71u b=0            ; pair of xrt2p
xqs3p cp fp s3p gnd npn13G2 Nx=1                    ; 129 uA slice
xqs3n cn fn s3n gnd npn13G2 Nx=1                    ; pair of xqs3p
xrd3 s3p s3n gnd rppd w=1u l=8.450u b=0             ; as bit 1 of a full tap
xqt3p s3p tb3 t3p gnd npn13G2 Nx=8                  ; 8 units of 8 uA
xqt3n s3n tb3 t3n gnd npn13G2 Nx=8                  ; pair of xqt3p
xrt3p t3p gnd gnd rppd w=4u l=2.71u b=0            ; 12 mV, as in the tap's reference
xrt3n t3n gnd gnd rppd w=4u l=2.71u b=0            ; pair of xrt3p
xqs4p cp fp s4p gnd npn13G2 Nx=1                    ; 258 uA slice
xqs4n cn fn s4n gnd npn13G2 Nx=1                    ; pair of xqs4p
xrd4 s4p s4n gnd rppd w=1u l=3.905u b=0             ; as bit 2 of a full tap
xqt4pa s4p tb4 t4pa gnd npn13G2 Nx=8                ; 16 units as two of 8
xrt4pa t4pa gnd gnd rppd w=4u l=2.71u b=0          ; 12 mV, as in the tap's reference
xqt4pb s4p tb4 t4pb gnd npn13G2 Nx=8                ; as xqt4pa
xrt4pb t4pb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa
xqt4na s4n tb4 t4na gnd npn13G2 Nx=8                ; as xqt4pa
xrt4na t4na gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa
xqt4nb s4n tb4 t4nb gnd npn13G2 Nx=8                ; as xqt4pa
xrt4nb t4nb gnd gnd rppd w=4u l=2.71u b=0          ; as xrt4pa

* SIGN QUAD
xqqa sumn sgn cp gnd npn13G2 Nx=1                   ; 0.5 mA at most
xqqb sump sref cp gnd npn13G2 Nx=1                  ; as xqqa
xqqc sump sgn cn gnd npn13G2 Nx=1                   ; as xqqa
xqqd sumn sref cn gnd npn13G2 Nx=1                  ; as xqqa
.ends tap_array_quarter

.subckt tap_array x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n
+ tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3
+ tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 tb5_0
+ tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas park0
+ park1 park2 park3 park4 park5 park6 sump sumn vcc vdd gnd

* TAPS
* Full scale follows each tap's role. The main tap carries 2 mA and the 1 UI postcursor 2 mA in
* 63 steps of 32 uA, the first precursor 1 mA, and the half-UI taps and the outer postcursors 0.5 mA,
* because their trained codes sit near zero. The sum at full scale is 7 mA, which keeps the summing
* node within 0.4 V of VCC at slow.
xtap0 x0p x0n tb0_0 tb0_1 tb0_2 tb0_3 tb0_4 sgn0 sref fbias vtrickle vcas park0 sump sumn vcc vdd gnd
+ tap_array_half
xtap1 x1p x1n tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 sref fbias vtrickle vcas park1 sump sumn vcc vdd gnd
+ tap_array_quarter
xtap2 x2p x2n tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 sgn2 sref fbias vtrickle vcas park2 sump sumn vcc vdd gnd
+ tap_array_full
xtap3 x3p x3n tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 sref fbias vtrickle vcas park3 sump sumn vcc vdd gnd
+ tap_array_quarter
xtap4 x4p x4n tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4 sref fbias vtrickle vcas park4 sump sumn vcc vdd gnd
+ tap_array_six
xtap5 x5p x5n tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 sref fbias vtrickle vcas park5 sump sumn vcc vdd gnd
+ tap_array_quarter
xtap6 x6p x6n tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias vtrickle vcas park6 sump sumn vcc vdd gnd
+ tap_array_quarter

* SHARED LOAD
* Each half is two fingers, drawn as a common-centroid quad with the other half's.
xrloadpa vcc sump gnd rppd w=10u l=7.27u b=0        ; with xrloadpb 98 ohm, 0.37 V at full scale on every tap at slow
xrloadpb vcc sump gnd rppd w=10u l=7.27u b=0        ; as xrloadpa
xrloadna vcc sumn gnd rppd w=10u l=7.27u b=0        ; as xrloadpa
xrloadnb vcc sumn gnd rppd w=10u l=7.27u b=0        ; as xrloadpa
.ends tap_array
