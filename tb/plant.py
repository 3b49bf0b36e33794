"""Plant models that the logic bench closes the sequencer around: the ZQ replicas' resistance against code
and the slicers' offset against trim at each corner; and the reference answers (the code and trim that a
correct search must find on such a table).

ZQ replica. Each corner's pull-up and pull-down tables are the ZQ bench's replica runs on transistors
(spice/zq.sp's zq_rep at the corner's models and res_scale, every code's resistance from the one-bit
codes' currents: benches/zqmeas.py full_table), recorded in tests/cases/logic_plant/zq_tables.txt by
scripts/zq_plant_tables.py, whose first lines name the run that made them (command, corners, commit of
a clean clone); VDDQ is the corner's, as that run read it. `zq_tables` reads the file.

Slicer offset. The offset at trim t (-31..31) is raw + polarity * T(t), T monotone with T(0) = 0: steps
of 2.5 mV, with the uneven steps that the slicer bench measured (benches/sa_slicer_tb.sp at tt: the 15 to
16 step 2.93 times the mean and the 30 to 31 step 0.25 times), and the negative side 1.09 times the
positive (+77.9 / -84.9 mV at the ends at tt). Raw offsets up to +-75 mV, either polarity. These are
the tt figures at every corner.
"""
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))     # logic/alu_model.py
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))     # benches/zq_bench.py
import zq_bench  # noqa: E402  (the seq's ZQ search in Python)

#: the recorded tables (scripts/zq_plant_tables.py)
ZQ_TABLES = ROOT / "tests" / "cases" / "logic_plant" / "zq_tables.txt"
PROCESSES = ("tt", "ss", "ff")
_KEYS = {"res_scale": 1, "vddq": 1, "pu_rep_ohm": 128, "pd_rep_ohm": 128}


def read_zq_tables(text):
    """{corner: {"res_scale", "vddq", "pu_rep_ohm": [128], "pd_rep_ohm": [128]}} from the text of a
    table file (scripts/zq_plant_tables.py). Raises ValueError on a line outside a corner's block, an
    unknown or repeated key, a count of values other than the key's, a value that is not a positive
    finite number, a corner that lacks a key, and a file without every corner of PROCESSES."""
    out, cur = {}, None
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0].startswith("#"):
            continue
        if f[0] == "corner":
            if len(f) != 2 or f[1] in out:
                raise ValueError(f"zq tables, line {n}: a corner line that is bad or repeated: {line!r}")
            cur = out[f[1]] = {}
            continue
        if cur is None or f[0] not in _KEYS or f[0] in cur:
            raise ValueError(f"zq tables, line {n}: unexpected or repeated {f[0]!r}")
        try:
            vals = [float(x) for x in f[1:]]
        except ValueError:
            raise ValueError(f"zq tables, line {n}: a value that is not a number") from None
        if len(vals) != _KEYS[f[0]] or any(not math.isfinite(v) or v <= 0 for v in vals):
            raise ValueError(f"zq tables, line {n}: {f[0]} needs {_KEYS[f[0]]} positive numbers")
        cur[f[0]] = vals if _KEYS[f[0]] > 1 else vals[0]
    for c in PROCESSES:
        if c not in out or set(out[c]) != set(_KEYS):
            raise ValueError(f"zq tables: corner {c} is missing or incomplete")
    return out


_CACHE = {}


def zq_tables():
    """The recorded tables (ZQ_TABLES), read once."""
    if "t" not in _CACHE:
        _CACHE["t"] = read_zq_tables(ZQ_TABLES.read_text())
    return _CACHE["t"]


def trim_table(raw_mv, polarity, step_mv=2.5, neg_scale=1.09):
    """Offset (mV) at trim t = -31..31, index t + 31."""
    steps = [step_mv] * 31          # steps[k - 1]: the step from |t| = k - 1 to k
    steps[15] = 2.93 * step_mv      # 15 -> 16
    steps[30] = 0.25 * step_mv      # 30 -> 31
    cum = np.concatenate([[0.0], np.cumsum(steps)])
    out = []
    for t in range(-31, 32):
        mag = cum[abs(t)] * (neg_scale if t < 0 else 1.0)
        out.append(raw_mv + polarity * math.copysign(mag, t))
    return out


