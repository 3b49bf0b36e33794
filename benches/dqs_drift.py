#!/usr/bin/env python3
"""The DQS path's drift at the trained codes and its deskew range and step, from the dqs_path bench's
runs (benches/dqs_path_tb.py under `signoff sim`, benches dqs_deskew and dqs_drift of
signoff/bytepodslice.toml; `make dqs_drift` makes the runs and calls this script).

Inputs: a folder (the Makefile's DRIFTDIR) with one signoff out folder a run, each beside a file
NAME.cmd that says the command that made it and the commit it ran on (one line each, written by the
Makefile after the run succeeded):
- deskew_C (corner C): the bench dqs_deskew at the corner's own supply and temperature, codes 0, 8,
  ..., 56, 31, 63 and the codes the CI lanes trained at C; this is the nominal point of the drift too;
- drift_C_vdd and drift_C_temp: the bench dqs_drift (the trained codes alone) at the corner with
  `--at vdd=...` (1 % below and above the corner's supply) or `--at temp=...` (10 C below and above,
  within the specification's -40 to 125 C: at ss only below, at ff only above).
Each run's condition is read from the header signoff wrote for it (`.param vdd=`, `.temp`), not from
its folder's name; the nominal condition is the corner's own in the locked limits file.

Figures (ps; r: pad crossing to ck_r rising, the rising-edge slicer's strobe, delay_r_ps of the bench;
f: the falling crossing to ck_f, delay_f_ps):
- shift_ps_{r,f}_cC_{vdd_m1pct, vdd_p1pct, temp_m10c, temp_p10c}: the insertion's change at code C
  from the nominal run to the shifted one (later is positive);
- ps_per_pct_vdd_{r,f}_cC: the least-squares slope of the insertion against the supply's change in
  per cent of the corner's supply, through the nominal point and the shifted ones (with -1 % and +1 %
  it is (d(+1 %) - d(-1 %)) / 2); ps_per_10c_{r,f}_cC the same against the temperature in units of
  10 C (at ss and ff through the nominal point and the one shift the specification allows);
- ps_per_pct_vdd_{r,f} and ps_per_10c_{r,f} at a corner: the slope of the largest magnitude over the
  corner's trained codes (its sign kept);
- the deskew at each corner (`deskew`): range_ps_{r,f} = d(63) - d(0); step_ps_mean_{r,f} = range /
  63; step_ps_max_{r,f} and step_ps_min_{r,f}, the largest and smallest step a code between
  successive measured codes ((d(b) - d(a)) / (b - a)); monotonic_{r,f}, 1 when every one of those
  differences is positive (a code of more delay is never earlier among the measured codes), else 0.

The data side (`--aperture C`): the sa_slicer's aperture delay (bench slicer_aperture, benches/aperture.py:
the instant it decides after its clock's crossing, the mean of a rising and a falling step's) in runs
aperture_C (nominal), aperture_C_vdd and aperture_C_temp, shifted as the drift runs are. The slicer
decides at the strobe's crossing plus its aperture delay, so the sampling instant against the data
moves by the strobe's shift plus the aperture's: figures aperture_ps, aperture_shift_ps_{shift},
aperture_ps_per_pct_vdd, aperture_ps_per_10c, and sample_ps_per_pct_vdd_{r,f} / sample_ps_per_10c_{r,f}
(the strobe's slope at each trained code plus the aperture's, the largest magnitude over the codes).
The aperture is bisected to 0.195 ps (its resolution_ps): a shift below that is not resolved.

Fails (DriftError, exit 1 saying why) when a run or its command file is missing, a run's log lacks a
figure or holds one twice or not as a finite number, a header lacks its supply or temperature, a
shifted run's condition is not the nominal one but for the one quantity shifted, two runs share a
condition, or a slope has fewer than two points.
"""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dqs_path_tb  # noqa: E402
import figlines  # noqa: E402  (the one reader of a bench's printed figures)

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
LIMITS = ROOT / "signoff" / "bytepodslice.limits.toml"
CORNERS = ("tt", "ss", "ff")
TEMP_MIN_C, TEMP_MAX_C = -40.0, 125.0  # the specification's temperature range
VDD_STEP_PCT = 1.0
TEMP_STEP_C = 10.0
EDGES = ("r", "f")
DELAY = re.compile(r"^delay_([rf])_ps_c([0-9]+)$")


