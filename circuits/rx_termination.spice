* rx_termination: 100 ohm differential rppd termination at the pads, tapped at one third for x0
*
* Each arm is 50 ohm from pad to vcm: three equal rppd units of 16.7 ohm in series,
*   pad --u1-- a --u2-- x0 --u3-- vcm
* so x0 = vcm + (pad - vcm)/3 and x0 carries pad swing / 3 at collector level.
* Three equal units keep the ratio at 1/3 at every resistor corner (heads included).
* A unit: rppd w = 20 um, l = 1.015 um: 260 ohm/sq * 1.015/20.006 = 13.19 ohm of body plus
* two heads of 35 ohm*um / 20 um = 3.5 ohm, 16.69 ohm; simulated 100.1 ohm across at tt.
* Corners: the body moves with rsh (234 bcs, 286 wcs), the heads do not: 92.4 ohm fast,
* 107.8 ohm slow (simulated, benches/channel.sp).
* Current: 4 mA peak a leg at 800 mVppd, 0.2 mA/um over 20 um.
*
* vcm is the CM node at collector level (about VCC - 0.2 V) that the bias block drives;
* it is decoupled here to vcc by a 45 x 45 um cmim (3.1 pF), so it follows vcc.
* x0p/x0n feed delay cell 1 and tap 0's emitter follower (about 100 fF each, in those
* cells); the wire to them is estimated at 20 fF a leg (cparasitic).
*
* Ports: padp padn (from the pads), x0p x0n (to the delay line and tap 0), vcm, vcc, gnd.

.subckt rx_termination padp padn x0p x0n vcm vcc gnd
xr_p1 padp ap gnd rppd w=20e-6 l=1.015e-6 b=0 m=1
xr_p2 ap x0p gnd rppd w=20e-6 l=1.015e-6 b=0 m=1
xr_p3 x0p vcm gnd rppd w=20e-6 l=1.015e-6 b=0 m=1
xr_n1 padn an gnd rppd w=20e-6 l=1.015e-6 b=0 m=1
xr_n2 an x0n gnd rppd w=20e-6 l=1.015e-6 b=0 m=1
xr_n3 x0n vcm gnd rppd w=20e-6 l=1.015e-6 b=0 m=1
* CM decoupling of vcm to vcc
xc_vcm vcm vcc cap_cmim w=45e-6 l=45e-6
* wire loads of x0 to delay cell 1 and tap 0
xw_x0p x0p gnd cparasitic c=20e-15
xw_x0n x0n gnd cparasitic c=20e-15
.ends rx_termination
