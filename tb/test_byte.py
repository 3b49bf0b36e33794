"""cocotb cases of rtl/byte_top.sv: the register map's reset values and read-back, the settings reaching
the slice enables, a training started through the registers with a plant a lane (tb/plant.py), PRBS7
through the eight lanes: ser16to8 -> a serial loop with a different bit offset a lane, launched on
ck2_rx -> des8to16 on the RX word clock ck1_rx, aligned on the training word, the checkers locked, and
errors planted in one lane counted there alone; the lanes' PRBS streams in every mode; the RX path at
static phases of ck2_rx against clk2 over a whole word (0 to 875 ps in steps of 125 ps) and with a
bounded phase drift (a read strobe returned from the DRAM is mesochronous with the controller's clock:
no frequency offset, a phase that wanders; here 250 ps either way, a sine of 1000 RX word clocks): every
word of every lane in order, the alignment and the status through the registers, and the RX latency; and
the watchdogs: the alignment and the PRBS lock time-outs, and a strobe that never runs (rx_slip).

ck2_rx is the demultiplexers' clock: the bench launches each b word on a rising edge of ck2_rx (b set
just after the edge, so des8to16 takes it on the next one). Its edges come from a coroutine at whole
picoseconds, with a fixed-seed jitter of up to 3 ps an edge.
"""
import math
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant as P
from record import Case
from seqplant import SeqPlant, expected, trim_value

CLK2_PS = 500
WORD_PS = 1000
TRAIN_WORD = 0xE4B1
NCH, LANES = 9, 8
TIMEOUT = 16 * (128 + 15 + 4)
#: Training of 8 lanes: 2 ZQ phases and 16 trim phases, each at most its watchdog, and a margin.
MAX_CYCLES = (2 + 1 + 2 * LANES) * (TIMEOUT + 8) + 256
#: One sweep of the shared alu over the channels (rtl/seq.sv): NCH runs of 1 + 26 ALU_MC clocks and two
#: clocks between runs, ALU_MC = 5. A setting written reaches its enables within two sweeps.
ALU_SWEEP = NCH * (1 + 26 * 5 + 2)
#: Word clocks to wait for the word alignment after align is written: the search tests one shift at a
#: time (rtl/des8to16.sv: at most 67 RX word clocks from align's rise in ck1_rx), align's two flip-flops
#: into ck1_rx, the status crossing's age (at most about 9 clocks) and a margin.
ALIGN_WAIT = 88


class RxClock:
    """ck2_rx: rising edges at start + k x CLK2_PS + drift(k), each moved by a fixed-seed jitter of up to
    `jitter` ps, at whole picoseconds, where drift(k) = drift_ps x sin(2 pi k / drift_words / 2) (k in
    ck2_rx periods, drift_words in RX word clocks): the same frequency as clk2 and a phase bounded by
    drift_ps either way. `rises` holds the times of its rising edges."""

    def __init__(self, dut, phase_ps=173.0, drift_ps=0.0, drift_words=1000, jitter=3, seed=1):
        self.sig = dut.ck2_rx
        self.phase = phase_ps
        self.drift = drift_ps
        self.drift_words = drift_words
        self.jitter = jitter
        self.rng = random.Random(seed)
        self.rises = []
        self.running = True

    def offset(self, k):
        """The drift at half period k, ps."""
        return self.drift * math.sin(2 * math.pi * (k / 2) / (2 * self.drift_words))

    async def run(self):
        self.sig.value = 0
        t0 = get_sim_time("ps") + self.phase
        k = 0
        while self.running:
            t = round(t0 + k * CLK2_PS / 2 + self.offset(k)) + self.rng.randint(-self.jitter, self.jitter)
            now = get_sim_time("ps")
            await Timer(max(1, t - now), unit="ps")
            self.sig.value = 1 if k % 2 == 0 else 0
            if k % 2 == 0:
                self.rises.append(get_sim_time("ps"))
            k += 1


async def reset(dut, rxclk=None, strobe=True):
    """clk2 and ck2_rx running (ck2_rx held low with strobe=False), rst_n low for 6 clk2 periods, then
    each domain's synchroniser released and a margin (clk1 starts 2 clk2 edges after rst_n rises, its
    registers 2 clk1 edges later)."""
    Clock(dut.clk2, CLK2_PS, unit="ps").start()
    rxclk = rxclk or RxClock(dut)
    if strobe:
        cocotb.start_soon(rxclk.run())
    else:
        dut.ck2_rx.value = 0
    for name in ("addr", "wdata", "we", "tx_word", "b", "zq_hi", "q_r", "q_f"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 1
    await ClockCycles(dut.clk2, 2)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk2, 6)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk2, 4)
    await ClockCycles(dut.clk1, 4)
    return rxclk


