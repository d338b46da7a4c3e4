"""Hand-set tap codes for the lane, from each tap's small-signal pulse response through the channel.

Runs one AC deck of channel, termination, delay line, tap DAC, array, sum_buffer and slicers, biased by
the bias block, at the corner (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, or --header and --netlist),
turns each tap's response at code 31 into a pulse response at the latch input, and picks the codes
whose peak-distortion eye is largest. Prints the codes and the eye that the linear sum predicts.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorsaltaprx.channel import pulse_response, read_wrdata  # noqa: E402

UI = 100e-12
DRIVER_SWING = 0.8        # open-circuit differential amplitude of the lane's driver, V
MAIN = 2
FULL_SCALE = 31
WIDTHS = (5, 5, 5, 5, 6, 5, 5)          # code bits of each tap


def deck(header, netlist, folder, vdd):
    taps = []
    for tap in range(7):
        taps += [f"tb{tap}_{bit}" for bit in range(WIDTHS[tap])] + [f"sgn{tap}"]
    x = [f"x{k}{side}" for k in range(7) for side in "pn"]
    codes = [f"code{tap}_{bit}" for tap in range(7) for bit in range(WIDTHS[tap])]
    signs = [f"sign{tap}" for tap in range(7)]
    parks = [f"park{tap}" for tap in range(7)]
    sources = [f"v{name} {name} 0 {vdd}" for name in codes]
    sources += [f"v{name} {name} 0 0" for name in signs]
    sources += [f"v{name} {name} 0 {vdd}" for name in parks]
    runs = []
    for tap in range(7):
        runs += [f"alter vpark{tap} dc={vdd if tap else 0}"] if tap == 0 else [f"alter vpark{tap - 1} dc={vdd}", f"alter vpark{tap} dc=0"]
        runs += ["ac lin 4001 0 40g", f"wrdata {folder}/tap{tap}.txt v(latp)-v(latn)"]
    return f"""* tap_codes: pulse responses of each tap through the channel
.include {header}
.include {netlist}
.include {ROOT}/circuits/delay_line.spice
.include {ROOT}/channel/board_trace.spice