class DriftError(ValueError):
    pass


def nominal_corners(path=LIMITS):
    """{corner: (vdd, temp)} of the limits file's [[corner]] entries."""
    t = tomllib.loads(pathlib.Path(path).read_text())
    out = {c["name"]: (float(c["vdd"]), float(c["temp"])) for c in t.get("corner", [])}
    if not out:
        raise DriftError(f"{path}: no [[corner]]")
    return out


def read_delays(text):
    """{(edge, code): ps} of every delay_r_ps_cC and delay_f_ps_cC line in a bench's printed output.
    Raises DriftError when a delay line is given twice or is not a finite number, or when a code has
    one edge and not the other, or when there is none."""
    try:
        got = figlines.figures(text, "the bench's output", want=DELAY.match, line=figlines.LOOSE)
    except ValueError as e:
        raise DriftError(str(e)) from None
    out = {}
    for name, v in got.items():
        d = DELAY.match(name)
        out[(d.group(1), int(d.group(2)))] = v
    if not out:
        raise DriftError("no delay_r_ps_cC or delay_f_ps_cC line")
    codes = {c for _, c in out}
    for c in codes:
        for e in EDGES:
            if (e, c) not in out:
                raise DriftError(f"delay_{e}_ps_c{c} missing beside the other edge's")
    return out


