#!/usr/bin/env python3
"""The read lane, and the read training's search replayed on it at one corner (not in CI).

    .venv/bin/python benches/rdlane.py            (through `signoff sim`: make read_lane)
    .venv/bin/python benches/rdlane.py --judge    (through `signoff sim`: signoff/modes.toml read_lane_judge)

On a read the DRAM drives DQ and the DQS pair over the channel, and this IP's receive side decides.
The read lane is the lane's deck (benches/lane.sp through benches/lane.py, the long channel) with the
transmit side that the lane bench sends with left out (READ_DROPPED: the 8:1 tree, the DQ driver, the
DQS pair's clock stages, muxes and drivers, and the wire loads of their nets) and the DRAM's drivers
in its place, a DRAM's (DRAM_SIDE below): the DQ and each DQS line a source behind 40 ohm with the
edges of the lane's transmitter (lane.py neighbour_source, balanced: the transmitter's per-unit launched
edges in the lane's bit frame, each path's rise and fall scaled to equal final steps so that the levels
hold over any pattern), every unit on the cursor for DQ and strobe alike: a flat driver, since a DRAM's
driver of this class has no FFE (the lane's trained post tap on the DQ gave the read lane a wider eye
than a DRAM gives: 121.3 mV against 78.4 mV flat at ss); the pair static for STROBE_STATIC_BITS
(true line low, complement high) and then toggling, a read preamble of the rest of PREAMBLE_BITS
before the first compared bit (1010 at 16 Gb/s on the true line, rising first, and its complement on
the other). The receive side is the lane's as drawn: ODT on the DQ and both DQS lines, the Vref
DAC, the two trimmed slicers, the 1:8 demux and its loads, the DQ's own dqs_path with the lane's fixed-seed mismatch, the
neighbours as the lane has them.

DRAM_SIDE, the DRAM's launch as the sources give it (tests/test_rdlane.py checks each at every
corner): DQ and DQS edge-aligned, both launched on the same bit boundaries of the lane's frame, so
that the receiver's DQS delay code alone puts the strobe in the eye: the mean of the strobe's zero
crossings (true line minus complement) lies 0.02 / 0.45 / 0.02 ps after the mean of the DQ's
mid-level crossings at tt / ss / ff, each the mean of its rises' and its falls' (within
SKEW_TOL_PS); the strobe's duty 49.6 / 49.3 / 49.8 % (its true line high 62.02 / 61.65 / 62.19 ps of each 125 ps period: the transmitter's per-unit
rise and fall differ by that much at the crossing; within DUTY_TOL_PCT of 50 %); DQ and both strobe
lines one 40 ohm drive (the lane's own drive setting); the DQ's first PREAMBLE_BITS PRBS7 as the
lane's, not compared. The deck costs less than the lane's a simulated bit (docs/read_lane.md).

One run (at $SIGNOFF_CORNER and its load):
  1. the lane's training before its deck (lane.py train_and_choose): ZQ, the ALU's enables, the
     slicer trims, the model's block runs and choice; its Vref code is the register's Vref on which
     the delay search runs, its taps the DQ launch's;
  2. the read training's search of rtl/seq.sv (P_RD, P_RV), the codes it asks from tb/rdtrain.py's
     mirror of its rule: the coarse delay scan (COARSE_CODES) at the register's Vref, the Vref scan
     (codes 0..63) at the coarse window's centre, the fine scan of each coarse edge (fine_codes) at
     the trained Vref. Each code a read-lane run of CODE_BITS compared bits after PREAMBLE_BITS, its
     decisions read at the two slicers' outputs (`slicer_bits`; the rx_demux after them is in the deck
     as their load, and the judge run reads both and requires them to agree); it passes when they
     hold no error (the RTL counts RD_WORDS = 32 words, 512 bits, after its hunt: a
     code passing here bounds a higher error rate). The runs of a stage go side by side, WORKERS at a
     time ($RDLANE_WORKERS, default 8);
  3. the rule's pair (tb/rdtrain.py train_rule on the outcomes) is the trained pair; the outcomes
     go to rtl_in.json, on which `rdlane.py --rtl RUN_DIR` (make read_lane_rtl) runs the sequencer
     RTL's read training (benches/rdlane_rtl.py, rtl/seq.sv on Verilator) after the run: it fails
     unless the RTL writes that pair, each of its takes at a pair that was run and seeing its outcome;
  4. the read lane at the trained pair over JUDGE_BITS compared bits and its own eye scan
     (lanemeas.eye_scan: both slicers' decision instants moved together, SCAN_STEP_PS steps over
     +-SCAN_SPAN_PS): the widest eye and its shift from the trained instants.

  rdlane.py --rtl RUN_DIR   step 3 on a finished run's folder (`rtl_check`)
  rdlane.py --judge         steps 1 and 4 alone: the read lane at the codes the CI lane trains (the
                            model's choice of step 1, delay and Vref codes) and its eye scan, no
                            search; it prints the judge's figures below (rd_lane_dly_code and
                            rd_lane_vref_code the pair it ran) and writes judge.json

It prints (figures, `name = value`):

    rd_lane_dly_code, rd_lane_vref_code   the trained pair (the rule's, which the RTL must write)
    rd_lane_coarse_first, rd_lane_coarse_last, rd_lane_dly_first, rd_lane_dly_last,
    rd_lane_vref_first, rd_lane_vref_last  the windows found (coarse, fine edges, Vref)
    rd_lane_codes_run                      read-lane runs of the search (distinct code pairs)
    rd_lane_short_runs                     of them, runs that compared fewer than CODE_BITS bits (their
                                           last decisions past the run's end: fails)
    rd_lane_errors, rd_lane_bits           errors over the trained pair's JUDGE_BITS compared bits
    rd_lane_align_shift_bits               the judge run's alignment shift (its read latency in bits)
    rd_lane_errors_demux                   the same run's errors read at the rx_demux outputs (the run
                                           fails unless both reads decide every compared bit alike)
    rd_lane_eye_mv                         the eye at the trained instants (lanemeas.eye_scan at 0)
    rd_lane_best_eye_mv, rd_lane_best_shift_ps   the widest eye of the scan and its shift
    rd_lane_instant_ps                     |rd_lane_best_shift_ps|: the trained instant's distance
                                           from the widest eye's (within 2 ps asked)
    rd_lane_eye_gap_mv                     rd_lane_best_eye_mv - rd_lane_eye_mv (within 3 mV asked)
    rd_lane_level_mv                       the trained Vref's distance from the eye's middle at the
                                           trained instants (the least one plus the greatest zero,
                                           halved, of pad - vref: 0 when centred)
    rd_lane_eye_strobes_mv                 the judge run's eye as the lane bench measures it (lane.py
                                           measure's eye without its energy, `strobe_eye_of`, the same
                                           instants)
    rd_lane_strobes_compared               the decision instants that eye reads (one a compared bit)
    model_dly_code, model_vref_code        the model's choice at this corner (for comparison)
    cpu_s_search, cpu_s_judge, cpu_s_train the CPU seconds of the search's runs, of the judge run and
                                           of the training; wall_s_run and cpu_s_run (benches/runcost.py)

and writes replay.json in $SIGNOFF_DIR (every code run: pair, stage, pass, errors, bits, shift, CPU
seconds; the rule's answer; the judge's figures and scan). It exits non-zero when a run fails
(ngspice, a run ended early, a missing waveform), when a stage finds no window (the RTL's errors 12
and 13), or when the judge run has no eye.
"""
import json
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(1, str(ROOT / "tb"))
import lane as ln  # noqa: E402  (benches/lanetrain.py and the model import `lane`: one module)
import lanemeas as lm  # noqa: E402
import ngbatch  # noqa: E402

