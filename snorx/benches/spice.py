import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

# OpenBLAS worker threads spin between calls and are charged to the bench, so it runs on one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from snorx.measure import raw
from snorx.model.params import STEP, UI

ROOT = Path(__file__).resolve().parents[2]

TIA_CM_BELOW_VCC = 0.4

# bench clocks and controls
CLOCK_CM_BELOW_VCC = 0.3
CLOCK_SWING = 0.2
CLOCK_START = 20e-12
SUPPLY_RAMP = 0.2e-9
RESET_RELEASE = 0.6e-9
CONTROL_EDGE = 50e-12
FLAG_CLR_WIDTH = 8 * UI
MAX_STEP = 1e-12
HOLD_LAST = 1e-6

SIGNALS = [f"d{k}" for k in range(8)] + ["cko"] + [f"f{k}" for k in range(8)]

# ngspice and the kit's OSDI models report a bad device as ERROR and may still run on
TROUBLE = re.compile(r"(?m)^.*(?:Error|ERROR|error:|aborted|Timestep too small|singular matrix).*$")
# a singular matrix met inside a gmin or source stepping that completes is a step of the search, not a result
STEPPING = re.compile(r"(?ms)^Note: Starting (dynamic gmin|true gmin|source) stepping$.*?^Note: \w+ (?:gmin |source )?stepping completed$")


def trouble(report):
    settled = STEPPING.sub(lambda match: "\n".join(line for line in match.group(0).split("\n")
                                                   if "singular matrix" not in line), report)
    return TROUBLE.findall(settled)


class BenchError(Exception):
    pass


class PhaseError(Exception):
    pass


def pwl(points, scale, offset):
    body = " ".join(f"{time * 1e12:.3f}p {{{offset}{value * scale:+.6f}}}" for time, value in points)
    return "pwl(" + body + ")"


def subckt_ports(*paths):
    """Port names of every subcircuit defined in the given SPICE files, in lower case."""
    ports = {}
    for path in paths:
        text = Path(path).read_text(errors="replace")
        text = re.sub(r"\n\+", " ", text)
        for line in text.split("\n"):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def instance(name, cell, ports, nets):
    """Instance line of a cell with its ports connected by name; every port must be given a net."""
    if cell not in ports:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise BenchError(f"{cell} has ports {', '.join(missing)} that the bench does not connect")
    return " ".join([name] + [nets[port] for port in ports[cell]] + [cell])


def supplies():
    ramp = f"{SUPPLY_RAMP * 1e12:g}p"
    return [
        f"vcc vcc 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
    ]


def bench_phases():
    lines = []
    for k in range(8):
        # sine phases carry no breakpoints, which would cut the time step sixteen times a UI
        phase_deg = -360 * (CLOCK_START + k * STEP) / UI
        lines += [
            f"vph{k}p ph{k}ps vcc sin({-CLOCK_CM_BELOW_VCC:g} {CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
            f"vph{k}n ph{k}ns vcc sin({-CLOCK_CM_BELOW_VCC:g} {-CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
            f"rph{k}p ph{k}ps ph{k}p 50",
            f"rph{k}n ph{k}ns ph{k}n 50",
        ]
    return lines


def tia_source(points, breakpoints=True):
    # bench sources sit on the supply nodes, so they ramp with the supplies at power-up
    tia_cm = f"-{TIA_CM_BELOW_VCC}"
    if breakpoints:
        return [
            f"vtiap tiap vcc {pwl(points, 0.5, tia_cm)}",
            f"vtian tian vcc {pwl(points, -0.5, tia_cm)}",
        ]

    # a pwl of time in a B source sets no breakpoints, each of which would restart the step from a tenth.
    # it carries its last slope on past the last corner, so the last level is held to a microsecond
    held = list(points) + [(points[-1][0] + HOLD_LAST, points[-1][1])]

    def corners(scale):
        return ", ".join(f"{time:.6e}, {-TIA_CM_BELOW_VCC + value * scale:.6f}" for time, value in held)

    return [
        f"btiap tiap vcc v = pwl(time, {corners(0.5)})",
        f"btian tian vcc v = pwl(time, {corners(-0.5)})",
    ]


