#!/usr/bin/env python3
"""The recorded table of the read training replayed on the read lane (docs/recorded/read_lane.csv) from
the runs' own logs.

    .venv/bin/python scripts/read_lane_table.py OUT.csv "HOW" CLONE:CORNER:RTLCLONE [...]

For each CORNER run by `make read_lane CORNER=C` in the clean clone CLONE (benches/rdlane.py), reads its
command.log (CLONE/build/signoff/modes.sim.read_lane/spec/read_lane/C_wire_ff_0.15/) and the RTL check's
log beside it (rtl_check.log: `make read_lane_rtl CORNER=C RDLANE_RUN=that folder` in the clean clone
RTLCLONE, benches/rdlane.py --rtl), and writes one row a figure: `figure,corner,value,unit,run,note`,
each named read_lane.NAME, its run the make command and the clone's HEAD. The first line is a comment:
how the file was made (HOW) and by this script.

A corner whose log lacks a figure of FIGURES is one row with value `void` and the reason in `note`
(the run failed: its last rdlane line; or it had not ended: no values.csv yet); likewise an RTL log
that lacks a figure of RTL_FIGURES. A figure printed twice or a value that is not a number fails the
script (exit 1), as does a clone that is not clean at its HEAD (scripts/modes_table.py clean_head).
"""
import csv
import io
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import modes_table as mt  # noqa: E402  (figures, fmt, last_line, clean_head: one place)

MODE = "read_lane"
LOAD = "wire_ff_0.15"
FIGURES = [("rd_lane_dly_code", "code"), ("rd_lane_vref_code", "code"),
           ("rd_lane_coarse_first", "code"), ("rd_lane_coarse_last", "code"),
           ("rd_lane_dly_first", "code"), ("rd_lane_dly_last", "code"),
           ("rd_lane_vref_first", "code"), ("rd_lane_vref_last", "code"),
           ("rd_lane_codes_run", "runs"), ("rd_lane_errors", "bits"), ("rd_lane_bits", "bits"),
           ("rd_lane_align_shift_bits", "bits"), ("rd_lane_eye_mv", "mV"), ("rd_lane_best_eye_mv", "mV"),
           ("rd_lane_best_shift_ps", "ps"), ("rd_lane_instant_ps", "ps"), ("rd_lane_eye_gap_mv", "mV"),
           ("rd_lane_level_mv", "mV"), ("rd_lane_eye_strobes_mv", "mV"),
           ("model_dly_code", "code"), ("model_vref_code", "code"),
           ("cpu_s_search", "s"), ("cpu_s_judge", "s"), ("cpu_s_train", "s"),
           ("wall_s_run", "s"), ("cpu_s_run", "s")]
# printed by the runs of later commits (benches/rdlane.py); a row where the log has it
OPTIONAL = [("rd_lane_short_runs", "runs")]
RTL_FIGURES = [("rd_lane_rtl_dly_code", "code"), ("rd_lane_rtl_vref_code", "code"),
               ("rd_lane_rtl_error", "code"), ("rd_lane_rtl_take_misses", "takes"),
               ("rd_lane_rtl_clocks", "clocks"), ("rd_lane_rtl_agrees", "bool")]


def run_dir(clone, corner):
    return pathlib.Path(clone) / "build" / "signoff" / f"modes.sim.{MODE}" / "spec" / MODE / f"{corner}_{LOAD}"


def log_rows(log, want, corner, run_text, ended, void_name):
    """Rows of the figures `want` from the log, or one void row with the reason."""
    text = log.read_text() if log.is_file() else ""
    got = mt.figures(text, str(log))
    missing = [f for f, _ in want if f not in got]
    if missing:
        if not ended:
            note = f"not ended when the table was made; last progress: {mt.last_line(text) if text else 'no log yet'}"
        else:
            note = f"the run ended without {missing[0]}: {mt.last_line(text, 'rdlane: ') if text else 'no log'}"
        return [[f"{MODE}.{void_name}", corner, "void", dict(want)[void_name], run_text, note.replace("\n", " ")]]
    want = want + [o for o in OPTIONAL if o[0] in got and o not in want]
    return [[f"{MODE}.{f}", corner, mt.fmt(got[f]), unit, run_text, ""] for f, unit in want]


def corner_rows(clone, corner, rtl_clone):
    d = run_dir(clone, corner)
    sha = mt.clean_head(clone)
    text = f"make read_lane CORNER={corner} on a clean clone of {sha}"
    ended = (d.parent.parent / "values.csv").is_file()
    rows = log_rows(d / "command.log", FIGURES, corner, text, ended, "rd_lane_dly_code")
    rsha = mt.clean_head(rtl_clone)
    rtext = (f"make read_lane_rtl CORNER={corner} RDLANE_RUN=(the run folder of {sha}'s run) on a clean clone "
             f"of {rsha}")
    rlog = d / "rtl_check.log"
    rows += log_rows(rlog, RTL_FIGURES, corner, rtext, rlog.is_file(), "rd_lane_rtl_agrees")
    return rows


def table(how, runs):
    """The CSV text: runs is [(clone, corner, rtl clone)]."""
    out = io.StringIO()
    out.write(f"# {how} (written by scripts/read_lane_table.py from the runs' command.log and rtl_check.log)\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(["figure", "corner", "value", "unit", "run", "note"])
    for clone, corner, rtl_clone in runs:
        for r in corner_rows(clone, corner, rtl_clone):
            w.writerow(r)
    return out.getvalue()


def main(argv):
    if len(argv) < 4 or any(a.count(":") != 2 for a in argv[3:]):
        sys.exit(__doc__)
    runs = []
    for a in argv[3:]:
        clone, corner, rtl = a.split(":")
        if corner not in mt.CORNERS:
            sys.exit(f"read_lane_table: no corner {corner!r}")
        runs.append((pathlib.Path(clone), corner, pathlib.Path(rtl)))
    try:
        text = table(argv[2], runs)
    except (ValueError, OSError) as e:
        sys.exit(f"read_lane_table: {e}")
    pathlib.Path(argv[1]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
