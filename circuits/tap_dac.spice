.subckt tap_dac_tap code0 code1 code2 code3 code4 sign park vb fbias vtrickle vidle sgn tb0 tb1 tb2 tb3 tb4 npark
+ low vcc vdd gnd

* PARK
xmparkp npark park vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum, static
xmparkn npark park gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum, static
* A parked tap keeps a trickle of 0.3 uA a unit in its tails. The slice emitters would otherwise float
* up to x less two leakage Vbe, and a tail would hold 2 V at 2.625 V and 105 C. A slice that is only
* switched off idles at a twentieth of that, which leaves its emitters no node for gmin at 0 C.
xmlowa low npark vidle gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; off level of the tail bases
xmlowb low park vtrickle gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; passes base current only

* SLICE SWITCHES
xmna0p nen0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; NAND of code and not park
xmnb0p nen0 npark vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as xmna0p
xmna0n nen0 code0 ns0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as xmna0p
xmnb0n ns0 npark gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as xmna0p
xmtb0p tb0 nen0 vb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; passes the tail bias, Vsg 0.8 V
xmtb0n tb0 nen0 low gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; pulls the tail base off
xmna1p nen1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmnb1p nen1 npark vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmna1n nen1 code1 ns1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmnb1n ns1 npark gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmtb1p tb1 nen1 vb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as bit 0
xmtb1n tb1 nen1 low gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmna2p nen2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmnb2p nen2 npark vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmna2n nen2 code2 ns2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmnb2n ns2 npark gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmtb2p tb2 nen2 vb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as bit 0
xmtb2n tb2 nen2 low gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmna3p nen3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmnb3p nen3 npark vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmna3n nen3 code3 ns3 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmnb3n ns3 npark gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmtb3p tb3 nen3 vb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; width follows the tail bases it charges
xmtb3n tb3 nen3 low gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmna4p nen4 code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmnb4p nen4 npark vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmna4n nen4 code4 ns4 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmnb4n ns4 npark gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0
xmtb4p tb4 nen4 vb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u ; as bit 3
xmtb4n tb4 nen4 low gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as bit 0

* SIGN LEVEL
* Parked, both dividers go high and the pair balances, so sgn sits at sref and the quad passes nothing.
xmsgn0p nsign sign vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum, static
xmsgn0n nsign sign gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum, static
xmsgn1p da0 sign vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; NAND, drives a 200 kohm divider
xmsgn1q da0 npark vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as xmsgn1p
xmsgn1n da0 sign das gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as xmsgn1p
xmsgn1m das npark gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as xmsgn1p
xmsgn2p db0 nsign vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as xmsgn1p
xmsgn2q db0 npark vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as xmsgn1p
xmsgn2n db0 nsign dbs gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as xmsgn1p
xmsgn2m dbs npark gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as xmsgn1p
* The dividers lift the CMOS levels to 0.4 and 0.75 V below vcc, so the pair never holds more than 1.6 V.
xrsda1 vcc da gnd rppd w=0.5u l=115.115u b=0        ; k = 0.3, 12 uA at most
xrsda2 da da0 gnd rppd w=0.5u l=268.962u b=0        ; as xrsda1
xrsdb1 vcc db gnd rppd w=0.5u l=115.115u b=0        ; as xrsda1
xrsdb2 db db0 gnd rppd w=0.5u l=268.962u b=0        ; as xrsda1
xqsa sgn db se gnd npn13G2 Nx=1                     ; 64.5 uA
xqsb smid da se gnd npn13G2 Nx=1                    ; pair of xqsa
* The sign pair's tail takes the follower reference, so that its swing is the same in every tap.
xqst se fbias ste gnd npn13G2 Nx=2                  ; 2 units of 32 uA
xrst ste gnd gnd rppd w=1u l=2.712u b=0             ; 50 mV degeneration
xrsl1 vcc smid gnd rppd w=1u l=5.692u b=0           ; sign 0 level vcc - 0.10 V, 50 mV more Vce for the on quad at full scale
xrsl2 smid sgn gnd rppd w=0.5u l=8.675u b=0         ; sign 1 level vcc - 0.40 V, balanced at sref
xcsgn sgn gnd cparasitic c=15f                      ; 160 um of Metal2 to the farthest quad
.ends tap_dac_tap

