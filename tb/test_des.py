"""cocotb cases of rtl/des8to16.sv: at each of the 16 word offsets of the serial stream against the
2 GHz b words (the bit offset 0..7 and the half-word phase), the training word, the alignment search,
the received words against those sent, and the latency, which must be the same at that offset after a
second search (deterministic); the figures (des_latency_ps, des8to16's share of the RX latency from the b
word that completes a word, and des_latency_first_ps, from its first b word) are the worst offset's.
Then the alignment's watchdog: a search on words with no training word raises align_timeout after
ALIGN_TIMEOUT (96) RX word clocks and not before; a search that finds its word leaves it low.

Timing model: ck2_rx rising edges n (n x 500 ps); inputs set at the falling edge before the edge that
samples them. The RX word clock ck1_rx toggles on every rising edge of ck2_rx (in the same time step, as
byte_top's divider gives it) and ph is its state before the edge: ph = 1 at the edges where ck1_rx
falls, where rx_word loads. A b word set before edge j is the demultiplexer's output launched on edge
j - 1 (its input time). The output time is the edge at which rx_word takes the word (an edge with
ph = 1); the RX word clock's next rising edge reads it, half a word clock later.
"""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from record import Case

CLK2_PS = 500
WORD_PS = 1000
TRAIN = 0xE4B1
ALIGN_TIMEOUT = 96


def serial_of(words):
    return [(w >> b) & 1 for w in words for b in range(16)]


async def divider(dut):
    """ck1_rx = ck2_rx halved, toggled on each rising edge; ph = ck1_rx (its value before the edge)."""
    dut.ck1_rx.value = 0
    dut.ph.value = 0
    state = 0
    while True:
        await RisingEdge(dut.ck2_rx)
        state ^= 1
        dut.ck1_rx.value = state
        dut.ph.value = state


async def send(dut, bits, clk, nwords_from, ndata, off, align_at=4):
    """Drive `bits` on b, 8 a ck2_rx edge; align goes high before the b word of index align_at. Returns
    (launch edge of each b word, [(edge that set rx_word, rx_word)], RX word clocks from align's rise to
    aligned, or None)."""
    launch, rx = [], []
    aligned_at, cleared = None, False
    nb = len(bits) // 8
    for j in range(nb + 8):
        await FallingEdge(dut.ck2_rx)
        n = clk["n"]
        # edge n - 1 had ph = 1 (ck1_rx fell on it, so it reads 0 now): rx_word was set on it
        if int(dut.ck1_rx.value) == 0 and n > 0:
            rx.append((n - 1, int(dut.rx_word.value)))
        chunk = bits[8 * j:8 * j + 8] if 8 * j + 8 <= len(bits) else [0] * 8
        dut.b.value = sum(bit << i for i, bit in enumerate(chunk))
        launch.append(n - 1)
        clk["n"] += 1
        if j > align_at and not int(dut.aligned.value):
            cleared = True          # the search's start cleared the last search's aligned
        if cleared and aligned_at is None and int(dut.aligned.value):
            aligned_at = (j - align_at) / 2
        if j == align_at:
            dut.align.value = 1
    return launch, rx, aligned_at


