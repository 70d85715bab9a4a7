import numpy as np
import pytest

from snorx.benches import lane, spice
from snorx.model.params import UI


def test_bench_phases_step_45_degrees_later_in_order():
    lines = lane.deck("h", "n", "l", 0, 32, 5e-9, "x.raw").split("\n")
    phases = []
    for k in range(8):
        positive = next(line for line in lines if line.startswith(f"vph{k}p "))
        negative = next(line for line in lines if line.startswith(f"vph{k}n "))
        words_p = positive.split("sin(")[1].rstrip(")").split()
        words_n = negative.split("sin(")[1].rstrip(")").split()
        assert float(words_p[1]) == -float(words_n[1]) > 0
        assert float(words_p[2]) == pytest.approx(10.3125e9)
        phases.append(float(words_p[5]))
    steps = np.diff(phases)
    assert np.allclose(steps, -45.0)
    rising = -phases[0] / 360 * UI
    assert rising == pytest.approx(spice.CLOCK_START)


def test_deck_carries_the_codes_and_the_step():
    text = lane.deck("h", "n", "l", 5, 0b101001, 5e-9, "x.raw", max_step=2e-12)
    sources = {line.split()[0]: line.split()[2] for line in text.split("\n") if line.startswith(("vc", "vs"))}
    assert [sources[f"vc{bit}"] for bit in range(6)] == ["vdd", "0", "0", "vdd", "0", "vdd"]
    assert [sources[f"vs{k}"] for k in range(8)] == ["0"] * 5 + ["vdd"] + ["0"] * 2
    assert "tran 5p 5000.0p 0 2p uic" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_model_flags_mark_the_edges_between_adjacent_samples(reverse):
    ui = UI
    t = np.arange(0, 40 * ui, ui / 64)
    # 1010 data whose edges fall at 0.35 UI, between the instants of samplers 2 and 3
    v = np.where(((t / ui - 0.35) // 1) % 2 == 0, 1.0, -1.0)
    t_phase = (np.arange(8) + 0.5) * ui / 8
    expected = [0, 0, 1, 0, 0, 0, 0, 0]
    if reverse:
        t_phase = t_phase[::-1].copy()
        expected = [0, 0, 0, 0, 1, 0, 0, 0]
    flags = lane.model_flags(t_phase, t, v, 10 * ui, 20 * ui)
    assert flags == expected


def test_model_flags_of_a_still_input_are_clear_and_need_the_window():
    ui = UI
    t = np.arange(0, 40 * ui, ui / 64)
    t_phase = (np.arange(8) + 0.5) * ui / 8
    assert lane.model_flags(t_phase, t, np.ones_like(t), 10 * ui, 20 * ui) == [0] * 8
    with pytest.raises(spice.BenchError):
        lane.model_flags(t_phase, t, np.ones_like(t), 10 * ui, 60 * ui)


def test_eye_error_is_relative_to_the_transistors():
    assert lane.eye_error_pct(0.9, 0.75) == pytest.approx(20.0)
    assert lane.eye_error_pct(0.6, 0.75) == pytest.approx(20.0)


def test_deck_integrates_as_told_and_clears_the_flags_with_one_pulse():
    assert ".option noinit klu method=trap" in lane.deck("h", "n", "l", 0, 32, 5e-9, "x.raw")
    text = lane.deck("h", "n", "l", 0, 32, 5e-9, "x.raw", method="gear")
    assert ".option noinit klu method=gear" in text
    clear = next(line for line in text.split("\n") if line.startswith("vclr"))
    points = clear[clear.index("pwl(") + 4:clear.rindex(")")].split()
    times = [float(value.rstrip("p")) * 1e-12 for value in points[0::2]]
    levels = points[1::2]
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert times[3] - times[1] == pytest.approx(8 * UI, abs=1e-15)


def test_lane_refuses_the_schematic_bank_when_drawn(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text((spice.ROOT / "spice" / "sampler_bank.sp").read_text())
    with pytest.raises(spice.BenchError, match="schematic bank"):
        spice.drawn_bank(schematic)
    spice.drawn_bank(spice.ROOT / "tests" / "cases" / "phase_step_flat_bank.spice")
    with pytest.raises(spice.BenchError, match="no sampler_bank"):
        spice.drawn_bank(spice.ROOT / "spice" / "sampler.sp")


def test_lane_transient_runs_at_its_own_step_from_a_breakpoint_free_source():
    text = lane.deck("h", "n", "l", 0, 32, 5e-9, "x.raw")
    assert "tran 5p 5000.0p 0 3p uic" in text
    assert not any(line.startswith("vtia") for line in text.split("\n"))
    assert sum(line.startswith("btia") for line in text.split("\n")) == 2