CHANNEL = "long"
PREAMBLE_BITS = ln.PREAMBLE_BITS       # the lane's settling preamble
CODE_BITS = 64                         # compared bits of a search run (8 words)
JUDGE_BITS = 256                       # compared bits of the judge run (the lane's)
TAIL_BITS = 48                         # the judge run's bits after the compared ones: channel, DQS path, demux
CODE_TAIL_BITS = 32                    # a search run's: channel and DQS path to the slicers' decisions (about 15 at tt)
MAX_LATENCY_BITS = 48                  # the largest alignment shift tried (under PRBS7's 127)
HOLD_UI = 1.5                          # a slicer's output read this long after its strobe's crossing
# The slicers' outputs, saved besides the lane's nets (a search run reads its decisions there)
Q_NETS = ("q_r", "q_f")
SCAN_STEP_PS = 0.5
SCAN_SPAN_PS = 40.0
DQ_OHM = 40.0                          # the DRAM's driver: the lane's own drive setting (drive_sel 0)
# The strobe's read preamble: static (true line low, complement high) for STROBE_STATIC_BITS from
# the run's start, then toggling, PREAMBLE_BITS - STROBE_STATIC_BITS = 8 bits (four strobe periods)
# before the first compared bit. The static part is longer than the channel's and ODT's settling
# (some 10 bits); the toggling part gives dqs_path's divider and rails their first edges before
# the compared bits (after a static preamble the first strobe can be lost: signoff/pending,
# dqs_first_strobe; a decision lost there falls before the compared bits and the alignment takes it).
STROBE_STATIC_BITS = 16
DUTY_TOL_PCT = 1.0                     # the DRAM strobe's duty from 50 %, at most (module text)
SKEW_TOL_PS = 1.0                      # its crossings' mean from the DQ's, at most (module text)

# The lane's transmit side (benches/lane.sp): left out of the read lane, each card exactly once.
READ_DROPPED = ("xser", "xtx", "xpkd", "xpkdb", "xxkd", "xckd", "xckdb", "xxcd", "xmdt", "xmdc",
                "xtxt", "xtxc", "cwk8d", "cwk8bd", "cwc8d", "cwc8bd", "cwdt", "cwdc")


