import argparse
import os
import sys
from dataclasses import dataclass

from snorx.benches import devices, spice
from snorx.measure import raw

LEVELS = ("la", "demux8", "lane")
DAC_CODE = 32
SELECTED_PHASE = 0

# ratings: sg13_lv terminal pairs and npn13G2 Vce from "snorx architecture" (Supplies, corners and device
# limits), and the least BVEBO of npn13G2 from "SG13G2 Process Specification", section 3.1
MOS_RATING = 1.32
VCE_RATING = 1.6
VEB_RATING = 1.0

# each run ends this long after its last supply edge or the release of rst_n; the bias settles within a
# nanosecond, and every figure of the 2 ns tail at typ, slow_cold and fast was reached within 0.6 ns
AFTER_LAST_EVENT = 1e-9

# the lane bench's integration: trap, or gear where the MOS process is ss, since trapezoidal steps drive an
# HBT's self-heating node to NaN there, and a 3 ps maximum step. Steps over 4 ps stop at a level shifter's
# follower, and 4 ps cost as much CPU time as 3 ps in the together case at typ.
MAX_STEP = 3e-12


class PowerUpError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One supply sequence: each supply rests at zero until its start, then ramps linearly to its level."""
    name: str
    vcc_start: float
    vdd_start: float
    ramp: float

    @property
    def vdd_settled(self):
        return self.vdd_start + self.ramp

    @property
    def release(self):
        """rst_n's release, as long after VDD settles as in the lane bench."""
        return self.vdd_settled + spice.RESET_RELEASE - spice.SUPPLY_RAMP

    @property
    def t_stop(self):
        last = max(self.vcc_start + self.ramp, self.vdd_settled, self.release + spice.CONTROL_EDGE)
        return last + AFTER_LAST_EVENT


CASES = (
    Case("vcc_first", 0.0, 3e-9, 0.2e-9),
    Case("vdd_first", 3e-9, 0.0, 0.2e-9),
    Case("together", 0.0, 0.0, spice.SUPPLY_RAMP),
    # 30 times the lane bench's ramp, slow against the bias (1 ns) and the cascode bases' settling
    Case("slow", 0.0, 0.0, 6e-9),
)


def ramp(start, length, level):
    points = ["0 0"] + ([f"{start * 1e12:g}p 0"] if start > 0 else [])
    return "pwl(" + " ".join(points + [f"{(start + length) * 1e12:g}p {{{level}}}"]) + ")"


def controls(case):
    """rst_n and the DAC code from the 1.2 V logic."""
    release = case.release
    lines = [line for line in spice.controls(DAC_CODE) if not line.startswith("vrst ")]
    return [f"vrst rsts 0 pwl(0 0 {release * 1e12:g}p 0 {(release + spice.CONTROL_EDGE) * 1e12:g}p {{vdd}})"] + lines


def receiver():
    # the load inverters' own supply would otherwise ramp at 200 ps whatever VDD does
    lines = spice.receiver(spice.SIGNALS)
    loads = [index for index, line in enumerate(lines) if line.startswith("vload ")]
    if len(loads) != 1:
        raise PowerUpError("the receiver lines hold no single load supply")
    lines[loads[0]] = "vload vload vdd 0"
    return lines


def lane_nets(lines):
    """Bench net on each port of the lane, from the receiver's instance line."""
    placed = [line.split() for line in lines if line.startswith("xlane ")]
    if len(placed) != 1 or placed[0][-1] != "lane":
        raise PowerUpError("the receiver lines hold no single lane instance")
    return placed[0][1:-1]


def lane_devices(netlist):
    paths = [netlist] + [spice.ROOT / "spice" / f"{name}.sp" for name in LEVELS]
    ports = spice.subckt_ports(*paths)
    if "lane" not in ports:
        raise PowerUpError("no subcircuit lane in the netlist")
    nets = lane_nets(receiver())
    if len(nets) != len(ports["lane"]):
        raise PowerUpError(f"the lane instance connects {len(nets)} nets to {len(ports['lane'])} ports")
    return devices.block_devices(paths, "lane", dict(zip(ports["lane"], nets)), "xlane")


