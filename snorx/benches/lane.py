import argparse
import math
import os
import sys

# OpenBLAS worker threads spin between calls and are charged to the bench, so it runs on one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from snorx import measure, model
from snorx.benches import blocks, flag, replay, rtl, spice, swing
from snorx.measure import raw
from snorx.model import channel, stimulus
from snorx.model.logic import Logic
from snorx.model.params import UI

SEED = 1

# the lane transient's maximum step, held to 1, 2 and 4 ps runs at every corner; 4.5 ps and more stop at a
# level shifter's follower with "Timestep too small"
LANE_STEP = 3e-12


def deck(header, netlist, ladder, phase_sel, dac_code, t_stop, raw_name, max_step=LANE_STEP, method="trap"):
    times = stimulus.timeline()
    starts, levels = stimulus.tia_levels()
    points = stimulus.pwl_points(starts, levels, stimulus.TIA_EDGE_2080 / 0.6)

    lines = [
        "snorx lane, pad to level shifters",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ladder}"',
        *(f'.include "{spice.ROOT / "spice" / name}.sp"' for name in ("la", "demux8", "lane")),
        "",
        *spice.supplies(),
        "",
        "* tia model and channel",
        *spice.tia_source(points, breakpoints=False),
        "rtiap tiap chp 50",
        "rtian tian chn 50",
        "xchp chp padp 0 channel",
        "xchn chn padn 0 channel",
        "",
        "* bench phases, 50 ohm a side",
        *spice.bench_phases(),
    ]

    clear_off = times["t_clear_off"]
    lines += [
        "",
        "* controls from 1.2 v logic",
        *spice.controls(dac_code),
        # the flags clear on the rising edge of flag_clr, one 1.289 GHz cycle long
        f"vclr clrs 0 pwl(0 0 {clear_off * 1e12:.3f}p 0 {(clear_off + spice.CONTROL_EDGE) * 1e12:.3f}p {{vdd}} "
        f"{(clear_off + spice.FLAG_CLR_WIDTH) * 1e12:.3f}p {{vdd}} "
        f"{(clear_off + spice.FLAG_CLR_WIDTH + spice.CONTROL_EDGE) * 1e12:.3f}p 0)",
        "rclr clrs clr 100",
    ]
    for k in range(8):
        lines.append(f"vs{k} s{k} {'vdd' if k == phase_sel else '0'} 0")

    lines += spice.receiver(spice.SIGNALS)

    saved = " ".join(f"v({name})" for name in spice.SIGNALS) + " v(xlane.dlp) v(xlane.dln)"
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


def read_flags(vectors, t_read, level):
    t = vectors["time"]
    return [int(np.interp(t_read, t, vectors[f"v(f{k})"]) > level) for k in range(8)]


def model_flags(t_phase, t, v, t_from, t_to):
    """Flags of the model's sampler-input waveform: adjacent samples that differ, flag k taken at sample k."""
    first = int(np.ceil((t_from - t_phase.max()) / UI))
    last = int(np.floor((t_to - t_phase.min()) / UI))
    instants = np.arange(first, last + 2)[:, None] * UI + t_phase[None, :]
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise spice.BenchError("the model waveform does not cover the flag window")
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
        raise spice.BenchError(f"the logic's calibration on the model ended with ready {out.ready} "
                               f"and cal_fail {out.cal_fail}")

    # packets at the lane's phase to the bench clocks
    t_strong = stimulus.T_IDLE + UI * math.ceil((link.t_word + 2 * model.WORD_TIME - stimulus.T_IDLE) / UI)
    strong = model.Burst(t_start=t_strong, vppd=stimulus.STRONG_VPPD, preamble_bits=0,
                         payload_bits=stimulus.STRONG_BITS, payload="prbs7", seed=stimulus.STRONG_SEED)
    weak = model.Burst(t_start=t_strong + (stimulus.STRONG_BITS + stimulus.WEAK_PHASE_UI) * UI,
                       vppd=stimulus.WEAK_VPPD, preamble_bits=stimulus.MODEL_PREAMBLE_BITS,
                       payload_bits=stimulus.PAYLOAD_BITS + stimulus.TAIL_BITS, payload="prbs7")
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
        raise spice.BenchError(f"the RTL and the reference differ on {len(mismatches)} outputs, first at word {index}: "
                               f"{name} is {got:#x} in the RTL and {expected:#x} in the reference")
    return (*codes, len(words))


