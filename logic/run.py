"""The trainer: the sequencer RTL (rtl/seq.sv with its rtl/alu.sv) closed around a plant given as tables.

``train(plant, workdir=None)`` builds the Verilator model of ``seq`` once into ``build/logic/train/``
(rebuilt when a source changes), runs it with the C++ harness ``logic/train_harness.cpp`` answering
zq_hi and q_r / q_f from the plant, and returns the codes that the logic finds:

    {"pu_code", "pd_code", "trim_r", "trim_f", "done" (bool), "error" (int, 0 = none; codes in rtl/seq.sv),
     "cycles": {"zq_pu", "zq_pd", "trim", "total"}, "clk_hz",
     "alu": {"pu_en", "pd_en", "sel_pre", "sel_post", "odt_en"} (18-bit integers, bit k = slice group k)}

The plant (every list indexed by code):

    {"zq": {"ref_ohm": 240.0, "pu_rep_ohm": [128], "pd_rep_ohm": [128], "cmp_offset_mv": 0.0},
     "vddq": 0.7,
     "slicer": {"r_offset_mv": [63], "f_offset_mv": [63],     # offset at trim t = -31..31, index t + 31
                "noise_mv": 0.0, "seed": 1},                   # optional: input noise (rms) and its seed
     "settings": {"drive_sel": 0, "odt_sel": 0, "tap_pre": 0, "tap_post": 0}}   # optional, for the ALU step

Plant semantics (the harness's text gives the formulas): in the pull-up search the replica at the
code under test pulls the ZQ pad up against ref_ohm to ground, and zq_hi = 1 when the pad is above
VDDQ/2 + cmp_offset; in the pull-down search the pull-down replica at the code under test pulls down
a copy of the pull-up replica at the pull-up code found, and zq_hi = 1 when that node is above
VDDQ/2 + cmp_offset; in each search's second pass (zq_swap = 1, the comparator's inputs exchanged)
zq_hi = 1 when VDDQ/2 is above the pad or node + cmp_offset; each slicer's q = 1 when its offset at
the present trim plus a noise sample is below zero: a Gaussian sample of rms slicer.noise_mv (0, no
noise, unless given), drawn at every clock for every slicer from a generator seeded with slicer.seed
(1 unless given), so that a plant gives the same decisions on every run. With noise, the vote counts
at the trim search's last pair tell which of its two codes lies nearer zero (rtl/seq.sv); without it
the search keeps the first code past the crossing.

It raises ValueError on a plant it cannot use (a missing key, a list of the wrong length, a value that
is not finite or a resistance that is not positive) and RuntimeError when the build fails or the RTL
does not finish within its own time-outs plus a margin. A result with an error code is returned, not
raised: the caller judges it (the unreachable reference is a case of the logic bench).

``train(plant, workdir, trace=True)`` adds the training's trace to the result, "trace": a list of
{"cycle", "phase", "zq_swap", "zq_code", "pu_code", "pd_code", "trim_r", "trim_f" (lane 0's), "lane",
"trim_r_lane", "trim_f_lane" (the trims of lane `lane`, the seq's lane output), "loaded" (the channels
whose enables differ from their values at the start edge)} at the start and at every clock after which
one of them changed (the harness's text; `parse_trace`).
``rerun(plant_file, workdir)`` runs the harness again, with the trace, on a plant file that a
training wrote (its plant.txt), and returns the same result with its trace: the logic is a
deterministic RTL, so this is the trace of that training.

As a command: ``python logic/run.py PLANT.json`` prints the result as JSON.
"""
import fcntl
import hashlib
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic" / "train"
HARNESS = ROOT / "logic" / "train_harness.cpp"
SEQ_SV = ROOT / "rtl" / "seq.sv"
#: The ALU's source (a test that builds another ALU patches a copy of rtl/, as the faults do).
ALU_SV = ROOT / "rtl" / "alu.sv"
#: rtl/keep_reg.sv: the seq's copies of rd_on (its read training's lane selects)
KEEP_SV = ROOT / "rtl" / "keep_reg.sv"

#: The seq's clock: the 1 GHz word clock (rtl/seq.sv, SETTLE_CYCLES).
CLK_HZ = 1.0e9

