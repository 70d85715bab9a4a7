from pathlib import Path

import numpy as np
import pytest

from snorx.benches import devices
from snorx.measure import bit_order

ROOT = Path(__file__).parents[2]

CELLS = (Path(__file__).parent.parent / "cases" / "device_cells.spice").read_text()

NETLIST = CELLS + """.subckt top D0 Q0
+ VCC VDD VSS
xbuf D0 n1 VDD VSS pair
xc n1 VSS cap_cmim w=2u l=2u
xr VCC n2 VSS rppd w=1u l=1u
xq n2 n1 tail VSS npn13G2 Nx=1
xo Q0 n1 0 0 sg13_lv_nmos w=1u l=0.13u
.ends top
"""

NETS = {"d0": "d0", "q0": "q0", "vcc": "vcc", "vdd": "vdd", "vss": "0"}


def write_cells(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def found(tmp_path, text=NETLIST, nets=NETS):
    return devices.block_devices(write_cells(tmp_path, text), "top", nets, "xdut")


# netlists


def test_devices_expand_every_level_under_the_top(tmp_path):
    assert [(device.name, device.model, device.nets) for device in found(tmp_path)] == [
        ("xdut.xbuf.xa.xn", "sg13_lv_nmos", ("xdut.xbuf.mid", "d0", "0", "0")),
        ("xdut.xbuf.xa.xp", "sg13_lv_pmos", ("xdut.xbuf.mid", "d0", "vdd", "vdd")),
        ("xdut.xbuf.xb.xn", "sg13_lv_nmos", ("xdut.n1", "xdut.xbuf.mid", "0", "0")),
        ("xdut.xbuf.xb.xp", "sg13_lv_pmos", ("xdut.n1", "xdut.xbuf.mid", "vdd", "vdd")),
        ("xdut.xq", "npn13g2", ("xdut.n2", "xdut.n1", "xdut.tail", "0")),
        ("xdut.xo", "sg13_lv_nmos", ("q0", "xdut.n1", "0", "0")),
    ]


def test_saved_vectors_name_every_net_once_and_skip_ground(tmp_path):
    assert devices.saved_vectors(found(tmp_path)) == [
        "v(xdut.xbuf.mid)", "v(d0)", "v(vdd)", "v(xdut.n1)", "v(xdut.n2)", "v(xdut.tail)", "v(q0)"]


def test_a_cell_may_be_repeated_with_each_parent(tmp_path):
    first = NETLIST.split(".subckt pair")[0]
    assert len(found(tmp_path, first + NETLIST)) == 6


def test_cells_may_come_from_several_files(tmp_path):
    first, second = NETLIST.split(".subckt top")
    paths = [write_cells(tmp_path, first, "cells.spice"), write_cells(tmp_path, ".subckt top" + second, "top.sp")]
    assert len(devices.block_devices(paths, "top", NETS, "xdut")) == 6


@pytest.mark.parametrize("change, message", [
    (("xb mid OUT VDD VSS inv", "xb mid OUT VDD inv"), "connects 3 nets to 4 ports"),
    (("xo Q0 n1 0 0 sg13", "xo Q0 n1 0 sg13"), "3 terminals"),
    (("xq n2 n1 tail VSS npn13G2", "xq n2 n1 tail npn13G2"), "3 terminals"),
    (("xr VCC n2 VSS rppd", "xr VCC n2 rppd"), "2 terminals"),
    (("xa IN mid VDD VSS inv", "xa IN mid VDD VSS inverter"), "inverter"),
    (("xq n2 n1 tail VSS npn13G2", "xq n2 n1 tail VSS npn13G2_5t"), "npn13g2_5t"),
    (("xb mid OUT VDD VSS inv", "xb mid OUT VDD VSS pair"), "instantiates itself"),
    (("xo Q0 n1 0 0 sg13_lv_nmos", "mo Q0 n1 0 0 sg13_lv_nmos"), "primitive"),
    (("xm1 A B VSS VSS", "q1 A B VSS"), "primitive"),
    ((".subckt other A B", ".subckt inv A B"), "defined twice"),
    (("xp OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u\n.ends inv", "xp OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u\n.ends inv\n"
      ".subckt inv IN OUT VDD VSS\nxn OUT IN VSS VSS sg13_lv_nmos\n.ends inv"), "defined twice"),
])
def test_devices_refuse_a_netlist_they_cannot_judge(tmp_path, change, message):
    with pytest.raises(devices.DevicesError, match=message):
        found(tmp_path, NETLIST.replace(*change))


def test_devices_refuse_a_missing_top_or_port(tmp_path):
    with pytest.raises(devices.DevicesError, match="no subcircuit top"):
        found(tmp_path, NETLIST.split(".subckt top")[0])
    with pytest.raises(devices.DevicesError, match="ports vcc"):
        found(tmp_path, nets={port: net for port, net in NETS.items() if port != "vcc"})


def project_cells(cells):
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


def test_the_shift_and_load_expands_to_every_device(tmp_path):
    netlist = write_cells(tmp_path, project_cells(("shift_stage", "shift_lane", "shift_load")))
    nets = {f"d{k}": f"d{k}" for k in range(8)}
    nets.update({f"q{n}": f"q{n}" for n in range(64)})
    nets.update({"cko": "cko", "rstn": "rstn", "clk161": "clk161", "clkw": "clkw", "fclr": "fclr",
                 "vdd": "vdd", "vss": "0"})
    found = devices.block_devices(netlist, "shift_load", nets, "xdut")
    names = {device.name for device in found}
    assert len(names) == len(found)
    assert {f"xdut.xlane{k}.xs{s}.xfan" for k in range(8) for s in range(8)} <= names
    # stage s of lane k drives data64 bit 8 s + k
    outputs = {device.name.rsplit(".", 1)[0]: device.nets[0] for device in found if device.name.endswith(".xlbn")}
    assert all(outputs[f"xdut.xlane{k}.xs{s}"] == f"q{bit_order.data64_bit(s, k)}" for k in range(8) for s in range(8))


# stress


T = np.linspace(0, 1e-9, 101)


def waves():
    return {
        "v(xdut.n1)": np.where(T > 0.505e-9, 1.35, 0.0),
        "v(xdut.n2)": np.where(T > 0.505e-9, 1.2, 0.0),
        "v(d0)": np.where(T > 0.505e-9, 0.1, 1.2),
        "v(vdd)": np.full_like(T, 1.2),
        "v(xdut.c)": np.where(T > 0.305e-9, 2.5, 0.0),
        "v(xdut.b)": np.where(T > 0.605e-9, 0.9, 0.0),
        "v(xdut.e)": np.where(T > 0.505e-9, 0.7, 0.0) + np.where(T > 0.805e-9, 0.5, 0.0),
    }


MOS = [devices.Device("xa", "sg13_lv_nmos", ("xdut.n1", "vdd", "0", "0")),
       devices.Device("xb", "sg13_lv_pmos", ("xdut.n2", "d0", "vdd", "vdd"))]
NPN = devices.Device("xq", "npn13g2", ("xdut.c", "xdut.b", "xdut.e", "0"))


def test_terminal_stress_finds_the_largest_pair_in_either_order():
    for order in (MOS, MOS[::-1]):
        assert devices.terminal_stress(T, waves(), order, 0.0) == (pytest.approx(1.35), "xa", "ds")
    assert devices.terminal_stress(T, waves(), MOS, 0.6e-9)[0] == pytest.approx(1.35)
    assert devices.terminal_stress(T, waves(), MOS, None, 0.4e-9) == (pytest.approx(1.2), "xa", "dg")


def test_stresses_give_each_device_its_peak_and_time():
    first, second, npn = devices.stresses(T, waves(), MOS + [NPN])
    assert (first.volts, first.pair, first.at) == (pytest.approx(1.35), "ds", pytest.approx(0.51e-9))
    assert (second.volts, second.pair, second.at) == (pytest.approx(1.2), "dg", pytest.approx(0.0))
    assert first.reverse_volts is None
    # vce peaks between the collector step and the first emitter step, veb after the second emitter step
    assert (npn.volts, npn.pair, npn.at) == (pytest.approx(2.5), "ce", pytest.approx(0.31e-9))
    assert (npn.reverse_volts, npn.reverse_at) == (pytest.approx(0.7), pytest.approx(0.51e-9))
    late = devices.stresses(T, waves(), [NPN], 0.7e-9)[0]
    assert (late.volts, late.reverse_volts, late.reverse_at) == (pytest.approx(1.8), pytest.approx(0.3),
                                                                  pytest.approx(0.81e-9))


def test_worst_picks_by_kind():
    found = devices.stresses(T, waves(), MOS + [NPN])
    assert devices.worst(found, "mos").device.name == "xa"
    assert devices.worst(found, "npn").volts == pytest.approx(2.5)
    assert devices.worst(found, "npn", reverse=True).reverse_volts == pytest.approx(0.7)
    with pytest.raises(devices.DevicesError):
        devices.worst(found, "mos", reverse=True)
    with pytest.raises(devices.DevicesError):
        devices.worst(found[:2], "npn")


def test_stresses_refuse_what_they_cannot_judge():
    with pytest.raises(devices.DevicesError, match="no v"):
        devices.stresses(T, {}, MOS)
    broken = waves()
    broken["v(xdut.b)"] = np.where(T > 0.5e-9, np.nan, 0.0)
    with pytest.raises(devices.DevicesError, match="NaN"):
        devices.stresses(T, broken, [NPN])
    # NaN outside the window is not looked at
    assert devices.stresses(T, broken, [NPN], None, 0.4e-9)[0].volts == pytest.approx(2.5)
    short = waves()
    short["v(xdut.n1)"] = short["v(xdut.n1)"][:50]
    with pytest.raises(devices.DevicesError, match="50 points"):
        devices.stresses(T, short, MOS)
    with pytest.raises(devices.DevicesError, match="window"):
        devices.stresses(T, waves(), MOS, 2e-9)
    with pytest.raises(devices.DevicesError, match="no device"):
        devices.stresses(T, waves(), [])