* SUPPLIES AND BIAS
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vvdddac vdddac 0 {{vdd}}
vfull full 0 {{vdd}}
iiref iref 0 100u
xbias iref ib1 ib2 ib3 ib4 ib5 ib6 ibdac ibsum ibsle ibslo ibslx ibckb nc_div1 nc_div2 nc_dm1 nc_dm2
+ nc_dm3 nc_dm4 nc_dm5 nc_dm6 nc_dec nc_cc0 nc_cc1 nc_cc2 nc_cc3 nc_cc4 nc_cc5 nc_cc6 nc_cc7 nc_cc8 nc_cc9
+ nc_rep nc_lim vcm_bias vcc vdd 0 bias
* Bias outputs that feed no block here end in their blocks' reference diodes.
xqend_div1 nc_div1 nc_div1 end_emitter_div1 0 npn13G2 Nx=1
xrend_div1 end_emitter_div1 0 0 rppd w=0.5u l=1.27u b=0
xqend_div2 nc_div2 nc_div2 end_emitter_div2 0 npn13G2 Nx=1
xrend_div2 end_emitter_div2 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm1 nc_dm1 nc_dm1 end_emitter_dm1 0 npn13G2 Nx=1
xrend_dm1 end_emitter_dm1 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm2 nc_dm2 nc_dm2 end_emitter_dm2 0 npn13G2 Nx=1
xrend_dm2 end_emitter_dm2 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm3 nc_dm3 nc_dm3 end_emitter_dm3 0 npn13G2 Nx=1
xrend_dm3 end_emitter_dm3 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm4 nc_dm4 nc_dm4 end_emitter_dm4 0 npn13G2 Nx=1
xrend_dm4 end_emitter_dm4 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm5 nc_dm5 nc_dm5 end_emitter_dm5 0 npn13G2 Nx=1
xrend_dm5 end_emitter_dm5 0 0 rppd w=0.5u l=1.27u b=0
xqend_dm6 nc_dm6 nc_dm6 end_emitter_dm6 0 npn13G2 Nx=1
xrend_dm6 end_emitter_dm6 0 0 rppd w=0.5u l=1.27u b=0
xqend_dec nc_dec nc_dec end_emitter_dec 0 npn13G2 Nx=1
xrend_dec end_emitter_dec 0 0 rppd w=0.5u l=1.27u b=0
xqend_cc0 nc_cc0 nc_cc0 end_emitter_cc0 0 npn13G2 Nx=2
xrend_cc0 end_emitter_cc0 0 0 rppd w=1u l=0.69u b=0
xqend_cc1 nc_cc1 nc_cc1 end_emitter_cc1 0 npn13G2 Nx=2
xrend_cc1 end_emitter_cc1 0 0 rppd w=1u l=0.69u b=0
xqend_cc2 nc_cc2 nc_cc2 end_emitter_cc2 0 npn13G2 Nx=2
xrend_cc2 end_emitter_cc2 0 0 rppd w=1u l=0.69u b=0
xqend_cc3 nc_cc3 nc_cc3 end_emitter_cc3 0 npn13G2 Nx=2
xrend_cc3 end_emitter_cc3 0 0 rppd w=1u l=0.69u b=0
xqend_cc4 nc_cc4 nc_cc4 end_emitter_cc4 0 npn13G2 Nx=2
xrend_cc4 end_emitter_cc4 0 0 rppd w=1u l=0.69u b=0
xqend_cc5 nc_cc5 nc_cc5 end_emitter_cc5 0 npn13G2 Nx=2
xrend_cc5 end_emitter_cc5 0 0 rppd w=1u l=0.69u b=0
xqend_cc6 nc_cc6 nc_cc6 end_emitter_cc6 0 npn13G2 Nx=2
xrend_cc6 end_emitter_cc6 0 0 rppd w=1u l=0.69u b=0
xqend_cc7 nc_cc7 nc_cc7 end_emitter_cc7 0 npn13G2 Nx=2
xrend_cc7 end_emitter_cc7 0 0 rppd w=1u l=0.69u b=0
xqend_cc8 nc_cc8 nc_cc8 end_emitter_cc8 0 npn13G2 Nx=2
xrend_cc8 end_emitter_cc8 0 0 rppd w=1u l=0.69u b=0
xqend_cc9 nc_cc9 nc_cc9 end_emitter_cc9 0 npn13G2 Nx=2
xrend_cc9 end_emitter_cc9 0 0 rppd w=1u l=0.69u b=0
xqend_rep nc_rep end_base_rep end_emitter_rep 0 npn13G2 Nx=1
xrend_base_rep nc_rep end_base_rep 0 rppd w=0.5u l=192.17u b=0
xrend_rep end_emitter_rep 0 0 rppd w=1u l=3.2u b=0
xqend_lim nc_lim end_base_lim end_emitter_lim 0 npn13G2 Nx=1
xrend_base_lim nc_lim end_base_lim 0 rppd w=0.5u l=192.17u b=0
xrend_lim end_emitter_lim 0 0 rppd w=1u l=3.2u b=0
* The bias core is given a starting guess, because one mismatch sample at slow found no operating
* point without it. A nodeset only seeds the solver and leaves the solution as it is.
.nodeset v(xbias.core1)=0.74 v(xbias.core2)={{vdd-0.49}}

* DRIVER AND CHANNEL
* 1 V of differential EMF, so the response is per volt of the driver's open-circuit swing
vsp sp 0 dc {{vcc - 0.2}} ac 0.5
vsn sn 0 dc {{vcc - 0.2}} ac -0.5
rsp sp chp 50
rsn sn chn 50
xchannel chp chn padp padn 0 board_trace
vvcm vcm_src 0 {{vcc - 0.2}}
rvcm vcm_src vcm 100

* FRONT END
xterm padp padn x0p x0n vcm vcc 0 rx_termination
xline {' '.join(x)} ib1 ib2 ib3 ib4 ib5 ib6 full vcc vdd 0 delay_line
xdac {' '.join(codes + signs + parks)} ibdac {' '.join(taps)} sref fbias vtrickle vcas vcc vdddac 0 tap_dac
xarray {' '.join(x + taps)} sref fbias vtrickle vcas {' '.join(parks)} sump sumn vcc vdd 0 tap_array
xsum sump sumn latp latn ibsum vcc 0 sum_buffer
xclatp latp 0 cparasitic c=23f
xclatn latn 0 cparasitic c=23f

