.subckt slicer inp inn ckp ckn outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias vcc vdd gnd params: step=1.5m
* TRIM SCALING
* The data pair degeneration grows with the step so that the error slicer stays linear to
* +-150 mV. A unit source drops about 0.13 V across its emitter resistor.
.param degeneration={step*20k}
.param unit_ohms={0.26*(degeneration+26)/step}

* REFERENCE
xqref ibias ibias nref gnd npn13G2 Nx=1  ; 100 uA diode, pin near 0.87 V
xrref nref gnd gnd rppd w=0.5u l=1.27u b=0  ; 80 mV degeneration

* CLOCK FOLLOWERS
xqfp vcc ckp cke_p gnd npn13G2 Nx=1  ; two clock pairs a side
xrfp cke_p gnd gnd rppd w=0.5u l=7.18u b=0  ; 0.4 mA pulldown
xqfn vcc ckn cke_n gnd npn13G2 Nx=1
xrfn cke_n gnd gnd rppd w=0.5u l=7.18u b=0  ; 0.4 mA pulldown
xcckp cke_p gnd cparasitic c=5f  ; clock wiring
xcckn cke_n gnd cparasitic c=5f

* MASTER, TRANSPARENT WHILE CKP IS LOW
* The cross pair carries the whole tail while the master holds, so its on device heats with the
* decision, and the kit's model gives a single emitter unit a thermal time constant near 5 ns, which
* carries that heat into the next samples. At Nx=1 this set most of the slicer's hysteresis, 13 mV
* (data) and 20 mV (error) in slicer_tran at tt, schematic. Eight units cut the thermal resistance
* about sixfold and left 5 mV in both.
xrmlp vcc mp gnd rppd w=2.0u l=0.69u b=0  ; 250 mV at 2 mA
xrmln vcc mn gnd rppd w=2.0u l=0.69u b=0
xqmd1 mn inp m_e1 gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqmd2 mp inn m_e2 gnd npn13G2 Nx=1
xrme1 m_e1 m_ed gnd rppd w=8u l={(degeneration-8.75)*8u/260} b=0  ; sets the trim gain with the step
xrme2 m_e2 m_ed gnd rppd w=8u l={(degeneration-8.75)*8u/260} b=0
xqmx1 mn mp m_ex gnd npn13G2 Nx=8  ; low thermal resistance, little decision memory
xqmx2 mp mn m_ex gnd npn13G2 Nx=8
xqmc1 m_ed cke_n m_et gnd npn13G2 Nx=2  ; about 1 mA per emitter unit
xqmc2 m_ex cke_p m_et gnd npn13G2 Nx=2
xqmt m_et ibias emt gnd npn13G2 Nx=8  ; 2 mA tail
xrmt emt gnd gnd rppd w=8.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcmp mp gnd cparasitic c=3f  ; output wiring
xcmn mn gnd cparasitic c=3f

* SLAVE
xrslp vcc sp gnd rppd w=2.0u l=1.01u b=0  ; 250 mV at 1.5 mA
xrsln vcc sn gnd rppd w=2.0u l=1.01u b=0
xqsd1 sn mp s_ed gnd npn13G2 Nx=1  ; single emitter unit, least capacitance
xqsd2 sp mn s_ed gnd npn13G2 Nx=1
xqsx1 sn sp s_ex gnd npn13G2 Nx=1  ; matches the data pair
xqsx2 sp sn s_ex gnd npn13G2 Nx=1
xqsc1 s_ed cke_p s_et gnd npn13G2 Nx=2  ; about 1 mA per emitter unit
xqsc2 s_ex cke_n s_et gnd npn13G2 Nx=2
xqst s_et ibias est gnd npn13G2 Nx=6  ; 1.5 mA tail
xrst est gnd gnd rppd w=8.0u l=0.88u b=0  ; 56 mV, 24 mV of Vbe under the reference

