import argparse
import csv
import os
import re
import resource
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

# OpenBLAS worker threads spin between calls and are charged to the run, so it runs on one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from snorx import measure
from snorx.benches import lane, spice
from snorx.measure import raw
from snorx.model import stimulus
from snorx.model.params import UI

ROOT = spice.ROOT
SUPPLIES = ("vcc", "vdd")
LANE_INSTANCE = "xlane"
TOLERANCE = 0.01

# the transient stops just after the payload window closes
STOP_MARGIN = 20e-12

# block kinds of the lane, in table order
LANE_KINDS = {
    "rx_term": "termination and pads",
    "la": "LA with offset DAC",
    "cml_bias": "bias",
    "clk_buf": "clock buffers",
    "sampler_bank": "sampler bank",
    "edge_flag": "edge flags",
    "phase_mux": "phase mux",
    "demux8": "demux",
    "level_shift": "level shifters",
}

# the demux is read one level down, dividers apart from the 1:2 stages
DEMUX_KINDS = {"div2": "dividers", "demux2": "1:2 stages"}
DEMUX_CELL = "demux8"

# base currents of the clock buffers and the LA and gate currents of the control lines reach the
# supply nodes through the bench's own sources, so they are a row of their own
BENCH_ROW = "bench sources on the supplies"


class SplitError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    name: str
    instance: str
    cell: str
    kind: str
    supply: str


def joined(text):
    return re.sub(r"\n\+", " ", text)


def code_of(line):
    return line.split("$")[0]


def net_words(words):
    return [word for word in words[1:] if "=" not in word and "{" not in word]


def split_supplies(text, name, kinds):
    """Netlist text in which every instance inside subcircuit `name` that sits on the subcircuit's VCC or VDD
    port takes that supply through its own 0 V source.

    Each source is named after the supply and the instance (vcc_xterm) and feeds a net of the instance's own
    (xterm_vcc), so its current is what that instance draws.
    """
    lines = joined(text).split("\n")
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name), None)
    if start is None:
        raise SplitError(f"no subcircuit {name} in the netlist")
    ports = {word.lower(): word for word in net_words(lines[start].split())[1:] if word.lower() in SUPPLIES}
    if not ports:
        raise SplitError(f"subcircuit {name} has no VCC or VDD port")

    body, sources, instances = [], [], set()
    for index in range(start + 1, len(lines)):
        line = lines[index]
        words = code_of(line).split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if words[0].lower() == ".ends":
            break
        touched = [position for position, word in enumerate(words) if position > 0 and word.lower() in ports]
        if not touched:
            body.append(line)
            continue
        element = words[0].lower()
        if not element.startswith("x"):
            raise SplitError(f"{words[0]} in {name} connects to {words[touched[0]]} directly and belongs to no block kind")
        cell = [word for word in words if "=" not in word][-1].lower()
        if cell not in kinds:
            raise SplitError(f"{words[0]} in {name} is a {cell} on {words[touched[0]]}, a cell of no known block kind")
        if element in instances:
            raise SplitError(f"instance {words[0]} appears twice in {name}")
        instances.add(element)

        for supply in sorted({words[position].lower() for position in touched}):
            source = Source(f"{supply}_{element}", element, cell, kinds[cell], supply)
            sources.append(source)
            body.append(f"{source.name} {ports[supply]} {element}_{supply} 0")
        for position in touched:
            words[position] = f"{element}_{words[position].lower()}"
        comment = line[len(code_of(line)):]
        body.append(" ".join(words) + (" " + comment if comment else ""))
    else:
        raise SplitError(f"subcircuit {name} has no .ends")

    rewritten = lines[:start + 1] + body + lines[index:]
    return "\n".join(rewritten) + ("" if rewritten[-1] == "" else "\n"), sources


