"""The read-training plant: the model's statistical eye and decision instants at each corner, which the
logic bench closes the sequencer's read training around (the DQS delay scan with the PRBS checker, then
the Vref scan at the centred delay).

The tables are tests/cases/logic_plant/rd_tables.txt, written by scripts/rd_plant_tables.py from the
model bench's runs (its first lines name the run: command, corners, commit of a clean clone; its head
states the line format). At each corner, for each channel recorded (the long one always):

* t_r_ps, t_f_ps: the rising and the falling slicer's decision instant at DQS delay code 0..63 (the
  strobe's crossing plus the slicer's aperture delay), unwrapped, in ps on the eye's axis u (after the
  start of bit 0 on the victim's dm cursor input, model/stateye.py); nan where the model has none;
* u_ps, log10_ber: the eye's log10 BER (0.6 ps rms jitter, 2 mV rms noise, both neighbours' crosstalk
  at the model's worst skews) over one UI of u in 1 ps steps, against Vref code 0..63 (vref_mv), floored
  at -20;
* choice: the model's own codes (dly_code, vref_code) and its eye's centre (t_centre_ps, v_centre_mv);
  step_ps: ps a code of each slicer's instant at the chosen code.

`ber(corner, t_ps, vref_code)` reads the eye at any instant: the eye repeats every UI, so the instant is
folded into [u_ps[0], u_ps[0] + UI), and log10 BER is interpolated linearly in t between the table's
points (from the last point to u_ps[0] + UI towards the first point's value, its copy a UI later)."""
import math
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
RD_TABLES = ROOT / "tests" / "cases" / "logic_plant" / "rd_tables.txt"
CORNERS = ("tt", "ss", "ff")
CODES = 64
REQUIRED_CHANNELS = ("long",)


def _nums(f, n, what, ln, allow_nan=False):
    if len(f) != n:
        raise ValueError(f"rd tables, line {ln}: {what} needs {n} values, has {len(f)}")
    try:
        v = [float(x) for x in f]
    except ValueError:
        raise ValueError(f"rd tables, line {ln}: {what}: a value that is not a number") from None
    for x in v:
        if math.isinf(x) or (math.isnan(x) and not allow_nan):
            raise ValueError(f"rd tables, line {ln}: {what}: a value that is not finite")
    return v


def _int(x, what, ln, lo=None, hi=None):
    try:
        k = int(x)
    except ValueError:
        raise ValueError(f"rd tables, line {ln}: {what} {x!r} is not a whole number") from None
    if (lo is not None and k < lo) or (hi is not None and k > hi):
        raise ValueError(f"rd tables, line {ln}: {what} {k} outside {lo}..{hi}")
    return k


def _keyed(f, keys, ln, what):
    """Values of `key value...` pairs in fixed order: keys is [(name, count)]."""
    out, i = {}, 0
    for k, n in keys:
        if i >= len(f) or f[i] != k:
            raise ValueError(f"rd tables, line {ln}: {what} expects {k!r} at field {i + 1}")
        out[k] = _nums(f[i + 1:i + 1 + n], n, f"{what} {k}", ln)
        i += 1 + n
    if i != len(f):
        raise ValueError(f"rd tables, line {ln}: {what} has fields past its last key")
    return out