* KICKBACK CANCELLATION
* The slave pair's collector-base capacitance couples its previous decision back into the
* master as it starts to regenerate. These shorted devices put the same capacitance from
* each master output to the opposite slave output, which removes most of that memory.
xqsk1 sp mp mp gnd npn13G2 Nx=1  ; matches the slave data device, carries no current
xqsk2 sn mn mn gnd npn13G2 Nx=1

* OUTPUT DELAY
* Matches the delay on the divider outputs, so the first-stage demux12 samples mid-bit.
xrod1lp vcc od1p gnd rppd w=0.5u l=1.65u b=0  ; 250 mV at 0.25 mA
xrod1ln vcc od1n gnd rppd w=0.5u l=1.65u b=0
xqod1a od1n sp od1_e gnd npn13G2 Nx=1  ; smallest device
xqod1b od1p sn od1_e gnd npn13G2 Nx=1
xrod1s od1_e od1_c gnd rppd w=0.5u l=2.81u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqod1t od1_c ibias eod1t gnd npn13G2 Nx=1  ; 0.25 mA tail
xrod1t eod1t gnd gnd rppd w=1.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xrod2lp vcc outp gnd rppd w=0.5u l=1.65u b=0  ; 250 mV at 0.25 mA
xrod2ln vcc outn gnd rppd w=0.5u l=1.65u b=0
xqod2a outn od1p od2_e gnd npn13G2 Nx=1  ; smallest device
xqod2b outp od1n od2_e gnd npn13G2 Nx=1
xrod2s od2_e od2_c gnd rppd w=0.5u l=2.81u b=0  ; drops 0.4 V, tail Vce under 1.6 V at fast
xqod2t od2_c ibias eod2t gnd npn13G2 Nx=1  ; 0.25 mA tail
xrod2t eod2t gnd gnd rppd w=1.0u l=0.59u b=0  ; 56 mV, 24 mV of Vbe under the reference
xcod1p od1p gnd cap_cmim w=5.9u l=5.9u  ; 52 fF sets the delay
xcod1n od1n gnd cap_cmim w=5.9u l=5.9u

* TRIM STEERING
* The trim current reaches the master only while it tracks, as the data current does. Left on
* through the hold phase it would push the latch during regeneration and triple the step.
xqgp1 mp ckn steerp gnd npn13G2 Nx=1  ; clock at collector level, Vce near 0.7 V
xqgp2 vcc ckp steerp gnd npn13G2 Nx=1
xqgn1 mn ckn steern gnd npn13G2 Nx=1
xqgn2 vcc ckp steern gnd npn13G2 Nx=1

* TRIM CASCODES
xrch vcc vcas gnd rppd w=0.5u l=9.35u b=0  ; cascode bases at 0.8 VCC
xrcl vcas gnd gnd rppd w=0.5u l=38.19u b=0
xqcp steerp vcas dacp gnd npn13G2 Nx=1  ; keeps the DAC sources under 1.6 V
xqcn steern vcas dacn gnd npn13G2 Nx=1

