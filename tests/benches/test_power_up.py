import re
from pathlib import Path

import numpy as np
import pytest

from snorx.benches import devices, power_up, spice

CASES = Path(__file__).parent.parent / "cases"
ROOT = Path(__file__).parents[2]
LEAVES = ("cml_bias", "rx_term", "la_stage", "offset_dac", "clk_buf", "sampler", "sampler_bank", "edge_flag",
          "phase_mux", "div2", "demux2", "level_shift")


def project_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in LEAVES))
    return path


def case(name):
    return next(case for case in power_up.CASES if case.name == name)


def deck(name, saved=("v(xlane.nbias)",), method="trap"):
    return power_up.deck("header.spice", "cells.spice", case(name), list(saved), method)


# decks


def test_four_cases_each_end_one_ns_after_the_last_supply_edge_or_reset_release():
    assert [case.name for case in power_up.CASES] == ["vcc_first", "vdd_first", "together", "slow"]
    stops = {case.name: case.t_stop for case in power_up.CASES}
    # rst_n rises 0.4 ns after VDD settles, in 50 ps; VCC last in vdd_first
    assert stops == pytest.approx({"vcc_first": 4.65e-9, "vdd_first": 4.2e-9, "together": 1.65e-9, "slow": 7.45e-9})


@pytest.mark.parametrize("name, vcc, vdd", [
    ("vcc_first", "pwl(0 0 200p {vcc})", "pwl(0 0 3000p 0 3200p {vdd})"),
    ("vdd_first", "pwl(0 0 3000p 0 3200p {vcc})", "pwl(0 0 200p {vdd})"),
    ("together", "pwl(0 0 200p {vcc})", "pwl(0 0 200p {vdd})"),
    ("slow", "pwl(0 0 6000p {vcc})", "pwl(0 0 6000p {vdd})"),
])
def test_supplies_ramp_from_zero_in_their_own_order(name, vcc, vdd):
    text = deck(name)
    assert f"vcc vcc 0 {vcc}\n" in text
    assert f"vdd vdd 0 {vdd}\n" in text
    stop = case(name).t_stop
    assert f"tran 5p {stop * 1e12:.1f}p 0 3p uic\n" in text
    assert f"write power_up_{name}.raw\n" in text


def test_reset_is_released_after_vdd_and_every_logic_source_follows_vdd():
    text = deck("vcc_first")
    assert "vrst rsts 0 pwl(0 0 3600p 0 3650p {vdd})\n" in text
    assert len(re.findall(r"(?m)^vrst ", text)) == 1
    assert "vc5 c5 vdd 0\n" in text and "vc0 c0 0 0\n" in text
    assert "vs0 s0 vdd 0\n" in text
    assert "vload vload vdd 0\n" in text
    assert "pwl(0 0 200p {vdd})" not in text
    assert "vrst rsts 0 pwl(0 0 600p 0 650p {vdd})\n" in deck("together")


def test_pads_idle_and_clocks_ride_on_vcc():
    text = deck("vdd_first")
    assert re.search(r"(?m)^btiap tiap vcc v = pwl\(time, 0\.0+e\+00, -0\.400000, 4\.2", text)
    assert "rtiap tiap padp 50\n" in text and "rtian tian padn 50\n" in text
    assert len(re.findall(r"(?m)^vph\dp ph\dps vcc sin\(", text)) == 8
    assert "\nxchp" not in text


def test_deck_saves_what_it_is_given_and_integrates_as_told():
    saved = [f"v(n{index})" for index in range(45)]
    text = deck("together", saved, "gear")
    lines = [line for line in text.split("\n") if line.startswith("save ")]
    assert [len(line.split()) - 1 for line in lines] == [40, 5]
    assert sum((line.split()[1:] for line in lines), []) == saved
    assert ".option noinit klu method=gear\n" in text
    assert "set num_threads=1\n" in text
    for name in power_up.LEVELS:
        assert f'/spice/{name}.sp"' in text


def test_the_lane_expands_to_every_device_on_bench_nets(tmp_path):
    found = power_up.lane_devices(project_cells(tmp_path))
    names = {device.name: device for device in found}
    assert len(names) == len(found)
    assert names["xlane.xbias.xmo"].nets == ("vdd", "xlane.xbias.ng", "xlane.nbias", "0")
    assert names["xlane.xbias.xpd"].nets[2:] == ("vcc", "vcc")
    assert {device.model for device in found} == {"sg13_lv_nmos", "sg13_lv_pmos", "npn13g2"}
    blocks = {name.split(".")[1] for name in names}
    assert {"xbias", "xla", "xbank", "xmux", "xdemux"} | {f"x{kind}{k}" for kind in ("ck", "flag", "lsd", "lsf")
                                                          for k in range(8)} <= blocks


# figures


