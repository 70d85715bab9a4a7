import json
import os

from cocotb.triggers import Timer

from snorx import model
from snorx.model.logic import Logic, REG_CODES, WORD_BITS

# 1.289 GHz cycles of the divider chain, 16 to a word, counted from the rising clk_word edge
CYCLE_PS = 776
REGISTER_CYCLE = 2
FLAG_CLR_CYCLE = 4
FLAG_SET_CYCLE = 5
FIRST_LOAD_CYCLE = 4
FALL_CYCLE = 8
SECOND_LOAD_CYCLE = 12
WORD_CYCLES = 16
FIRST_RISE_CYCLES = 5
SAMPLE_PS = 100

OUTPUTS = ("phase_sel", "dac_code", "ready", "cal_fail", "search_timeout", "in_burst", "locked",
           "reg_rdata", "data128")
ACQUISITION_WORDS = 32


class Mismatch(AssertionError):
    pass


def read(signal):
    """Integer value of a signal, or None when any bit is x or z."""
    value = signal.value
    return int(value) if value.is_resolvable else None


def unknown_bits(signal):
    return sum(1 for bit in str(signal.value) if bit not in "01")


def report(name, value):
    """Append a figure for the command bench."""
    path = os.environ.get("LOGIC_BENCH_REPORT")
    if path:
        with open(path, "a") as stream:
            stream.write(json.dumps({name: value}) + "\n")


def edge_position(params, burst, word=None):
    """Edge centre of a burst at the samplers, in steps from sampler 0 (flag k marks k to k + 1).

    Taken at the burst's start, or at the start of `word` once the frequency offset has moved it.
    """
    t_0 = model.sampling_phases(params)[0]
    t_edge = burst.t_start + model.latency(params, burst.vppd)
    if word is not None:
        bits = max(0.0, (word * WORD_BITS * model.UI - burst.t_start) / burst.ui)
        t_edge += bits * (burst.ui - model.UI)
    return ((t_edge - t_0) % model.UI) / model.STEP


def arrival(params, word, phase, vppd, **options):
    """A burst starting in `word` whose edges centre between samplers `phase` and `phase` + 1."""
    t_0 = model.sampling_phases(params)[0]
    latency = model.latency(params, vppd)
    phase_ui = ((t_0 + (phase + 0.5) * model.STEP - latency) / model.UI) % 1.0
    return model.burst_at(word, phase_ui, vppd, **options)


def step_distance(phase, position):
    return abs((phase - position + 4) % 8 - 4)


def one_hot_phase(phase_sel):
    return phase_sel.bit_length() - 1 if phase_sel and phase_sel & (phase_sel - 1) == 0 else None


