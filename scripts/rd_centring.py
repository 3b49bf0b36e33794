"""Where the read training's distances come from, on the read-training plant (tb/rdtrain.py on
tests/cases/logic_plant/rd_tables.txt, the long channel), and the two centring rules drawn many times.

    .venv/bin/python scripts/rd_centring.py [--seeds N]

Part 1, at each corner and lane skew (zero and the logic bench's DESKEW_UI, -0.25 to +0.25 UI): the
plant's widest-eye instant and level (rdtrain.plant_best); the delay window with the code taken as a
continuous variable (rdtrain.continuous_window) at the register's Vref (code 32) and at the trained
Vref, at the pass threshold (about 1e-3) and at 1e-12; the worse slicer's distance from the widest-eye
instant at each such centre (no code step), the least that a fractional code near the window reaches
(floor: the two slicers' instants lie apart, so no instant puts both on it), the distance of the code
that each rule gives with every code's outcome at the pass threshold (attempt 1: every code scanned at
Vref 32, no glitch filter; attempt 2: rtl/seq.sv's coarse, Vref and fine scans), the least of any code
of the range at the trained Vref (any window), whether a window reaches the range's end (open), how far the fine edges lie outside the coarse ones
(move, codes), the narrowest closed span between two windows at Vref 32 (closed_min, codes), and
attempt 2's distance and code without its step for a window whose fine edges touch one end of the range
alone (attempt2_fine_open, code_fine_open: the fine edges taken as they are), beside its code.

Part 2: each rule's training drawn N times a lane (seeds 1..N, each code's outcome a draw with its pass
chance; rdtrain.draw_training) at every corner and skew: the distance's mean, 95th percentile and
worst, the share of lanes over 2 ps, and the Vref's worst distance (mV).

Prints `name = value` lines and a table a part; exits non-zero when the plant gives no window."""
import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import rdtrain as R  # noqa: E402

CORNERS = ("tt", "ss", "ff")
DESKEW_UI = [-0.25 + k * 0.5 / 7 for k in range(8)]
SKEWS_UI = [0.0] + DESKEW_UI
LG_DEEP = -12.0


def analyse(tab, skew_ps, best, vreg=32):
    """Part 1's figures for one lane (module text), as a dict; None without a window."""
    thr = R.threshold_lg()
    e2 = R.expect_training(tab, skew_ps, vreg)
    d1 = R.expect_delay(tab, skew_ps, vreg)
    if e2 is None or d1 is None:
        return None
    v1 = R.expect_vref(tab, skew_ps, d1[2])
    if v1 is None:
        return None
    near = e2["coarse"][2]
    out = {"vtrained": e2["vcode"], "open": False}
    for key, v, lg in (("reg_thr", vreg, thr), ("tr_thr", e2["vcode"], thr), ("tr_deep", e2["vcode"], LG_DEEP)):
        w = R.continuous_window(tab, skew_ps, v, lg, near)
        out[key] = math.inf if w is None else R.distance_at(tab, skew_ps, w[2], best)
        out[key + "_x"] = None if w is None else w[2]
        out["open"] |= w is not None and (w[0] <= 0.0 or w[1] >= R.CODES - 1.0)
    xs = np.arange(max(0.0, near - 12), min(63.0, near + 12), 0.02)
    out["floor"] = min(R.distance_at(tab, skew_ps, x, best) for x in xs)
    out["any_code"] = min(R.distances(tab, skew_ps, k, e2["vcode"], best)[0] for k in range(R.CODES))
    out["a1"] = R.distances(tab, skew_ps, d1[2], v1[2], best)[0]
    out["a2"] = R.distances(tab, skew_ps, e2["dly"], e2["vcode"], best)[0]
    e2f = R.expect_training(tab, skew_ps, vreg, keep_open=False)
    out["a2_fine_open"] = R.distances(tab, skew_ps, e2f["dly"], e2f["vcode"], best)[0]
    out["a2_codes"] = (e2["dly"], e2f["dly"])
    t = tab.instants(e2["dly"], skew_ps)
    out["gap"] = abs(t[0] - t[1])
    # the fine edges' move outwards from the coarse ones (codes), and the narrowest closed span between
    # two windows of the coarse scan's codes at the register's Vref (codes)
    out["move"] = max(e2["coarse"][0] - e2["first"], e2["last"] - e2["coarse"][1])
    p = [R.pass_prob(*tab.bit_ber(k, vreg, skew_ps)) >= R.PASS_PROB for k in range(R.CODES)]
    ps = "".join("1" if x else "0" for x in p).strip("0")
    gaps = [len(g) for g in ps.split("1") if g]
    out["closed_min"] = min(gaps) if gaps else math.inf
    return out


