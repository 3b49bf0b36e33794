"""cocotb case of the zq_loop bench (benches/zq_loop.py, its module text): byte_top's ZQ searches closed
around the ZQ level's transistors, the level's pins on byte_top's ports as the bench's wiring gives them.

$ZQ_LOOP_CONFIG names the bench's JSON config: the wiring {pin: [port, bit or null]}, the unconnected
pins (held at 0), the level's input pins, the decision runs' folder, deck files and supply, HOLD and the
clock limit, and the result file this case writes: {"error", "phase", "busy", "pu_code", "pd_code",
"clocks", "decisions", "cpu_s", "reruns", "lines", "fault"}.
"""
import json
import os
import pathlib
import sys

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

from test_byte import read, reset, write

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import zq_bench  # noqa: E402

#: CTRL: start, with the read training off (rd_train, bit 7, 0)
CTRL_START = 0x01


def levels(ports, wiring, unconnected, inputs):
    """The level's input pins' levels {pin: 0 or 1} from byte_top's port values `ports` {port: int}:
    each wired input pin its port's bit (the whole one-bit port where bit is None), each unconnected
    pin 0. Raises ValueError when an input pin is neither wired nor unconnected."""
    out = {}
    for pin in inputs:
        if pin in unconnected:
            out[pin] = 0
        elif pin in wiring:
            port, bit = wiring[pin]
            v = ports[port]
            out[pin] = v & 1 if bit is None else (v >> bit) & 1
        else:
            raise ValueError(f"levels: input pin {pin} is neither wired nor unconnected")
    return out


def label(ports, driving):
    """A run's name from the byte_top ports that drive the level: port and value, joined."""
    return "_".join(f"{p}{ports[p]}" for p in driving)


class LevelPlant:
    """zq_hi from the level's transistors (module text): at each falling edge of clk1 the level's
    input levels from byte_top's ports; a set held `hold` clocks and not the last one decided is
    decided by `decide(levels, label)`, and zq_hi holds that decision."""

    def __init__(self, dut, cfg, decide):
        self.dut = dut
        self.wiring = {p: tuple(w) for p, w in cfg["wiring"].items() if p in cfg["inputs"]}
        self.unconnected = cfg["unconnected"]
        self.inputs = cfg["inputs"]
        self.hold = int(cfg["hold"])
        self.driving = sorted({w[0] for w in self.wiring.values()})
        self.decide = decide
        self.running = True
        self.fault = None

    async def run(self):
        state, held, decided = None, 0, None
        while self.running:
            await FallingEdge(self.dut.clk1)
            ports = {p: int(getattr(self.dut, p).value) for p in self.driving}
            now = levels(ports, self.wiring, self.unconnected, self.inputs)
            if now != state:
                state, held = now, 0
                continue
            held += 1
            if held == self.hold and state != decided:
                try:
                    self.dut.zq_hi.value = self.decide(dict(state), label(ports, self.driving))
                except zq_bench.SearchError as e:
                    self.fault = str(e)
                    self.running = False
                    return
                decided = state


@cocotb.test()
async def zq_loop(dut):
    cfg = json.loads(pathlib.Path(os.environ["ZQ_LOOP_CONFIG"]).read_text())
    decider = zq_bench.LevelDecider(cfg["run_dir"], cfg["header"], cfg["netlist"], cfg["level"], cfg["copy"],
                                    float(cfg["vdd"]))
    res = {"fault": None}
    await reset(dut, strobe=False)
    plant = LevelPlant(dut, cfg, decider.decide_pins)
    cocotb.start_soon(plant.run())
    await write(dut, 0x00, CTRL_START)
    clocks, status = 0, 1
    while clocks < int(cfg["max_clocks"]) and plant.fault is None:
        await ClockCycles(dut.clk1, 64)
        clocks += 64
        status = await read(dut, 0x01)
        if not status & 1 or (status >> 8) & 7 >= 3:
            break
    plant.running = False
    zq = await read(dut, 0x02)
    res.update({"error": (status >> 4) & 15, "phase": (status >> 8) & 7, "busy": status & 1,
                "pu_code": zq & 127, "pd_code": (zq >> 8) & 127, "clocks": clocks, "decisions": decider.n,
                "cpu_s": decider.cpu_s, "reruns": decider.reruns, "lines": decider.lines, "fault": plant.fault})
    pathlib.Path(cfg["result"]).write_text(json.dumps(res, indent=1))
    assert plant.fault is None, plant.fault
