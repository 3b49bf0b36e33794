"""The read training's plant for the logic bench (rtl/seq.sv P_RD and P_RV), on the read-training tables
of one corner and channel (tb/rdplant.py reads tests/cases/logic_plant/rd_tables.txt: each DQS delay
code's decision instants of the rising and the falling slicer, the model's log10 BER over one UI of
decision instant against the Vref codes 0..63, the model's own choice).

The lane's bits. A word of a lane carries 8 bits of the rising slicer and 8 of the falling one (serial
bits 2m and 2m + 1); at delay code d, Vref code v and the lane's own skew s (ps), each bit of the rising
slicer is in error with the table's BER at the instant t_r(d) + s, each of the falling slicer's at
t_f(d) + s, each instant folded into the table's UI (the eye repeats every UI), at Vref v: linear in u
between the table's 1 ps points and linear in the Vref code between codes (the DAC's node between two
codes). A code whose instant the table gives as nan (a strobe lost) errs with BER 0.5. Errors are drawn
with a fixed seed (numpy's default generator), from the first word after the codes change: the delay
line's new code holds from the next word on (its insertion settles within a few hundred ps of a code
change, under one word), and the Vref DAC's node follows its code as a first-order lag of the corner's
time constant (TAU_NS: the ladder's 8.4 kohm at code 32 with the 2 pF decap, 16.8 ns at tt; both spread
by 20 %: 24.2 ns at ss, 10.75 ns at ff), sampled once a word. That lag is faster than the DAC as drawn,
which reaches its decap through the transmission-gate tree of its code and settles far more slowly
(rtl/seq.sv, RD_VSETTLE): the plant's Vref scan takes its codes nearer their levels than the receiver's
transistors would.

The status the seq reads (StatusModel, for a seq-level case: the seq alone, its rd_lock and rd_errs fed
as rtl/byte_top.sv's u_rx_stat would deliver them from the checkers): a word reaches its lane's checker
DES_WORDS words after its decisions (rtl/des8to16.sv and the checker's input register); the checker
restarts RESTART_LAT clocks after the seq's rd_restart pulse (the toggle's crossing into ck1_rx, its
edge detector), hunts LOCK_WORDS clean words in a row (rtl/prbs.sv), then counts each locked word's
errors COUNT_LAT words later (its count's pipeline); the crossing shows the checkers' lock and count
as they were SNAP_AGE clocks before, refreshed every SNAP_EVERY clocks (rtl/snap_cdc.sv: a word taken
every 4 to 6 clocks, 2 to 3 clocks old).

The plant on a table of outcomes (OutcomeTable, in place of Table): a pass or a fail given for each
(delay code, Vref code) pair, for example from a receiver simulated at each pair, with no BER and no
skew axis. A passing pair's bits are all right (BER 0 on both slicers), a failing pair's all in error
at random (BER 0.5), so a take at a code passes or fails as the table says; the DAC's node between two
codes (the lag above) is read at its nearest code (half a code up). A pair the table does not give
answers as a fail and is remembered (OutcomeTable.unknown), and a lane's skew must be 0.

Reference answers: a code passes on the plant when a lane's chance of LOCK_WORDS + RD_WORDS clean
words in a row is at least one half (the pass threshold: RD_WORDS words tested after a hunt of
LOCK_WORDS), and the scan's rule of rtl/seq.sv on those passes (scan_rule) gives the window and its
centre that the trained code must lie within one code of.
"""
import math
import pathlib
import re

import numpy as np

import rdplant  # the plant's reader: its tables and fold (one place)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQ_SV = ROOT / "rtl" / "seq.sv"
PRBS_SV = ROOT / "rtl" / "prbs.sv"


def _param(text, name):
    m = re.search(rf"parameter int unsigned {name}\s*=\s*(\d+)", text)
    if not m:
        raise ValueError(f"rdtrain: no default of {name} found")
    return int(m.group(1))


_SEQ = SEQ_SV.read_text()
RD_SETTLE = _param(_SEQ, "RD_SETTLE")
RD_WORDS = _param(_SEQ, "RD_WORDS")
RD_VSETTLE = _param(_SEQ, "RD_VSETTLE")
RD_VJUMP = _param(_SEQ, "RD_VJUMP")
RD_TIE = _param(_SEQ, "RD_TIE")
RD_FIN = _param(_SEQ, "RD_FIN")
RD_FOUT = _param(_SEQ, "RD_FOUT")
LOCK_WORDS = _param(PRBS_SV.read_text(), "LOCK_WORDS")
CODES = 64
#: the coarse delay scan's codes (every second code) and the fine scan's codes an edge
COARSE_CODES = list(range(0, CODES, 2))
FINE_N = RD_FIN + RD_FOUT + 1
#: the status path's timing (module text)
DES_WORDS, RESTART_LAT, COUNT_LAT, SNAP_AGE, SNAP_EVERY = 3, 4, 3, 3, 5
#: the plant's Vref node time constant at each corner, ns: the ladder's RC (module text)
TAU_NS = {"tt": 16.8, "ss": 24.2, "ff": 10.75}
PASS_PROB = 0.5


