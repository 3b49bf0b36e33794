#!/usr/bin/env python3
"""The lane and its blocks at the nominal and the doubled wire load: a table for the README and a
margin plot (eye height against wire load at the three corners, transistors and model).

    .venv/bin/python scripts/wire_report.py SIGNOFF_DIR DQS_DIR OUT.png "caption (run: command, commit)"

SIGNOFF_DIR is a `signoff run` folder (build/signoff/bytepodslice: spec/BENCH/RUN/command.log, RUN =
CORNER or CORNER_wire_ff_0.3); DQS_DIR a `signoff sim ... dqs_path --corner tt,ss,ff --at
wire_ff=0.15,0.3` folder (spec/dqs_path/RUN/command.log, the command bench's output). Every figure is read from a `name = value` line
of its run's log; a run or a figure that is missing (a failed measure prints no number) stops the script.
Prints the table (markdown) on standard output and writes the plot.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from lanecompare import printed_figures  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LOADS = (0.15, 0.3)


def figures(path):
    """{name: float} of the `name = value` lines of a run's log (benches/lanecompare.py
    printed_figures); a figure whose measure failed prints `name = ` and is missing here."""
    return printed_figures(pathlib.Path(path).read_text())


def run_name(corner, load):
    return corner if abs(load - 0.15) < 1e-9 else f"{corner}_wire_ff_{load:g}"


def need(figs, name, where):
    if name not in figs:
        raise KeyError(f"{where}: no figure {name}")
    return figs[name]


def collect(signoff_dir, dqs_dir):
    """{(corner, load): {column: value}}; TX latency only where the tx bench ran (None elsewhere)."""
    sd, dd = pathlib.Path(signoff_dir), pathlib.Path(dqs_dir)
    rows = {}
    for c in CORNERS:
        for w in LOADS:
            r = run_name(c, w)
            lane_log = sd / "spec" / "lane" / r / "command.log"
            sl_log = sd / "spec" / "slicer" / r / "command.log"
            # a `signoff sim --at wire_ff=0.15,0.3` folder names the nominal run CORNER_wire_ff_0.15
            names = [r] if r != c else [f"{c}_wire_ff_0.15", c]
            found = [dd / "spec" / "dqs_path" / n / "command.log" for n in names
                     if (dd / "spec" / "dqs_path" / n / "command.log").exists()]
            dq_log = found[0] if found else dd / "spec" / "dqs_path" / names[-1] / "command.log"
            lane, sl, dq = figures(lane_log), figures(sl_log), figures(dq_log)
            tx_log = sd / "spec" / "tx" / r / "command.log"
            tx = figures(tx_log) if tx_log.exists() else None
            rows[(c, w)] = {
                "eye_mv": need(lane, "eye_mv", lane_log),
                "model_eye_mv": need(lane, "model_eye_mv", lane_log),
                "eye_width_ui": need(lane, "model_eye_width_ui", lane_log),
                "tx_latency_ps": None if tx is None else need(tx, "latency_ps", tx_log),
                "raw_sigma_mv": need(sl, "raw_sigma_mv", sl_log),
                "trimmed_mv": need(sl, "offset_mv", sl_log),
                "dqs_insertion_ps": need(dq, "delay_r_ps_c0", dq_log),
                "dly_code": need(lane, "dly_code", lane_log),
                "energy_pj_bit": need(lane, "energy_pj_bit", lane_log),
                "errors": need(lane, "errors", lane_log),
                "bits": need(lane, "bits", lane_log)}
    return rows


def table(rows):
    head = ("| corner | wire load | eye at the strobe (mV) | model eye width (UI) | TX latency (ps) | "
            "slicer raw sigma / trimmed worst (mV) | DQS insertion at code 0 (ps) | trained DQS code | "
            "energy (pJ/bit) | errors / bits |")
    out = [head, "|" + "---|" * 10]
    for (c, w), r in sorted(rows.items(), key=lambda kv: (CORNERS.index(kv[0][0]), kv[0][1])):
        tx = "not run" if r["tx_latency_ps"] is None else f"{r['tx_latency_ps']:.2f}"
        out.append(f"| {c} | {w:.2f} fF | {r['eye_mv']:.1f} | {r['eye_width_ui']:.3f} | {tx} | "
                   f"{r['raw_sigma_mv']:.1f} / {r['trimmed_mv']:.2f} | {r['dqs_insertion_ps']:.1f} | "
                   f"{r['dly_code']:.0f} | {r['energy_pj_bit']:.3f} | {r['errors']:.0f} / {r['bits']:.0f} |")
    return "\n".join(out)


def plot(rows, out, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for c, col in zip(CORNERS, ("tab:green", "tab:blue", "tab:red")):
        ax.plot(LOADS, [rows[(c, w)]["eye_mv"] for w in LOADS], "-o", color=col, label=f"{c} transistors")
        ax.plot(LOADS, [rows[(c, w)]["model_eye_mv"] for w in LOADS], "--s", color=col, label=f"{c} model")
    ax.axhline(80, color="k", lw=0.8, ls=":", label="eye height limit at ss, 80 mV")
    ax.set_xlabel("wire load on every local net (fF)")
    ax.set_ylabel("eye height at the strobe (mV)")
    ax.set_xticks(LOADS)
    ax.set_title(caption, fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    rows = collect(argv[1], argv[2])
    print(table(rows))
    plot(rows, argv[3], argv[4])


if __name__ == "__main__":
    main(sys.argv)
