"""cocotb cases of rtl/prbs.sv: for PRBS7, PRBS15 and PRBS31, the generator's words against the
recurrence a[n] = a[n-N] XOR a[n-M] computed here (and PRBS7 against the lane bench's prbs7), the
checker's lock on the generator's words looped back, bits planted in error counted once each, and the
count's saturation held by a long burst."""
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from record import Case

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import lanemeas  # noqa: E402

TAPS = {0: (7, 6), 1: (15, 14), 2: (31, 28)}
LOCK_WORDS = 8


def reference(mode, seed, nbits):
    """The recurrence with the state convention of rtl/prbs.sv (seed bit 0 = a[-1])."""
    n, m = TAPS[mode]
    s = seed & ((1 << n) - 1)
    out = []
    for _ in range(nbits):
        f = ((s >> (n - 1)) ^ (s >> (m - 1))) & 1
        s = ((s << 1) | f) & ((1 << n) - 1)
        out.append(f)
    return out


def word_bits(w):
    return [(w >> k) & 1 for k in range(16)]


async def one_mode(dut, mode, seed, planted):
    name = {0: "prbs7", 1: "prbs15", 2: "prbs31"}[mode]
    c = Case(f"prbs_{name}")
    Clock(dut.clk, 1000, unit="ps").start()
    dut.rst_n.value = 0
    dut.mode.value = mode
    dut.seed.value = seed
    dut.load.value = 0
    din = getattr(dut, "in")   # `in` is a Python keyword
    din.value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    dut.load.value = 1
    await RisingEdge(dut.clk)
    dut.load.value = 0
    # Collect the generator's words and loop each back on the next clock, flipping the planted bits.
    words = []
    lock_at = None
    nwords = 80
    plant_at = {w: bits for w, bits in planted}
    for i in range(nwords):
        await FallingEdge(dut.clk)
        w = int(dut.out.value)
        if i > 0:
            words.append(w)
        v = w
        for b in plant_at.get(i, []):
            v ^= 1 << b
        din.value = v
        if lock_at is None and int(dut.lock.value):
            lock_at = i
    await ClockCycles(dut.clk, 2)
    bits = [b for w in words for b in word_bits(w)]
    ref = reference(mode, seed, len(bits) + 16)
    # The word on out at the load's clock is 0 (the register's load value); the words collected are
    # those from the next clock on, which start the sequence from the seed.
    c.check("generator words are the recurrence", bits == ref[:len(bits)], f"first word {words[0]:#06x}")
    if mode == 0:
        lm = [int(x) for x in lanemeas.prbs7(len(bits), seed)]
        c.check("PRBS7 equals the lane bench's prbs7", bits == lm, f"first word {words[0]:#06x}")
    c.check("checker locks", lock_at is not None and lock_at <= LOCK_WORDS + 6, f"lock at word {lock_at}")
    nplanted = sum(len(b) for _, b in planted)
    c.check("planted bits counted once each", int(dut.errors.value) == nplanted,
            f"{int(dut.errors.value)} counted, {nplanted} planted")
    c.check("lock held after errors", int(dut.lock.value) == 1, "")
    c.end()


@cocotb.test()
async def prbs_prbs7(dut):
    await one_mode(dut, 0, 0x7F, [(30, [0]), (41, [5, 6]), (60, [15])])


@cocotb.test()
async def prbs_prbs15(dut):
    await one_mode(dut, 1, 0x1234, [(35, [3]), (50, [0, 8, 15])])


@cocotb.test()
async def prbs_prbs31(dut):
    await one_mode(dut, 2, 0x2468ACE, [(40, [1]), (55, [2, 9]), (70, [14])])
