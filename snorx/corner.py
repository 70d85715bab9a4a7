import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from snorx import channel, measure, prbs, raw

ROOT = Path(__file__).resolve().parent.parent
UI = 1 / 10.3125e9
STEP = UI / 8

# lane stimulus
T_IDLE = 1e-9
STRONG_BITS = 16
STRONG_VPPD = 0.6
WEAK_VPPD = 0.04
WEAK_PHASE_UI = 0.37
PREAMBLE_BITS = 16
PAYLOAD_BITS = 96
TAIL_BITS = 24
STRONG_SEED = 0x35
TIA_EDGE_2080 = 35e-12
TIA_CM_BELOW_VCC = 0.4

# bench clocks and controls
CLOCK_CM_BELOW_VCC = 0.3
CLOCK_SWING = 0.2
CLOCK_START = 20e-12
SUPPLY_RAMP = 0.2e-9
RESET_RELEASE = 0.6e-9
CONTROL_EDGE = 50e-12
OFFSET_CODE = 32

# the LA delay is small beside the channel's, so one estimate serves every corner
LA_DELAY = 60e-12
SHIFTER_DELAY = 0.4e-9

SIGNALS = [f"d{k}" for k in range(8)] + ["cko"] + [f"f{k}" for k in range(8)]

# ngspice and the kit's OSDI models report a bad device as ERROR and may still run on
TROUBLE = re.compile(r"(?m)^.*(?:Error|ERROR|error:|aborted|Timestep too small|singular matrix).*$")


class LaneError(Exception):
    pass


def weak_bits():
    payload = prbs.prbs7(PAYLOAD_BITS + TAIL_BITS)
    preamble = np.tile([1, 0], PREAMBLE_BITS // 2).astype(np.uint8)
    return preamble, payload[:PAYLOAD_BITS], payload


def timeline():
    t_weak = T_IDLE + (STRONG_BITS + WEAK_PHASE_UI) * UI
    t_arrive = channel.delay_s() + LA_DELAY
    t_payload = t_weak + PREAMBLE_BITS * UI
    return {
        "t_weak": t_weak,
        "t_payload": t_payload,
        "t_clear_off": t_weak + t_arrive + 2 * UI,
        "t_flags": t_payload + t_arrive + SHIFTER_DELAY,
        "t_power": (t_payload + t_arrive, t_payload + t_arrive + PAYLOAD_BITS * UI),
        "t_stop": t_payload + (PAYLOAD_BITS + TAIL_BITS) * UI,
    }


def tia_levels():
    """Differential open-circuit level of each symbol and its start time; twice the swing across the matched load."""
    preamble, _, payload = weak_bits()
    strong = prbs.prbs7(STRONG_BITS, seed=STRONG_SEED)
    starts = [0.0] + [T_IDLE + n * UI for n in range(STRONG_BITS)]
    levels = [0.0] + [STRONG_VPPD * (2 * int(bit) - 1) for bit in strong]
    t_weak = timeline()["t_weak"]
    weak = np.concatenate([preamble, payload])
    starts += [t_weak + n * UI for n in range(len(weak))]
    levels += [WEAK_VPPD * (2 * int(bit) - 1) for bit in weak]
    return np.array(starts), np.array(levels)


def pwl_points(starts, levels, edge_0100):
    points = [(0.0, levels[0])]
    for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(start - edge_0100 / 2, before), (start + edge_0100 / 2, after)]
    return points


def pwl(points, scale, offset):
    body = " ".join(f"{time * 1e12:.3f}p {{{offset}{value * scale:+.6f}}}" for time, value in points)
    return "pwl(" + body + ")"


