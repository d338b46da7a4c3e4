* channel: insertion loss and S21 of the 14 dB and 6 dB board traces; AC check of rx_termination

.include $ROOT/channel/board_trace.spice
.include $ROOT/channel/board_trace_6db.spice

* CHANNELS between 50 ohm terminations (100 ohm differential), 1 V differential source EMF,
* so S21dd = 2 * (v(outp) - v(outn)).
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xch inp inn outp outn 0 board_trace
rlp outp 0 50
rln outn 0 50

vs6p s6p 0 dc 0 ac 0.5
vs6n s6n 0 dc 0 ac 0.5 180
rs6p s6p in6p 50
rs6n s6n in6n 50
xch6 in6p in6n out6p out6n 0 board_trace_6db
rl6p out6p 0 50
rl6n out6n 0 50

* TERMINATION: 1 A differential test current into the pads, vcm from a bias stand-in of
* 100 ohm at VCC - 0.2 V, each x0 leg loaded with 100 fF (delay cell 1 and tap 0's follower).
vvcc tvcc 0 dc {vcc}
vcmsrc tvcm_src 0 dc {vcc - 0.2}
rcmsrc tvcm_src tvcm 100
itest tpadn tpadp dc 0 ac 1
xterm tpadp tpadn tx0p tx0n tvcm tvcc 0 rx_termination
cx0p tx0p 0 100f
cx0n tx0n 0 100f

.control
set num_threads=1
* 10 MHz steps from 0 Hz to 40 GHz: the grid that the pulse response's FFT uses
ac lin 4001 0 40g

let s21 = 2 * (v(outp) - v(outn))
let s21_6db = 2 * (v(out6p) - v(out6n))
wrdata channel_s21.txt s21 s21_6db

* index 500 is 5 GHz, index 0 is DC
let f5 = real(frequency[500])
let loss_db_5ghz = -db(s21[500])
let loss_6db_db_5ghz = -db(s21_6db[500])
let loss_db_dc = -db(s21[0])
let loss_db_10ghz = -db(s21[1000])

let zdiff = v(tpadp) - v(tpadn)
let term_rdiff_ohm = real(zdiff[0])
let term_rdiff_5ghz_ohm = real(zdiff[500])
let term_zdiff_5ghz_ohm = mag(zdiff[500])
let x0r = (v(tx0p) - v(tx0n)) / zdiff
let x0_ratio = real(x0r[0])
let x0_ratio_5ghz = mag(x0r[500])

echo "f_check_hz = $&f5"
echo "loss_db_5ghz = $&loss_db_5ghz"
echo "loss_6db_db_5ghz = $&loss_6db_db_5ghz"
echo "loss_db_dc = $&loss_db_dc"
echo "loss_db_10ghz = $&loss_db_10ghz"
echo "term_rdiff_ohm = $&term_rdiff_ohm"
echo "term_rdiff_5ghz_ohm = $&term_rdiff_5ghz_ohm"
echo "term_zdiff_5ghz_ohm = $&term_zdiff_5ghz_ohm"
echo "x0_ratio = $&x0_ratio"
echo "x0_ratio_5ghz = $&x0_ratio_5ghz"
.endc
.end
