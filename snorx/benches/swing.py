import re
import sys
from pathlib import Path

import numpy as np

from snorx.benches import spice
from snorx.measure import prbs, raw
from snorx.model.params import STEP, UI

ROOT = Path(__file__).resolve().parents[2]

# data source, the third LA stage's levels below VCC
DATA_HIGH_BELOW_VCC = 0.015
DATA_LOW_BELOW_VCC = 0.29
DATA_EDGE_0100 = 30e-12
DATA_BITS = 58
DATA_SEED = 0x5A

RESET_RELEASE = 0.6e-9
CLEAR_RELEASE = 1.5e-9
CONTROL_EDGE = 50e-12

# the bias and the dividers have settled by T_START, and the word clock has toggled twice by T_STOP
T_START = 3.0e-9
T_STOP = 5.5e-9
# 3 ps holds every figure of a 2 ps step within 3.3 mV at all four corners, where 4 ps moved the clock swing 6 mV at typ
MAX_STEP = 3e-12
GRID = 1e-12

# latch outputs of each cell, in the cell's own net names
LATCH_OUTPUTS = {
    "sampler": [("mp", "mn"), ("qp", "qn")],
    "edge_flag": [("fp", "fn")],
    "phase_mux": [("dop", "don")],
    "div2": [("mp", "mn"), ("qp", "qn")],
    "demux2": [("em_p", "em_n"), ("ep", "en"), ("lm_p", "lm_n"), ("ls_p", "ls_n"), ("lp", "ln")],
}
GLOBAL_NETS = {"0", "vcc", "vdd", "gnd"}
KIT_CELLS = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim", "cparasitic"}


class SwingError(Exception):
    pass


def window(t, t_start, t_stop, *vectors):
    """Samples of each vector on a uniform grid from t_start to t_stop."""
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or any(len(v) != len(t) for v in vectors):
        raise SwingError("time and signal vectors differ in length or are empty")
    if not np.all(np.isfinite(t)) or any(not np.all(np.isfinite(v)) for v in vectors):
        raise SwingError("a vector holds NaN or infinite values")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise SwingError(f"window {t_start:.3g} to {t_stop:.3g} s lies outside the run ({t[0]:.3g} to {t[-1]:.3g} s)")
    grid = np.arange(t_start, t_stop, GRID)
    return [np.interp(grid, t, v) for v in vectors]


def latch_swing(t, vp, vn, t_start, t_stop):
    """Settled swing I*R of a latch: the median of |vp - vn|, which edges and ringing barely move."""
    p, n = window(t, t_start, t_stop, vp, vn)
    return float(np.median(np.abs(p - n)))


def forward_bias(t, vb, vc, t_start, t_stop):
    """Largest base-collector forward bias vb - vc over the window."""
    b, c = window(t, t_start, t_stop, vb, vc)
    return float(np.max(b - c))


def clock_swing(t, vp, vn, period, t_start, t_stop):
    """Median over whole clock periods of the peak-to-peak differential clock."""
    p, n = window(t, t_start, t_stop, vp, vn)
    per_period = int(round(period / GRID))
    count = len(p) // per_period
    if count < 1:
        raise SwingError("the window holds no whole clock period")
    d = (p - n)[:count * per_period].reshape(count, per_period)
    return float(np.median(d.max(axis=1) - d.min(axis=1)))


def extremes(figures):
    """Names and values of the smallest and largest figure."""
    if not figures:
        raise SwingError("no figures to compare")
    low = min(figures, key=figures.get)
    high = max(figures, key=figures.get)
    return (low, figures[low]), (high, figures[high])


def subcircuits(paths):
    """Ports and instances of every subcircuit in the given SPICE files, names in lower case."""
    cells = {}
    for path in paths:
        text = Path(path).read_text(errors="replace").lower()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.split("\n"):
            line = re.sub(r"\s\$.*$", "", line).strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                names = [w for w in words if "=" not in w]
                cells[current]["instances"].append((names[0], names[1:-1], names[-1]))
    return cells


def flatten(cells, top_instances):
    """Every instance under the top-level ones as (path, cell, nets, ports), nets as ngspice names them."""
    found = []

    def walk(path, cell, nets):
        ports = cells[cell]["ports"] if cell in cells else []
        found.append((path, cell, nets, ports))
        if cell not in cells:
            return
        if len(ports) != len(nets):
            raise SwingError(f"{path} connects {len(nets)} nets to {cell}, which has {len(ports)} ports")
        mapping = dict(zip(ports, nets))
        for name, child_nets, child in cells[cell]["instances"]:
            walk(f"{path}.{name}", child, [net_name(path, mapping, net) for net in child_nets])

    for name, nets, cell in top_instances:
        walk(name, cell, nets)
    return found