def read_top(text=None):
    """The lane's top (lane.py top_text, long channel) without READ_DROPPED's cards. Raises
    ValueError unless each of them is there exactly once."""
    text = ln.top_text(CHANNEL) if text is None else text
    out, seen = [], {}
    for line in text.splitlines():
        name = line.split()[0].lower() if line.strip() and line[0] not in "*+" else None
        if name in READ_DROPPED:
            seen[name] = seen.get(name, 0) + 1
            continue
        out.append(line)
    bad = [c for c in READ_DROPPED if seen.get(c) != 1]
    if bad:
        raise ValueError(f"rdlane: the lane's top lacks or repeats {bad}")
    return "\n".join(out) + "\n"


def strobe_bits(nbits, static_bits=0):
    """The strobe's true line, nbits long: 0 for its first static_bits (an even count: the read
    preamble's static part), then 1010... (1 in even bits, so it rises first)."""
    if static_bits < 0 or static_bits % 2:
        raise ValueError(f"strobe_bits: static_bits {static_bits!r} is not an even count")
    b = (np.arange(nbits) % 2 == 0).astype(np.uint8)
    b[:static_bits] = 0
    return b


def read_stimulus(nbits):
    """The read lane's sources: the DRAM's DQ and DQS drivers (module text, DRAM_SIDE: flat, every
    unit on the cursor; the strobe static for STROBE_STATIC_BITS, then toggling), the neighbours
    and the code nets as the lane has them (lane.py neighbour_lines, code_lines). Returns (the DQ's
    bits, tstop, text)."""
    vdd = float(ln.env("SIGNOFF_VDD"))
    corner = ln.env("SIGNOFF_CORNER")
    longer = ln.dq_bits(nbits + 16)
    bits = longer[:nbits]
    tstop = (nbits + 1) * ln.UI
    total, _ = ln.code_units_of(ln.codes(corner))
    flat = (total, 0, 0)
    lines = ["* ---- bench stimulus (written by benches/rdlane.py): the DRAM's drivers, flat (no taps)"]
    t, v = ln.neighbour_source(longer, corner, "n1", 0.0, tstop, vdd, units=flat, balanced=True)
    lines.append(lm.bsource_pwl("dq", "dq_src", "0", t, v))
    lines.append(f"Rdqs_src dq_src pad_tx {DQ_OHM:g}")
    sb = strobe_bits(nbits + 16, STROBE_STATIC_BITS)
    for line, b in (("dqs_t", sb), ("dqs_c", 1 - sb)):
        t, v = ln.neighbour_source(b, corner, "n1", 0.0, tstop, vdd, units=flat, balanced=True)
        lines.append(lm.bsource_pwl(line, f"{line}_src", "0", t, v))
        lines.append(f"R{line}_src {line}_src {line}_tx {DQ_OHM:g}")
    lines += ln.neighbour_lines(nbits, None, tstop, vdd)
    lines += ln.code_lines()
    return bits, tstop, "\n".join(lines)


class Lane:
    """The read lane at one corner after step 1: its codes, and a run at any (delay, Vref) pair."""

    def __init__(self, run_dir, say=print):
        self.say = say
        self.header, self.netlist = ln.env("SIGNOFF_HEADER"), ln.env("SIGNOFF_NETLIST")
        self.run_dir = pathlib.Path(run_dir)
        self.corner = ln.env("SIGNOFF_CORNER")
        self.vdd = float(ln.env("SIGNOFF_VDD"))
        ln.CHANNEL = CHANNEL
        import lanetrain
        record, _, choice, trained, cpu = ln.train_and_choose(self.run_dir, self.corner, self.header,
                                                              self.netlist, self.vdd, say)
        self.record, self.choice, self.base = record, choice, dict(trained)
        self.aperture = record["aperture_s"]
        self.cpu_train = cpu
        self.mism, _ = lanetrain.copies(pathlib.Path(self.netlist).read_text())
        self.top = read_top()

    def write(self, folder, dly, vref, compared, tail=CODE_TAIL_BITS):
        """The deck of one run at (dly, vref) with `compared` compared bits and `tail` bits after
        them, in its own folder. Returns (the DQ's bits, tstop)."""
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        key = (self.corner, CHANNEL)
        ln.TRAINED[key] = dict(self.base, dly=int(dly), vref_code=int(vref))
        try:
            nbits = PREAMBLE_BITS + compared + tail
            nbits += (-nbits) % 8
            sent, tstop, stim = read_stimulus(nbits)
            title = (f"* bytepodslice read lane: PRBS7 at 16 Gb/s from the DRAM's drivers over the {CHANNEL} "
                     f"channel, DQS delay code {dly}, Vref code {vref} (written by benches/rdlane.py)")
            text, _, _ = ln.deck(self.header, self.netlist, stim, tstop, folder, self.mism, top=self.top,
                                 title=title, extra_saves=Q_NETS)
        finally:
            ln.TRAINED[key] = dict(self.base)
        (folder / "lane.sp").write_text(text)
        return sent, tstop

    def _write_job(self, job):
        return self.write(*job)

    def write_all(self, jobs, workers):
        """`write` for each job (folder, dly, vref, compared), up to `workers` decks at a time, each in
        a process of its own (forked: the lane's state as trained); returns their (bits, tstop) in
        order."""
        import concurrent.futures as cf
        import multiprocessing as mp
        if workers <= 1 or len(jobs) <= 1:
            return [self.write(*j) for j in jobs]
        with cf.ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=mp.get_context("fork")) as ex:
            return list(ex.map(self._write_job, jobs))

    def run(self, folder):
        """ngspice on the folder's deck; returns its CPU seconds. Raises RuntimeError on a failed run."""
        rc, text, cpu = ngbatch.run_timed(folder, "lane.sp", "lane.log")
        if rc != 0 or "lane_run_complete" not in text:
            raise RuntimeError(f"rdlane: ngspice failed (exit {rc}); see {folder / 'lane.log'}")
        for bad in ("Error:", "imestep too small", "singular matrix"):
            if bad in text:
                raise RuntimeError(f"rdlane: ngspice reported '{bad}'; see {folder / 'lane.log'}")
        return cpu

    def waves(self, folder, tstop):
        names = ["v(%s)" % n for n in list(ln.SAVED) + list(Q_NETS)] + ln.SUPPLY_VECTORS
        w = lm.read_wrdata(pathlib.Path(folder) / "lane.dat", names)
        if w["time"][-1] < 0.999 * tstop:
            raise RuntimeError(f"rdlane: the run in {folder} ended early at {w['time'][-1]:.4e} s")
        return w


