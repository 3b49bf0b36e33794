#!/usr/bin/env python3
"""Two lane runs of the same bits side by side: what a change to the deck moved.

    .venv/bin/python benches/lanecompare.py RUN_A RUN_B

RUN_A and RUN_B are run folders of the lane bench (each holds lane.sp, lane.log, lane.dat and
signoff's command.log with the bench's printed figures). It prints, as `name = value` lines:

    errors_a, errors_b               bit errors of each run
    eye_mv_a, eye_mv_b, eye_delta_mv eye height at the strobe, and B - A
    energy_a, energy_b, energy_delta_pct   energy per bit, and (B - A) / A in %
    ck_r_shift_ps                    the largest |B - A| over the ck_r rising crossings (VDD/2)
    pad_rx_shift_ps                  the largest |B - A| over the pad_rx crossings, both edges, at
                                     the middle of the pad's swing
    finfets_a, finfets_b             FinFETs each deck evaluates (N cards reached from its top)
    iterations_a, iterations_b       Newton iterations of each transient (ngspice `rusage`)
    work_ratio                       (FinFETs x iterations) of A over that of B
    cpu_ratio                        ngspice's analysis time of A over that of B

Crossings of A after the preamble (and up to a UI before the shorter run's end) are each paired
with the nearest of B; a missing or extra edge fails the comparison (it is not a time shift). Any missing file, vector or
figure fails with a message and a non-zero exit.
"""
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import lanemeas as lm  # noqa: E402
import lanemerge as lmg  # noqa: E402

UI = 62.5e-12
PREAMBLE_S = 24 * UI


def paired_shift(a, b):
    """The largest |b_j - a_i| over the crossings of A each paired with the nearest of B (s).

    Every crossing of A is paired with its nearest crossing in B; the pairing must be one to
    one, every crossing of B between A's first and last must be paired, and no pair may be
    apart by half of A's smallest spacing or more: otherwise an edge is missing or extra in
    one run, which is not a time shift, and ValueError is raised."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.ndim != 1 or b.ndim != 1:
        raise ValueError("crossings must be 1-D")
    if len(a) < 2 or len(b) < 2:
        raise ValueError("fewer than two crossings to compare")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a crossing time is not finite")
    if np.any(np.diff(a) <= 0) or np.any(np.diff(b) <= 0):
        raise ValueError("crossing times must increase")
    j = np.clip(np.searchsorted(b, a), 1, len(b) - 1)
    j = np.where(np.abs(b[j - 1] - a) <= np.abs(b[j] - a), j - 1, j)
    d = b[j] - a
    if len(np.unique(j)) != len(j):
        raise ValueError("two crossings of one run pair with one of the other: an edge is missing")
    inside = np.flatnonzero((b >= a[0] - np.abs(d[0])) & (b <= a[-1] + np.abs(d[-1])))
    if not np.array_equal(np.sort(j), inside):
        raise ValueError("a crossing of the second run pairs with none of the first: an extra edge")
    if np.max(np.abs(d)) >= 0.5 * np.min(np.diff(a)):
        raise ValueError("a pair of crossings is half a spacing apart or more: not the same edge")
    return float(np.max(np.abs(d)))


def printed_figures(text):
    """{name: float} of the `name = value` lines a bench printed."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return out


def deck_finfets(deck_path):
    """FinFETs reached from a deck's top, reading the files it includes (one level: a file's own
    includes, such as the model cards, hold no instances): the top is the deck's cards and the
    cards of its included files outside every .subckt."""
    deck_path = pathlib.Path(deck_path)
    text = deck_path.read_text()
    parts = [text]
    for inc in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, flags=re.M | re.I):
        p = pathlib.Path(inc)
        if not p.is_absolute():
            p = deck_path.parent / p
        if not p.is_file():
            raise ValueError(f"{deck_path} includes {p}, which is missing")
        parts.append(p.read_text())
    subs, top = {}, []
    for t in parts:
        subs.update(lmg.parse(t))
        top += lmg.parse_elements(t)
    return lmg.count_devices(subs, top)


def run_figures(run):
    """What one run folder says: its printed figures, waveforms, cost."""
    run = pathlib.Path(run)
    for f in ("command.log", "lane.log", "lane.dat", "lane.sp"):
        if not (run / f).is_file():
            raise ValueError(f"{run} has no {f}")
    figs = printed_figures((run / "command.log").read_text())
    for k in ("errors", "eye_mv", "energy_pj_bit"):
        if k not in figs:
            raise ValueError(f"{run}/command.log prints no {k}")
    log = (run / "lane.log").read_text(errors="replace")
    w = lm.read_wrdata(run / "lane.dat", ["v(ck_r)", "v(pad_rx)"])
    return figs, w, lm.rusage_value(log, "Transient iterations"), \
        lm.rusage_value(log, "Total analysis time (seconds)"), deck_finfets(run / "lane.sp")


def compare(run_a, run_b, vdd=0.7):
    fa, wa, ia, ta, na = run_figures(run_a)
    fb, wb, ib, tb, nb = run_figures(run_b)
    out = {"errors_a": fa["errors"], "errors_b": fb["errors"],
           "eye_mv_a": fa["eye_mv"], "eye_mv_b": fb["eye_mv"],
           "eye_delta_mv": fb["eye_mv"] - fa["eye_mv"],
           "energy_a": fa["energy_pj_bit"], "energy_b": fb["energy_pj_bit"],
           "energy_delta_pct": 100 * (fb["energy_pj_bit"] / fa["energy_pj_bit"] - 1)}

    tend = min(wa["time"][-1], wb["time"][-1]) - UI     # a last edge may lie past one run's end

    def after(c):
        return c[(c > PREAMBLE_S) & (c < tend)]

    ca = after(lm.crossings(wa["time"], wa["v(ck_r)"], vdd / 2, "rise"))
    cb = lm.crossings(wb["time"], wb["v(ck_r)"], vdd / 2, "rise")
    out["ck_r_shift_ps"] = 1e12 * paired_shift(ca, cb)
    pad = wa["v(pad_rx)"][wa["time"] > PREAMBLE_S]
    mid = 0.5 * (pad.max() + pad.min())
    shifts = []
    for edge in ("rise", "fall"):
        pa = after(lm.crossings(wa["time"], wa["v(pad_rx)"], mid, edge))
        pb = lm.crossings(wb["time"], wb["v(pad_rx)"], mid, edge)
        shifts.append(paired_shift(pa, pb))
    out["pad_rx_shift_ps"] = 1e12 * max(shifts)
    out.update({"finfets_a": na, "finfets_b": nb, "iterations_a": ia, "iterations_b": ib,
                "work_ratio": (na * ia) / (nb * ib), "cpu_ratio": ta / tb})
    return out


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        out = compare(argv[1], argv[2])
    except ValueError as e:
        sys.exit(f"lanecompare: {e}")
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main(sys.argv)