async def write(dut, addr, data):
    await FallingEdge(dut.clk1)
    dut.addr.value = addr
    dut.wdata.value = data
    dut.we.value = 1
    await FallingEdge(dut.clk1)
    dut.we.value = 0


async def read(dut, addr):
    """A bus read (rtl/regs.sv): addr set before a rising edge of clk1, which registers it; rdata is
    the register's word after the next rising edge (addr moved to an unmapped address in between, so a
    read that takes addr at its second edge reads 0)."""
    await FallingEdge(dut.clk1)
    dut.we.value = 0
    dut.addr.value = addr
    await FallingEdge(dut.clk1)
    dut.addr.value = 0xFF
    await FallingEdge(dut.clk1)
    return int(dut.rdata.value)


def chan_word(vref=32, dly=0, pre=0, post=0, drive=0, odt=0):
    return vref | dly << 8 | pre << 16 | post << 20 | drive << 24 | odt << 25


@cocotb.test()
async def byte_reset_registers(dut):
    c = Case("byte_reset_registers")
    await reset(dut)
    want = {0x00: 1 << 7, 0x01: 0, 0x02: 80 | 80 << 8, 0x03: 0, 0x28: 0x7F, 0x29: 0, 0x2A: 0, 0x2C: 0}
    want.update({0x04 + l: 0 for l in range(LANES)})
    want.update({0x20 + l: 0 for l in range(LANES)})
    want.update({0x38 + l: 0 for l in range(LANES)})
    want.update({0x10 + ch: chan_word() for ch in range(NCH)})
    for a, v in want.items():
        got = await read(dut, a)
        c.check(f"reset value at {a:#04x}", got == v, f"{got:#x} (expected {v:#x})")
    for a in (0x19, 0x2B, 0x30, 0xFF):
        got = await read(dut, a)
        c.check(f"unmapped {a:#04x} reads 0", got == 0, f"{got:#x}")
    # Settings of each channel: write distinct values, read back, and see them on the outputs.
    rng = random.Random(3)
    sets = {}
    for ch in range(NCH):
        s = dict(vref=rng.randrange(64), dly=rng.randrange(64), pre=rng.randrange(7), post=rng.randrange(7),
                 drive=rng.randrange(2), odt=rng.randrange(2))
        sets[ch] = s
        await write(dut, 0x10 + ch, chan_word(**s))
    await ClockCycles(dut.clk1, 2 * ALU_SWEEP)
    for ch, s in sets.items():
        got = await read(dut, 0x10 + ch)
        c.check(f"channel {ch} read-back", got == chan_word(**s), f"{got:#x}")
        c.check(f"channel {ch} vref_code", (int(dut.vref_code.value) >> 6 * ch) & 63 == s["vref"], "")
        c.check(f"channel {ch} dly_code", (int(dut.dly_code.value) >> 6 * ch) & 63 == s["dly"], "")
        out = {k: (int(getattr(dut, k).value) >> 18 * ch) & 0x3FFFF
               for k in ("pu_en", "pd_en", "sel_pre", "sel_post", "odt_en")}
        bad = P.alu_problems(80, 80, s["drive"], s["odt"], s["pre"], s["post"], out)
        c.check(f"channel {ch} enables follow its settings while idle", not bad, "; ".join(bad) or s)
    # Unknown bits: none of the outputs is X or Z after reset and writes.
    for name in ("rdata", "d", "rx_word", "pu_en", "pd_en", "odt_en", "trim_r", "trim_f", "zq_code"):
        c.check(f"{name} resolvable", getattr(dut, name).value.is_resolvable, "")
    await tx_port_latency(dut, c)
    c.end()