def circ_dist(a, b, ui):
    """The distance of two instants on a circle of one UI."""
    d = (a - b) % ui
    return min(d, ui - d)


class Table:
    """One corner's and channel's read-training table: ui_ps, vref_mv[64], inst[64] ((t_r, t_f) ps or
    None), u_ps (the BER grid, 1 ps steps, under one UI), lg (len(u_ps) x 64 log10 BER), choice
    {"dly", "vref", "t_c", "v_c"}, step (ps a code of t_r and t_f at the chosen code)."""

    def __init__(self, ui_ps, vref_mv, inst, u_ps, lg, choice, step=None, name=""):
        self.ui = float(ui_ps)
        self.vref_mv = [float(x) for x in vref_mv]
        self.inst = list(inst)
        self.u = np.asarray(u_ps, float)
        self.lg = np.asarray(lg, float)
        self.choice = dict(choice)
        self.step = step
        self.name = name
        if len(self.vref_mv) != CODES or len(self.inst) != CODES or self.lg.shape != (self.u.size, CODES):
            raise ValueError(f"rdtrain: table {name} has the wrong shape")
        if self.u.size < 8 or not np.all(np.diff(self.u) > 0) or self.u[-1] - self.u[0] >= self.ui:
            raise ValueError(f"rdtrain: table {name}: its u grid is not rising within one UI")
        # the grid closed over the UI: its first point again one UI later
        self._uu = np.concatenate([self.u, [self.u[0] + self.ui]])
        self._lgg = np.vstack([self.lg, self.lg[:1]])

    def log10_ber(self, t_ps, vcode):
        """log10 BER at decision instant t_ps (any, folded) and Vref code vcode (a float 0..63)."""
        u = rdplant.fold(self.u, self.ui, t_ps)
        v = min(max(float(vcode), 0.0), CODES - 1.0)
        v0 = min(int(math.floor(v)), CODES - 2)
        a = v - v0
        c0 = np.interp(u, self._uu, self._lgg[:, v0])
        c1 = np.interp(u, self._uu, self._lgg[:, v0 + 1])
        return (1 - a) * c0 + a * c1

    def bit_ber(self, dly, vcode, skew_ps):
        """(BER of a rising slicer's bit, of a falling one's) at delay code dly, Vref vcode, skew."""
        t = self.inst[int(dly)]
        if t is None:
            return 0.5, 0.5
        return (min(0.5, 10 ** self.log10_ber(t[0] + skew_ps, vcode)),
                min(0.5, 10 ** self.log10_ber(t[1] + skew_ps, vcode)))

    def instants(self, dly, skew_ps):
        """The two decision instants at code dly with the lane's skew, folded into the grid's UI."""
        t = self.inst[int(dly)]
        return None if t is None else tuple(rdplant.fold(self.u, self.ui, x + skew_ps) for x in t)


class OutcomeTable:
    """A table of outcomes (module text) for LanePlant in place of a Table: built from {(dly, vref): pass}
    with dly and vref integer codes 0..63 and each pass a bool. bit_ber(dly, vcode, skew_ps) gives (0.0,
    0.0) where the pair passes and (0.5, 0.5) where it fails, vcode (a float: the DAC's node) taken at its
    nearest code (floor(vcode + 0.5)); a pair with no outcome gives (0.5, 0.5) and is added to `unknown`
    (the set of integer pairs asked that the table lacks). skew_ps must be 0 (the table has no skew
    axis): ValueError otherwise, and on a code out of range or a garbled table."""

    def __init__(self, outcomes, name="outcomes"):
        self.name = name
        self.outcomes = {}
        for key, ok in dict(outcomes).items():
            if not (isinstance(key, tuple) and len(key) == 2 and all(_is_code(x) for x in key)):
                raise ValueError(f"OutcomeTable: pair {key!r} is not two integer codes 0..{CODES - 1}")
            if not isinstance(ok, bool):
                raise ValueError(f"OutcomeTable: the outcome at {key} is {ok!r}, not a bool")
            self.outcomes[(int(key[0]), int(key[1]))] = ok
        self.unknown = set()

    def code_of(self, vcode):
        """The nearest Vref code of the DAC's node vcode (half a code up); ValueError out of range."""
        v = float(vcode)
        k = int(math.floor(v + 0.5))
        if not (math.isfinite(v) and 0 <= k < CODES):
            raise ValueError(f"OutcomeTable: Vref node {vcode!r} is not within the codes 0..{CODES - 1}")
        return k

    def bit_ber(self, dly, vcode, skew_ps):
        """(BER of a rising slicer's bit, of a falling one's): 0 at a passing pair, 0.5 at a failing or
        unknown one."""
        if skew_ps != 0:
            raise ValueError(f"OutcomeTable: skew {skew_ps!r} ps: a table of outcomes has no skew axis")
        if not _is_code(dly):
            raise ValueError(f"OutcomeTable: delay code {dly!r} is not an integer code 0..{CODES - 1}")
        key = (int(dly), self.code_of(vcode))
        ok = self.outcomes.get(key)
        if ok is None:
            self.unknown.add(key)
            return 0.5, 0.5
        return (0.0, 0.0) if ok else (0.5, 0.5)


