"""The register block's runner: rtl/regs.sv under Verilator, built once into build/logic/regs/.

    chan_word(vref_code, dly_code, tap_pre, tap_post, drive_sel=0, odt_sel=0) -> the 32-bit CHAN write word
    write_banks(long, short, mode) -> {"outputs": [NCH dicts of the six fields], "mode": MODE's read-back,
        "readback": {"long": [NCH words], "short": [NCH words]}}
    switch_mode(long, short, first, then) -> {"before": [NCH dicts], "after": [NCH dicts]}
    run_ops([op, ...]) -> the lines the ops print, parsed (the bus operations below)

What it gives: the per-channel settings written through the register block as the logic holds them,
the codes the lane bench reads (Vref code, DQS delay code, pre and post taps, drive and ODT selects).
The map (rtl/regs.sv's header; the README's register map is generated from it by scripts/regmap.py):
CHAN_LONG c at 0x10 + c (bank 0) and CHAN_SHORT c at 0x40 + c (bank 1) hold vref_code [5:0],
dly_code [13:8], tap_pre [18:16], tap_post [22:20], drive_sel [24], odt_sel [25], reset vref 32 and
the rest 0; MODE at 0x0F [0] selects the bank that drives the outputs (0 long, the reset, 1 short).

write_banks resets the block, writes
every channel of both banks (`long` and `short` are each one dict of settings for all NCH channels or
a list of NCH dicts, channel c at index c), then MODE (`mode` "long" or "short"), and gives every
channel's outputs and the read-back of every bank register and of MODE. switch_mode writes both banks
and MODE = `first`, then samples the outputs around the MODE write of `then`: just before the clock
edge on which it reaches MODE (the second edge of the write, rtl/regs.sv's header: `before`) and just
after it (`after`): every channel must move from one bank to the other on that edge.

The build is a Verilator model of module regs with NCH=9 (DQ 0..7 and DQS, as byte_top has it) and
LANES=1 (the lane-indexed status registers at lane 0 only) and a small C++ main (written here into
the build folder) that reads one operation a line from stdin:
    R          reset (rst_n low for two clocks, then high; bus idle)
    W a d      write d at address a: we high over one rising edge (which registers the write), then
               low over a second (on which the write reaches the register)
    E a d      the same write, printing the outputs ("O" line) before its second edge and after it
    Q a        prints "Q rdata" after two clock edges, addr = a at the first and 255 (unmapped, reads 0)
               at the second: a read's address is registered (addr_q), then its word (rdata), so
               rdata after the second edge is a's, and a read of one edge, or one that took addr
               at the second edge, would read 0 or another word
    O          prints "O vref dly pre post drive odt", the six outputs as packed integers
The status inputs are tied to 0. All operations of a call run in one process. It is rebuilt when
rtl/regs.sv or this file or logic/verilated.py changes (a digest of the three; logic/verilated.py
builds and runs it). No network. Every failure raises: a missing verilator, a failed build, an
argument out of range, not an int or an unknown key, a mode other than "long" or "short", a bank
list of other than NCH channels, a process that exits non-zero or prints a line that does not
parse, a value wider than its field, or a count of output lines that differs from the operations'.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from logic import verilated  # noqa: E402
REGS_SV = ROOT / "rtl" / "regs.sv"
KEEP_SV = ROOT / "rtl" / "keep_reg.sv"   # regs's copies of MODE
BUILD = ROOT / "build" / "logic" / "regs"
NCH = 9
#: bank base addresses (channel c at base + c) and MODE's address, as rtl/regs.sv's localparams
BANK_ADDR = {"long": 0x10, "short": 0x40}
MODE_ADDR = 0x0F
MODES = {"long": 0, "short": 1}
# field: (lowest bit, width), in the order of the harness's "O" line
FIELDS = {"vref_code": (0, 6), "dly_code": (8, 6), "tap_pre": (16, 3), "tap_post": (20, 3),
          "drive_sel": (24, 1), "odt_sel": (25, 1)}
OPTIONAL = ("drive_sel", "odt_sel")
OUTPUTS = tuple(FIELDS) + ("readback",)
WIDTHS = {**{name: w for name, (_, w) in FIELDS.items()}, "readback": 32}

HARNESS = r"""
// Written by logic/regs_run.py: reads bus operations a line (R, W a d, E a d, Q a, O) and prints what
// Q, O and E give (see logic/regs_run.py).
#include <cstdio>
#include <cstdlib>
#include "Vregs.h"
#include "verilated.h"
static void tick(Vregs* top) {
    top->clk = 0; top->eval();
    top->clk = 1; top->eval();
    top->clk = 0; top->eval();
}
static void outputs(Vregs* top) {
    std::printf("O %llu %llu %llu %llu %llu %llu\n", (unsigned long long)top->vref_code,
                (unsigned long long)top->dly_code, (unsigned long long)top->tap_pre,
                (unsigned long long)top->tap_post, (unsigned long long)top->drive_sel,
                (unsigned long long)top->odt_sel);
}
int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Vregs* top = new Vregs;
    top->busy = 0; top->done = 0; top->error = 0; top->phase = 0; top->lane = 0;
    top->pu_code = 0; top->pd_code = 0; top->trim_r = 0; top->trim_f = 0;
    top->lock = 0; top->aligned = 0; top->errors = 0; top->shifts = 0;
    top->align_tmo = 0; top->lock_tmo = 0; top->rx_slip = 0;
    top->rd_we = 0; top->rd_dly = 0; top->rd_vref = 0; top->rd_open = 0; top->rv_open = 0;
    top->rd_fail = 0; top->rd_wid = 0; top->rv_wid = 0;
    top->clk = 0; top->we = 0; top->addr = 0; top->wdata = 0; top->rst_n = 1; top->eval();
    char line[256];
    while (std::fgets(line, sizeof line, stdin)) {
        char op = 0;
        unsigned a = 0, d = 0;
        int n = std::sscanf(line, " %c %u %u", &op, &a, &d);
        if (n < 1) continue;
        if (op == 'R' && n == 1) {
            top->we = 0; top->addr = 0; top->wdata = 0;
            top->rst_n = 0; top->eval();
            tick(top); tick(top);
            top->rst_n = 1; top->eval();
        } else if ((op == 'W' || op == 'E') && n == 3) {
            top->we = 1; top->addr = a; top->wdata = d; top->eval();
            tick(top);  // the first edge registers the write (we_q, addr_q, wdata_q)
            top->we = 0; top->wdata = 0; top->eval();
            if (op == 'E') outputs(top);
            top->clk = 1; top->eval();  // the second writes the register
            if (op == 'E') outputs(top);
            top->clk = 0; top->eval();
        } else if (op == 'Q' && n == 2) {
            top->we = 0; top->addr = a; top->eval();
            tick(top);  // the first edge registers addr
            top->addr = 255; top->eval();
            tick(top);  // the second takes the register at the registered addr into rdata
            std::printf("Q %u\n", (unsigned)top->rdata);
            top->addr = 0; top->eval();
        } else if (op == 'O' && n == 1) {
            outputs(top);
        } else {
            std::fprintf(stderr, "regs harness: a line it does not know: %s", line);
            return 2;
        }
    }
    top->final();
    delete top;
    return 0;
}
"""


def build():
    """Build the Verilator model once (again when rtl/regs.sv, rtl/keep_reg.sv, this file or
    logic/verilated.py changed); returns the executable."""
    return verilated.build_once("regs_run", BUILD, "regs", [REGS_SV, KEEP_SV], HARNESS, __file__,
                                extra_args=(f"-GNCH={NCH}", "-GLANES=1"))


def _field(name, v):
    hi = (1 << FIELDS[name][1]) - 1
    if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= hi:
        raise ValueError(f"regs: {name} must be an integer 0..{hi}: {v!r}")
    return v


def _int(what, v, hi):
    if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= hi:
        raise ValueError(f"regs: {what} must be an integer 0..{hi}: {v!r}")
    return v


def chan_word(vref_code, dly_code, tap_pre, tap_post, drive_sel=0, odt_sel=0):
    """The 32-bit word that writes these settings to a CHAN register (rtl/regs.sv's map)."""
    vals = {"vref_code": vref_code, "dly_code": dly_code, "tap_pre": tap_pre, "tap_post": tap_post,
            "drive_sel": drive_sel, "odt_sel": odt_sel}
    word = 0
    for name, v in vals.items():
        word |= _field(name, v) << FIELDS[name][0]
    return word


def _check(case):
    if not isinstance(case, dict):
        raise ValueError(f"regs: a case must be a dict of settings: {case!r}")
    unknown = set(case) - set(FIELDS)
    if unknown:
        raise ValueError(f"regs: unknown settings {sorted(unknown)}")
    missing = [name for name in FIELDS if name not in OPTIONAL and name not in case]
    if missing:
        raise ValueError(f"regs: missing settings {missing}")
    return {name: _field(name, case.get(name, 0)) for name in FIELDS}


def _bank(name, bank):
    """A bank's settings as NCH checked dicts: one dict for every channel, or a list of NCH."""
    if isinstance(bank, dict):
        return [_check(bank)] * NCH
    if not isinstance(bank, (list, tuple)) or len(bank) != NCH:
        raise ValueError(f"regs: the {name} bank must be a dict of settings or a list of {NCH}: {bank!r}")
    return [_check(c) for c in bank]


def _mode(mode):
    if not isinstance(mode, str) or mode not in MODES:
        raise ValueError(f"regs: the mode must be one of {sorted(MODES)}: {mode!r}")
    return MODES[mode]


def _unpack(packed):
    """An "O" line's six packed outputs as NCH dicts (channel c's field of width w at bits [w c + w-1 : w c])."""
    chans = []
    for c in range(NCH):
        chans.append({name: (packed[name] >> (w * c)) & ((1 << w) - 1) for name, (_, w) in FIELDS.items()})
    return chans


def _parse(line):
    parts = line.split()
    ok = bool(parts) and all(p.isascii() and p.isdigit() for p in parts[1:])
    if ok and parts[0] == "Q" and len(parts) == 2:
        v = int(parts[1])
        if v >= 1 << 32:
            raise RuntimeError(f"regs_run: rdata wider than 32 bits: {line!r}")
        return v
    if ok and parts[0] == "O" and len(parts) == 1 + len(FIELDS):
        packed = {}
        for (name, (_, w)), p in zip(FIELDS.items(), parts[1:]):
            v = int(p)
            if v >= 1 << (w * NCH):
                raise RuntimeError(f"regs_run: {name} wider than {w * NCH} bits: {line!r}")
            packed[name] = v
        return _unpack(packed)
    raise RuntimeError(f"regs_run: an output line that does not parse: {line!r}")


#: output lines each operation prints
_PRINTS = {"reset": 0, "write": 0, "edge": 2, "read": 1, "outputs": 1}


def run_ops(ops):
    """Run bus operations in one process from power-up: ("reset",), ("write", addr, data),
    ("edge", addr, data) (a write; the outputs before and after its edge), ("read", addr) (-> rdata),
    ("outputs",) (-> NCH dicts). Returns what the printing operations give, in order."""
    lines, count = [], 0
    for op in ops:
        if not isinstance(op, tuple) or not op or op[0] not in _PRINTS:
            raise ValueError(f"regs: an unknown operation {op!r}")
        kind, args = op[0], op[1:]
        want = {"reset": 0, "write": 2, "edge": 2, "read": 1, "outputs": 0}[kind]
        if len(args) != want:
            raise ValueError(f"regs: {kind} takes {want} arguments: {op!r}")
        if args:
            _int("an address", args[0], 255)
        if len(args) == 2:
            _int("a data word", args[1], (1 << 32) - 1)
        letter = {"reset": "R", "write": "W", "edge": "E", "read": "Q", "outputs": "O"}[kind]
        lines.append(" ".join([letter] + [str(a) for a in args]) + "\n")
        count += _PRINTS[kind]
    if not count:
        return []
    exe = build()
    return [_parse(line) for line in verilated.run_lines("regs_run", exe, "".join(lines), count)]


def _bank_writes(long, short):
    banks = {"long": _bank("long", long), "short": _bank("short", short)}
    ops = [("reset",)]
    for name, chans in banks.items():
        ops += [("write", BANK_ADDR[name] + c, chan_word(**s)) for c, s in enumerate(chans)]
    return ops


def write_banks(long, short, mode):
    """Both banks and MODE written from reset; every channel's outputs, the banks' and MODE's
    read-back (see the module text)."""
    ops = _bank_writes(long, short) + [("write", MODE_ADDR, _mode(mode)), ("outputs",), ("read", MODE_ADDR)]
    ops += [("read", BANK_ADDR[name] + c) for name in ("long", "short") for c in range(NCH)]
    got = run_ops(ops)
    return {"outputs": got[0], "mode": got[1],
            "readback": {"long": got[2:2 + NCH], "short": got[2 + NCH:2 + 2 * NCH]}}


def switch_mode(long, short, first, then):
    """Both banks and MODE = first written from reset, then MODE = then; the outputs just before
    and just after that write's clock edge (see the module text)."""
    ops = _bank_writes(long, short) + [("write", MODE_ADDR, _mode(first)), ("edge", MODE_ADDR, _mode(then))]
    before, after = run_ops(ops)
    return {"before": before, "after": after}


if __name__ == "__main__":
    args = [int(a) for a in sys.argv[1:]]
    settings = dict(zip(FIELDS, args))
    reg = write_banks(long=settings, short=settings, mode="long")
    for k in FIELDS:
        print(k, reg["outputs"][0][k])
    print("readback", reg["readback"]["long"][0])
