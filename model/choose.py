#!/usr/bin/env python3
"""The codes the logic writes per channel and corner, chosen on the statistical eye of the block
runs of that corner (model/blocks.py, model/stateye.py), with both neighbours' crosstalk
(model/xtalk.py: the neighbours launched as the victim, on the same tap, at skews within the
byte's budget):

    tap_pre, tap_post  the pre- and post-cursor de-emphasis settings in dB (0..6, the ALU's tap_pre
               and tap_post; of the pre settings that give the ALU the same whole groups on the
               pre tap, the lowest): the pair whose eye at the target BER is widest at its worst over the
               neighbours' skews of xtalk.CHOICE_PS (ties: the taller eye, then the lower post,
               then the lower pre setting). Each setting is mapped to slice enables by the ALU
               itself (rtl/alu.sv through logic/alu_run.py, Verilator) at the block runs' ZQ
               codes, the 40 ohm drive and the 60 ohm ODT, so a setting here is the lane's.
    vref_code  the Vref DAC code nearest the vertical centre of that eye at its centre in time,
               at the neighbours' worst skews
    dly        the DQS delay code whose decision instants (each of ck_r and ck_f: the strobe's
               50 % crossing at the slicer plus the slicer's aperture delay res["aperture"],
               measured at the same corner and load by benches/aperture.py) lie nearest the
               eye's centre in time: the least of the larger of the two distances (codes about
               one UI apart place them alike: within DLY_TIE of the least, the latest code)

and the eye width at the target BER on those codes, the worst over every pair of the two
neighbours' skews of xtalk.BUDGET_PS (the rows eye_width_long, eye_width_short), with the scan of
the neighbours' common skew over a whole UI (xtalk.SCAN_PS).

Taps in the model. The block runs are made on the lane's codes (n_l units on the post tap). A
setting's ALU enables give, on each side, the enabled units U_s and the post and pre units; their
shares of U_s, times the lane's U, are the units the model moves between the paths (from_blocks:
the main path scales by its share, the post path by n / n_l), so the tap's ratio is the ALU's and
the impedance the calibrated one. The block runs carry no slice on the pre tap: a pre setting's
units are taken as the post tap's slices on the dpre input (the dpost path's measured steps scaled
by n_pre / n_l, at the dpre input's timing and lag), stateye `with_pre_tap`.

Vref DAC: vref = VDDQ (80 + code) / 160 (spice/rx_dq.sp), corrected by the DAC's own error read
in the data run at the lane's code (its measured output minus that formula).

DQS delay: the timing run gives each measured code's strobe phase (modulo the 125 ps strobe
period) with the DQS pair on its channel (res["timing"]["channel"]: the long one in the model
bench, the lane's own in a lane run); a code between two measured ones takes the linear
interpolation of the unwrapped phases, and a code is offered only between two measured codes that
kept every strobe. The StrongARM decides after its clock's crossing: its decision instant is the
crossing plus the aperture delay (the instant, after the crossing, at which an input step moved
across the clock edge flips the decision), so every strobe phase of the table is moved by that
delay before the code is chosen, and strobe_u are decision instants. The DQS pair rides the data's channel; for a channel other than the timing
run's its strobes are moved by the difference of the two data runs' pad delays (the 50 % point of
dm's rising step at the pad), which is the difference of the channels' delays seen through the
same driver and termination.
"""
import math
import sys
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent))
import stateye as se  # noqa: E402
import xtalk  # noqa: E402

UI = se.UI
TAP_SETTINGS_DB = tuple(range(7))
DLY_TIE = 1e-12


def deemph_db(post_units, total_units):
    """Peak-to-peak de-emphasis of a tap of post_units of total_units: 20 log10(1 / (1 - 2 f))."""
    f = post_units / total_units
    if not 0 <= f < 0.5:
        raise ValueError(f"deemph_db: share {f} is no de-emphasis")
    return 20 * math.log10(1 / (1 - 2 * f))


def side_units(en, side):
    """(enabled units, post units, pre units) of one side ('pu_en' or 'pd_en') of ALU enables."""
    u = sum(se.unit_of_bit(b) for b in range(18) if en[side][b])
    n = sum(se.unit_of_bit(b) for b in range(18) if en[side][b] and en["sel_post"][b])
    q = sum(se.unit_of_bit(b) for b in range(18) if en[side][b] and en["sel_pre"][b])
    return u, n, q