def deck(header, netlist, ladder, phase_sel, t_stop, raw_name):
    # bring-up swaps named levels above the leaf cells for behavioural ones
    behavioural = os.environ.get("SNORX_BEHAVIOURAL", "").split()
    times = timeline()
    starts, levels = tia_levels()
    points = pwl_points(starts, levels, TIA_EDGE_2080 / 0.6)
    # bench sources sit on the supply nodes, so they ramp with the supplies at power-up
    tia_cm = f"-{TIA_CM_BELOW_VCC}"
    ramp = f"{SUPPLY_RAMP * 1e12:g}p"

    lines = [
        "snorx lane, pad to level shifters",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ladder}"',
        *(f'.include "{ROOT / ("benches/behavioural" if name in behavioural else "spice") / name}.sp"' for name in ("la", "demux8")),
        f'.include "{ROOT / "spice" / "lane.sp"}"',
        "",
        f"vcc vcc 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
        f"vload vload 0 pwl(0 0 {ramp} {{vdd}})",
        "",
        "* tia model and channel",
        f"vtiap tiap vcc {pwl(points, 0.5, tia_cm)}",
        f"vtian tian vcc {pwl(points, -0.5, tia_cm)}",
        "rtiap tiap chp 50",
        "rtian tian chn 50",
        "xchp chp padp 0 channel",
        "xchn chn padn 0 channel",
        "",
        "* bench phases, 50 ohm a side",
    ]
    for k in range(8):
        # sine phases carry no breakpoints, which would cut the time step sixteen times a UI
        phase_deg = -360 * (CLOCK_START + k * STEP) / UI
        lines += [
            f"vph{k}p ph{k}ps vcc sin({-CLOCK_CM_BELOW_VCC:g} {CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
            f"vph{k}n ph{k}ns vcc sin({-CLOCK_CM_BELOW_VCC:g} {-CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
            f"rph{k}p ph{k}ps ph{k}p 50",
            f"rph{k}n ph{k}ns ph{k}n 50",
        ]

    clear_off = times["t_clear_off"]
    lines += [
        "",
        "* controls from 1.2 v logic",
        f"vrst rsts 0 pwl(0 0 {RESET_RELEASE * 1e12:g}p 0 {(RESET_RELEASE + CONTROL_EDGE) * 1e12:g}p {{vdd}})",
        "rrst rsts rstn 100",
        f"vclr clrs vdd pwl(0 0 {clear_off * 1e12:.3f}p 0 {(clear_off + CONTROL_EDGE) * 1e12:.3f}p {{-vdd}})",
        "rclr clrs clr 100",
    ]
    for bit in range(6):
        lines.append(f"vc{bit} c{bit} {'vdd' if (OFFSET_CODE >> bit) & 1 else '0'} 0")
    for k in range(8):
        lines.append(f"vs{k} s{k} {'vdd' if k == phase_sel else '0'} 0")

    ports = ["padp", "padn"] + [f"ph{k}{side}" for k in range(8) for side in "pn"] + ["rstn"]
    ports += [f"c{bit}" for bit in range(6)] + [f"s{k}" for k in range(8)] + ["clr"] + SIGNALS + ["vcc", "vdd", "0"]
    lines += ["", "* receiver", "xlane " + " ".join(ports) + " lane", "", "* shift-and-load inputs"]
    for name in SIGNALS:
        lines += [
            f"xln{name} out{name} {name} 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"xlp{name} out{name} {name} vload vload sg13_lv_pmos w=2u l=0.13u",
        ]

    saved = " ".join(f"v({name})" for name in SIGNALS) + " v(xlane.dlp) v(xlane.dln)"
    lines += [
        "",
        ".option noinit klu",
        ".control",
        "set filetype=binary",
        # the lane starts from zero with uic, because the operating point of eight balanced samplers,
        # their flags and the dividers does not converge
        f"tran 5p {t_stop * 1e12:.1f}p 0 1p uic",
        f"write {raw_name} {saved} i(vcc) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", log.name, f"{name}.sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    report = log.read_text(errors="replace") if log.exists() else ""
    trouble = TROUBLE.findall(report + done.stdout)
    if done.returncode != 0 or trouble:
        raise LaneError(f"ngspice run {name} failed (exit {done.returncode}): {'; '.join(trouble[:3]) or 'see ' + str(log)}")
    return raw.read_raw(folder / f"{name}.raw")


def read_flags(vectors, t_read, level):
    t = vectors["time"]
    return [int(np.interp(t_read, t, vectors[f"v(f{k})"]) > level) for k in range(8)]


def lane(folder, header, netlist, vdd, vcc):
    ladder = folder / "channel.sp"
    channel.write_ladder(ladder)
    times = timeline()
    level = vdd / 2

    # phase code from the weak preamble's flags
    first = simulate(folder, "flags", deck(header, netlist, ladder, 0, times["t_flags"] + 20e-12, "flags.raw"))
    flags = read_flags(first, times["t_flags"], level)
    for k, flag in enumerate(flags):
        print(f"flag{k} = {flag}")
    phase_sel, centre = measure.pick_phase(flags)
    print(f"edge_centre = {centre:.3f}")
    print(f"phase_sel = {phase_sel}")
    print(f"offset_code = {OFFSET_CODE}")

    # whole packet sequence at that phase
    vectors = simulate(folder, "lane", deck(header, netlist, ladder, phase_sel, times["t_stop"], "lane.raw"))
    t = vectors["time"]
    lanes = [vectors[f"v(d{k})"] for k in range(8)]
    received, _ = measure.decode_words(t, lanes, vectors["v(cko)"], level, after=RESET_RELEASE + 1e-9)
    _, payload, _ = weak_bits()
    offset, errors = measure.align(received, payload)
    if errors > len(payload) // 4:
        raise LaneError(f"the received bits do not align with the sent PRBS7: {errors} errors at the best offset {offset}")
    power = measure.average_power(t, [vectors["i(vcc)"], vectors["i(vdd)"]], [vcc, vdd], *times["t_power"])
    width_ui, height, _ = measure.eye(t, vectors["v(xlane.dlp)"] - vectors["v(xlane.dln)"], UI, *times["t_power"])
    print(f"sampler_eye_width_ui = {width_ui:.3f}")
    print(f"sampler_eye_height_mv = {height * 1e3:.1f}")
    print(f"bits = {len(payload)}")
    print(f"errors = {errors}")
    print(f"power_w = {power:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.corner")
    parser.add_argument("bench", choices=["lane"])
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 2
    try:
        lane(folder, header, netlist, vdd, vcc)
    except (LaneError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