def read_rd_tables(text, corners=CORNERS, channels=REQUIRED_CHANNELS):
    """{corner: {"ui_ps", "vddq_mv", "aperture_ps", "channels": {chan: {...}}}} from the text of a table
    file (scripts/rd_plant_tables.py; module text for a channel's arrays). Raises ValueError on an
    unknown kind of line, a line before its corner's or channel's head line, a repeated line, a wrong
    count of values, a value that is not a number (nan only for an instant), codes or u points that are
    not complete and in order (u in 1 ps steps spanning under one UI and reaching within 1 ps of it),
    and a file without every corner of `corners` each with every channel of `channels` complete."""
    out = {}
    for ln, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0].startswith("#"):
            continue
        kind = f[0]
        if kind == "corner":
            if len(f) < 2 or f[1] in out:
                raise ValueError(f"rd tables, line {ln}: a corner line that is bad or repeated")
            kv = _keyed(f[2:], [("ui_ps", 1), ("vddq_mv", 1), ("aperture_ps", 1)], ln, "corner")
            if not kv["ui_ps"][0] > 0 or not kv["vddq_mv"][0] > 0:
                raise ValueError(f"rd tables, line {ln}: the UI and VDDQ must be positive")
            out[f[1]] = {"ui_ps": kv["ui_ps"][0], "vddq_mv": kv["vddq_mv"][0],
                         "aperture_ps": kv["aperture_ps"][0], "channels": {}}
            continue
        if kind not in ("chan", "vref", "inst", "ber", "choice", "step"):
            raise ValueError(f"rd tables, line {ln}: unknown line {kind!r}")
        if len(f) < 3 or f[1] not in out:
            raise ValueError(f"rd tables, line {ln}: {kind} line before its corner's line")
        chans = out[f[1]]["channels"]
        if kind == "chan":
            if f[2] in chans:
                raise ValueError(f"rd tables, line {ln}: channel {f[2]} repeated")
            kv = _keyed(f[3:], [("tap_pre_db", 1), ("tap_post_db", 1), ("skews_ps", 2),
                                ("dac_error_mv", 1)], ln, "chan")
            chans[f[2]] = {"tap_pre_db": kv["tap_pre_db"][0], "tap_post_db": kv["tap_post_db"][0],
                           "skews_ps": tuple(kv["skews_ps"]), "dac_error_mv": kv["dac_error_mv"][0],
                           "_inst": {}, "_ber": []}
            continue
        if f[2] not in chans:
            raise ValueError(f"rd tables, line {ln}: {kind} line before its channel's line")
        c = chans[f[2]]
        if kind == "vref":
            if "vref_mv" in c:
                raise ValueError(f"rd tables, line {ln}: vref repeated")
            c["vref_mv"] = np.array(_nums(f[3:], CODES, "vref", ln))
        elif kind == "inst":
            if len(f) != 6:
                raise ValueError(f"rd tables, line {ln}: inst needs a code and two instants")
            k = _int(f[3], "delay code", ln, 0, CODES - 1)
            if k in c["_inst"] or k != len(c["_inst"]):
                raise ValueError(f"rd tables, line {ln}: delay code {k} out of order or repeated")
            c["_inst"][k] = _nums(f[4:], 2, "inst", ln, allow_nan=True)
        elif kind == "ber":
            row = _nums(f[3:], CODES + 1, "ber", ln)
            if any(x > 0 for x in row[1:]):
                raise ValueError(f"rd tables, line {ln}: a log10 BER above 0")
            c["_ber"].append(row)
        elif kind == "choice":
            if "choice" in c or len(f) != 7:
                raise ValueError(f"rd tables, line {ln}: a choice line that is bad or repeated")
            t, v = _nums(f[5:], 2, "choice", ln)
            c["choice"] = {"dly_code": _int(f[3], "delay code", ln, 0, CODES - 1),
                           "vref_code": _int(f[4], "Vref code", ln, 0, CODES - 1),
                           "t_centre_ps": t, "v_centre_mv": v}
        elif kind == "step":
            if "step_ps" in c:
                raise ValueError(f"rd tables, line {ln}: step repeated")
            c["step_ps"] = tuple(_nums(f[3:], 2, "step", ln))
    for corner in corners:
        if corner not in out:
            raise ValueError(f"rd tables: corner {corner} is missing")
    for corner, cd in out.items():
        ui = cd["ui_ps"]
        for chan in channels:
            if chan not in cd["channels"]:
                raise ValueError(f"rd tables: corner {corner} has no {chan} channel")
        for chan, c in cd["channels"].items():
            what = f"rd tables: {corner} {chan}"
            for k in ("vref_mv", "choice", "step_ps"):
                if k not in c:
                    raise ValueError(f"{what}: no {k.split('_')[0]} line")
            if len(c["_inst"]) != CODES:
                raise ValueError(f"{what}: {len(c['_inst'])} delay codes, not {CODES}")
            if np.any(np.diff(c["vref_mv"]) <= 0):
                raise ValueError(f"{what}: the Vref thresholds do not rise with the code")
            ins = np.array([c["_inst"][k] for k in range(CODES)])
            b = np.array(c.pop("_ber")) if c["_ber"] else np.zeros((0, CODES + 1))
            c.pop("_inst")
            u = b[:, 0]
            if u.size < 2 or np.any(np.abs(np.diff(u) - 1.0) > 1e-6):
                raise ValueError(f"{what}: the ber lines' instants are not in 1 ps steps")
            if not (u[-1] - u[0] < ui and u[0] + ui - u[-1] <= 1.0 + 1e-6):
                raise ValueError(f"{what}: the ber lines do not span one UI ({u[0]} .. {u[-1]} ps)")
            c.update({"t_r_ps": ins[:, 0], "t_f_ps": ins[:, 1], "u_ps": u, "log10_ber": b[:, 1:]})
    return out


