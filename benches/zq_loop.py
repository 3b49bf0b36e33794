"""zq_loop bench (command bench, run through signoff): the byte's ZQ calibration as the product wires it, the
sequencer RTL inside byte_top (rtl/byte_top.sv) closed around the ZQ level's transistors (spice/zq.sp).

The wiring is the byte's naming rule between its logic and its analog levels ("bytepodslice: blocks and
ports": a bus is name[i] in SystemVerilog and name<i>, written nameI, in SPICE): each pin of the zq
subcircuit takes the byte_top port of its own name, a pin nameI bit [I] of the bus port name. The pins
that are no logic line are the bench's (zq_bench.NON_CODE_PINS): the supplies, zq_pad (the board's 240
ohm, not spread by res_scale, with 2 pF of pad and package), ck (the comparator's clock: the
sequencer's clock, byte_top's clk1, here a 1 GHz source through 100 ohm) and zq_hi, the level's
decision, which byte_top takes on its input port of that name. A logic pin of the level with no port
of its name is unconnected: the bench holds it at vss (its driver's input at vdd), names it, and counts
it (unconnected_pins).

The run (wire, then replica_table and the cocotb case tb/test_zq_loop.py on a Verilator build of
byte_top, one after the other):
1. The replica table of benches/zq_bench.py at the corner (one operating-point run): the codes nearest
   the 240 ohm and nearest the pull-up copy at the code found, which the found codes are held against.
2. byte_top from reset (clk2 at 2 GHz, the RX strobe still), a bus write of CTRL = 0x01 (start, the
   read training off), then the case reads STATUS every 64 clocks of clk1 until the training leaves its
   two ZQ phases (phase 3 or above) or ends (busy low), at most MAX_CLOCKS clocks, and reads the ZQ
   register. The level's pins follow byte_top's outputs at every falling edge of clk1; once they have
   held HOLD_CLOCKS clocks at a set of levels not decided before in a row, that set's decision is one
   transistor run of the whole level (zq_bench.LevelDecider.decide_pins: replica, reference, zq_mux,
   zq_swap and the byte's comparator with its fixed-seed mismatch, clocked; the transient from the
   operating point at those levels, three reads, their majority), and zq_hi holds it until the next.
   The seq's settle wait (128 clocks) covers HOLD_CLOCKS; the simulation stands still while ngspice runs.
Prints: the wiring (a line a port), unconnected_pins, error (STATUS error at the end: 0 none, rtl/seq.sv's
codes), zq_ended (1 when the training left the ZQ phases without error), pu_code and pd_code (the ZQ
register), pu_table_code and pd_table_code, pu_err_codes and pd_err_codes (found less table),
code_err_codes (the larger magnitude of the two), decisions, decision_cpu_s, decision_reruns, clocks, and
a line a decision. Exits non-zero when a source is missing or unparsed, the build or the case does not
run, a decision cannot be read, the case writes no result, or the run does not end within MAX_CLOCKS.
"""
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import ngbatch  # noqa: E402
import zq_bench  # noqa: E402

BYTE_TOP = ROOT / "rtl" / "byte_top.sv"
#: the comparator's clock pin and the byte_top port that clocks it (the sequencer's clock)
CLOCK_PIN = ("ck", "clk1")
#: clocks a set of the level's input levels must hold before its decision is run
HOLD_CLOCKS = 4
#: clk1 clocks the case may run: the two ZQ searches at their watchdog (rtl/seq.sv TIMEOUT_CYCLES =
#: 16 (128 + 15 + 4) a pass, four passes), the start and a margin
MAX_CLOCKS = 4 * 16 * (128 + 15 + 4) + 512


def fail(msg):
    sys.exit(f"zq_loop: {msg}")


def rtl_ports(text, module="byte_top"):
    """{port: (direction, width)} of an ANSI-style SystemVerilog module header (`input logic [H:L] name,`
    one port a declaration). Raises ValueError when the module is not found, has no port, or a port
    declaration does not parse."""
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+" + re.escape(module) + r"\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\((.*?)\);",
                  text, re.S)
    if not m:
        raise ValueError(f"rtl_ports: no module {module}")
    ports = {}
    for decl in (d.strip() for d in m.group(1).split(",")):
        if not decl:
            continue
        d = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+)\s*:\s*(\d+)\])?\s*(\w+)", decl)
        if not d:
            raise ValueError(f"rtl_ports: a port declaration that does not parse: {decl!r}")
        hi, lo = (int(d.group(2)), int(d.group(3))) if d.group(2) else (0, 0)
        if lo != 0 or hi < 0:
            raise ValueError(f"rtl_ports: {d.group(4)}: only [N:0] buses are read")
        if d.group(4) in ports:
            raise ValueError(f"rtl_ports: port {d.group(4)} declared twice")
        ports[d.group(4)] = (d.group(1), hi + 1)
    if not ports:
        raise ValueError(f"rtl_ports: module {module} has no port")
    return ports