def net_name(path, mapping, net):
    """ngspice name of a net seen inside the instance at path, whose ports map to the parent's nets."""
    if net in mapping:
        return mapping[net]
    return net if net in GLOBAL_NETS else f"{path}.{net}"


def node(net):
    return f"v({net})"


def probes(flat):
    """Latch output pairs, and the base and collector nets of every npn13G2 directly inside a latch cell."""
    latches, devices = {}, {}
    parents = {path: (cell, dict(zip(ports, nets))) for path, cell, nets, ports in flat}
    for path, cell, nets, ports in flat:
        if cell in LATCH_OUTPUTS:
            mapping = dict(zip(ports, nets))
            for p, n in LATCH_OUTPUTS[cell]:
                latches[f"{path}.{p}"] = (net_name(path, mapping, p), net_name(path, mapping, n))
        parent = path.rpartition(".")[0]
        if cell == "npn13g2" and parent in parents and parents[parent][0] in LATCH_OUTPUTS:
            devices[path] = (nets[1], nets[0])
    return latches, devices


def data_source():
    bits = prbs.prbs7(DATA_BITS, seed=DATA_SEED)
    high, low = -DATA_HIGH_BELOW_VCC, -DATA_LOW_BELOW_VCC
    points_p, points_n = [(0.0, high)], [(0.0, low)]
    for k, bit in enumerate(bits):
        start = k * UI
        level_p = high if bit else low
        level_n = low if bit else high
        if level_p != points_p[-1][1]:
            points_p += [(start, points_p[-1][1]), (start + DATA_EDGE_0100, level_p)]
            points_n += [(start, points_n[-1][1]), (start + DATA_EDGE_0100, level_n)]
    as_pwl = lambda points: "pwl(" + " ".join(f"{t * 1e12:.2f}p {v:+.4f}" for t, v in points) + ")"
    # sources sit on vcc, so they ramp with it at power-up
    return [
        f"vdatp datp vcc {as_pwl(points_p)}",
        f"vdatn datn vcc {as_pwl(points_n)}",
        "rdatp datp dp 50",
        "rdatn datn dn 50",
    ]


def phase_source(k):
    phase_deg = -360 * (spice.CLOCK_START + k * STEP) / UI
    return [
        f"vph{k}p ph{k}ps vcc sin({-spice.CLOCK_CM_BELOW_VCC:g} {spice.CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
        f"vph{k}n ph{k}ns vcc sin({-spice.CLOCK_CM_BELOW_VCC:g} {-spice.CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
        f"rph{k}p ph{k}ps ph{k}p 50",
        f"rph{k}n ph{k}ns ph{k}n 50",
    ]


def top_instances():
    """The cells under test in their lane context, as (name, nets, cell)."""
    mux_data = ["q0p", "q0n"] + ["q1p", "q1n"] * 7
    # the mux passes clock j+4 with data j, so CK4 takes phase 0 inverted
    mux_clocks = ["ck1p", "ck1n"] * 4 + ["cm0n", "cm0p"] + ["ck1p", "ck1n"] * 3
    selects = ["vdd"] + ["0"] * 7
    demux_out = [f"dm{k}{side}" for k in range(8) for side in "pn"]
    supply = ["nbias", "vcc", "vdd", "0"]
    rows = [
        ("xbias", ["nbias", "vcc", "vdd", "0"], "cml_bias"),
        ("xck0", ["ph0p", "ph0n", "ck0p", "ck0n"] + supply, "clk_buf"),
        ("xck1", ["ph1p", "ph1n", "ck1p", "ck1n"] + supply, "clk_buf"),
        ("xck7", ["ph7p", "ph7n", "ck7p", "ck7n"] + supply, "clk_buf"),
        ("xs0", ["dp", "dn", "ck0p", "ck0n", "q0p", "q0n"] + supply, "sampler"),
        ("xs1", ["dp", "dn", "ck1p", "ck1n", "q1p", "q1n"] + supply, "sampler"),
        ("xflag", ["q0p", "q0n", "q1p", "q1n", "ck7p", "ck7n", "clr", "fp", "fn"] + supply, "edge_flag"),
        ("xmux", ["qm0p", "qm0n"] + mux_data[2:] + mux_clocks + selects + ["mdp", "mdn", "mcp", "mcn"] + supply, "phase_mux"),
        ("xdemux", ["mdp", "mdn", "mcp", "mcn", "rstn"] + demux_out + ["ckop", "ckon"] + supply, "demux8"),
    ]
    for k in range(8):
        rows.append((f"xlsd{k}", [f"dm{k}p", f"dm{k}n", f"d{k}"] + supply, "level_shift"))
    rows.append(("xlsck", ["ckop", "ckon", "cko"] + supply, "level_shift"))
    rows.append(("xlsf", ["fp", "fn", "f"] + supply, "level_shift"))
    return rows