def tap_units(codes, settings):
    """The model's (post units, pre units) of each (tap_pre, tap_post) setting in dB: the ALU's
    enables at the codes' ZQ codes (40 ohm drive; the ODT of the codes' odt_sel, rtl/regs.sv, 60 ohm
    when they carry none), each side's post and pre shares of
    its enabled units, averaged over the two sides, times the block runs' units U (module text).
    Returns {setting: {"post_units", "pre_units", "post_share", "pre_share", "enables"}}."""
    from logic import alu_run
    total, _ = se.code_units(codes)
    odt = int(codes.get("odt_sel", 0))
    if odt not in (0, 1):
        raise ValueError(f"tap_units: odt_sel must be 0 or 1, got {odt!r}")
    cases = [{"pu_code": codes["pu_code"], "pd_code": codes["pd_code"], "drive_sel": 0, "odt_sel": odt,
              "tap_pre": int(q), "tap_post": int(p)} for q, p in settings]
    outs = alu_run.alu_many(cases)
    res = {}
    for (q, p), en in zip(settings, outs):
        fp, fq = [], []
        for side in ("pu_en", "pd_en"):
            u, n, m = side_units(en, side)
            if not u > 0:
                raise ValueError(f"tap_units: the ALU enabled no {side} unit at setting {q}/{p} dB")
            fp.append(n / u)
            fq.append(m / u)
        res[(q, p)] = {"post_share": sum(fp) / 2, "pre_share": sum(fq) / 2,
                       "post_units": total * sum(fp) / 2, "pre_units": total * sum(fq) / 2,
                       "enables": en}
    return res


def vref_of_code(code, vddq, dac_error=0.0):
    if not 0 <= code <= 63:
        raise ValueError(f"vref code {code} out of range")
    return vddq * (80 + code) / 160 + dac_error


def vref_code_for(v, vddq, dac_error=0.0):
    """The DAC code whose output is nearest v (clipped to 0..63)."""
    return int(min(63, max(0, round((v - dac_error) * 160 / vddq - 80))))


def strobe_phase_table(timing, shift=0.0):
    """{code: (ck_r phase, ck_f phase)} for every code the timing run offers (see the module
    text), phases in s modulo the strobe period, moved by `shift`. Raises when fewer than two
    measured codes kept their strobes."""
    per = timing["period"]
    pts = [(c, r, f) for c, r, f in zip(timing["codes"], timing["ck_r"], timing["ck_f"])]
    good = sorted((c, r, f) for c, r, f in pts if r is not None and f is not None)
    bad = sorted(c for c, r, f in pts if r is None or f is None)
    if len(good) < 2:
        raise ValueError("strobe_phase_table: fewer than two delay codes kept their strobes")
    out = {}
    for (c0, r0, f0), (c1, r1, f1) in zip(good[:-1], good[1:]):
        if any(c0 < b < c1 for b in bad):
            continue
        # unwrap: the delay grows with the code, so the later phase is taken ahead of the earlier
        r1u = r0 + ((r1 - r0) % per)
        f1u = f0 + ((f1 - f0) % per)
        for c in range(c0, c1 + 1):
            a = (c - c0) / (c1 - c0)
            out[c] = (((1 - a) * r0 + a * r1u + shift) % per, ((1 - a) * f0 + a * f1u + shift) % per)
    return out


def sample_offset(phase, t0, centre):
    """The sampling time u (after a bit's start on dm, as in stateye) of a strobe at absolute
    phase `phase` (any strobe of that phase: modulo one UI), taken in the UI around `centre`."""
    return ((phase - t0 - centre + UI / 2) % UI) + centre - UI / 2


def pad_delay(d):
    """The 50 % point of dm's rising step at the pad (s after the dm crossing) of a data run."""
    a = np.asarray(d["dm_rise"])
    tau = -d["pre"] + np.arange(a.size) * d["dt"]
    i = int(np.argmax(a >= 0.5 * a[-1]))
    if i == 0:
        raise ValueError("pad_delay: the step starts above half its end")
    return float(tau[i - 1] + (0.5 * a[-1] - a[i - 1]) / (a[i] - a[i - 1]) * d["dt"])


def _victim(res, chan, post_units, pre_units):
    r = se.from_blocks(res, chan, post_units=post_units)
    return se.with_pre_tap(r, res, chan, post_units, pre_units)