def monte_carlo(tab, corner, best, seeds, attempt):
    """Part 2 for one corner and rule: the distances (ps) and Vref distances (mV) of every lane drawn."""
    dps, dmv = [], []
    for s_ui in SKEWS_UI:
        sk = s_ui * tab.ui
        for seed in range(1, seeds + 1):
            rng = np.random.default_rng([seed, CORNERS.index(corner), SKEWS_UI.index(s_ui)])
            r = R.draw_training(tab, sk, 32, attempt, lambda p: bool(rng.random() < p))
            if r is None:
                raise SystemExit(f"rd_centring: no window drawn at {corner}, skew {s_ui:+.3f} UI, seed {seed}")
            d = R.distances(tab, sk, r[0], r[1], best)
            dps.append(d[0])
            dmv.append(d[1])
    return np.array(dps), np.array(dmv)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=100)
    a = ap.parse_args(argv)
    if a.seeds < 1:
        raise SystemExit("rd_centring: --seeds must be at least 1")
    print("# part 1: distances (ps) from the widest-eye instant, each code's outcome at the pass threshold")
    print("corner skew_ui vtrained step_ps gap_ps reg_thr tr_thr tr_deep floor attempt1 attempt2 any_code open "
          "move closed_min attempt2_fine_open code code_fine_open")
    worst = {}
    for corner in CORNERS:
        tab = R.corner_table(corner)
        best = R.plant_best(tab)
        print(f"{corner}_best_u_ps = {best[0]:.2f}")
        print(f"{corner}_best_v_mv = {best[1]:.2f}")
        for s_ui in SKEWS_UI:
            f = analyse(tab, s_ui * tab.ui, best)
            if f is None:
                raise SystemExit(f"rd_centring: no window at {corner}, skew {s_ui:+.3f} UI")
            print(f"{corner} {s_ui:+.3f} {f['vtrained']} {abs(tab.step[0]):.2f} {f['gap']:.2f} {f['reg_thr']:.2f} "
                  f"{f['tr_thr']:.2f} {f['tr_deep']:.2f} {f['floor']:.2f} {f['a1']:.2f} {f['a2']:.2f} {f['any_code']:.2f} "
                  f"{int(f['open'])} {f['move']} {f['closed_min']} {f['a2_fine_open']:.2f} {f['a2_codes'][0]} "
                  f"{f['a2_codes'][1]}")
            for k in ("reg_thr", "tr_thr", "tr_deep", "floor", "a1", "a2", "move"):
                worst[(corner, k)] = max(worst.get((corner, k), 0.0), f[k])
            worst[(corner, "closed_min")] = min(worst.get((corner, "closed_min"), math.inf), f["closed_min"])
        for k in ("reg_thr", "tr_thr", "tr_deep", "floor", "a1", "a2"):
            print(f"{corner}_worst_{k}_ps = {worst[(corner, k)]:.2f}")
        print(f"{corner}_fine_move_max_codes = {worst[(corner, 'move')]}")
        print(f"{corner}_closed_min_codes = {worst[(corner, 'closed_min')]}")
    print(f"# part 2: {a.seeds} draws a lane at each corner and skew (ps; mV for the Vref)")
    for corner in CORNERS:
        tab = R.corner_table(corner)
        best = R.plant_best(tab)
        for att in (1, 2):
            dps, dmv = monte_carlo(tab, corner, best, a.seeds, att)
            p = f"{corner}_attempt{att}"
            print(f"{p}_dly_mean_ps = {dps.mean():.2f}")
            print(f"{p}_dly_p95_ps = {np.percentile(dps, 95):.2f}")
            print(f"{p}_dly_worst_ps = {dps.max():.2f}")
            print(f"{p}_dly_over_2ps = {np.mean(dps > 2.0):.3f}")
            print(f"{p}_vref_worst_mv = {dmv.max():.2f}")
            print(f"{p}_vref_mean_mv = {dmv.mean():.2f}")


if __name__ == "__main__":
    main()