def eye_error_pct(model_value, transistor_value):
    return 100 * abs(model_value - transistor_value) / abs(transistor_value)


def lane(folder, header, netlist, vdd, vcc, max_step=blocks.STEPS_MAX_STEP, lane_step=LANE_STEP):
    ladder = folder / "channel.sp"
    channel.write_ladder(ladder)
    times = stimulus.timeline()
    level = vdd / 2

    # codes from the logic on this corner's model
    params, _, _ = blocks.measure_blocks(folder, header, netlist, vdd, vcc, os.environ.get("SIGNOFF_CORNER", "corner"),
                                         max_step=max_step, swing=False)
    phase_sel, dac_code, locked, words = logic_codes(params, folder, params.v_os)
    try:
        phase = model.data_phase(phase_sel)
    except ValueError as error:
        raise spice.BenchError(f"the logic left {error}") from None
    if phase_sel != 1 << phase:
        raise spice.BenchError(f"the logic left phase_sel {phase_sel:#04x} mid-walk as the payload began")
    print(f"logic_words = {words}")
    print(f"logic_locked = {int(locked)}")
    print(f"phase_sel = {phase}")
    print(f"dac_code = {dac_code}")

    # whole transistor lane on those codes
    # trapezoidal steps drive an HBT's self-heating node to NaN at the ss corners, and gear steps crawl at
    # ff, so the integration method follows the corner's MOS and HBT process
    method = "gear" if os.environ.get("SIGNOFF_PROCESS") == "ss" else "trap"
    print(f"gear_integration = {int(method == 'gear')}")
    vectors = spice.simulate(folder, "lane", deck(header, netlist, ladder, phase, dac_code, times["t_stop"],
                                                  "lane.raw", lane_step, method))
    t = vectors["time"]
    flags = read_flags(vectors, times["t_flags"], level)
    lanes = [vectors[f"v(d{k})"] for k in range(8)]
    received, _ = measure.decode_words(t, lanes, vectors["v(cko)"], level, after=spice.RESET_RELEASE + 1e-9)
    _, payload, _ = stimulus.weak_bits()
    offset, errors = measure.align(received, payload)
    if errors > len(payload) // 4:
        raise spice.BenchError(f"the received bits do not align with the sent PRBS7: {errors} errors "
                               f"at the best offset {offset}")
    (folder / "received.txt").write_text("".join(map(str, received)) + "\n")
    replayed = replay.replay(replay.lane_streams(received), offset, len(payload), folder / "replay")
    power = measure.average_power(t, [vectors["i(vcc)"], vectors["i(vdd)"]], [vcc, vdd], *times["t_power"])
    width_ui, height, _ = measure.eye(t, vectors["v(xlane.dlp)"] - vectors["v(xlane.dln)"], UI, *times["t_power"])

    # the model on the same stimulus at the same code
    v_os = params.v_os + params.dac_lsb * (dac_code - model.DAC_ZERO_CODE)
    t_model, v_model = model.lane_waveform(params, v_os=v_os)
    model_width_ui, model_height, _ = measure.eye(t_model, v_model, UI, *times["t_power"])
    expected = model_flags(model.sampling_phases(params), t_model, v_model, times["t_clear_off"],
                           times["t_flags"] - stimulus.SHIFTER_DELAY)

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.benches.lane")
    parser.add_argument("--max-step", type=float, default=blocks.STEPS_MAX_STEP,
                        help="maximum step of the block measurements' transients in seconds")
    parser.add_argument("--lane-step", type=float, default=LANE_STEP, help="the lane transient's maximum step in seconds")
    parser.add_argument("--drawn", action="store_true", help="the configuration gives the sampler bank a layout")
    args = parser.parse_args(argv)

    def work(folder, header, netlist, vdd, vcc):
        if args.drawn:
            spice.drawn_bank(netlist)
        lane(folder, header, netlist, vdd, vcc, args.max_step, args.lane_step)

    return spice.run_bench(work, (blocks.BlocksError, measure.MeasureError, raw.RawError, model.ParamsError,
                                  rtl.RtlError, flag.FlagError, swing.SwingError, replay.ReplayError))


if __name__ == "__main__":
    sys.exit(main())
