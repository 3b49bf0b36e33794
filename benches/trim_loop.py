"""trim_loop bench (command bench, run through signoff): the byte's slicer offset trim as the product wires
it, the sequencer RTL inside byte_top (rtl/byte_top.sv) closed around every DQ lane's receiver on
transistors (spice/rx_dq.sp).

The wiring is the byte's naming rule between its logic and its analog levels ("bytepodslice: blocks and
ports": a bus is name[i] in SystemVerilog and name<i>, written nameI, in SPICE; lane or channel k of a bus
of width W is bits [W*k + W-1 : W*k]): each logic pin of rx_dq takes lane l's share of the byte_top port of
its name. A pin nameI of the family name0 .. name(W-1) takes bit W*l + I of the port name; a one-bit pin
name takes bit l of a port of LANES bits, or the whole of a one-bit port, which every lane shares. The pins
that are no logic line are the bench's (BENCH_PINS): the pad, the strobe pair ck_r / ck_f and the
supplies. The trim's lines of byte_top (TRIM_PORTS: the sequencer's trim outputs trim_cal, trim_r and
trim_f, and its decision inputs q_r and q_f) must each reach a pin of rx_dq: a line of lane l's share of
such a port that no pin takes is unconnected, and so is a logic pin of rx_dq with no port of its name
(the bench holds it at vss and names it); unconnected_lines counts both.

Each lane's receiver, one ngspice run a decision (lane_deck):
- rx_dq as drawn, its two slicers the lane's mismatched copies of sa_slicer (benches/mismatch.py, the
  byte's seed BYTE_SEED, 12 mV sigma on every matched device; lane 0 takes the lane bench's tags r and
  f, lane l > 0 the tags rL and fL), with odt (spice/odt.sp) below it;
- the pad as an idle far end leaves it: 200 fF of pad and ESD (the channel's) and nothing on it but the
  receiver's ODT (the far end's driver off, so no DC current flows in the channel, which the operating
  point leaves at the pad's level);
- the strobe pair toggling at 8 GHz, as the slicers need their clocks to decide: complementary pulse
  sources (10 ps edges) through kit BUFx4 cells, the wire load on each;
- q_r and q_f each into two kit INVx2 inputs (the rx demux latches' first gates, as benches/rx_dq_tb.sp);
- every logic pin static at the level that byte_top's port gives it, driven by a ctl_inv from a DC level;
  the wire load on every net made here.
The transient starts from zero with the supplies ramped over 50 ps (uic: the operating point of the
receiver's extracted kit cells does not converge, as benches/rx_dq_tb.sp and the lane have it), the Vref
node and the pad given their levels as initial conditions (the DAC's node behind its ladder and
transmission-gate tree settles far slower than a decision lasts; in the product its code is the
register's from reset on, microseconds before the trims, and the idle pad has sat under the ODT as long),
the first strobe edge RAMP_SETTLE_PS after the start, at most DEC_STEP_PS a
time step (the slicer bench's); after DEC_SKIP clocks of each strobe, q_r and q_f are read DEC_READ_PS
after each of DEC_READS source edges of their own clock, and each decision is the majority of its reads
(rtl/seq.sv takes the majority of its votes). A read between READ_LO and READ_HI of vdd (a level inside
the latch's metastable window) is taken by vdd / 2, as a synchroniser takes it either way, and counted
(unsettled_reads); a missing read, an ngspice fault or a run that stops early ends the bench.

The run (the cocotb case tb/test_trim_loop.py on a Verilator build of byte_top): byte_top from reset
(clk2 at 2 GHz, the RX strobe still), a bus write of CTRL = 0x01 (start, the read training off, so the
training ends after the trims), then STATUS every 64 clocks of clk1 until busy falls, at most MAX_CLOCKS
clocks, then the TRIM registers of the eight lanes. The ZQ searches answer from the recorded replica
tables of the corner (tb/plant.py, the logic bench's plant, through tb/seqplant.py): the bench judges the
trims, the ODT's code sets no level at an idle pad (no DC current: the pad sits at VDDQ whatever the
code), and the zq_loop bench closes the ZQ searches on transistors. Each lane's pin levels follow
byte_top's outputs at every falling edge of clk1; once they have held HOLD_CLOCKS clocks at a set not
decided before in a row, that set's decision is one run of the lane, and the lane's q_r and q_f bits hold
it until the next. The simulation stands still while ngspice runs.
Prints: the wiring (a line a port), unconnected_lines, error (STATUS error at the end: 0 none; rtl/seq.sv's
codes, 8 and 9 a trim whose decision is the same at both ends of its range), done, the trims of each lane
(trim_rL and trim_fL, signed), decisions, decision_cpu_s, unsettled_reads, clocks and a line a decision.
Exits non-zero when a source is missing or unparsed, the build or the case does not run, a decision cannot
be read, the case writes no result, or the training does not end within MAX_CLOCKS.
"""
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import mismatch  # noqa: E402
import ngbatch  # noqa: E402
import zq_bench  # noqa: E402
import zq_loop  # noqa: E402

