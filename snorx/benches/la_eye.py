import sys
from pathlib import Path

import numpy as np

from snorx import measure
from snorx.benches import offset, spice
from snorx.measure import prbs, raw
from snorx.model import channel, stimulus
from snorx.model.params import STEP, UI

ROOT = Path(__file__).resolve().parents[2]

VPPD = stimulus.WEAK_VPPD
STRONG_VPPD = stimulus.STRONG_VPPD
T_IDLE = 1.5e-9
STRONG_PRBS_BITS = 16
# a run of zeros closes the eye at slow more than a run of ones, because the weak PRBS opens with lone ones among zeros
RUN_BIT = 0
# longer runs close the eye further through the channel's tail (design notes, "Eye after a strong packet's long run")
RUN_BITS = 32
PREAMBLE_BITS = stimulus.PREAMBLE_BITS
PRBS_BITS = 100
MIN_BITS = 100


class EyeError(Exception):
    pass


def strong_bits():
    run = np.full(RUN_BITS, RUN_BIT, dtype=np.uint8)
    return np.concatenate([prbs.prbs7(STRONG_PRBS_BITS, seed=stimulus.STRONG_SEED), run])


def weak_bits():
    preamble = np.tile([1, 0], PREAMBLE_BITS // 2).astype(np.uint8)
    return np.concatenate([preamble, prbs.prbs7(PRBS_BITS)])


def tia_levels():
    """Open-circuit differential level of each symbol and its start time, twice the swing across the matched load.

    The weak packet's first symbol starts where the strong packet's last one ends, with no guard time.
    """
    strong, weak = strong_bits(), weak_bits()
    sent = np.concatenate([strong, weak])
    amplitude = np.concatenate([np.full(len(strong), STRONG_VPPD), np.full(len(weak), VPPD)])
    starts = np.concatenate([[0.0], T_IDLE + np.arange(len(sent)) * UI])
    levels = np.concatenate([[0.0], amplitude * (2.0 * sent - 1)])
    return starts, levels


def strong_run(starts, levels):
    """Bits in the run of identical symbols that ends the strong packet, which the weak packet must follow at once."""
    strong = np.flatnonzero(np.abs(levels) > (STRONG_VPPD + VPPD) / 2)
    if len(strong) == 0:
        raise EyeError("the stimulus holds no strong packet")
    last = strong[-1]
    if last + 1 == len(levels) or not np.isclose(abs(levels[last + 1]), VPPD):
        raise EyeError("the strong packet is not followed by a weak symbol")
    gap = starts[last + 1] - starts[last] - UI
    if not np.isclose(gap, 0.0, atol=1e-15):
        raise EyeError(f"{gap * 1e12:.1f} ps of guard time between the strong and the weak packet")
    first = last
    while first > 0 and levels[first - 1] == levels[last]:
        first -= 1
    return int(round((starts[last + 1] - starts[first]) / UI))


def eye_window():
    """The weak packet's PRBS bits as they leave the LA, from its first bit after the preamble.

    No settling bits are skipped beyond the channel and LA delay, because the strong packet's tail in the channel
    and its thermal offset in the LA spoil the first bits most. The PRBS opens with seven zeros after the
    preamble's last zero, so an error of up to six UI in the LA delay estimate moves no crossing across the window's
    start.
    """
    t_arrive = channel.delay_s() + stimulus.LA_DELAY
    t_payload = T_IDLE + (len(strong_bits()) + PREAMBLE_BITS) * UI
    return t_payload + t_arrive, t_payload + PRBS_BITS * UI + t_arrive


def first_judged_bit(t_start):
    """The window's first bit, counted from the weak packet's first bit."""
    t_weak = T_IDLE + len(strong_bits()) * UI
    return int(round((t_start - channel.delay_s() - stimulus.LA_DELAY - t_weak) / UI))


def deck(header, netlist, ladder, code, t_stop, raw_name):
    starts, levels = tia_levels()
    points = stimulus.pwl_points(starts, levels, stimulus.TIA_EDGE_2080 / 0.6)
    tia_cm = f"-{spice.TIA_CM_BELOW_VCC}"
    ramp = f"{spice.SUPPLY_RAMP * 1e12:g}p"

    lines = [
        "snorx limiting amplifier eye, 40 mvppd prbs7 after a 600 mvppd packet, into the sampler bank",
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
        # a 3 ps maximum step gives the eye width of a 1 ps step within 0.002 UI at slow, strong packet included,
        # and 4 ps that of 3 ps within 0.0002 UI and the height within 1 mV at both slow corners
        f"tran 5p {t_stop * 1e12:.1f}p 0 4p uic",
        f"write {raw_name} v(dlp) v(dln)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def la_eye(t, v_diff, t_start, t_stop):
    """Eye width in UI and the bit count over the window."""
    if t[-1] < t_stop:
        raise EyeError(f"the run stops at {t[-1]:g} s, before the end of the eye window at {t_stop:g} s")
    window = (t >= t_start) & (t <= t_stop)
    if not np.all(np.isfinite(v_diff[window])):
        raise EyeError("the LA output holds NaN or infinite values in the eye window")
    count = int(np.floor((t_stop - t_start) / UI + 1e-6))
    if count < MIN_BITS:
        raise EyeError(f"{count} bits in the eye window, fewer than {MIN_BITS}")
    width_ui, height, _ = measure.eye(t, v_diff, UI, t_start, t_stop)
    return width_ui, height, count


def run(folder, header, netlist, vdd):
    folder = Path(folder)
    code, cal_fail = offset.calibration_code(folder, header, netlist, vdd)
    ladder = channel.write_ladder(folder / "channel.sp")
    run_bits = strong_run(*tia_levels())
    t_start, t_stop = eye_window()
    vectors = spice.simulate(folder, "la_eye", deck(header, netlist, ladder, code, t_stop + UI, "la_eye.raw"))
    width_ui, height, count = la_eye(vectors["time"], vectors["v(dlp)"] - vectors["v(dln)"], t_start, t_stop)
    print(f"code = {code}")
    print(f"cal_fail = {int(cal_fail)}")
    print(f"eye_width_ui = {width_ui:.4f}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"bits = {count}")
    print(f"strong_run_bits = {run_bits}")
    print(f"window_first_bit = {first_judged_bit(t_start)}")


def main():
    return spice.run_bench(lambda folder, header, netlist, vdd, _: run(folder, header, netlist, vdd),
                           (offset.OffsetError, EyeError, measure.MeasureError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
