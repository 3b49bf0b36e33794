#!/usr/bin/env python3
"""The CI time table: every bench run of one `signoff run` (as `.ci/run` makes it), from its own log.

    .venv/bin/python scripts/ci_table.py build/signoff/bytepodslice [TITLE]

reads each run folder's command.log below the given root (signoff's layout: spec/BENCH/CORNER or
spec/BENCH/CORNER_wire_ff_W for the spec check, and the faults' folders beside it), takes the
figures each command bench prints at its end (benches/runcost.py: wall_s_run, cpu_s_run) and the
parts that the lanes and the model bench print (cpu_s_deck, cpu_s_train, model_cpu_s for a lane;
cpu_s_blocks for the model bench), and writes a Markdown table to standard output: run, wall and CPU
minutes, the deck's, the block runs' and the training's CPU minutes where the run prints them, the
sums of the spec check's runs and of the faults' runs apart, and the spec check's longest run by
wall time (the chain the check ends on when every run starts at once). Every part is the run's own
CPU: each bench simulates every run its figures come from. A bench that is not a Python script (the
flow's Tcl) prints the two cost figures by running under benches/runcost.py.

Fails (exit 1, naming the file) when a run folder's log lacks wall_s_run or cpu_s_run, prints one
of them twice, or prints a value that is not a finite number: a run that did not end or a bench
that does not report its cost is not a row of zeros.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import figlines  # noqa: E402  (the one reader of a bench's printed figures)

COST = ("wall_s_run", "cpu_s_run")
PARTS = {"deck": ("cpu_s_deck",), "blocks": ("model_cpu_s", "cpu_s_blocks"), "train": ("cpu_s_train",)}


def cost_figures(text, where="log"):
    """{name: value} of the cost figures (COST and every name of PARTS) in a bench's printed text.
    Raises ValueError when a COST figure is missing, any of them is printed twice, or a value is not
    a finite number."""
    want = set(COST) | {n for names in PARTS.values() for n in names}
    got = figlines.figures(text, where, want)
    for name, v in got.items():
        if v < 0:
            raise ValueError(f"{where}: {name} is not a finite, non-negative number: {v}")
    missing = [n for n in COST if n not in got]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)} (the run did not end, or its bench "
                         f"prints no cost)")
    return got


def runs(root):
    """[(run name, figures)] for every command.log below root, in path order; the name is the
    log's folder relative to root ('spec/lane/tt_wire_ff_0.3', ...)."""
    root = pathlib.Path(root)
    logs = sorted(root.rglob("command.log"))
    if not logs:
        raise ValueError(f"{root}: no command.log below it")
    return [(str(p.parent.relative_to(root)), cost_figures(p.read_text(errors="replace"), str(p)))
            for p in logs]


def part(figs, key):
    """The CPU seconds of one part (PARTS[key]) a run printed, or None."""
    for n in PARTS[key]:
        if n in figs:
            return figs[n]
    return None


def is_spec(name):
    """Whether a run (its folder below the root) is the spec check's: its name starts with 'spec/'.
    A fault's run is signoff's faults/FAULT/run/spec/BENCH/CORNER: it holds 'spec/' but does not
    start with it."""
    return name.startswith("spec/")


def table(rows, title=""):
    """The Markdown table of `runs`' rows: one line a run, then the spec check's and the faults'
    sums (`is_spec`: a run whose name starts with 'spec/' is the spec check's; every other run a
    fault's)."""
    fmt = lambda s: "" if s is None else f"{s / 60:.1f}"  # noqa: E731
    out = ([f"{title}", ""] if title else []) + [
        "| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |",
        "|---|---|---|---|---|---|"]
    sums = {"spec": [0.0, 0.0], "faults": [0.0, 0.0]}
    for name, f in rows:
        out.append(f"| {name} | {fmt(f['wall_s_run'])} | {fmt(f['cpu_s_run'])} | "
                   f"{fmt(part(f, 'deck'))} | {fmt(part(f, 'blocks'))} | {fmt(part(f, 'train'))} |")
        s = sums["spec" if is_spec(name) else "faults"]
        s[0] += f["wall_s_run"]
        s[1] += f["cpu_s_run"]
    for k, (w, c) in sums.items():
        label = "spec check's" if k == "spec" else "faults'"
        out.append(f"| sum of the {label} runs | {w / 60:.1f} | "
                   f"{c / 60:.1f} | | | |")
    spec = [(name, f) for name, f in rows if is_spec(name)]
    if spec:
        name, f = max(spec, key=lambda r: r[1]["wall_s_run"])
        out.append(f"| the spec check's longest run: {name} | {fmt(f['wall_s_run'])} | "
                   f"{fmt(f['cpu_s_run'])} | | | |")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: ci_table.py SIGNOFF_RUN_ROOT [TITLE]")
    try:
        rows = runs(argv[1])
    except (OSError, ValueError) as e:
        sys.exit(f"ci_table: {e}")
    sys.stdout.write(table(rows, argv[2] if len(argv) == 3 else ""))


if __name__ == "__main__":
    main(sys.argv)