def wire(pins, ports):
    """The byte's wiring of the level's pins to byte_top's ports (module text): (wiring, unconnected),
    wiring {pin: (port, bit)} for every pin but NON_CODE_PINS (bit None for a one-bit port, a pin nameI
    taking bit I of the bus port name, I below its width; a pin that is itself a port name takes that
    port), the comparator's decision zq_hi among them, and the ck pin to CLOCK_PIN's port; unconnected,
    the logic pins with no port of their name, in the level's order. Raises ValueError when the
    decision or the clock has no port of the right direction, or a logic pin would be driven by a
    byte_top input."""
    wiring, unconnected = {}, []
    for pin in pins:
        if pin in ("zq_pad", "vdd", "vddq", "vss"):
            continue
        if pin == CLOCK_PIN[0]:
            port = CLOCK_PIN[1]
            if ports.get(port) != ("output", 1):
                raise ValueError(f"wire: the clock pin {pin} wants the one-bit output {port} of byte_top")
            wiring[pin] = (port, None)
            continue
        if pin in ports:
            port, bit = pin, None
            if ports[port][1] != 1:
                raise ValueError(f"wire: pin {pin} is a {ports[port][1]}-bit port, not one line")
        else:
            m = re.fullmatch(r"(\w*?[A-Za-z_])(\d+)", pin)
            if not (m and m.group(1) in ports and int(m.group(2)) < ports[m.group(1)][1]):
                unconnected.append(pin)
                continue
            port, bit = m.group(1), int(m.group(2))
        want = "input" if pin == "zq_hi" else "output"
        if ports[port][0] != want:
            raise ValueError(f"wire: pin {pin} is on byte_top's {ports[port][0]} {port}, where an {want} is due")
        wiring[pin] = (port, bit)
    if "zq_hi" not in wiring:
        raise ValueError("wire: the level's decision zq_hi has no byte_top input of its name")
    return wiring, unconnected


def wiring_lines(wiring, unconnected):
    """A line a byte_top port: the level's pins it drives (or the pin that drives it), then a line of
    the unconnected pins."""
    by_port = {}
    for pin, (port, bit) in wiring.items():
        by_port.setdefault(port, []).append((pin, bit))
    out = [f"zq_loop: byte_top {port} -> " + " ".join(p if b is None else f"{p} ([{b}])" for p, b in pins)
           for port, pins in by_port.items()]
    out.append("zq_loop: unconnected level pins (held at vss): " + (" ".join(unconnected) or "none"))
    return out


def main():
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    header, netlist, work, vdd = ngbatch.command_env("zq_loop")
    try:
        pins = zq_bench.level_pins()
        ports = rtl_ports(BYTE_TOP.read_text())
        wiring, unconnected = wire(pins, ports)
    except (OSError, ValueError) as e:
        fail(str(e))
    for line in wiring_lines(wiring, unconnected):
        print(line)
    print(f"unconnected_pins = {len(unconnected)}")
    tab, _ = zq_bench.replica_table(work, header, netlist, vdd)
    level_path, copy_text, draws = zq_bench.mismatched_level(work, netlist)
    print("zq_loop: zq_cmp_" + zq_bench.ZQ_CMP_TAG + " draws (mV): "
          + ", ".join(f"{d} {1000 * v:+.3f}" for d, v in draws))
    cfg = {"wiring": {p: list(w) for p, w in wiring.items()}, "unconnected": unconnected,
           "inputs": zq_bench.input_pins(), "run_dir": str(work), "header": header, "netlist": netlist,
           "level": str(level_path), "copy": copy_text, "vdd": vdd, "hold": HOLD_CLOCKS,
           "max_clocks": MAX_CLOCKS, "result": str(work / "zq_loop_result.json")}
    import logic_bench
    try:
        res = logic_bench.byte_top_case(work, cfg, "test_zq_loop", "ZQ_LOOP_CONFIG")
    except RuntimeError as e:
        fail(str(e))
    for key in ("error", "phase", "busy", "pu_code", "pd_code", "clocks", "decisions"):
        if not isinstance(res.get(key), int):
            fail(f"the case's result has no {key}")
    if res["busy"] and res["phase"] < 3:
        fail(f"the training was still in phase {res['phase']} after {res['clocks']} clocks")
    print(f"error = {res['error']}")
    print(f"zq_ended = {int(res['error'] == 0 and res['phase'] >= 3)}")
    print(f"pu_code = {res['pu_code']}")
    print(f"pd_code = {res['pd_code']}")
    try:
        # the table's codes as the zq bench reads its chopped means against them (the row judges the distance)
        pu_t, pd_t, e_pu, e_pd, _ = zq_bench.chop_errors(
            tab, {"pu": (None, None, res["pu_code"]), "pd": (None, None, res["pd_code"])})
    except ValueError as e:
        fail(str(e))
    print(f"pu_table_code = {pu_t}")
    print(f"pd_table_code = {pd_t}")
    print(f"pu_err_codes = {e_pu}")
    print(f"pd_err_codes = {e_pd}")
    print(f"code_err_codes = {max(abs(e_pu), abs(e_pd))}")
    print(f"decisions = {res['decisions']}")
    print(f"decision_cpu_s = {res['cpu_s']:.1f}")
    print(f"decision_reruns = {res['reruns']}")
    print(f"clocks = {res['clocks']}")


if __name__ == "__main__":
    main()