def _is_code(x):
    return isinstance(x, (int, np.integer)) and not isinstance(x, bool) and 0 <= x < CODES


def read_outcomes(path):
    """The read training's input of outcomes (tb/test_rd_lane.py): a JSON file {"corner": one of TAU_NS,
    "vref_in": the register's Vref code 0..63, "outcomes": [[dly, vref, pass], ...]} with integer codes
    0..63, pass a bool and no pair twice. Returns (corner, vref_in, OutcomeTable); ValueError with the
    reason on a missing file, bad JSON or any field out of form."""
    import json
    p = pathlib.Path(path)
    try:
        text = p.read_text()
    except OSError as exc:
        raise ValueError(f"read_outcomes: cannot read {p}: {exc}") from exc
    try:
        d = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ValueError(f"read_outcomes: {p} is not JSON: {exc}") from exc
    if not isinstance(d, dict) or set(d) != {"corner", "vref_in", "outcomes"}:
        got = sorted(d) if isinstance(d, dict) else type(d).__name__
        raise ValueError(f"read_outcomes: {p} needs exactly corner, vref_in and outcomes, has {got}")
    corner, vin, rows = d["corner"], d["vref_in"], d["outcomes"]
    if corner not in TAU_NS:
        raise ValueError(f"read_outcomes: corner {corner!r} is not one of {sorted(TAU_NS)}")
    if not _is_code(vin):
        raise ValueError(f"read_outcomes: vref_in {vin!r} is not an integer code 0..{CODES - 1}")
    if not isinstance(rows, list) or not rows:
        raise ValueError("read_outcomes: outcomes is not a list of [dly, vref, pass] rows, or is empty")
    out = {}
    for i, row in enumerate(rows):
        if not (isinstance(row, list) and len(row) == 3):
            raise ValueError(f"read_outcomes: outcome {i} {row!r} is not [dly, vref, pass]")
        dly, vref, ok = row
        if not (_is_code(dly) and _is_code(vref)):
            raise ValueError(f"read_outcomes: outcome {i} {row!r}: codes must be integers 0..{CODES - 1}")
        if not isinstance(ok, bool):
            raise ValueError(f"read_outcomes: outcome {i} {row!r}: pass must be true or false")
        if (dly, vref) in out:
            raise ValueError(f"read_outcomes: outcome {i}: pair ({dly}, {vref}) given twice")
        out[(dly, vref)] = ok
    return corner, vin, OutcomeTable(out, name=p.name)


def pass_prob(pr, pf, words=None):
    """The chance that LOCK_WORDS + RD_WORDS words in a row are clean (8 bits of each slicer a word)."""
    words = LOCK_WORDS + RD_WORDS if words is None else words
    clean = (1 - pr) ** 8 * (1 - pf) ** 8
    return clean ** words


def scan_rule(passes, tie=None, codes=None, bridge=None):
    """rtl/seq.sv's rule on one lane's passes at `codes` (default 0..63; the delay search's coarse scan:
    COARSE_CODES), in code order: a run of passing codes, with a lone failing code between two passing
    ones bridged (bridge=True; bridge=False is the rule without the glitch filter; by default, as
    rtl/seq.sv has it, no bridge in the coarse scan, whose two windows may lie one coarse step apart,
    and a bridge otherwise), closes at its second failing code in a row (its first where no bridge) or
    at the scan's last code, its last code the last that passed; the widest
    (last - first, in codes) kept, of two whose widths differ by at most RD_TIE the earlier. Returns
    (first, last, centre, open) or None when no code passes. open: the run touches the scan's first or
    last code."""
    tie = RD_TIE if tie is None else tie
    codes = list(range(CODES)) if codes is None else list(codes)
    if bridge is None:
        bridge = codes != COARSE_CODES
    if len(passes) != len(codes) or not codes:
        raise ValueError(f"scan_rule: needs {len(codes)} decisions, has {len(passes)}")
    best, first, last, pend = None, None, None, False
    for i, p in enumerate(passes):
        k = codes[i]
        if p:
            first = k if first is None else first
            last, pend = k, False
        elif first is not None:
            if bridge and not pend:
                pend = True
            else:
                if best is None or (last - first) > (best[1] - best[0]) + tie:
                    best = (first, last)
                first, pend = None, False
    if first is not None and (best is None or (last - first) > (best[1] - best[0]) + tie):
        best = (first, last)
    if best is None:
        return None
    f, l = best
    return f, l, (f + l) // 2, f == codes[0] or l == codes[-1]


