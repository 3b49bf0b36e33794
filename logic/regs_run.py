"""The register block's runner: rtl/regs.sv under Verilator, built once into build/logic/regs/.

    chan_word(vref_code, dly_code, tap_pre, tap_post, drive_sel=0, odt_sel=0) -> the 32-bit CHAN write word
    write_channel([dict of those arguments, ...])
        -> [{"vref_code", "dly_code", "tap_pre", "tap_post", "drive_sel", "odt_sel", "readback"}, ...]
    write_one(**settings) -> the dict of one case

What it gives: the per-channel settings written through the register block as the logic holds them,
the codes the lane bench reads (Vref code, DQS delay code, pre and post taps, drive and ODT selects).
The map (rtl/regs.sv's header): CHAN c at 0x10 + c holds vref_code [5:0], dly_code [13:8],
tap_pre [18:16], tap_post [22:20], drive_sel [24], odt_sel [25]; reset vref 32, the rest 0.

The build is a Verilator model of module regs with NCH=1 and LANES=1 (one channel, CHAN 0 at 0x10) and a
small C++ main (written here into the build folder) that reads one line of six integers a case from
stdin (the six fields), and for each case resets the block (rst_n low for two clocks, then high),
writes the word packed as chan_word() packs it to 0x10 on one rising edge, holds we low for one more
clock and prints the six channel outputs and rdata at 0x10 (the read-back) as seven integers. Every
case starts from reset; all cases run in one process. The status inputs are tied to 0. It is rebuilt
when rtl/regs.sv or this file or logic/verilated.py changes (a digest of the three; logic/verilated.py builds and runs it). No network. Every failure raises: a missing
verilator, a failed build, an argument out of range, not an int or an unknown key, a process that exits
non-zero or prints a line that does not parse, a value wider than its field, or a count of output
lines that differs from the cases.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from logic import verilated  # noqa: E402
REGS_SV = ROOT / "rtl" / "regs.sv"
BUILD = ROOT / "build" / "logic" / "regs"
CHAN_ADDR = 0x10
# field: (lowest bit, width), in the order of the C++ main's input line
FIELDS = {"vref_code": (0, 6), "dly_code": (8, 6), "tap_pre": (16, 3), "tap_post": (20, 3),
          "drive_sel": (24, 1), "odt_sel": (25, 1)}
OPTIONAL = ("drive_sel", "odt_sel")
OUTPUTS = tuple(FIELDS) + ("readback",)
WIDTHS = {**{name: w for name, (_, w) in FIELDS.items()}, "readback": 32}

HARNESS = r"""
// Written by logic/regs_run.py: reads "vref dly pre post drive odt" lines; per line resets regs, writes
// CHAN 0 (0x10) once, holds we low one clock, prints the six channel outputs and rdata at 0x10.
#include <cstdio>
#include "Vregs.h"
#include "verilated.h"
static void tick(Vregs* top) {
    top->clk = 0; top->eval();
    top->clk = 1; top->eval();
    top->clk = 0; top->eval();
}
int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Vregs* top = new Vregs;
    top->busy = 0; top->done = 0; top->error = 0; top->phase = 0; top->lane = 0;
    top->pu_code = 0; top->pd_code = 0; top->trim_r = 0; top->trim_f = 0;
    top->lock = 0; top->aligned = 0; top->errors = 0; top->shifts = 0;
    top->clk = 0; top->we = 0; top->addr = 0; top->wdata = 0;
    unsigned vr, dl, tr, tp, ds, os;
    while (std::scanf("%u %u %u %u %u %u", &vr, &dl, &tr, &tp, &ds, &os) == 6) {
        top->we = 0; top->addr = 0; top->wdata = 0;
        top->rst_n = 0; top->eval();
        tick(top); tick(top);
        top->rst_n = 1; top->eval();
        top->we = 1; top->addr = 0x10;
        top->wdata = vr | (dl << 8) | (tr << 16) | (tp << 20) | (ds << 24) | (os << 25);
        tick(top);
        top->we = 0; top->wdata = 0;
        tick(top);
        top->addr = 0x10; top->eval();
        std::printf("%u %u %u %u %u %u %u\n", (unsigned)top->vref_code, (unsigned)top->dly_code,
                    (unsigned)top->tap_pre, (unsigned)top->tap_post, (unsigned)top->drive_sel,
                    (unsigned)top->odt_sel, (unsigned)top->rdata);
    }
    top->final();
    delete top;
    return 0;
}
"""


def build():
    """Build the Verilator model once (again when rtl/regs.sv , this file or logic/verilated.py changed); returns the executable."""
    return verilated.build_once("regs_run", BUILD, "regs", REGS_SV, HARNESS, __file__, extra_args=("-GNCH=1", "-GLANES=1"))


def _field(name, v):
    hi = (1 << FIELDS[name][1]) - 1
    if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= hi:
        raise ValueError(f"regs: {name} must be an integer 0..{hi}: {v!r}")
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


def write_channel(settings_list):
    """Write each case's settings to CHAN 0 from reset, one process for all; the outputs and read-back in order."""
    checked = [_check(c) for c in settings_list]
    if not checked:
        return []
    exe = build()
    text = "".join(" ".join(str(c[name]) for name in FIELDS) + "\n" for c in checked)
    lines = verilated.run_lines("regs_run", exe, text, len(checked))
    out = []
    for line in lines:
        parts = line.split()
        if len(parts) != len(OUTPUTS) or not all(p.isascii() and p.isdigit() for p in parts):
            raise RuntimeError(f"regs_run: an output line that does not parse: {line!r}")
        res = {name: int(p) for name, p in zip(OUTPUTS, parts)}
        for name, v in res.items():
            if v >= 1 << WIDTHS[name]:
                raise RuntimeError(f"regs_run: {name} wider than {WIDTHS[name]} bits: {line!r}")
        out.append(res)
    return out


def write_one(**settings):
    """The outputs and read-back of one write (see the module text)."""
    return write_channel([settings])[0]


if __name__ == "__main__":
    import sys
    args = [int(a) for a in sys.argv[1:]]
    res = write_one(**dict(zip(FIELDS, args)))
    for k in OUTPUTS:
        print(k, res[k])
