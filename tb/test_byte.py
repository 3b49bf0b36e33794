"""cocotb cases of rtl/byte_top.sv: the register map's reset values and read-back, the settings reaching
the slice enables, a training started through the registers with a plant a lane (tb/plant.py), PRBS7
through the eight lanes: ser16to8 -> a serial loop with a different bit offset a lane, launched on
ck2_rx -> the RX crossing -> des8to16, aligned on the training word, the checkers locked, and errors
planted in one lane counted there alone; the lanes' PRBS seeds in every mode; and the RX crossing with
ck2_rx off clk2's frequency by +400 and -400 ppm, so that its phase sweeps more than a whole clk2 period
over the run: every word of every lane in order, no slip, and the RX latency (to the clk2 edge at which
rx_word takes the word, as des8to16's own case measures its share).

ck2_rx is the demultiplexers' clock: the bench launches each b word on a rising edge of ck2_rx (b set
just after the edge, so the crossing's ring takes it on the next one). Its edges come from a coroutine
at whole picoseconds, with a fixed-seed jitter of up to 3 ps an edge.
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


class RxClock:
    """ck2_rx: rising edges at start + k x period (period = CLK2_PS (1 + ppm 1e-6)), each moved by a
    fixed-seed jitter of up to `jitter` ps, at whole picoseconds; the times of its rising edges."""

    def __init__(self, dut, ppm=0.0, phase_ps=173.0, jitter=3, seed=1):
        self.sig = dut.ck2_rx
        self.period = CLK2_PS * (1.0 + ppm * 1e-6)
        self.phase = phase_ps
        self.jitter = jitter
        self.rng = random.Random(seed)
        self.rises = []
        self.running = True

    async def run(self):
        self.sig.value = 0
        t0 = get_sim_time("ps") + self.phase
        k = 0
        while self.running:
            t = round(t0 + k * self.period / 2) + self.rng.randint(-self.jitter, self.jitter)
            now = get_sim_time("ps")
            await Timer(max(1, t - now), unit="ps")
            self.sig.value = 1 if k % 2 == 0 else 0
            if k % 2 == 0:
                self.rises.append(get_sim_time("ps"))
            k += 1


async def reset(dut, rxclk=None):
    """clk2 and ck2_rx running, rst_n low for 6 clk2 periods, then each domain's synchroniser released
    and a margin (clk1 starts 2 clk2 edges after rst_n rises, its registers 2 clk1 edges later)."""
    Clock(dut.clk2, CLK2_PS, unit="ps").start()
    rxclk = rxclk or RxClock(dut)
    cocotb.start_soon(rxclk.run())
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
    await FallingEdge(dut.clk1)
    dut.we.value = 0
    dut.addr.value = addr
    await FallingEdge(dut.clk1)
    return int(dut.rdata.value)


def chan_word(vref=32, dly=0, pre=0, post=0, drive=0, odt=0):
    return vref | dly << 8 | pre << 16 | post << 20 | drive << 24 | odt << 25


@cocotb.test()
async def byte_reset_registers(dut):
    c = Case("byte_reset_registers")
    await reset(dut)
    want = {0x00: 0, 0x01: 0, 0x02: 80 | 80 << 8, 0x03: 0, 0x28: 0x7F, 0x29: 0}
    want.update({0x04 + l: 0 for l in range(LANES)})
    want.update({0x20 + l: 0 for l in range(LANES)})
    want.update({0x10 + ch: chan_word() for ch in range(NCH)})
    for a, v in want.items():
        got = await read(dut, a)
        c.check(f"reset value at {a:#04x}", got == v, f"{got:#x} (expected {v:#x})")
    for a in (0x19, 0x30, 0xFF):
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
    c.end()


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
    await ClockCycles(dut.clk1, 24)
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
    c.check("no slip of the RX crossing", int(dut.rx_slip.value) == 0, int(dut.rx_slip.value))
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


# ---- the RX crossing with ck2_rx drifting against clk2

NTRAIN, NDATA = 120, 1400
RX_OFFS = [0, 3, 7, 8, 11, 13, 5, 15]


def serial_of(words):
    return [(w >> k) & 1 for w in words for k in range(16)]


async def rx_sweep(dut, name, ppm, seed):
    """ck2_rx at `ppm` off clk2 from a start phase of the seed's choosing; per lane, a bit offset, the
    training word, then NDATA random words; align through the registers during the training words.

    Latency (the figure rx_latency_words): from the rising edge of ck2_rx that launches the b word
    carrying a word's first bit to the clk2 edge at which rx_word takes the word (the RX word output;
    it is a falling edge of clk1, and the word clock's logic reads rx_word on the rising edge after it,
    half a word clock later); the worst over every data word of every lane over the sweep, in ps and in
    word clocks (rounded up). The monitor reads rx_word at each falling edge of clk2 with clk1 low, a
    quarter word clock after the edge that set it."""
    c = Case(name)
    rng = random.Random(seed)
    rx = RxClock(dut, ppm=ppm, phase_ps=rng.uniform(0, CLK2_PS), jitter=3, seed=seed)
    data = [[rng.randrange(1 << 16) for _ in range(NDATA)] for _ in range(LANES)]
    bits = [[rng.randrange(2) for _ in range(RX_OFFS[l])] + serial_of([TRAIN_WORD] * NTRAIN + data[l])
            for l in range(LANES)]
    nb = max(len(x) for x in bits) // 8 + 4
    launch = []          # launch[j]: the time of the ck2_rx edge that launched b word j
    mon = []             # (time of the clk2 edge that set rx_word, rx_word, rx_slip), one a word clock
    state = {"run": True, "mon": True}

    async def drive():
        for j in range(nb):
            await RisingEdge(dut.ck2_rx)
            launch.append(get_sim_time("ps"))
            v = 0
            for l in range(LANES):
                chunk = bits[l][8 * j:8 * j + 8]
                chunk += [0] * (8 - len(chunk))
                v |= sum(bit << i for i, bit in enumerate(chunk)) << (8 * l)
            dut.b.value = v
        state["run"] = False

    async def monitor():
        while state["mon"]:
            await FallingEdge(dut.clk2)
            if int(dut.clk1.value) == 0:
                mon.append((get_sim_time("ps") - CLK2_PS // 2, int(dut.rx_word.value), int(dut.rx_slip.value)))

    await reset(dut, rx)
    cocotb.start_soon(drive())
    cocotb.start_soon(monitor())
    await ClockCycles(dut.clk1, 20)
    await write(dut, 0x00, 1 << 6)
    await ClockCycles(dut.clk1, 30)
    link = await read(dut, 0x03)
    c.check("every lane aligned on the training words", (link >> 8) & 0xFF == 0xFF, f"link {link:#x}")
    t_aligned = get_sim_time("ps")
    while state["run"]:
        await ClockCycles(dut.clk1, 64)
    await ClockCycles(dut.clk1, 16)
    state["mon"] = False
    rx.running = False

    # The sweep: ck2_rx's phase against clk2 moved by more than one whole period over the data words.
    j0 = RX_OFFS[0] // 8 + 2 * NTRAIN
    j1 = min(len(launch) - 1, j0 + 2 * NDATA - 1)
    drift = (launch[j1] - launch[j0]) - (j1 - j0) * CLK2_PS
    c.check("ck2_rx's phase swept more than a whole clk2 period over the data", abs(drift) > CLK2_PS,
            f"{drift} ps")
    steps = {mon[i + 1][0] - mon[i][0] for i in range(len(mon) - 1)}
    c.check("the monitor read rx_word once a word clock", steps == {WORD_PS}, sorted(steps)[:4])
    slips = [t for t, _, sl in mon if sl and t > t_aligned]
    c.check("no slip of the RX crossing after alignment", not slips, slips[:3])
    worst = 0
    for l in range(LANES):
        vals = [(w >> (16 * l)) & 0xFFFF for _, w, _ in mon]
        at = find(vals, data[l])
        c.check(f"lane {l}: every data word received, in order, one a word clock", at is not None, "")
        if at is None:
            continue
        lats = []
        for k in range(NDATA):
            first_bit = RX_OFFS[l] + 16 * (NTRAIN + k)
            lats.append(mon[at + k][0] - launch[first_bit // 8])
        # No entry lost or read twice: the latency follows the drift of the launches, and nothing else.
        c.check(f"lane {l}: the latency moves by the drift alone", max(lats) - min(lats) <= abs(drift) + 8,
                (min(lats), max(lats), drift))
        worst = max(worst, max(lats))
    if worst:
        c.figure("rx_latency_ps", worst)
        c.figure("rx_latency_words", math.ceil(worst / WORD_PS))
    c.end()


@cocotb.test()
async def byte_rx_sweep_fast(dut):
    await rx_sweep(dut, "byte_rx_sweep_fast", +400.0, seed=21)


@cocotb.test()
async def byte_rx_sweep_slow(dut):
    await rx_sweep(dut, "byte_rx_sweep_slow", -400.0, seed=22)