* SLICERS
* The clock is held with the even and error masters tracking, as before their sampling edge.
vckinp ckinsp 0 {{vcc - 0.3}}
vckinn ckinsn 0 {{vcc - 0.1}}
rckinp ckinsp ckinp 50
rckinn ckinsn ckinn 50
xclock ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ibckb vcc 0 clock_buffer
vtrim trim 0 0
xeven latp latn ck0p ck0n evenp evenn trim trim trim trim trim trim ibsle vcc vdd 0 slicer
xodd latp latn ck1n ck1p oddp oddn trim trim trim trim trim trim ibslo vcc vdd 0 slicer
xerror latp latn ck0p ck0n errorp errorn trim trim trim trim trim trim ibslx vcc vdd 0 slicer step=5m

* CONTROLS
{chr(10).join(sources)}

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def pulses(folder):
    """{tap: (t, p)}: the pulse response at the latch input of each tap at its full-scale code, per volt of EMF."""
    found, delay = {}, None
    for tap in (MAIN, *(tap for tap in range(7) if tap != MAIN)):
        table = read_wrdata(Path(folder) / f"tap{tap}.txt", ncols=3)
        frequency, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
        t, p, delay = pulse_response(frequency, response, delay=delay, pre=5, post=60)
        found[tap] = (t, p)
    return found


CURSORS = np.arange(-4, 40)     # UI offsets judged around the main cursor


def cursor_table(responses, phases):
    """samples[tap, phase, cursor] of each tap's pulse response."""
    t = responses[MAIN][0]
    when = phases[:, None] + UI * CURSORS[None, :]
    return np.array([np.interp(when, t, responses[tap][1]) for tap in range(7)])


def eyes(codes, table):
    """Peak-distortion eye (V, differential peak to peak) at each phase of the table."""
    weights = np.array([codes[tap] / (2 ** WIDTHS[tap] - 1) for tap in range(7)])
    total = np.tensordot(weights, table, axes=1)
    main = total[:, CURSORS == 0][:, 0]
    return 2 * DRIVER_SWING * (main - np.abs(total[:, CURSORS != 0]).sum(axis=1))


def best_codes(responses, passes=4):
    """Codes (signed, within each tap's width, main tap at full scale) and phase that give the largest eye."""
    t, main = responses[MAIN]
    peak = t[np.argmax(np.abs(main))]
    phases = np.arange(peak - UI / 2, peak + UI / 2, 2e-12)
    table = cursor_table(responses, phases)
    codes = {tap: 0 for tap in range(7)}
    codes[MAIN] = FULL_SCALE if main.max() > -main.min() else -FULL_SCALE

    def score(trial):
        found = eyes(trial, table)
        return found.max(), phases[np.argmax(found)]

    best = score(codes)
    for _ in range(passes):
        for tap in (tap for tap in range(7) if tap != MAIN):
            top = 2 ** WIDTHS[tap] - 1
            for code in range(-top, top + 1):
                trial = dict(codes)
                trial[tap] = code
                found = score(trial)
                if found[0] > best[0]:
                    best, codes = found, trial
    return codes, best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/tap_codes"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist:
        sys.exit("tap_codes.py needs the corner's model header and the cells' netlist")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tap_codes.sp").write_text(deck(arguments.header, arguments.netlist, folder, arguments.vdd))
    with open(folder / "tap_codes.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(folder / "tap_codes.sp")], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode:
        sys.exit(f"ngspice failed; see {folder / 'tap_codes.log'}")
    responses = pulses(folder)
    codes, (eye, phase) = best_codes(responses)
    for tap in range(7):
        print(f"tap{tap}_code = {codes[tap]}")
    print(f"predicted_eye_mv = {eye * 1e3:.4g}")
    print(f"sample_delay_ps = {phase * 1e12:.4g}")


if __name__ == "__main__":
    main()
