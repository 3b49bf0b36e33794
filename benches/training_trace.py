#!/usr/bin/env python3
"""The training trace: the sequencer's codes against time through one training from reset.

    python benches/training_trace.py TRAIN_DIR OUT.png NOTE

TRAIN_DIR is the logic folder of a bench run's training (for example the byte's training of a model
bench run, build/signoff/bytepodslice.sim.model/spec/model/tt/logic_byte, which logic/run.py
byte_train_cycles writes), holding the plant file that the training handed to the sequencer RTL
(plant.txt: the ZQ replica's resistance at each code, the comparator offset and the slicers' offsets
at each trim, all measured on transistors in that run, and the seq's lane count) and the harness's
result (train.log). The RTL is run again on that plant with its trace (logic/run.py `rerun`, on the
build of the seq that the plant file names, in a folder of its own; the run's files are not touched).
The logic is deterministic, so this is that training's trace; the script fails unless the rerun ends
on the codes, status and clock count that train.log holds.

The plot, over time from the start edge (clocks of the sequencer's 1 GHz word clock, logic/run.py
CLK_HZ): above, the ZQ code under test on the replica (both passes of the pull-up search, then of the
pull-down search) with the pull-up and pull-down codes that the driver holds; in the middle, the
channels whose slice enables the ALU step has loaded (the shared alu, channel after channel); below,
each slicer's trim under test during its search, lane after lane (rising, then falling). The phases
are shaded and named. NOTE names the run (command, corner, commit) and goes into the title. Exits
non-zero, saying why, on a missing file, a harness or trace it cannot read, or a rerun that does not
reproduce the run's result."""
import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
from logic import run  # noqa: E402

#: phase numbers of rtl/seq.sv (its `phase` output) and their names in the plot
PHASES = {1: "ZQ pull-up", 2: "ZQ pull-down", 3: "ALU", 4: "trim rising", 5: "trim falling"}
#: the figures of train.log that the rerun must give again
SAME = ("pu_code", "pd_code", "trim_r", "trim_f", "done", "error", "cycles_total")


def reproduce(train_dir, work_dir):
    """The rerun of the training in `train_dir` (module text) in `work_dir`: its result with its
    trace. Raises ValueError when a file is missing or the rerun differs from train.log."""
    train_dir = pathlib.Path(train_dir)
    log = train_dir / "train.log"
    if not log.is_file():
        raise ValueError(f"training_trace: no {log}")
    try:
        want = run.parse_result(log.read_text())
    except RuntimeError as e:
        raise ValueError(f"training_trace: {log}: {e}") from None
    res = run.rerun(train_dir / "plant.txt", work_dir)
    got = {"pu_code": res["pu_code"], "pd_code": res["pd_code"], "trim_r": res["trim_r"],
           "trim_f": res["trim_f"], "done": int(res["done"]), "error": res["error"],
           "cycles_total": res["cycles"]["total"]}
    bad = [k for k in SAME if got[k] != want[k]]
    if bad:
        raise ValueError("training_trace: the rerun differs from the run's train.log in "
                         + ", ".join(f"{k} ({got[k]} against {want[k]})" for k in bad))
    return res


def series(trace, key, phases=None):
    """Step series (t_us, values) of `key` over the trace: each value held from its line's cycle to
    the next line's; with `phases`, only the lines in those phases (None between them)."""
    t, v = [], []
    for a, b in zip(trace, trace[1:] + [None]):
        keep = phases is None or a["phase"] in phases
        t0 = a["cycle"] / run.CLK_HZ * 1e6
        t1 = (b["cycle"] if b else a["cycle"] + 1) / run.CLK_HZ * 1e6
        t += [t0, t1]
        v += [a[key], a[key]] if keep else [None, None]
    return t, v


def spans(trace):
    """The phases' spans in clocks: [(phase, first cycle, end cycle)] in order, a span for each run of
    trace lines in one phase, ending where the next span begins (the last one at its last line + 1)."""
    out = []
    for r in trace:
        if out and out[-1][0] == r["phase"]:
            continue
        if out:
            out[-1][2] = r["cycle"]
        out.append([r["phase"], r["cycle"], r["cycle"] + 1])
    if out:
        out[-1][2] = max(out[-1][2], trace[-1]["cycle"] + 1)
    return [tuple(x) for x in out]


def plot(res, out_png, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tr = res["trace"]
    us = 1e6 / run.CLK_HZ
    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, figsize=(8, 6.0), sharex=True,
                                        gridspec_kw={"height_ratios": [3, 1.4, 3]})
    named = set()
    trims = [(ph, t0, t1) for ph, t0, t1 in spans(tr) if ph in (4, 5)]
    for ph, t0, t1 in spans(tr):
        if ph not in PHASES:
            continue
        for ax in (ax1, ax2, ax3):
            ax.axvspan(t0 * us, t1 * us, color=f"C{ph + 2}", alpha=0.12, lw=0)
        if ph in (1, 2, 3) and ph not in named:
            named.add(ph)
            ax1.text(0.5 * (t0 + t1) * us, 1.02, PHASES[ph], ha="center", va="bottom", fontsize=7,
                     transform=ax1.get_xaxis_transform())
    if trims:
        lanes = sorted({r["lane"] for r in tr if r["phase"] in (4, 5)})
        ax1.text(0.5 * (trims[0][1] + trims[-1][2]) * us, 1.02,
                 f"trims, lanes {lanes[0]} to {lanes[-1]} (rising, then falling)", ha="center", va="bottom",
                 fontsize=7, transform=ax1.get_xaxis_transform())
    ax1.plot(*series(tr, "zq_code", phases=(1, 2)), color="C0", lw=1.0, label="code under test (replica)")
    ax1.plot(*series(tr, "pu_code"), color="C1", lw=1.6, label="pull-up code held")
    ax1.plot(*series(tr, "pd_code"), color="C2", lw=1.6, ls="--", label="pull-down code held")
    ax1.set_ylabel("ZQ code")
    ax1.set_ylim(0, 127)
    ax1.legend(fontsize=7, loc="lower right")
    nch = max(r["loaded"] for r in tr)
    ax2.plot(*series(tr, "loaded"), color="C5", lw=1.4)
    ax2.set_ylabel("channels\nloaded", fontsize=8)
    ax2.set_ylim(-0.5, max(nch, 1) + 0.5)
    ax3.plot(*series(tr, "trim_r_lane", phases=(4,)), color="C3", lw=1.0, label="trim under test, rising slicer")
    ax3.plot(*series(tr, "trim_f_lane", phases=(5,)), color="C4", lw=1.0, label="trim under test, falling slicer")
    ax3.set_ylabel("trim code")
    ax3.set_ylim(-32, 32)
    ax3.set_xlabel("time from the start edge (us, 1 GHz word clock)")
    ax3.legend(fontsize=7, loc="lower right")
    total_us = res["cycles"]["total"] * us
    fig.suptitle(f"Training from reset: pull-up {res['pu_code']}, pull-down {res['pd_code']}, {nch} channels' "
                 f"enables, lane 0's trims {res['trim_r']} / {res['trim_f']}, {res['cycles']['total']} clocks, "
                 f"{total_us:.2f} us\n{note}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)
    plt.close(fig)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: training_trace.py TRAIN_DIR OUT.png NOTE")
    with tempfile.TemporaryDirectory(prefix="trace_") as wd:
        try:
            res = reproduce(argv[1], wd)
        except (ValueError, RuntimeError) as e:
            sys.exit(str(e))
    plot(res, argv[2], argv[3])
    print(f"training_trace: {len(res['trace'])} trace lines, {res['cycles']['total']} clocks, "
          f"written {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