async def tx_port_latency(dut, c):
    """The TX words from the tx_word port (CTRL's tx_prbs and tx_train 0, as after reset) to d: a new
    word a lane after each rising edge of clk1, as the controller's clk1 register would launch it; each
    lane's d must carry its own words, low half then high half, every word at one latency, recorded as
    tx_latency_words (from the clk2 edge at which clk1 rises and launches the word to the clk2 edge at
    which d takes its low half, rounded up to word clocks; rtl/byte_top.sv registers the port, tx_q, one
    word clock ahead of ser16to8)."""
    rng = random.Random(21)
    nwords = 24
    words = [[rng.randrange(1 << 16) for _ in range(LANES)] for _ in range(nwords)]
    launch, d_at = [], []
    n, k, clk1_was = 0, 0, int(dut.clk1.value)
    for _ in range(2 * nwords + 16):
        await RisingEdge(dut.clk2)
        n += 1
        await FallingEdge(dut.clk2)
        d_at.append((n, int(dut.d.value)))
        clk1_now = int(dut.clk1.value)
        if clk1_now and not clk1_was and k < nwords:
            dut.tx_word.value = sum(w << 16 * l for l, w in enumerate(words[k]))
            launch.append(n)
            k += 1
        clk1_was = clk1_now
    lats, ok = set(), True
    for l in range(LANES):
        stream = [(e, (dv >> 8 * l) & 0xFF) for e, dv in d_at]
        pos = 0
        for i in range(nwords):
            lo, hi = words[i][l] & 0xFF, words[i][l] >> 8
            j = next((p for p in range(pos, len(stream) - 1) if stream[p][1] == lo and stream[p + 1][1] == hi), None)
            if j is None or (i > 0 and j != pos):
                ok = False
                break
            lats.add(stream[j][0] - launch[i])
            pos = j + 2
    c.check("TX port: every lane's words on its d in order, low half then high half", ok and len(launch) == nwords,
            f"{len(launch)} words launched")
    c.check("TX port: one latency for every word of every lane", len(lats) == 1, sorted(lats))
    if ok and len(lats) == 1:
        edges = lats.pop()
        c.check("TX port: latency two word clocks (tx_q, then ser16to8)", edges == 4, f"{edges} clk2 edges")
        c.figure("tx_latency_words", math.ceil(edges * CLK2_PS / WORD_PS))
    dut.tx_word.value = 0


@cocotb.test()
async def byte_training(dut):
    """Training through the registers with the tt ZQ plant and eight lanes of slicers, raw offsets from
    -70 to +70 mV, polarities alternating."""
    c = Case("byte_training")
    await reset(dut)
    plants = []
    for l in range(LANES):
        raw_r = -70.0 + 20.0 * l
        raw_f = 65.0 - 18.0 * l
        plants.append(P.corner_plant("tt", 1.0, raw_r, raw_f, 1 if l % 2 else -1, -1 if l % 3 else 1))
    h = {n: getattr(dut, n) for n in ("zq_hi", "zq_sel", "zq_swap", "zq_code", "pu_code", "q_r", "q_f",
                                      "trim_r", "trim_f")}
    pl = SeqPlant(dut.clk1, h, plants)
    cocotb.start_soon(pl.run())
    await write(dut, 0x00, 1)
    status = 1
    cycles = 0
    while status & 1 and cycles < MAX_CYCLES:
        await ClockCycles(dut.clk1, 64)
        cycles += 64
        status = await read(dut, 0x01)
    pl.running = False
    err = (status >> 4) & 15
    c.check("training ended", not status & 1, f"status {status:#x} after {cycles} clocks")
    c.check("done, no error", status & 2 and err == 0, f"status {status:#x}")
    zq = await read(dut, 0x02)
    pu, pd, _, _ = expected(plants[0])
    c.check("pu_code", zq & 127 == pu, f"{zq & 127} (expected {pu})")
    c.check("pd_code", (zq >> 8) & 127 == pd, f"{(zq >> 8) & 127} (expected {pd})")
    for l in range(LANES):
        t = await read(dut, 0x04 + l)
        tr, tf = trim_value(t & 63), trim_value((t >> 8) & 63)
        er = P.expect_trim(plants[l]["slicer"]["r_offset_mv"])
        ef = P.expect_trim(plants[l]["slicer"]["f_offset_mv"])
        c.check(f"lane {l} trims", (tr, tf) == (er, ef), f"{(tr, tf)} (expected {(er, ef)})")
    pu_en = int(dut.pu_en.value)
    for ch in range(NCH):
        c.check(f"channel {ch} pu_en from the trained code", (pu_en >> 18 * ch) & 0x3FFFF == P.side_code(pu), "")
    c.figure("byte_train_cycles", cycles)
    c.end()


class Loop:
    """The eight lanes' serial loop: d (2 GHz words, d0 first) -> a delay of `off[l]` bits -> b, launched
    on ck2_rx (at clk2's frequency, 173 ps after it, as reset() starts it)."""

    def __init__(self, dut, offsets):
        self.dut = dut
        self.off = offsets
        self.hist = [[0] * 64 for _ in range(LANES)]
        self.flip = {}          # (lane, serial bit index) -> flip this bit
        self.nbit = 0
        self.running = True

    async def run(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.ck2_rx)
            d = int(dut.d.value)
            b = 0
            for l in range(LANES):
                bits = [(d >> (8 * l + i)) & 1 for i in range(8)]
                for i in range(8):
                    if (l, self.nbit + i) in self.flip:
                        bits[i] ^= 1
                self.hist[l] = (self.hist[l] + bits)[-64:]
                o = self.off[l]
                chunk = self.hist[l][64 - 8 - o:64 - o]
                b |= sum(bit << i for i, bit in enumerate(chunk)) << (8 * l)
            dut.b.value = b
            self.nbit += 8