def read_condition(header_text):
    """(vdd, temp) of a signoff header: its `.param vdd=` and `.temp` lines (one each). Raises DriftError
    when either is missing, doubled or not a number."""
    def one(pat, what):
        ms = re.findall(pat, header_text, flags=re.M | re.I)
        if len(ms) != 1:
            raise DriftError(f"the header has {len(ms)} {what} lines, not one")
        try:
            v = float(ms[0])
        except ValueError:
            raise DriftError(f"the header's {what} is not a number: {ms[0]!r}") from None
        if not math.isfinite(v):
            raise DriftError(f"the header's {what} is not finite")
        return v
    return one(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", "vdd"), one(r"^\.temp\s+(\S+)\s*$", "temp")


def shift_of(cond, nominal):
    """The shift of a run's (vdd, temp) against the corner's nominal one: ("vdd", per cent) or ("temp",
    degrees), or ("nominal", 0.0). Raises DriftError when both differ."""
    (v, t), (v0, t0) = cond, nominal
    dv = 100.0 * (v - v0) / v0
    dt = t - t0
    sv, st = abs(dv) > 1e-6, abs(dt) > 1e-6
    if sv and st:
        raise DriftError(f"vdd {v} and temp {t} both differ from the corner's {v0} / {t0}")
    if sv:
        return "vdd", dv
    if st:
        return "temp", dt
    return "nominal", 0.0


def slope(points):
    """The least-squares slope of [(x, y)]: sum((x - mx)(y - my)) / sum((x - mx)^2). Raises DriftError
    with fewer than two points, with equal x or with a value that is not finite."""
    if len(points) < 2:
        raise DriftError(f"a slope needs two points, got {len(points)}")
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise DriftError("a point of a slope is not finite")
    mx = sum(x for x, _ in points) / len(points)
    my = sum(y for _, y in points) / len(points)
    sxx = sum((x - mx) ** 2 for x, _ in points)
    if sxx <= 0:
        raise DriftError("a slope's points share one x")
    return sum((x - mx) * (y - my) for x, y in points) / sxx


def worst(values):
    """The value of the largest magnitude (its sign kept) of a non-empty list; a tie goes to the
    first. Raises DriftError on an empty list."""
    if not values:
        raise DriftError("no value to take the worst of")
    best = values[0]
    for v in values[1:]:
        if abs(v) > abs(best):
            best = v
    return best


def deskew(delays):
    """The deskew of one edge from {code: ps}: {"range_ps", "step_ps_mean", "step_ps_max",
    "step_ps_min", "monotonic"} (module text). Raises DriftError without codes 0 and 63 or with
    fewer than three codes."""
    if 0 not in delays or 63 not in delays:
        raise DriftError("the deskew needs codes 0 and 63")
    codes = sorted(delays)
    if len(codes) < 3:
        raise DriftError("the deskew needs three codes or more")
    steps = [(delays[b] - delays[a]) / (b - a) for a, b in zip(codes, codes[1:])]
    rng = delays[63] - delays[0]
    return {"range_ps": rng, "step_ps_mean": rng / 63.0, "step_ps_max": max(steps),
            "step_ps_min": min(steps),
            "monotonic": 1.0 if all(delays[b] > delays[a] for a, b in zip(codes, codes[1:])) else 0.0}


PHASE_FIGS = ("lead_f_ps", "period_r_even_ps", "period_r_odd_ps", "period_f_even_ps", "period_f_odd_ps")


def read_phase(text, code):
    """{name: ps} of the five phase figures (PHASE_FIGS) at `code` in a bench's printed output. Raises
    DriftError when one is missing, doubled or not a finite number."""
    want = {f"{n}_c{code}": n for n in PHASE_FIGS}
    try:
        printed = figlines.figures(text, "the bench's output", want=want, line=figlines.LOOSE)
    except ValueError as e:
        raise DriftError(str(e)) from None
    got = {want[k]: v for k, v in printed.items()}
    missing = [f"{n}_c{code}" for n in PHASE_FIGS if n not in got]
    if missing:
        raise DriftError(f"missing {', '.join(missing)}")
    return got


def phase_spread(ph):
    """An upper bound on the spread (ps) of the four strobe phases that one code sets (ck_r's edges made
    by a rising and by a falling a_o, ck_f's by b_o): |lead_f| + |even - odd| / 2 of ck_r + the same of
    ck_f. Each strobe's edges alternate by half its even-odd period difference about their mean, and
    lead_f (delay_r - delay_f) is read on one edge of each, of a parity the bench does not say, so the
    means may lie up to those halves further apart. The read training's one code can centre the four
    phases' middle at best, leaving each up to half this spread off the eye's centre."""
    return (abs(ph["lead_f_ps"]) + abs(ph["period_r_even_ps"] - ph["period_r_odd_ps"]) / 2
            + abs(ph["period_f_even_ps"] - ph["period_f_odd_ps"]) / 2)


def shift_name(kind, x):
    """vdd_m1pct / vdd_p1pct / temp_m10c / temp_p10c for a shift of x per cent or degrees."""
    sign = "p" if x > 0 else "m"
    if kind == "vdd":
        return f"vdd_{sign}{abs(x):g}pct"
    return f"temp_{sign}{abs(x):g}c"


def wanted_shifts(nominal):
    """The shifts a corner's drift needs: -1 % and +1 % of supply, and -10 C and +10 C of temperature
    where the result stays within the specification's range."""
    _, t0 = nominal
    out = [("vdd", -VDD_STEP_PCT), ("vdd", VDD_STEP_PCT)]
    for dt in (-TEMP_STEP_C, TEMP_STEP_C):
        if TEMP_MIN_C <= t0 + dt <= TEMP_MAX_C:
            out.append(("temp", dt))
    return out


def at_values(corner, kind, nominals=None):
    """The `--at` setting of a corner's drift runs of one kind: "vdd=0.693,0.707" (the supply 1 % below
    and above the corner's) or "temp=15,35" (`wanted_shifts`' temperatures). Raises DriftError for an
    unknown corner or kind."""
    nominals = nominals or nominal_corners()
    if corner not in nominals:
        raise DriftError(f"no corner {corner} in the limits")
    if kind not in ("vdd", "temp"):
        raise DriftError(f"no shift of {kind!r}: vdd or temp")
    v0, t0 = nominals[corner]
    xs = [x for k, x in wanted_shifts((v0, t0)) if k == kind]
    vals = [v0 * (1 + x / 100.0) for x in xs] if kind == "vdd" else [t0 + x for x in xs]
    return f"{kind}=" + ",".join(f"{v:.6g}" for v in vals)


def corner_drift(nominal_delays, shifted, trained):
    """The drift figures of one corner. nominal_delays: {(edge, code): ps} of the nominal run;
    shifted: [(kind, x, {(edge, code): ps}, run)], kind "vdd" (x in per cent) or "temp" (x in C);
    trained: the corner's trained codes. Returns [(figure, value, unit, runs)], runs the indices of
    `shifted` whose runs the figure uses (the nominal run is always used)."""
    rows = []
    seen = set()
    for kind, x, _, _ in shifted:
        key = (kind, round(x, 6))
        if key in seen:
            raise DriftError(f"two runs shift {kind} by {x}")
        seen.add(key)
    for c in trained:
        for e in EDGES:
            if (e, c) not in nominal_delays:
                raise DriftError(f"the nominal run has no delay_{e}_ps_c{c}")
            d0 = nominal_delays[(e, c)]
            for kind, unit, scale, fig in (("vdd", "%", 1.0, "ps_per_pct_vdd"),
                                           ("temp", "C", TEMP_STEP_C, "ps_per_10c")):
                pts, used = [(0.0, d0)], []
                for i, (k, x, dl, _) in enumerate(shifted):
                    if k != kind:
                        continue
                    if (e, c) not in dl:
                        raise DriftError(f"the run at {shift_name(k, x)} has no delay_{e}_ps_c{c}")
                    rows.append((f"shift_ps_{e}_c{c}_{shift_name(k, x)}", dl[(e, c)] - d0, "ps", [i]))
                    pts.append((x / scale, dl[(e, c)]))
                    used.append(i)
                rows.append((f"{fig}_{e}_c{c}", slope(pts), f"ps/{'%' if kind == 'vdd' else '10 C'}", used))
    for fig in ("ps_per_pct_vdd", "ps_per_10c"):
        for e in EDGES:
            cand = [(v, u, r) for n, v, u, r in rows if n in {f"{fig}_{e}_c{c}" for c in trained}]
            w = worst([v for v, _, _ in cand])
            unit, runs = next((u, r) for v, u, r in cand if v == w)
            rows.append((f"{fig}_{e}", w, unit, runs))
    return rows


def read_run(folder, bench):
    """(cond, delays) of the one run of `bench` in a signoff out folder: spec/BENCH/<run>/ with its
    header.spice and command.log. A folder with more runs gives them all: [(cond, delays, run dir)]."""
    base = pathlib.Path(folder) / "spec" / bench
    if not base.is_dir():
        raise DriftError(f"{base}: no such run folder")
    out = []
    for d in sorted(p for p in base.iterdir() if p.is_dir()):
        try:
            cond = read_condition((d / "header.spice").read_text())
            delays = read_delays((d / "command.log").read_text())
        except OSError as e:
            raise DriftError(f"{d}: {e}") from None
        except DriftError as e:
            raise DriftError(f"{d}: {e}") from None
        out.append((cond, delays, d))
    if not out:
        raise DriftError(f"{base}: no run")
    return out


def read_cmd(path):
    """The command file beside a run folder: (command, commit), two lines "command: ..." and
    "commit: ...". Raises DriftError when missing or garbled."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as e:
        raise DriftError(f"{path}: {e}") from None
    kv = dict(ln.split(": ", 1) for ln in lines if ": " in ln)
    if "command" not in kv or "commit" not in kv or not kv["command"].strip() or not kv["commit"].strip():
        raise DriftError(f"{path}: needs a command line and a commit line")
    return kv["command"].strip(), kv["commit"].strip()


def trained_of(corner):
    """The CI lanes' trained codes at the corner at the nominal wire load (dqs_path_tb.trained_codes)."""
    return dqs_path_tb.trained_codes(corner, 0.15)


def collect(drift_dir, corners=CORNERS, nominals=None, aperture=()):
    """Every figure of the table: [(figure, corner, value, unit, run text)]; the data side's
    (`aperture_rows`) at the corners in `aperture`."""
    nominals = nominals or nominal_corners()
    drift_dir = pathlib.Path(drift_dir)
    out = []
    for c in corners:
        if c not in nominals:
            raise DriftError(f"no corner {c} in the limits")
        nom = nominals[c]
        cmd, commit = read_cmd(drift_dir / f"deskew_{c}.cmd")
        runs = read_run(drift_dir / f"deskew_{c}", "dqs_deskew")
        if len(runs) != 1:
            raise DriftError(f"deskew_{c}: {len(runs)} runs, not one")
        cond, dl, nom_dir = runs[0]
        if shift_of(cond, nom)[0] != "nominal":
            raise DriftError(f"deskew_{c}: vdd {cond[0]} / temp {cond[1]}, not the corner's {nom}")
        nom_run = f"{cmd}, commit {commit}"
        shifted, shifted_runs = [], []
        for kind in ("vdd", "temp"):
            name = f"drift_{c}_{kind}"
            kcmd, kcommit = read_cmd(drift_dir / f"{name}.cmd")
            for cond_s, dls, _ in read_run(drift_dir / name, "dqs_drift"):
                k, x = shift_of(cond_s, nom)
                if k != kind:
                    raise DriftError(f"{name}: a run at vdd {cond_s[0]} / temp {cond_s[1]} shifts {k}, not {kind}")
                shifted.append((k, x, dls, f"{kcmd}, commit {kcommit}"))
        want = {(k, round(x, 6)) for k, x in wanted_shifts(nom)}
        got = {(k, round(x, 6)) for k, x, _, _ in shifted}
        if got != want:
            raise DriftError(f"corner {c}: shifts {sorted(got)}, wanted {sorted(want)}")
        trained = trained_of(c)
        for e in EDGES:
            for code in trained:
                out.append((f"dqs_drift.delay_ps_{e}_c{code}", c, dl[(e, code)], "ps", nom_run))
        nom_text = (nom_dir / "command.log").read_text()
        for code in trained:
            try:
                ph = read_phase(nom_text, code)
            except DriftError as e:
                raise DriftError(f"{nom_dir}: {e}") from None
            out.append((f"dqs_drift.phase_spread_ps_c{code}", c, phase_spread(ph), "ps", nom_run))
        strobe = []
        for fig, v, unit, used in corner_drift(dl, shifted, trained):
            runs_text = "; ".join([nom_run] + sorted({shifted[i][3] for i in used}))
            strobe.append((fig, v, unit, runs_text))
            out.append((f"dqs_drift.{fig}", c, v, unit, runs_text))
        if c in aperture:
            out += aperture_rows(c, drift_dir, nom, strobe, trained)
        for e in EDGES:
            ds = deskew({code: v for (ed, code), v in dl.items() if ed == e})
            for k, v in ds.items():
                out.append((f"dqs_deskew.{k}_{e}", c, v, "" if k == "monotonic" else "ps", nom_run))
    return out




def read_aperture(text):
    """The aperture delay (ps) of a slicer_aperture run's output: its one `aperture_ps = X` line.
    Raises DriftError when it is missing, doubled or not a finite number."""
    try:
        got = figlines.figures(text, "the slicer_aperture output", want={"aperture_ps"}, line=figlines.LOOSE)
    except ValueError as e:
        raise DriftError(str(e)) from None
    if "aperture_ps" not in got:
        raise DriftError("0 aperture_ps lines, not one")
    return got["aperture_ps"]


def aperture_runs(folder):
    """[(cond, aperture ps, run dir)] of the slicer_aperture runs in a signoff out folder."""
    base = pathlib.Path(folder) / "spec" / "slicer_aperture"
    if not base.is_dir():
        raise DriftError(f"{base}: no such run folder")
    out = []
    for d in sorted(p for p in base.iterdir() if p.is_dir()):
        try:
            out.append((read_condition((d / "header.spice").read_text()),
                        read_aperture((d / "command.log").read_text()), d))
        except OSError as e:
            raise DriftError(f"{d}: {e}") from None
        except DriftError as e:
            raise DriftError(f"{d}: {e}") from None
    if not out:
        raise DriftError(f"{base}: no run")
    return out


def aperture_rows(corner, drift_dir, nom, strobe_rows, trained):
    """The data side's figures at a corner (module text): [(figure, corner, value, unit, run)].
    strobe_rows: the strobe's rows of the corner [(figure, value, unit, run text)] (corner_drift's with
    their runs), for the sampling instant's sums."""
    drift_dir = pathlib.Path(drift_dir)
    cmd, commit = read_cmd(drift_dir / f"aperture_{corner}.cmd")
    runs = aperture_runs(drift_dir / f"aperture_{corner}")
    if len(runs) != 1 or shift_of(runs[0][0], nom)[0] != "nominal":
        raise DriftError(f"aperture_{corner}: not one run at the corner's own supply and temperature")
    a0 = runs[0][1]
    nom_run = f"{cmd}, commit {commit}"
    out = [("dqs_drift.aperture_ps", corner, a0, "ps", nom_run)]
    slopes = {}
    for kind, scale, fig, unit in (("vdd", 1.0, "ps_per_pct_vdd", "ps/%"), ("temp", TEMP_STEP_C, "ps_per_10c", "ps/10 C")):
        kcmd, kcommit = read_cmd(drift_dir / f"aperture_{corner}_{kind}.cmd")
        krun = f"{kcmd}, commit {kcommit}"
        pts, xs = [(0.0, a0)], []
        for cond, a, _ in aperture_runs(drift_dir / f"aperture_{corner}_{kind}"):
            k, x = shift_of(cond, nom)
            if k != kind:
                raise DriftError(f"aperture_{corner}_{kind}: a run shifts {k}, not {kind}")
            out.append((f"dqs_drift.aperture_shift_ps_{shift_name(k, x)}", corner, a - a0, "ps", f"{nom_run}; {krun}"))
            pts.append((x / scale, a))
            xs.append(round(x, 6))
        want = sorted(round(x, 6) for k, x in wanted_shifts(nom) if k == kind)
        if sorted(xs) != want:
            raise DriftError(f"aperture_{corner}_{kind}: shifts {sorted(xs)}, wanted {want}")
        slopes[fig] = slope(pts)
        out.append((f"dqs_drift.aperture_{fig}", corner, slopes[fig], unit, f"{nom_run}; {krun}"))
        by = {n: (v, r) for n, v, _, r in strobe_rows}
        for e in EDGES:
            try:
                sums = [by[f"{fig}_{e}_c{c}"][0] + slopes[fig] for c in trained]
                runs = sorted({part for c in trained for part in by[f"{fig}_{e}_c{c}"][1].split("; ")} | {nom_run, krun})
            except KeyError as k:
                raise DriftError(f"no strobe figure {k} for the sampling instant") from None
            out.append((f"dqs_drift.sample_{fig}_{e}", corner, worst(sums), unit, "; ".join(runs)))
    return out


def table(rows):
    """The rows as text lines, one a figure: figure, corner, value (4 decimals), unit."""
    w = max(len(r[0]) for r in rows)
    return [f"{f:<{w}}  {c:<3} {v:>10.4f} {u}" for f, c, v, u, _ in rows]


def markdown(rows):
    """The drift and the deskew as two Markdown tables (lines), from collect's rows."""
    v = {(f, c): x for f, c, x, _, _ in rows}
    corners = list(dict.fromkeys(c for _, c, _, _, _ in rows))
    out = ["| corner | code | insertion r / f (ps) | -1 % VDD | +1 % VDD | -10 C | +10 C | ps per % VDD r / f | ps per 10 C r / f | phase spread (ps) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        codes = sorted({int(m.group(1)) for f, cc in v if cc == c
                        for m in [re.match(r"dqs_drift\.delay_ps_r_c([0-9]+)$", f)] if m})
        for code in codes:
            def pair(name):
                r, f = v.get((name.format(e="r"), c)), v.get((name.format(e="f"), c))
                return "-" if r is None else f"{r:+.2f} / {f:+.2f}"
            cells = [c, str(code), f"{v[(f'dqs_drift.delay_ps_r_c{code}', c)]:.2f} / {v[(f'dqs_drift.delay_ps_f_c{code}', c)]:.2f}"]
            for sh in ("vdd_m1pct", "vdd_p1pct", "temp_m10c", "temp_p10c"):
                cells.append(pair(f"dqs_drift.shift_ps_{{e}}_c{code}_{sh}"))
            cells.append(pair(f"dqs_drift.ps_per_pct_vdd_{{e}}_c{code}"))
            cells.append(pair(f"dqs_drift.ps_per_10c_{{e}}_c{code}"))
            cells.append(f"{v[(f'dqs_drift.phase_spread_ps_c{code}', c)]:.2f}")
            out.append("| " + " | ".join(cells) + " |")
    out += ["", "| corner | range 0 to 63 r / f (ps) | mean step r / f (ps) | largest step r / f | smallest step r / f | monotonic r / f |",
            "|---|---|---|---|---|---|"]
    for c in corners:
        def pr(k, fmt="{:.2f}"):
            return f"{fmt.format(v[(f'dqs_deskew.{k}_r', c)])} / {fmt.format(v[(f'dqs_deskew.{k}_f', c)])}"
        mono = " / ".join("yes" if v[(f"dqs_deskew.monotonic_{e}", c)] == 1.0 else "no" for e in EDGES)
        out.append(f"| {c} | {pr('range_ps')} | {pr('step_ps_mean', '{:.3f}')} | {pr('step_ps_max', '{:.3f}')} | "
                   f"{pr('step_ps_min', '{:.3f}')} | {mono} |")
    return out