def decision_delay(res):
    """The slicer's aperture delay res["aperture"] (s after its clock's 50 % crossing; module
    text), checked by lanemeas.aperture_delay. Raises when it is missing or not a delay inside half
    a UI."""
    if "aperture" not in res:
        raise ValueError("choose: the block runs carry no slicer aperture delay (res['aperture'])")
    return se.lm.aperture_delay(res["aperture"], UI, "choose")


def _strobes(res, chan, d, centre):
    """The DQS delay code whose decision instants lie nearest the eye's centre (module text) and
    those instants (ck_r, ck_f) as sampling times after the bit's start."""
    # the strobes ride the timing run's channel (its DQS pair); another channel's data arrive
    # later or earlier by the difference of the two data runs' pad delays
    tch = res["timing"].get("channel", "long")
    shift = 0.0
    if chan != tch:
        if tch not in res["data"]:
            raise ValueError(f"choose: the strobes ride the {tch} channel, whose data run is missing")
        shift = pad_delay(d) - pad_delay(res["data"][tch])
    # each strobe decides its aperture delay after its crossing
    table = strobe_phase_table(res["timing"], shift + decision_delay(res))
    t0 = res["timing"]["t0"]
    cost = {}
    for c, (pr, pf) in table.items():
        ur, uf = sample_offset(pr, t0, centre), sample_offset(pf, t0, centre)
        cost[c] = (max(abs(ur - centre), abs(uf - centre)), ur, uf)
    # strobes one UI apart sample alike: among the codes within DLY_TIE of the least distance
    # take the latest (the lane's own convention, benches/lane_codes.toml: tt 48, ff 46)
    least = min(v[0] for v in cost.values())
    dly = max(c for c in cost if cost[c][0] <= least + DLY_TIE)
    return dly, (cost[dly][1], cost[dly][2])


TAP_KEY_DIGITS = 4


def _tap_eye(res, chan, units, crosstalk):
    """The eye of one tap (post, pre units) used to rank the taps: with crosstalk its worst over
    the pairs of xtalk.CHOICE_PS at the threshold centred at zero skew; without, stat_eye's."""
    n, q = units
    r = _victim(res, chan, n, q)
    if not crosstalk:
        e = se.stat_eye(r, crosstalk=False)
        return {"width_ui": e["width_ui"], "height_v": e["height"], "v_th": e["v_th"]}
    nbp, checks = xtalk.neighbour_paths(res, chan, n, q)
    xe = xtalk.CrosstalkEye(r, nbp, xtalk.CHOICE_PS)
    th = xe.centred_threshold((0, 0))
    e = xe.worst(xtalk.pairs_of(xtalk.CHOICE_PS), th)
    return {"width_ui": e["width_ui"], "height_v": e["height"], "v_th": th,
            "worst_skews_ps": e["skews_ps"]}


def pre_settings(units, pre_tap=True):
    """The pre settings (dB) that stand for the pre tap's distinct units at post 0 (`units`: tap_units'
    result), the lowest of each, in rising order (only 0 when pre_tap is False)."""
    pres, seen = [], set()
    for q in (TAP_SETTINGS_DB if pre_tap else (0,)):
        k = round(units[(q, 0)]["pre_units"], 6)
        if k not in seen:
            seen.add(k)
            pres.append(q)
    return pres


