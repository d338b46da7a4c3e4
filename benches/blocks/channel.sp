channel: S21 of the board trace between 50 ohm terminations, and its transient response to one UI
.include @HEADER@
.include @ROOT@/channel/board_trace.spice

* AC
* 1 V of differential EMF behind 50 ohm a side, so S21 is twice the far-end differential voltage.
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xac inp inn outp outn 0 board_trace
rlp outp 0 50
rln outn 0 50

* TRANSIENT
* One UI of 1 V EMF with the lane driver's 31.25 ps linear edges, into the same terminations.
vpp pp 0 pwl(@PULSE_P@)
vpn pn 0 pwl(@PULSE_N@)
rpp pp tinp 50
rpn pn tinn 50
xtran tinp tinn toutp toutn 0 board_trace
rtp toutp 0 50
rtn toutn 0 50

.control
set num_threads=1
ac lin @POINTS@ 0 @FMAX@
let s21 = 2 * (v(outp) - v(outn))
wrdata channel_s21.txt s21
tran 0.5p @STOP@ 0 0.5p
let pulse = 2 * (v(toutp) - v(toutn))
wrdata channel_pulse.txt pulse
.endc
.end