class Harness:
    def __init__(self, dut):
        self.dut = dut
        self.reference = None
        self.mismatches = []
        self.history = []
        self.word_index = 0

    def check(self, condition, message):
        if not condition:
            raise AssertionError(f"word {self.word_index}: {message}")

    def idle_inputs(self):
        dut = self.dut
        dut.flag.value = 0
        dut.data64.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0

    def count_unknown(self):
        dut = self.dut
        return sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS)

    async def hold_reset(self, cycles=4):
        """rst_n low holds the dividers, so clk_word stops low at once."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_word.value = 0
        self.idle_inputs()
        await Timer(cycles * CYCLE_PS, unit="ps")
        unknown = self.count_unknown()
        report("reset_unknowns", unknown)
        self.check(unknown == 0, f"{unknown} output bits unknown in reset")
        self.check(read(dut.phase_sel) == 1 and read(dut.dac_code) == 32, "reset codes are not phase 0, code 32")

    async def release_reset(self):
        """The divider chain restarts with rst_n, and the logic leaves reset at the second clk_word rise.

        clk_word first rises FIRST_RISE_CYCLES after rst_n, then runs whole words with flag_clr in each.
        Returns rst_sync_n as read just after each of the two rises.
        """
        dut = self.dut
        dut.rst_n.value = 1
        await Timer(FIRST_RISE_CYCLES * CYCLE_PS, unit="ps")
        dut.clk_word.value = 1
        await Timer(SAMPLE_PS, unit="ps")
        released = [read(dut.rst_sync_n)]
        await self.drive(0, 0, None, 0)
        released.append(read(dut.rst_sync_n))
        unknown = self.count_unknown()
        report("reset_unknowns", unknown)
        self.check(unknown == 0, f"{unknown} output bits unknown after reset")
        self.reference = Logic()
        return released

    async def reset(self):
        await self.hold_reset()
        await self.release_reset()

    async def drive(self, flags, data, write, address, flag_cycle=FLAG_SET_CYCLE, early_flags=0, early_cycle=1):
        """One word of the divider chain from SAMPLE_PS after a clk_word rise to SAMPLE_PS after the next.

        The flags standing at the last rise stay until flag_clr at FLAG_CLR_CYCLE, early_flags set before
        it are cleared unread, and `flags` set at flag_cycle are read at this word's rise.
        """
        if not FLAG_CLR_CYCLE < flag_cycle < WORD_CYCLES:
            raise ValueError(f"flags set at cycle {flag_cycle} are not between the clear and the next rise")
        if not 0 < early_cycle < FLAG_CLR_CYCLE:
            raise ValueError(f"early flags set at cycle {early_cycle} are not between the rise and the clear")
        dut = self.dut

        def set_early_flags():
            dut.flag.value = (read(dut.flag) or 0) | early_flags

        def clear_flags():
            dut.flag.value = 0

        def set_flags():
            dut.flag.value = flags

        def set_register():
            dut.reg_we.value = 1 if write else 0
            dut.reg_addr.value = write[0] if write else address
            dut.reg_wdata.value = write[1] if write else 0

        def first_load():
            dut.data64.value = data & ((1 << 64) - 1)

        def fall():
            dut.clk_word.value = 0

        def second_load():
            dut.data64.value = data >> 64

        def rise():
            dut.clk_word.value = 1

        events = [(FLAG_CLR_CYCLE, 1, clear_flags), (flag_cycle, 2, set_flags), (REGISTER_CYCLE, 3, set_register),
                  (FIRST_LOAD_CYCLE, 4, first_load), (FALL_CYCLE, 5, fall), (SECOND_LOAD_CYCLE, 6, second_load),
                  (WORD_CYCLES, 7, rise)]
        if early_flags:
            events.append((early_cycle, 0, set_early_flags))
        now = SAMPLE_PS
        for cycle, _, action in sorted(events, key=lambda event: event[:2]):
            if cycle * CYCLE_PS > now:
                await Timer(cycle * CYCLE_PS - now, unit="ps")
                now = cycle * CYCLE_PS
            action()
        await Timer(SAMPLE_PS, unit="ps")

    async def word(self, flags, data, write=None, address=REG_CODES, flag_cycle=FLAG_SET_CYCLE, early_flags=0,
                   early_cycle=1):
        """One clk_word cycle, the RTL's outputs checked against the reference just after its rising edge.

        The reference is given `flags` alone, because early_flags are cleared before the RTL can read them.
        """
        await self.drive(flags, data, write, address, flag_cycle, early_flags, early_cycle)
        return self.compare(flags, data, write, address)

    def compare(self, flags, data, write, address):
        dut = self.dut
        if write:
            self.reference.write(*write)
            address = write[0]
        expected = self.reference.step(flags, data.bit_count(), data)
        rtl = {name: read(getattr(dut, name)) for name in OUTPUTS}
        reference = {"phase_sel": expected.phase_sel, "dac_code": expected.dac_code,
                     "ready": int(expected.ready), "cal_fail": int(expected.cal_fail),
                     "search_timeout": int(expected.search_timeout), "in_burst": int(expected.in_burst),
                     "locked": int(expected.locked), "reg_rdata": self.reference.read(address),
                     "data128": data}
        for name in OUTPUTS:
            if rtl[name] != reference[name]:
                self.mismatches.append((self.word_index, name, rtl[name], reference[name]))
        self.check(rtl["phase_sel"] not in (None, 0), "phase_sel selects no phase")
        rtl["flags"] = flags
        self.history.append(rtl)
        self.word_index += 1
        return rtl

    def assert_matches_reference(self):
        if self.mismatches:
            first = ", ".join(f"word {w} {name} rtl {r} reference {e}" for w, name, r, e in self.mismatches[:5])
            raise Mismatch(f"{len(self.mismatches)} outputs differ from the reference: {first}")

    async def link_words(self, link, count, write_at=None, address=REG_CODES):
        """Closed loop: the model turns the outputs of the last word into this word's flags and data."""
        out = self.history[-1] if self.history else {"phase_sel": 1, "dac_code": 32}
        results = []
        for n in range(count):
            flags, data = link.word(out["phase_sel"], out["dac_code"])
            write = write_at.get(n) if write_at else None
            out = await self.word(flags, data, write, address)
            results.append(out)
        return results
