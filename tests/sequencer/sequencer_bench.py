# ------------------------------------------------------------------
# sequencer_bench.py: self-checking cocotb bench of the sequencer
# ------------------------------------------------------------------

import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

SLOT_PS = 2500
HIGH_PS = 2400
ACTION_PS = 700
SAMPLE_PS = 1250
PATHS = 8
CAPS = 8

WRITE_SLOTS = (2, 3, 4, 5, 6)
READ_SLOTS = (7, 0, 1)


def effective_code(code):
    return min(max(code, 1), 8)


def one_hot(index):
    return 0 if index is None else 1 << index


def selected(byte):
    return [cap for cap in range(CAPS) if byte >> cap & 1]


# ------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------

class Reference:
    """Pointers of the eight paths and the token held by every cap."""

    def __init__(self):
        self.in_reset = True
        self.clear()

    def clear(self):
        self.write = [None] * PATHS
        self.read = [None] * PATHS
        self.frame = [-1] * PATHS
        self.read_code = [None] * PATHS
        self.bank = [[None] * CAPS for _ in range(PATHS)]

    def assert_reset(self):
        self.in_reset = True
        self.clear()

    def release_reset(self):
        self.in_reset = False

    def rise(self, phase, code):
        if self.in_reset:
            return

        path = phase
        self.frame[path] += 1
        self.write[path] = self.frame[path] % CAPS

        # ph[k] also loads the read pointer of path k - 4
        path = (phase - 4) % PATHS
        if self.write[path] is not None:
            delay = effective_code(code)
            self.read[path] = (self.write[path] - delay + 1) % CAPS
            self.read_code[path] = delay


# ------------------------------------------------------------------
# Checker
# ------------------------------------------------------------------

class Checker:
    """Compares the selects with the model once per slot."""

    def __init__(self, dut, reference, log):
        self.dut = dut
        self.reference = reference
        self.log = log
        self.failures = {}
        self.unknown_outputs = 0
        self.tokens_read = 0
        self.last_write = [None] * PATHS
        self.last_read = [None] * PATHS

    def fail(self, kind, message):
        self.failures[kind] = self.failures.get(kind, 0) + 1
        if self.failures[kind] <= 5:
            self.log.error("%s: %s", kind, message)

    def total_failures(self):
        return sum(self.failures.values())

    def forget_windows(self):
        self.last_write = [None] * PATHS
        self.last_read = [None] * PATHS

    def read_bus(self, name):
        text = str(getattr(self.dut, name).value)
        unknown = sum(1 for bit in text if bit not in "01")
        if unknown:
            self.unknown_outputs += unknown
            self.fail("unknown", f"{name} {text} at {get_sim_time('ns')} ns")
        value = int("".join(bit if bit in "01" else "0" for bit in text), 2)
        known = []
        for path in range(PATHS):
            field = text[len(text) - 8 * (path + 1):len(text) - 8 * path]
            known.append(all(bit in "01" for bit in field))
        return value, known

    def sample(self, slot, where):
        ref = self.reference
        selw, selw_known = self.read_bus("selw")
        selr, selr_known = self.read_bus("selr")

        for path in range(PATHS):
            write_byte = selw >> 8 * path & 0xFF
            read_byte = selr >> 8 * path & 0xFF
            relative = (slot - path) % 8
            in_write = relative in WRITE_SLOTS
            in_read = relative in READ_SLOTS
            tag = f"{where} path {path} slot {relative}"

            # pointers against the model
            if not selw_known[path] or write_byte != one_hot(ref.write[path]):
                self.fail("write_pointer", f"{tag}: selw {write_byte:08b}, "
                          f"model cap {ref.write[path]}")
            if not selr_known[path] or read_byte != one_hot(ref.read[path]):
                self.fail("read_pointer", f"{tag}: selr {read_byte:08b}, "
                          f"model cap {ref.read[path]}")

            # gated selects
            gated_write = write_byte if in_write else 0
            gated_read = read_byte if in_read else 0
            if gated_write & gated_read:
                self.fail("write_read_overlap", f"{tag}: cap written and read at once")

            if ref.in_reset:
                if write_byte or read_byte:
                    self.fail("reset", f"{tag}: select left on in reset")
                continue

            # one cap per window once the pipeline has filled
            if in_write and ref.write[path] is not None and len(selected(gated_write)) != 1:
                self.fail("write_one_hot", f"{tag}: selw {gated_write:08b} in the write window")
            if in_read and ref.read[path] is not None and len(selected(gated_read)) != 1:
                self.fail("read_one_hot", f"{tag}: selr {gated_read:08b} in the read window")

            # selects hold still while their window is open
            if in_write:
                if relative != WRITE_SLOTS[0] and self.last_write[path] not in (None, write_byte):
                    self.fail("write_moved", f"{tag}: selw moved inside the write window")
                self.last_write[path] = write_byte
            else:
                self.last_write[path] = None
            if in_read:
                if relative != READ_SLOTS[0] and self.last_read[path] not in (None, read_byte):
                    self.fail("read_moved", f"{tag}: selr moved inside the read window")
                self.last_read[path] = read_byte
            else:
                self.last_read[path] = None

            # bank contents: write the frame number, read it back code frames later
            frame = ref.frame[path]
            if in_write:
                for cap in selected(gated_write):
                    ref.bank[path][cap] = frame
            if in_read and ref.read_code[path] is not None:
                end_frame = frame + 1 if relative == 7 else frame
                expected = end_frame - ref.read_code[path]
                caps = selected(gated_read)
                if expected >= 0 and len(caps) == 1:
                    self.tokens_read += 1
                    token = ref.bank[path][caps[0]]
                    if token != expected:
                        self.fail("delay", f"{tag}: read frame {token}, expected {expected} "
                                  f"(delay {ref.read_code[path]}, window ends frame {end_frame})")


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

