.subckt bias iref ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5 ib_dl6 ib_dac ib_sum ib_sle ib_slo ib_slx
+ ib_ckb ib_div1 ib_div2 ib_dm1 ib_dm2 ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2
+ ib_cc3 ib_cc4 ib_cc5 ib_cc6 ib_cc7 ib_cc8 ib_cc9 vcm vcc vdd gnd

* REFERENCE
xm_ref iref iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; W/L 200 keeps 100 uA near weak inversion, so the outputs stay saturated down to 0.19 V

* MIRROR OUTPUTS
xm_dl1 ib_dl1 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; 1:1 with xm_ref, L of 2 um holds the current within 3.5% from 0.5 to 0.95 V
xm_dl2 ib_dl2 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dl3 ib_dl3 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dl4 ib_dl4 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dl5 ib_dl5 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dl6 ib_dl6 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dac ib_dac iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_sum ib_sum iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_sle ib_sle iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_slo ib_slo iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_slx ib_slx iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_ckb ib_ckb iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_div1 ib_div1 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_div2 ib_div2 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dm1 ib_dm1 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dm2 ib_dm2 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dm3 ib_dm3 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dm4 ib_dm4 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dm5 ib_dm5 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dm6 ib_dm6 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_dec ib_dec iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc0 ib_cc0 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc1 ib_cc1 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc2 ib_cc2 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc3 ib_cc3 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc4 ib_cc4 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc5 ib_cc5 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc6 ib_cc6 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc7 ib_cc7 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc8 ib_cc8 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1
xm_cc9 ib_cc9 iref vdd vdd sg13_lv_pmos w=400u l=2u ng=20 as=82p ad=76p ps=448u pd=408u ; as xm_dl1

* ROUTES TO THE BLOCKS
xc_dl1 ib_dl1 gnd cparasitic c=100f ; about 1 mm of bias route
xc_dl2 ib_dl2 gnd cparasitic c=100f ; as xc_dl1
xc_dl3 ib_dl3 gnd cparasitic c=100f ; as xc_dl1
xc_dl4 ib_dl4 gnd cparasitic c=100f ; as xc_dl1
xc_dl5 ib_dl5 gnd cparasitic c=100f ; as xc_dl1
xc_dl6 ib_dl6 gnd cparasitic c=100f ; as xc_dl1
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
