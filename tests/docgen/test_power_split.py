from pathlib import Path

import numpy as np
import pytest

from snorx.docgen import power_split

ROOT = Path(__file__).resolve().parents[2]

KINDS = {"cml_bias": "bias", "clk_buf": "clock buffers", "level_shift": "level shifters", "cmos_out": "outputs"}

SMALL_LANE = """\
.subckt lane INP INN OUT VCC VDD VSS
xbias nb VCC VDD VSS cml_bias
xck0 INP INN c0p c0n nb VCC VDD VSS clk_buf
xck1 INN INP c1p c1n nb VCC VDD VSS clk_buf $ second phase
rw c0p q0 r={10*res_rpara} tc1=3.53m
xc q0 VSS cparasitic c=20f
xls c0p c0n OUT nb VCC
+ VDD VSS level_shift
xout OUT o2 VDD VSS cmos_out
.ends lane
"""


def split_small(text=SMALL_LANE, kinds=KINDS):
    return power_split.split_supplies(text, "lane", kinds)


def test_every_instance_on_a_supply_gets_its_own_source():
    text, sources = split_small()
    assert [(source.instance, source.supply) for source in sources] == [
        ("xbias", "vcc"), ("xbias", "vdd"), ("xck0", "vcc"), ("xck0", "vdd"), ("xck1", "vcc"), ("xck1", "vdd"),
        ("xls", "vcc"), ("xls", "vdd"), ("xout", "vdd")]
    assert "vcc_xck1 VCC xck1_vcc 0" in text
    assert "xck1 INN INP c1p c1n nb xck1_vcc xck1_vdd VSS clk_buf $ second phase" in text
    assert [source.kind for source in sources if source.instance == "xls"] == ["level shifters"] * 2


def test_only_the_sources_are_left_on_the_shared_supplies():
    text, sources = split_small()
    assert sorted(power_split.supply_users(text, "lane")) == sorted(source.name for source in sources)
    assert sorted(power_split.supply_users(SMALL_LANE, "lane")) == ["xbias", "xck0", "xck1", "xls", "xout"]


def test_an_instance_on_vdd_alone_gets_no_vcc_source():
    text, sources = split_small()
    assert [source.supply for source in sources if source.instance == "xout"] == ["vdd"]
    assert "xout OUT o2 xout_vdd VSS cmos_out" in text
    assert "vcc_xout" not in text


def test_an_instance_of_unknown_kind_fails():
    kinds = {cell: kind for cell, kind in KINDS.items() if cell != "clk_buf"}
    with pytest.raises(power_split.SplitError, match="clk_buf"):
        split_small(kinds=kinds)


def test_a_bare_element_on_a_supply_fails():
    with pytest.raises(power_split.SplitError, match="rleak"):
        split_small(SMALL_LANE.replace(".ends lane", "rleak VCC VSS 10k\n.ends lane"))


def test_a_missing_subcircuit_fails():
    with pytest.raises(power_split.SplitError):
        power_split.split_supplies(SMALL_LANE, "demux8", KINDS)


def test_the_project_lane_and_demux_split_completely():
    lane = (ROOT / "spice" / "lane.sp").read_text()
    text, sources = power_split.split_supplies(lane, "lane", power_split.LANE_KINDS)
    assert sorted(power_split.supply_users(text, "lane")) == sorted(source.name for source in sources)
    assert {source.kind for source in sources} == set(power_split.LANE_KINDS.values())
    assert len({source.instance for source in sources}) == len(power_split.supply_users(lane, "lane"))

    demux = (ROOT / "spice" / "demux8.sp").read_text()
    text, sources = power_split.split_supplies(demux, "demux8", power_split.DEMUX_KINDS)
    assert sorted(power_split.supply_users(text, "demux8")) == sorted(source.name for source in sources)
    assert sorted({source.instance for source in sources}) == sorted(power_split.supply_users(demux, "demux8"))


def test_bench_sources_take_the_sign_of_their_supply_node():
    deck = "title\nvcc vcc 0 2.5\nvph0p ph0ps vcc sin(-0.3 0.2 1e10)\nvup vdd out 0\nvc0 c0 0 0\nxlane a vcc vdd 0 lane\n"
    assert power_split.bench_sources(deck) == [("vph0p", "vcc", -1.0), ("vup", "vdd", 1.0)]
    with pytest.raises(power_split.SplitError, match="rpull"):
        power_split.bench_sources(deck + "rpull vdd out 1k\n")


T = np.linspace(0.0, 10e-9, 10001)
WINDOW = (2e-9, 8e-9)


def test_block_power_of_a_known_current():
    # 4 mA with a 2 mA square ripple of 1 ns period; the window holds six whole periods
    current = 4e-3 + 2e-3 * np.sign(np.sin(2 * np.pi * T / 1e-9))
    assert power_split.block_power(T, current, 2.5, WINDOW) == pytest.approx(10e-3, rel=1e-3)
    ramp = np.where(T < 5e-9, 1e-3, 3e-3)
    assert power_split.block_power(T, ramp, 1.2, WINDOW) == pytest.approx(1.2 * 2e-3, rel=1e-3)
    assert power_split.block_power(T, ramp, 1.2, (6e-9, 8e-9)) == pytest.approx(1.2 * 3e-3, rel=1e-6)