_CACHE = {}


def rd_tables(path=None):
    """The recorded tables (RD_TABLES, or the file `path`), read once a path."""
    p = pathlib.Path(path) if path is not None else RD_TABLES
    key = str(p.resolve())
    if key not in _CACHE:
        _CACHE[key] = read_rd_tables(p.read_text())
    return _CACHE[key]


def fold(u_ps, ui_ps, t_ps):
    """The instant t_ps folded into [u_ps[0], u_ps[0] + ui_ps)."""
    return u_ps[0] + math.fmod(math.fmod(t_ps - u_ps[0], ui_ps) + ui_ps, ui_ps)


def log10_ber(corner, t_ps, vref_code, chan="long", tables=None):
    """log10 BER of the eye of `corner` and `chan` at instant t_ps (any, folded into the table's UI) and
    Vref code vref_code (0..63), linear in t between the table's points (module text). Raises
    ValueError on an unknown corner or channel, a code outside 0..63 or a time that is not finite."""
    tabs = rd_tables() if tables is None else tables
    if corner not in tabs or chan not in tabs[corner]["channels"]:
        raise ValueError(f"rd plant: no table for corner {corner!r}, channel {chan!r}")
    if isinstance(vref_code, bool) or int(vref_code) != vref_code or not 0 <= vref_code < CODES:
        raise ValueError(f"rd plant: Vref code {vref_code!r} outside 0..{CODES - 1}")
    t = float(t_ps)
    if not math.isfinite(t):
        raise ValueError(f"rd plant: instant {t_ps!r} is not finite")
    ui = tabs[corner]["ui_ps"]
    c = tabs[corner]["channels"][chan]
    u, col = c["u_ps"], c["log10_ber"][:, int(vref_code)]
    x = fold(u, ui, t)
    uu = np.append(u, u[0] + ui)
    cc = np.append(col, col[0])
    return float(np.interp(x, uu, cc))


def ber(corner, t_ps, vref_code, chan="long", tables=None):
    """The BER (10 ** log10_ber) of the eye at instant t_ps and Vref code vref_code."""
    return 10.0 ** log10_ber(corner, t_ps, vref_code, chan, tables)


def instant(corner, dly_code, chan="long", tables=None):
    """(t_r_ps, t_f_ps): the two slicers' decision instants at DQS delay code dly_code. Raises ValueError
    on a code outside 0..63 or one the model has no instant for (nan)."""
    tabs = rd_tables() if tables is None else tables
    if corner not in tabs or chan not in tabs[corner]["channels"]:
        raise ValueError(f"rd plant: no table for corner {corner!r}, channel {chan!r}")
    if isinstance(dly_code, bool) or int(dly_code) != dly_code or not 0 <= dly_code < CODES:
        raise ValueError(f"rd plant: delay code {dly_code!r} outside 0..{CODES - 1}")
    c = tabs[corner]["channels"][chan]
    tr, tf = float(c["t_r_ps"][int(dly_code)]), float(c["t_f_ps"][int(dly_code)])
    if math.isnan(tr) or math.isnan(tf):
        raise ValueError(f"rd plant: {corner} {chan}: no decision instant at delay code {dly_code}")
    return tr, tf
