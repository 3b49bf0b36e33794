"""cocotb case of rtl/ser16to8.sv: random words at the word clock, the 2 GHz d words against the
order it states (low half first, bit 0 first in time), and its latency in word clocks.

Timing model: the bench counts clk2 rising edges n (n x 500 ps) and sets each input at the falling
edge before the edge that samples it; ph_n is the divider's state at edge n, and the word clock rises
at each edge with ph_n = 0 (the divider goes to 1). A word launched on the word clock's edge m is
present at edges m + 1 and m + 2. An output read at a falling edge was set by the rising edge before it.
"""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from record import Case

CLK2_PS = 500
WORD_PS = 1000


@cocotb.test()
async def ser16to8_order_latency(dut):
    c = Case("ser16to8_order_latency")
    rng = random.Random(5)
    Clock(dut.clk2, CLK2_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.ph.value = 0
    dut.tx_word.value = 0
    await ClockCycles(dut.clk2, 3)
    dut.rst_n.value = 1
    nwords = 40
    words = [rng.randrange(1 << 16) for _ in range(nwords)]
    launch = {}        # word index -> edge of its word-clock launch
    d_at = []          # (edge that set it, d)
    ph = 0
    n = 0
    k = 0
    cur_launch = None
    for _ in range(2 * nwords + 12):
        await FallingEdge(dut.clk2)
        # outputs of edge n - 1
        d_at.append((n - 1, int(dut.d.value)))
        # inputs for edge n: the divider's state, and a new word after each word-clock edge
        if cur_launch is not None and k < nwords:
            dut.tx_word.value = words[k]
            launch[k] = cur_launch
            k += 1
            cur_launch = None
        dut.ph.value = ph
        if ph == 0:
            cur_launch = n     # the word clock rises at edge n: the next word is launched there
        ph ^= 1
        n += 1
    stream = [dv for _, dv in d_at]
    # Find each word's low half followed by its high half, in order.
    lat = []
    pos = 0
    ok_order = True
    for i, w in enumerate(words):
        lo, hi = w & 0xFF, w >> 8
        j = next((p for p in range(pos, len(stream) - 1) if stream[p] == lo and stream[p + 1] == hi), None)
        if j is None or (i > 0 and j != pos):
            ok_order = False
            break
        lat.append(d_at[j][0] - launch[i])
        pos = j + 2
    c.check("words in order, low half then high half, back to back", ok_order and len(lat) == nwords,
            f"{len(lat)} of {nwords} words found")
    c.check("the same latency for every word", len(set(lat)) == 1, sorted(set(lat)))
    if lat:
        edges = max(lat)
        words_lat = -(-edges * CLK2_PS // WORD_PS)
        c.figure("tx_latency_ps", edges * CLK2_PS)
        c.figure("tx_latency_words", words_lat)
        c.check("latency measured", edges > 0, f"{edges} clk2 edges")
    # The serial order through the 8:1 tree (d0 first): bits of word i in time are w[0], w[1], .. w[15].
    serial = [(dv >> b) & 1 for dv in stream[pos - 2 * nwords:pos] for b in range(8)]
    sent = [(w >> b) & 1 for w in words for b in range(16)]
    c.check("serial order is bit 0 first", serial == sent, "")
    c.end()
