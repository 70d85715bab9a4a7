from pathlib import Path

import numpy as np
import pytest

from snorx.benches import phase_step, spice
from snorx.benches.phase_step import PhaseError

CASES = Path(__file__).parent.parent / "cases"
ROOT = Path(__file__).resolve().parents[2]
UI = phase_step.UI
STEP = phase_step.STEP
UNIFORM = 20e-12 + np.arange(8) * STEP


def skewed(skews_ps):
    return UNIFORM + np.asarray(skews_ps) * 1e-12


# steps from instants

def test_uniform_ring_steps_by_one_eighth_of_the_period():
    steps = phase_step.adjacent_steps(UNIFORM, UI)
    assert steps == pytest.approx(np.full(8, 12.1212e-12), abs=1e-16)
    assert steps.sum() == pytest.approx(UI)


@pytest.mark.parametrize("skews, low, high, error", [
    ([0, 0, 3, 0, 0, -1, 0, 0], STEP - 3e-12, STEP + 3e-12, 3e-12),
    ([0, 0, -3, 0, 0, 1, 0, 0], STEP - 3e-12, STEP + 3e-12, 3e-12),
    ([0, 0, 0, 0, 0, 2.5, 0, 0], STEP - 2.5e-12, STEP + 2.5e-12, 2.5e-12),
    ([1, 0, 0, 0, 0, 0, 0, -1.5], STEP - 1.5e-12, STEP + 2.5e-12, 2.5e-12),
    ([-1, 0, 0, 0, 0, 0, 0, 1.5], STEP - 2.5e-12, STEP + 1.5e-12, 2.5e-12),
])
def test_skews_in_both_orders(skews, low, high, error):
    figures = phase_step.step_figures(skewed(skews), UI, STEP)
    assert figures["step_min"] == pytest.approx(low, abs=1e-16)
    assert figures["step_max"] == pytest.approx(high, abs=1e-16)
    assert figures["step_error"] == pytest.approx(error, abs=1e-16)


def test_step_from_seven_to_zero_crosses_the_period():
    instants = skewed([0, 0, 0, 0, 0, 0, 0, 2])
    steps = phase_step.adjacent_steps(np.mod(instants, UI), UI)
    assert steps[6] == pytest.approx(STEP + 2e-12, abs=1e-16)
    assert steps[7] == pytest.approx(STEP - 2e-12, abs=1e-16)
    assert phase_step.adjacent_steps(instants, UI) == pytest.approx(steps, abs=1e-16)


@pytest.mark.parametrize("start", [0.0, 60e-12, 95e-12, -30e-12])
def test_rotated_start_gives_the_same_steps(start):
    instants = np.mod(start + skewed([0, 1, 0, 0, -2, 0, 0, 0]) - 20e-12, UI)
    expected = phase_step.adjacent_steps(skewed([0, 1, 0, 0, -2, 0, 0, 0]), UI)
    assert phase_step.adjacent_steps(instants, UI) == pytest.approx(expected, abs=1e-16)


def test_doubled_steps_or_swapped_phases_fail_the_limits():
    doubled = phase_step.step_figures(20e-12 + np.arange(8) * 2 * STEP, UI, STEP)
    assert doubled["step_error"] > 4e-12
    swapped = UNIFORM.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    figures = phase_step.step_figures(swapped, UI, STEP)
    assert figures["step_max"] == pytest.approx(UI - STEP, abs=1e-16)
    assert figures["step_error"] > 4e-12


@pytest.mark.parametrize("instants, period", [([1e-12], UI), ([1e-12, np.nan], UI), ([1e-12, 2e-12], 0.0)])
def test_bad_instants_fail(instants, period):
    with pytest.raises(PhaseError):
        phase_step.adjacent_steps(instants, period)


# search

def test_bracket_takes_the_change():
    assert phase_step.bracket([1, 2, 3, 4], [True, True, False, False]) == (2.0, 3.0)
    assert phase_step.bracket([1, 2], [True, False]) == (1.0, 2.0)


@pytest.mark.parametrize("offsets, taken", [
    ([1, 2, 3], [True, True, True]),
    ([1, 2, 3], [False, False, False]),
    ([1, 2, 3], [False, True, False]),
    ([1, 2, 3, 4], [True, False, True, False]),
    ([1, 3, 2], [True, True, False]),
    ([1, 2], [True]),
])
def test_bracket_refuses(offsets, taken):
    with pytest.raises(PhaseError):
        phase_step.bracket(offsets, taken)


