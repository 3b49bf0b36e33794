"""Writes the logic bench's read-training plant tables (tests/cases/logic_plant/rd_tables.txt) from the
model bench's runs.

    .venv/bin/python scripts/rd_plant_tables.py RUN_DIR CLONE OUT

RUN_DIR is the --out folder of

    signoff sim signoff/bytepodslice.toml model --corner tt,ss,ff -j 3 --out RUN_DIR

run in CLONE, a clean clone of the project (the model bench at each corner, nominal wire load: its Vref
check, the lane's training at the corner, and the block runs of model/blocks.py run_blocks through the
header, netlist and vdd that signoff gives it). This script must itself run from a clean clone; when
that clone's commit is not CLONE's, the two must not differ in anything that makes the runs (RUN_PATHS).
For each corner it reads RUN_DIR/spec/model/CORNER/blocks.json (the block runs with the aperture delay
the training measured) and model.json (the bench's own choice), makes the choice again with
model/choose.py `choose` (crosstalk on, pre tap offered, as the bench does) and checks that it is the
bench's, then writes for each channel of CHANNELS:

* the decision instants of the rising and the falling slicer at every DQS delay code 0..63: the timing
  run's strobe phases (ck_r, ck_f) interpolated between its measured codes as choose.py
  strobe_phase_table does, but unwrapped over the whole code range, moved by the slicer's aperture delay
  (and, for a channel other than the timing run's, by the difference of the pad delays, as choose.py
  _strobes does), on the eye's own time axis u: seconds after the start of bit 0 on the victim's dm
  cursor input (the data run's frame, model/stateye.py). Each slicer's sequence is placed by one whole
  number of UIs so that at the chosen code it lies in the UI around the eye's centre, where choose.py
  puts it (checked against its strobe_u). A code whose segment lost a strobe is written nan.
* the eye's log10 BER with jitter (the bathtub of model/stateye.py, 0.6 ps rms jitter and 2 mV rms
  noise) on the chosen taps, with both neighbours' crosstalk (model/xtalk.py CrosstalkEye) at the skews
  of the model's worst eye (choose's worst_skews_ps), over one UI of u from the eye's centre minus half
  a UI in 1 ps steps, against every Vref code 0..63 (vref = VDDQ (80 + code) / 160 plus the DAC's error
  read in the data run, choose.py vref_of_code), floored at BER_FLOOR and rounded to 0.01;
* the model's choice: delay code, Vref code, the eye's centre instant (u) and the vertical centre of its
  eye there (the mean of the top and bottom at 1e-12), and the instants' step a code at the chosen code.

The corners are made side by side, one process each. The file's format is written into its head
(HEAD_FORMAT); tb/rdplant.py reads it. It exits non-zero
when a clone is not clean, a corner's run is missing or does not parse, the choice made here is not the
bench's, or a figure is not finite."""
import json
import math
import os
import pathlib
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.append(str(ROOT))
import choose  # noqa: E402
import stateye as se  # noqa: E402
import xtalk  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CHANNELS = ("long", "short")
CODES = 64
BER_FLOOR = -20.0
#: what makes the model bench's runs: a generator's commit may differ from the runs' clone elsewhere only
RUN_PATHS = ("model", "benches", "spice", "cells", "channels", "signoff", "logic", "rtl", "Makefile",
             "requirements.txt")
UI_PS = se.UI * 1e12

