"""cocotb case of the trim_loop bench (benches/trim_loop.py, its module text): byte_top's slicer offset trims
closed around every DQ lane's receiver on transistors, each lane's rx_dq pins on byte_top's ports as the
bench's wiring gives them; the ZQ searches answer from the corner's recorded replica tables.

$TRIM_LOOP_CONFIG names the bench's JSON config: the wiring {lane: {pin: [port, bit or null]}}, the
unconnected pins (held at 0), the decision runs' folder, deck files, supply, process and res_scale, HOLD,
the clock limit and the result file this case writes: {"error", "phase", "busy", "done", "trims",
"clocks", "decisions", "cpu_s", "unsettled", "lines", "fault"}.
"""
import json
import os
import pathlib
import sys

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

import plant as P
from seqplant import SeqPlant
from test_byte import read, reset, write

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_loop  # noqa: E402
import zq_bench  # noqa: E402

#: CTRL: start, with the read training off (rd_train, bit 7, 0)
CTRL_START = 0x01
ZQ_PORTS = ("zq_hi", "zq_sel", "zq_swap", "zq_code", "pu_code")


class LanePlant:
    """q_r and q_f of every lane from that lane's receiver on transistors (module text): at each falling
    edge of clk1 each lane's pin levels from byte_top's ports; a lane's set held `hold` clocks and not
    the last one decided for that lane is decided by `decide(lane, levels, label)`, and the lane's bits
    of q_r and q_f hold that decision."""

    def __init__(self, dut, cfg, decide):
        self.dut = dut
        self.wiring = {int(l): {p: tuple(w) for p, w in lw.items()} for l, lw in cfg["wiring"].items()}
        self.unconnected = cfg["unconnected_pins"]
        self.hold = int(cfg["hold"])
        self.driving = sorted({w[0] for lw in self.wiring.values() for p, w in lw.items()
                               if p not in trim_loop.DECISION_PINS})
        self.decide = decide
        self.q = {"q_r": 0, "q_f": 0}
        self.running = True
        self.fault = None

    def label(self, levels):
        def word(prefix):
            bits = sorted((p for p in levels if p.startswith(prefix) and p[len(prefix):].isdigit()),
                          key=lambda p: int(p[len(prefix):]))
            return sum(levels[p] << k for k, p in enumerate(bits))
        extra = "".join(f"_{p}{v}" for p, v in sorted(levels.items())
                        if not any(p.startswith(x) and p[len(x):].isdigit()
                                   for x in ("odt_en", "vref_code", "trim_r", "trim_f")))
        return (f"odt{word('odt_en'):05x}_v{word('vref_code')}_r{word('trim_r')}_f{word('trim_f')}" + extra)

    async def run(self):
        lanes = sorted(self.wiring)
        state = {l: None for l in lanes}
        held = {l: 0 for l in lanes}
        decided = {l: None for l in lanes}
        while self.running:
            await FallingEdge(self.dut.clk1)
            ports = {p: int(getattr(self.dut, p).value) for p in self.driving}
            for lane in lanes:
                now = trim_loop.lane_levels(ports, self.wiring[lane], self.unconnected)
                if now != state[lane]:
                    state[lane], held[lane] = now, 0
                    continue
                held[lane] += 1
                if held[lane] == self.hold and now != decided[lane]:
                    try:
                        q = self.decide(lane, dict(now), self.label(now))
                    except zq_bench.SearchError as e:
                        self.fault = str(e)
                        self.running = False
                        return
                    decided[lane] = now
                    for pin in trim_loop.DECISION_PINS:
                        port, bit = self.wiring[lane][pin]
                        b = 0 if bit is None else bit
                        self.q[port] = (self.q[port] & ~(1 << b)) | (q[pin] << b)
                        getattr(self.dut, port).value = self.q[port]


@cocotb.test()
async def trim_loop_case(dut):
    cfg = json.loads(pathlib.Path(os.environ["TRIM_LOOP_CONFIG"]).read_text())
    decider = trim_loop.LaneDecider(cfg["run_dir"], cfg["header"], cfg["netlist"], float(cfg["vdd"]),
                                    int(cfg["lanes"]))
    res = {"fault": None}
    await reset(dut, strobe=False)
    zq = SeqPlant(dut.clk1, {n: getattr(dut, n) for n in ZQ_PORTS},
                  [P.corner_plant(cfg["process"], float(cfg["res_scale"]), 0.0, 0.0, 1, 1)], slicers=False)
    cocotb.start_soon(zq.run())
    lanes = LanePlant(dut, cfg, decider.decide)
    cocotb.start_soon(lanes.run())
    await write(dut, 0x00, CTRL_START)
    clocks, status = 0, 1
    while clocks < int(cfg["max_clocks"]) and lanes.fault is None:
        await ClockCycles(dut.clk1, 64)
        clocks += 64
        status = await read(dut, 0x01)
        if not status & 1:
            break
    lanes.running = False
    zq.running = False
    trims = []
    for lane in range(int(cfg["lanes"])):
        t = await read(dut, 0x04 + lane)
        trims.append([t & 63, (t >> 8) & 63])
    res.update({"error": (status >> 4) & 15, "phase": (status >> 8) & 7, "busy": status & 1,
                "done": (status >> 1) & 1, "trims": trims, "clocks": clocks, "decisions": decider.n,
                "cpu_s": decider.cpu_s, "unsettled": decider.unsettled, "lines": decider.lines,
                "fault": lanes.fault})
    pathlib.Path(cfg["result"]).write_text(json.dumps(res, indent=1))
    assert lanes.fault is None, lanes.fault
