.subckt decap vcc vdd gnd

* VCC BANK
xc_vcc vcc gnd cap_cmim w=129.1u l=129.1u m=4          ; 4 x 25 pF, undamped half of 200 pF
xr_vcc_damp vcc vcc_damp gnd rppd w=150u l=1u b=0      ; 2.2 ohm, holds the 1 nH resonance near Q of 2
xc_vcc_damp vcc_damp gnd cap_cmim w=129.1u l=129.1u m=4 ; 4 x 25 pF, damped half

* VDD BANK
xc_vdd vdd gnd cap_cmim w=129.1u l=129.1u m=2          ; 2 x 25 pF, undamped half of 100 pF
xr_vdd_damp vdd vdd_damp gnd rppd w=110u l=1u b=0      ; 3 ohm damping
xc_vdd_damp vdd_damp gnd cap_cmim w=129.1u l=129.1u m=2 ; 2 x 25 pF, damped half
.ends decap