HEAD_FORMAT = """# Format (times in ps on the eye's axis u: after the start of bit 0 on the victim's dm cursor input,
# the data run's frame of model/stateye.py; voltages in mV at the slicer input; one line each):
#   corner <corner> ui_ps <UI> vddq_mv <VDDQ> aperture_ps <slicer aperture delay>
#   chan <corner> <chan> tap_pre_db <dB> tap_post_db <dB> skews_ps <n1> <n2> dac_error_mv <mV>
#   vref <corner> <chan> <64 thresholds in mV, Vref codes 0..63>
#   inst <corner> <chan> <dly code> <t_r_ps> <t_f_ps>        (64 lines, codes 0..63; unwrapped)
#   ber <corner> <chan> <u_ps> <64 log10 BER, Vref codes 0..63>   (one UI of u in 1 ps steps;
#        the eye repeats every UI: fold an instant into [first u, first u + UI))
#   choice <corner> <chan> <dly_code> <vref_code> <t_centre_ps> <v_centre_mv>
#   step <corner> <chan> <ps a code of t_r> <ps a code of t_f>   (at the chosen code)
# log10 BER is floored at -20 and rounded to 0.01; inside the eye it reads about -16, the floor that the
# crosstalk convolutions' round-off leaves (model/xtalk.py CrosstalkEye.combined), not a figure. The eye
# at an instant between two ber lines: log10 BER linear in time between them (tb/rdplant.py).
"""


def git(repo, *args):
    r = subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True)
    if r.returncode != 0:
        raise ValueError(f"git {' '.join(args)} in {repo} failed: {r.stderr.strip()}")
    return r.stdout.strip()


def clean_commit(repo):
    """The commit of a clean clone (raises ValueError when it has changes of its own)."""
    st = git(repo, "status", "--porcelain", "--untracked-files=no")
    if st:
        raise ValueError(f"{repo} is not a clean clone:\n{st}")
    return git(repo, "rev-parse", "--short=7", "HEAD")


def unwrapped_phases(timing, shift):
    """{code: (ck_r, ck_f)} absolute phases (s), interpolated between the timing run's measured codes as
    choose.strobe_phase_table does (each measured phase taken ahead of the one before: the delay grows
    with the code), but unwrapped over the whole range instead of folded into the strobe period, moved
    by `shift`. Codes in a segment that lost a strobe, and codes outside the measured ones, are absent.
    Raises ValueError when fewer than two measured codes kept their strobes."""
    per = timing["period"]
    pts = sorted(zip(timing["codes"], timing["ck_r"], timing["ck_f"]))
    good = [p for p in pts if p[1] is not None and p[2] is not None]
    bad = [c for c, r, f in pts if r is None or f is None]
    if len(good) < 2:
        raise ValueError("fewer than two delay codes kept their strobes")
    out = {}
    r0u, f0u = good[0][1], good[0][2]
    for (c0, r0, f0), (c1, r1, f1) in zip(good[:-1], good[1:]):
        r1u = r0u + ((r1 - r0) % per)
        f1u = f0u + ((f1 - f0) % per)
        if not any(c0 < b < c1 for b in bad):
            for c in range(c0, c1 + 1):
                a = (c - c0) / (c1 - c0)
                out[c] = ((1 - a) * r0u + a * r1u + shift, (1 - a) * f0u + a * f1u + shift)
        r0u, f0u = r1u, f1u
    return out


def instants(res, chan, chosen):
    """{code: (t_r, t_f)} decision instants (s) on the eye's axis u (module text), each slicer's sequence
    placed so that at the chosen code it equals choose's strobe_u; raises ValueError when it cannot."""
    d = res["data"][chan]
    tch = res["timing"].get("channel", "long")
    shift = 0.0 if chan == tch else choose.pad_delay(d) - choose.pad_delay(res["data"][tch])
    ph = unwrapped_phases(res["timing"], shift + choose.decision_delay(res))
    dly = chosen["dly"]
    if dly not in ph:
        raise ValueError(f"{chan}: the chosen code {dly} has no strobe phase")
    t0 = res["timing"]["t0"]
    ks = []
    for i in (0, 1):
        k = round((chosen["strobe_u"][i] - (ph[dly][i] - t0)) / se.UI)
        if abs(ph[dly][i] - t0 + k * se.UI - chosen["strobe_u"][i]) > 1e-15:
            raise ValueError(f"{chan}: the unwrapped instant at code {dly} is not choose's strobe_u")
        ks.append(k)
    return {c: (p[0] - t0 + ks[0] * se.UI, p[1] - t0 + ks[1] * se.UI) for c, p in ph.items()}