.subckt tap_dac_bit code npark vb low tb vdd gnd
xmnap nen code vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; NAND of code and not park
xmnbp nen npark vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as xmnap
xmnan nen code ns gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as xmnap
xmnbn ns npark gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as xmnap
xmtbp tb nen vb vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=18.3u pd=18.3u ; twice bit 4's, for twice its tail bases
xmtbn tb nen low gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; pulls the tail base off
.ends tap_dac_bit

.subckt tap_dac code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3
+ code4_4 code4_5 code5_0 code5_1 code5_2 code5_3 code5_4 code6_0 code6_1 code6_2 code6_3 code6_4 sign0 sign1 sign2
+ sign3 sign4 sign5 sign6 park0 park1 park2 park3 park4 park5 park6 ibias tb0_0 tb0_1
+ tb0_2 tb0_3 tb0_4 sgn0 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 sgn1 tb2_0 tb2_1 tb2_2 tb2_3
+ tb2_4 sgn2 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 sgn3 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb4_5 sgn4
+ tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 sgn5 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 sgn6 sref fbias
+ vtrickle vcas vcc vdd gnd

* INPUT MIRROR
xqin ibias ibias ein gnd npn13G2 Nx=2               ; 100 uA, ibias about 0.87 V at 0 C
xrin ein gnd gnd rppd w=2u l=3.577u b=0             ; 50 mV degeneration
xqmaster pgate ibias emaster gnd npn13G2 Nx=4       ; twice the input, to slew the references' gates at power-up
xrmaster emaster gnd gnd rppd w=4u l=3.577u b=0     ; as xrin, at twice the current
xmmaster pgate pgate vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=5.8p ad=5.8p ps=161u pd=161u ; 200 uA, low Vsg for the references

* FOLLOWER BIAS
xmfbias fbias pgate vdd vdd sg13_lv_pmos w=108u l=0.5u ng=12 as=5.22p ad=5.22p ps=218u pd=218u ; 258 uA, charges 3 pF of follower bases in 10 ns
xqfbias fbias fbias efbias gnd npn13G2 Nx=8         ; 32 uA a unit, as a full tap's reference
xrfbias efbias gnd gnd rppd w=4u l=2.712u b=0       ; 50 mV degeneration

* TRICKLE
xmtrickle vtrickle pgate vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u ; 3 uA, 1/33 of the master
xqtrickle vtrickle vtrickle gnd gnd npn13G2 Nx=10   ; 0.3 uA a unit

* IDLE
* An idle slice still passes its current through the quad, with the gain of an undegenerated pair, so
* its tails get a twentieth of the parked trickle and code 0 keeps under 1% of a quarter tap's gain.
* The line takes a few hundred ns to charge after power-up, which moves no gain.
xmidle vidle pgate vdd vdd sg13_lv_pmos w=0.15u l=1.2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; about 0.15 uA
xqidle vidle vidle gnd gnd npn13G2 Nx=10            ; 0.015 uA a unit

* SIGN REFERENCE
xrsref vcc sref gnd rppd w=2u l=7.183u b=0          ; vcc - 0.25 V, the level of a balanced sign pair
xrsrefdrop sref srefc gnd rppd w=1u l=15.115u b=0   ; keeps the sink under 1.6 V at 2.625 V
xqsref srefc fbias esref gnd npn13G2 Nx=8           ; 258 uA
xrsrefe esref gnd gnd rppd w=4u l=2.712u b=0        ; 50 mV degeneration

* CASCODE BASE
xrcas vcc vcas gnd rppd w=1u l=68.962u b=0          ; about 50 uA
xqcas1 vcas vcas cas1 gnd npn13G2 Nx=1              ; two Vbe for the follower cascodes
xqcas2 cas1 cas1 gnd gnd npn13G2 Nx=1               ; as xqcas1
xccas vcas gnd cap_cmim w=18u l=18u                 ; 0.5 pF

