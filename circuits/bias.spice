.subckt bias iref ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5 ib_dl6 ib_dac ib_sum ib_sle ib_slo ib_slx
+ ib_ckb ib_div1 ib_div2 ib_dm1 ib_dm2 ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2
+ ib_cc3 ib_cc4 ib_cc5 ib_cc6 ib_cc7 ib_cc8 ib_cc9 ib_rep ib_lim vcm vcc vdd gnd

* REFERENCE
* The reference line carries only xm_ref and xm_feed. An HBT mirror, with its high output resistance,
* hands the current to the group lines.
xm_ref iref iref vdd vdd sg13_lv_pmos w=140u l=0.7u ng=14 as=28.7p ad=26.6p ps=157u pd=143u ; W/L 200 keeps the diode near weak inversion, L of 0.7 um for the 100 uA reference's accuracy
xm_feed feed iref vdd vdd sg13_lv_pmos w=144.9u l=0.7u ng=14 as=29.7p ad=27.5p ps=162u pd=148u ; 3.5% wider than xm_ref, makes up its lower Vds into xq_feed
xq_feed feed feed_base feed_emitter gnd npn13G2 Nx=1 ; 100 uA diode of the group sinks
xr_feed_base feed feed_base gnd rppd w=0.5u l=28.71u b=0 ; 15 kohm, its base-current drop cancels the sinks' base currents
xr_feed feed_emitter gnd gnd rppd w=1u l=3.712u b=0 ; 1 kohm, 100 mV of degeneration for matching
xc_iref iref gnd cap_cmim w=10u l=10u ; 150 fF, holds the line near its operating point while VDD ramps

* GROUP LINES
* Each group of three to five outputs has its own diode at 200 uA, so that no gate line carries more
* than about 3 pF and the outputs settle within a few ns of the reference.
xq_g0_sink g0 feed g0_emitter gnd npn13G2 Nx=2 ; twice xq_feed, 200 uA
xr_g0 g0_emitter gnd gnd rppd w=2u l=3.712u b=0 ; half of xr_feed
xm_g0 g0 g0 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41.0p ad=38.0p ps=224u pd=204u ; twice an output, 200 uA doubles the line's gm
xc_g0 g0 gnd cap_cmim w=18u l=18u ; 490 fF, as xc_iref
xq_g1_sink g1 feed g1_emitter gnd npn13G2 Nx=2 ; twice xq_feed, 200 uA
xr_g1 g1_emitter gnd gnd rppd w=2u l=3.712u b=0 ; half of xr_feed
xm_g1 g1 g1 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41.0p ad=38.0p ps=224u pd=204u ; twice an output, 200 uA doubles the line's gm
xc_g1 g1 gnd cap_cmim w=18u l=18u ; as xc_iref
xq_g2_sink g2 feed g2_emitter gnd npn13G2 Nx=2 ; twice xq_feed, 200 uA
xr_g2 g2_emitter gnd gnd rppd w=2u l=3.712u b=0 ; half of xr_feed
xm_g2 g2 g2 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41.0p ad=38.0p ps=224u pd=204u ; twice an output, 200 uA doubles the line's gm
xc_g2 g2 gnd cap_cmim w=18u l=18u ; as xc_iref
xq_g3_sink g3 feed g3_emitter gnd npn13G2 Nx=2 ; twice xq_feed, 200 uA
xr_g3 g3_emitter gnd gnd rppd w=2u l=3.712u b=0 ; half of xr_feed
xm_g3 g3 g3 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41.0p ad=38.0p ps=224u pd=204u ; twice an output, 200 uA doubles the line's gm
xc_g3 g3 gnd cap_cmim w=18u l=18u ; as xc_iref
xq_g4_sink g4 feed g4_emitter gnd npn13G2 Nx=2 ; twice xq_feed, 200 uA
xr_g4 g4_emitter gnd gnd rppd w=2u l=3.712u b=0 ; half of xr_feed
xm_g4 g4 g4 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41.0p ad=38.0p ps=224u pd=204u ; twice an output, 200 uA doubles the line's gm
xc_g4 g4 gnd cap_cmim w=18u l=18u ; as xc_iref
xq_g5_sink g5 feed g5_emitter gnd npn13G2 Nx=2 ; twice xq_feed, 200 uA
xr_g5 g5_emitter gnd gnd rppd w=2u l=3.712u b=0 ; half of xr_feed
xm_g5 g5 g5 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41.0p ad=38.0p ps=224u pd=204u ; twice an output, 200 uA doubles the line's gm
xc_g5 g5 gnd cap_cmim w=18u l=18u ; as xc_iref

* MIRROR OUTPUTS
xm_dac ib_dac g0 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; W/L 200 leaves 0.2 V of headroom, within 3% of 100 uA into the blocks' diodes
xm_sum ib_sum g0 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_sle ib_sle g0 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_slo ib_slo g0 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_slx ib_slx g0 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_ckb ib_ckb g1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_div1 ib_div1 g1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_div2 ib_div2 g1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_dec ib_dec g1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_dm1 ib_dm1 g2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_dm2 ib_dm2 g2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_dm3 ib_dm3 g2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_dm4 ib_dm4 g3 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_dm5 ib_dm5 g3 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_dm6 ib_dm6 g3 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc0 ib_cc0 g4 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc1 ib_cc1 g4 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc2 ib_cc2 g4 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc3 ib_cc3 g4 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc4 ib_cc4 g4 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc5 ib_cc5 g5 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc6 ib_cc6 g5 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc7 ib_cc7 g5 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc8 ib_cc8 g5 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_cc9 ib_cc9 g5 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac

