"""Tables of bench run times: make bench-times, one run at a time, and a sign-off run, all runs at once.

For make bench-times it reads CORNER.txt (one /usr/bin/time line a bench) and every cpu_times.tsv under
BENCH.CORNER/, which snorx.benches.spice.simulate appends to. For a sign-off run (--run) it reads the
bench_cpu.tsv that each bench run writes (its whole CPU and wall time, children included) and the
cpu_times.tsv beside it. Either table is printed in Markdown and written to table.md in the folder read.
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


def bench_run(path):
    """(CPU s, wall s) of one bench run from its bench_cpu.tsv."""
    words = Path(path).read_text().split()
    if len(words) != 2:
        raise TimesError(f"{path}: not CPU and wall: {' '.join(words)!r}")
    return float(words[0]), float(words[1])


def run_table(run):
    """Each bench of a sign-off run folder: its runs (corners and samples), their CPU, their longest wall time
    and the CPU of the ngspice runs inside them, by part of the run (spec, or a fault's folder)."""
    run = Path(run)
    benches = {}
    folders = {path.parent for name in ("bench_cpu.tsv", "cpu_times.tsv") for path in run.rglob(name)}
    if not folders:
        raise TimesError(f"{run} holds no bench run with a bench_cpu.tsv or cpu_times.tsv")
    for folder in sorted(folders):
        parts = folder.relative_to(run).parts
        if len(parts) < 3:
            raise TimesError(f"{folder} is not a bench run folder (PART/BENCH/CORNER)")
        key = ("/".join(parts[:-2]), parts[-2])
        spice_cpu = sum(cpu for _, _, cpu, _ in sub_runs(folder))
        recorded = folder / "bench_cpu.tsv"
        cpu, wall = bench_run(recorded) if recorded.exists() else (None, None)
        count, total, longest, total_spice, unrecorded = benches.get(key, (0, 0.0, 0.0, 0.0, 0))
        benches[key] = (count + 1, total + (cpu or 0.0), max(longest, wall or 0.0), total_spice + spice_cpu,
                        unrecorded + (cpu is None))
    rows = ["| part | bench | runs | CPU s | longest wall s | ngspice CPU s |", "|---|---|---:|---:|---:|---:|"]
    all_cpu = all_spice = 0.0
    for (part, bench), (count, total, longest, total_spice, unrecorded) in sorted(benches.items()):
        # a run without its own record (a bench that stopped early) counts its ngspice runs alone
        note = f" ({unrecorded} without a bench record)" if unrecorded else ""
        rows.append(f"| {part} | {bench} | {count}{note} | {total:.0f} | {longest:.0f} | {total_spice:.0f} |")
        all_cpu += total
        all_spice += total_spice
    rows.append(f"| all | | | {all_cpu:.0f} | | {all_spice:.0f} |")
    text = "\n".join(rows) + "\n"
    (run / "table.md").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.docgen.bench_times")
    parser.add_argument("out", help="the folder of make bench-times, or with --run a sign-off run's folder")
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--run", action="store_true", help="read a sign-off run's folder (build/signoff/NAME)")
    args = parser.parse_args(argv)
    try:
        if args.run:
            print(run_table(args.out), end="")
        elif not args.corners:
            raise TimesError("give the corners of make bench-times, or --run for a sign-off run")
        else:
            print(table(args.out, args.corners), end="")
    except (TimesError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