def code_step(inst, dly):
    """ps a code of each slicer's instant at code dly: the central difference, one-sided at an end."""
    lo = dly - 1 if dly - 1 in inst else dly
    hi = dly + 1 if dly + 1 in inst else dly
    if hi == lo:
        raise ValueError(f"no neighbouring code of {dly} has an instant")
    return tuple(1e12 * (inst[hi][i] - inst[lo][i]) / (hi - lo) for i in (0, 1))


def ber_grid(res, chan, c, vrefs):
    """(u grid over one UI from the eye's centre minus half a UI, 1 ps steps; log10 BER [u, code]) on the
    chosen taps at the worst skews (module text)."""
    r = choose._victim(res, chan, c["post_units"], c["pre_units"])
    nbp, _ = xtalk.neighbour_paths(res, chan, c["post_units"], c["pre_units"])
    ks = tuple(int(k) for k in c["worst_skews_ps"])
    # the lattice of skews that choose's eye was made on, so that this eye is that one to the bit
    xe = xtalk.CrosstalkEye(r, nbp, sorted(set(xtalk.BUDGET_PS) | set(xtalk.SCAN_PS)))
    v, P1, P0, gm, gv = xe.combined(ks)
    u = xe.u
    i0 = int(np.argmin(np.abs(u - (c["centre"] - se.UI / 2))))
    n = int(math.floor(UI_PS + 1e-9))
    if n * 1e-12 >= se.UI:
        n -= 1
    n += 1                                    # points i0 .. i0 + n - 1, under one UI
    margin = int(math.ceil(9 * se.SIGMA_T / 1e-12))
    if i0 < margin or i0 + n - 1 + margin >= u.size:
        raise ValueError(f"{chan}: the eye's UI around its centre lies too near the end of the grid")
    lg = np.empty((n, len(vrefs)))
    for j, vth in enumerate(vrefs):
        ber = se.ber_of(v, P1, P0, gm, gv, vth, xe.sigma_v)
        bj = se.jittered(u, ber, xe.sigma_t)
        lg[:, j] = np.maximum(np.log10(np.maximum(bj[i0:i0 + n], 1e-300)), BER_FLOOR)
    # the model's own eye at the chosen code: its bathtub on this grid is the table's column
    e = xe.eye(ks, vrefs[c["vref_code"]])
    if abs(e["centre"] - c["centre"]) > 1e-15 or abs(e["height"] - c["eye_height_v"]) > 1e-9:
        raise ValueError(f"{chan}: the eye at the worst skews is not choose's: centre "
                         f"{1e12 * (e['centre'] - c['centre']):.3g} ps, height "
                         f"{1e3 * (e['height'] - c['eye_height_v']):.3g} mV from it")
    return u[i0:i0 + n], lg, 0.5 * (e["top"] + e["bottom"])


def num(x, nd=2):
    s = f"{x:.{nd}f}"
    s = s.rstrip("0").rstrip(".") if "." in s else s
    return "0" if s in ("-0", "") else s


