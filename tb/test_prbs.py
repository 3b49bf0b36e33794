"""cocotb cases of rtl/prbs.sv (one lane, LANES = 1; generator and checker on one clock): for PRBS7,
PRBS15 and PRBS31, the generator's words against the recurrence a[n] = a[n-N] XOR a[n-M] computed here
(and PRBS7 against the lane bench's prbs7), the checker's lock on the generator's words looped back, bits
planted in error counted once each; and a change of mode with no load, from PRBS31 to PRBS7 at a state
whose low 7 bits are zero (a state that, cut to PRBS7's 7 bits and kept, sends zeros for ever): the
generator reloads its seed and sends PRBS7 from it."""
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Edge, FallingEdge, RisingEdge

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


async def start(dut, mode, seed):
    """Both clocks from one clock (the generator's clk and the checker's ck_chk), reset, and the inputs."""
    Clock(dut.clk, 1000, unit="ps").start()
    cocotb.start_soon(follow(dut))
    dut.rst_n.value = 0
    dut.rst_chk_n.value = 0
    dut.mode.value = mode
    dut.chk_mode.value = mode
    dut.seed.value = seed
    dut.load.value = 0
    dut.chk_load.value = 0
    getattr(dut, "in").value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    dut.rst_chk_n.value = 1


async def follow(dut):
    """ck_chk as a copy of clk (the same edges)."""
    while True:
        await Edge(dut.clk)
        dut.ck_chk.value = dut.clk.value


async def load_both(dut):
    """One clock of load on the generator and the checker together (the seed in, the hunt restarted)."""
    await RisingEdge(dut.clk)
    dut.load.value = 1
    dut.chk_load.value = 1
    await RisingEdge(dut.clk)
    dut.load.value = 0
    dut.chk_load.value = 0


async def one_mode(dut, mode, seed, planted):
    name = {0: "prbs7", 1: "prbs15", 2: "prbs31"}[mode]
    c = Case(f"prbs_{name}")
    await start(dut, mode, seed)
    din = getattr(dut, "in")   # `in` is a Python keyword
    await load_both(dut)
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
    # The restart (the load) clears the hunt on its edge and the next, then LOCK_WORDS clean words: the
    # lock shows at word LOCK_WORDS + 3 of this loop (+ 4 for PRBS31, whose first prediction after the
    # load still reads state bits from before it); one word sooner would be a hunt that took a word
    # from before the restart (rtl/prbs.sv, Restart).
    want = LOCK_WORDS + (4 if mode == 2 else 3)
    c.check("checker locks", lock_at == want, f"lock at word {lock_at} (expected {want})")
    nplanted = sum(len(b) for _, b in planted)
    c.check("planted bits counted once each", int(dut.errors.value) == nplanted,
            f"{int(dut.errors.value)} counted, {nplanted} planted")
    c.check("lock held after errors", int(dut.lock.value) == 1, "")
    # A restart of the checker alone (chk_load over one edge) while clean words loop back: its lock
    # falls on the load's edge E0 (chk_load set at falling edge 0) and comes back after the words
    # received after that edge only (E0 and E1 cleared, then LOCK_WORDS decisions, E2 .. E9): it shows
    # at falling edge LOCK_WORDS + 2. A hunt that took the word received before the restart (cleared on
    # E0 alone) would show it one word sooner.
    relock = None
    for i in range(LOCK_WORDS + 8):
        await FallingEdge(dut.clk)
        din.value = int(dut.out.value)
        dut.chk_load.value = 1 if i == 0 else 0
        if i > 0 and relock is None and int(dut.lock.value):
            relock = i
    c.check("a restart while locked: lock again after LOCK_WORDS + 2 words", relock == LOCK_WORDS + 2,
            f"lock at falling edge {relock} after the load")
    c.check("a restart clears the count", int(dut.errors.value) == 0, int(dut.errors.value))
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


def state_after(mode, seed, nwords):
    """The generator's state (rtl/prbs.sv's convention) after nwords words from `seed`."""
    n, m = TAPS[mode]
    mask = (1 << n) - 1
    s = seed & mask
    for _ in range(16 * nwords):
        f = ((s >> (n - 1)) ^ (s >> (m - 1))) & 1
        s = ((s << 1) | f) & mask
    return s