class Bench:
    """Drives the phases slot by slot and applies scheduled actions."""

    def __init__(self, dut):
        self.dut = dut
        self.reference = Reference()
        self.checker = Checker(dut, self.reference, dut._log)
        self.slot_count = 0
        self.phases = 0
        self.code = 1
        self.dut.ph.value = 0
        self.dut.code.value = self.code
        self.dut.rst_n.value = 0

    def set_code(self, code):
        self.code = code
        self.dut.code.value = code

    def assert_reset(self):
        self.dut.rst_n.value = 0
        self.reference.assert_reset()
        self.checker.forget_windows()

    def release_reset(self):
        self.dut.rst_n.value = 1
        self.reference.release_reset()
        self.checker.forget_windows()

    async def run(self, slots, actions=None):
        """Runs whole slots. actions maps a slot index (from the start of
        this call) to callables applied 700 ps into that slot."""
        actions = actions or {}
        for index in range(slots):
            slot = self.slot_count % 8
            frame = self.slot_count // 8

            self.phases |= 1 << slot
            self.dut.ph.value = self.phases
            self.reference.rise(slot, self.code)
            await Timer(ACTION_PS, unit="ps")

            for action in actions.get(index, ()):
                action()
            await Timer(SAMPLE_PS - ACTION_PS, unit="ps")

            self.checker.sample(slot, f"frame {frame}")
            await Timer(HIGH_PS - SAMPLE_PS, unit="ps")

            self.phases &= ~(1 << slot)
            self.dut.ph.value = self.phases
            await Timer(SLOT_PS - HIGH_PS, unit="ps")
            self.slot_count += 1

    def record(self, name):
        checker = self.checker
        path = os.environ.get("SEQUENCER_RESULTS")
        if not path:
            raise RuntimeError("SEQUENCER_RESULTS is not set")
        with open(path, "a") as results:
            results.write(json.dumps({
                "test": name,
                "failures": checker.total_failures(),
                "unknown_outputs": checker.unknown_outputs,
                "by_kind": checker.failures,
                "slots": self.slot_count,
                "tokens_read": checker.tokens_read,
            }) + "\n")
        if checker.total_failures():
            self.dut._log.warning("%d failed checks: %s", checker.total_failures(), checker.failures)


# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------

@cocotb.test()
async def reset(dut):
    bench = Bench(dut)
    await Timer(SLOT_PS, unit="ps")

    # held in reset for two frames, then released mid-frame
    bench.set_code(3)
    await bench.run(16)
    await bench.run(8 * 14, {3: [bench.release_reset]})

    # asserted while ph[5] is high, then released before ph[0]
    await bench.run(8 * 2, {5: [bench.assert_reset]})
    await bench.run(8 * 14, {7: [bench.release_reset]})

    # one-slot pulse across the rise of ph[3]
    await bench.run(8 * 14, {2: [bench.assert_reset], 3: [bench.release_reset]})
    bench.record("reset")


@cocotb.test()
async def every_code(dut):
    bench = Bench(dut)
    await Timer(SLOT_PS, unit="ps")

    for code in range(16):
        restart = {0: [bench.assert_reset, lambda c=code: bench.set_code(c)],
                   4: [bench.release_reset]}
        await bench.run(8, restart)
        await bench.run(8 * 20)
    bench.record("every_code")


@cocotb.test()
async def code_changes(dut):
    bench = Bench(dut)
    await Timer(SLOT_PS, unit="ps")
    await bench.run(8, {2: [bench.release_reset]})

    # changes fall in every slot, so each path sees them at every
    # distance from its read-pointer load
    schedule = [(1, 12), (4, 13), (8, 11), (2, 14), (0, 12), (15, 10),
                (6, 13), (9, 12), (1, 11), (8, 15), (5, 12), (3, 9),
                (7, 14), (1, 10), (8, 12), (4, 16)]
    for step, (code, frames) in enumerate(schedule):
        change = {(3 + 5 * step) % 8: [lambda c=code: bench.set_code(c)]}
        await bench.run(8 * frames, change)
    bench.record("code_changes")