def supply_users(text, name):
    """Elements of subcircuit `name` that connect to one of its supply ports."""
    lines = joined(text).split("\n")
    users, inside, ports = [], False, set()
    for line in lines:
        words = code_of(line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            ports = {word.lower() for word in net_words(words)[1:] if word.lower() in SUPPLIES}
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and any(word.lower() in ports for word in net_words(words)):
            users.append(words[0].lower())
    return users


def bench_sources(deck_text):
    """Top-level sources of the deck on the VCC or VDD node, with the sign that turns ngspice's current into
    the current drawn from that node; any other element there but the supplies and the lane fails."""
    sources, in_control = [], False
    for line in joined(deck_text).split("\n")[1:]:
        words = code_of(line).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        if in_control or keyword.startswith(".") or keyword in SUPPLIES or keyword == LANE_INSTANCE:
            continue
        if keyword.startswith("v"):
            nodes = [word.lower() for word in words[1:3]]
            touched = [node for node in nodes if node in SUPPLIES]
            if len(touched) > 1:
                raise SplitError(f"bench source {keyword} sits between two supplies")
            if touched:
                # ngspice gives a source's current from its + node through it to its - node
                sign = 1.0 if nodes[0] == touched[0] else -1.0
                sources.append((keyword, touched[0], sign))
        elif any(word.lower() in SUPPLIES for word in net_words(words)):
            raise SplitError(f"bench element {keyword} connects to a supply and is not a source the split reads")
    return sources


def block_power(t, drawn, volts, window):
    """Mean power of a current drawn from a supply at volts over the window, averaged as the lane bench does."""
    # average_power takes ngspice's sign for a supply, the current into its + node
    return measure.average_power(t, [-drawn], [volts], *window)


def vector(vectors, name):
    if name not in vectors:
        raise SplitError(f"the raw file holds no vector {name}")
    return vectors[name]


def lane_figures(lane_run):
    """Figures the lane bench printed in its run folder, with the codes and integration the split must reuse."""
    log = lane_run / "command.log"
    if not log.exists():
        raise SplitError(f"{log} is missing; give the folder of a lane run")
    figures = {}
    for line in log.read_text(errors="replace").split("\n"):
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SplitError(f"{log}: unreadable figure {line.strip()!r}") from None
    missing = [name for name in ("phase_sel", "dac_code", "gear_integration", "bits", "power_w") if name not in figures]
    if missing:
        raise SplitError(f"{log} gives no {', '.join(missing)}")
    return figures


def payload_window(bits):
    """The lane bench's power window for the payload length that its run judged."""
    if not 0 < bits <= stimulus.PAYLOAD_BITS:
        raise SplitError(f"the lane run judged {bits:g} payload bits, and the deck sends {stimulus.PAYLOAD_BITS}")
    start = stimulus.timeline()["t_power"][0]
    return start, start + bits * UI


def supply_volts(header):
    text = header.read_text(errors="replace")
    volts = {}
    for supply in SUPPLIES:
        match = re.search(rf"(?im)^\.param\s+{supply}\s*=\s*([0-9.eE+-]+)\s*$", text)
        if not match:
            raise SplitError(f"{header} sets no {supply}")
        volts[supply] = float(match[1])
    return volts


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SplitError(f"the lane deck holds {text.count(old)} copies of {old.strip()!r}, one expected")
    return text.replace(old, new)


def demux_instances(lane_sources):
    return sorted({source.instance for source in lane_sources if source.cell == DEMUX_CELL})


def vector_names(lane_sources, demux_sources, bench):
    names = [f"i(v.{LANE_INSTANCE}.{source.name})" for source in lane_sources]
    for instance in demux_instances(lane_sources):
        names += [f"i(v.{LANE_INSTANCE}.{instance}.{source.name})" for source in demux_sources]
    return names + [f"i({name})" for name, _, _ in bench]


def split_deck(lane_run, folder, figures, t_stop):
    """The lane deck at the lane run's codes on the split copies of lane and demux8, and what it saves."""
    header, netlist, ladder = (lane_run / name for name in ("header.spice", "cells.spice", "channel.sp"))
    for path in (header, netlist, ladder):
        if not path.exists():
            raise SplitError(f"{path} is missing from the lane run")

    lane_text, lane_sources = split_supplies((ROOT / "spice" / "lane.sp").read_text(), "lane", LANE_KINDS)
    demux_text, demux_sources = split_supplies((ROOT / "spice" / "demux8.sp").read_text(), DEMUX_CELL, DEMUX_KINDS)
    for sources, kinds, name in ((lane_sources, LANE_KINDS, "lane"), (demux_sources, DEMUX_KINDS, DEMUX_CELL)):
        found = {source.kind for source in sources}
        absent = [kind for kind in dict.fromkeys(kinds.values()) if kind not in found]
        if absent:
            raise SplitError(f"{name} holds no block of kind {', '.join(absent)}")
    (folder / "lane_split.sp").write_text(lane_text)
    (folder / "demux8_split.sp").write_text(demux_text)

    method = "gear" if figures["gear_integration"] else "trap"
    text = lane.deck(header, netlist, ladder, int(figures["phase_sel"]), int(figures["dac_code"]), t_stop,
                     "power.raw", spice.MAX_STEP, method)
    for name in ("lane", "demux8"):
        text = replace_once(text, f'.include "{ROOT / "spice" / name}.sp"', f'.include "{folder / name}_split.sp"')
    if not re.search(rf"(?m)^{LANE_INSTANCE} .* lane$", text):
        raise SplitError(f"the lane deck places no {LANE_INSTANCE}")

    bench = bench_sources(text)
    saved = ["i(vcc)", "i(vdd)"] + vector_names(lane_sources, demux_sources, bench)
    writes = re.findall(r"(?m)^write power\.raw .*$", text)
    if len(writes) != 1:
        raise SplitError(f"the lane deck holds {len(writes)} write lines, one expected")
    text = text.replace(writes[0], "write power.raw " + " ".join(saved))
    return text, lane_sources, demux_sources, bench


def kind_rows(t, vectors, sources, prefix, volts, window):
    """Power from VCC and VDD of each block kind, in W, in the order the kinds first appear."""
    rows = {}
    for source in sources:
        current = vector(vectors, f"i(v.{prefix}.{source.name})")
        power = block_power(t, current, volts[source.supply], window)
        rows.setdefault(source.kind, dict.fromkeys(SUPPLIES, 0.0))[source.supply] += power
    return rows


def power_table(vectors, lane_sources, demux_sources, bench, volts, window):
    """Rows of (name, VCC W, VDD W) by block kind, the demux parts after the demux, the bench row,
    and this run's own total from the supply sources."""
    t = vector(vectors, "time")
    lane_rows = kind_rows(t, vectors, lane_sources, LANE_INSTANCE, volts, window)

    demux_rows = {}
    for instance in demux_instances(lane_sources):
        for kind, powers in kind_rows(t, vectors, demux_sources, f"{LANE_INSTANCE}.{instance}", volts, window).items():
            row = demux_rows.setdefault(kind, dict.fromkeys(SUPPLIES, 0.0))
            for supply in SUPPLIES:
                row[supply] += powers[supply]

    bench_row = dict.fromkeys(SUPPLIES, 0.0)
    for name, supply, sign in bench:
        bench_row[supply] += block_power(t, sign * vector(vectors, f"i({name})"), volts[supply], window)

    rows = []
    for kind in dict.fromkeys(LANE_KINDS.values()):
        rows.append((kind, lane_rows[kind]["vcc"], lane_rows[kind]["vdd"], False))
        if kind == LANE_KINDS[DEMUX_CELL]:
            rows += [(f"demux {part}", demux_rows[part]["vcc"], demux_rows[part]["vdd"], True)
                     for part in dict.fromkeys(DEMUX_KINDS.values())]
    rows.append((BENCH_ROW, bench_row["vcc"], bench_row["vdd"], False))

    total = measure.average_power(t, [vector(vectors, "i(vcc)"), vector(vectors, "i(vdd)")],
                                  [volts["vcc"], volts["vdd"]], *window)
    return rows, total


def parts_sum(rows):
    return sum(vcc + vdd for _, vcc, vdd, part in rows if not part)


def mismatches(rows, total, lane_power):
    """Reasons the table does not add up: parts against this run's total and the lane bench's,
    and the demux parts against the demux."""
    found = []
    whole = parts_sum(rows)
    for name, reference in (("this run's total", total), ("the lane bench's power_w", lane_power)):
        if abs(whole - reference) > TOLERANCE * abs(reference):
            found.append(f"the parts add up to {whole * 1e3:.2f} mW against {reference * 1e3:.2f} mW, {name}")
    demux = next(vcc + vdd for name, vcc, vdd, _ in rows if name == LANE_KINDS[DEMUX_CELL])
    parts = sum(vcc + vdd for _, vcc, vdd, part in rows if part)
    if abs(parts - demux) > TOLERANCE * abs(demux):
        found.append(f"the demux parts add up to {parts * 1e3:.2f} mW against {demux * 1e3:.2f} mW of the demux")
    return found


def milliwatts(watts, places):
    # a few microwatts drawn back from a supply would otherwise print as -0.00
    return f"{round(watts * 1e3, places) + 0.0:.{places}f}"


def report(rows, total, lane_power, folder):
    whole = parts_sum(rows)
    table = [(name, vcc, vdd, 100 * (vcc + vdd) / whole, "demux" if part else "") for name, vcc, vdd, part in rows]
    table.append(("sum of the blocks", sum(row[1] for row in rows if not row[3]),
                  sum(row[2] for row in rows if not row[3]), 100.0, ""))

    width = max(len(row[0]) for row in table) + 4
    print(f"{'block':<{width}}{'VCC (mW)':>10}{'VDD (mW)':>10}{'share (%)':>11}")
    for name, vcc, vdd, share, part_of in table:
        label = ("  " if part_of else "") + name
        print(f"{label:<{width}}{milliwatts(vcc, 2):>10}{milliwatts(vdd, 2):>10}{share:11.2f}")

    with open(folder / "power_split.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "vcc_mw", "vdd_mw", "share_pct", "part_of"])
        for name, vcc, vdd, share, part_of in table:
            writer.writerow([name, milliwatts(vcc, 3), milliwatts(vdd, 3), f"{share:.2f}", part_of])

    print(f"sum_mw = {whole * 1e3:.2f}")
    print(f"total_mw = {total * 1e3:.2f}")
    print(f"lane_power_mw = {lane_power * 1e3:.2f}")


def split(lane_run, folder):
    figures = lane_figures(lane_run)
    volts = supply_volts(lane_run / "header.spice")
    window = payload_window(figures["bits"])
    t_stop = window[1] + STOP_MARGIN

    init = lane_run.parents[2] / "spice" / ".spiceinit"
    if not init.exists():
        raise SplitError(f"{init} is missing; ngspice needs the lane run's start-up file")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, folder / ".spiceinit")

    text, lane_sources, demux_sources, bench = split_deck(lane_run, folder, figures, t_stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    vectors = spice.simulate(folder, "power", text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    rows, total = power_table(vectors, lane_sources, demux_sources, bench, volts, window)
    report(rows, total, figures["power_w"], folder)
    print(f"window_start_ns = {window[0] * 1e9:.3f}")
    print(f"window_stop_ns = {window[1] * 1e9:.3f}")
    print(f"stop_ns = {t_stop * 1e9:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    found = mismatches(rows, total, figures["power_w"])
    if found:
        raise SplitError("; ".join(found))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.docgen.power_split")
    parser.add_argument("lane_run", type=Path, help="folder of a lane run at one corner (spec/lane/CORNER)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "power-split", help="run folder")
    args = parser.parse_args(argv)
    lane_run, folder = args.lane_run.resolve(), args.out.resolve()
    if folder == lane_run:
        print("error: the run folder must differ from the lane run's", file=sys.stderr)
        return 2
    try:
        split(lane_run, folder)
    except (SplitError, spice.BenchError, measure.MeasureError, raw.RawError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