def corner_block(run_dir, corner):
    d = pathlib.Path(run_dir) / "spec" / "model" / corner
    bj, mj = d / "blocks.json", d / "model.json"
    if not bj.is_file() or not mj.is_file():
        raise ValueError(f"{corner}: no finished model bench run in {d}")
    res = json.loads(bj.read_text())
    bench = json.loads(mj.read_text())["chosen"]
    if res.get("corner") != corner:
        raise ValueError(f"{corner}: {bj} is of corner {res.get('corner')!r}")
    vddq = float(res["vdd"])
    lines = [f"corner {corner} ui_ps {num(UI_PS, 4)} vddq_mv {num(1e3 * vddq, 3)} "
             f"aperture_ps {num(1e12 * choose.decision_delay(res), 3)}"]
    cache = {}
    for chan in CHANNELS:
        c = choose.choose(res, chan, crosstalk=True, pre_tap=True, cache=cache)
        b = bench[chan]
        for k in ("tap_pre_db", "tap_post_db", "vref_code", "dly"):
            if c[k] != b[k]:
                raise ValueError(f"{corner} {chan}: {k} {c[k]} here against the bench's {b[k]}")
        if abs(c["centre"] - b["centre"]) > 1e-15:
            raise ValueError(f"{corner} {chan}: the eye's centre is not the bench's")
        vrefs = [choose.vref_of_code(k, vddq, c["dac_error_v"]) for k in range(CODES)]
        inst = instants(res, chan, c)
        u, lg, v_c = ber_grid(res, chan, c, vrefs)
        step = code_step(inst, c["dly"])
        figs = [v_c, *step, *lg.ravel(), *(x for p in inst.values() for x in p)]
        if not all(math.isfinite(x) for x in figs):
            raise ValueError(f"{corner} {chan}: a figure is not finite")
        sk = c["worst_skews_ps"]
        lines.append(f"chan {corner} {chan} tap_pre_db {c['tap_pre_db']} tap_post_db {c['tap_post_db']} "
                     f"skews_ps {sk[0]} {sk[1]} dac_error_mv {num(1e3 * c['dac_error_v'], 3)}")
        lines.append(f"vref {corner} {chan} " + " ".join(num(1e3 * x, 3) for x in vrefs))
        for k in range(CODES):
            t = inst.get(k)
            lines.append(f"inst {corner} {chan} {k} " + ("nan nan" if t is None else
                                                          f"{num(1e12 * t[0])} {num(1e12 * t[1])}"))
        for i in range(u.size):
            lines.append(f"ber {corner} {chan} {num(1e12 * u[i])} " + " ".join(num(x) for x in lg[i]))
        lines.append(f"choice {corner} {chan} {c['dly']} {c['vref_code']} {num(1e12 * c['centre'])} "
                     f"{num(1e3 * v_c, 3)}")
        lines.append(f"step {corner} {chan} {num(step[0], 4)} {num(step[1], 4)}")
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: scripts/rd_plant_tables.py RUN_DIR CLONE OUT")
    run_dir, clone, out = argv
    try:
        run_commit = clean_commit(clone)
        gen_commit = clean_commit(ROOT)
        if run_commit != gen_commit:
            diff = git(ROOT, "diff", "--stat", run_commit, gen_commit, "--", *RUN_PATHS)
            if diff:
                raise ValueError(f"the runs' commit {run_commit} and this generator's {gen_commit} differ "
                                 f"in what makes the runs:\n{diff}")
        lines = ["# Generated by scripts/rd_plant_tables.py (do not edit): the read-training plant tables",
                 "# (the model's statistical eye and decision instants at each corner), from the model bench's",
                 "# runs of", f"#   signoff sim signoff/bytepodslice.toml model --corner {','.join(CORNERS)} "
                 "-j 3 --out RUN_DIR",
                 f"# on a clean clone of {run_commit}, then, on a clean clone of {gen_commit},",
                 "#   .venv/bin/python scripts/rd_plant_tables.py RUN_DIR CLONE "
                 "tests/cases/logic_plant/rd_tables.txt",
                 "# (tests/cases/logic_plant/rd_tables.md names the run: corners, commits, CPU time)."]
        lines += HEAD_FORMAT.rstrip("\n").splitlines()
        # the corners side by side, one process (one thread) each
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(max_workers=len(CORNERS)) as ex:
            for block in ex.map(corner_block, [run_dir] * len(CORNERS), CORNERS):
                lines += block
    except (ValueError, KeyError) as e:
        sys.exit(f"rd_plant_tables: {e}")
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