UI_PS = 62.5


def read_csv_rows(path):
    """{(figure, corner): value} of a CSV that write_csv wrote (its comment line skipped). Raises
    DriftError when a row is garbled or a figure is given twice."""
    out = {}
    lines = [ln for ln in pathlib.Path(path).read_text().splitlines() if not ln.startswith("#")]
    for r in csv.DictReader(lines):
        try:
            key, v = (r["figure"], r["corner"]), float(r["value"])
        except (KeyError, TypeError, ValueError):
            raise DriftError(f"{path}: a garbled row: {r}") from None
        if key in out or not math.isfinite(v):
            raise DriftError(f"{path}: {key} twice or not finite")
        out[key] = v
    return out


def read_eyes(path):
    """{(channel, corner): UI} of the eye_width_long and eye_width_short rows of a signoff values.csv
    (spec/values.csv: row,corner,value,unit,...). Raises DriftError when a row is garbled or none is found."""
    out = {}
    for ln in pathlib.Path(path).read_text().splitlines():
        f = ln.split(",")
        if len(f) >= 3 and f[0] in ("eye_width_long", "eye_width_short"):
            try:
                v = float(f[2])
            except ValueError:
                raise DriftError(f"{path}: {ln!r} is garbled") from None
            if not (math.isfinite(v) and 0 < v <= 1):
                raise DriftError(f"{path}: eye width {v} is not 0 to 1 UI")
            key = (f[0].removeprefix("eye_width_"), f[1])
            if key in out:
                raise DriftError(f"{path}: {key} twice")
            out[key] = v
    if not out:
        raise DriftError(f"{path}: no eye_width row")
    return out


