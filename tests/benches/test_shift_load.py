from pathlib import Path

import numpy as np
import pytest

from snorx.benches import shift_load, spice
from snorx.measure import bit_order, raw

CASES = Path(__file__).parent.parent / "cases"
ROOT = Path(__file__).parents[2]
PS = 1e-12
CYCLE = shift_load.CYCLE
VDD = 1.2


# decoding


def lane_bits(seed=0x2d, cycles=16):
    rng = np.random.default_rng(seed)
    return rng.integers(0, 2, size=(8, cycles)).astype(np.uint8)


def load_outputs(stage_bits, t):
    """Q0..Q63 as square waves: load j shows stage_bits(j, stage, lane) for one period each."""
    index = np.minimum((t // (8 * CYCLE)).astype(int), 1)
    outputs = []
    for n in range(64):
        stage, lane = divmod(n, 8)
        levels = np.array([stage_bits(j, stage, lane) for j in range(2)], dtype=float)
        outputs.append(VDD * levels[index])
    return outputs


T = np.linspace(0.0, 16 * CYCLE, 4001)
READS = [4 * CYCLE, 12 * CYCLE]


def test_decode_in_the_project_bit_order_has_no_errors():
    lanes = lane_bits()
    outputs = load_outputs(lambda j, s, k: lanes[k, 8 * j + s], T)
    words = shift_load.decode_loads(T, outputs, READS, VDD / 2)
    assert words == bit_order.loads(lanes)
    assert shift_load.count_errors(words, bit_order.loads(lanes)) == (0, 128)


def test_swapped_lanes_count_the_bits_where_they_differ():
    lanes = lane_bits()
    swap = {2: 5, 5: 2}
    outputs = load_outputs(lambda j, s, k: lanes[swap.get(k, k), 8 * j + s], T)
    words = shift_load.decode_loads(T, outputs, READS, VDD / 2)
    differ = int(np.count_nonzero(lanes[2] != lanes[5]))
    assert differ > 0
    assert shift_load.count_errors(words, bit_order.loads(lanes)) == (2 * differ, 128)


def test_a_stage_one_cycle_late_is_counted():
    lanes = lane_bits(cycles=17)
    outputs = load_outputs(lambda j, s, k: lanes[k, 8 * j + s + (s == 3)], T)
    words = shift_load.decode_loads(T, outputs, READS, VDD / 2)
    expected = bit_order.loads(lanes[:, :16])
    differ = sum(int(np.count_nonzero(lanes[:, 8 * j + 3] != lanes[:, 8 * j + 4])) for j in range(2))
    assert differ > 0
    assert shift_load.count_errors(words, expected)[0] == differ


def test_decode_refuses_missing_outputs_and_reads_outside_the_run():
    outputs = load_outputs(lambda j, s, k: 0, T)
    with pytest.raises(shift_load.ShiftLoadError):
        shift_load.decode_loads(T, outputs[:63], READS, VDD / 2)
    with pytest.raises(shift_load.ShiftLoadError):
        shift_load.decode_loads(T, outputs, [20 * CYCLE], VDD / 2)
    with pytest.raises(shift_load.ShiftLoadError):
        shift_load.count_errors([0], [0, 0])


# first-stage margins


SETUP = {+1: 30 * PS, -1: 40 * PS}
HOLD = {+1: -20 * PS, -1: -10 * PS}


def test_margins_take_each_side_less_its_requirement():
    edges = np.array([0.0, 776.0]) * PS
    signs = np.array([+1, -1])
    setup, hold = shift_load.margins(edges, signs, [400 * PS], SETUP, HOLD)
    assert setup == pytest.approx(370 * PS)
    assert hold == pytest.approx((376 + 10) * PS)


def test_margins_use_the_requirement_of_the_crossing_direction():
    edges = np.array([0.0, 776.0]) * PS
    setup, hold = shift_load.margins(edges, np.array([-1, +1]), [400 * PS], SETUP, HOLD)
    assert setup == pytest.approx(360 * PS)
    assert hold == pytest.approx((376 + 20) * PS)


def test_clock_edges_late_or_early_turn_a_margin_negative():
    edges = np.array([0.0, 776.0]) * PS
    signs = np.array([+1, -1])
    _, hold = shift_load.margins(edges, signs, [770 * PS], SETUP, {+1: 20 * PS, -1: 20 * PS})
    assert hold == pytest.approx(-14 * PS)
    setup, _ = shift_load.margins(edges, signs, [25 * PS], {+1: 30 * PS, -1: 30 * PS}, HOLD)
    assert setup == pytest.approx(-5 * PS)
    setup, _ = shift_load.margins(edges, signs, [45 * PS], {+1: 30 * PS, -1: 30 * PS}, HOLD)
    assert setup == pytest.approx(15 * PS)


def test_margins_keep_the_worst_capture_in_either_order():
    edges = np.array([0.0, 776.0, 1552.0]) * PS
    signs = np.array([+1, -1, +1])
    captures = [300 * PS, 1300 * PS]
    forward = shift_load.margins(edges, signs, captures, SETUP, HOLD)
    backward = shift_load.margins(edges, signs, captures[::-1], SETUP, HOLD)
    assert forward == backward
    assert forward[0] == pytest.approx(270 * PS)
    assert forward[1] == pytest.approx((252 + 20) * PS)


def test_data_edges_and_capture_edges_read_crossings():
    t = np.linspace(0, 2000 * PS, 2001)
    v = VDD * ((t > 500 * PS) & (t < 1500 * PS))
    times, signs = shift_load.data_edges(t, v, VDD / 2)
    assert signs.tolist() == [+1, -1]
    assert times == pytest.approx([500.5 * PS, 1500.5 * PS], abs=1 * PS)
    assert shift_load.capture_edges(t, v, VDD / 2, 0, 1000 * PS).size == 0
    assert shift_load.capture_edges(t, v, VDD / 2, 0, 2000 * PS) == pytest.approx([1500.5 * PS], abs=1 * PS)


# requirement search


def test_boundary_brackets_the_change_from_fail_to_pass():
    records = [(offset * PS, (offset + 7) * PS, offset >= 20) for offset in (0, 10, 20, 30)]
    last_fail, first_pass = shift_load.boundary(records[::-1])
    assert (last_fail[0], first_pass[0]) == (10 * PS, 20 * PS)
    assert shift_load.requirement(records) == pytest.approx((22 * PS, 5 * PS))


def test_boundary_takes_a_small_disagreement_whole():
    records = [(0.0, 0.0, False), (10 * PS, 0.0, False), (10.5 * PS, 0.0, True), (11 * PS, 0.0, False),
               (20 * PS, 0.0, True)]
    last_fail, first_pass = shift_load.boundary(records)
    assert (last_fail[0], first_pass[0]) == (10 * PS, 20 * PS)


def test_boundary_refuses_a_wide_disagreement_or_no_change():
    with pytest.raises(shift_load.ShiftLoadError):
        shift_load.boundary([(0.0, 0.0, True), (10 * PS, 0.0, False), (20 * PS, 0.0, True)])
    with pytest.raises(shift_load.ShiftLoadError):
        shift_load.boundary([(0.0, 0.0, True), (10 * PS, 0.0, True)])


def test_narrow_shrinks_the_bracket_to_two_neighbouring_probes():
    offsets = shift_load.probe_offsets(-90 * PS, 90 * PS, first=False)
    passed = offsets > 3 * PS
    low, high = shift_load.narrow(offsets, passed, -90 * PS, 90 * PS)
    assert low < 3 * PS < high
    assert high - low == pytest.approx(20 * PS)


def test_probe_changes_keep_apart_over_the_ranges():
    for setup in shift_load.SETUP_RANGE:
        for hold in shift_load.HOLD_RANGE:
            changes = shift_load.probe_transitions([setup, setup, hold, hold])
            times = [time for time, _ in changes]
            assert [level for _, level in changes] == [1, 0, 1, 0]
            assert min(np.diff(times)) > 350 * PS


# clocks at the outputs


def square(t, edges, high=VDD):
    """High between successive (rise, fall) pairs."""
    v = np.zeros_like(t)
    for rise, fall in edges:
        v[(t >= rise) & (t < fall)] = high
    return v


def test_flag_clear_timing_reads_delay_width_and_count():
    t = np.linspace(0, 40 * CYCLE, 40001)
    clkw = square(t, [(4 * CYCLE, 12 * CYCLE), (20 * CYCLE, 28 * CYCLE), (36 * CYCLE, 44 * CYCLE)])
    fclr = square(t, [(8 * CYCLE, 9 * CYCLE), (24 * CYCLE, 25 * CYCLE)])
    delays, widths, wrong = shift_load.flag_clear_timing(t, clkw, fclr, VDD / 2)
    assert delays == pytest.approx([4.0, 4.0], abs=1e-3)
    assert widths == pytest.approx([CYCLE, CYCLE], rel=1e-3)
    assert wrong == 0
    early = square(t, [(6 * CYCLE, 7 * CYCLE), (24 * CYCLE, 25 * CYCLE)])
    assert shift_load.flag_clear_timing(t, clkw, early, VDD / 2)[0].min() == pytest.approx(2.0, abs=1e-3)
    twice = square(t, [(8 * CYCLE, 9 * CYCLE), (10 * CYCLE, 11 * CYCLE), (24 * CYCLE, 25 * CYCLE)])
    assert shift_load.flag_clear_timing(t, clkw, twice, VDD / 2)[2] == 1


def test_word_clock_timing_reads_distances_from_loads_and_data():
    t = np.linspace(0, 40 * CYCLE, 40001)
    clk161 = square(t, [(8 * CYCLE * n, 8 * CYCLE * n + 4 * CYCLE) for n in range(5)])
    clkw = square(t, [(4 * CYCLE, 12 * CYCLE), (20 * CYCLE, 28 * CYCLE)])
    q = square(t, [(8 * CYCLE - 0.5 * CYCLE, 16 * CYCLE - 0.5 * CYCLE)])
    distance, setup, hold = shift_load.word_clock_timing(t, clk161, clkw, [q], VDD / 2, 2 * CYCLE)
    assert distance == pytest.approx(4 * CYCLE, rel=1e-3)
    assert setup == pytest.approx(4.5 * CYCLE, rel=1e-3)
    assert hold == pytest.approx(3.5 * CYCLE, rel=1e-3)


# netlists


NETLIST = (CASES / "device_cells.spice").read_text() + """.subckt shift_load D0 Q0
+ VDD VSS
xbuf D0 n1 VDD VSS pair
xc n1 VSS cap_cmim w=2u l=2u
xo Q0 n1 0 0 sg13_lv_nmos w=1u l=0.13u
.ends shift_load
"""


def write_cells(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def project_cells(cells=("shift_stage", "shift_lane", "shift_load")):
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


# the command


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write_cells(tmp_path, project_cells())))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    return tmp_path


def test_truncated_raw_file_fails_the_bench(signoff_env, monkeypatch):
    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: raw.read_raw(CASES / "shift_load_truncated.raw"))
    assert shift_load.main([]) == 1


def test_missing_raw_file_fails_the_bench(signoff_env, monkeypatch):
    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: raw.read_raw(signoff_env / "none.raw"))
    assert shift_load.main([]) == 1


def test_run_without_the_saved_vectors_fails_the_bench(signoff_env, monkeypatch):
    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: {"time": np.linspace(0, 1e-9, 10)})
    assert shift_load.main([]) == 1


def test_netlist_without_the_block_fails_the_bench(signoff_env, monkeypatch):
    netlist = write_cells(signoff_env, NETLIST.split(".subckt shift_load")[0])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert shift_load.main([]) == 1


def test_netlist_without_the_lane_fails_the_bench(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write_cells(signoff_env, project_cells(("shift_stage", "shift_load")))))
    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: pytest.fail("simulated without the lane"))
    assert shift_load.main([]) == 1


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert shift_load.main([]) == 2