* PTAT CORE
* Equal collector currents in a 1:8 pair put Vt ln(8) across xr_core. The delay cells' tails follow Vt over
* rppd, so their gain, which rppd ratios and re set, holds over temperature and process. The core is
* started from VDD through xr_start, so that it needs neither iref nor a start-up switch.
xr_start vdd core1 gnd rppd w=0.5u l=30.6u b=0  ; 16 kohm, about 25 uA of start current
xm_core1 core1 core2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dac
xm_core2 core2 core2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_core1
xq_core1 core1 core1 gnd gnd npn13G2 Nx=1
xq_core2 core2 core1 ecore gnd npn13G2 Nx=8
xr_core ecore gnd gnd rppd w=1u l=2.13u b=0     ; 620 ohm, 100 uA at 27 C
xc_core2 core2 gnd cap_cmim w=10u l=10u        ; as xc_iref

* DELAY LINE GROUP
* Two lines of four outputs, each with its own copy of xq_core2, carry the delay cells' and the clock replica's references.
xq_gb1 gb1 core1 egb1 gnd npn13G2 Nx=8        ; copy of xq_core2
xr_gb1 egb1 gnd gnd rppd w=1u l=2.13u b=0       ; as xr_core
xm_gb1 gb1 gb1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_core1
xc_gb1 gb1 gnd cap_cmim w=16u l=16u            ; 380 fF, as xc_iref
xq_gb2 gb2 core1 egb2 gnd npn13G2 Nx=8        ; as xq_gb1
xr_gb2 egb2 gnd gnd rppd w=1u l=2.13u b=0       ; as xr_core
xm_gb2 gb2 gb2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_core1
xc_gb2 gb2 gnd cap_cmim w=16u l=16u            ; as xc_gb1
xm_dl1 ib_dl1 gb1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; 1:1 with xm_gb1
xm_dl2 ib_dl2 gb1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dl1
xm_dl3 ib_dl3 gb1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dl1
xm_dl4 ib_dl4 gb1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dl1
xm_dl5 ib_dl5 gb2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dl1
xm_dl6 ib_dl6 gb2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dl1
xm_rep ib_rep gb2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dl1
xm_lim ib_lim gb2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=20.5p ad=19.0p ps=112u pd=102u ; as xm_dl1

* ROUTES TO THE BLOCKS
xc_dl1 ib_dl1 gnd cparasitic c=100f ; about 1 mm of bias route
xc_dl2 ib_dl2 gnd cparasitic c=100f ; as xc_dl1
xc_dl3 ib_dl3 gnd cparasitic c=100f ; as xc_dl1
xc_dl4 ib_dl4 gnd cparasitic c=100f ; as xc_dl1
xc_dl5 ib_dl5 gnd cparasitic c=100f ; as xc_dl1
xc_dl6 ib_dl6 gnd cparasitic c=100f ; as xc_dl1
xc_rep ib_rep gnd cparasitic c=100f ; as xc_dl1
xc_lim ib_lim gnd cparasitic c=100f ; as xc_dl1
xc_dac ib_dac gnd cparasitic c=100f ; as xc_dl1
xc_sum ib_sum gnd cparasitic c=100f ; as xc_dl1
xc_sle ib_sle gnd cparasitic c=100f ; as xc_dl1
xc_slo ib_slo gnd cparasitic c=100f ; as xc_dl1
xc_slx ib_slx gnd cparasitic c=100f ; as xc_dl1
xc_ckb ib_ckb gnd cparasitic c=100f ; as xc_dl1
xc_div1 ib_div1 gnd cparasitic c=100f ; as xc_dl1
xc_div2 ib_div2 gnd cparasitic c=100f ; as xc_dl1
xc_dm1 ib_dm1 gnd cparasitic c=100f ; as xc_dl1
xc_dm2 ib_dm2 gnd cparasitic c=100f ; as xc_dl1
xc_dm3 ib_dm3 gnd cparasitic c=100f ; as xc_dl1
xc_dm4 ib_dm4 gnd cparasitic c=100f ; as xc_dl1
xc_dm5 ib_dm5 gnd cparasitic c=100f ; as xc_dl1
xc_dm6 ib_dm6 gnd cparasitic c=100f ; as xc_dl1
xc_dec ib_dec gnd cparasitic c=100f ; as xc_dl1
xc_cc0 ib_cc0 gnd cparasitic c=100f ; as xc_dl1
xc_cc1 ib_cc1 gnd cparasitic c=100f ; as xc_dl1
xc_cc2 ib_cc2 gnd cparasitic c=100f ; as xc_dl1
xc_cc3 ib_cc3 gnd cparasitic c=100f ; as xc_dl1
xc_cc4 ib_cc4 gnd cparasitic c=100f ; as xc_dl1
xc_cc5 ib_cc5 gnd cparasitic c=100f ; as xc_dl1
xc_cc6 ib_cc6 gnd cparasitic c=100f ; as xc_dl1
xc_cc7 ib_cc7 gnd cparasitic c=100f ; as xc_dl1
xc_cc8 ib_cc8 gnd cparasitic c=100f ; as xc_dl1
xc_cc9 ib_cc9 gnd cparasitic c=100f ; as xc_dl1

* TERMINATION COMMON MODE
xr_vcm_top vcc vcm gnd rppd w=2u l=5.9u b=0     ; 800 ohm, vcm = 0.92 vcc sits 0.19 to 0.21 V below vcc over the supply range
xr_vcm_bottom vcm gnd gnd rppd w=2u l=70.5u b=0 ; 9.2 kohm, 250 uA keeps the x0 base currents under 15 mV of vcm shift
xc_vcm vcm vcc cap_cmim w=81.6u l=81.6u         ; 10 pF ties vcm to vcc above 22 MHz
xc_vcm_route vcm gnd cparasitic c=100f          ; route to the termination
.ends bias