def corner_plant(process, res_scale, raw_r, raw_f, pol_r, pol_f, cmp_offset_mv=0.0, ref_ohm=240.0):
    """A plant dict of the trainer's form (logic/run.py) on the recorded ZQ tables of a process corner.
    res_scale must be that corner's (the run's header gave it): the tables carry it already, so a
    caller cannot spread them twice. Raises ValueError on another value."""
    t = zq_tables()[process]
    if abs(res_scale - t["res_scale"]) > 1e-9:
        raise ValueError(f"corner_plant: the {process} tables are at res_scale {t['res_scale']}, not {res_scale}")
    return {
        "zq": {"ref_ohm": ref_ohm, "cmp_offset_mv": cmp_offset_mv,
               "pu_rep_ohm": list(t["pu_rep_ohm"]), "pd_rep_ohm": list(t["pd_rep_ohm"])},
        "vddq": t["vddq"],
        "slicer": {"r_offset_mv": trim_table(raw_r, pol_r), "f_offset_mv": trim_table(raw_f, pol_f)},
    }


def res_scale_of(process):
    return zq_tables()[process]["res_scale"]


#: The cases of each corner: (name, process, raw offsets r / f (mV), polarities r / f, comparator offset
#: (mV)). Raw offsets to +-75 mV, both trim polarities at every process, offsets of either sign.
CORNERS = [
    ("tt", "tt", 40.0, -25.0, +1, -1, 0.0),
    ("ss", "ss", 75.0, -60.0, +1, +1, 4.0),
    ("ss_b", "ss", -75.0, 10.0, -1, -1, -4.0),
    ("ff", "ff", -50.0, 75.0, -1, +1, 3.0),
    ("ff_b", "ff", 20.0, -75.0, +1, -1, -3.0),
]


# ---- reference answers (the search rules of rtl/seq.sv, on the plant's own decisions)

def comparator(plant, v, swap=0):
    """zq_hi of the ZQ comparator (q = inp > inn + offset) for the compared node at v volts: its inputs as
    drawn (swap 0: inp = v, inn = VDDQ/2) or exchanged (swap 1: inp = VDDQ/2, inn = v)."""
    half, off = plant["vddq"] / 2, plant["zq"]["cmp_offset_mv"] * 1e-3
    return half > v + off if swap else v > half + off


def zq_hi_pu(plant, code, swap=0):
    z = plant["zq"]
    r = z["pu_rep_ohm"][code]
    return comparator(plant, plant["vddq"] * z["ref_ohm"] / (r + z["ref_ohm"]), swap)


def zq_hi_pd(plant, pu_code, code, swap=0):
    z = plant["zq"]
    rpu, rpd = z["pu_rep_ohm"][pu_code], z["pd_rep_ohm"][code]
    return comparator(plant, plant["vddq"] * rpd / (rpu + rpd), swap)


def _pass(decide, side, swap):
    """One pass of the seq's ZQ bisection on decide(code) -> zq_hi (benches/zq_bench.py search_pass, the
    one statement of it): the pass's code, or None where the RTL's pass fails (the wrong decision at code
    0 or 127, or a crossing at code 0: search_pass's SearchError; the plant's decisions are 0 or 1 and a
    pass takes 9 of them, so no other SearchError can come)."""
    try:
        return zq_bench.search_pass(lambda c: int(decide(c)), side, swap)[0]
    except zq_bench.SearchError:
        return None


def _pass_pu(plant, swap):
    return _pass(lambda c: zq_hi_pu(plant, c, swap), "pu", swap)


def _pass_pd(plant, pu_code, swap):
    return _pass(lambda c: zq_hi_pd(plant, pu_code, c, swap), "pd", swap)


#: rtl/seq.sv nearest: the code nearest the two passes' crossing (benches/zq_bench.py)
nearest = zq_bench.nearest


def pu_passes(plant):
    """The pull-up search's two pass codes (as drawn, then exchanged), or None where a pass fails."""
    return _pass_pu(plant, 0), _pass_pu(plant, 1)