#: The parameters the trainer builds ``seq`` with: the defaults of rtl/seq.sv, given explicitly so that
#: the run's limit below follows them (tests/test_logic_run.py holds them equal to the RTL's defaults).
SETTLE_CYCLES = 128
TRIM_SETTLE_CYCLES = 32
VOTES = 15
TIMEOUT_CYCLES = 16 * (SETTLE_CYCLES + VOTES + 4)
#: Watchdog runs (the ZQ pull-up and pull-down searches two passes each, the ALU step, two trims a lane);
#: the run may take each one's full time-out and a few clocks between them before the trainer calls it hung.
PHASES = 7
MAX_CYCLES = PHASES * (TIMEOUT_CYCLES + 8) + 64
#: The byte's slicer lanes (rtl/byte_top.sv: seq with LANES = 8; the DQS receiver has no trimmed slicer).
BYTE_LANES = 8
#: channels whose enables the byte's ALU step sets (rtl/byte_top.sv: 8 DQ and DQS); the byte's build
#: (lanes = BYTE_LANES) carries them all, so its ALU step lasts as long as byte_top's
BYTE_CHANNELS = 9


def max_cycles(lanes):
    """MAX_CYCLES for a seq of `lanes` slicer lanes: 5 + 2 lanes watchdog runs."""
    return (5 + 2 * lanes) * (TIMEOUT_CYCLES + 8) + 64

RESULT_KEYS = ("finished", "pu_code", "pd_code", "trim_r", "trim_f", "done", "error", "cycles_zq_pu",
               "cycles_zq_pd", "cycles_alu", "cycles_trim", "cycles_total", "pu_en", "pd_en", "sel_pre",
               "sel_post", "odt_en")


def _sources():
    """The files the model is built from; each must exist."""
    srcs = [SEQ_SV, ALU_SV, KEEP_SV, HARNESS]
    for p in srcs:
        if not p.is_file():
            raise RuntimeError(f"trainer: {p} is missing")
    return srcs


def _digest(srcs, flags):
    h = hashlib.sha256()
    for p in srcs:
        h.update(p.name.encode())
        h.update(p.read_bytes())
    h.update(" ".join(flags).encode())
    return h.hexdigest()