def fine_codes(first, last):
    """The fine delay scan's 2 FINE_N codes of one lane whose coarse window is first..last: the first
    edge's from RD_FIN codes inside it to RD_FOUT outside (first + RD_FIN down to first - RD_FOUT), then
    the last edge's (last - RD_FIN up to last + RD_FOUT); each as (code, in range 0..63)."""
    out = [first + RD_FIN - j for j in range(FINE_N)] + [last - RD_FIN + j for j in range(FINE_N)]
    return [(x, 0 <= x < CODES) for x in out]


def fine_edge(edge, steps):
    """One edge of the fine scan, from the inside outwards (rtl/seq.sv): steps is [(code, in range,
    pass)]; the edge moves to each passing code in range while the run from the inside lives, a lone
    failure (or code out of range) bridged and the second in a row ending it; `edge` (the coarse edge)
    when no code passes before that."""
    pend = False
    for x, ok, p in steps:
        if ok and p:
            edge, pend = x, False
        elif pend:
            break
        else:
            pend = True
    return edge


def train_rule(coarse, vref, fine, keep_open=True):
    """The read training's result for one lane from the outcomes its takes saw (rtl/seq.sv): coarse, the
    32 passes of the coarse delay scan (COARSE_CODES, at the register's Vref); vref, the 64 of the Vref
    scan (at the coarse centre); fine, the 2 FINE_N of the fine delay scan (fine_codes, at the trained
    Vref). Returns None without a coarse window, {"coarse": scan_rule's, "vref": None} without a Vref
    window, else also "dly" (the centre of the fine edges), "first", "last", "wid" (last - first) and
    "open" (first 0 or last 63, or a fine edge at 0 or 63). Where the fine edges touch one end of the
    range alone (first 0 or last 63, not both), the lane keeps its coarse window, its last code 63 where
    the coarse one ended at 62 and the fine scan reached 63, and stays open (keep_open=False: the fine
    edges whatever they touch, the rule without that step, for the analysis). The coarse scan bridges
    no failure (scan_rule bridge=False: two windows of the delay line may lie one coarse step apart);
    the Vref and the fine scans bridge a lone one."""
    c = scan_rule(coarse, codes=COARSE_CODES, bridge=False)
    if c is None:
        return None
    v = scan_rule(vref)
    out = {"coarse": c, "vref": v}
    if v is None:
        return out
    if len(fine) != 2 * FINE_N:
        raise ValueError(f"train_rule: needs {2 * FINE_N} fine decisions, has {len(fine)}")
    fc = fine_codes(c[0], c[1])
    f = fine_edge(c[0], [(x, ok, p) for (x, ok), p in zip(fc[:FINE_N], fine[:FINE_N])])
    la = fine_edge(c[1], [(x, ok, p) for (x, ok), p in zip(fc[FINE_N:], fine[FINE_N:])])
    touch = f == 0 or la == CODES - 1
    if keep_open and (f == 0) != (la == CODES - 1):
        f, la = c[0], (CODES - 1 if c[1] == COARSE_CODES[-1] and la == CODES - 1 else c[1])
    out.update({"dly": (f + la) // 2, "first": f, "last": la, "wid": la - f,
                "open": touch or f == 0 or la == CODES - 1})
    return out


#: a code whose pass chance lies between these is marginal: one draw may go either way
MARGIN = (0.025, 0.975)