def use_counts(compared):
    """lane.py's counts for its measurements (decided_errors, measure) set to the read lane's:
    PREAMBLE_BITS, `compared` compared bits, shifts up to MAX_LATENCY_BITS."""
    ln.PREAMBLE_BITS, ln.COMPARED_BITS, ln.MAX_LATENCY_BITS = PREAMBLE_BITS, compared, MAX_LATENCY_BITS


def slicer_bits(t, ck_r, ck_f, q_r, q_f, vdd, t_first, t_last):
    """The two slicers' decisions in time order: at each rising crossing c of ck_r (ck_f) at vdd/2
    within t_first .. t_last, q_r (q_f) read HOLD_UI after it, as a 1 above vdd/2. A slicer's output
    changes at its strobe's rising edge plus its clock-to-q (under a UI: 36.8 ps at tt, 52.0 ps at ss,
    spice/rx_dq.sp) and holds until the next rising edge of that strobe, two UI later, plus its
    clock-to-q: 1.5 UI is inside that hold. Returns (bits, crossings). Raises ValueError on a bad
    waveform, no crossing, or a read past the record's end."""
    out = []
    for ck, q in ((ck_r, q_r), (ck_f, q_f)):
        c = lm.crossings(t, ck, vdd / 2, "rise")
        c = c[(c > t_first) & (c < t_last)]
        if c.size == 0:
            raise ValueError("slicer_bits: a strobe has no rising crossing in the window")
        if c[-1] + HOLD_UI * ln.UI > t[-1]:
            raise ValueError("slicer_bits: a decision is read past the record's end")
        out.append((c, (lm.sample(t, q, c + HOLD_UI * ln.UI) > vdd / 2).astype(np.uint8)))
    cs = np.concatenate([out[0][0], out[1][0]])
    bs = np.concatenate([out[0][1], out[1][1]])
    k = np.argsort(cs, kind="stable")
    return bs[k], cs[k]


def slicer_stream(w, vdd):
    """The slicers' decisions (`slicer_bits`) from the preamble's first half to the record's end less
    HOLD_UI, from the waveforms `w`."""
    t = w["time"]
    bits, _ = slicer_bits(t, w["v(ck_r)"], w["v(ck_f)"], w["v(q_r)"], w["v(q_f)"], vdd,
                          PREAMBLE_BITS * ln.UI / 2, t[-1] - HOLD_UI * ln.UI - 1e-12)
    return bits


def slicer_errors(w, sent, compared, vdd):
    """(shift, errors, bits) of the slicers' decisions (`slicer_stream`) against sent's compared bits
    (PREAMBLE_BITS on, `compared` of them), aligned as lanemeas.align does (shifts up to
    MAX_LATENCY_BITS)."""
    return lm.align(sent[PREAMBLE_BITS:PREAMBLE_BITS + compared], slicer_stream(w, vdd), MAX_LATENCY_BITS)


def code_outcome(w, sent, compared, vdd):
    """A search run's outcome from its waveforms: (passes, errors, bits, shift), read at the slicers'
    outputs (`slicer_errors`). It passes when its `compared` bits were all compared and hold no error:
    a run whose last decisions fell past its end (bits < compared, a short run) fails, as a checker
    that has not counted its words has not passed them."""
    shift, errors, bits = slicer_errors(w, sent, compared, vdd)
    return (errors == 0 and bits == compared), int(errors), int(bits), int(shift)