def tail_case():
    found = devices.block_devices(CASES / "power_up_tail.spice", "tail",
                                  {"out": "out", "in": "in", "bias": "bias", "vcc": "vcc", "vss": "0"}, "xdut")
    t = np.linspace(0.0, 1e-9, 11)
    vectors = {
        "time": t,
        "v(out)": np.array([0.0, 1.0, 2.0, 2.5, 2.5, 2.5, 2.5, 2.5, 2.5, 2.5, 2.5]),
        "v(in)": np.array([0.0, 0.0, 0.0, 0.0, 0.2, 1.6, 1.6, 1.6, 1.6, 1.6, 1.6]),
        "v(bias)": np.array([0.0, 0.0, 0.0, 0.0, 0.05, 0.1, 0.3, 0.6, 0.6, 0.6, 0.6]),
        "v(xdut.emit)": np.array([0.0, 0.5, 1.0, 1.3, 1.4, 1.4, 1.1, 0.8, 0.8, 0.8, 0.8]),
        "v(xdut.sink)": np.array([0.0, 0.5, 1.0, 1.3, 1.4, 1.35, 1.0, 0.3, 0.3, 0.3, 0.3]),
    }
    return found, vectors


def test_figures_of_a_tail_whose_sink_rises_before_its_bias():
    found, vectors = tail_case()
    assert [(device.name, device.model) for device in found] == [("xdut.xq", "npn13g2"), ("xdut.xm", "sg13_lv_nmos")]
    figures, stresses = power_up.case_figures(vectors["time"], vectors, found)
    assert power_up.peak(figures["mos_max_v"], "mos_max_v") == (pytest.approx(1.4), "ds", pytest.approx(0.4e-9))
    assert figures["mos_max_v"].device.name == "xdut.xm"
    assert power_up.peak(figures["npn_vce_max_v"], "npn_vce_max_v") == (pytest.approx(1.7), "ce",
                                                                          pytest.approx(0.7e-9))
    assert power_up.peak(figures["npn_veb_max_v"], "npn_veb_max_v") == (pytest.approx(1.3), "eb",
                                                                          pytest.approx(0.3e-9))
    over = power_up.overstressed(stresses)
    assert [(device, pair) for device, pair, *_ in over] == [("xdut.xq", "eb"), ("xdut.xq", "ce"), ("xdut.xm", "ds")]
    assert over[0][2:] == (pytest.approx(1.3), pytest.approx(0.3e-9), 1.0)


def test_a_quiet_tail_exceeds_no_rating():
    found, vectors = tail_case()
    quiet = {name: values if name == "time" else np.minimum(values, 0.5) for name, values in vectors.items()}
    assert power_up.overstressed(power_up.case_figures(quiet["time"], quiet, found)[1]) == []


def test_figures_refuse_a_missing_vector_or_nan():
    found, vectors = tail_case()
    del vectors["v(xdut.sink)"]
    with pytest.raises(devices.DevicesError, match="sink"):
        power_up.case_figures(vectors["time"], vectors, found)
    found, vectors = tail_case()
    vectors["v(in)"][5] = np.nan
    with pytest.raises(devices.DevicesError, match="NaN"):
        power_up.case_figures(vectors["time"], vectors, found)


# the command


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(project_cells(tmp_path)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    return tmp_path


def quiet_run(text, damage=None):
    """Vectors of every saved net, flat at 0.5 V, over the deck's run."""
    stop = float(re.search(r"(?m)^tran 5p ([\d.]+)p", text).group(1)) * 1e-12
    t = np.linspace(0.0, stop, 50)
    saved = sum((line.split()[1:] for line in text.split("\n") if line.startswith("save ")), [])
    vectors = {"time": t, **{name: np.full_like(t, 0.5) for name in saved}}
    if damage:
        damage(vectors)
    return vectors


def test_quiet_runs_print_every_figure(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: quiet_run(text))
    assert power_up.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    names = [f"{case.name}_{figure}" for case in power_up.CASES
             for figure in ("mos_max_v", "npn_vce_max_v", "npn_veb_max_v")]
    assert set(names + ["mos_max_v", "npn_vce_max_v", "npn_veb_max_v", "gear_integration"]) == set(printed)
    assert float(printed["mos_max_v"]) == pytest.approx(0.5)
    assert float(printed["npn_vce_max_v"]) == pytest.approx(0.0)


def test_a_missing_vector_fails_the_bench(signoff_env, monkeypatch):
    monkeypatch.setattr(spice, "simulate",
                        lambda folder, name, text: quiet_run(text, lambda vectors: vectors.pop("v(xlane.nbias)")))
    assert power_up.main([]) == 1


def test_nan_fails_the_bench(signoff_env, monkeypatch):
    def damage(vectors):
        vectors["v(xlane.xbias.ng)"][20] = np.nan
    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: quiet_run(text, damage))
    assert power_up.main([]) == 1


def test_a_run_that_stops_early_fails_the_bench(signoff_env, monkeypatch):
    def cut(vectors):
        for name in vectors:
            vectors[name] = vectors[name][:25]
    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: quiet_run(text, cut))
    assert power_up.main([]) == 1


def test_drawn_bench_refuses_the_schematic_bank(signoff_env, monkeypatch):
    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: pytest.fail("simulated the schematic bank"))
    assert power_up.main(["--drawn"]) == 1


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power_up.main([]) == 2
