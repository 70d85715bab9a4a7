import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MaxNLocator

from snorx import measure, model
from snorx.measure import raw
from snorx.model import stimulus

UI = model.UI
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
EYE_POINTS_PER_UI = 64

# training trace
TRACE_SEED = 1
TRACE_VPPD = 0.04
TRACE_PPM = 5.0
TRACE_PHASE_UI = 0.37
TRACE_PAYLOAD_BITS = 1280
IDLE_WORDS_BEFORE = 6
IDLE_WORDS_AFTER = 12

# bathtub
BATHTUB_VPPD = 0.04
BATHTUB_RJ_RMS = 1e-12
BATHTUB_DJ_PP = 18e-12
BATHTUB_PHASES = 128
BER_FLOOR = 1e-30

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
STAGE_FIGURES = ("gain", "fn_ghz", "zeta", "delay_ps", "vsat_mv")


class PlotError(Exception):
    pass


# figures of a run

def read_figures(path):
    """The `name = number` lines of a bench's command.log; any other line makes the log unreadable."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise PlotError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} is given twice")
        figures[name] = value
    if not figures:
        raise PlotError(f"{path} holds no figures, so its run printed nothing")
    return figures


def figure(figures, name):
    try:
        return figures[name]
    except KeyError:
        raise PlotError(f"the blocks run printed no {name}") from None


def corner_params(figures, corner_name):
    """CornerParams rebuilt from the figures that the blocks bench prints for one corner."""
    count = 0
    while f"stage{count + 1}_gain" in figures:
        count += 1
    if count == 0:
        raise PlotError("the blocks run printed no stage1_gain")
    stray = [name for name in figures if (match := re.fullmatch(r"stage(\d+)_\w+", name))
             and not 1 <= int(match.group(1)) <= count]
    if stray:
        raise PlotError(f"the blocks run printed {stray[0]} but not every stage before it")

    stages = []
    for k in range(1, count + 1):
        gain, fn_ghz, zeta, delay_ps, vsat_mv = (figure(figures, f"stage{k}_{name}") for name in STAGE_FIGURES)
        stages.append(model.StageFit(gain=gain, omega_n=2 * math.pi * fn_ghz * 1e9, zeta=zeta,
                                     t_delay=delay_ps * 1e-12, v_sat=vsat_mv * 1e-3))
    try:
        return model.CornerParams(
            corner=corner_name,
            la_stages=tuple(stages),
            t_sample=tuple(figure(figures, f"t{k}_ps") * 1e-12 for k in range(model.PHASES)),
            v_noise_rms=figure(figures, "noise_in_rms_uv") * 1e-6,
            v_os=figure(figures, "offset_nominal_mv") * 1e-3,
            dac_lsb=figure(figures, "dac_lsb_mv") * 1e-3,
            t_blind=figure(figures, "blind_ps") * 1e-12,
        )
    except model.ParamsError as error:
        raise PlotError(f"the blocks run's figures give no valid parameters: {error}") from None


def run_name(folder):
    """The signoff run and corner of a run folder, such as `snorx.sim.lane typ`."""
    folder = Path(folder).resolve()
    runs = [part for part in folder.parts if ".sim." in part]
    return f"{runs[-1]} {folder.name}" if runs else folder.name


# eyes

def fold(t, v, ui, t_start, t_stop, centre):
    """Traces one UI long on a uniform grid, starting half a UI before the eye centre so the eye sits mid-plot."""
    first = t_start + ((centre - 0.5) % 1.0) * ui
    count = int((t_stop - first) // ui)
    if count < 2 or first < t[0] or first + count * ui > t[-1]:
        raise PlotError(f"the waveform does not cover two UI of the window {t_start:g} to {t_stop:g} s")
    phase = np.arange(EYE_POINTS_PER_UI + 1) / EYE_POINTS_PER_UI
    grid = first + (np.arange(count)[:, None] + phase[None, :]) * ui
    return phase * ui, np.interp(grid, t, v)


def plot_eye(t, v, window, title, path):
    width_ui, height, centre = measure.eye(t, v, UI, *window)
    t_fold, traces = fold(t, v, UI, *window, centre)
    fig, ax = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)

    # one path with gaps between traces, which keeps the PNG small
    gap = np.full((len(traces), 1), np.nan)
    x = np.hstack([np.tile(t_fold, (len(traces), 1)), gap]).ravel()
    y = np.hstack([traces, gap]).ravel()
    ax.plot(x * 1e12, y * 1e3, color="tab:blue", linewidth=0.6)
    ax.axhline(0.0, color="grey", linewidth=0.5)
    ax.set_xlim(0, UI * 1e12)
    ax.set_ylim(-1.3e3 * np.abs(traces).max(), 1.3e3 * np.abs(traces).max())
    ax.set_xlabel("time within one UI (ps)")
    ax.set_ylabel("v(dlp) - v(dln) (mV)")
    ax.set_title(title, fontsize=9)
    ax.text(0.02, 0.97, f"{len(traces)} UI, width {width_ui:.3f} UI, height {height * 1e3:.0f} mV",
            transform=ax.transAxes, fontsize=8, va="top")
    save(fig, path)
    return width_ui, height


def lane_eye(lane_folder, path):
    """Transistor lane's eye at the sampler input over the payload window."""
    raw_path = Path(lane_folder) / "lane.raw"
    if not raw_path.is_file():
        raise PlotError(f"{raw_path} does not exist")
    vectors = raw.read_raw(raw_path)
    missing = [name for name in ("time", "v(xlane.dlp)", "v(xlane.dln)") if name not in vectors]
    if missing:
        raise PlotError(f"{raw_path} holds no {missing[0]}")
    v = vectors["v(xlane.dlp)"] - vectors["v(xlane.dln)"]
    title = f"Sampler input eye at the payload, {run_name(lane_folder)}, transistors, bank extracted"
    return plot_eye(vectors["time"], v, stimulus.timeline()["t_power"], title, path)