def read_agreement(w, sent, compared, vdd):
    """The judge run's decisions read both ways, at the slicers' outputs (`slicer_errors`) and at the
    rx_demux outputs (lane.py decided_errors): (errors at the slicers, errors at the demux, compared
    bits on which the two disagree, bits compared)."""
    use_counts(compared)
    cmp_ = sent[PREAMBLE_BITS:PREAMBLE_BITS + compared]
    sb, db = slicer_stream(w, vdd), ln.demux_stream(w, vdd)
    s1, e1, n1 = lm.align(cmp_, sb, MAX_LATENCY_BITS)
    s2, e2, n2 = lm.align(cmp_, db, MAX_LATENCY_BITS)
    n = min(n1, n2)
    diff = int(np.sum(sb[s1:s1 + n] != db[s2:s2 + n]))
    return int(e1), int(e2), diff, int(n)


def eye_level(vin_at, bits):
    """The eye's middle (the least one plus the greatest zero, halved) of the samples vin_at of the
    bits `bits` (pad - vref at the decision instants): 0 where the Vref sits in the eye's middle,
    positive where it sits below. Raises ValueError without both a one and a zero."""
    v = np.asarray(vin_at, float)
    b = np.asarray(bits)
    if v.shape != b.shape or not (b == 1).any() or not (b == 0).any():
        raise ValueError("eye_level: needs as many samples as bits, and both a one and a zero")
    return 0.5 * (v[b == 1].min() + v[b == 0].max())


def judge_figures(t, vin, strobes, bits):
    """The judge run's eye scan (module text, step 4): eye at shift 0, the widest eye and its shift,
    their distance, and the level's offset at shift 0 (mV and ps). Raises ValueError as
    lanemeas.eye_scan does."""
    shifts_ps = np.arange(-SCAN_SPAN_PS, SCAN_SPAN_PS + SCAN_STEP_PS / 2, SCAN_STEP_PS)
    eyes = lm.eye_scan(t, vin, strobes, bits, shifts_ps * 1e-12)
    k0 = int(np.argmin(np.abs(shifts_ps)))
    k = int(np.argmax(eyes))
    lvl = eye_level(lm.sample(t, vin, np.asarray(strobes)), bits)
    return {"rd_lane_eye_mv": 1e3 * eyes[k0], "rd_lane_best_eye_mv": 1e3 * eyes[k],
            "rd_lane_best_shift_ps": float(shifts_ps[k]), "rd_lane_instant_ps": abs(float(shifts_ps[k])),
            "rd_lane_eye_gap_mv": 1e3 * (eyes[k] - eyes[k0]), "rd_lane_level_mv": 1e3 * lvl,
            "scan": [[float(x), 1e3 * float(e)] for x, e in zip(shifts_ps, eyes)]}


def stage_codes(stage, vref_in=None, coarse=None, vref=None):
    """The (dly, vref) pairs a stage of the search asks (tb/rdtrain.py's mirror of rtl/seq.sv): 'coarse'
    COARSE_CODES at vref_in; 'vref' codes 0..63 at the coarse window's centre (coarse: scan_rule's
    answer); 'fine' the fine scan's codes in range at the trained Vref (vref: scan_rule's answer)."""
    import rdtrain as R
    if stage == "coarse":
        return [(d, int(vref_in)) for d in R.COARSE_CODES]
    if stage == "vref":
        return [(coarse[2], v) for v in range(R.CODES)]
    if stage == "fine":
        return [(x, vref[2]) for x, ok in R.fine_codes(coarse[0], coarse[1]) if ok]
    raise ValueError(f"stage_codes: no stage {stage!r}")


def windows(outcomes, vref_in):
    """The search's scans as far as the outcomes {(dly, vref): pass} go (tb/rdtrain.py scan_rule on each
    stage's passes, in stage_codes' order): {"coarse": passes, "c": window or None, "vref": passes,
    "v": window or None}, a stage's entries absent while one of its pairs has no outcome."""
    import rdtrain as R
    out = {}
    pairs = stage_codes("coarse", vref_in)
    if any(p not in outcomes for p in pairs):
        return out
    out["coarse"] = [outcomes[p] for p in pairs]
    out["c"] = R.scan_rule(out["coarse"], codes=R.COARSE_CODES)
    if out["c"] is None:
        return out
    pairs = stage_codes("vref", coarse=out["c"])
    if any(p not in outcomes for p in pairs):
        return out
    out["vref"] = [outcomes[p] for p in pairs]
    out["v"] = R.scan_rule(out["vref"])
    return out