BYTE_TOP = ROOT / "rtl" / "byte_top.sv"
LEVEL_SP = ROOT / "spice" / "rx_dq.sp"
ODT_SP = ROOT / "spice" / "odt.sp"
#: the DQ lanes of the byte (rtl/byte_top.sv: seq's LANES)
LANES = 8
#: rx_dq's pins that are the bench's, not logic lines
BENCH_PINS = ("pad", "ck_r", "ck_f", "vdd", "vddq", "vss")
#: the decisions: rx_dq's outputs, byte_top's inputs
DECISION_PINS = ("q_r", "q_f")
#: the sequencer's trim lines on byte_top: each lane's share must reach a pin of rx_dq
TRIM_PORTS = ("trim_cal", "trim_r", "trim_f", "q_r", "q_f")
#: clocks a set of a lane's pin levels must hold before its decision is run (the trim's settle is 32)
HOLD_CLOCKS = 4
#: clk1 clocks the case may run: ZQ (four passes at their watchdog, 16 x 147 clocks each), the ALU step
#: (9 channels of 132 clocks), 16 trims at their watchdog (16 x 55 clocks each), the start and a margin
MAX_CLOCKS = 4 * 16 * 147 + 9 * 132 + 16 * 16 * 55 + 1024
#: the idle pad's capacitance (the channel's pad and ESD, as in the lane)
PAD_F = 200e-15
#: the decision run: strobe period, the first source edge after the supplies' ramp, the clocks skipped,
#: the reads and their time after each source edge, the largest time step
T_CK_PS = 125.0
RAMP_SETTLE_PS = 300.0
DEC_SKIP = 2
DEC_READS = 3
DEC_READ_PS = 100.0
DEC_STEP_PS = 2.0
READ_LO, READ_HI = 0.2, 0.8
#: rx_dq's slicer calls and the mismatched copies' tags of each lane
SLICER_CALLS = ("xsr", "xsf")


def fail(msg):
    sys.exit(f"trim_loop: {msg}")


def lane_tags(lane):
    """(rising, falling) instance tags of lane `lane`'s slicers: the lane bench's r and f for lane 0."""
    if not 0 <= lane < LANES:
        raise ValueError(f"lane {lane} outside 0..{LANES - 1}")
    return ("r", "f") if lane == 0 else (f"r{lane}", f"f{lane}")


def lane_entries(lane):
    """The lane's mismatched instances in benches/mismatch.py's form: (cell, tag, level, call)."""
    return tuple(("sa_slicer", tag, "rx_dq.sp", call) for tag, call in zip(lane_tags(lane), SLICER_CALLS))


def level_pins():
    """rx_dq's pins (spice/rx_dq.sp), in order."""
    return zq_bench.subckt_pins(LEVEL_SP.read_text(), "rx_dq")


def logic_pins(pins):
    """The logic pins of rx_dq: every pin but BENCH_PINS, in order."""
    return [p for p in pins if p not in BENCH_PINS]