def centre_span(probs):
    """The centres that the scan's rule can give on codes of pass chances `probs` (64): every marginal
    code (MARGIN) taken as a pass (the widest window) and as a fail (the narrowest), and the centre's
    range from the earliest first code and latest last code between the two, as
    (lowest centre, highest centre, the window at the pass threshold PASS_PROB); None when any
    window is missing; a fourth item, the widths' range (last - first) over the three windows."""
    opt = scan_rule([p > MARGIN[0] for p in probs])
    pes = scan_rule([p >= MARGIN[1] for p in probs])
    mid = scan_rule([p >= PASS_PROB for p in probs])
    if opt is None or pes is None or mid is None:
        return None
    fs = (min(opt[0], pes[0], mid[0]), max(opt[0], pes[0], mid[0]))
    ls = (min(opt[1], pes[1], mid[1]), max(opt[1], pes[1], mid[1]))
    ws = [w[1] - w[0] for w in (opt, pes, mid)]
    return (fs[0] + ls[0]) // 2, (fs[1] + ls[1]) // 2, mid, (min(ws), max(ws))


def delay_probs(tab, skew_ps, vcode):
    return [pass_prob(*tab.bit_ber(d, vcode, skew_ps)) for d in range(CODES)]


def vref_probs(tab, skew_ps, dly):
    return [pass_prob(*tab.bit_ber(dly, v, skew_ps)) for v in range(CODES)]


def fine_probs(tab, skew_ps, vcode, first, last):
    """The pass chances that the fine delay scan can see at Vref vcode around the coarse window
    first..last: every code's at vcode, 0 outside first - RD_FOUT .. last + RD_FOUT (beyond its reach)."""
    return [pass_prob(*tab.bit_ber(d, vcode, skew_ps)) if first - RD_FOUT <= d <= last + RD_FOUT else 0.0
            for d in range(CODES)]


def expect_delay(tab, skew_ps, vcode):
    """The delay search's reference answer on the plant: scan_rule over the codes at Vref vcode."""
    return scan_rule([pass_prob(*tab.bit_ber(d, vcode, skew_ps)) >= PASS_PROB for d in range(CODES)])


def expect_training(tab, skew_ps, vcode, keep_open=True):
    """The whole read training's reference answer on the plant, every code's outcome taken at the pass
    threshold (PASS_PROB): the coarse scan at Vref vcode, the Vref scan at its centre, the fine scan at
    the trained Vref (train_rule's dict, with "vcode" the trained Vref; keep_open as train_rule's), or
    None without a window."""
    ok = lambda d, v: pass_prob(*tab.bit_ber(d, v, skew_ps)) >= PASS_PROB  # noqa: E731
    c = scan_rule([ok(d, vcode) for d in COARSE_CODES], codes=COARSE_CODES)
    if c is None:
        return None
    v = scan_rule([ok(c[2], x) for x in range(CODES)])
    if v is None:
        return None
    fine = [ok_ and ok(x, v[2]) for x, ok_ in fine_codes(c[0], c[1])]
    out = train_rule([ok(d, vcode) for d in COARSE_CODES], [ok(c[2], x) for x in range(CODES)], fine,
                     keep_open)
    out["vcode"] = v[2]
    return out


def expect_vref(tab, skew_ps, dly):
    """The Vref search's reference answer at delay code dly."""
    return scan_rule([pass_prob(*tab.bit_ber(dly, v, skew_ps)) >= PASS_PROB for v in range(CODES)])


def threshold_lg():
    """log10 of the per-bit BER (both slicers alike) at which a code passes with PASS_PROB."""
    return math.log10(1 - PASS_PROB ** (1.0 / (16 * (LOCK_WORDS + RD_WORDS))))


def _open_span(xs, ok):
    """The longest run of True in ok over the points xs: (x first, x last), or None."""
    best, start = None, None
    for i, o in enumerate(list(ok) + [False]):
        if o and start is None:
            start = i
        if not o and start is not None:
            if best is None or i - 1 - start > best[1] - best[0]:
                best = (start, i - 1)
            start = None
    return None if best is None else (xs[best[0]], xs[best[1]])


def plant_best(tab):
    """The plant's own widest-eye instant and level: at the model's Vref code, the centre of the longest
    span of u (over two UIs, so that an eye across the grid's seam is whole) whose BER is under the pass
    threshold (threshold_lg); at that instant, the centre in mV of the Vref codes' span under it (each
    code's threshold, vref_mv). Returns (u_ps, v_mv); raises ValueError when the eye is closed."""
    thr = threshold_lg()
    vc = tab.choice["vref"]
    us = np.arange(tab.u[0], tab.u[0] + 2 * tab.ui, 0.25)
    span = _open_span(list(us), [tab.log10_ber(u, vc) < thr for u in us])
    if span is None:
        raise ValueError(f"rdtrain: table {tab.name}: no open eye at the model's Vref code")
    u_best = rdplant.fold(tab.u, tab.ui, 0.5 * (span[0] + span[1]))
    vs = np.arange(0.0, CODES - 1 + 1e-9, 0.05)
    vspan = _open_span(list(vs), [tab.log10_ber(u_best, v) < thr for v in vs])
    if vspan is None:
        raise ValueError(f"rdtrain: table {tab.name}: no open level at the eye's centre")
    mv = np.interp([vspan[0], vspan[1]], np.arange(CODES), tab.vref_mv)
    return u_best, 0.5 * (mv[0] + mv[1])


