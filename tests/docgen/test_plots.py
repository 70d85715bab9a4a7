import math
import struct
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from snorx import model
from snorx.benches import blocks
from snorx.docgen import plots

CASE = Path(__file__).parent.parent / "cases" / "blocks_command.log"
UI = model.UI


def case_lines():
    return CASE.read_text().splitlines()


def write_log(tmp_path, lines):
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


# parameter rebuild

def test_params_read_back_the_printed_figures():
    params = plots.corner_params(plots.read_figures(CASE), "typ")
    assert params.corner == "typ"
    assert len(params.la_stages) == 3
    first, _, third = params.la_stages
    assert first.gain == pytest.approx(3.21)
    assert first.omega_n == pytest.approx(2 * math.pi * 21.5e9)
    assert first.zeta == pytest.approx(0.82)
    assert first.t_delay == pytest.approx(3.25e-12)
    assert first.v_sat == pytest.approx(0.26)
    assert third.t_delay == pytest.approx(4.125e-12)
    assert third.v_sat == pytest.approx(0.29025)
    assert params.t_sample[0] == pytest.approx(30e-12)
    assert params.t_sample[6] == pytest.approx(5.6e-12)
    assert params.v_noise_rms == pytest.approx(140.5e-6)
    assert params.v_os == pytest.approx(-0.25e-3)
    assert params.dac_lsb == pytest.approx(1.3e-3)
    assert params.t_blind == pytest.approx(180.5e-12)


def test_params_round_trip_through_the_blocks_printout(tmp_path, capsys):
    params = plots.corner_params(plots.read_figures(CASE), "typ")
    figures = {"dc_gain": 35.0, "noise_gain": 33.0, "noise_out_rms_mv": 4.6}
    for k in range(1, 4):
        figures[f"stage{k}_offset_mv"] = -1.0
        figures[f"stage{k}_fit_rms_pct"] = 1.0
    blocks.print_params(params, figures, {"clock_swing_mv": 500})
    printed = write_log(tmp_path, capsys.readouterr().out.splitlines())

    again = plots.corner_params(plots.read_figures(printed), "typ")
    for before, after in zip(params.la_stages, again.la_stages):
        for name in ("gain", "omega_n", "zeta", "t_delay", "v_sat"):
            assert getattr(after, name) == pytest.approx(getattr(before, name), rel=1e-9, abs=1e-18)
    for name in ("t_sample", "v_noise_rms", "v_os", "dac_lsb", "t_blind"):
        assert getattr(again, name) == pytest.approx(getattr(params, name), rel=1e-9)


@pytest.mark.parametrize("missing", ["stage2_zeta", "stage3_vsat_mv", "t5_ps", "noise_in_rms_uv", "dac_lsb_mv",
                                     "blind_ps", "offset_nominal_mv"])
def test_a_missing_figure_fails(tmp_path, missing):
    path = write_log(tmp_path, [line for line in case_lines() if not line.startswith(f"{missing} ")])
    with pytest.raises(plots.PlotError, match=missing):
        plots.corner_params(plots.read_figures(path), "typ")


def test_a_stage_after_a_gap_fails(tmp_path):
    lines = [line for line in case_lines() if not line.startswith("stage2_")]
    with pytest.raises(plots.PlotError, match="stage3"):
        plots.corner_params(plots.read_figures(write_log(tmp_path, lines)), "typ")


@pytest.mark.parametrize("bad", ["stage1_gain = 3.2 V", "stage1_gain = fast", "stage1_gain = nan",
                                 "Traceback (most recent call last):", "t0_ps = 30.00"])
def test_a_garbled_log_fails(tmp_path, bad):
    lines = [line for line in case_lines() if not line.startswith("stage1_gain")] + [bad]
    with pytest.raises(plots.PlotError):
        plots.read_figures(write_log(tmp_path, lines))


def test_an_empty_or_absent_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="does not exist"):
        plots.read_figures(tmp_path / "command.log")
    with pytest.raises(plots.PlotError, match="no figures"):
        plots.read_figures(write_log(tmp_path, [""]))


# eye plot

def random_eye(ui=UI, bits=64, swing=0.3, seed=3):
    """Random bits (1010 with no seed) with raised-cosine transitions centred on the bit boundaries at multiples of ui."""
    pattern = np.arange(bits) % 2 if seed is None else np.random.default_rng(seed).integers(0, 2, bits)
    levels = swing * (2.0 * pattern - 1)
    step = np.arange(bits * 64)
    t = step * ui / 64
    index, phase = step // 64, step % 64 / 64
    previous = levels[np.maximum(index - 1, 0)]
    blend = np.where(phase < 0.15, 0.5 + 0.5 * np.sin(np.pi * phase / 0.3), 1.0)
    return t, previous + (levels[index] - previous) * blend


def test_fold_puts_the_eye_centre_mid_trace():
    t, v = random_eye(seed=None)
    t_fold, traces = plots.fold(t, v, UI, 2 * UI, 60 * UI, 0.5)
    assert t_fold[-1] == pytest.approx(UI)
    assert np.all(np.abs(traces[:, len(t_fold) // 2]) == pytest.approx(0.3, abs=1e-3))
    assert np.all(np.abs(traces[:, 0]) < 1e-3)
    assert np.all(np.abs(traces[:, -1]) < 1e-3)


def test_fold_fails_outside_the_waveform():
    t, v = random_eye(bits=8)
    with pytest.raises(plots.PlotError):
        plots.fold(t, v, UI, 2 * UI, 40 * UI, 0.5)


def test_eye_plot_from_synthetic_data(tmp_path):
    t, v = random_eye()
    path = tmp_path / "eye.png"
    width_ui, height = plots.plot_eye(t, v, (2 * UI, 60 * UI), "Sampler input eye, synthetic", path)
    assert width_ui == pytest.approx(1.0, abs=0.02)
    assert height == pytest.approx(0.6, rel=0.01)
    pixels = image.imread(path)
    assert pixels.shape[:2] == (400, 600)
    assert path.stat().st_size < 80_000


# lane run folder

def write_raw(path, names, values):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in values)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_lane_eye_fails_without_a_raw_file(tmp_path):
    with pytest.raises(plots.PlotError, match="lane.raw"):
        plots.lane_eye(tmp_path, tmp_path / "eye.png")


def test_lane_eye_fails_without_the_sampler_input(tmp_path):
    write_raw(tmp_path / "lane.raw", ["time", "v(xlane.dlp)"], [(0.0, 0.1), (1e-12, 0.2), (2e-12, 0.1)])
    with pytest.raises(plots.PlotError, match="xlane.dln"):
        plots.lane_eye(tmp_path, tmp_path / "eye.png")


def test_command_line_exits_non_zero_on_a_missing_log(tmp_path, capsys):
    assert plots.main(["--lane", str(tmp_path), "--blocks", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "command.log" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# training trace

@pytest.mark.parametrize("phase_sel, position", [(1 << 3, 3), (0b0110, 1.5), (0x81, 7.5), (1 << 7, 7)])
def test_phase_position(phase_sel, position):
    assert plots.phase_position(phase_sel) == position


def test_training_trace_detects_and_locks_on_the_burst():
    rows, burst_word = plots.training_trace(model.CornerParams.nominal())
    in_burst = [row[3] for row in rows]
    locked = [row[4] for row in rows]
    assert not any(in_burst[:burst_word])
    assert any(in_burst[burst_word:])
    assert locked.index(True) > in_burst.index(True)
    assert all(0 <= row[0] <= 0xFF and 0 <= row[2] < model.DAC_CODES for row in rows)