def rule_rows(fig, eyes, lanes, aperture_ps_per_pct, x_pct=1.0, y_c=20.0):
    """The drift budget and what a retraining rule of x_pct of supply and y_c of temperature keeps, a
    dict a lane: fig, collect's figures {(figure, corner): value}; eyes, {(channel, corner): UI};
    lanes, [(channel, corner, code)]; aperture_ps_per_pct, the slicer's shift a % of supply (ps).
      half_eye = eye width * UI / 2 (the training centres the sampling instant in the eye at 1e-12)
      step = half the largest step a code at the corner (either strobe): the training's rounding
      phase = half the phase spread at the code (phase_spread: one code for four strobe phases)
      budget = half_eye - step - phase
      vdd = the larger |shift| of the two strobes at -1 % and +1 % of supply, times x_pct, plus
            |aperture_ps_per_pct| * x_pct (the shifts add: both are later at a lower supply)
      temp = the larger |shift| at the corner's 10 C shifts, times y_c / 10 (linear beyond 10 C)
      kept = budget - vdd - temp
    Raises DriftError on a missing figure or eye width."""
    out = []
    for ch, c, k in lanes:
        try:
            half = eyes[(ch, c)] * UI_PS / 2
            step = max(fig[(f"dqs_deskew.step_ps_max_{e}", c)] for e in EDGES) / 2
            phase = fig[(f"dqs_drift.phase_spread_ps_c{k}", c)] / 2
            v1 = max(abs(fig[(f"dqs_drift.shift_ps_{e}_c{k}_vdd_{d}", c)]) for e in EDGES for d in ("m1pct", "p1pct"))
        except KeyError as e:
            raise DriftError(f"{ch} {c} code {k}: no {e}") from None
        t10 = [abs(v) for (n, cc), v in fig.items() if cc == c
               and re.fullmatch(rf"dqs_drift\.shift_ps_[rf]_c{k}_temp_[mp]10c", n)]
        if not t10:
            raise DriftError(f"{ch} {c} code {k}: no temperature shift")
        budget = half - step - phase
        vdd = (v1 + abs(aperture_ps_per_pct)) * x_pct
        temp = max(t10) * y_c / TEMP_STEP_C
        out.append({"channel": ch, "corner": c, "code": k, "eye_ui": eyes[(ch, c)], "half_eye": half,
                    "step": step, "phase": phase, "budget": budget, "vdd": vdd, "temp": temp,
                    "kept": budget - vdd - temp})
    return out