def distances(tab, skew_ps, dly, vcode, best=None):
    """(the worse of the two trained instants' distance from the plant's best instant, ps; the trained
    Vref's distance from the plant's best level, mV; the same two against the model's choice, t_c and
    v_c)."""
    u_best, v_best = plant_best(tab) if best is None else best
    t = tab.instants(dly, skew_ps)
    if t is None:
        return math.inf, math.inf, math.inf, math.inf
    d_plant = max(circ_dist(x, u_best, tab.ui) for x in t)
    d_model = max(circ_dist(x, tab.choice["t_c"], tab.ui) for x in t)
    v = tab.vref_mv[int(vcode)]
    return d_plant, abs(v - v_best), d_model, abs(v - tab.choice["v_c"])


class LanePlant:
    """The bits of the eight lanes (module text): per lane a skew (ps), and optionally `dead_from`, a
    seq phase from which the lane's bits all err (BER 0.5: its eye closed), `fail_codes`, delay
    codes at which its bits all err (a plant with no eye there), and `fail_in`, {lane: (phase, codes)}:
    delay codes at which its bits all err while the seq's phase is `phase` alone."""

    def __init__(self, tab, skews_ps, corner, seed=1, dead=None, fail_codes=None, fail_in=None):
        self.tab = tab
        self.skews = list(skews_ps)
        self.n = len(self.skews)
        self.alpha = 1.0 - math.exp(-1.0 / TAU_NS[corner])
        self.rng = np.random.default_rng(seed)
        self.dead = dict(dead or {})          # lane -> phase from which it is dead
        self.fail_codes = {l: set(c) for l, c in (fail_codes or {}).items()}
        self.fail_in = {l: (ph, set(c)) for l, (ph, c) in (fail_in or {}).items()}
        self.vnode = None                     # each lane's DAC node, in codes
        self.dly_now = [0] * self.n
        self.dly_eff = [0] * self.n           # the codes in force: those set a word before
        self._cache = {}

    def settle(self, dly_codes, vref_codes):
        """One word: the delay line takes the codes set at the word before, the DAC nodes move."""
        if self.vnode is None:
            self.vnode = [float(v) for v in vref_codes]
        for l in range(self.n):
            self.vnode[l] += (vref_codes[l] - self.vnode[l]) * self.alpha
        cur = self.dly_now
        self.dly_now = list(dly_codes)
        self.dly_eff = cur
        return cur

    def ber(self, lane, dly, phase):
        if lane in self.dead and phase >= self.dead[lane]:
            return 0.5, 0.5
        if dly in self.fail_codes.get(lane, ()):
            return 0.5, 0.5
        if lane in self.fail_in and phase == self.fail_in[lane][0] and dly in self.fail_in[lane][1]:
            return 0.5, 0.5
        key = (lane, dly, round(self.vnode[lane], 3))
        if key not in self._cache:
            self._cache[key] = self.tab.bit_ber(dly, self.vnode[lane], self.skews[lane])
        return self._cache[key]

    def word_errors(self, dly_codes, vref_codes, phase):
        """The error count of each lane's word decided now (8 rising and 8 falling bits)."""
        cur = self.settle(dly_codes, vref_codes)
        p = np.empty(2 * self.n)
        for l in range(self.n):
            p[2 * l], p[2 * l + 1] = self.ber(l, cur[l], phase)
        e = self.rng.binomial(8, p)
        return [int(e[2 * l] + e[2 * l + 1]) for l in range(self.n)]

    def bit_flips(self, phase, nbits):
        """For a loop of serial bits (the byte_top case): per lane, a list of nbits flips (serial bit
        2m the rising slicer's, 2m + 1 the falling one's) at the codes in force (settle() called once a
        word by the caller)."""
        out = []
        for l in range(self.n):
            pr, pf = self.ber(l, self.dly_eff[l], phase)
            r = self.rng.random(nbits)
            pv = np.where(np.arange(nbits) % 2 == 0, pr, pf)
            out.append(r < pv)
        return out