@cocotb.test()
async def byte_prbs_loopback(dut):
    c = Case("byte_prbs_loopback")
    await reset(dut)
    offs = [0, 3, 7, 8, 11, 13, 5, 15]
    loop = Loop(dut, offs)
    cocotb.start_soon(loop.run())
    # Training word out, deserializers search it.
    await write(dut, 0x00, 1 << 5)
    await ClockCycles(dut.clk1, 16)
    await write(dut, 0x00, 1 << 5 | 1 << 6)
    await ClockCycles(dut.clk1, ALIGN_WAIT)
    link = await read(dut, 0x03)
    c.check("every lane aligned", (link >> 8) & 0xFF == 0xFF, f"link {link:#x}")
    # PRBS7 from the generators, checkers restarted.
    await write(dut, 0x00, 1 << 4 | 1 << 6 | 1 << 1)
    await ClockCycles(dut.clk1, 40)
    link = await read(dut, 0x03)
    c.check("every checker locked", link & 0xFF == 0xFF, f"link {link:#x}")
    for l in range(LANES):
        e = await read(dut, 0x20 + l)
        c.check(f"lane {l} no error before the planted ones", e == 0, e)
    # Plant three bit errors in lane 2's serial stream.
    base = loop.nbit + 64
    for k in (0, 37, 90):
        loop.flip[(2, base + k)] = True
    await ClockCycles(dut.clk1, 80)
    for l in range(LANES):
        e = await read(dut, 0x20 + l)
        want = 3 if l == 2 else 0
        c.check(f"lane {l} errors counted", e == want, f"{e} (expected {want})")
    c.check("rx_slip low (the RX word clock ran)", int(dut.rx_slip.value) == 0, int(dut.rx_slip.value))
    st = await read(dut, 0x2A)
    c.check("RXSTAT: no time-out, no stop", st == 0, f"{st:#x}")
    loop.running = False
    c.end()


# ---- PRBS seeds of the eight lanes

TAPS = {0: (7, 6), 1: (15, 14), 2: (31, 28)}


def gen_seed(seed, mode):
    """The shared generator's start state as rtl/prbs.sv loads it: the seed masked to the mode's N bits,
    0 taken as all ones."""
    mask = (1 << TAPS[mode][0]) - 1
    return (seed & mask) or mask


def lane_start(seed, mode, lane):
    """Lane `lane`'s first bits after a load (rtl/prbs.sv): the shared sequence `lane` bits late, so the
    seed's bits a[-lane] .. a[-1] (state bits lane-1 .. 0), then the sequence from the seed."""
    s = gen_seed(seed, mode)
    return [(s >> (lane - 1 - i)) & 1 for i in range(lane)]


def prbs_bits(mode, state, nbits):
    """The bits of rtl/prbs.sv's generator from `state` (state bit 0 = a[-1])."""
    n, m = TAPS[mode]
    mask = (1 << n) - 1
    out = []
    for _ in range(nbits):
        f = ((state >> (n - 1)) ^ (state >> (m - 1))) & 1
        state = ((state << 1) | f) & mask
        out.append(f)
    return out


def find(seq, sub):
    """Index of the list `sub` in the list `seq`, or None."""
    for i in range(len(seq) - len(sub) + 1):
        if seq[i:i + len(sub)] == sub:
            return i
    return None


