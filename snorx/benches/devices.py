import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# judged devices and the names of their terminals, in the kit's order
TERMINALS = {"sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb", "npn13g2": "cbes"}

# kit elements that are not judged, with their terminal counts
PASSIVE_MODELS = {"rppd": 3, "rsil": 3, "rhigh": 3, "rparasitic": 2, "cparasitic": 2, "cap_cmim": 2,
                  "cap_rfcmim": 3, "ptap1": 2, "ntap1": 2, "diodevdd_2kv": 3, "diodevss_2kv": 3}

# ngspice's own semiconductor elements would escape the check, so a netlist that holds one is refused
PRIMITIVES = "dmqjzn"

NPN_MODELS = ("npn13g2",)
GROUND = ("0", "gnd")


class DevicesError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """One judged device: its ngspice instance path, its kit model in lower case and the bench net on each
    terminal (d g s b for a MOS, c b e and substrate for an npn), "0" for ground."""
    name: str
    model: str
    nets: tuple

    @property
    def kind(self):
        return "npn" if self.model in NPN_MODELS else "mos"


@dataclass(frozen=True)
class Stress:
    """A device's worst voltage over a window and the axis point of its peak.

    For a MOS, `volts` is the largest magnitude of the six terminal-pair voltages and `pair` names it
    (ds, gb, ...). For an npn, `volts` is the largest v(c) - v(e) (pair ce), and `reverse_volts` the largest
    v(e) - v(b) at `reverse_at`; both are None for a MOS.
    """
    device: Device
    volts: float
    pair: str
    at: float
    reverse_volts: float = None
    reverse_at: float = None


def cell_bodies(*netlists):
    """Ports and instance lines of every subcircuit in the netlists, names in lower case.

    Each cell maps to (ports, [(instance, nodes and cell name)]), parameters dropped. A netlist may repeat a
    cell with each parent that holds it, but a cell defined twice in different ways is refused, because
    ngspice would take one of them silently.
    """
    cells = {}
    for netlist in netlists:
        text = re.sub(r"\n\s*\+", " ", Path(netlist).read_text(errors="replace"))
        current = None
        for line in text.split("\n"):
            words = [word.lower() for word in line.split("$")[0].split()]
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise DevicesError(f"a .subckt line in {netlist} names no cell")
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                if current is not None:
                    name, ports, body = current
                    if cells.setdefault(name, (ports, body)) != (ports, body):
                        raise DevicesError(f"cell {name} is defined twice, in different ways")
                current = None
            elif current is None:
                continue
            elif words[0].startswith("x"):
                current[2].append((words[0], [word for word in words[1:] if "=" not in word]))
            elif words[0][0] in PRIMITIVES:
                raise DevicesError(f"element {words[0]} of cell {current[0]} is an ngspice primitive, "
                                   "which the stress check does not judge")
    return cells


def expand(cells, cell, nets, path, devices, parents=()):
    """Appends the judged devices of one instance of `cell` and of every instance below it.

    `nets` maps the cell's ports to the nets outside; every other net of the cell is named `path` + its own
    name, as ngspice names it.
    """
    if cell in parents:
        raise DevicesError(f"cell {cell} instantiates itself")
    _, body = cells[cell]
    for name, words in body:
        if len(words) < 2:
            raise DevicesError(f"instance {path}{name} names no cell")
        nodes, child = words[:-1], words[-1]
        local = ["0" if node in GROUND else nets.get(node, path + node) for node in nodes]
        if child in TERMINALS or child in PASSIVE_MODELS:
            expected = len(TERMINALS[child]) if child in TERMINALS else PASSIVE_MODELS[child]
            if len(nodes) != expected:
                raise DevicesError(f"device {path}{name} ({child}) has {len(nodes)} terminals, {expected} expected")
            if child in TERMINALS:
                devices.append(Device(path + name, child, tuple(local)))
        elif child in cells:
            ports = cells[child][0]
            if len(nodes) != len(ports):
                raise DevicesError(f"instance {path}{name} of {child} connects {len(nodes)} nets to "
                                   f"{len(ports)} ports")
            expand(cells, child, dict(zip(ports, local)), f"{path}{name}.", devices, parents + (cell,))
        else:
            raise DevicesError(f"instance {path}{name} is of cell or model {child}, which is neither in the "
                               "netlist nor a known kit device")
    return devices


