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
    assert sent[16:16 + 96].tolist() == payload.tolist()


def test_pwl_edges_are_centred_on_bit_boundaries():
    points = corner.pwl_points(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.0, -1.0]), 50e-12)
    expected = [(0.0, 0.0), (0.975e-9, 0.0), (1.025e-9, 1.0), (1.975e-9, 1.0), (2.025e-9, -1.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


def test_power_window_covers_the_payload():
    times = corner.timeline()
    start, stop = times["t_power"]
    assert stop - start == pytest.approx(96 * corner.UI)
    assert times["t_stop"] > stop


def test_bench_phases_step_45_degrees_later_in_order():
    lines = corner.deck("h", "n", "l", 0, 5e-9, "x.raw").split("\n")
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