def deck(header, netlist, saved, raw_name):
    ramp = f"{spice.SUPPLY_RAMP * 1e12:g}p"
    lines = [
        "snorx latch swing and forward bias, one of each cml latch in its lane context",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "demux8.sp"}"',
        "",
        f"vcc vcc 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
        "",
        "* data at the third LA stage's levels, bench phases 0, 1 and 7",
        *data_source(),
        *phase_source(0),
        *phase_source(1),
        *phase_source(7),
        "",
        "* controls from 1.2 v logic",
        f"vrst rsts 0 pwl(0 0 {RESET_RELEASE * 1e12:g}p 0 {(RESET_RELEASE + CONTROL_EDGE) * 1e12:g}p {{vdd}})",
        "rrst rsts rstn 100",
        f"vclr clrs vdd pwl(0 0 {CLEAR_RELEASE * 1e12:g}p 0 {(CLEAR_RELEASE + CONTROL_EDGE) * 1e12:g}p {{-vdd}})",
        "rclr clrs clr 100",
        "",
        "* wires to the phase mux, 100 um",
        "rwq0p q0p qm0p r={10*res_rpara} tc1=3.53m",
        "xcq0p qm0p 0 cparasitic c=20f",
        "rwq0n q0n qm0n r={10*res_rpara} tc1=3.53m",
        "xcq0n qm0n 0 cparasitic c=20f",
        "rwc0p ck0p cm0p r={10*res_rpara} tc1=3.53m",
        "xcc0p cm0p 0 cparasitic c=20f",
        "rwc0n ck0n cm0n r={10*res_rpara} tc1=3.53m",
        "xcc0n cm0n 0 cparasitic c=20f",
        "",
        "* cells",
        *(" ".join([name] + nets + [cell]) for name, nets, cell in top_instances()),
        "",
        "* shift-and-load inputs",
    ]
    for name in [f"d{k}" for k in range(8)] + ["cko", "f"]:
        lines += [
            f"xln{name} out{name} {name} 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"xlp{name} out{name} {name} vdd vdd sg13_lv_pmos w=2u l=0.13u",
        ]
    lines += [
        "",
        *(f".save {node(net)}" for net in sorted(saved)),
        ".option noinit klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        # the operating point of balanced latches does not converge, so the deck starts from zero
        f"tran 5p {T_STOP * 1e12:g}p 0 {MAX_STEP * 1e12:g}p uic",
        f"write {raw_name}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(folder, header, netlist, vdd, vcc):
    """Latch swings, the largest forward bias and the clock swing of one corner, from one transient."""
    folder = Path(folder)
    cells = subcircuits([netlist, ROOT / "spice" / "demux8.sp"])
    flat = flatten(cells, top_instances())
    missing = sorted({cell for _, cell, _, _ in flat if cell not in cells and cell not in KIT_CELLS})
    if missing:
        raise SwingError(f"the netlist defines no {', '.join(missing)}")
    latches, devices = probes(flat)
    if not devices:
        raise SwingError("no npn13G2 found under the latch cells")
    saved = {net for pair in latches.values() for net in pair} | {net for pair in devices.values() for net in pair}
    saved |= {"ck0p", "ck0n"}
    saved -= GLOBAL_NETS - {"vcc", "vdd"}

    vectors = spice.simulate(folder, "swing", deck(header, netlist, saved, "swing.raw"))
    t = vectors["time"]

    def vector(net):
        if net == "0":
            return np.zeros_like(t)
        key = node(net)
        if key not in vectors:
            raise SwingError(f"the run saved no {key}")
        return vectors[key]

    swings = {name: latch_swing(t, vector(p), vector(n), T_START, T_STOP) for name, (p, n) in latches.items()}
    biases = {name: forward_bias(t, vector(b), vector(c), T_START, T_STOP) for name, (b, c) in devices.items()}
    (low_name, low), (high_name, high) = extremes(swings)
    _, (vbc_name, vbc) = extremes(biases)
    return {
        "latch_swing_min_mv": low * 1e3,
        "latch_swing_max_mv": high * 1e3,
        "vbc_max_v": vbc,
        "clock_swing_mv": clock_swing(t, vector("ck0p"), vector("ck0n"), UI, T_START, T_STOP) * 1e3,
        "worst": {"latch_swing_min": low_name, "latch_swing_max": high_name, "vbc_max": vbc_name},
        "swings_mv": {name: value * 1e3 for name, value in swings.items()},
    }


def main():
    def work(folder, header, netlist, vdd, vcc):
        result = measure(folder, header, netlist, vdd, vcc)
        for name, device in result["worst"].items():
            print(f"{name} at {device}", file=sys.stderr)
        for name in ("latch_swing_min_mv", "latch_swing_max_mv", "vbc_max_v", "clock_swing_mv"):
            print(f"{name} = {result[name]:.4g}")

    return spice.run_bench(work, (SwingError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