class StatusModel:
    """The checkers and the status crossing for a seq-level case (module text): call step() once a
    clock with the seq's rd_restart and each lane's error count of the word decided at that clock;
    lock and errs are what rd_lock and rd_errs show."""

    def __init__(self, n):
        self.n = n
        self.des = [[] for _ in range(n)]
        self.run = [0] * n
        self.locked = [False] * n
        self.count = [0] * n
        self.pipe = [[] for _ in range(n)]
        self.restart_at = []
        self.hist = []
        self.t = 0
        self.lock = [0] * n
        self.errs = [0] * n

    def step(self, restart, word_errs):
        self.t += 1
        if restart:
            self.restart_at.append(self.t + RESTART_LAT)
        do_restart = bool(self.restart_at) and self.restart_at[0] <= self.t
        if do_restart:
            self.restart_at.pop(0)
        for l in range(self.n):
            self.des[l].append(word_errs[l])
            e = self.des[l].pop(0) if len(self.des[l]) > DES_WORDS else None
            if do_restart:
                self.run[l], self.locked[l], self.count[l], self.pipe[l] = 0, False, 0, []
                continue
            # the count's pipeline: a locked word's errors are added COUNT_LAT words later
            if len(self.pipe[l]) >= COUNT_LAT:
                self.count[l] = min(0xFFFF, self.count[l] + self.pipe[l].pop(0))
            if e is None:
                continue
            if self.locked[l]:
                self.pipe[l].append(e)
            elif e == 0:
                self.run[l] += 1
                if self.run[l] >= LOCK_WORDS:
                    self.locked[l] = True
            else:
                self.run[l] = 0
        self.hist.append((list(self.locked), list(self.count)))
        if len(self.hist) > SNAP_AGE + 1:
            self.hist.pop(0)
        if self.t % SNAP_EVERY == 0 and len(self.hist) > SNAP_AGE:
            lk, ct = self.hist[0]
            self.lock = [int(x) for x in lk]
            self.errs = list(ct)


def corner_table(corner, chan="long", tables=None):
    """The Table of `corner` and `chan` from the recorded read-training tables (tb/rdplant.py rd_tables,
    or `tables` in its form): nan instants become None (no strobe). Raises ValueError as the reader does,
    and on an unknown corner or channel."""
    tabs = rdplant.rd_tables() if tables is None else tables
    if corner not in tabs or chan not in tabs[corner]["channels"]:
        raise ValueError(f"rdtrain: no table for corner {corner!r}, channel {chan!r}")
    cd = tabs[corner]
    c = cd["channels"][chan]
    inst = [None if (math.isnan(r) or math.isnan(f)) else (float(r), float(f))
            for r, f in zip(c["t_r_ps"], c["t_f_ps"])]
    ch = c["choice"]
    return Table(cd["ui_ps"], list(c["vref_mv"]), inst, c["u_ps"], c["log10_ber"],
                 {"dly": ch["dly_code"], "vref": ch["vref_code"], "t_c": ch["t_centre_ps"],
                  "v_c": ch["v_centre_mv"]}, tuple(c["step_ps"]), name=f"{corner} {chan}")


def synthetic_table(corner="tt", name="synthetic"):
    """A table of the file's form with a diamond eye (for the module's own tests): instants 4 ps a code
    from 180 ps, the falling slicer 64 ps after the rising one; an eye of +-20 ps and +-40 mV around
    u = 31.25 ps and 490 mV; log10 BER -30 times the margin inside, -0.3 outside."""
    ui = 62.5
    vdd = 700.0
    vref = [vdd * (80 + c) / 160 for c in range(CODES)]
    inst = [(180.0 + 4.0 * k, 244.0 + 4.0 * k) for k in range(CODES)]
    u = np.arange(0.0, 62.0 + 1e-9, 1.0)
    lg = np.empty((u.size, CODES))
    for i, x in enumerate(u):
        for c in range(CODES):
            m = 1 - abs(x - 31.25) / 20.0 - abs(vref[c] - 490.0) / 40.0
            lg[i, c] = max(-20.0, -30.0 * m) if m > 0 else -0.3
    return Table(ui, vref, inst, u, lg, {"dly": 28, "vref": 32, "t_c": 31.25, "v_c": 490.0}, (4.0, 4.0),
                 name=f"{name} {corner}")


# ---- the centring's analysis on the plant (scripts/rd_centring.py)

def continuous_window(tab, skew_ps, vcode, lg_thr, near, step=0.02):
    """The delay window at Vref vcode taken with the delay code as a continuous variable (each slicer's
    instant linear in the code between codes): the span of x in 0..63 where both slicers' log10 BER
    lies below lg_thr, the run that holds code `near` (or the nearest run to it). Returns (x first, x
    last, x centre) or None; raises ValueError on a threshold that is not negative or finite."""
    if not (math.isfinite(lg_thr) and lg_thr < 0):
        raise ValueError(f"continuous_window: threshold {lg_thr!r} is not a negative log10 BER")
    xs = np.arange(0.0, CODES - 1 + 1e-9, step)
    ok = []
    for x in xs:
        t = _inst_at(tab, x)
        ok.append(t is not None and all(tab.log10_ber(u + skew_ps, vcode) < lg_thr for u in t))
    runs, start = [], None
    for i, o in enumerate(ok + [False]):
        if o and start is None:
            start = i
        if not o and start is not None:
            runs.append((xs[start], xs[i - 1]))
            start = None
    if not runs:
        return None
    f, l = min(runs, key=lambda r: 0.0 if r[0] <= near <= r[1] else min(abs(r[0] - near), abs(r[1] - near)))
    return float(f), float(l), 0.5 * (float(f) + float(l))