def controls(dac_code):
    """rst_n released after the supplies settle, and the DAC code, as the 1.2 V logic drives them."""
    lines = [
        f"vrst rsts 0 pwl(0 0 {RESET_RELEASE * 1e12:g}p 0 {(RESET_RELEASE + CONTROL_EDGE) * 1e12:g}p {{vdd}})",
        "rrst rsts rstn 100",
    ]
    return lines + [f"vc{bit} c{bit} {'vdd' if (dac_code >> bit) & 1 else '0'} 0" for bit in range(6)]


def receiver(outputs):
    """The lane subcircuit on the bench's nets, each CMOS output loaded by a shift-and-load input."""
    ports = ["padp", "padn"] + [f"ph{k}{side}" for k in range(8) for side in "pn"] + ["rstn"]
    ports += [f"c{bit}" for bit in range(6)] + [f"s{k}" for k in range(8)] + ["clr"] + outputs + ["vcc", "vdd", "0"]
    lines = ["", "* receiver", "xlane " + " ".join(ports) + " lane", "", "* shift-and-load inputs",
             f"vload vload 0 pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})"]
    for name in outputs:
        lines += [
            f"xln{name} out{name} {name} 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"xlp{name} out{name} {name} vload vload sg13_lv_pmos w=2u l=0.13u",
        ]
    return lines


def record_cpu(folder, name, cpu_s, wall_s):
    """Appends one ngspice run's CPU and wall time to the bench's cpu_times.tsv, for make bench-times."""
    bench_dir = Path(os.environ.get("SIGNOFF_DIR", folder))
    with open(bench_dir / "cpu_times.tsv", "a") as table:
        where = os.path.relpath(Path(folder) / name, bench_dir)
        table.write(f"{where}\t{cpu_s:.2f}\t{wall_s:.2f}\n")


def simulate(folder, name, text, read=True):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    output = folder / f"{name}.out"
    started = time.monotonic()
    with open(output, "w") as stdout:
        process = subprocess.Popen(["ngspice", "-b", "-o", log.name, f"{name}.sp"], cwd=folder,
                                   stdout=stdout, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, also when two runs go side by side
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record_cpu(folder, name, usage.ru_utime + usage.ru_stime, time.monotonic() - started)
    report = log.read_text(errors="replace") if log.exists() else ""
    found = trouble(report + output.read_text(errors="replace"))
    if process.returncode != 0 or found:
        raise BenchError(f"ngspice run {name} failed (exit {process.returncode}): {'; '.join(found[:3]) or 'see ' + str(log)}")
    return raw.read_raw(folder / f"{name}.raw") if read else None


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff") from None
    return folder, header, netlist, vdd, vcc


def run_bench(work, errors=()):
    """Exit status of work(folder, header, netlist, vdd, vcc) under signoff: 2 outside it, 1 on a bench error."""
    try:
        found = environment()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        work(*found)
    except (BenchError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        record_bench(found[0], time.monotonic() - started)
    return 0


def record_bench(folder, wall_s):
    """The whole bench's CPU time, its own threads and every child it waited for, in bench_cpu.tsv."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    if Path(folder).is_dir():
        (Path(folder) / "bench_cpu.tsv").write_text(f"{cpu_s:.2f}\t{wall_s:.2f}\n")

def bank_body(netlist):
    """Lines of the sampler_bank subcircuit in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    match = re.search(r"(?ims)^\s*\.subckt\s+sampler_bank\b.*?$(.*?)^\s*\.ends\b", text)
    if match is None:
        raise PhaseError(f"{netlist} holds no sampler_bank subcircuit")
    return [line.strip() for line in match.group(1).split("\n") if line.strip() and not line.strip().startswith("*")]


def schematic_bank(netlist):
    """Whether the sampler bank in the netlist is the schematic, which places sampler subcircuits."""
    for line in bank_body(netlist):
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower() == "sampler":
            return True
    return False


def drawn_bank(netlist):
    """Refuses a netlist whose sampler bank is still the schematic, when the configuration draws it."""
    try:
        schematic = schematic_bank(netlist)
    except PhaseError as error:
        raise BenchError(str(error)) from None
    if schematic:
        raise BenchError("the configuration gives the sampler bank a layout, but the netlist holds the schematic bank")