def sampler_bank(instants):
    def run(edges):
        return edges < np.asarray(instants)[None, :]
    return run


@pytest.mark.parametrize("skews", [[0, 0, 3, 0, 0, -1, 0, 0], [0, 0, -3, 0, 0, 1, 0, 0]])
def test_search_finds_known_instants(skews):
    truth = skewed(skews) + 4.3e-12
    found, runs = phase_step.search(sampler_bank(truth), UNIFORM)
    assert np.abs(found - truth).max() <= phase_step.RESOLUTION / 2
    assert runs <= 8


def test_search_reaches_past_its_first_span():
    truth = UNIFORM + np.array([0, 0, 0, 0, 0, 0, 0, 20e-12])
    found, _ = phase_step.search(sampler_bank(truth), UNIFORM)
    assert np.abs(found - truth).max() <= phase_step.RESOLUTION / 2
    early = UNIFORM - np.array([25e-12, 0, 0, 0, 0, 0, 0, 0])
    found, _ = phase_step.search(sampler_bank(early), UNIFORM)
    assert np.abs(found - early).max() <= phase_step.RESOLUTION / 2


def test_search_near_its_prior_takes_five_runs():
    truth = UNIFORM + np.array([0.4, -1.7, 2.9, 0, -2.9, 1.1, 0, 2.2]) * 1e-12
    found, runs = phase_step.search(sampler_bank(truth), UNIFORM)
    assert np.abs(found - truth).max() <= phase_step.RESOLUTION / 2
    assert runs == 5


def test_search_finds_samplers_a_step_off():
    truth = UNIFORM + np.array([0, 0, STEP, -STEP, 0, 0, 0, 0])
    found, runs = phase_step.search(sampler_bank(truth), UNIFORM)
    assert np.abs(found - truth).max() <= phase_step.RESOLUTION / 2
    assert runs <= 8


def test_search_fails_without_an_instant_in_reach():
    with pytest.raises(PhaseError, match="sampler 3"):
        phase_step.search(sampler_bank(UNIFORM + np.array([0, 0, 0, 55e-12, 0, 0, 0, 0])), UNIFORM)


def test_search_fails_on_decisions_that_contradict():
    def flaky(edges):
        taken = edges < UNIFORM[None, :]
        taken[-1, 5] = True
        return taken
    with pytest.raises(PhaseError, match="sampler 5"):
        phase_step.search(flaky, UNIFORM)


# stimulus

def test_probe_pulses_repeat_one_slot_apart():
    rows = phase_step.pulses(np.tile(UNIFORM, (2, 1)), 1e-9)
    starts = np.array([start for start, _ in rows])
    assert np.diff(starts) == pytest.approx(np.full(16, phase_step.SLOT), abs=1e-16)
    assert 1e-9 < starts[0] < 1e-9 + phase_step.SLOT
    for start, (probe, k, cycle) in rows[1:]:
        assert start == pytest.approx(20e-12 + k * STEP + cycle * UI, abs=1e-16)


# start from the operating point

def sine_at_zero(line):
    middle, amplitude, _, _, _, phase_deg = (float(word) for word in line.split("sin(")[1].rstrip(")").split())
    return middle, middle + amplitude * np.sin(np.radians(phase_deg))


def holds(lines):
    """Points of every hold's pwl, by the net it starts from."""
    found = {}
    for line in lines:
        if line.startswith("vh"):
            values = line.split("pwl(")[1].rstrip(")").split()
            found[line.split()[2]] = [float(value.rstrip("p")) for value in values]
    return found


def test_ideal_phases_sit_at_their_middle_at_the_operating_point():
    lines = phase_step.ideal_phases()
    held = holds(lines)
    sines = [line for line in lines if " sin(" in line]
    assert len(sines) == len(held) == 16
    for line in sines:
        middle, start = sine_at_zero(line)
        assert start + held[line.split()[1]][1] == pytest.approx(middle, abs=1e-6)


def test_bench_phases_reach_the_clock_buffers_at_their_middle():
    ports = {"clk_buf": ["inp", "inn", "outp", "outn", "nbias", "vcc", "vdd", "vss"]}
    nets = {"vcc": "vcc", "vdd": "vdd", "vss": "0", "nbias": "nbias"}
    lines = phase_step.clock_buffers(ports, nets)
    held = holds(lines)
    for line in lines:
        if " sin(" in line:
            middle, start = sine_at_zero(line)
            # ph0ps reaches ph0p through 50 ohm, and the buffer input draws next to nothing at the operating point
            assert start + held[line.split()[1][:-1]][1] == pytest.approx(middle, abs=1e-6)
    inputs = [line.split()[1:3] for line in lines if line.startswith("xck")]
    assert len(inputs) == 8 and all(net[:-1] in held for pair in inputs for net in pair)