def _inst_at(tab, x):
    """Both slicers' instants at a fractional delay code x, linear between codes (None near a lost one)."""
    k = min(int(math.floor(x)), CODES - 2)
    a, b = tab.inst[k], tab.inst[k + 1]
    if a is None or b is None:
        return None
    w = x - k
    return (a[0] + w * (b[0] - a[0]), a[1] + w * (b[1] - a[1]))


def distance_at(tab, skew_ps, x, best):
    """The worse of the two slicers' instants' distance (ps, modulo a UI) from the plant's best instant
    best[0] at a fractional delay code x."""
    t = _inst_at(tab, x)
    if t is None:
        return math.inf
    return max(circ_dist(u + skew_ps, best[0], tab.ui) for u in t)


def draw_training(tab, skew_ps, vcode, attempt, draw):
    """One lane's read training on the plant with each step's outcome drawn: draw(p) is True with the
    pass chance p (a seeded generator's uniform draw below p). attempt 1: the delay scan over every code
    at Vref vcode, the Vref scan at its centre, no glitch filter (the rule before the fine scan); attempt
    2: rtl/seq.sv's (train_rule). Returns (delay code, Vref code) or None without a window. The Vref
    DAC's settle and the checkers' hunt are taken as rtl/seq.sv argues them (no old code's bits)."""
    pp = lambda d, v: pass_prob(*tab.bit_ber(d, v, skew_ps))  # noqa: E731
    if attempt == 1:
        d = scan_rule([draw(pp(k, vcode)) for k in range(CODES)], bridge=False)
        if d is None:
            return None
        v = scan_rule([draw(pp(d[2], x)) for x in range(CODES)], bridge=False)
        return None if v is None else (d[2], v[2])
    if attempt != 2:
        raise ValueError(f"draw_training: no attempt {attempt!r}")
    coarse = [draw(pp(k, vcode)) for k in COARSE_CODES]
    c = scan_rule(coarse, codes=COARSE_CODES)
    if c is None:
        return None
    vref = [draw(pp(c[2], x)) for x in range(CODES)]
    v = scan_rule(vref)
    if v is None:
        return None
    fine = [ok and draw(pp(x, v[2])) for x, ok in fine_codes(c[0], c[1])]
    r = train_rule(coarse, vref, fine)
    return r["dly"], v[2]


def threshold_windows(passes):
    """The runs of True in a list of 64 passes, as (first, last) pairs in code order."""
    wins, k = [], 0
    while k < len(passes):
        if passes[k]:
            j = k
            while j + 1 < len(passes) and passes[j + 1]:
                j += 1
            wins.append((k, j))
            k = j + 1
        else:
            k += 1
    return wins


def coarse_joins(tab, skews_ps, seeds, bridge):
    """The coarse scan at the trained Vref (a retraining's level: expect_training's at the register's
    Vref 32), each coarse code's outcome drawn with its pass chance (seeds 1..seeds at each skew, numpy
    generator [seed, 7, skew index]): (runs drawn, runs whose kept window spans two of the plant's
    windows at the pass threshold, the narrowest closed span between two such windows in codes), with
    scan_rule's bridge as given."""
    runs, joined, closed = 0, 0, CODES
    for si, sk in enumerate(skews_ps):
        e = expect_training(tab, sk, 32)
        if e is None:
            raise ValueError(f"coarse_joins: no window at skew {sk} ps")
        pp = [pass_prob(*tab.bit_ber(k, e["vcode"], sk)) for k in range(CODES)]
        wins = threshold_windows([p >= PASS_PROB for p in pp])
        pairs = list(zip(wins, wins[1:]))
        for a, b in pairs:
            closed = min(closed, b[0] - a[1] - 1)
        for seed in range(1, seeds + 1):
            rng = np.random.default_rng([seed, 7, si])
            c = scan_rule([bool(rng.random() < pp[k]) for k in COARSE_CODES], codes=COARSE_CODES, bridge=bridge)
            runs += 1
            joined += bool(c and any(c[0] <= a[1] and c[1] >= b[0] for a, b in pairs))
    return runs, joined, closed
