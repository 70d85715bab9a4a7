import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "snorx_logic"
NUM_CORES = 2

# Liberty and the scale on the nominal extraction at each corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}
SECTIONS = ["check_setup", "setup", "hold", "flag hold", "clock latency", "cells", "core", "end"]
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Boundary cell")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def sections(text):
    """Lines of the timing read-out under each '== name' heading."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"the timing read-out lacks {', '.join(missing)}")
    return found


def matched(lines, marker, pattern):
    """Matches of pattern on every line that holds marker, failing on one that does not parse."""
    found = []
    for line in lines:
        if marker(line):
            match = re.match(pattern, line.strip())
            if not match:
                raise FlowError(f"unparsed line: {line.strip()!r}")
            found.append(match)
    return found


def worst_slack(lines, kind):
    found = matched(lines, lambda line: "worst slack" in line, rf"^worst slack {kind} {NUMBER}$")
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    return float(found[0].group(1))


def path_slack(lines):
    values = []
    for match in matched(lines, lambda line: "slack (" in line, rf"^{NUMBER}\s+slack \((MET|VIOLATED)\)$"):
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"slack {value} is marked {match.group(2)}")
        values.append(value)
    if not values:
        raise FlowError("the path report holds no slack")
    return min(values)


def clock_insertion(lines):
    """Longest network latency over the clock's edge pairs."""
    def total(line):
        words = line.split()
        return bool(words) and words[-1] == "latency" and "source" not in words and "network" not in words
    values = [float(match.group(2)) for match in matched(lines, total, rf"^{NUMBER}\s+{NUMBER}\s+latency$")]
    if not values:
        raise FlowError("the clock latency report holds no latency line")
    return max(values)


def cell_count(lines):
    """Cells of the netlist, without fill and other physical-only cells."""
    def row(line):
        return bool(line.strip()) and not line.startswith("Cell type report")
    total, physical = None, 0
    for match in matched(lines, row, rf"^(.+?)\s+(\d+)\s+{NUMBER}$"):
        name, count = match.group(1), int(match.group(2))
        if name == "Total":
            total = count
        elif name in PHYSICAL_ONLY:
            physical += count
    if total is None:
        raise FlowError("the cell usage report has no total")
    return total - physical


def core_area(lines):
    found = matched(lines, lambda line: line.startswith("core area"), rf"^core area {NUMBER} um2$")
    if len(found) != 1:
        raise FlowError("the read-out gives no core area")
    return float(found[0].group(1))


def route_violations(report, log):
    """Markers in the detailed router's final report, checked against the count in its log."""
    markers = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if int(counts[-1]) != markers:
        raise FlowError(f"the route log ends with {counts[-1]} violations, its report holds {markers}")
    return markers


def read_corner(text):
    parts = sections(text)
    warnings = [line for line in parts["check_setup"] if line.strip()]
    if warnings:
        raise FlowError("check_setup: " + " ".join(line.strip() for line in warnings))
    return {
        "setup": worst_slack(parts["setup"], "max"),
        "hold": worst_slack(parts["hold"], "min"),
        "flag_hold": path_slack(parts["flag hold"]),
        "insertion": clock_insertion(parts["clock latency"]),
        "cells": cell_count(parts["cells"]),
        "core_area": core_area(parts["core"]),
    }


def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited {result.returncode} (log {log}):\n" + "\n".join(tail))


def find_flow_home():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(flow_home)


def run_flow(folder, flow_home):
    # every run starts from synthesis
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={NUM_CORES}", "route"]
    run(command, folder / "flow.log", folder)


def time_corner(folder, flow_home, name, odb):
    liberty, scale = CORNERS[name]
    platform = flow_home / "platforms" / PLATFORM
    env = dict(os.environ,
               TIMING_ODB=str(odb),
               TIMING_LIBERTY=str(platform / "lib" / liberty),
               TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"),
               TIMING_RULES=str(platform / "rcx_patterns.rules"),
               TIMING_RC_SCALE=str(scale),
               TIMING_SPEF=str(folder / f"{name}.spef"))
    log = folder / f"timing_{name}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")], log, folder, env)
    return read_corner(log.read_text())


def figures(corners, violations, cpu):
    """The bench's figures, each slack the worse of the slow and fast corners."""
    slow, fast = corners["slow"], corners["fast"]
    return {
        "setup_slack_ns": f"{min(slow['setup'], fast['setup']):.3f}",
        "hold_slack_ns": f"{min(slow['hold'], fast['hold']):.3f}",
        "route_violations": f"{violations}",
        "cells": f"{slow['cells']}",
        "core_area_um2": f"{slow['core_area']:.0f}",
        "clock_insertion_slow_ns": f"{slow['insertion']:.3f}",
        "clock_insertion_fast_ns": f"{fast['insertion']:.3f}",
        "flag_hold_slack_ns": f"{min(slow['flag_hold'], fast['flag_hold']):.3f}",
        "cpu_s": f"{cpu:.0f}",
    }


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through OpenROAD-flow-scripts, timed at slow and fast")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--time-only", action="store_true", help="time the routed design already in the folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        flow_home = find_flow_home()
        if not args.time_only:
            run_flow(folder, flow_home)
        results = folder / "results" / PLATFORM / DESIGN / "base"
        reports = folder / "reports" / PLATFORM / DESIGN / "base"
        logs = folder / "logs" / PLATFORM / DESIGN / "base"
        needed = [results / "5_route.odb", reports / "5_route_drc.rpt", logs / "5_2_route.log"]
        for path in needed:
            if not path.exists():
                raise FlowError(f"the flow left no {path}")
        violations = route_violations(needed[1].read_text(), needed[2].read_text())
        corners = {name: time_corner(folder, flow_home, name, needed[0]) for name in CORNERS}
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures(corners, violations, cpu_seconds()).items():
        print(f"{name} = {value}")
    for name, corner in corners.items():
        print(f"flow bench: {name}: setup {corner['setup']:.3f} ns, hold {corner['hold']:.3f} ns, "
              f"flag hold {corner['flag_hold']:.3f} ns", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