def model_eye(params, v_os, source, path):
    t, v = model.lane_waveform(params, v_os=v_os)
    title = f"Sampler input eye at the payload, model from {source}"
    return plot_eye(t, v, stimulus.timeline()["t_power"], title, path)


# training trace

def training_trace(params, seed=TRACE_SEED):
    """Per word from reset: flags, phase_sel, dac_code, in_burst and locked; and the first word of the burst."""
    from snorx.model.logic import Logic
    link = model.WordLink(params, (), seed, v_os=params.v_os, dac_live=True)
    logic = Logic()
    rows = []

    def step():
        out = logic.output()
        flags, data = link.word(out.phase_sel, out.dac_code)
        out = logic.step(flags, data.bit_count())
        rows.append((flags, out.phase_sel, out.dac_code, out.in_burst, out.locked))
        return out

    for _ in range(model.CALIBRATION_WORDS):
        if step().ready:
            break
    else:
        raise PlotError(f"the logic's calibration on the model is not ready after {model.CALIBRATION_WORDS} words")
    for _ in range(IDLE_WORDS_BEFORE):
        step()

    burst_word = link.word_index + 1
    burst = model.burst_at(burst_word, TRACE_PHASE_UI, TRACE_VPPD, payload_bits=TRACE_PAYLOAD_BITS, ppm=TRACE_PPM,
                           seed=seed)
    link.add(burst)
    while link.t_word < burst.t_end + IDLE_WORDS_AFTER * model.WORD_TIME:
        step()
    if not any(row[4] for row in rows):
        raise PlotError("the logic never locked on the model's burst")
    return rows, burst_word


def phase_position(phase_sel):
    """Sampler index of phase_sel, half way between two during a walk."""
    phases = [k for k in range(model.PHASES) if phase_sel >> k & 1]
    if len(phases) == 2 and phases == [0, model.PHASES - 1]:
        return model.PHASES - 0.5
    return sum(phases) / len(phases)