def choose(res, chan, crosstalk=True, pre_tap=True, cache=None, pre_db=None):
    """The codes of channel `chan` at the corner of `res` (module text) and the eye they give.

    crosstalk: rank the taps and take the figures on the eye with both neighbours (False: the
    victim alone, as a reference); pre_tap: offer the pre tap's settings too (False: post only);
    cache: a dict kept between calls of one corner (the taps' eyes by units). A setting whose taps
    take half the driver's units or more is not offered. pre_db: the pre setting (dB) to hold, the
    post chosen for it as above (None: the pre setting is chosen too); raises when no post setting
    leaves it a de-emphasis.
    Returns a dict: tap_post_db, tap_pre_db, post_units, pre_units, enables (the ALU's at that
    setting), vref_code, dly, eye_width_ui, eye_height_v (at the target BER at the eye's centre, at
    the chosen Vref), worst_skews_ps (the neighbours' skews of that eye), strobe_u (ck_r's and
    ck_f's decision instants, crossing plus aperture delay, after the bit's start), centre, left,
    right, taps (every setting's ranking eye), eye (its bathtub), scan (the common skew over a
    whole UI: {skew ps: width UI}), dac_error_v."""
    cache = {} if cache is None else cache
    codes = res["codes"]
    vddq = res["vdd"]
    d = res["data"][chan]
    dac_err = d["vref"] - vref_of_code(codes["vref_code"], vddq)
    if "alu" not in cache:
        cache["alu"] = tap_units(codes, [(q, p) for q in TAP_SETTINGS_DB for p in TAP_SETTINGS_DB])
    units = cache["alu"]
    # the pre tap is whole two-slice groups (rtl/alu.sv): of the pre settings that give the same
    # pre units at post 0, the lowest stands for them all (pre_settings)
    if pre_db is None:
        pres = pre_settings(units, pre_tap)
    elif pre_db in TAP_SETTINGS_DB:
        pres = [pre_db]
    else:
        raise ValueError(f"choose: pre_db must be one of {TAP_SETTINGS_DB}, got {pre_db!r}")
    # a setting whose taps take half the units or more leaves no de-emphasis to model (from_blocks,
    # stateye.with_pre_tap): it is not offered (at ff's ZQ codes, 15.6 units, the 6 dB pre and post taps)
    total, _ = se.code_units(codes)
    settings = [(q, p) for q in pres for p in TAP_SETTINGS_DB
                if units[(q, p)]["post_units"] + units[(q, p)]["pre_units"] < total / 2]
    if not settings:
        raise ValueError(f"choose: no tap setting is offered (pre {pres} dB)")
    taps = {}
    for st in settings:
        key = (chan, crosstalk, round(units[st]["post_units"], 6), round(units[st]["pre_units"], 6))
        if key not in cache:
            cache[key] = _tap_eye(res, chan, (units[st]["post_units"], units[st]["pre_units"]),
                                  crosstalk)
        taps[st] = dict(cache[key], post_units=units[st]["post_units"],
                        pre_units=units[st]["pre_units"])
    best = max(settings, key=lambda st: (round(taps[st]["width_ui"], TAP_KEY_DIGITS),
                                         round(taps[st]["height_v"], 5), -st[1], -st[0]))
    t = taps[best]
    n, q = t["post_units"], t["pre_units"]
    r = _victim(res, chan, n, q)
    out = {"tap_pre_db": best[0], "tap_post_db": best[1], "post_units": n, "pre_units": q,
           "enables": units[best]["enables"], "dac_error_v": dac_err,
           "taps": {f"{a}/{b}": v for (a, b), v in taps.items()}}
    if crosstalk:
        nbp, checks = xtalk.neighbour_paths(res, chan, n, q)
        skews = sorted(set(xtalk.BUDGET_PS) | set(xtalk.SCAN_PS))
        xe = xtalk.CrosstalkEye(r, nbp, skews)
        pairs = xtalk.pairs_of(xtalk.BUDGET_PS)
        # the threshold at the vertical centre of the eye at the worst skews of the budget
        worst0 = xe.worst(pairs, t["v_th"])
        th = xe.centred_threshold(worst0["skews_ps"])
        vcode = vref_code_for(th, vddq, dac_err)
        v_th = vref_of_code(vcode, vddq, dac_err)
        e = xe.worst(pairs, v_th)
        out["scan"] = {k: xe.eye((k, k), v_th, vertical=False)["width_ui"] for k in xtalk.SCAN_PS}
        out["worst_skews_ps"] = e["skews_ps"]
        out["launch_checks"] = {nb: {"g": c[0], "err": c[1]}
                                for nb, c in checks.items()}
        out["eye_noxt"] = se.stat_eye(r, v_th=v_th, crosstalk=False)
    else:
        vcode = vref_code_for(t["v_th"], vddq, dac_err)
        e = se.stat_eye(r, v_th=vref_of_code(vcode, vddq, dac_err), crosstalk=False)
    dly, strobe_u = _strobes(res, chan, d, e["centre"])
    out.update({"vref_code": vcode, "dly": dly, "eye_width_ui": e["width_ui"],
                "eye_height_v": e["height"], "strobe_u": strobe_u, "centre": e["centre"],
                "left": e["left"], "right": e["right"], "eye": e})
    return out
