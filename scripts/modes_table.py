#!/usr/bin/env python3
"""The recorded table of the lane's modes (docs/recorded/modes.csv) from the runs' own logs.

    .venv/bin/python scripts/modes_table.py OUT.csv "HOW" CLONE:MODE [CLONE:MODE ...]

For each MODE (a bench of signoff/modes.toml) run by `make MODE CORNER=tt,ss,ff` in the clean clone
CLONE, reads each corner's command.log (CLONE/build/signoff/modes.sim.MODE/spec/MODE/C_wire_ff_0.15/)
and writes one row a figure: `figure,corner,value,unit,run,note`, the figure named MODE.NAME, the run
"make MODE CORNER=tt,ss,ff on a clean clone of SHA" (SHA: the clone's HEAD). The first line is a
comment: how the file was made (HOW) and by this script.

A corner whose log lacks a figure of FIGURES is a row with value `void` and the reason in `note`: the
run failed (its last line), or it had not ended when the table was made (no spec/values.csv of the
mode, which signoff sim writes when it ends; the note gives the run's last progress line). A figure
printed twice or a value that is not a number fails the script (exit 1), as does a clone that is not
clean at its HEAD.
"""
import csv
import io
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import figlines  # noqa: E402  (the one reader of a bench's printed figures)

CORNERS = ("tt", "ss", "ff")
LOAD = "wire_ff_0.15"
# (figure, unit): every run's; then each pre mode's model_pre* figures as they come
FIGURES = [("errors", "bits"), ("bits", "bits"), ("eye_mv", "mV"), ("energy_pj_bit", "pJ/bit"),
           ("energy_dq_pj_bit", "pJ/bit"), ("energy_byte_dq_pj_bit", "pJ/bit"),
           ("model_eye_mv", "mV"), ("model_error_pct", "%"), ("model_eye_width_ui", "UI"),
           ("tap_pre_db", "dB"), ("tap_post_db", "dB"), ("vref_code", "code"), ("dly_code", "code"),
           ("prbs", "order"), ("run_ones_max", "bits"), ("run_zeros_max", "bits"),
           ("ones_share", "fraction"), ("eye_crossing_mv", "mV"), ("strobe_gap_min_ui", "UI"),
           ("strobe_gap_max_ui", "UI"), ("wall_s_run", "s"), ("cpu_s_run", "s"), ("model_cpu_s", "s"),
           ("cpu_s_deck", "s")]
OPTIONAL = [("odt_sel", "code")]
PRE = re.compile(r"^model_(pre\d+)_(tap_pre_db|tap_post_db|eye_width_ui|eye_height_mv)$|^model_eye_height_mv$")
PRE_UNITS = {"tap_pre_db": "dB", "tap_post_db": "dB", "eye_width_ui": "UI", "eye_height_mv": "mV"}


def figures(text, where="log"):
    """{name: value} of every `name = number` line of a bench's log (benches/figlines.py); raises
    ValueError on a name printed twice or a value that is not a finite number."""
    return figlines.figures(text, where)


def last_line(text, prefix=None):
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    if prefix:
        lines = [ln for ln in lines if ln.startswith(prefix)]
    return lines[-1] if lines else "(empty log)"


def fmt(v):
    return str(int(v)) if float(v).is_integer() and abs(v) < 1e15 else f"{v:.6g}"


def mode_rows(mode, run_root, run_text):
    """The rows of one mode: run_root is the clone's build/signoff/modes.sim.MODE."""
    rows = []
    ended = (run_root / "spec" / "values.csv").is_file()
    for c in CORNERS:
        log = run_root / "spec" / mode / f"{c}_{LOAD}" / "command.log"
        text = log.read_text() if log.is_file() else ""
        got = figures(text, str(log))
        missing = [f for f, _ in FIGURES if f not in got]
        if missing:
            if not ended:
                note = f"not ended when the table was made; last progress: {last_line(text) if text else 'no log yet'}"
            else:
                said = [ln for ln in text.splitlines() if ln.startswith(("lane: ", "model: "))]
                note = f"the run ended without {missing[0]}: {said[-1].strip() if said else last_line(text)}"
            rows.append([f"{mode}.errors", c, "void", "bits", run_text, note.replace("\n", " ")])
            continue
        for f, unit in FIGURES + [o for o in OPTIONAL if o[0] in got]:
            rows.append([f"{mode}.{f}", c, fmt(got[f]), unit, run_text, ""])
        for name in sorted(n for n in got if PRE.match(n)):
            m = PRE.match(name)
            unit = PRE_UNITS[m.group(2)] if m.group(2) else "mV"
            rows.append([f"{mode}.{name}", c, fmt(got[name]), unit, run_text, ""])
    return rows


def clean_head(clone):
    """The clone's short HEAD; raises unless its tracked files equal HEAD."""
    st = subprocess.run(["git", "-C", str(clone), "status", "--porcelain", "--untracked-files=no"],
                        capture_output=True, text=True, check=True).stdout
    if st.strip():
        raise ValueError(f"{clone} is not clean at its HEAD:\n{st}")
    return subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()


def table(how, runs):
    """The CSV text: runs is [(mode, clone path)]."""
    out = io.StringIO()
    out.write(f"# {how} (written by scripts/modes_table.py from the runs' command.log files)\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(["figure", "corner", "value", "unit", "run", "note"])
    for mode, clone in runs:
        sha = clean_head(clone)
        run_text = f"make {mode} CORNER=tt,ss,ff on a clean clone of {sha}"
        for r in mode_rows(mode, pathlib.Path(clone) / "build" / "signoff" / f"modes.sim.{mode}", run_text):
            w.writerow(r)
    return out.getvalue()


def main(argv):
    if len(argv) < 4 or any(":" not in a for a in argv[3:]):
        sys.exit(__doc__)
    runs = []
    for a in argv[3:]:
        clone, mode = a.rsplit(":", 1)
        runs.append((mode, pathlib.Path(clone)))
    try:
        text = table(argv[2], runs)
    except (ValueError, subprocess.CalledProcessError, OSError) as e:
        sys.exit(f"modes_table: {e}")
    pathlib.Path(argv[1]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