* TRIM SWITCHES
xmi0p tb0 trim0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; code inverter
xmi0n tb0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmp0p pb0 tb0 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; base switch supplied from the bias line
xmp0n pb0 tb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  ; static, minimum size
xmn0p nb0 trim0 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn0n nb0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmi1p tb1 trim1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmi1n tb1 trim1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmp1p pb1 tb1 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp1n pb1 tb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmn1p nb1 trim1 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn1n nb1 trim1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmi2p tb2 trim2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmi2n tb2 trim2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmp2p pb2 tb2 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp2n pb2 tb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmn2p nb2 trim2 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn2n nb2 trim2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmi3p tb3 trim3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmi3n tb3 trim3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmp3p pb3 tb3 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp3n pb3 tb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmn3p nb3 trim3 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn3n nb3 trim3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmi4p tb4 trim4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmi4n tb4 trim4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmp4p pb4 tb4 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp4n pb4 tb4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmn4p nb4 trim4 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn4n nb4 trim4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmi5p tb5 trim5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmi5n tb5 trim5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmp5p pb5 trim5 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp5n pb5 trim5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmn5p nb5 tb5 ibias ibias sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn5n nb5 tb5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* TRIM SOURCES
xqu0p0 dacp pb0 eu0p0 gnd npn13G2 Nx=1  ; 1 unit
xru0p0 eu0p0 gnd gnd rppd w=0.5u l={(unit_ohms/1-140)*0.5u/260} b=0
xqu0n0 dacn nb0 eu0n0 gnd npn13G2 Nx=1
xru0n0 eu0n0 gnd gnd rppd w=0.5u l={(unit_ohms/1-140)*0.5u/260} b=0
xqu1p0 dacp pb1 eu1p0 gnd npn13G2 Nx=2  ; 2 units
xru1p0 eu1p0 gnd gnd rppd w=0.5u l={(unit_ohms/2-140)*0.5u/260} b=0
xqu1n0 dacn nb1 eu1n0 gnd npn13G2 Nx=2
xru1n0 eu1n0 gnd gnd rppd w=0.5u l={(unit_ohms/2-140)*0.5u/260} b=0
xqu2p0 dacp pb2 eu2p0 gnd npn13G2 Nx=4  ; 4 units
xru2p0 eu2p0 gnd gnd rppd w=0.5u l={(unit_ohms/4-140)*0.5u/260} b=0
xqu2n0 dacn nb2 eu2n0 gnd npn13G2 Nx=4
xru2n0 eu2n0 gnd gnd rppd w=0.5u l={(unit_ohms/4-140)*0.5u/260} b=0
xqu3p0 dacp pb3 eu3p0 gnd npn13G2 Nx=8  ; 8 units
xru3p0 eu3p0 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu3n0 dacn nb3 eu3n0 gnd npn13G2 Nx=8
xru3n0 eu3n0 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu4p0 dacp pb4 eu4p0 gnd npn13G2 Nx=8  ; 16 units
xru4p0 eu4p0 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu4p1 dacp pb4 eu4p1 gnd npn13G2 Nx=8
xru4p1 eu4p1 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu4n0 dacn nb4 eu4n0 gnd npn13G2 Nx=8
xru4n0 eu4n0 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu4n1 dacn nb4 eu4n1 gnd npn13G2 Nx=8
xru4n1 eu4n1 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu5p0 dacp pb5 eu5p0 gnd npn13G2 Nx=8  ; 32 units
xru5p0 eu5p0 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu5p1 dacp pb5 eu5p1 gnd npn13G2 Nx=8
xru5p1 eu5p1 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu5p2 dacp pb5 eu5p2 gnd npn13G2 Nx=8
xru5p2 eu5p2 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu5p3 dacp pb5 eu5p3 gnd npn13G2 Nx=8
xru5p3 eu5p3 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu5n0 dacn nb5 eu5n0 gnd npn13G2 Nx=8
xru5n0 eu5n0 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu5n1 dacn nb5 eu5n1 gnd npn13G2 Nx=8
xru5n1 eu5n1 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu5n2 dacn nb5 eu5n2 gnd npn13G2 Nx=8
xru5n2 eu5n2 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0
xqu5n3 dacn nb5 eu5n3 gnd npn13G2 Nx=8
xru5n3 eu5n3 gnd gnd rppd w=0.5u l={(unit_ohms/8-140)*0.5u/260} b=0

* FIXED SOURCES
xqkp dacp ibias ekp gnd npn13G2 Nx=2  ; keeps both cascodes on
xrkp ekp gnd gnd rppd w=0.5u l={(unit_ohms/2-140)*0.5u/260} b=0
xqkn dacn ibias ekn gnd npn13G2 Nx=3  ; one more unit cancels the half step of the steering
xrkn ekn gnd gnd rppd w=0.5u l={(unit_ohms/3-140)*0.5u/260} b=0
.ends
