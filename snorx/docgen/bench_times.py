"""Table of make bench-times: each bench's CPU and wall time at each corner, and its ngspice runs.

Reads CORNER.txt (one /usr/bin/time line a bench) and every cpu_times.tsv under BENCH.CORNER/, which
snorx.benches.spice.simulate appends to; prints a Markdown table and writes it to table.md in the same folder.
"""
import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\S+) (\S+) ([\d.]+) s user ([\d.]+) s system ([\d.]+) s wall exit (\d+)$")


class TimesError(Exception):
    pass


def bench_lines(path):
    """{(bench, corner): (cpu_s, wall_s, exit)} from one corner's time file; a line not understood is an error."""
    times = {}
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found:
            # /usr/bin/time puts "Command exited with non-zero status N" before its line
            if line.startswith("Command exited with non-zero status"):
                continue
            raise TimesError(f"{path}:{number}: not a time line: {line!r}")
        bench, corner, user, system, wall, code = found.groups()
        times[bench, corner] = (float(user) + float(system), float(wall), int(code))
    return times


def sub_runs(folder):
    """[(name, cpu_s, wall_s)] of the ngspice runs under one bench run's folder, summed over samples."""
    runs = {}
    for path in sorted(Path(folder).rglob("cpu_times.tsv")):
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            words = line.split("\t")
            if len(words) != 3:
                raise TimesError(f"{path}:{number}: not name, CPU and wall: {line!r}")
            name, cpu, wall = words[0], float(words[1]), float(words[2])
            count, total_cpu, total_wall = runs.get(name, (0, 0.0, 0.0))
            runs[name] = (count + 1, total_cpu + cpu, total_wall + wall)
    return [(name, *values) for name, values in runs.items()]


def table(out, corners):
    out = Path(out)
    rows = ["| bench | corner | CPU s | wall s | exit | ngspice runs (count, CPU s) |", "|---|---|---:|---:|---:|---|"]
    totals = {}
    for corner in corners:
        path = out / f"{corner}.txt"
        if not path.exists():
            raise TimesError(f"{path} is missing: no bench was timed at {corner}")
        for (bench, at), (cpu, wall, code) in bench_lines(path).items():
            runs = sub_runs(out / f"{bench}.{at}")
            listed = "; ".join(f"{name} {count} x, {run_cpu:.0f}" for name, count, run_cpu, _ in runs) or "none"
            rows.append(f"| {bench} | {at} | {cpu:.0f} | {wall:.0f} | {code} | {listed} |")
            total_cpu, total_wall = totals.get(at, (0.0, 0.0))
            totals[at] = (total_cpu + cpu, total_wall + wall)
    for at, (cpu, wall) in totals.items():
        rows.append(f"| all | {at} | {cpu:.0f} | {wall:.0f} | | |")
    text = "\n".join(rows) + "\n"
    (out / "table.md").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.docgen.bench_times")
    parser.add_argument("out", help="the folder of make bench-times")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        print(table(args.out, args.corners), end="")
    except (TimesError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
