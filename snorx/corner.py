import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# OpenBLAS worker threads spin between calls and are charged to the bench, so it runs on one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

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
# holds a whole data128 word and the 7 bits that its PRBS7 check needs, wherever the word boundary falls
PAYLOAD_BITS = 144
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
FLAG_CLR_WIDTH = 8 * UI
MAX_STEP = 1e-12
SEED = 1
MODEL_PREAMBLE_BITS = 4800

# the LA delay is small beside the channel's, so one estimate serves every corner
LA_DELAY = 60e-12
SHIFTER_DELAY = 0.4e-9

SIGNALS = [f"d{k}" for k in range(8)] + ["cko"] + [f"f{k}" for k in range(8)]

# ngspice and the kit's OSDI models report a bad device as ERROR and may still run on
TROUBLE = re.compile(r"(?m)^.*(?:Error|ERROR|error:|aborted|Timestep too small|singular matrix).*$")
# a singular matrix met inside a gmin or source stepping that completes is a step of the search, not a result
STEPPING = re.compile(r"(?ms)^Note: Starting (dynamic gmin|true gmin|source) stepping$.*?^Note: \w+ (?:gmin |source )?stepping completed$")


def trouble(report):
    settled = STEPPING.sub(lambda match: "\n".join(line for line in match.group(0).split("\n")
                                                   if "singular matrix" not in line), report)
    return TROUBLE.findall(settled)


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


def subckt_ports(*paths):
    """Port names of every subcircuit defined in the given SPICE files, in lower case."""
    ports = {}
    for path in paths:
        text = Path(path).read_text(errors="replace")
        text = re.sub(r"\n\+", " ", text)
        for line in text.split("\n"):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def instance(name, cell, ports, nets):
    """Instance line of a cell with its ports connected by name; every port must be given a net."""
    if cell not in ports:
        raise LaneError(f"no subcircuit {cell} in the netlist")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise LaneError(f"{cell} has ports {', '.join(missing)} that the bench does not connect")
    return " ".join([name] + [nets[port] for port in ports[cell]] + [cell])


def supplies():
    ramp = f"{SUPPLY_RAMP * 1e12:g}p"
    return [
        f"vcc vcc 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
    ]


def bench_phases():
    lines = []
    for k in range(8):
        # sine phases carry no breakpoints, which would cut the time step sixteen times a UI
        phase_deg = -360 * (CLOCK_START + k * STEP) / UI
        lines += [
            f"vph{k}p ph{k}ps vcc sin({-CLOCK_CM_BELOW_VCC:g} {CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
            f"vph{k}n ph{k}ns vcc sin({-CLOCK_CM_BELOW_VCC:g} {-CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
            f"rph{k}p ph{k}ps ph{k}p 50",
            f"rph{k}n ph{k}ns ph{k}n 50",
        ]
    return lines


def tia_source(points):
    # bench sources sit on the supply nodes, so they ramp with the supplies at power-up
    tia_cm = f"-{TIA_CM_BELOW_VCC}"
    return [
        f"vtiap tiap vcc {pwl(points, 0.5, tia_cm)}",
        f"vtian tian vcc {pwl(points, -0.5, tia_cm)}",
    ]


def controls(dac_code):
    """rst_n released after the supplies settle, and the DAC code, as the 1.2 V logic drives them."""
    lines = [
        f"vrst rsts 0 pwl(0 0 {RESET_RELEASE * 1e12:g}p 0 {(RESET_RELEASE + CONTROL_EDGE) * 1e12:g}p {{vdd}})",
        "rrst rsts rstn 100",
    ]
    return lines + [f"vc{bit} c{bit} {'vdd' if (dac_code >> bit) & 1 else '0'} 0" for bit in range(6)]


def receiver(outputs):
    """The lane subcircuit on the bench's nets, each CMOS output loaded by a shift-and-load input."""
    ports = ["padp", "padn"] + [f"ph{k}{side}" for k in range(8) for side in "pn"] + ["rstn"]
    ports += [f"c{bit}" for bit in range(6)] + [f"s{k}" for k in range(8)] + ["clr"] + outputs + ["vcc", "vdd", "0"]
    lines = ["", "* receiver", "xlane " + " ".join(ports) + " lane", "", "* shift-and-load inputs",
             f"vload vload 0 pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})"]
    for name in outputs:
        lines += [
            f"xln{name} out{name} {name} 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"xlp{name} out{name} {name} vload vload sg13_lv_pmos w=2u l=0.13u",
        ]
    return lines