def deck(header, netlist, case, saved, method):
    lines = [
        f"snorx lane power-up, {case.name.replace('_', ' ')}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{spice.ROOT / "spice" / name}.sp"' for name in LEVELS),
        "",
        f"vcc vcc 0 {ramp(case.vcc_start, case.ramp, 'vcc')}",
        f"vdd vdd 0 {ramp(case.vdd_start, case.ramp, 'vdd')}",
        "",
        "* tia model at idle, 50 ohm a side",
        *spice.tia_source([(0.0, 0.0), (case.t_stop, 0.0)], breakpoints=False),
        "rtiap tiap padp 50",
        "rtian tian padn 50",
        "",
        "* bench phases, 50 ohm a side",
        *spice.bench_phases(),
        "",
        "* controls from 1.2 v logic",
        *controls(case),
        "vclr clrs 0 0",
        "rclr clrs clr 100",
        *(f"vs{k} s{k} {'vdd' if k == SELECTED_PHASE else '0'} 0" for k in range(8)),
        *receiver(),
        "",
        f".option noinit klu method={method}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *(f"save {' '.join(saved[index:index + 40])}" for index in range(0, len(saved), 40)),
        # the lane has no operating point, so every case starts from zero
        f"tran 5p {case.t_stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p uic",
        f"write power_up_{case.name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def case_figures(t, vectors, found):
    """Worst MOS terminal pair, npn Vce and npn reverse Veb over the whole run, and every device's stress."""
    stresses = devices.stresses(t, vectors, found)
    figures = {"mos_max_v": devices.worst(stresses, "mos"), "npn_vce_max_v": devices.worst(stresses, "npn"),
               "npn_veb_max_v": devices.worst(stresses, "npn", reverse=True)}
    return figures, stresses


def overstressed(stresses):
    """(device, pair, volts, time, rating) of every rating exceeded, worst first."""
    found = []
    for stress in stresses:
        if stress.device.kind == "mos" and stress.volts > MOS_RATING:
            found.append((stress.device.name, stress.pair, stress.volts, stress.at, MOS_RATING))
        if stress.device.kind == "npn" and stress.volts > VCE_RATING:
            found.append((stress.device.name, "ce", stress.volts, stress.at, VCE_RATING))
        if stress.device.kind == "npn" and stress.reverse_volts > VEB_RATING:
            found.append((stress.device.name, "eb", stress.reverse_volts, stress.reverse_at, VEB_RATING))
    return sorted(found, key=lambda row: row[2] - row[4], reverse=True)


def peak(stress, name):
    """Figure, terminal pair and time of one figure's worst stress."""
    if name == "npn_veb_max_v":
        return stress.reverse_volts, "eb", stress.reverse_at
    return stress.volts, stress.pair, stress.at


def bench(folder, header, netlist):
    found = lane_devices(netlist)
    saved = devices.saved_vectors(found)
    method = "gear" if os.environ.get("SIGNOFF_PROCESS") == "ss" else "trap"
    totals, violations = {}, []
    for case in CASES:
        vectors = spice.simulate(folder, f"power_up_{case.name}", deck(header, netlist, case, saved, method))
        if "time" not in vectors or vectors["time"][-1] < case.t_stop - MAX_STEP:
            raise PowerUpError(f"the {case.name} run stopped before {case.t_stop * 1e9:g} ns")
        figures, stresses = case_figures(vectors["time"], vectors, found)
        for name, stress in figures.items():
            volts, pair, at = peak(stress, name)
            print(f"{case.name}_{name} = {volts:.3f}")
            print(f"{case.name}_{name}: {stress.device.name}, {pair}, at {at * 1e9:.3f} ns", file=sys.stderr)
            totals[name] = max(totals.get(name, volts), volts)
        violations += [(case.name, *row) for row in overstressed(stresses)]

    print(f"gear_integration = {int(method == 'gear')}")
    for name, volts in totals.items():
        print(f"{name} = {volts:.3f}")
    print(f"{len(violations)} ratings exceeded", file=sys.stderr)
    for case, device, pair, volts, at, rating in violations:
        print(f"  {case}: {device} {pair} {volts:.3f} V at {at * 1e9:.3f} ns, rated {rating:g} V", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.benches.power_up")
    parser.add_argument("--drawn", action="store_true", help="the configuration gives the sampler bank a layout")
    args = parser.parse_args(argv)

    def work(folder, header, netlist, vdd, vcc):
        if args.drawn:
            spice.drawn_bank(netlist)
        bench(folder, header, netlist)

    return spice.run_bench(work, (PowerUpError, devices.DevicesError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