def plot_training(rows, burst_word, first_word, title, path):
    rows = rows[first_word:]
    words = np.arange(first_word, first_word + len(rows))
    flags = np.array([[row[0] >> k & 1 for k in range(model.PHASES)] for row in rows]).T
    position = [phase_position(row[1]) for row in rows]
    dac_code = [row[2] for row in rows]
    in_burst = [int(row[3]) for row in rows]
    locked = [int(row[4]) for row in rows]

    fig, axes = plt.subplots(4, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                             gridspec_kw={"height_ratios": [3, 2, 2, 1.4]})
    axes[0].imshow(flags, aspect="auto", interpolation="nearest", cmap="Greys", origin="lower",
                   extent=(words[0] - 0.5, words[-1] + 0.5, -0.5, model.PHASES - 0.5))
    axes[0].set_ylabel("flags set", fontsize=8)
    axes[0].set_yticks(range(model.PHASES))
    axes[1].step(words, position, where="mid", color="tab:blue")
    axes[1].set_ylabel("phase_sel\n(sampler)", fontsize=8)
    axes[1].set_ylim(-0.5, model.PHASES - 0.5)
    axes[2].step(words, dac_code, where="mid", color="tab:green")
    axes[2].set_ylabel("dac_code", fontsize=8)
    axes[2].yaxis.set_major_locator(MaxNLocator(integer=True))
    axes[3].step(words, in_burst, where="mid", color="tab:orange", label="in_burst")
    axes[3].step(words, np.array(locked) * 0.8, where="mid", color="tab:red", label="locked")
    axes[3].set_yticks([0, 1])
    axes[3].set_ylim(-0.2, 1.3)
    axes[3].legend(loc="center right", fontsize=7, ncol=2)
    axes[3].set_xlabel("word (128 UI, from reset)")
    for ax in axes:
        ax.tick_params(labelsize=7)
        ax.axvline(burst_word - 0.5, color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_title(title, fontsize=8)
    save(fig, path)


def training(params, source, path):
    rows, burst_word = training_trace(params)
    first_word = max(0, burst_word - IDLE_WORDS_BEFORE - 2)
    title = (f"Training on one {TRACE_VPPD * 1e3:.0f} mVppd burst, {TRACE_PPM:+.0f} ppm, model from {source}, "
             f"seed {TRACE_SEED}")
    plot_training(rows, burst_word, first_word, title, path)
    return rows, burst_word


# bathtub

def plot_bathtub(phase_ui, ber, title, path):
    fig, ax = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    order = np.argsort(phase_ui)
    ax.semilogy(phase_ui[order], np.clip(ber[order], BER_FLOOR, 1.0), color="tab:blue")
    ax.axhline(1e-12, color="grey", linewidth=0.6, linestyle="--")
    ax.set_ylim(BER_FLOOR, 1.0)
    ax.set_xlim(-0.5, 0.5)
    ax.set_xlabel("sampling phase from the eye centre (UI)")
    ax.set_ylabel("error probability")
    ax.set_title(title, fontsize=8)
    save(fig, path)


def bathtub(params, source, path):
    jittered = params.replace(t_rj_rms=BATHTUB_RJ_RMS, t_dj_pp=BATHTUB_DJ_PP)
    eye = model.input_eye(jittered, BATHTUB_VPPD, n_phases=BATHTUB_PHASES)
    phase_ui, ber = model.bathtub(eye)
    title = (f"Bathtub at {BATHTUB_VPPD * 1e3:.0f} mVppd, model estimate with {BATHTUB_RJ_RMS * 1e12:g} ps rms RJ, "
             f"{BATHTUB_DJ_PP * 1e12:g} ps pp DJ\nand the measured {params.v_noise_rms * 1e6:.0f} uV rms noise, {source}")
    plot_bathtub(phase_ui, ber, title, path)
    return eye


# margin scans

MARGIN_CORNERS = ("typ", "slow", "slow_cold", "fast")
MARGIN_SCANS = (
    ("DJ (ps pp)", [(18, "dj18"), (24, "dj24"), (27, "dj27"), (30, "dj30"), (36, "dj36")]),
    ("RJ (ps rms)", [(1, "dj18"), (2, "rj2"), (3, "rj3")]),
    ("ones longer than zeros (UI)", [(-0.3, "pwdm3"), (-0.2, "pwdm2"), (-0.1, "pwdm1"), (0.0, "dj18"), (0.1, "pwdp1"),
                                     (0.2, "pwdp2"), (0.3, "pwdp3")]),
    ("amplitude (mVppd), 155 for 40 to 600", [(20, "vppd20"), (155, "dj18"), (1000, "vppd1000")]),
    ("trimmed offset (mV)", [(0, "offset0"), (5, "dj18")]),
)


def margin_scan(blocks_bench, path):
    """Acquisition and worst pick of the model's margin scans at every corner of one blocks run."""
    corners = [corner for corner in MARGIN_CORNERS if (blocks_bench / corner / "command.log").is_file()]
    if not corners:
        raise PlotError(f"{blocks_bench} holds no blocks run of any corner")
    figures = {corner: read_figures(blocks_bench / corner / "command.log") for corner in corners}
    fig, axes = plt.subplots(2, len(MARGIN_SCANS), figsize=(12.0, 5.0), dpi=DPI, sharey="row")
    for column, (label, points) in enumerate(MARGIN_SCANS):
        for corner in corners:
            x = [value for value, _ in points]
            for row, (suffix, limit) in enumerate((("acquired_pct", 99.9), ("worst_steps", 2.0))):
                y = [figure(figures[corner], f"margin_{name}_{suffix}") for _, name in points]
                axes[row, column].plot(x, y, marker="o", markersize=3, label=corner)
                axes[row, column].axhline(limit, color="grey", linewidth=0.6, linestyle="--")
        if label.startswith("amplitude"):
            for row in (0, 1):
                axes[row, column].set_xscale("log")
        axes[1, column].set_xlabel(label, fontsize=8)
    axes[0, 0].set_ylabel("acquired (%)")
    axes[1, 0].set_ylabel("worst pick (steps)")
    axes[1, 0].set_ylim(0, 4.2)
    axes[0, 0].legend(fontsize=7)
    fig.suptitle("Margin scans, model estimate, 2,000 bursts a DJ or RJ point and 1,000 at the others; the specification's point is 18 ps pp DJ, "
                 f"1 ps rms RJ, 40 to 600 mVppd, 5 mV trimmed offset\nblocks runs at {', '.join(corners)}",
                 fontsize=8)
    save(fig, path)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.docgen.plots")
    parser.add_argument("--lane", required=True, type=Path, help="typ run folder of the lane bench")
    parser.add_argument("--blocks", required=True, type=Path, help="run folder of the blocks bench at the same corner")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        if not args.out.is_dir():
            raise PlotError(f"{args.out} is not a folder")
        params = corner_params(read_figures(args.blocks / "command.log"), args.blocks.resolve().name)
        dac_code = read_figures(args.lane / "command.log").get("dac_code")
        if dac_code is None:
            raise PlotError(f"{args.lane / 'command.log'} holds no dac_code")
        source = run_name(args.blocks)

        lane_eye(args.lane, args.out / "sampler_eye_lane.png")
        v_os = params.v_os + params.dac_lsb * (dac_code - model.DAC_ZERO_CODE)
        model_eye(params, v_os, source, args.out / "sampler_eye_model.png")
        training(params, source, args.out / "training_trace.png")
        bathtub(params, source, args.out / "bathtub.png")
        margin_scan(args.blocks.resolve().parent, args.out / "margin_scan.png")
    except (PlotError, raw.RawError, measure.MeasureError, model.ParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