def families(pins):
    """{family: width} of the logic pins: a pin nameI counts in the family name when name0 .. name(W-1)
    are all pins (W its width), else it is a one-bit pin of its own name (width 1)."""
    out = {}
    for p in pins:
        m = re.fullmatch(r"(\w*?[A-Za-z_])(\d+)", p)
        if m:
            out.setdefault(m.group(1), set()).add(int(m.group(2)))
    fam = {}
    for name, idx in out.items():
        if idx == set(range(len(idx))) and name not in pins:
            fam[name] = len(idx)
    return fam


def wire(pins, ports, lanes=LANES):
    """The byte's wiring of each lane's rx_dq to byte_top's ports (module text): (wiring, unconnected).
    wiring[lane] = {pin: (port, bit)} for every logic pin of rx_dq (bit None for a one-bit port every
    lane shares); unconnected = the logic pins with no port of their name (as 'pin PIN') and the lines of
    each lane's share of TRIM_PORTS that no pin takes (as 'PORT[BIT]', a shared one-bit port once).
    Raises ValueError when a port is too narrow for the lanes, a pin is on a port of the wrong direction
    (the decisions on byte_top inputs, every other pin on an output), or a decision has no port."""
    logic = logic_pins(pins)
    fam = families(logic)
    wiring = {lane: {} for lane in range(lanes)}
    unconnected = []
    for pin in logic:
        m = re.fullmatch(r"(\w*?[A-Za-z_])(\d+)", pin)
        if m and m.group(1) in fam:
            port, width, idx = m.group(1), fam[m.group(1)], int(m.group(2))
        else:
            port, width, idx = pin, 1, 0
        if port not in ports:
            unconnected.append(f"pin {pin}")
            continue
        want = "input" if pin in DECISION_PINS else "output"
        if ports[port][0] != want:
            raise ValueError(f"wire: pin {pin} is on byte_top's {ports[port][0]} {port}, where an {want} is due")
        pw = ports[port][1]
        for lane in range(lanes):
            if width == 1 and pw == 1:
                wiring[lane][pin] = (port, None)
            elif pw >= width * lanes:
                wiring[lane][pin] = (port, width * lane + idx)
            else:
                raise ValueError(f"wire: byte_top's {port} has {pw} bits, too few for {lanes} lanes of {width}")
    for d in DECISION_PINS:
        if d not in wiring[0]:
            raise ValueError(f"wire: the decision {d} has no byte_top input of its name")
    for port in TRIM_PORTS:
        if port not in ports:
            raise ValueError(f"wire: byte_top has no trim line {port}")
        pw = ports[port][1]
        taken = {(w[0], w[1]) for lane in wiring.values() for w in lane.values()}
        lines = [(port, None)] if pw == 1 else [(port, b) for b in range(pw)]
        for line in lines:
            if line not in taken:
                unconnected.append(port if line[1] is None else f"{port}[{line[1]}]")
    return wiring, unconnected


def wiring_lines(wiring, unconnected):
    """A line a byte_top port: lane 0's pins on it (the other lanes take their own shares), then the
    unconnected lines."""
    by_port = {}
    for pin, (port, bit) in wiring[0].items():
        by_port.setdefault(port, []).append((pin, bit))
    out = [f"trim_loop: byte_top {port} -> lane 0 " + " ".join(p if b is None else f"{p} ([{b}])" for p, b in pins)
           for port, pins in by_port.items()]
    out.append("trim_loop: unconnected lines: " + (" ".join(unconnected) or "none"))
    return out


def lane_levels(ports, lane_wiring, unconnected_pins):
    """{pin: 0 or 1} of a lane's logic input pins from byte_top's port values {port: int}; an
    unconnected pin 0."""
    out = {}
    for pin, (port, bit) in lane_wiring.items():
        if pin in DECISION_PINS:
            continue
        v = ports[port]
        out[pin] = v & 1 if bit is None else (v >> bit) & 1
    for pin in unconnected_pins:
        out[pin] = 0
    return out


