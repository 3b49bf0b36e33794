"""cocotb case of rtl/snap_cdc.sv (W = 16, STALL = 64): a status word carried between two clocks of
unrelated periods (source 1013 ps, destination 1000 ps, so the phase between them walks over every
value), the source's word a counter in its low byte and its complement in its high byte, stepping on
every source clock. Every word the destination shows must be one word of the source (the two bytes
complements), 0 before the first answer, never older than the one before it, and never more than 12
source clocks old (a word every 4 to 6 clocks of each side); with the source's clock stopped, `stalled`
rises after STALL destination clocks and not before, and falls once the source runs again. A zero-delay
simulation cannot show a word caught while it changes: that the handshake never samples `hold` while it
changes is the module's construction (rtl/snap_cdc.sv) and its timing statement, not this case's.
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from record import Case

SRC_PS, DST_PS, STALL = 1013, 1000, 64


class SrcClock:
    """The source clock, which can be stopped and started again."""

    def __init__(self, sig, period):
        self.sig, self.period, self.running, self.edges = sig, period, True, 0

    async def run(self):
        self.sig.value = 0
        while True:
            await Timer(self.period // 2, unit="ps")
            if self.running:
                self.sig.value = 1
                self.edges += 1
            await Timer(self.period - self.period // 2, unit="ps")
            self.sig.value = 0


@cocotb.test()
async def snap_words_and_stall(dut):
    c = Case("snap_words_and_stall")
    Clock(dut.ck_d, DST_PS, unit="ps").start()
    src = SrcClock(dut.ck_s, SRC_PS)
    cocotb.start_soon(src.run())
    cnt = {"v": 0}

    async def count():
        # the source word: counter low byte, complement high byte, a new one after every source edge
        while True:
            await RisingEdge(dut.ck_s)
            await FallingEdge(dut.ck_s)
            cnt["v"] = (cnt["v"] + 1) & 0xFF
            dut.din.value = cnt["v"] | ((~cnt["v"] & 0xFF) << 8)

    dut.din.value = 0xFF00
    dut.rst_s_n.value = 0
    dut.rst_d_n.value = 0
    await ClockCycles(dut.ck_d, 4)
    c.check("dout 0 in reset", int(dut.dout.value) == 0, f"{int(dut.dout.value):#06x}")
    dut.rst_s_n.value = 1
    dut.rst_d_n.value = 1
    cocotb.start_soon(count())
    seen, bad, back, old, prev = 0, [], [], [], None
    for _ in range(3000):
        await FallingEdge(dut.ck_d)
        v = int(dut.dout.value)
        if v == 0:
            c.check("dout 0 only before the first answer", prev is None, "")
            continue
        lo, hi = v & 0xFF, v >> 8
        if hi != (~lo & 0xFF):
            bad.append(hex(v))
            continue
        age = (cnt["v"] - lo) & 0xFF
        if age > 12:
            old.append((lo, cnt["v"]))
        if prev is not None and lo != prev:
            seen += 1
            if ((lo - prev) & 0xFF) > 12:
                back.append((prev, lo))
        prev = lo
    c.check("every word shown is one source word (its bytes complements)", not bad, bad[:4])
    c.check("no word older than the one before it", not back, back[:4])
    c.check("no word older than 12 source clocks", not old, old[:4])
    c.check("a new word every 4 to 6 destination clocks", 3000 / 7 < seen < 3000 / 3, seen)
    c.check("not stalled while the source runs", int(dut.stalled.value) == 0, "")
    # the source's clock stopped: stalled after STALL destination clocks, not before
    src.running = False
    await ClockCycles(dut.ck_d, STALL - 8)
    c.check("not stalled STALL - 8 clocks after the source stopped", int(dut.stalled.value) == 0, "")
    await ClockCycles(dut.ck_d, 16)
    c.check("stalled STALL + 8 clocks after the source stopped", int(dut.stalled.value) == 1, "")
    src.running = True
    await ClockCycles(dut.ck_d, 12)
    c.check("not stalled once the source runs again", int(dut.stalled.value) == 0, "")
    c.end()
