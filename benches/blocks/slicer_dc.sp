slicer_dc: data and error slicer thresholds against the trim code, and the tracking master's bandwidth
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND REFERENCES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iibclock vdd ibclock 100u
iibdata vdd ibdata 100u
iiberror vdd iberror 100u

* CLOCK
* Held with ckp low through the real clock_buffer, so both masters track and the trim current flows.
* The clock_buffer is driven at DC straight from the bench, because the limiter ahead of it is
* AC coupled and would hold no clock state.
vckp ckp_src 0 {0.92*vcc-0.25}
vckn ckn_src 0 {0.92*vcc+0.25}
rckp ckp_src ckinp 50
rckn ckn_src ckinn 50
xclock ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ibclock vcc 0 clock_buffer
xck1p ck1p 0 cparasitic c=20f
xck1n ck1n 0 cparasitic c=20f
xck2p ck2p 0 cparasitic c=30f
xck2n ck2n 0 cparasitic c=30f

* INPUT
* A floating source centred on the sum_buffer's output CM, behind its 130 ohm load a side. Its level
* is set by ctrl in the sweeps, and vin carries the AC.
vincm incm 0 {vcc-0.25}
bvin inp insweep v = pwl(v(ctrl), @VIN@)
vin insweep inn dc 0 ac 1
rcmp incm inp 1k
rcmn incm inn 1k
rsrcp inp latp 130
rsrcn inn latn 130

* SLICERS
xdata latp latn ck0p ck0n dop don td0 td1 td2 td3 td4 td5 ibdata vcc vdd 0 slicer
xerror latp latn ck0p ck0n eop eon te0 te1 te2 te3 te4 te5 iberror vcc vdd 0 slicer step=5m
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f
xcdop dop 0 cparasitic c=15f
xcdon don 0 cparasitic c=15f
xceop eop 0 cparasitic c=15f
xceon eon 0 cparasitic c=15f

* TRIM CODES
* One DC sweep of ctrl walks through every trim code and input level in turn, each state on one
* whole value of ctrl. A sweep continues from its last point, where each new analysis would find its
* operating point again by gmin stepping.
vctrl ctrl 0 0
@CONTROLS@

.control
set num_threads=1
@RUNS@
.endc
.end