def next_stage(outcomes, vref_in):
    """(stage, pairs) of the search's next stage on the outcomes so far (`windows`), or (None, None)
    once every stage has run. Raises SearchEnd when a scan finds no window (the RTL's errors 12 and
    13)."""
    w = windows(outcomes, vref_in)
    if "coarse" not in w:
        return "coarse", stage_codes("coarse", vref_in)
    if w["c"] is None:
        raise SearchEnd("no coarse delay window (the RTL's error 12)")
    if "vref" not in w:
        return "vref", stage_codes("vref", coarse=w["c"])
    if w["v"] is None:
        raise SearchEnd("no Vref window (the RTL's error 13)")
    fine = stage_codes("fine", coarse=w["c"], vref=w["v"])
    if any(p not in outcomes for p in fine):
        return "fine", fine
    return None, None


class SearchEnd(Exception):
    """A scan of the search found no window."""


def mirror(outcomes, vref_in):
    """tb/rdtrain.py train_rule on the outcomes {(dly, vref): pass} of the three stages, from
    vref_in (`windows`). Raises KeyError naming a pair the stages ask that has no outcome."""
    import rdtrain as R
    w = windows(outcomes, vref_in)
    if "coarse" not in w:
        raise KeyError(next(p for p in stage_codes("coarse", vref_in) if p not in outcomes))
    if w["c"] is None:
        return None
    if "vref" not in w:
        raise KeyError(next(p for p in stage_codes("vref", coarse=w["c"]) if p not in outcomes))
    if w["v"] is None:
        return R.train_rule(w["coarse"], w["vref"], [])
    fine = [outcomes[(x, w["v"][2])] if ok else False for x, ok in R.fine_codes(w["c"][0], w["c"][1])]
    return R.train_rule(w["coarse"], w["vref"], fine)