* TAP REFERENCES
* Each tap's reference sets the current of its slice tails, so it sets the tap's full scale.
xmref0 vb0 pgate vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3 as=1.31p ad=1.31p ps=55u pd=55u ; 64.5 uA, half of a full tap
xqref0 vb0 vb0 eref0 gnd npn13G2 Nx=4               ; 4 units of 16 uA
xrref0 eref0 gnd gnd rppd w=2u l=2.712u b=0         ; 25 mV, as in the tails
xmref1 vb1 pgate vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3 as=1.31p ad=1.31p ps=55u pd=55u ; 64.5 uA, so the line settles as fast as a half tap's
xqref1 vb1 vb1 eref1 gnd npn13G2 Nx=8               ; 8 units of 8 uA, a quarter tap's density
xrref1 eref1 gnd gnd rppd w=4u l=2.712u b=0         ; 12 mV, as in the tails
xmref2 vb2 pgate vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6 as=2.61p ad=2.61p ps=109u pd=109u ; 129 uA, 1.35 x master for its lower Vsd
xqref2 vb2 vb2 eref2 gnd npn13G2 Nx=4               ; 4 units of 32 uA
xrref2 eref2 gnd gnd rppd w=2u l=2.712u b=0         ; 50 mV degeneration
xmref3 vb3 pgate vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3 as=1.31p ad=1.31p ps=55u pd=55u ; as xmref1
xqref3 vb3 vb3 eref3 gnd npn13G2 Nx=4               ; as xqref1
xrref3 eref3 gnd gnd rppd w=2u l=2.712u b=0         ; as xrref1
xmref4 vb4 pgate vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6 as=2.61p ad=2.61p ps=109u pd=109u ; 129 uA, twice xmref0 for 2 mA of tails
xqref4 vb4 vb4 eref4 gnd npn13G2 Nx=8               ; 8 units of 16 uA, the half tap's density
xrref4 eref4 gnd gnd rppd w=4u l=2.712u b=0         ; 25 mV, as in the tails
xmref5 vb5 pgate vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3 as=1.31p ad=1.31p ps=55u pd=55u ; as xmref1, outer postcursors are small
xqref5 vb5 vb5 eref5 gnd npn13G2 Nx=8               ; as xqref1
xrref5 eref5 gnd gnd rppd w=4u l=2.712u b=0         ; as xrref1
xmref6 vb6 pgate vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3 as=1.31p ad=1.31p ps=55u pd=55u ; as xmref1
xqref6 vb6 vb6 eref6 gnd npn13G2 Nx=8               ; as xqref1
xrref6 eref6 gnd gnd rppd w=4u l=2.712u b=0         ; as xrref1

* TAPS
xtap0 code0_0 code0_1 code0_2 code0_3 code0_4 sign0 park0 vb0 fbias vtrickle vidle sgn0 tb0_0 tb0_1 tb0_2 tb0_3 tb0_4
+ npark0 low0 vcc vdd gnd tap_dac_tap
xtap1 code1_0 code1_1 code1_2 code1_3 code1_4 sign1 park1 vb1 fbias vtrickle vidle sgn1 tb1_0 tb1_1 tb1_2 tb1_3 tb1_4
+ npark1 low1 vcc vdd gnd tap_dac_tap
xtap2 code2_0 code2_1 code2_2 code2_3 code2_4 sign2 park2 vb2 fbias vtrickle vidle sgn2 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4
+ npark2 low2 vcc vdd gnd tap_dac_tap
xtap3 code3_0 code3_1 code3_2 code3_3 code3_4 sign3 park3 vb3 fbias vtrickle vidle sgn3 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4
+ npark3 low3 vcc vdd gnd tap_dac_tap
xtap4 code4_0 code4_1 code4_2 code4_3 code4_4 sign4 park4 vb4 fbias vtrickle vidle sgn4 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4
+ npark4 low4 vcc vdd gnd tap_dac_tap
xtap4bit5 code4_5 npark4 vb4 low4 tb4_5 vdd gnd tap_dac_bit
xtap5 code5_0 code5_1 code5_2 code5_3 code5_4 sign5 park5 vb5 fbias vtrickle vidle sgn5 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4
+ npark5 low5 vcc vdd gnd tap_dac_tap
xtap6 code6_0 code6_1 code6_2 code6_3 code6_4 sign6 park6 vb6 fbias vtrickle vidle sgn6 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4
+ npark6 low6 vcc vdd gnd tap_dac_tap
.ends tap_dac
