channel: S21 of the board trace between 50 ohm terminations, and its transient response to one UI
.include @HEADER@
.include @ROOT@/channel/board_trace.spice

* SOURCE AND LOADS
* 1 V of differential EMF behind 50 ohm a side, so S21 is twice the far-end differential voltage. The
* same sources carry one UI of 1 V EMF with the lane driver's 31.25 ps linear edges for the transient.
vsp sp 0 dc 0 ac 0.5 pwl(@PULSE_P@)
vsn sn 0 dc 0 ac 0.5 180 pwl(@PULSE_N@)
rsp sp inp 50
rsn sn inn 50
xline inp inn outp outn 0 board_trace
rlp outp 0 50
rln outn 0 50

.control
set num_threads=1
save v(outp) v(outn)
ac lin @POINTS@ 0 @FMAX@
let s21 = 2 * (v(outp) - v(outn))
wrdata channel_s21.txt s21
tran 0.5p @STOP@ 0 0.5p
let pulse = 2 * (v(outp) - v(outn))
wrdata channel_pulse.txt pulse
.endc
.end