def build(lanes=1):
    """Build the harness once into build/logic/train/ (with `lanes` > 1, seq with LANES = lanes into
    build/logic/train_lN/; under a lock: benches run side by side) and return the executable's path.
    A stamp of the sources' hash decides whether to rebuild."""
    srcs = _sources()
    flags = [f"-GSETTLE_CYCLES={SETTLE_CYCLES}", f"-GTRIM_SETTLE_CYCLES={TRIM_SETTLE_CYCLES}", f"-GVOTES={VOTES}",
             f"-GTIMEOUT_CYCLES={TIMEOUT_CYCLES}"]
    bdir = BUILD
    if lanes != 1:
        flags += [f"-GLANES={int(lanes)}", "-CFLAGS", f"-DLANES={int(lanes)}"]
        if int(lanes) == BYTE_LANES:
            flags += [f"-GNCH={BYTE_CHANNELS}", "-CFLAGS", f"-DNCH={BYTE_CHANNELS}"]
        bdir = BUILD.parent / f"train_l{int(lanes)}"
    digest = _digest(srcs, flags)
    bdir.mkdir(parents=True, exist_ok=True)
    exe = bdir / "obj" / "train_sim"
    stamp = bdir / "stamp"
    with open(bdir / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if exe.is_file() and stamp.is_file() and stamp.read_text() == digest:
            return exe
        if shutil.which("verilator") is None:
            raise RuntimeError("trainer: verilator is not on PATH")
        shutil.rmtree(bdir / "obj", ignore_errors=True)
        cmd = ["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "-Wno-fatal", "--top-module", "seq",
               "-Mdir", str(bdir / "obj"), "-o", "train_sim", "-CFLAGS", "-O1"] + flags + \
              [str(SEQ_SV), str(ALU_SV), str(KEEP_SV), str(HARNESS)]
        r = subprocess.run(cmd, cwd=bdir, capture_output=True, text=True)
        (bdir / "build.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0 or not exe.is_file():
            raise RuntimeError(f"trainer: the Verilator build failed ({bdir / 'build.log'}):\n"
                               f"{(r.stdout + r.stderr)[-3000:]}")
        stamp.write_text(digest)
        return exe


def _table(name, values, n, positive=False):
    if not isinstance(values, (list, tuple)) or len(values) != n:
        raise ValueError(f"plant: {name} must be a list of {n} numbers")
    out = []
    for i, v in enumerate(values):
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise ValueError(f"plant: {name}[{i}] is not a number: {v!r}") from None
        if not math.isfinite(x):
            raise ValueError(f"plant: {name}[{i}] is not finite: {v!r}")
        if positive and x <= 0:
            raise ValueError(f"plant: {name}[{i}] must be positive: {v!r}")
        out.append(x)
    return out


def _get(d, key, where):
    if not isinstance(d, dict) or key not in d:
        raise ValueError(f"plant: {where}{key} is missing")
    return d[key]


def plant_text(plant, lanes=1):
    """The harness's plant file for a plant dict (checked: see the module's text), its clock limit
    that of a seq of `lanes` lanes."""
    zq = _get(plant, "zq", "")
    sl = _get(plant, "slicer", "")
    ref = _table("zq.ref_ohm", [_get(zq, "ref_ohm", "zq.")], 1, positive=True)[0]
    vddq = _table("vddq", [_get(plant, "vddq", "")], 1, positive=True)[0]
    off = _table("zq.cmp_offset_mv", [zq.get("cmp_offset_mv", 0.0)], 1)[0]
    pu = _table("zq.pu_rep_ohm", _get(zq, "pu_rep_ohm", "zq."), 128, positive=True)
    pd = _table("zq.pd_rep_ohm", _get(zq, "pd_rep_ohm", "zq."), 128, positive=True)
    ro = _table("slicer.r_offset_mv", _get(sl, "r_offset_mv", "slicer."), 63)
    fo = _table("slicer.f_offset_mv", _get(sl, "f_offset_mv", "slicer."), 63)
    noise = _table("slicer.noise_mv", [sl.get("noise_mv", 0.0)], 1)[0]
    if noise < 0:
        raise ValueError(f"plant: slicer.noise_mv must not be negative: {noise!r}")
    seed = sl.get("seed", 1)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 2 ** 32:
        raise ValueError(f"plant: slicer.seed must be an integer 0..2^32-1: {seed!r}")
    st = plant.get("settings", {})
    sets = {}
    for key, hi in (("drive_sel", 1), ("odt_sel", 1), ("tap_pre", 6), ("tap_post", 6)):
        v = st.get(key, 0)
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= hi:
            raise ValueError(f"plant: settings.{key} must be an integer 0..{hi}: {v!r}")
        sets[key] = int(v)
    fmt = lambda xs: " ".join(repr(x) for x in xs)  # noqa: E731
    lines = [f"ref_ohm {ref!r}", f"vddq {vddq!r}", f"cmp_offset_mv {off!r}",
             f"pu_rep_ohm {fmt(pu)}", f"pd_rep_ohm {fmt(pd)}",
             f"r_offset_mv {fmt(ro)}", f"f_offset_mv {fmt(fo)}"]
    lines += [f"{k} {v}" for k, v in sets.items()]
    lines += [f"slicer_noise_mv {noise!r}", f"noise_seed {seed}"]
    lines.append(f"max_cycles {max_cycles(lanes)}")
    lines.append(f"lanes {int(lanes)}")
    return "\n".join(lines) + "\n"


def parse_result(text):
    """The harness's "name = value" lines to a dict of ints; every key of RESULT_KEYS must be there once."""
    vals = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if not m:
            raise RuntimeError(f"trainer: unparsed harness line: {line!r}")
        if m.group(1) in vals:
            raise RuntimeError(f"trainer: harness printed {m.group(1)} twice")
        vals[m.group(1)] = int(m.group(2))
    missing = [k for k in RESULT_KEYS if k not in vals]
    if missing:
        raise RuntimeError(f"trainer: harness printed no {', '.join(missing)}")
    return vals


TRACE_KEYS = ("cycle", "phase", "zq_swap", "zq_code", "pu_code", "pd_code", "trim_r", "trim_f", "lane",
              "trim_r_lane", "trim_f_lane", "loaded")


def parse_trace(text):
    """The harness's trace file to a list of dicts of TRACE_KEYS (module text). Raises RuntimeError on a
    missing or wrong header, a line that is not len(TRACE_KEYS) integers, cycles that do not rise, an
    empty trace or a phase outside 0..7."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["#"] + list(TRACE_KEYS):
        raise RuntimeError("trainer: the trace has no header line of its columns")
    out = []
    for line in lines[1:]:
        f = line.split()
        if len(f) != len(TRACE_KEYS) or not all(re.fullmatch(r"-?\d+", x) for x in f):
            raise RuntimeError(f"trainer: unparsed trace line: {line!r}")
        row = dict(zip(TRACE_KEYS, (int(x) for x in f)))
        if out and row["cycle"] <= out[-1]["cycle"]:
            raise RuntimeError(f"trainer: the trace's cycles do not rise at {line!r}")
        if not 0 <= row["phase"] <= 7:
            raise RuntimeError(f"trainer: a trace line's phase is outside 0..7: {line!r}")
        out.append(row)
    if not out:
        raise RuntimeError("trainer: the trace has no line")
    return out


def train(plant, workdir=None, trace=False, lanes=1):
    """Run the sequencer RTL around ``plant`` and return its codes (see the module's text); with
    ``trace`` its trace as well. With ``lanes`` > 1 the seq is built with LANES = lanes and every
    lane's slicers answer from the plant's slicer tables (the codes returned are lane 0's)."""
    text = plant_text(plant, lanes)
    own = workdir is None
    wd = pathlib.Path(tempfile.mkdtemp(prefix="train_")) if own else pathlib.Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    try:
        pf = wd / "plant.txt"
        pf.write_text(text)
        return _run(pf, wd, trace, lanes)
    finally:
        if own:
            shutil.rmtree(wd, ignore_errors=True)


def rerun(plant_file, workdir):
    """The harness again on the plant file `plant_file` that a training wrote, with its trace, in
    `workdir` (module text), on the build of the seq that the file names (its `lanes` line; a file
    without one is a one-lane training's). Raises as `train` does, and ValueError when the file is
    missing or its lanes line is not one whole number of 1 to 8."""
    plant_file = pathlib.Path(plant_file)
    if not plant_file.is_file():
        raise ValueError(f"trainer: no plant file {plant_file}")
    found = re.findall(r"^lanes\s+(\S+)\s*$", plant_file.read_text(), re.M)
    if len(found) > 1 or (found and not re.fullmatch(r"[1-8]", found[0])):
        raise ValueError(f"trainer: {plant_file} has a lanes line that is not one whole number of 1 to 8")
    lanes = int(found[0]) if found else 1
    wd = pathlib.Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    return _run(plant_file, wd, True, lanes)


def _run(pf, wd, trace, lanes=1):
    """The harness on plant file `pf` in folder `wd` (its train.log there; with `trace`, its trace.txt),
    read and checked: the result of `train`."""
    exe = build(lanes)
    tf = wd / "trace.txt"
    if trace and tf.exists():
        tf.unlink()
    r = subprocess.run([str(exe), str(pf)] + ([str(tf)] if trace else []), capture_output=True,
                       text=True, timeout=600)
    (wd / "train.log").write_text(r.stdout + r.stderr)
    if r.returncode == 3:
        raise RuntimeError(f"trainer: the seq did not finish within {max_cycles(lanes)} clocks "
                           f"(its time-outs plus margin)")
    if r.returncode != 0:
        raise RuntimeError(f"trainer: the harness failed (exit {r.returncode}): {r.stderr[-2000:]}")
    v = parse_result(r.stdout)
    if v["finished"] != 1:
        raise RuntimeError("trainer: the harness says the seq did not finish")
    for k, lo, hi in (("pu_code", 0, 127), ("pd_code", 0, 127), ("trim_r", -31, 31), ("trim_f", -31, 31)):
        if not lo <= v[k] <= hi:
            raise RuntimeError(f"trainer: {k} = {v[k]} is outside {lo}..{hi}")
    if v["done"] not in (0, 1) or (v["done"] == 1) == (v["error"] != 0):
        raise RuntimeError(f"trainer: inconsistent status done = {v['done']}, error = {v['error']}")
    res = {
        "pu_code": v["pu_code"], "pd_code": v["pd_code"],
        "trim_r": v["trim_r"], "trim_f": v["trim_f"],
        "done": bool(v["done"]), "error": v["error"],
        "cycles": {"zq_pu": v["cycles_zq_pu"], "zq_pd": v["cycles_zq_pd"], "trim": v["cycles_trim"],
                   "total": v["cycles_total"]},
        "clk_hz": CLK_HZ,
        "alu": {k: v[k] for k in ("pu_en", "pd_en", "sel_pre", "sel_post", "odt_en")},
    }
    if trace:
        if not tf.is_file():
            raise RuntimeError("trainer: the harness wrote no trace")
        res["trace"] = parse_trace(tf.read_text())
        last = res["trace"][-1]
        if any(last[k] != res[k] for k in ("pu_code", "pd_code", "trim_r", "trim_f")) or \
                last["cycle"] > v["cycles_total"]:
            raise RuntimeError("trainer: the trace does not end on the result's codes")
    return res


def byte_train_cycles(plant, workdir=None):
    """The byte's training, in clocks of the word clock: the seq built as rtl/byte_top.sv has it for its
    slicers (LANES = BYTE_LANES: 8 DQ lanes, trimmed one after the other; the DQS receiver has no trimmed
    slicer; with NCH = BYTE_CHANNELS the ALU step sets the enables of all 9 channels, DQS among them, one
    channel after the other, as byte_top's does) around ``plant``, every lane's slicers answering from the plant's tables. The count runs
    from the start edge after reset (the seq leaves reset idle; the register write that starts it is
    the host's) to the end of the last trim: the ZQ searches, the ALU step and the 16 trims. Raises as
    `train` does, and RuntimeError when the training does not end done."""
    res = train(plant, workdir=workdir, lanes=BYTE_LANES)
    if not res["done"] or res["error"] != 0:
        raise RuntimeError(f"trainer: the byte's training ended with error {res['error']}")
    return res["cycles"]["total"]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python logic/run.py PLANT.json")
    print(json.dumps(train(json.loads(pathlib.Path(sys.argv[1]).read_text())), indent=1))
