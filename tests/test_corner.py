import numpy as np
import pytest

from snorx import corner


def test_tia_levels_are_twice_the_stated_swing():
    starts, levels = corner.tia_levels()
    strong = levels[1:1 + corner.STRONG_BITS]
    weak = levels[1 + corner.STRONG_BITS:]
    assert levels[0] == 0.0
    assert strong.max() - strong.min() == pytest.approx(2 * 0.6)
    assert weak.max() - weak.min() == pytest.approx(2 * 0.04)


def test_weak_packet_starts_off_grid_by_0p37_ui():
    starts, _ = corner.tia_levels()
    first_weak = starts[1 + corner.STRONG_BITS]
    phase = (first_weak - corner.T_IDLE) / corner.UI
    assert phase == pytest.approx(16.37)
    assert np.allclose(np.diff(starts[1 + corner.STRONG_BITS:]), corner.UI)


def test_weak_packet_is_preamble_then_prbs7():
    preamble, payload, _ = corner.weak_bits()
    assert preamble.tolist() == [1, 0] * 8
    assert "".join(map(str, payload[:16])) == "0000001000001100"
    _, levels = corner.tia_levels()
    sent = (levels[1 + corner.STRONG_BITS:] > 0).astype(int)
    assert sent[:16].tolist() == [1, 0] * 8
    assert len(payload) == 144
    assert sent[16:16 + 144].tolist() == payload.tolist()