@cocotb.test()
async def byte_prbs_seeds(dut):
    """In each mode and at seeds that wrap (the default 0x7F, 0, all ones) and one that does not: lane l
    sends the shared sequence l bits late (its first bits the seed's own, then the sequence from the
    seed: found in its d stream), each lane's stream obeys its mode's recurrence, and no two lanes send
    the same bits."""
    c = Case("byte_prbs_seeds")
    await reset(dut)
    assert lane_start(0x7F, 0, 3) == [1, 1, 1] and lane_start(0x5, 0, 3) == [1, 0, 1]
    assert gen_seed(0, 2) == (1 << 31) - 1 and gen_seed(0x2A5B, 0) == 0x5B
    for mode in (0, 1, 2):
        n, m = TAPS[mode]
        for seed in (0x7F, 0x0, 0x7FFF_FFFF, 0x2A5B):
            await write(dut, 0x28, seed)
            streams = [[] for _ in range(LANES)]
            done = []

            async def capture():
                for _ in range(48):
                    await FallingEdge(dut.clk2)
                    d = int(dut.d.value)
                    for l in range(LANES):
                        streams[l] += [(d >> (8 * l + i)) & 1 for i in range(8)]
                done.append(1)

            cocotb.start_soon(capture())
            await write(dut, 0x00, 1 << 4 | mode << 2 | 1 << 1)
            while not done:
                await ClockCycles(dut.clk2, 1)
            tag = f"mode {mode} seed {seed:#x}"
            for l in range(LANES):
                want = lane_start(seed, mode, l) + prbs_bits(mode, gen_seed(seed, mode), 64)
                at = find(streams[l], want)
                c.check(f"{tag}: lane {l} sends the sequence from the seed {gen_seed(seed, mode):#x}, {l} bits late",
                        at is not None, "")
                if at is not None:
                    tail = streams[l][at:]
                    bad = [k for k in range(n, len(tail)) if tail[k] != tail[k - n] ^ tail[k - m]]
                    c.check(f"{tag}: lane {l} obeys the recurrence", not bad, bad[:4])
            tails = [tuple(st[-128:]) for st in streams]
            c.check(f"{tag}: eight distinct lane streams", len(set(tails)) == LANES,
                    [i for i in range(LANES) for j in range(i) if tails[i] == tails[j]])
    c.end()


# ---- the RX path at static phases and with a bounded drift of ck2_rx against clk2

NTRAIN = 120
RX_OFFS = [0, 3, 7, 8, 11, 13, 5, 15]


def serial_of(words):
    return [(w >> k) & 1 for w in words for k in range(16)]