def lane_level(run_dir, lane):
    """The lane's rx_dq (its slicer calls on the lane's copies) written into run_dir; its path."""
    text = mismatch.level_with_copies("rx_dq.sp", LEVEL_SP.read_text(), lane_entries(lane))
    path = pathlib.Path(run_dir) / f"rx_dq_l{lane}.sp"
    path.write_text(f"* spice/rx_dq.sp with lane {lane}'s slicer calls on its mismatched copies "
                    "(written by benches/trim_loop.py)\n" + text)
    return path


def lane_copies(netlist_text, lane):
    """(SPICE text of the lane's two mismatched slicers, {tag: draws})."""
    return mismatch.copies(netlist_text, lane_entries(lane), mismatch.BYTE_SEED)


def read_times_ps(side):
    """The DEC_READS read instants of q_r (side 'r') or q_f ('f'): DEC_READ_PS after each source edge
    of its clock from edge DEC_SKIP on (ck_f's edges half a period after ck_r's)."""
    off = 0.0 if side == "r" else T_CK_PS / 2
    return [RAMP_SETTLE_PS + off + (DEC_SKIP + k) * T_CK_PS + DEC_READ_PS for k in range(DEC_READS)]


def vref_level(pins, vdd):
    """The Vref DAC's level at the pins' vref_code0..5 (spice/rx_dq.sp: vddq (80 + code) / 160)."""
    code = sum(pins[f"vref_code{b}"] << b for b in range(6))
    return vdd * (80 + code) / 160


def lane_deck(header, netlist, copy_text, level_path, pins, vdd, label=""):
    """One decision of a lane's receiver (module text): rx_dq of level_path with every pin on the net of
    its name, `pins` {logic input pin: 0 or 1} (every logic input of the level once), the idle pad, the
    strobe pair and the decisions' loads, from zero with the supplies ramped. Prints "TRREAD side k v"
    for each read, last "TRIM_DEC_DONE". Raises ValueError on pins that are not the level's logic inputs
    or not 0 or 1."""
    allp = zq_bench.subckt_pins(pathlib.Path(level_path).read_text(), "rx_dq")
    want = [p for p in logic_pins(allp) if p not in DECISION_PINS]
    if sorted(pins) != sorted(want):
        raise ValueError(f"lane_deck: the pins given ({sorted(pins)}) are not the level's inputs ({sorted(want)})")
    bad = [p for p, v in pins.items() if isinstance(v, bool) or v not in (0, 1)]
    if bad:
        raise ValueError(f"lane_deck: pins not at 0 or 1: {bad}")
    t0 = RAMP_SETTLE_PS
    tstop = max(read_times_ps("f")) + 10.0
    sup = "pwl(0 0 50p {vdd})"
    half = T_CK_PS / 2
    out = [f"* rx_dq: one trim decision, {label or 'pins'} (written by benches/trim_loop.py)",
           f'.include "{header}"', f'.include "{netlist}"', copy_text, f'.include "{ODT_SP}"',
           f'.include "{level_path}"', ".option abstol=1e-11 klu",
           f"vdd vdd 0 {sup}", f"vddq vddq 0 {sup}",
           f"vckr ckr0 0 pulse(0 {{vdd}} {t0:g}p 10p 10p {half - 10:g}p {T_CK_PS:g}p)",
           f"vckf ckf0 0 pulse({{vdd}} 0 {t0:g}p 10p 10p {half - 10:g}p {T_CK_PS:g}p)",
           "xbr 0 vdd ckr0 ck_r BUFx4_ASAP7_75t_R", "xbf 0 vdd ckf0 ck_f BUFx4_ASAP7_75t_R",
           "cwr ck_r 0 {wire_ff*cap_scale*1f}", "cwf ck_f 0 {wire_ff*cap_scale*1f}",
           f"cpad pad 0 {PAD_F:g}"]
    for n in want:
        # ctl_inv inverts: its input at 0 puts the line at vdd
        out += [f"vs_{n} s_{n} 0 {{{'0' if pins[n] else 'vdd'}}}", f"xb_{n} s_{n} {n} vdd 0 ctl_inv mo=1",
                f"cw_{n} {n} 0 {{wire_ff*cap_scale*1f}}"]
    out.append("xrx " + " ".join("0" if p == "vss" else p for p in allp) + " rx_dq")
    for q in DECISION_PINS:
        out += [f"xl{q}a 0 vdd {q} {q}_la INVx2_ASAP7_75t_R", f"xl{q}b 0 vdd {q} {q}_lb INVx2_ASAP7_75t_R",
                f"cw{q}a {q}_la 0 {{wire_ff*cap_scale*1f}}", f"cw{q}b {q}_lb 0 {{wire_ff*cap_scale*1f}}"]
    out += [f".ic v(xrx.vref)={vref_level(pins, vdd):.6g} v(pad)={vdd:.6g}",
            ".control", f"tran 1p {tstop:.1f}p 0 {DEC_STEP_PS:g}p uic",
            "let tlast = time[length(time) - 1]",
            f"if tlast lt {tstop * 0.999e-12:.6e}", 'echo "trim_loop: the transient stopped early"', "quit", "end"]
    for side, q in (("r", "q_r"), ("f", "q_f")):
        for k, t in enumerate(read_times_ps(side)):
            out += [f"meas tran m{side}{k} find v({q}) at={t:.1f}p", f'echo "TRREAD {side} {k} $&m{side}{k}"']
    out += ['echo "TRIM_DEC_DONE"', "quit", ".endc", ".end", ""]
    return "\n".join(out)


