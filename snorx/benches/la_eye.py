import sys
from pathlib import Path

import numpy as np

from snorx import measure
from snorx.benches import offset, spice
from snorx.measure import prbs, raw
from snorx.model import channel, stimulus
from snorx.model.params import STEP, UI

ROOT = Path(__file__).resolve().parents[2]

VPPD = 0.04
T_IDLE = 1.5e-9
WARMUP_BITS = 8
PRBS_BITS = 127
SETTLE_BITS = 8
MIN_BITS = 100


class EyeError(Exception):
    pass


def bits():
    warmup = np.tile([1, 0], WARMUP_BITS // 2).astype(np.uint8)
    return np.concatenate([warmup, prbs.prbs7(PRBS_BITS)])


def tia_levels():
    """Open-circuit differential level of each symbol and its start time, twice the swing across the matched load."""
    sent = bits()
    starts = np.concatenate([[0.0], T_IDLE + np.arange(len(sent)) * UI])
    levels = np.concatenate([[0.0], VPPD * (2.0 * sent - 1)])
    return starts, levels


def eye_window():
    """The PRBS bits as they leave the LA, after the warm-up pattern and a few bits of settling."""
    t_arrive = channel.delay_s() + stimulus.LA_DELAY
    t_start = T_IDLE + (WARMUP_BITS + SETTLE_BITS) * UI + t_arrive
    t_stop = T_IDLE + (WARMUP_BITS + PRBS_BITS) * UI + t_arrive
    return t_start, t_stop


def deck(header, netlist, ladder, code, t_stop, raw_name):
    starts, levels = tia_levels()
    points = stimulus.pwl_points(starts, levels, stimulus.TIA_EDGE_2080 / 0.6)
    tia_cm = f"-{spice.TIA_CM_BELOW_VCC}"
    ramp = f"{spice.SUPPLY_RAMP * 1e12:g}p"

    lines = [
        "snorx limiting amplifier eye, 40 mvppd prbs7 into the sampler bank",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ladder}"',
        f'.include "{ROOT / "spice" / "la.sp"}"',
        "",
        f"vcc vcc 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
        "",
        "* tia model and channel",
        f"vtiap tiap vcc {spice.pwl(points, 0.5, tia_cm)}",
        f"vtian tian vcc {spice.pwl(points, -0.5, tia_cm)}",
        "rtiap tiap chp 50",
        "rtian tian chn 50",
        "xchp chp padp 0 channel",
        "xchn chn padn 0 channel",
        "",
        "* front end at the calibrated code",
        "xterm padp padn inp inn vcc 0 rx_term",
        "xla inp inn dlp dln c0 c1 c2 c3 c4 c5 nbias vcc vdd 0 la",
        "xbias nbias vcc vdd 0 cml_bias",
        *(f"vc{bit} c{bit} {'vdd' if (code >> bit) & 1 else '0'} 0" for bit in range(6)),
        "",
        "* sampler bank and its clock buffers",
        "xbank dlp dln " + " ".join(f"ck{k}p ck{k}n" for k in range(8)) + " "
        + " ".join(f"q{k}p q{k}n" for k in range(8)) + " nbias vcc vdd 0 sampler_bank",
    ]
    for k in range(8):
        lines.append(f"xck{k} ph{k}p ph{k}n ck{k}p ck{k}n nbias vcc vdd 0 clk_buf")

    lines += ["", "* bench phases, 50 ohm a side"]
    for k in range(8):
        phase_deg = -360 * (spice.CLOCK_START + k * STEP) / UI
        swing, cm = spice.CLOCK_SWING, -spice.CLOCK_CM_BELOW_VCC
        lines += [
            f"vph{k}p ph{k}ps vcc sin({cm:g} {swing:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
            f"vph{k}n ph{k}ns vcc sin({cm:g} {-swing:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
            f"rph{k}p ph{k}ps ph{k}p 50",
            f"rph{k}n ph{k}ns ph{k}n 50",
        ]

    # edge flags and the phase mux are left off; each sampler output sees its 100 um wire only
    lines += ["", "* sampler outputs"]
    for k in range(8):
        for side in "pn":
            lines += [
                f"rwq{k}{side} q{k}{side} qm{k}{side} r={{10*res_rpara}} tc1=3.53m",
                f"xcq{k}{side} qm{k}{side} 0 cparasitic c=20f",
            ]

    lines += [
        "",
        ".option noinit klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        # the sampler latches have no DC operating point with the clocks frozen, so the run starts from zero
        # a 2 ps maximum step gives the eye width of a 1 ps step within 0.001 UI, because the LA stays out of saturation
        f"tran 5p {t_stop * 1e12:.1f}p 0 2p uic",
        f"write {raw_name} v(dlp) v(dln)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def la_eye(t, v_diff, t_start, t_stop):
    """Eye width in UI and the bit count over the window."""
    if t[-1] < t_stop:
        raise EyeError(f"the run stops at {t[-1]:g} s, before the end of the eye window at {t_stop:g} s")
    count = int(np.floor((t_stop - t_start) / UI + 1e-6))
    if count < MIN_BITS:
        raise EyeError(f"{count} bits in the eye window, fewer than {MIN_BITS}")
    width_ui, height, _ = measure.eye(t, v_diff, UI, t_start, t_stop)
    return width_ui, height, count


def run(folder, header, netlist, vdd):
    folder = Path(folder)
    code, cal_fail = offset.calibration_code(folder, header, netlist, vdd)
    ladder = channel.write_ladder(folder / "channel.sp")
    t_start, t_stop = eye_window()
    vectors = spice.simulate(folder, "la_eye", deck(header, netlist, ladder, code, t_stop + UI, "la_eye.raw"))
    width_ui, height, count = la_eye(vectors["time"], vectors["v(dlp)"] - vectors["v(dln)"], t_start, t_stop)
    print(f"code = {code}")
    print(f"cal_fail = {int(cal_fail)}")
    print(f"eye_width_ui = {width_ui:.4f}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"bits = {count}")


def main():
    return spice.run_bench(lambda folder, header, netlist, vdd, _: run(folder, header, netlist, vdd),
                           (offset.OffsetError, EyeError, measure.MeasureError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