@cocotb.test()
async def prbs_mode_change(dut):
    """PRBS31 from a seed; the mode is written to PRBS7 (no load) at the edge after K words, with K chosen
    so that the state the PRBS7 network would first take, K + 1 words from the seed (the network follows
    the generator's copy of the mode, a clock after the write), has its low 7 bits 0. The words after
    the change must be PRBS7 from the seed's 7 bits (0x2468ACE & 0x7F = 0x4E), never zeros."""
    c = Case("prbs_mode_change")
    seed = 0x2468ACE
    k = next(w for w in range(1, 4000) if state_after(2, seed, w + 1) & 0x7F == 0)
    c.check("a PRBS31 state with its low 7 bits zero found", state_after(2, seed, k + 1) & 0x7F == 0 and
            state_after(2, seed, k + 1) != 0, f"after {k + 1} words: {state_after(2, seed, k + 1):#x}")
    await start(dut, 2, seed)
    await RisingEdge(dut.clk)
    dut.load.value = 1
    await RisingEdge(dut.clk)
    dut.load.value = 0
    # the state after the load's edge is the seed; after k more edges it is state_after(2, seed, k).
    words31 = []
    for _ in range(k):
        await FallingEdge(dut.clk)
        words31.append(int(dut.out.value))
        await RisingEdge(dut.clk)
    # now the state is state_after(2, seed, k): change the mode for the next edge
    await FallingEdge(dut.clk)
    dut.mode.value = 0
    dut.chk_mode.value = 0
    din = getattr(dut, "in")
    words7, lock_at = [], None
    for i in range(40):
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        words7.append(int(dut.out.value))
        din.value = words7[-1]       # the generator's words looped back into the checker
        if lock_at is None and int(dut.lock.value):
            lock_at = i
    bits31 = [b for w in words31[1:] for b in word_bits(w)]
    c.check("PRBS31 before the change", bits31 == reference(2, seed, len(bits31)), "")
    # the change's edge reloads (out 0 on it); the words after it are PRBS7 from the seed
    bits7 = [b for w in words7[1:] for b in word_bits(w)]
    c.check("the word on the change's edge is the reload's 0", words7[0] == 0, f"{words7[0]:#06x}")
    c.check("PRBS7 from the seed after the change, not zeros", bits7 == reference(0, seed, len(bits7)) and
            any(bits7), f"first words {[hex(w) for w in words7[:4]]}")
    # the checker, restarted by its change of mode (c_mode takes it on the edge after the write, with the
    # generator's reload), hunts the PRBS7 words and locks with no error counted
    c.check("the checker locks on PRBS7 after the change of mode", lock_at is not None and
            lock_at <= LOCK_WORDS + 4, f"lock at word {lock_at}")
    c.check("no error counted after the change of mode", int(dut.errors.value) == 0, int(dut.errors.value))
    c.end()


@cocotb.test()
async def prbs_count_saturates(dut):
    """The error count's add across its byte carry and into saturation: after lock on PRBS7, words
    looped back with a known number of bits flipped (the low bits of the word); the count is read
    against the sum at 255 -> 258 (a carry out of the low byte with a low byte that is not zero),
    at 65522 (just below the top) and at 16'hFFFF after the sum passes it, held there."""
    c = Case("prbs_count_saturates")
    await start(dut, 0, 0x7F)
    din = getattr(dut, "in")
    await load_both(dut)
    # (words, bits flipped a word): 240, 255, 258, then 16 a word to 65522, then past the top
    plan = [(LOCK_WORDS + 8, 0), (15, 16), (1, 15), (1, 3), (4079, 16), (1, 16), (4, 16)]
    reads = {}
    total, i = 0, 0
    for step, (n, flips) in enumerate(plan):
        for _ in range(n):
            await FallingEdge(dut.clk)
            w = int(dut.out.value)
            din.value = w ^ ((1 << flips) - 1) if i > 0 else w
            i += 1
            total += flips
        # the count follows the words by three clocks: read it then, with the words clean meanwhile
        if total in (258, 65522) or step == len(plan) - 1:
            for _ in range(5):
                await FallingEdge(dut.clk)
                din.value = int(dut.out.value)
                i += 1
            reads[total] = int(dut.errors.value)
    c.check("locked before the errors", int(dut.lock.value) == 1, "")
    c.check("258 after 240 + 15 + 3 (the carry out of the low byte)", reads.get(258) == 258, reads.get(258))
    c.check("65522 just below the top", reads.get(65522) == 65522, reads.get(65522))
    c.check("16'hFFFF once the sum passes it, and held", total > 0xFFFF and reads.get(total) == 0xFFFF,
            f"{reads.get(total)} after a sum of {total}")
    c.end()