def parse_decision(text, vdd):
    """({'q_r': 0/1, 'q_f': 0/1}, reads {side: [volts]}, unsettled) of one decision run, each decision
    the majority of its DEC_READS reads taken by vdd / 2, unsettled the count of reads between READ_LO
    and READ_HI of vdd. Raises zq_bench.SearchError on a missing end line or a read missing, doubled,
    unparsed or not finite."""
    if "TRIM_DEC_DONE" not in text:
        raise zq_bench.SearchError("decision: the run did not reach its end line (no TRIM_DEC_DONE)")
    reads = {"r": {}, "f": {}}
    for line in text.splitlines():
        f = line.split()
        if f[:1] != ["TRREAD"]:
            continue
        try:
            if len(f) != 4 or f[1] not in reads:
                raise ValueError
            k, v = int(f[2]), float(f[3])
        except ValueError:
            raise zq_bench.SearchError(f"decision: a read that does not parse: {line!r}")
        if not (v == v and abs(v) < 10):
            raise zq_bench.SearchError(f"decision: a read that is not a voltage: {line!r}")
        if k in reads[f[1]]:
            raise zq_bench.SearchError(f"decision: read {f[1]} {k} printed twice")
        reads[f[1]][k] = v
    out, unsettled = {}, 0
    for side, q in (("r", "q_r"), ("f", "q_f")):
        if sorted(reads[side]) != list(range(DEC_READS)):
            raise zq_bench.SearchError(f"decision: reads of {q} {sorted(reads[side])} where {DEC_READS} were due")
        vals = [reads[side][k] for k in range(DEC_READS)]
        unsettled += sum(READ_LO * vdd < v < READ_HI * vdd for v in vals)
        out[q] = int(sum(v > vdd / 2 for v in vals) > DEC_READS // 2)
        reads[side] = vals
    return out, reads, unsettled


class LaneDecider:
    """decide(lane, pins, label): one ngspice run of lane_deck for that lane, in run_dir/dec, named by
    its order; the CPU seconds of every run and a log line each."""

    def __init__(self, run_dir, header, netlist, vdd, lanes=LANES):
        self.dir = pathlib.Path(run_dir) / "dec"
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd = header, netlist, vdd
        ntext = pathlib.Path(netlist).read_text()
        self.lanes = {}
        for lane in range(lanes):
            copy_text, draws = lane_copies(ntext, lane)
            self.lanes[lane] = (copy_text, lane_level(self.dir, lane), draws)
        self.n = 0
        self.cpu_s = 0.0
        self.unsettled = 0
        self.lines = []

    def decide(self, lane, pins, label):
        copy_text, level, _ = self.lanes[lane]
        name = f"d{self.n:03d}_l{lane}_{label}"
        self.n += 1
        (self.dir / f"{name}.sp").write_text(
            lane_deck(self.header, self.netlist, copy_text, level, pins, self.vdd, f"lane {lane} {label}"))
        rc, out, cpu = ngbatch.run_timed(self.dir, f"{name}.sp", f"{name}.log")
        self.cpu_s += cpu
        bad = zq_bench.run_faults(out, "ramp")
        if rc != 0:
            raise zq_bench.SearchError(f"decision: ngspice failed in {name} (exit {rc}); see {self.dir / (name + '.log')}")
        if bad:
            raise zq_bench.SearchError(f"decision: {bad} in {name}")
        try:
            q, reads, unsettled = parse_decision(out, self.vdd)
        except zq_bench.SearchError as e:
            raise zq_bench.SearchError(f"{e} ({name})")
        self.unsettled += unsettled
        self.lines.append(f"trim_loop: {name}: q_r {q['q_r']} ({' '.join(f'{v:.3f}' for v in reads['r'])} V), "
                          f"q_f {q['q_f']} ({' '.join(f'{v:.3f}' for v in reads['f'])} V), {cpu:.1f} CPU s")
        return q


def trim_value(code):
    """A 6-bit signed-magnitude trim code ([4:0] |t|, [5] t < 0) to t."""
    return -(code & 31) if code & 32 else code & 31


def main():
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    header, netlist, work, vdd = ngbatch.command_env("trim_loop")
    process = ngbatch.env("SIGNOFF_PROCESS", "trim_loop")
    res_scale = float(ngbatch.env("SIGNOFF_RES_SCALE", "trim_loop"))
    try:
        pins = level_pins()
        ports = zq_loop.rtl_ports(BYTE_TOP.read_text())
        wiring, unconnected = wire(pins, ports)
    except (OSError, ValueError) as e:
        fail(str(e))
    for line in wiring_lines(wiring, unconnected):
        print(line)
    print(f"unconnected_lines = {len(unconnected)}")
    cfg = {"wiring": {str(l): {p: list(w) for p, w in lw.items()} for l, lw in wiring.items()},
           "unconnected_pins": [u.split(" ", 1)[1] for u in unconnected if u.startswith("pin ")],
           "run_dir": str(work), "header": header, "netlist": netlist, "vdd": vdd, "process": process,
           "res_scale": res_scale, "hold": HOLD_CLOCKS, "max_clocks": MAX_CLOCKS, "lanes": LANES,
           "result": str(work / "trim_loop_result.json")}
    import logic_bench
    try:
        res = logic_bench.byte_top_case(work, cfg, "test_trim_loop", "TRIM_LOOP_CONFIG")
    except RuntimeError as e:
        fail(str(e))
    for key in ("error", "phase", "busy", "done", "clocks", "decisions", "trims", "unsettled"):
        if key not in res:
            fail(f"the case's result has no {key}")
    if res["busy"]:
        fail(f"the training was still in phase {res['phase']} after {res['clocks']} clocks")
    if len(res["trims"]) != LANES:
        fail(f"the case read {len(res['trims'])} lanes' trims where {LANES} were due")
    print(f"error = {res['error']}")
    print(f"done = {res['done']}")
    for lane, (tr, tf) in enumerate(res["trims"]):
        print(f"trim_r{lane} = {trim_value(tr)}")
        print(f"trim_f{lane} = {trim_value(tf)}")
    print(f"decisions = {res['decisions']}")
    print(f"decision_cpu_s = {res['cpu_s']:.1f}")
    print(f"unsettled_reads = {res['unsettled']}")
    print(f"clocks = {res['clocks']}")


if __name__ == "__main__":
    main()