def block_devices(netlists, top, nets, instance):
    """Every judged device under one instance of `top`, with its terminals on bench nets.

    `netlists` is a path or a list of paths (such as $SIGNOFF_NETLIST and the levels a deck includes after
    it), `nets` maps each port of `top` to its bench net ("0" for ground), and `instance` is the top's
    instance name in the deck. Device names and inner nets carry the instance path as ngspice writes it
    (xlane.xla.xs2.xmtail, xlane.xla.xs2.sink).
    """
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    cells = cell_bodies(*netlists)
    if top not in cells:
        raise DevicesError(f"the netlist holds no subcircuit {top}")
    ports = cells[top][0]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise DevicesError(f"ports {', '.join(missing)} of {top} are given no bench net")
    outside = {port: "0" if nets[port] in GROUND else nets[port].lower() for port in ports}
    devices = expand(cells, top, outside, f"{instance}.", [])
    if not devices:
        raise DevicesError(f"{top} holds no MOS or npn device")
    return devices


def vector(net):
    """ngspice vector of a bench net; None for ground."""
    return None if net in GROUND else f"v({net})"


def saved_vectors(devices):
    """Vectors of every net that a device terminal touches, each once."""
    names = (vector(net) for device in devices for net in device.nets)
    return list(dict.fromkeys(name for name in names if name is not None))


def waves(vectors, device, window):
    zero = np.zeros(int(window.sum()))
    found = []
    for net in device.nets:
        name = vector(net)
        if name is None:
            found.append(zero)
            continue
        if name not in vectors:
            raise DevicesError(f"the run holds no {name}, at {device.name}")
        values = np.asarray(vectors[name], dtype=float)
        if len(values) != len(window):
            raise DevicesError(f"{name} has {len(values)} points against {len(window)} on the axis")
        values = values[window]
        if not np.all(np.isfinite(values)):
            raise DevicesError(f"{name} holds NaN or infinity, at {device.name}")
        found.append(values)
    return found


def device_stress(axis, vectors, device, window):
    points = axis[window]
    terminal = waves(vectors, device, window)
    if device.kind == "npn":
        collector, base, emitter, _ = terminal
        vce, veb = collector - emitter, emitter - base
        peak, reverse = int(np.argmax(vce)), int(np.argmax(veb))
        return Stress(device, float(vce[peak]), "ce", float(points[peak]),
                      float(veb[reverse]), float(points[reverse]))
    letters = TERMINALS[device.model]
    worst = None
    for first in range(4):
        for second in range(first + 1, 4):
            magnitude = np.abs(terminal[first] - terminal[second])
            index = int(np.argmax(magnitude))
            if worst is None or magnitude[index] > worst.volts:
                worst = Stress(device, float(magnitude[index]), letters[first] + letters[second],
                               float(points[index]))
    return worst


def stresses(axis, vectors, devices, start=None, stop=None):
    """Stress of every device over the points of `axis` (time or a DC sweep) from start to stop, both
    included; None leaves that end open.

    Raises on an empty window, a missing vector, a vector of another length than the axis, or NaN.
    """
    axis = np.asarray(axis, dtype=float)
    if not np.all(np.isfinite(axis)):
        raise DevicesError("the axis holds NaN or infinity")
    window = np.ones(len(axis), dtype=bool)
    if start is not None:
        window &= axis >= start
    if stop is not None:
        window &= axis <= stop
    if not window.any():
        raise DevicesError("no point of the run lies in the window")
    if not devices:
        raise DevicesError("no device to judge")
    return [device_stress(axis, vectors, device, window) for device in devices]


def worst(found, kind, reverse=False):
    """The stress of the given kind ("mos" or "npn") with the largest figure; for an npn with reverse set,
    the largest reverse base-emitter voltage."""
    chosen = [stress for stress in found if stress.device.kind == kind]
    if not chosen:
        raise DevicesError(f"no {kind} device was judged")
    if reverse:
        if kind != "npn":
            raise DevicesError("only an npn has a reverse base-emitter figure")
        return max(chosen, key=lambda stress: stress.reverse_volts)
    return max(chosen, key=lambda stress: stress.volts)


def terminal_stress(axis, vectors, devices, start=None, stop=None):
    """(volts, device name, pair) of the MOS device with the largest terminal-pair voltage in the window;
    the first device listed wins a tie."""
    found = [stress for stress in stresses(axis, vectors, devices, start, stop) if stress.device.kind == "mos"]
    if not found:
        raise DevicesError("no MOS device was judged")
    peak = found[int(np.argmax([stress.volts for stress in found]))]
    return peak.volts, peak.device.name, peak.pair