def main():
    import runcost
    runcost.at_exit(__file__)
    say = lambda m: print(m, flush=True)  # noqa: E731
    run_dir = pathlib.Path(ln.env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    workers = int(os.environ.get("RDLANE_WORKERS", "8"))
    lane = Lane(run_dir, say)
    vref_in = int(lane.base["vref_code"])
    say(f"rdlane: corner {lane.corner}; the register's Vref code {vref_in}, the model's DQS delay code "
        f"{lane.base['dly']}; search runs of {CODE_BITS} compared bits, {workers} at a time")
    outcomes, runs, cpu_search = {}, [], 0.0

    def run_stage(name, pairs):
        nonlocal cpu_search
        todo = [p for p in dict.fromkeys(pairs) if p not in outcomes]
        folders = [run_dir / "codes" / f"d{d:02d}_v{v:02d}" for d, v in todo]
        written = lane.write_all([(f, d, v, CODE_BITS) for f, (d, v) in zip(folders, todo)], workers)
        decks = [(d, v, f) + w for (d, v), f, w in zip(todo, folders, written)]
        say(f"rdlane: stage {name}: {len(todo)} runs ({len(pairs) - len(todo)} pairs run before)")
        cpus = ngbatch.side_by_side([(lambda f=f: lane.run(f)) for _, _, f, _, _ in decks], workers)
        for (d, v, folder, sent, tstop), cpu in zip(decks, cpus):
            ok, errors, bits, shift = code_outcome(lane.waves(folder, tstop), sent, CODE_BITS, lane.vdd)
            outcomes[(d, v)] = ok
            cpu_search += cpu
            runs.append({"stage": name, "dly": d, "vref": v, "pass": ok, "errors": errors, "bits": bits,
                         "shift": shift, "cpu_s": cpu})
            say(f"rdlane: {name} dly {d:2d} vref {v:2d}: {'pass' if ok else 'fail'} ({errors} errors "
                f"in {bits} bits, shift {shift}, {cpu:.0f} CPU-s)")

    while True:
        try:
            name, pairs = next_stage(outcomes, vref_in)
        except SearchEnd as e:
            sys.exit(f"rdlane: {e}")
        if name is None:
            break
        run_stage(name, pairs)
    rule = mirror(outcomes, vref_in)
    short = [r for r in runs if r["bits"] < CODE_BITS]
    if short:
        say(f"rdlane: {len(short)} runs compared fewer than {CODE_BITS} bits (counted as fails): "
            + ", ".join(f"{r['stage']} ({r['dly']}, {r['vref']}) {r['bits']} bits, {r['errors']} errors" for r in short))

    # the outcomes for step 3 (`--rtl RUN_DIR`, the RTL on them, after this run)
    (run_dir / "rtl_in.json").write_text(json.dumps(
        {"corner": lane.corner, "vref_in": vref_in,
         "outcomes": [[d, vv, bool(p)] for (d, vv), p in sorted(outcomes.items())]}))
    dly, vref = int(rule["dly"]), int(rule["vref"][2])
    say(f"rdlane: the rule on the outcomes gives DQS delay code {dly}, Vref code {vref}")

    # 4. the judge run at the trained pair
    jfig, scan = judge(lane, run_dir / "judge", dly, vref)
    cpu_judge = jfig.pop("cpu_s_judge")
    out = {"rd_lane_dly_code": dly, "rd_lane_vref_code": vref,
           "rd_lane_coarse_first": rule["coarse"][0], "rd_lane_coarse_last": rule["coarse"][1],
           "rd_lane_dly_first": rule["first"], "rd_lane_dly_last": rule["last"],
           "rd_lane_vref_first": rule["vref"][0], "rd_lane_vref_last": rule["vref"][1],
           "rd_lane_codes_run": len(outcomes), "rd_lane_short_runs": len(short),
           **jfig,
           "model_dly_code": int(lane.choice["dly"]), "model_vref_code": int(lane.choice["vref_code"]),
           "cpu_s_search": cpu_search, "cpu_s_judge": cpu_judge,
           "cpu_s_train": lane.cpu_train}
    (run_dir / "replay.json").write_text(json.dumps(
        {"corner": lane.corner, "vref_in": vref_in, "runs": runs, "rule": rule,
         "figures": out, "scan": scan}, indent=1, default=str))
    print_figures(out)


def print_figures(out):
    for k, val in out.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")


def judge(lane, folder, dly, vref):
    """Step 4 (module text): the read lane at (dly, vref) over JUDGE_BITS compared bits in `folder`,
    read at the slicers and at the demux (exits unless they decide every compared bit alike), and
    its eye scan (`judge_figures`; exits when it fails). Returns ({rd_lane_errors, rd_lane_bits,
    rd_lane_errors_demux, rd_lane_align_shift_bits, the judge_figures, rd_lane_eye_strobes_mv,
    cpu_s_judge}, the scan)."""
    sent, tstop = lane.write(folder, dly, vref, JUDGE_BITS, TAIL_BITS)
    cpu_judge = lane.run(folder)
    w = lane.waves(folder, tstop)
    ok, errors, bits, shift = code_outcome(w, sent, JUDGE_BITS, lane.vdd)
    e_s, e_d, disagree, n_both = read_agreement(w, sent, JUDGE_BITS, lane.vdd)
    if disagree or n_both != JUDGE_BITS:
        sys.exit(f"rdlane: the judge run's decisions read at the slicers and at the demux disagree on "
                 f"{disagree} of {n_both} bits ({e_s} and {e_d} errors)")
    use_counts(JUDGE_BITS)
    try:
        e = strobe_eye_of(w, sent, lane.vdd, lane.aperture)
    except ValueError as err:
        sys.exit(f"rdlane: the judge run has no eye at the strobes: {err}")
    np.savez_compressed(pathlib.Path(folder) / "eye.npz", t=w["time"], vin=e["vin"], strobes=e["strobes"],
                        bits=e["bits"], vref=w[f"v({ln.VREF_NET})"], ui=ln.UI)
    try:
        jf = judge_figures(w["time"], e["vin"], e["strobes"], e["bits"])
    except ValueError as err:
        sys.exit(f"rdlane: the judge run's eye scan failed: {err}")
    out = {"rd_lane_errors": errors, "rd_lane_bits": bits, "rd_lane_errors_demux": e_d,
           "rd_lane_align_shift_bits": shift,
           **{k: v for k, v in jf.items() if k != "scan"},
           "rd_lane_eye_strobes_mv": 1e3 * e["eye"], "rd_lane_strobes_compared": len(e["strobes"]),
           "cpu_s_judge": cpu_judge}
    return out, jf["scan"]


def strobe_eye_of(w, sent, vdd, aperture):
    """The judge run's eye as the lane bench measures it (lane.py measure's eye, without its energy:
    the read lane has no transmit side, so its transmit blocks' supplies carry nothing): pad - vref at
    the slicers' decision instants (lane.py decision_instants: the strobes' crossings plus the
    aperture delay) after the preamble, over lane.py's counts (`use_counts`), lanemeas.strobe_eye.
    Returns strobe_eye's dict with 'vin'. Raises ValueError as they do."""
    t = w["time"]
    vin = w["v(pad_rx)"] - w[f"v({ln.VREF_NET})"]
    strobes = ln.decision_instants(t, w["v(ck_r)"], w["v(ck_f)"], vdd, aperture)
    strobes = strobes[(strobes > ln.PREAMBLE_BITS * ln.UI) & (strobes < t[-1] - ln.UI)]
    eye = lm.strobe_eye(t, vin, strobes, sent, ln.PREAMBLE_BITS, ln.COMPARED_BITS, ln.MAX_LATENCY_BITS, ln.UI)
    return dict(eye, vin=vin)


def judge_main():
    """rdlane.py --judge (module text): step 1, then the judge run at the codes the CI lane trains
    (the model's choice through the register: the lane's delay and Vref codes), no search."""
    import runcost
    runcost.at_exit(__file__)
    say = lambda m: print(m, flush=True)  # noqa: E731
    run_dir = pathlib.Path(ln.env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    lane = Lane(run_dir, say)
    dly, vref = int(lane.base["dly"]), int(lane.base["vref_code"])
    say(f"rdlane: corner {lane.corner}; the judge alone at the CI lane's trained codes: DQS delay code "
        f"{dly}, Vref code {vref}; the DRAM's drivers flat, the strobe static {STROBE_STATIC_BITS} bits "
        f"then toggling")
    jfig, scan = judge(lane, run_dir / "judge", dly, vref)
    out = {"rd_lane_dly_code": dly, "rd_lane_vref_code": vref, **jfig,
           "model_dly_code": int(lane.choice["dly"]), "model_vref_code": int(lane.choice["vref_code"]),
           "cpu_s_train": lane.cpu_train}
    (run_dir / "judge.json").write_text(json.dumps(
        {"corner": lane.corner, "figures": out, "scan": scan}, indent=1, default=str))
    print_figures(out)


def take_misses(steps, outcomes):
    """The takes of the RTL's run (benches/rdlane_rtl.py's steps: {stage: [[dly, vref, pass], ...]})
    whose pair has no outcome or whose pass differs from its outcome ({(dly, vref): pass}), as
    [(stage, step, dly, vref, pass seen, outcome or None)]. Pairs the Vref DAC's node passes through
    while the seq waits its settle are asked too (the plant answers them as fails); they fall in words
    no take compares and are not takes. Raises ValueError on a stage missing or of another length than
    the search's (32, 64, 2 FINE_N)."""
    import rdtrain as R
    want = {"coarse": len(R.COARSE_CODES), "vref": R.CODES, "fine": 2 * R.FINE_N}
    out = []
    for stage, n in want.items():
        got = steps.get(stage) if isinstance(steps, dict) else None
        if not isinstance(got, list) or len(got) != n:
            raise ValueError(f"take_misses: stage {stage} has {None if got is None else len(got)} takes, not {n}")
        for k, (d, v, p) in enumerate(got):
            o = outcomes.get((int(d), int(v)))
            if o is None or bool(o) != bool(p):
                out.append((stage, k, int(d), int(v), bool(p), o))
    return out


def rtl_verdict(rep, outcomes, rtl):
    """The RTL run `rtl` (benches/rdlane_rtl.py's output) against the read-lane run `rep` (replay.json)
    and its outcomes {(dly, vref): pass}: the figures rtl_check prints, with `misses` (take_misses)
    and `want` (the judge's pair)."""
    misses = take_misses(rtl["steps"], outcomes)
    want = (rep["figures"]["rd_lane_dly_code"], rep["figures"]["rd_lane_vref_code"])
    got = (rtl.get("dly"), rtl.get("vref"))
    agrees = bool(rtl["done"] and rtl["error"] == 0 and not misses and got == want)
    return {"rd_lane_rtl_dly_code": got[0], "rd_lane_rtl_vref_code": got[1], "rd_lane_rtl_error": rtl["error"],
            "rd_lane_rtl_take_misses": len(misses), "rd_lane_rtl_clocks": rtl["rd_cycles"],
            "rd_lane_rtl_agrees": int(agrees), "misses": misses, "want": want}


def rtl_check(run_dir):
    """Step 3 (module text) on a finished run's folder: the sequencer RTL's read training on its
    outcomes (rtl_in.json), against the pair its judge ran (replay.json). Prints
    rd_lane_rtl_dly_code, rd_lane_rtl_vref_code, rd_lane_rtl_error, rd_lane_rtl_take_misses (takes at
    a pair not run, or whose pass is not the run's; `take_misses`) and rd_lane_rtl_agrees (1 when the
    RTL wrote the judge's pair with no error and no take missed); exits non-zero otherwise."""
    import rdlane_rtl
    run_dir = pathlib.Path(run_dir)
    rep = json.loads((run_dir / "replay.json").read_text())
    rin = json.loads((run_dir / "rtl_in.json").read_text())
    outcomes = {(int(d), int(v)): bool(p) for d, v, p in rin["outcomes"]}
    rtl = rdlane_rtl.run(run_dir / "rtl_in.json", run_dir / "rtl_out.json", run_dir / "rtl")
    v = rtl_verdict(rep, outcomes, rtl)
    for k in ("rd_lane_rtl_dly_code", "rd_lane_rtl_vref_code", "rd_lane_rtl_error", "rd_lane_rtl_take_misses",
              "rd_lane_rtl_clocks", "rd_lane_rtl_agrees"):
        print(f"{k} = {v[k]}")
    if not v["rd_lane_rtl_agrees"]:
        got, misses, want = (v["rd_lane_rtl_dly_code"], v["rd_lane_rtl_vref_code"]), v["misses"], v["want"]
        sys.exit(f"rdlane: the RTL wrote {got} (error {rtl['error']}, takes missed {misses}), "
                 f"the judge ran {want}")


if __name__ == "__main__":
    sys.modules["rdlane"] = sys.modules["__main__"]
    if len(sys.argv) == 3 and sys.argv[1] == "--rtl":
        rtl_check(sys.argv[2])
    elif len(sys.argv) == 2 and sys.argv[1] == "--judge":
        judge_main()
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit(__doc__)
