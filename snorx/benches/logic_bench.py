import argparse
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "logic"
TOP = "snorx_logic"


class BenchError(Exception):
    pass


def run_cases(folder, testcase=None):
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {ROOT / 'rtl'}")
    report = folder / "figures.jsonl"
    report.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim", timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True)
    # the runner hands its own sys.path to the simulator's Python
    for entry in (str(CASES), str(ROOT)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    runner.test(hdl_toplevel=TOP, test_module="bench_cases", test_dir=folder, build_dir=folder / "sim",
                results_xml=str(results), testcase=testcase, seed=1,
                extra_env={"LOGIC_BENCH_REPORT": str(report)},
                log_file=folder / "cocotb.log")
    if not results.exists():
        raise BenchError(f"the cocotb run left no {results}")
    return results, report


def read_results(results):
    cases, failing = 0, []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        cases += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failing.append(case.get("name"))
    if cases == 0:
        raise BenchError(f"{results} lists no case")
    return cases, failing


def read_figures(report):
    if not report.exists():
        raise BenchError("no case reported its figures")
    figures = {}
    for line in report.read_text().splitlines():
        for name, value in json.loads(line).items():
            if name == "reset_unknowns":
                figures[name] = figures.get(name, 0) + value
            else:
                figures[name] = max(figures.get(name, value), value)
    if "reset_unknowns" not in figures:
        raise BenchError("no case counted the unknown outputs after reset")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb cases of the logic on Icarus, closed around the model")
    parser.add_argument("folder", nargs="?", help="build folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--case", help="run only these cases, comma-separated")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results, report = run_cases(folder, args.case)
        cases, failing = read_results(results)
        figures = read_figures(report)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {len(failing)}")
    print(f"cases = {cases}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    for name in failing:
        print(f"failing case: {name}", file=sys.stderr)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(part.ru_utime + part.ru_stime for part in usage)
    print(f"logic bench: {cases} cases in {cpu:.0f} CPU seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