def aperture_slope(fig, given):
    """The slicer's shift a % of supply for the rule: `given` as a number (ps), or a corner's name, whose
    dqs_drift.aperture_ps_per_pct_vdd row of the CSV's figures `fig` it takes. Raises DriftError when
    that row is missing or `given` is neither."""
    try:
        return float(given)
    except ValueError:
        pass
    key = ("dqs_drift.aperture_ps_per_pct_vdd", given)
    if key not in fig:
        raise DriftError(f"no {key[0]} at {given!r} (a number or a corner with the slicer's runs)")
    return fig[key]


def rule_markdown(rr, x_pct, y_c):
    out = [f"| channel | corner | code | eye width (UI) | half the eye | half the largest step | half the phase spread "
           f"| drift budget | {x_pct:g} % of VDD, with the slicer | {y_c:g} C | kept (ps) | kept (UI) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rr:
        out.append(f"| {r['channel']} | {r['corner']} | {r['code']} | {r['eye_ui']:.6g} | {r['half_eye']:.2f} | "
                   f"{r['step']:.2f} | {r['phase']:.2f} | {r['budget']:.2f} | {r['vdd']:.2f} | {r['temp']:.2f} | "
                   f"{r['kept']:.2f} | {r['kept'] / UI_PS:.3f} |")
    return out


def write_csv(rows, path, how):
    """docs/recorded/dqs_drift.csv: a comment line `how`, then figure,corner,value,unit,run."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        f.write(f"# {how}\n")
        w = csv.writer(f)
        w.writerow(["figure", "corner", "value", "unit", "run"])
        for fig, c, v, u, run in rows:
            w.writerow([fig, c, f"{v:.4f}", u, run])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("drift_dir", nargs="?", help="the folder of the runs and their .cmd files")
    ap.add_argument("--csv", help="write the figures here too")
    ap.add_argument("--aperture", default="", help="corners (commas or spaces) with the slicer's aperture runs")
    ap.add_argument("--how", default="written by benches/dqs_drift.py", help="the CSV's first line")
    ap.add_argument("--at-values", nargs=2, metavar=("CORNER", "KIND"),
                    help="print the --at setting of a corner's drift runs (KIND vdd or temp) and stop")
    ap.add_argument("--rule", nargs=3, metavar=("CSV", "VALUES", "APERTURE"),
                    help="from this script's CSV, a signoff values.csv with the eye widths and the slicer's "
                    "shift a %% of supply (ps, or the corner whose aperture_ps_per_pct_vdd row of the CSV "
                    "to take): the retraining rule's table (--x-pct, --y-c), and stop")
    ap.add_argument("--x-pct", type=float, default=1.0)
    ap.add_argument("--y-c", type=float, default=20.0)
    a = ap.parse_args(argv)
    if a.rule:
        try:
            fig = read_csv_rows(a.rule[0])
            eyes = read_eyes(a.rule[1])
            lanes = [(ln["channel"], c, ln[c]) for ln in tomllib.loads(dqs_path_tb.TRAINED.read_text())["lane"]
                     if abs(float(ln["wire_ff"]) - 0.15) < 1e-9 for c in CORNERS]
            rr = rule_rows(fig, eyes, lanes, aperture_slope(fig, a.rule[2]), a.x_pct, a.y_c)
        except (DriftError, ValueError, OSError) as e:
            sys.exit(f"dqs_drift: {e}")
        print("\n".join(rule_markdown(rr, a.x_pct, a.y_c)))
        return
    if a.at_values:
        try:
            print(at_values(*a.at_values))
        except DriftError as e:
            sys.exit(f"dqs_drift: {e}")
        return
    if not a.drift_dir:
        ap.error("the folder of the runs is needed")
    try:
        rows = collect(a.drift_dir, aperture=tuple(c for c in re.split(r"[,\s]+", a.aperture) if c))
    except (DriftError, tomllib.TOMLDecodeError) as e:
        sys.exit(f"dqs_drift: {e}")
    print("\n".join(table(rows)))
    print()
    print("\n".join(markdown(rows)))
    if a.csv:
        write_csv(rows, a.csv, a.how)


if __name__ == "__main__":
    main()