def expect_pu(plant):
    """The pull-up search's result: in each pass (the comparator's inputs as drawn, then exchanged with
    the decision inverted) the strongest code not too strong, and the code nearest the two passes'
    crossing, the weaker on a tie; None when either pass finds no adjacent pair 0 -> 1 above code 0."""
    a, b = pu_passes(plant)
    return None if a is None or b is None else nearest(a, b, 0)


def pu_tie(plant):
    """Whether the pull-up's two passes end on codes of an even sum (rtl/seq.sv pu_tie)."""
    a, b = pu_passes(plant)
    return a is not None and b is not None and (a + b) % 2 == 0


def expect_pd(plant, pu_code, tie=None):
    """The pull-down search's result against the pull-up copy at pu_code: expect_pu's two passes, and
    the code nearest their crossing taken half a code stronger after a pull-up tie (`tie`; by default
    the plant's own pull-up search's, pu_tie)."""
    a, b = _pass_pd(plant, pu_code, 0), _pass_pd(plant, pu_code, 1)
    tie = pu_tie(plant) if tie is None else tie
    return None if a is None or b is None else nearest(a, b, tie)


def expect_trim(table):
    """The trim search's result on a noiseless table (q = offset < 0): the first trim past the crossing
    from t = -31, or None when q is the same at both ends. rtl/seq.sv keeps the nearer code of its last
    pair where the vote counts tell it; without noise its two counts are 0 and VOTES, which cannot, and it
    keeps this code."""
    q = [v < 0 for v in table]
    if q[0] == q[62]:
        return None
    return next(u for u in range(63) if q[u] != q[0]) - 31


def side_code(c7):
    """The 18-bit hybrid side code of a 7-bit code as an integer (bit k = slice group k): bits 0..2 binary,
    bits 3..17 a thermometer of c7 >> 3: logic/alu_model.py hybrid as a word."""
    from logic import alu_model
    return word(alu_model.hybrid(c7))


def units_of(en):
    """Enabled quarter-slice units of an 18-bit side code: groups 0, 1, 2 are 1, 2, 4 units, 3..17 are 8."""
    return sum(((en >> k) & 1) * (1 << k if k < 3 else 8) for k in range(18))


ALU_OUTPUTS = ("pu_en", "pd_en", "sel_pre", "sel_post", "odt_en")


def word(bits):
    """An 18-bit enable word (bit k = slice group k) from a list of 18 zeros and ones."""
    if len(bits) != 18 or any(b not in (0, 1) for b in bits):
        raise ValueError(f"an enable word needs 18 bits of 0 or 1: {bits!r}")
    return sum(b << k for k, b in enumerate(bits))


def alu_expected(pu, pd, drive_sel=0, odt_sel=0, tap_pre=0, tap_post=0):
    """The ALU's enables as 18-bit integers, from the Python statement of its rule (logic/alu_model.py
    enables, the model that tests/test_alu.py holds rtl/alu.sv equal to bit for bit)."""
    from logic import alu_model
    out = alu_model.enables(pu, pd, drive_sel, odt_sel, tap_pre, tap_post)
    return {k: word(out[k]) for k in ALU_OUTPUTS}


def alu_problems(pu, pd, drive_sel, odt_sel, tap_pre, tap_post, out):
    """Every enable word of an ALU result `out` (dict of 18-bit integers, the registered outputs of the
    seq) that differs from the rule's (alu_expected) for codes pu, pd and the settings: an exact
    comparison, each differing word named with both values and the groups that differ. An output
    missing from `out`, or a value that is not an 18-bit integer, is a problem too. Returns a list of
    strings (empty when every word is the rule's)."""
    want = alu_expected(pu, pd, drive_sel, odt_sel, tap_pre, tap_post)
    bad = []
    for k in ALU_OUTPUTS:
        got = out.get(k)
        if isinstance(got, bool) or not isinstance(got, int) or not 0 <= got < 1 << 18:
            bad.append(f"{k}: no 18-bit word ({got!r})")
        elif got != want[k]:
            diff = [g for g in range(18) if (got ^ want[k]) >> g & 1]
            bad.append(f"{k} {got:#07x} is not the rule's {want[k]:#07x} (groups {diff})")
    return bad
