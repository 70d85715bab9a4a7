import re

import pytest

from snorx.benches import spice


@pytest.mark.parametrize("line, bad", [
    ("OSDI(debug) n.x1.nr1: ERROR: calculated effective r3_cmc resistor length is <= 0.0", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 8.06e-11", True),
    ("Error: incomplete or empty netlist", True),
    ("Warning: singular matrix:  check node x.s", True),
    ("errors = 0", False),
    ("No. of Data Rows : 4969", False),
])
def test_trouble_lines(line, bad):
    assert bool(spice.TROUBLE.findall("ok\n" + line + "\n")) == bad


def test_instances_connect_ports_by_name(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt buf INP INN OUTP\n+ OUTN NBIAS VCC VSS w=1u\nr1 inp outp 1\n.ends buf\n")
    ports = spice.subckt_ports(cells)
    assert ports == {"buf": ["inp", "inn", "outp", "outn", "nbias", "vcc", "vss"]}
    nets = {"inp": "a", "inn": "b", "outp": "c", "outn": "d", "nbias": "nb", "vcc": "vcc", "vss": "0"}
    assert spice.instance("x1", "buf", ports, nets) == "x1 a b c d nb vcc 0 buf"
    del nets["nbias"]
    with pytest.raises(spice.BenchError):
        spice.instance("x1", "buf", ports, nets)
    with pytest.raises(spice.BenchError):
        spice.instance("x1", "nokit_buf", ports, nets)


def test_singular_matrix_inside_a_completed_stepping_is_no_trouble():
    settled = ("Note: Starting dynamic gmin stepping\n"
               "Warning: singular matrix:  check node q.xbank.xs3.xqsd2.qnpn13g2#collector\n"
               "\nNote: Dynamic gmin stepping completed\n\nNo. of Data Rows : 6772\n")
    assert spice.trouble(settled) == []
    failed = ("Note: Starting dynamic gmin stepping\n"
              "Warning: singular matrix:  check node xbank.dnr2\n"
              "Warning: Dynamic gmin stepping failed\n")
    assert len(spice.trouble(failed)) == 1
    later = settled + "Warning: singular matrix:  check node x.s\n"
    assert len(spice.trouble(later)) == 1



def test_breakpoint_free_tia_source_holds_the_pwl_corners():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 0.6), (1.2e-9, 0.6), (1.25e-9, -0.04)]
    for line, behavioural in zip(spice.tia_source(points), spice.tia_source(points, breakpoints=False)):
        name, positive, negative = line.split()[:3]
        assert behavioural.split()[:3] == ["b" + name[1:], positive, negative]
        pairs = re.findall(r"([\d.]+)p \{([^}]*)\}", line)
        corners = [float(word) for word in behavioural.split("pwl(time,")[1].rstrip(")").split(",")]
        # and the last level held a microsecond on, where pwl() would carry the last slope on
        assert corners[0:-2:2] == pytest.approx([float(time) * 1e-12 for time, _ in pairs], rel=1e-6)
        assert corners[1:-2:2] == pytest.approx([eval(level) for _, level in pairs], abs=1e-6)
        assert corners[-2:] == pytest.approx([1.25e-9 + spice.HOLD_LAST, corners[-3]], rel=1e-9)


class Refused(Exception):
    pass


def test_run_bench_gives_two_outside_signoff_and_one_on_a_bench_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spice.run_bench(lambda *found: None) == 2

    monkeypatch.setattr(spice, "environment", lambda: ("folder", "header", "netlist", 1.2, 2.5))
    seen = []
    assert spice.run_bench(lambda *found: seen.append(found)) == 0
    assert seen == [("folder", "header", "netlist", 1.2, 2.5)]

    def refuse(*found):
        raise Refused("bad run")

    assert spice.run_bench(refuse, (Refused,)) == 1
    with pytest.raises(Refused):
        spice.run_bench(refuse)


def test_run_bench_records_its_cpu_and_wall_time_also_on_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "environment", lambda: (tmp_path, "header", "netlist", 1.2, 2.5))

    def refuse(*found):
        raise Refused("bad run")

    assert spice.run_bench(refuse, (Refused,)) == 1
    cpu, wall = (float(word) for word in (tmp_path / "bench_cpu.tsv").read_text().split())
    assert cpu > 0 and wall >= 0