async def rx_case(dut, name, phase_ps, drift_ps, ndata, seed):
    """ck2_rx at clk2's frequency from a start phase `phase_ps`, with a drift of drift_ps either way; per
    lane, a bit offset, the training word, then `ndata` random words; align through the registers
    during the training words.

    Latency (the figures rx_latency_ps and rx_latency_words): from the rising edge of ck2_rx that launches
    the b word completing a word (the one holding its last bit) to the ck2_rx edge at which rx_word takes
    the word, as TX is timed (from the load to the first half out); rx_latency_first_ps from the edge that
    launches the b word holding its first bit. Counted in ck2_rx edges, 500 ps each (the case checks the
    times against them: jitter and drift move them by a few ps), words rounded up; the worst over every
    data word of every lane. The RX word clock's next rising edge reads rx_word half a word clock after
    the edge that sets it. The monitor reads
    rx_word at each rising edge of ck1_rx (the edge that the controller's read FIFO takes it on); the
    edge that set it is the ck2_rx edge before."""
    c = Case(name)
    rng = random.Random(seed)
    rx = RxClock(dut, phase_ps=phase_ps, drift_ps=drift_ps, jitter=3, seed=seed)
    data = [[rng.randrange(1 << 16) for _ in range(ndata)] for _ in range(LANES)]
    bits = [[rng.randrange(2) for _ in range(RX_OFFS[l])] + serial_of([TRAIN_WORD] * NTRAIN + data[l])
            for l in range(LANES)]
    nb = max(len(x) for x in bits) // 8 + 4
    launch = []          # launch[j]: (time, index) of the ck2_rx edge that launched b word j
    mon = []             # (time, index of the ck2_rx edge that set rx_word, rx_word), one a word clock
    state = {"run": True, "mon": True}

    async def drive():
        for j in range(nb):
            await RisingEdge(dut.ck2_rx)
            launch.append((get_sim_time("ps"), len(rx.rises) - 1))
            v = 0
            for l in range(LANES):
                chunk = bits[l][8 * j:8 * j + 8]
                chunk += [0] * (8 - len(chunk))
                v |= sum(bit << i for i, bit in enumerate(chunk)) << (8 * l)
            dut.b.value = v
        state["run"] = False

    async def monitor():
        while state["mon"]:
            await RisingEdge(dut.ck1_rx)
            if len(rx.rises) >= 2:
                mon.append((rx.rises[-2], len(rx.rises) - 2, int(dut.rx_word.value)))

    await reset(dut, rx)
    cocotb.start_soon(drive())
    cocotb.start_soon(monitor())
    await ClockCycles(dut.clk1, 20)
    await write(dut, 0x00, 1 << 6)
    await ClockCycles(dut.clk1, ALIGN_WAIT)
    link = await read(dut, 0x03)
    c.check("every lane aligned on the training words", (link >> 8) & 0xFF == 0xFF, f"link {link:#x}")
    while state["run"]:
        await ClockCycles(dut.clk1, 64)
    await ClockCycles(dut.clk1, 16)
    state["mon"] = False
    st = await read(dut, 0x2A)
    c.check("RXSTAT: no time-out, no stop", st == 0, f"{st:#x}")
    c.check("rx_slip low", int(dut.rx_slip.value) == 0, "")
    rx.running = False

    # The phase against clk2: the drift seen over the data words, against the bound stated.
    j0 = RX_OFFS[0] // 8 + 2 * NTRAIN
    j1 = min(len(launch) - 1, j0 + 2 * ndata - 1)
    phases = [launch[j][0] - launch[j0][0] - (j - j0) * CLK2_PS for j in range(j0, j1 + 1)]
    swing = max(phases) - min(phases)
    bound = 2 * drift_ps + 2 * rx.jitter + 2
    c.check("ck2_rx's phase within the drift stated", swing <= bound, f"{swing} ps (bound {bound})")
    if drift_ps:
        c.check("the drift swept its whole range", swing >= 1.8 * drift_ps, f"{swing} ps")
    steps = {mon[i + 1][1] - mon[i][1] for i in range(len(mon) - 1)}
    c.check("the monitor read rx_word once a word clock (every second ck2_rx edge)", steps == {2}, sorted(steps)[:4])
    worst, worst_first = 0, 0
    for l in range(LANES):
        vals = [(w >> (16 * l)) & 0xFFFF for _, _, w in mon]
        at = find(vals, data[l])
        c.check(f"lane {l}: every data word received, in order, one a word clock", at is not None, "")
        if at is None:
            continue
        lats, firsts, times = [], [], []
        for k in range(ndata):
            first_bit = RX_OFFS[l] + 16 * (NTRAIN + k)
            lats.append(mon[at + k][1] - launch[(first_bit + 15) // 8][1])
            firsts.append(mon[at + k][1] - launch[first_bit // 8][1])
            times.append(mon[at + k][0] - launch[(first_bit + 15) // 8][0])
        # one latency for the lane, in ck2_rx edges; in time within the edges' jitter and drift
        c.check(f"lane {l}: one latency over the words", len(set(lats)) == 1 and len(set(firsts)) == 1,
                (sorted(set(lats)), sorted(set(firsts))))
        c.check(f"lane {l}: the latency in time is its edges' ({lats[0]} x {CLK2_PS} ps)",
                all(abs(t - lats[0] * CLK2_PS) <= 2 * rx.jitter + 4 for t in times), (min(times), max(times)))
        worst = max(worst, max(lats))
        worst_first = max(worst_first, max(firsts))
    if worst:
        c.figure("rx_latency_ps", worst * CLK2_PS)
        c.figure("rx_latency_first_ps", worst_first * CLK2_PS)
        c.figure("rx_latency_words", math.ceil(worst * CLK2_PS / WORD_PS))
    c.end()


#: Static phases of ck2_rx against clk2 over a whole word, and the drift case.
RX_PHASES = [0, 125, 250, 375, 500, 625, 750, 875]
NDATA_STATIC, NDATA_DRIFT, DRIFT_PS = 150, 1000, 250.0


@cocotb.test()
async def byte_rx_phases(dut):
    """One case over the eight static phases, each from its own reset."""
    for i, ph in enumerate(RX_PHASES):
        await rx_case(dut, "byte_rx_phases", float(ph), 0.0, NDATA_STATIC, seed=30 + i)


@cocotb.test()
async def byte_rx_drift(dut):
    await rx_case(dut, "byte_rx_drift", 173.0, DRIFT_PS, NDATA_DRIFT, seed=21)


# ---- the watchdogs

@cocotb.test()
async def byte_watchdogs(dut):
    """The alignment and the PRBS lock time-outs in the build as shipped: with the user's words at 0 (no
    training word, no pattern) looped back, a search raises every lane's align_tmo within 96 (rtl/des8to16.sv's
    ALIGN_TIMEOUT) + a few RX word clocks, and a PRBS load every lane's lock_tmo; the training word and the pattern then clear them
    at a new search and a new load, and RXSTAT reads 0 again."""
    c = Case("byte_watchdogs")
    await reset(dut)
    loop = Loop(dut, [0, 3, 7, 8, 11, 13, 5, 15])
    cocotb.start_soon(loop.run())
    await ClockCycles(dut.clk1, 10)
    st = await read(dut, 0x2A)
    c.check("RXSTAT 0 after reset", st == 0, f"{st:#x}")
    await write(dut, 0x00, 1 << 6)                  # align, on zeros
    await ClockCycles(dut.clk1, 40)
    st = await read(dut, 0x2A)
    c.check("no alignment time-out 40 word clocks into the search", st & 0xFF == 0, f"{st:#x}")
    await ClockCycles(dut.clk1, 70)
    st = await read(dut, 0x2A)
    c.check("every lane's alignment timed out", st & 0xFF == 0xFF, f"{st:#x}")
    await write(dut, 0x00, 1 << 6 | 1 << 1)         # a PRBS load with the user's zeros sent
    await ClockCycles(dut.clk1, 40)
    st = await read(dut, 0x2A)
    c.check("no lock time-out 40 word clocks after the load", (st >> 8) & 0xFF == 0, f"{st:#x}")
    await ClockCycles(dut.clk1, 40)
    st = await read(dut, 0x2A)
    c.check("every lane's lock timed out", (st >> 8) & 0xFF == 0xFF, f"{st:#x}")
    await write(dut, 0x00, 1 << 5)                  # the training word out, align low
    await ClockCycles(dut.clk1, 16)
    await write(dut, 0x00, 1 << 5 | 1 << 6)         # a new search
    await ClockCycles(dut.clk1, ALIGN_WAIT)
    await write(dut, 0x00, 1 << 4 | 1 << 6 | 1 << 1)   # PRBS7 from the generator, a new load
    await ClockCycles(dut.clk1, 40)
    link = await read(dut, 0x03)
    c.check("aligned and locked after the time-outs", link & 0xFFFF == 0xFFFF, f"link {link:#x}")
    st = await read(dut, 0x2A)
    c.check("the new search and load cleared the time-outs", st == 0, f"{st:#x}")
    loop.running = False
    c.end()


@cocotb.test()
async def byte_strobe_stopped(dut):
    """A strobe that never runs (ck2_rx still from the start, so the RX domain never leaves reset):
    rx_slip and RXSTAT's rx_slip go high within RX_STALL (64) + a few clk1 clocks of reset; the strobe
    then starts, and a rising edge of align clears it for good."""
    c = Case("byte_strobe_stopped")
    rx = RxClock(dut)
    await reset(dut, rx, strobe=False)
    c.check("rx_slip low just after reset", int(dut.rx_slip.value) == 0, "")
    await ClockCycles(dut.clk1, 80)
    c.check("rx_slip high with the strobe still", int(dut.rx_slip.value) == 1, "")
    st = await read(dut, 0x2A)
    c.check("RXSTAT's rx_slip set", st == 1 << 16, f"{st:#x}")
    cocotb.start_soon(rx.run())
    await ClockCycles(dut.clk1, 20)
    await write(dut, 0x00, 1 << 6)
    await ClockCycles(dut.clk1, 100)
    c.check("rx_slip cleared by align once the strobe runs", int(dut.rx_slip.value) == 0, "")
    st = await read(dut, 0x2A)
    c.check("RXSTAT's rx_slip clear", (st >> 16) & 1 == 0, f"{st:#x}")
    rx.running = False
    c.end()


# ---- the read training through the real checkers

#: the lanes' skews of the byte's read-training case, in UI (tb/test_seq_rd.py DESKEW_UI, in another order)
RD_SKEWS_UI = [0.25, -0.25 + 1 * 0.5 / 7, -0.25, 0.25 - 1 * 0.5 / 7, 0.0, -0.25 + 2 * 0.5 / 7, 0.25 - 2 * 0.5 / 7, 0.0]


class RdLoop:
    """The eight lanes' serial loop with the read-training plant (tb/rdtrain.py): d -> b as Loop with no
    bit offset, each bit flipped with the plant's BER at the lane's codes in force (byte_top's dly_code
    and vref_code outputs: the delay line's from the next word on, the Vref DAC's node a first-order lag
    updated once a word), serial bit 2m the rising slicer's and 2m + 1 the falling one's."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.running = True
        self.nword = 0

    async def run(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.ck2_rx)
            d = int(dut.d.value)
            if self.nword % 2 == 0:       # a word: two b words
                dl, vr = int(dut.dly_code.value), int(dut.vref_code.value)
                self.plant.settle([(dl >> 6 * l) & 63 for l in range(LANES)],
                                  [(vr >> 6 * l) & 63 for l in range(LANES)])
            self.nword += 1
            flips = self.plant.bit_flips(0, 8)
            b = 0
            for l in range(LANES):
                m = sum(int(f) << i for i, f in enumerate(flips[l]))
                b |= (((d >> (8 * l)) & 0xFF) ^ m) << (8 * l)
            dut.b.value = b


@cocotb.test()
async def byte_read_training(dut):
    """The whole training through the registers with read training (CTRL 0x91: start, the PRBS7 of the
    generator on the TX words looped to b, rd_train), the tt ZQ and slicer plants of byte_training, and
    the read-training plant of the tt corner's table (the long channel) with the lanes at RD_SKEWS_UI:
    the real checkers and the status crossing. Each lane's CHAN_LONG delay and Vref codes against the
    plant's windows within one code (the delay's at the trained Vref around the lane's coarse window, the
    Vref's at its coarse centre, both read from the seq), DQS's channel and the other fields unchanged,
    RDSTAT and RDWID."""
    import rdtrain as R
    from test_seq_rd import table
    c = Case("byte_read_training")
    await reset(dut)
    tab = table("tt")
    skews = [s * tab.ui for s in RD_SKEWS_UI]
    lp = R.LanePlant(tab, skews, "tt", seed=5)
    loop = RdLoop(dut, lp)
    cocotb.start_soon(loop.run())
    plants = [P.corner_plant("tt", 1.0, 40.0, -25.0, 1, -1)] * LANES
    h = {n: getattr(dut, n) for n in ("zq_hi", "zq_sel", "zq_swap", "zq_code", "pu_code", "q_r", "q_f",
                                      "trim_r", "trim_f")}
    pl = SeqPlant(dut.clk1, h, plants)
    cocotb.start_soon(pl.run())
    ctrl = await read(dut, 0x00)
    c.check("CTRL reads rd_train set after reset", ctrl == 1 << 7, f"{ctrl:#x}")
    await write(dut, 0x00, 1 | 1 << 4 | 1 << 7)
    status, cycles = 1, 0
    limit = 40000
    while status & 1 and cycles < limit:
        await ClockCycles(dut.clk1, 64)
        cycles += 64
        status = await read(dut, 0x01)
    pl.running = False
    loop.running = False
    err = (status >> 4) & 15
    c.check("training ended", not status & 1, f"status {status:#x} after {cycles} clocks")
    c.check("done, no error", status & 2 and err == 0, f"status {status:#x}")
    rdstat = await read(dut, 0x2C)
    opens, fails, vopens = rdstat & 0xFF, (rdstat >> 8) & 0xFF, (rdstat >> 16) & 0xFF
    c.check("RDSTAT: no lane failed", fails == 0, f"{rdstat:#x}")
    # each lane's coarse window and centre, which the seq keeps (the Vref scan ran at that centre, the
    # fine scan around that window)
    cfs, cls, ccs = (int(getattr(dut.u_seq, n).value) for n in ("c_first", "c_last", "cen_dly"))
    for l in range(LANES):
        w = await read(dut, 0x10 + l)
        dly, vref = (w >> 8) & 63, w & 63
        c.check(f"lane {l}: the other fields unchanged", w & ~(63 | 63 << 8) == 0, f"{w:#x}")
        wid = await read(dut, 0x38 + l)
        cf, cl, cc = ((x >> 6 * l) & 63 for x in (cfs, cls, ccs))
        for what, got, wd, opn, probs in (
                ("delay", dly, wid & 63, bool(opens >> l & 1), R.fine_probs(tab, skews[l], vref, cf, cl)),
                ("Vref", vref, (wid >> 8) & 63, bool(vopens >> l & 1), R.vref_probs(tab, skews[l], cc))):
            sp = R.centre_span(probs)
            c.check(f"lane {l}: the plant has a {what} window", sp is not None, "")
            if sp is None:
                continue
            c.check(f"lane {l}: CHAN_LONG {what} within one code of a centre the plant allows",
                    sp[0] - 1 <= got <= sp[1] + 1,
                    f"{got} (centres {sp[0]}..{sp[1]}; at the pass threshold {sp[2][0]}..{sp[2][1]}, centre {sp[2][2]})")
            # the run that the code and RDWID's width give: first + last = 2 code (+ 1 for an odd width)
            first = (2 * got + (wd & 1) - wd) // 2
            c.check(f"lane {l}: RDSTAT's {what} open flag as the run of its code and width ({first}..{first + wd})",
                    opn == (first == 0 or first + wd == 63), f"{rdstat:#x}")
            c.check(f"lane {l}: RDWID's {what} width within the widths the plant allows",
                    sp[3][0] - 1 <= wd <= sp[3][1] + 1, f"{wd} (plant {sp[3][0]}..{sp[3][1]})")
        c.check(f"lane {l}: the outputs show the trained codes",
                (int(dut.dly_code.value) >> 6 * l) & 63 == dly and (int(dut.vref_code.value) >> 6 * l) & 63 == vref, "")
    w8 = await read(dut, 0x18)
    c.check("DQS's channel unchanged", w8 == chan_word(), f"{w8:#x}")
    c.figure("byte_train_rd_cycles", cycles)
    c.end()