async def run_offset(dut, off, rng, clk, searches=2):
    """Training words then data at word offset `off`, the search `searches` times; for each search
    (aligned, latency from the completing b word in edges, from the first b word in edges, shift)."""
    # the search tests one shift at a time, 4 RX word clocks a shift that does not match (rtl/des8to16.sv):
    # the training words outlast its worst case
    ntrain, ndata = 80, 24
    results = []
    for _ in range(searches):
        data = [rng.randrange(1 << 16) for _ in range(ndata)]
        words = [TRAIN] * ntrain + data
        # A whole number of words a search, so that the next search sees the same link (the same
        # word offset against the b words and the word clock).
        bits = [rng.randrange(2) for _ in range(off)] + serial_of(words) + [0] * (64 - off)
        dut.align.value = 0
        launch, rx, took = await send(dut, bits, clk, ntrain, ndata, off)
        aligned = int(dut.aligned.value)
        vals = [v for _, v in rx]
        idx = next((i for i in range(len(vals)) if vals[i:i + ndata] == data), None)
        if idx is None:
            results.append((aligned, None, None, None, took))
            continue
        lat, first = set(), set()
        for k in range(ndata):
            start = off + 16 * (ntrain + k)
            lat.add(rx[idx + k][0] - launch[(start + 15) // 8])
            first.add(rx[idx + k][0] - launch[start // 8])
        same = len(lat) == 1 and len(first) == 1
        results.append((aligned, lat.pop() if same else None, first.pop() if same else None,
                        int(dut.shift.value), took))
    return results


async def start(dut):
    Clock(dut.ck2_rx, CLK2_PS, unit="ps").start()
    cocotb.start_soon(divider(dut))
    dut.rst1_n.value = 0
    dut.rst2_n.value = 0
    dut.b.value = 0
    dut.align.value = 0
    await ClockCycles(dut.ck2_rx, 3)
    dut.rst1_n.value = 1
    dut.rst2_n.value = 1
    await ClockCycles(dut.ck2_rx, 2)


@cocotb.test()
async def des8to16_align_latency(dut):
    c = Case("des8to16_align_latency")
    rng = random.Random(11)
    await start(dut)
    lats, firsts = [], []
    shifts = set()
    took_all = []
    clk = {"n": 0}
    # the offsets in an order that makes some searches start one shift after the one they must find
    # (15 shifts to try: the search's longest)
    for off in list(range(0, 16, 2)) + list(range(15, 0, -2)):
        res = await run_offset(dut, off, rng, clk)
        ok = all(a == 1 and lat is not None for a, lat, _, _, _ in res)
        took_all += [t for *_, t in res]
        c.check(f"offset {off}: aligned, every word received in order", ok, res)
        if ok:
            c.check(f"offset {off}: the same latency after a second search", res[0][1:3] == res[1][1:3], res)
            lats.append(res[0][1])
            firsts.append(res[0][2])
            shifts.add(res[0][3])
        c.check(f"offset {off}: no alignment time-out", int(dut.align_timeout.value) == 0, "")
    c.check("one shift a word offset (16 shifts)", len(shifts) == 16, sorted(shifts))
    # a search aligns within 15 x 4 + ALIGN_HITS decisions after the edge that starts it, and the
    # synchronous start: at most 67 RX word clocks; the longest of these searches tries every shift
    c.check("every search aligned within 67 RX word clocks of align", all(t is not None and t <= 67 for t in took_all),
            took_all)
    c.check("the longest search tried all 16 shifts (at least 64 RX word clocks)",
            took_all and max(t or 0 for t in took_all) >= 64, took_all)
    if took_all and all(t is not None for t in took_all):
        c.figure("des_align_words", max(took_all))
    c.check("a latency at every offset", len(lats) == 16, lats)
    c.check("from the completing b word: two or three edges (1000 or 1500 ps)", set(lats) <= {2, 3}, lats)
    c.check("from the first b word: three to five edges", all(3 <= x <= 5 for x in firsts), firsts)
    if lats:
        c.figure("des_latency_ps", max(lats) * CLK2_PS)
        c.figure("des_latency_first_ps", max(firsts) * CLK2_PS)
        c.figure("des_latency_words", -(-max(lats) * CLK2_PS // WORD_PS))
    c.end()


@cocotb.test()
async def des8to16_align_timeout(dut):
    """A search on random words (no training word at any shift, a fixed seed) raises align_timeout
    after ALIGN_TIMEOUT RX word clocks (about 192 ck2_rx edges) and not at ALIGN_TIMEOUT - 4; a new search
    clears it."""
    c = Case("des8to16_align_timeout")
    rng = random.Random(12)
    await start(dut)
    words = [rng.randrange(1 << 16) for _ in range(200)]
    while any(((w >> r) | (w << (16 - r))) & 0xFFFF == TRAIN for w in words for r in range(16)):
        words = [rng.randrange(1 << 16) for _ in range(200)]
    bits = serial_of(words)
    seen = {}
    dut.align.value = 0
    for j in range(len(bits) // 8):
        await FallingEdge(dut.ck2_rx)
        dut.b.value = sum(bit << i for i, bit in enumerate(bits[8 * j:8 * j + 8]))
        if j == 2:
            dut.align.value = 1
        if j > 2:
            seen[(j - 2) // 2] = int(dut.align_timeout.value)    # RX word clocks since align rose
    early = [w for w, v in seen.items() if v and w < ALIGN_TIMEOUT - 4]
    c.check("no time-out before ALIGN_TIMEOUT - 4 word clocks", not early, early[:4])
    c.check("align_timeout high after ALIGN_TIMEOUT + 4 word clocks",
            all(v for w, v in seen.items() if w > ALIGN_TIMEOUT + 4) and max(seen) > ALIGN_TIMEOUT + 4, "")
    c.check("not aligned", int(dut.aligned.value) == 0, "")
    dut.align.value = 0
    await ClockCycles(dut.ck2_rx, 6)
    dut.align.value = 1
    await ClockCycles(dut.ck2_rx, 6)
    c.check("a new search clears align_timeout", int(dut.align_timeout.value) == 0, "")
    c.end()
