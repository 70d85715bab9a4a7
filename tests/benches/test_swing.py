import numpy as np
import pytest

from snorx.benches.swing import (SwingError, clock_swing, extremes, flatten, forward_bias, latch_swing, probes,
                         subcircuits)

UI = 1 / 10.3125e9


def square(t, period, high, low):
    return np.where((t % period) < period / 2, high, low)


@pytest.fixture
def toggling_latch():
    """A latch toggling every 200 ps between 2.5 V and 2.22 V, with a 90 mV undershoot after each edge."""
    t = np.arange(0, 4e-9, 0.5e-12)
    vp = square(t, 400e-12, 2.5, 2.22)
    vn = square(t + 200e-12, 400e-12, 2.5, 2.22)
    kick = (t % 200e-12) < 8e-12
    vp = np.where(kick & (vp < 2.3), vp - 0.09, vp)
    vn = np.where(kick & (vn < 2.3), vn - 0.09, vn)
    return t, vp, vn


def test_swing_is_the_settled_level(toggling_latch):
    t, vp, vn = toggling_latch
    assert latch_swing(t, vp, vn, 1e-9, 3e-9) == pytest.approx(0.28, abs=2e-3)


def test_forward_bias_includes_the_undershoot(toggling_latch):
    t, vp, vn = toggling_latch
    # a hold device takes its base from vp and its collector from vn
    assert forward_bias(t, vp, vn, 1e-9, 3e-9) == pytest.approx(0.37, abs=2e-3)


def test_forward_bias_sign():
    t = np.linspace(0, 1e-9, 101)
    base, collector = np.full_like(t, 2.2), np.full_like(t, 2.4)
    assert forward_bias(t, base, collector, 0.1e-9, 0.9e-9) == pytest.approx(-0.2)
    assert forward_bias(t, collector, base, 0.1e-9, 0.9e-9) == pytest.approx(0.2)


def test_clock_swing_of_a_sine():
    t = np.arange(0, 2e-9, 0.25e-12)
    vp = 2.2 + 0.2 * np.sin(2 * np.pi * t / UI)
    vn = 2.2 - 0.2 * np.sin(2 * np.pi * t / UI)
    assert clock_swing(t, vp, vn, UI, 0.5e-9, 1.8e-9) == pytest.approx(0.8, rel=0.01)


def test_extremes_in_both_orders():
    assert extremes({"a": 0.25, "b": 0.31}) == (("a", 0.25), ("b", 0.31))
    assert extremes({"b": 0.31, "a": 0.25}) == (("a", 0.25), ("b", 0.31))


def test_window_outside_the_run_fails(toggling_latch):
    t, vp, vn = toggling_latch
    with pytest.raises(SwingError):
        latch_swing(t, vp, vn, 3e-9, 5e-9)


def test_truncated_vector_fails(toggling_latch):
    t, vp, vn = toggling_latch
    with pytest.raises(SwingError):
        latch_swing(t, vp[:-10], vn, 1e-9, 3e-9)


def test_nan_fails(toggling_latch):
    t, vp, vn = toggling_latch
    vp = vp.copy()
    vp[1000] = np.nan
    with pytest.raises(SwingError):
        forward_bias(t, vp, vn, 1e-9, 3e-9)


def test_no_figures_fails():
    with pytest.raises(SwingError):
        extremes({})


NETLIST = """.subckt inner a b VCC
xq1 x a VCC VCC npn13G2 Nx=1 $ comment
xq2 b x
+ VCC VCC npn13G2 Nx=1
.ends inner
.subckt div2 CKP CKN RSTN QP QN NBIAS VCC VDD VSS
xq3 mp QP m_d VSS npn13G2 Nx=1
xi QP mp VCC inner
.ends div2
"""


def test_hierarchy_names_nets_as_ngspice_does(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    flat = flatten(subcircuits([path]), [("xd", ["c1", "c2", "r", "q1", "q2", "nb", "vcc", "vdd", "0"], "div2")])
    latches, devices = probes(flat)
    assert latches["xd.mp"] == ("xd.mp", "xd.mn")
    assert latches["xd.qp"] == ("q1", "q2")
    # base then collector; devices inside a child of the latch are not its own
    assert devices == {"xd.xq3": ("q1", "xd.mp")}
    nested = [nets for name, cell, nets, ports in flat if name == "xd.xi.xq2"]
    assert nested == [["xd.mp", "xd.xi.x", "vcc", "vcc"]]


def test_wrong_port_count_fails(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    with pytest.raises(SwingError):
        flatten(subcircuits([path]), [("xd", ["c1", "c2"], "div2")])
