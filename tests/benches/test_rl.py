import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[2] / "benches" / "rl.sp"


def port_and_control():
    text = DECK.read_text()
    port = re.search(r"(?ms)^\* 100 ohm differential port.*?^rsn .*?$", text).group(0)
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text).group(0)
    return port, control


def rl_min_db(load, folder):
    """The deck's port and arithmetic on a known load in place of the front end."""
    port, control = port_and_control()
    deck = "\n".join(["rl arithmetic on a known load", ".param vcc=2.5", port, "vcc vcc 0 {vcc}", load, control, ".end", ""])
    path = folder / "known.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    found = re.findall(r"(?m)^rl_min_db = (\S+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return float(found[0])


@pytest.mark.parametrize("ohms_a_side, expected", [(75.0, 20 * math.log10(250 / 50)), (25.0, 20 * math.log10(150 / 50))])
def test_resistive_load_above_and_below_100_ohm(tmp_path, ohms_a_side, expected):
    load = f"rlp padp mid {ohms_a_side}\nrln padn mid {ohms_a_side}\nrmid mid 0 1meg"
    assert rl_min_db(load, tmp_path) == pytest.approx(expected, abs=0.01)


def test_shunt_capacitance_sets_the_worst_point_at_the_band_edge(tmp_path):
    # 100 ohm with 200 fF a side, so 100 fF across the port
    load = "rlp padp mid 50\nrln padn mid 50\nrmid mid 0 1meg\nclp padp 0 200f\ncln padn 0 200f"
    x = 2 * math.pi * 5.16e9 * 100e-15 * 100
    gamma = x / math.sqrt(4 + x * x)
    assert rl_min_db(load, tmp_path) == pytest.approx(-20 * math.log10(gamma), abs=0.01)