def test_holds_let_go_before_the_first_pulse():
    for points in holds(phase_step.ideal_phases()).values():
        assert points[0] == 0 and points[2:] == [phase_step.HOLD_RELEASE * 1e12, 0.0]
    assert phase_step.HOLD_RELEASE < phase_step.SETTLE
    rows = phase_step.pulses(np.tile(UNIFORM, (1, 1)), phase_step.SETTLE)
    assert rows[0][0] - phase_step.DATA_EDGE_0100 / 2 > phase_step.SETTLE


# reading a run

T = np.arange(0, 400e-12, 1e-12)
Q = 0.25 * np.tanh((T - 150e-12) / 10e-12)


def test_decision_reads_the_sign_at_the_read_time():
    assert phase_step.decision(T, Q, 200e-12) == pytest.approx(0.25, abs=1e-3)
    assert phase_step.decision(T, Q, 100e-12) == pytest.approx(-0.25, abs=1e-3)
    assert phase_step.decision(T, -Q, 100e-12) > 0


@pytest.mark.parametrize("t, q, t_read", [
    (T, Q, 150.5e-12),
    (T, Q, 500e-12),
    (T, Q[:-10], 200e-12),
    (T, np.where(T > 300e-12, np.nan, Q), 200e-12),
])
def test_decision_refuses(t, q, t_read):
    with pytest.raises(PhaseError):
        phase_step.decision(t, q, t_read)


def test_capture_edge_finds_the_rising_crossing():
    t = np.arange(0, 1e-9, 1e-12)
    clock = 0.3 * np.sin(2 * np.pi * (t - 33.3e-12) / UI)
    assert phase_step.capture_edge(t, clock, 33e-12 + 3 * UI) == pytest.approx(33.3e-12 + 3 * UI, abs=0.01e-12)
    assert phase_step.capture_edge(t, -clock, 33e-12 + 3.3 * UI) == pytest.approx(33.3e-12 + 3.5 * UI, abs=0.01e-12)
    with pytest.raises(PhaseError):
        phase_step.capture_edge(t, clock, 2e-9)
    with pytest.raises(PhaseError):
        phase_step.capture_edge(t, clock, 33e-12)


def test_capture_edge_refuses_a_clock_still_settling():
    t = np.arange(0, 1e-9, 0.25e-12)
    steady = 0.3 * np.sin(2 * np.pi * t / UI)
    drifting = 0.3 * np.sin(2 * np.pi * 0.98 * t / UI)
    assert phase_step.capture_edge(t, steady, 5 * UI) == pytest.approx(5 * UI, abs=0.01e-12)
    with pytest.raises(PhaseError, match="one UI"):
        phase_step.capture_edge(t, drifting, 5 * UI)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(PhaseError):
        phase_step.read(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nBinary:\n\x00\x01")
    with pytest.raises(phase_step.raw.RawError):
        phase_step.read(garbled)


def test_missing_vector_fails():
    rows = phase_step.pulses(np.tile(UNIFORM, (1, 1)), 1e-9)
    with pytest.raises(PhaseError, match="v\\(ck0p\\)"):
        phase_step.decisions({"time": T}, rows, 1)


# netlists

def test_schematic_bank_is_told_from_an_extracted_one():
    assert spice.schematic_bank(ROOT / "spice" / "sampler_bank.sp")
    assert not spice.schematic_bank(CASES / "phase_step_flat_bank.spice")


def test_netlist_without_a_bank_fails():
    with pytest.raises(PhaseError):
        spice.schematic_bank(ROOT / "spice" / "sampler.sp")


def test_full_swing_asks_for_both_decisions():
    phase_step.full_swing(np.full(8, 0.2), np.full(8, -0.2))
    weak_high = np.full(8, 0.2)
    weak_high[3] = 0.03
    with pytest.raises(PhaseError, match="sampler 3"):
        phase_step.full_swing(weak_high, np.full(8, -0.2))
    with pytest.raises(PhaseError, match="sampler 5"):
        phase_step.full_swing(np.full(8, 0.2), np.where(np.arange(8) == 5, -0.01, -0.2))