def deck(header, netlist, ladder, phase_sel, dac_code, t_stop, raw_name, max_step=1e-12, method="trap"):
    times = timeline()
    starts, levels = tia_levels()
    points = pwl_points(starts, levels, TIA_EDGE_2080 / 0.6)

    lines = [
        "snorx lane, pad to level shifters",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ladder}"',
        *(f'.include "{ROOT / "spice" / name}.sp"' for name in ("la", "demux8", "lane")),
        "",
        *supplies(),
        "",
        "* tia model and channel",
        *tia_source(points),
        "rtiap tiap chp 50",
        "rtian tian chn 50",
        "xchp chp padp 0 channel",
        "xchn chn padn 0 channel",
        "",
        "* bench phases, 50 ohm a side",
        *bench_phases(),
    ]

    clear_off = times["t_clear_off"]
    lines += [
        "",
        "* controls from 1.2 v logic",
        *controls(dac_code),
        # the flags clear on the rising edge of flag_clr, one 1.289 GHz cycle long
        f"vclr clrs 0 pwl(0 0 {clear_off * 1e12:.3f}p 0 {(clear_off + CONTROL_EDGE) * 1e12:.3f}p {{vdd}} "
        f"{(clear_off + FLAG_CLR_WIDTH) * 1e12:.3f}p {{vdd}} {(clear_off + FLAG_CLR_WIDTH + CONTROL_EDGE) * 1e12:.3f}p 0)",
        "rclr clrs clr 100",
    ]
    for k in range(8):
        lines.append(f"vs{k} s{k} {'vdd' if k == phase_sel else '0'} 0")

    lines += receiver(SIGNALS)

    saved = " ".join(f"v({name})" for name in SIGNALS) + " v(xlane.dlp) v(xlane.dln)"
    lines += [
        "",
        f".option noinit klu method={method}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        # the lane starts from zero with uic, because the operating point of eight balanced samplers,
        # their flags and the dividers does not converge
        f"tran 5p {t_stop * 1e12:.1f}p 0 {max_step * 1e12:g}p uic",
        f"write {raw_name} {saved} i(vcc) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def record_cpu(folder, name, cpu_s, wall_s):
    """Appends one ngspice run's CPU and wall time to the bench's cpu_times.tsv, for make bench-times."""
    bench_dir = Path(os.environ.get("SIGNOFF_DIR", folder))
    with open(bench_dir / "cpu_times.tsv", "a") as table:
        where = os.path.relpath(Path(folder) / name, bench_dir)
        table.write(f"{where}\t{cpu_s:.2f}\t{wall_s:.2f}\n")


def simulate(folder, name, text, read=True):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    output = folder / f"{name}.out"
    started = time.monotonic()
    with open(output, "w") as stdout:
        process = subprocess.Popen(["ngspice", "-b", "-o", log.name, f"{name}.sp"], cwd=folder,
                                   stdout=stdout, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, also when two runs go side by side
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record_cpu(folder, name, usage.ru_utime + usage.ru_stime, time.monotonic() - started)
    report = log.read_text(errors="replace") if log.exists() else ""
    found = trouble(report + output.read_text(errors="replace"))
    if process.returncode != 0 or found:
        raise LaneError(f"ngspice run {name} failed (exit {process.returncode}): {'; '.join(found[:3]) or 'see ' + str(log)}")
    return raw.read_raw(folder / f"{name}.raw") if read else None


def read_flags(vectors, t_read, level):
    t = vectors["time"]
    return [int(np.interp(t_read, t, vectors[f"v(f{k})"]) > level) for k in range(8)]


def model_flags(t_phase, t, v, t_from, t_to):
    """Flags of the model's sampler-input waveform: adjacent samples that differ, flag k taken at sample k."""
    first = int(np.ceil((t_from - t_phase.max()) / UI))
    last = int(np.floor((t_to - t_phase.min()) / UI))
    instants = np.arange(first, last + 2)[:, None] * UI + t_phase[None, :]
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise LaneError("the model waveform does not cover the flag window")
    samples = np.interp(instants, t, v) > 0
    following = np.concatenate([samples[:, 1:], np.roll(samples[:, :1], -1, axis=0)], axis=1)
    edges = (samples != following)[:-1]
    counted = (instants[:-1] >= t_from) & (instants[:-1] < t_to)
    return [int((edges[:, k] & counted[:, k]).any()) for k in range(8)]


def logic_codes(params, folder, v_os):
    """phase_sel and dac_code that the logic finds on the model, the RTL held to the reference word for word.

    From reset the logic calibrates on idle words, then the lane's strong packet arrives and, with no guard
    time, the weak one with a long preamble; the codes are those standing as the weak payload begins.
    """
    from snorx import model, rtl
    from snorx.logic import Logic

    link = model.WordLink(params, (), SEED, v_os=v_os, dac_live=True)
    logic = Logic()
    words = []
    out = logic.output()

    def step():
        flags, data = link.word(out.phase_sel, out.dac_code)
        words.append((flags, data))
        return logic.step(flags, data.bit_count(), data)

    for _ in range(model.CALIBRATION_WORDS):
        out = step()
        if out.ready:
            break
    if not out.ready or out.cal_fail:
        raise LaneError(f"the logic's calibration on the model ended with ready {out.ready} and cal_fail {out.cal_fail}")

    # packets at the lane's phase to the bench clocks
    t_strong = T_IDLE + UI * math.ceil((link.t_word + 2 * model.WORD_TIME - T_IDLE) / UI)
    strong = model.Burst(t_start=t_strong, vppd=STRONG_VPPD, preamble_bits=0, payload_bits=STRONG_BITS,
                         payload="prbs7", seed=STRONG_SEED)
    weak = model.Burst(t_start=t_strong + (STRONG_BITS + WEAK_PHASE_UI) * UI, vppd=WEAK_VPPD,
                       preamble_bits=MODEL_PREAMBLE_BITS, payload_bits=PAYLOAD_BITS + TAIL_BITS, payload="prbs7")
    link.add(strong)
    link.add(weak)
    t_payload = weak.t_start + weak.preamble_bits * UI
    while link.t_word + model.WORD_TIME <= t_payload:
        out = step()
    codes = out.phase_sel, out.dac_code, out.locked
    while link.t_word < weak.t_end + 4 * model.WORD_TIME:
        out = step()

    mismatches = rtl.mismatches(words, folder / "rtl")
    if mismatches:
        index, name, got, expected = mismatches[0]
        raise LaneError(f"the RTL and the reference differ on {len(mismatches)} outputs, first at word {index}: "
                        f"{name} is {got:#x} in the RTL and {expected:#x} in the reference")
    return (*codes, len(words))


def eye_error_pct(model_value, transistor_value):
    return 100 * abs(model_value - transistor_value) / abs(transistor_value)


def lane(folder, header, netlist, vdd, vcc, max_step=MAX_STEP):
    from snorx import blocks, model, replay

    ladder = folder / "channel.sp"
    channel.write_ladder(ladder)
    times = timeline()
    level = vdd / 2

    # codes from the logic on this corner's model
    params, _, _ = blocks.measure_blocks(folder, header, netlist, vdd, vcc, os.environ.get("SIGNOFF_CORNER", "corner"),
                                         max_step=max_step, swing=False)
    phase_sel, dac_code, locked, words = logic_codes(params, folder, params.v_os)
    try:
        phase = model.data_phase(phase_sel)
    except ValueError as error:
        raise LaneError(f"the logic left {error}") from None
    if phase_sel != 1 << phase:
        raise LaneError(f"the logic left phase_sel {phase_sel:#04x} mid-walk as the payload began")
    print(f"logic_words = {words}")
    print(f"logic_locked = {int(locked)}")
    print(f"phase_sel = {phase}")
    print(f"dac_code = {dac_code}")

    # whole transistor lane on those codes
    # trapezoidal steps drive an HBT's self-heating node to NaN at the ss corners, and gear steps crawl at
    # ff, so the integration method follows the corner's MOS and HBT process
    method = "gear" if os.environ.get("SIGNOFF_PROCESS") == "ss" else "trap"
    print(f"gear_integration = {int(method == 'gear')}")
    vectors = simulate(folder, "lane", deck(header, netlist, ladder, phase, dac_code, times["t_stop"], "lane.raw",
                                            max_step, method))
    t = vectors["time"]
    flags = read_flags(vectors, times["t_flags"], level)
    lanes = [vectors[f"v(d{k})"] for k in range(8)]
    received, _ = measure.decode_words(t, lanes, vectors["v(cko)"], level, after=RESET_RELEASE + 1e-9)
    _, payload, _ = weak_bits()
    offset, errors = measure.align(received, payload)
    if errors > len(payload) // 4:
        raise LaneError(f"the received bits do not align with the sent PRBS7: {errors} errors at the best offset {offset}")
    (folder / "received.txt").write_text("".join(map(str, received)) + "\n")
    replayed = replay.replay(replay.lane_streams(received), offset, len(payload), folder / "replay")
    power = measure.average_power(t, [vectors["i(vcc)"], vectors["i(vdd)"]], [vcc, vdd], *times["t_power"])
    width_ui, height, _ = measure.eye(t, vectors["v(xlane.dlp)"] - vectors["v(xlane.dln)"], UI, *times["t_power"])

    # the model on the same stimulus at the same code
    v_os = params.v_os + params.dac_lsb * (dac_code - model.DAC_ZERO_CODE)
    t_model, v_model = model.lane_waveform(params, v_os=v_os)
    model_width_ui, model_height, _ = measure.eye(t_model, v_model, UI, *times["t_power"])
    expected = model_flags(model.sampling_phases(params), t_model, v_model, times["t_clear_off"],
                           times["t_flags"] - SHIFTER_DELAY)

    for k in range(8):
        print(f"flag{k} = {flags[k]}")
        print(f"model_flag{k} = {expected[k]}")
    print(f"sampler_eye_width_ui = {width_ui:.4f}")
    print(f"sampler_eye_height_mv = {height * 1e3:.2f}")
    print(f"model_eye_width_ui = {model_width_ui:.4f}")
    print(f"model_eye_height_mv = {model_height * 1e3:.2f}")
    print(f"eye_width_error_pct = {eye_error_pct(model_width_ui, width_ui):.2f}")
    print(f"eye_height_error_pct = {eye_error_pct(model_height, height):.2f}")
    print(f"bits = {len(payload)}")
    print(f"errors = {errors}")
    print(f"power_w = {power:.5f}")
    for name, value in replayed.figures().items():
        print(f"{name} = {value}")


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    except KeyError as missing:
        raise LaneError(f"{missing} is not set; run the bench through signoff") from None
    return folder, header, netlist, vdd, vcc


def drawn_bank(netlist):
    """Refuses a netlist whose sampler bank is still the schematic, when the configuration draws it."""
    from snorx import phase_step

    try:
        schematic = phase_step.schematic_bank(netlist)
    except phase_step.PhaseError as error:
        raise LaneError(str(error)) from None
    if schematic:
        raise LaneError("the configuration gives the sampler bank a layout, but the netlist holds the schematic bank")


def main(argv=None):
    from snorx import blocks, flag, model, replay, rtl, swing

    parser = argparse.ArgumentParser(prog="python3 -m snorx.corner")
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="transient maximum step in seconds")
    parser.add_argument("--drawn", action="store_true", help="the configuration gives the sampler bank a layout")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, vcc = environment()
    except LaneError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        if args.drawn:
            drawn_bank(netlist)
        if args.bench == "blocks":
            blocks.bench(folder, header, netlist, vdd, vcc, os.environ.get("SIGNOFF_CORNER", "corner"), args.max_step)
        else:
            lane(folder, header, netlist, vdd, vcc, args.max_step)
    except (LaneError, blocks.BlocksError, measure.MeasureError, raw.RawError, model.ParamsError,
            rtl.RtlError, flag.FlagError, swing.SwingError, replay.ReplayError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
