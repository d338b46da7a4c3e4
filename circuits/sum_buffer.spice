.subckt sum_buffer sump sumn outp outn ibias vcc gnd

* REFERENCE
xqref ibias ibias eref gnd npn13G2 Nx=1             ; 100 uA unit, ibias about 0.9 V at 0 C
xrref eref gnd gnd rppd w=1u l=2.615u b=0           ; 75 mV degeneration

* GAIN PAIR
* The pair takes the summing node directly, because an input follower would put its Vce past 1.6 V.
xqinp outn sump ep gnd npn13G2 Nx=2                 ; 2 mA a side, 4 mA in full overdrive
xqinn outp sumn en gnd npn13G2 Nx=2                 ; pair of xqinp
xrdeg ep en gnd rppd w=4u l=0.654u b=0              ; 60 ohm, gain of 2 with re and the HBT series resistance
xcdeg ep en cap_cmim w=10.3u l=10.3u                ; 160 fF, zero near 10 GHz against the output pole
xrloadp vcc outp gnd rppd w=4u l=1.731u b=0         ; 130 ohm, output CM vcc - 0.25 V
xrloadn vcc outn gnd rppd w=4u l=1.731u b=0         ; pair of xrloadp

* TAILS
* The series resistors keep the tails under 1.6 V when the summing node sits at vcc at 105 C.
xrsp ep tp gnd rppd w=2u l=1.269u b=0               ; 200 ohm, 0.4 V at 2 mA
xrsn en tn gnd rppd w=2u l=1.269u b=0               ; pair of xrsp
xqtpa tp ibias tpa gnd npn13G2 Nx=10                ; 20 units a side as two of 10
xqtpb tp ibias tpb gnd npn13G2 Nx=10                ; as xqtpa
xqtna tn ibias tna gnd npn13G2 Nx=10                ; as xqtpa
xqtnb tn ibias tnb gnd npn13G2 Nx=10                ; as xqtpa
xrtpa tpa gnd gnd rppd w=4u l=0.886u b=0            ; 75 mV at 1 mA
xrtpb tpb gnd gnd rppd w=4u l=0.886u b=0            ; as xrtpa
xrtna tna gnd gnd rppd w=4u l=0.886u b=0            ; as xrtpa
xrtnb tnb gnd gnd rppd w=4u l=0.886u b=0            ; as xrtpa

* WIRES
xcoutp outp gnd cparasitic c=30f                    ; route to three slicers
xcoutn outn gnd cparasitic c=30f                    ; as xcoutp
.ends sum_buffer
