"""The ALU's runner: rtl/alu.sv under Verilator, built once into build/logic/alu/.

    alu(pu_code, pd_code, drive_sel=0, odt_sel=0, tap_pre=0, tap_post=0)
        -> {"pu_en": [18 ints], "pd_en": [...], "sel_pre": [...], "sel_post": [...], "odt_en": [...]}
    alu_many([dict of those arguments, ...], mc=MC) -> [the same dicts, in order]   (one process for them all)
    alu_restart_many([(first, k, second), ...], mc=MC) -> [second's outputs, in order]
        (a run of `first` dropped k clocks after its start clock by a start with `second`)

mc is the alu's parameter MC (clocks a step, rtl/alu.sv): the default is the one rtl/seq.sv builds it
with; mc = 1 runs the same logic with a step a clock (eight times fewer clocks), for long sweeps of cases.

List index k is slice group k (bit k of the 18-bit side code). The build is a Verilator model of
module alu (clocked) with a small C++ main (written here into the build folder) that reads one line of
six integers a case from stdin, gives them with start for one clock, clocks until done, and prints the
five outputs as integers and the clocks the run took (which must be run_clocks(mc)); it is rebuilt when rtl/alu.sv or
this file or logic/verilated.py changes (a digest of the three; logic/verilated.py builds and runs it). No network. Every failure raises: a missing verilator, a failed
build, an argument out of range, a process that exits non-zero or prints a line that does not parse,
or a count of output lines that differs from the cases.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from logic import verilated  # noqa: E402
ALU_SV = ROOT / "rtl" / "alu.sv"
BUILD = ROOT / "build" / "logic" / "alu"
GROUPS = 18
OUTPUTS = ("pu_en", "pd_en", "sel_pre", "sel_post", "odt_en")
#: the alu's clocks a step as rtl/seq.sv builds it (its ALU_MC default) and as rtl/alu.sv defaults it
MC = 5


def run_clocks(mc):
    """Clocks from the start clock to done (rtl/alu.sv): 1 + 26 mc."""
    return 1 + 26 * mc


#: argument: highest value
ARGS = {"pu_code": 127, "pd_code": 127, "drive_sel": 1, "odt_sel": 1, "tap_pre": 7, "tap_post": 7}

# The harnesses' common part: the model's clock, its inputs from six numbers, and a run from its start
# clock to done, printing the outputs and the clocks from the start to done (3 where done never comes).
_PRELUDE = r"""
#include <cstdio>
#include "Valu.h"
#include "verilated.h"
static const int MAX_CLOCKS = 4096;
static void clock(Valu* top) {
    top->clk = 0; top->eval();
    top->clk = 1; top->eval();
}
static void give(Valu* top, const unsigned* v) {
    top->pu_code = v[0]; top->pd_code = v[1]; top->drive_sel = v[2]; top->odt_sel = v[3];
    top->tap_pre = v[4]; top->tap_post = v[5];
}
static int start_to_done(Valu* top) {
    top->start = 1;
    clock(top);
    top->start = 0;
    int n = 0;
    while (!top->done && n < MAX_CLOCKS) { clock(top); n++; }
    if (!top->done) { std::fprintf(stderr, "alu: no done within %d clocks\n", MAX_CLOCKS); return 3; }
    std::printf("%u %u %u %u %u %d\n", (unsigned)top->pu_en, (unsigned)top->pd_en,
                (unsigned)top->sel_pre, (unsigned)top->sel_post, (unsigned)top->odt_en, n + 1);
    return 0;
}
static Valu* reset_model(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Valu* top = new Valu;
    top->clk = 0; top->rst_n = 0; top->start = 0; top->eval();
    top->rst_n = 1; top->eval();
    return top;
}
"""

HARNESS = r"""
// Written by logic/alu_run.py: reads "pu pd drive_sel odt_sel tap_pre tap_post" lines; for each, one clock
// with start = 1 and the inputs, then clocks until done (at most MAX_CLOCKS), and prints the outputs.
""" + _PRELUDE + r"""
int main(int argc, char** argv) {
    Valu* top = reset_model(argc, argv);
    unsigned a[6];
    while (std::scanf("%u %u %u %u %u %u", &a[0], &a[1], &a[2], &a[3], &a[4], &a[5]) == 6) {
        give(top, a);
        if (start_to_done(top)) return 3;
    }
    top->final();
    delete top;
    return 0;
}
"""


RESTART_HARNESS = r"""
// Written by logic/alu_run.py: reads "a1..a6 k b1..b6" lines (two cases' six inputs and a count); for
// each, one clock with start = 1 and the first case's inputs, k clocks, one clock with start = 1 and the
// second case's inputs (dropping the first run wherever it is), then clocks until done (at most
// MAX_CLOCKS), and prints the outputs and the clocks from the second start to done as alu_main does.
""" + _PRELUDE + r"""
int main(int argc, char** argv) {
    Valu* top = reset_model(argc, argv);
    unsigned a[6], b[6], k;
    while (std::scanf("%u %u %u %u %u %u %u %u %u %u %u %u %u", &a[0], &a[1], &a[2], &a[3], &a[4], &a[5],
                      &k, &b[0], &b[1], &b[2], &b[3], &b[4], &b[5]) == 13) {
        give(top, a);
        top->start = 1;
        clock(top);
        top->start = 0;
        give(top, b);                       // the inputs change while the first run is in progress
        for (unsigned i = 0; i < k; i++) clock(top);
        if (start_to_done(top)) return 3;
    }
    top->final();
    delete top;
    return 0;
}
"""


def build(mc=MC):
    """Build the Verilator model with MC = mc once (again when rtl/alu.sv, this file or logic/verilated.py
    changed); returns the executable."""
    if isinstance(mc, bool) or not isinstance(mc, int) or not 1 <= mc <= 64:
        raise ValueError(f"alu: mc must be an integer 1..64: {mc!r}")
    return verilated.build_once("alu_run", BUILD / f"mc{mc}", "alu", ALU_SV, HARNESS, __file__,
                                extra_args=(f"-GMC={mc}",))


def build_restart(mc=MC):
    """The Verilator model with RESTART_HARNESS (build/logic/alu/restart_mc<mc>), as build() does."""
    if isinstance(mc, bool) or not isinstance(mc, int) or not 1 <= mc <= 64:
        raise ValueError(f"alu: mc must be an integer 1..64: {mc!r}")
    return verilated.build_once("alu_run", BUILD / f"restart_mc{mc}", "alu", ALU_SV, RESTART_HARNESS,
                                __file__, extra_args=(f"-GMC={mc}",))


def _check(case):
    unknown = set(case) - set(ARGS)
    if unknown:
        raise ValueError(f"alu: unknown arguments {sorted(unknown)}")
    vals = {}
    for name, hi in ARGS.items():
        v = case.get(name, 0)
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= hi:
            raise ValueError(f"alu: {name} must be an integer 0..{hi}: {v!r}")
        vals[name] = v
    return vals


def _bits(v):
    return [(v >> k) & 1 for k in range(GROUPS)]


def _parse(lines, mc):
    out = []
    for line in lines:
        parts = line.split()
        if len(parts) != len(OUTPUTS) + 1 or not all(p.isdigit() for p in parts):
            raise RuntimeError(f"alu_run: an output line that does not parse: {line!r}")
        vals = [int(p) for p in parts[:-1]]
        if int(parts[-1]) != run_clocks(mc):
            raise RuntimeError(f"alu_run: a run of {parts[-1]} clocks from start to done, not {run_clocks(mc)}")
        if any(v >= 1 << GROUPS for v in vals):
            raise RuntimeError(f"alu_run: an output wider than {GROUPS} bits: {line!r}")
        out.append({name: _bits(v) for name, v in zip(OUTPUTS, vals)})
    return out


def _fields(c):
    return f"{c['pu_code']} {c['pd_code']} {c['drive_sel']} {c['odt_sel']} {c['tap_pre']} {c['tap_post']}"


def alu_restart_many(runs, mc=MC):
    """For each (first, k, second): a run of `first` started, dropped k clocks after its start clock by a
    start with `second` (k = 0: on the next clock); returns the second runs' outputs in order, each of
    which must take run_clocks(mc) from its start to done."""
    items = []
    for run in runs:
        first, k, second = run
        if isinstance(k, bool) or not isinstance(k, int) or not 0 <= k <= 4096:
            raise ValueError(f"alu: a restart count must be an integer 0..4096: {k!r}")
        items.append((_check(first), k, _check(second)))
    if not items:
        return []
    exe = build_restart(mc)
    text = "".join(f"{_fields(a)} {k} {_fields(b)}\n" for a, k, b in items)
    return _parse(verilated.run_lines("alu_run", exe, text, len(items)), mc)


def alu_many(cases, mc=MC):
    """Run the RTL on every case (dicts of alu()'s arguments) in one process; returns the outputs in order."""
    checked = [_check(c) for c in cases]
    if not checked:
        return []
    exe = build(mc)
    text = "".join(_fields(c) + "\n" for c in checked)
    return _parse(verilated.run_lines("alu_run", exe, text, len(checked)), mc)


def alu(pu_code, pd_code, drive_sel=0, odt_sel=0, tap_pre=0, tap_post=0):
    """The ALU's outputs for one setting, by running the RTL (see the module text)."""
    return alu_many([{"pu_code": pu_code, "pd_code": pd_code, "drive_sel": drive_sel, "odt_sel": odt_sel,
                      "tap_pre": tap_pre, "tap_post": tap_post}])[0]


if __name__ == "__main__":
    import sys
    args = [int(a) for a in sys.argv[1:]]
    res = alu(*args)
    for k in OUTPUTS:
        print(k, "".join(str(b) for b in reversed(res[k])))
