import subprocess
from pathlib import Path

from snorx.model.logic import Logic

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "tests" / "logic" / "word_tb.sv"
FIELDS = ("phase_sel", "dac_code", "ready", "cal_fail", "search_timeout", "in_burst", "locked",
          "reg_rdata", "data128")


class RtlError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RtlError(f"no SystemVerilog in {ROOT / 'rtl'}")
    return files


def word_fields(word):
    """(flags, data128, write, address): write is None or (address, value), address the register read back."""
    flags, data = word[0], word[1]
    write = word[2] if len(word) > 2 else None
    address = word[3] if len(word) > 3 else (write[0] if write else 0)
    return flags, data, write, address


def run(words, folder):
    """Per-word outputs of the RTL on Icarus, one dict a word, taken just after each rising clk_word edge."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stimulus, outputs, binary = folder / "stimulus.txt", folder / "outputs.txt", folder / "word_tb.vvp"

    lines = []
    for word in words:
        flags, data, write, address = word_fields(word)
        we, value = (1, write[1]) if write else (0, 0)
        if write:
            address = write[0]
        lines.append(f"{flags:02x} {data:032x} {we:x} {address:x} {value:08x}\n")
    stimulus.write_text("".join(lines))
    outputs.unlink(missing_ok=True)

    compile_ = subprocess.run(["iverilog", "-g2012", "-s", "word_tb", "-o", str(binary), str(TESTBENCH),
                               *map(str, sources())], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise RtlError(f"iverilog failed:\n{compile_.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+outputs={outputs}"],
                                capture_output=True, text=True, cwd=folder)
    if simulation.returncode != 0 or "ERROR" in simulation.stdout:
        raise RtlError(f"vvp failed:\n{simulation.stdout}\n{simulation.stderr}")

    results = []
    for line in outputs.read_text().splitlines():
        values = line.split()
        if len(values) != len(FIELDS) or any(c in "xzXZ" for c in "".join(values)):
            raise RtlError(f"unreadable or unknown output line {len(results)}: {line!r}")
        results.append({name: int(value, 16) if name in ("phase_sel", "dac_code", "reg_rdata", "data128")
                        else bool(int(value)) for name, value in zip(FIELDS, values)})
    if len(results) != len(words):
        raise RtlError(f"{len(results)} output words for {len(words)} stimulus words")
    return results


def expected(words):
    """The reference's outputs for the same words, in the form run() gives."""
    logic = Logic()
    results = []
    for word in words:
        flags, data, write, address = word_fields(word)
        if write:
            logic.write(*write)
            address = write[0]
        out = logic.step(flags, data.bit_count(), data)
        results.append({"phase_sel": out.phase_sel, "dac_code": out.dac_code, "ready": out.ready,
                        "cal_fail": out.cal_fail, "search_timeout": out.search_timeout,
                        "in_burst": out.in_burst, "locked": out.locked,
                        "reg_rdata": logic.read(address), "data128": data})
    return results


def mismatches(words, folder):
    """(word, field, rtl, reference) for every output where the RTL and the reference differ."""
    found = []
    for index, (rtl, reference) in enumerate(zip(run(words, folder), expected(words))):
        for name in FIELDS:
            if rtl[name] != reference[name]:
                found.append((index, name, rtl[name], reference[name]))
    return found