def test_block_power_outside_the_run_fails():
    with pytest.raises(power_split.measure.MeasureError):
        power_split.block_power(T, np.ones_like(T), 1.0, (2e-9, 11e-9))


def table_vectors(scale_bench=1.0, drop=None):
    lane_sources = [power_split.Source("vcc_xa", "xa", "clk_buf", "clock buffers", "vcc"),
                    power_split.Source("vdd_xa", "xa", "clk_buf", "clock buffers", "vdd"),
                    power_split.Source("vcc_xb", "xb", "clk_buf", "clock buffers", "vcc"),
                    power_split.Source("vcc_xd", "xd", "demux8", "demux", "vcc")]
    demux_sources = [power_split.Source("vcc_xdiv1", "xdiv1", "div2", "dividers", "vcc"),
                     power_split.Source("vcc_xdmx1", "xdmx1", "demux2", "1:2 stages", "vcc")]
    bench = [("vph0p", "vcc", -1.0)]
    flat = np.ones_like(T)
    vectors = {"time": T, "i(v.xlane.vcc_xa)": 2e-3 * flat, "i(v.xlane.vdd_xa)": 1e-3 * flat,
               "i(v.xlane.vcc_xb)": 3e-3 * flat, "i(v.xlane.vcc_xd)": 5e-3 * flat,
               "i(v.xlane.xd.vcc_xdiv1)": 1e-3 * flat, "i(v.xlane.xd.vcc_xdmx1)": 4e-3 * flat,
               "i(vph0p)": -0.1e-3 * scale_bench * flat,
               "i(vcc)": -10.1e-3 * flat, "i(vdd)": -1e-3 * flat}
    if drop:
        del vectors[drop]
    return vectors, lane_sources, demux_sources, bench


def run_table(monkeypatch, **kwargs):
    monkeypatch.setattr(power_split, "LANE_KINDS", {"clk_buf": "clock buffers", "demux8": "demux"})
    monkeypatch.setattr(power_split, "DEMUX_KINDS", {"div2": "dividers", "demux2": "1:2 stages"})
    vectors, lane_sources, demux_sources, bench = table_vectors(**kwargs)
    return power_split.power_table(vectors, lane_sources, demux_sources, bench, {"vcc": 2.5, "vdd": 1.2}, WINDOW)


def test_power_table_sums_kinds_per_supply(monkeypatch):
    rows, total = run_table(monkeypatch)
    named = {name: (vcc, vdd) for name, vcc, vdd, _ in rows}
    assert named["clock buffers"] == pytest.approx((12.5e-3, 1.2e-3))
    assert named["demux"] == pytest.approx((12.5e-3, 0.0))
    assert named["demux dividers"] == pytest.approx((2.5e-3, 0.0))
    assert named[power_split.BENCH_ROW] == pytest.approx((0.25e-3, 0.0))
    assert total == pytest.approx(2.5 * 10.1e-3 + 1.2e-3)
    assert power_split.parts_sum(rows) == pytest.approx(total)
    assert power_split.mismatches(rows, total, total) == []


def test_parts_that_do_not_add_up_fail(monkeypatch):
    rows, total = run_table(monkeypatch, scale_bench=-1.0)
    assert len(power_split.mismatches(rows, total, total)) == 2
    rows, total = run_table(monkeypatch)
    assert len(power_split.mismatches(rows, total, 1.03 * total)) == 1
    assert power_split.mismatches(rows, total, 1.005 * total) == []


def test_a_missing_vector_fails(monkeypatch):
    for name in ("i(v.xlane.vdd_xa)", "i(vph0p)", "i(vdd)"):
        with pytest.raises(power_split.SplitError, match=name.replace("(", r"\(").replace(")", r"\)")):
            run_table(monkeypatch, drop=name)


def test_lane_figures_need_every_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("phase_sel = 0\ndac_code = 32\ngear_integration = 0\nbits = 96\npower_w = 0.61513\n")
    assert power_split.lane_figures(tmp_path)["power_w"] == 0.61513
    log.write_text("phase_sel = 0\ndac_code = 32\ngear_integration = 0\nbits = 96\n")
    with pytest.raises(power_split.SplitError, match="power_w"):
        power_split.lane_figures(tmp_path)
    log.write_text("phase_sel = 0\ndac_code = 32\ngear_integration = 0\nbits = 96\npower_w = 0.6x\n")
    with pytest.raises(power_split.SplitError, match="unreadable"):
        power_split.lane_figures(tmp_path)
    with pytest.raises(power_split.SplitError, match="missing"):
        power_split.lane_figures(tmp_path / "absent")


def test_payload_window_follows_the_bits_judged():
    start, stop = power_split.payload_window(96)
    assert stop - start == pytest.approx(96 / 10.3125e9)
    with pytest.raises(power_split.SplitError):
        power_split.payload_window(power_split.stimulus.PAYLOAD_BITS + 1)