def test_pwl_edges_are_centred_on_bit_boundaries():
    points = corner.pwl_points(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.0, -1.0]), 50e-12)
    expected = [(0.0, 0.0), (0.975e-9, 0.0), (1.025e-9, 1.0), (1.975e-9, 1.0), (2.025e-9, -1.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


def test_power_window_covers_the_payload():
    times = corner.timeline()
    start, stop = times["t_power"]
    assert stop - start == pytest.approx(144 * corner.UI)
    assert times["t_stop"] > stop
    assert times["t_stop"] - times["t_payload"] == pytest.approx((144 + 24) * corner.UI)


def test_payload_holds_a_checked_word_at_every_boundary():
    # 128 bits, 7 of history and up to 7 more before the next cycle boundary
    assert corner.PAYLOAD_BITS >= 128 + 7 + 7


def test_bench_phases_step_45_degrees_later_in_order():
    lines = corner.deck("h", "n", "l", 0, 32, 5e-9, "x.raw").split("\n")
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
    rising = -phases[0] / 360 * corner.UI
    assert rising == pytest.approx(corner.CLOCK_START)


@pytest.mark.parametrize("line, bad", [
    ("OSDI(debug) n.x1.nr1: ERROR: calculated effective r3_cmc resistor length is <= 0.0", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 8.06e-11", True),
    ("Error: incomplete or empty netlist", True),
    ("Warning: singular matrix:  check node x.s", True),
    ("errors = 0", False),
    ("No. of Data Rows : 4969", False),
])
def test_trouble_lines(line, bad):
    assert bool(corner.TROUBLE.findall("ok\n" + line + "\n")) == bad


def test_deck_carries_the_codes_and_the_step():
    text = corner.deck("h", "n", "l", 5, 0b101001, 5e-9, "x.raw", max_step=2e-12)
    sources = {line.split()[0]: line.split()[2] for line in text.split("\n") if line.startswith(("vc", "vs"))}
    assert [sources[f"vc{bit}"] for bit in range(6)] == ["vdd", "0", "0", "vdd", "0", "vdd"]
    assert [sources[f"vs{k}"] for k in range(8)] == ["0"] * 5 + ["vdd"] + ["0"] * 2
    assert "tran 5p 5000.0p 0 2p uic" in text


def test_instances_connect_ports_by_name(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt buf INP INN OUTP\n+ OUTN NBIAS VCC VSS w=1u\nr1 inp outp 1\n.ends buf\n")
    ports = corner.subckt_ports(cells)
    assert ports == {"buf": ["inp", "inn", "outp", "outn", "nbias", "vcc", "vss"]}
    nets = {"inp": "a", "inn": "b", "outp": "c", "outn": "d", "nbias": "nb", "vcc": "vcc", "vss": "0"}
    assert corner.instance("x1", "buf", ports, nets) == "x1 a b c d nb vcc 0 buf"
    del nets["nbias"]
    with pytest.raises(corner.LaneError):
        corner.instance("x1", "buf", ports, nets)
    with pytest.raises(corner.LaneError):
        corner.instance("x1", "nokit_buf", ports, nets)


@pytest.mark.parametrize("reverse", [False, True])
def test_model_flags_mark_the_edges_between_adjacent_samples(reverse):
    ui = corner.UI
    t = np.arange(0, 40 * ui, ui / 64)
    # 1010 data whose edges fall at 0.35 UI, between the instants of samplers 2 and 3
    v = np.where(((t / ui - 0.35) // 1) % 2 == 0, 1.0, -1.0)
    t_phase = (np.arange(8) + 0.5) * ui / 8
    expected = [0, 0, 1, 0, 0, 0, 0, 0]
    if reverse:
        t_phase = t_phase[::-1].copy()
        expected = [0, 0, 0, 0, 1, 0, 0, 0]
    flags = corner.model_flags(t_phase, t, v, 10 * ui, 20 * ui)
    assert flags == expected


def test_model_flags_of_a_still_input_are_clear_and_need_the_window():
    ui = corner.UI
    t = np.arange(0, 40 * ui, ui / 64)
    t_phase = (np.arange(8) + 0.5) * ui / 8
    assert corner.model_flags(t_phase, t, np.ones_like(t), 10 * ui, 20 * ui) == [0] * 8
    with pytest.raises(corner.LaneError):
        corner.model_flags(t_phase, t, np.ones_like(t), 10 * ui, 60 * ui)


def test_eye_error_is_relative_to_the_transistors():
    assert corner.eye_error_pct(0.9, 0.75) == pytest.approx(20.0)
    assert corner.eye_error_pct(0.6, 0.75) == pytest.approx(20.0)


def test_singular_matrix_inside_a_completed_stepping_is_no_trouble():
    settled = ("Note: Starting dynamic gmin stepping\n"
               "Warning: singular matrix:  check node q.xbank.xs3.xqsd2.qnpn13g2#collector\n"
               "\nNote: Dynamic gmin stepping completed\n\nNo. of Data Rows : 6772\n")
    assert corner.trouble(settled) == []
    failed = ("Note: Starting dynamic gmin stepping\n"
              "Warning: singular matrix:  check node xbank.dnr2\n"
              "Warning: Dynamic gmin stepping failed\n")
    assert len(corner.trouble(failed)) == 1
    later = settled + "Warning: singular matrix:  check node x.s\n"
    assert len(corner.trouble(later)) == 1


def test_deck_integrates_as_told_and_clears_the_flags_with_one_pulse():
    assert ".option noinit klu method=trap" in corner.deck("h", "n", "l", 0, 32, 5e-9, "x.raw")
    text = corner.deck("h", "n", "l", 0, 32, 5e-9, "x.raw", method="gear")
    assert ".option noinit klu method=gear" in text
    clear = next(line for line in text.split("\n") if line.startswith("vclr"))
    points = clear[clear.index("pwl(") + 4:clear.rindex(")")].split()
    times = [float(value.rstrip("p")) * 1e-12 for value in points[0::2]]
    levels = points[1::2]
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert times[3] - times[1] == pytest.approx(8 * corner.UI, abs=1e-15)


def test_lane_refuses_the_schematic_bank_when_drawn(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text((corner.ROOT / "spice" / "sampler_bank.sp").read_text())
    with pytest.raises(corner.LaneError, match="schematic bank"):
        corner.drawn_bank(schematic)
    corner.drawn_bank(corner.ROOT / "tests" / "cases" / "phase_step_flat_bank.spice")
    with pytest.raises(corner.LaneError, match="no sampler_bank"):
        corner.drawn_bank(corner.ROOT / "spice" / "sampler.sp")
