"""The ALU's runner: rtl/alu.sv under Verilator, built once into build/logic/alu/.

    alu(pu_code, pd_code, drive_sel=0, odt_sel=0, tap_pre=0, tap_post=0)
        -> {"pu_en": [18 ints], "pd_en": [...], "sel_pre": [...], "sel_post": [...], "odt_en": [...]}
    alu_many([dict of those arguments, ...]) -> [the same dicts, in order]   (one process for them all)

List index k is slice group k (bit k of the 18-bit side code). The build is a Verilator model of
module alu with a small C++ main (written here into the build folder) that reads one line of six
integers a case from stdin and prints the five outputs as integers; it is rebuilt when rtl/alu.sv or
this file changes (a digest of both). No network. Every failure raises: a missing verilator, a failed
build, an argument out of range, a process that exits non-zero or prints a line that does not parse,
or a count of output lines that differs from the cases.
"""
import hashlib
import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
ALU_SV = ROOT / "rtl" / "alu.sv"
BUILD = ROOT / "build" / "logic" / "alu"
GROUPS = 18
OUTPUTS = ("pu_en", "pd_en", "sel_pre", "sel_post", "odt_en")
# argument: highest value
ARGS = {"pu_code": 127, "pd_code": 127, "drive_sel": 1, "odt_sel": 1, "tap_pre": 7, "tap_post": 7}

HARNESS = r"""
// Written by logic/alu_run.py: reads "pu pd drive_sel odt_sel tap_pre tap_post" lines, prints the outputs.
#include <cstdio>
#include "Valu.h"
#include "verilated.h"
int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Valu* top = new Valu;
    unsigned pu, pd, ds, os, tr, tp;
    while (std::scanf("%u %u %u %u %u %u", &pu, &pd, &ds, &os, &tr, &tp) == 6) {
        top->pu_code = pu; top->pd_code = pd; top->drive_sel = ds; top->odt_sel = os;
        top->tap_pre = tr; top->tap_post = tp;
        top->eval();
        std::printf("%u %u %u %u %u\n", (unsigned)top->pu_en, (unsigned)top->pd_en,
                    (unsigned)top->sel_pre, (unsigned)top->sel_post, (unsigned)top->odt_en);
    }
    top->final();
    delete top;
    return 0;
}
"""


def _digest():
    h = hashlib.sha256()
    h.update(ALU_SV.read_bytes())
    h.update(pathlib.Path(__file__).read_bytes())
    return h.hexdigest()


def build():
    """Build the Verilator model once (again when rtl/alu.sv or this file changed); returns the executable."""
    exe = BUILD / "obj" / "alu_sim"
    stamp = BUILD / "digest"
    digest = _digest()
    if exe.is_file() and stamp.is_file() and stamp.read_text() == digest:
        return exe
    if shutil.which("verilator") is None:
        raise RuntimeError("alu_run: verilator is not on PATH")
    BUILD.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(BUILD / "obj", ignore_errors=True)
    if stamp.exists():
        stamp.unlink()
    harness = BUILD / "alu_main.cpp"
    harness.write_text(HARNESS)
    cmd = ["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "--top-module", "alu",
           "-Mdir", str(BUILD / "obj"), "-o", "alu_sim", "-CFLAGS", "-O1", str(ALU_SV), str(harness)]
    r = subprocess.run(cmd, cwd=BUILD, capture_output=True, text=True)
    (BUILD / "build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not exe.is_file():
        raise RuntimeError("alu_run: the Verilator build failed (build/logic/alu/build.log):\n"
                           + (r.stdout + r.stderr)[-3000:])
    stamp.write_text(digest)
    return exe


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


def alu_many(cases):
    """Run the RTL on every case (dicts of alu()'s arguments) in one process; returns the outputs in order."""
    checked = [_check(c) for c in cases]
    if not checked:
        return []
    exe = build()
    text = "".join(f"{c['pu_code']} {c['pd_code']} {c['drive_sel']} {c['odt_sel']} {c['tap_pre']} "
                   f"{c['tap_post']}\n" for c in checked)
    r = subprocess.run([str(exe)], input=text, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"alu_run: the model exited with {r.returncode}: {r.stderr[-2000:]}")
    lines = r.stdout.splitlines()
    if len(lines) != len(checked):
        raise RuntimeError(f"alu_run: {len(lines)} output lines for {len(checked)} cases")
    out = []
    for line in lines:
        parts = line.split()
        if len(parts) != len(OUTPUTS) or not all(p.isdigit() for p in parts):
            raise RuntimeError(f"alu_run: an output line that does not parse: {line!r}")
        vals = [int(p) for p in parts]
        if any(v >= 1 << GROUPS for v in vals):
            raise RuntimeError(f"alu_run: an output wider than {GROUPS} bits: {line!r}")
        out.append({name: _bits(v) for name, v in zip(OUTPUTS, vals)})
    return out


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
