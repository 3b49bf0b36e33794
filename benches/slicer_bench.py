#!/usr/bin/env python3
"""The slicer bench: the sa_slicer's input-referred offset over fixed-seed mismatch runs, before and
after the trim that the logic's search finds through the receiver's offset-calibration path.

Run by signoff as the command of [[bench]] slicer, once a corner; it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR. The kit has no mismatch models, so the bench makes its
own runs: seed s (SEEDS) is a copy of the sa_slicer with a threshold offset drawn from 12 mV sigma on
every matched device (benches/mismatch.py, instance tag "sS", seed S). Steps:

(a) the trim transfer: the offset of a slicer without mismatch at the codes NOM_CODES, interpolated
    linearly between the measured codes, minus its value at code 0;
(b) each seed's raw offset at trim code 0;
(c) the trims found by the logic on the calibration path: logic/run.py train(plant) runs the
    sequencer RTL around a plant whose r_offset_mv and f_offset_mv are the tables of two seeds (seeds
    2i+1 and 2i+2 as the rising and falling slicer), with no noise, so that each decision is the sign
    of its table at the trim under test; every trim its search visits is decided on transistors with
    the receiver in its calibration (cal = 1: rx_cal holds the slicer's input at the Vref level, as
    rx_dq does while trim_cal is 1), and the table carries that decision's sign there, the model (the
    seed's raw offset plus the transfer (a)) elsewhere; the search runs again until it visits no trim
    that was not decided on transistors (cal_trims): its last run read only transistor decisions. Its
    ZQ tables are an ideal replica (240 ohm x 64 / code), which this bench does not judge. Without noise
    the search keeps the first trim past its decisions' crossing (rtl/seq.sv: equal vote counts at its
    last pair);
(d) each seed's offset at the trim found, in mission (cal = 0), on the transistors.

The offset is the threshold of the input (the source's level less inn; inp follows the pad in mission)
at which q turns to 1, after a decision 0: in each
transient the slicer decides DECIDE_EDGE (2) times, at its clock's rising edges 1 (from the initial
state, input 300 mV below inn; q must be below 20 % of vdd just before edge 2) and 2 (input at the
level under test, switched 40 ps after edge 1), and q is read T_READ (100 ps) after edge 2, the
transient stopping just after. A bisection on the level (each input's pwl set with alter, then
tran from the same initial conditions, in one ngspice run; all slicers of a pass side by side, each
with its own input) brackets each threshold: (a) and (b) in +-WIN1_MV with N_IT1 steps (0.63 mV
brackets), (d) in +-WIN2_MV around the offset the model predicts with N_IT2 steps (0.47 mV
brackets). A bracket that reaches its window's end voids the run. The first pass measures the
clock's edges at the slicers in a transient of its own, up to 50 ps after edge 2; the later passes
are placed by those edges, and every transient checks its own edges 1 and 2 against them
(T_EDGE_TOL) and reads q at its own edge 2. A reading of q between 20 and 80 % of vdd (a level
inside the latch's metastable window, where either side keeps the bracket) is counted and printed
as a note.

Runs of seven slicers at tt (codes -31, 0 and 31 without mismatch, seeds 1 to 4 at code 0; 12
steps, 0.08 mV brackets; one tie pair for all, as the bench had it): alter gave the same brackets
as alterparam with reset; a 3 ps maximum step moved the thresholds by up to 8.5 mV (code -31) and a
1 ps step by up to 2.2 mV (code -31; 0.1 to 0.3 mV at code 0 and the seeds) against 2 ps, so the
step stays 2 ps and the figures carry its error as before. With one TIEHI and one TIELO for every
slicer's trim pins and latch clocks, the first pass's deck (33 slicers) had its hi net start at 0 V
and read 0.39 / 0.60 / 0.70 V at edges 1 / 2 / 3 and 0.62 to 0.75 V after them (vdd 0.7 V): a
threshold depended on its pass's slicer count (code -31: 93.8 mV with seven slicers, 87.8 mV with
33) and on when its decision fell (54.7 mV at edge 2). So each slicer has its own tie cells, started
at their rails, as a slicer of rx_dq has its own trim bits.

Each slicer sits as in rx_dq: its pad from a source through 40 ohm with the 200 fF pad; inn from the
Vref DAC's Thevenin stand-in (its 8.4 kohm at code 32 and its 2 pF, both spread by res_scale and
cap_scale), one each so that the slicers' kickback does not couple them; the receiver's calibration
switch rx_cal between pad, inn and the slicer's inp; rx_dq's other slicer (a sa_slicer without
mismatch at trim 0, clocked by the complementary clock through a dly_cell of its own) on the same inp
and inn; its clock from a pulse source (10 ps edges) through 100 ohm and a dly_cell of the strobe chain
(w=4 c=4, code 0) of its own; q loaded by the two rx_demux latch inputs (ser_latch d), one transparent
and one holding, as a running demux has them at any time (their clocks tied); its trim pins, rx_cal's
cal, its dly_cell's select and its latches' clocks tied to a pair of the kit's tie cells of its own;
the wire load on every net made here. A calibration decision (cal_deck) holds the pad's source at vdd
(the idle far end under the ODT) and reads q at the clock's rising edges CAL_EDGES, their majority the
decision; decks of CAL_CHUNK slicers run side by side.

Prints (every figure of a run, or none: a failed measure, edge, window or search voids the run):
    offset_mv        worst |offset after trim| over the seeds           (rows offset_trimmed, offset_wire2x)
    runs             seeds measured                                     (row offset_runs)
    raw_sigma_mv     standard deviation of the raw offsets (ddof 1)     (row mismatch_acts)
    raw_worst_mv, raw_mean_mv, trim_pos_mv, trim_neg_mv (transfer at +31 / -31 from code 0),
    trim_polarity (+1 when a positive trim raises the offset), nominal_offset_mv (code 0, no
    mismatch), model_err_max_mv (worst |offset after trim - the model's at that trim|), cal_rounds
    (the searches of (c)), cal_decisions (trims decided on the calibration path), cal_model_disagree
    (of those, the decisions whose sign the model did not give), cal_unsettled_reads (reads of q
    between 20 and 80 % of vdd on the calibration path), cpu_s,
    aperture_ps, aperture_rise_ps, aperture_fall_ps: the slicer's decision instant after its clock's
    50 % crossing, the mean of a rising and a falling step's, and each (benches/aperture.py: a
    slicer without mismatch at trim 0, its data side set up as here and its clock through a copy of the
    DQS path's end; its own ngspice run, in $SIGNOFF_DIR/aperture).
"""
import json
import os
import pathlib
import re
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import mismatch  # noqa: E402
import ngbatch  # noqa: E402

SEEDS = list(range(1, 21))
NOM_CODES = [-31, -24, -16, -15, -8, -1, 0, 1, 8, 15, 16, 24, 31]
SIGMA_V = 0.012
WIN1_MV = 160.0
N_IT1 = 9          # 320 mV / 2^9: 0.63 mV brackets
WIN2_MV = 30.0
N_IT2 = 7          # 60 mV / 2^7: 0.47 mV brackets
SETTLE_MV = -300.0
T_PER = 125e-12
T_READ = 100e-12   # q is read this long after the slicer's clock edge DECIDE_EDGE
DECIDE_EDGE = 2    # the decision under test is at the clock's rising edge 3 (the earlier ones decide 0)
T_PRE = 2e-12      # q of the decision before it is read this long before that edge
T_STEP = "1p"      # the transients' print step and maximum step
T_MAX = "2p"
T_EDGE_TOL = 3e-12 # every transient's own clock edges against the ones its input and its stop were placed by
VREF_CODE = 32
NOISE_MV = 2.0     # rms noise at the slicer input on each decision of the logic's search (the specification's)
T_CK_EDGE = 10e-12 # the clock source's 0-100 % edges
DUTY = 0.5         # the clock source's high time over its period at its 50 % crossings (--duty)
DUTY_RANGE = (0.35, 0.65)
HIGH_TOL_PS = 17.5 # the high time at the slicers may differ this much from the source's


def env(name):
    return ngbatch.env(name, "slicer_bench")


def fail(msg):
    sys.exit(f"slicer_bench: {msg}")


def trim_nets(t):
    """Tie nets of trim0..trim4, trim_sign for signed code t (-31..31): |t| binary, sign 1 for t < 0."""
    if not -31 <= t <= 31:
        raise ValueError(f"trim code {t} outside -31..31")
    mag = abs(t)
    return ["hi" if (mag >> j) & 1 else "lo" for j in range(5)] + ["hi" if t < 0 else "lo"]


def transfer(codes, offsets):
    """The trim model: 63 offsets (index t + 31) interpolated linearly between the measured codes,
    minus the value at code 0. Raises unless code 0 and both ends are measured."""
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if not np.all(np.diff(codes) > 0):
        raise ValueError("codes must rise")
    for c in (-31, 0, 31):
        if c not in codes:
            raise ValueError(f"code {c} is not measured")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is not finite")
    table = np.interp(np.arange(-31, 32), codes, offsets)
    return table - offsets[list(codes).index(0)]


def bisect_window(lo, hi, lo0, hi0, tol=1e-9):
    """The threshold of a finished bracket [lo, hi] (its middle); raises when the bracket reached
    an end of its window [lo0, hi0] (the threshold may lie outside)."""
    if not (lo0 <= lo < hi <= hi0):
        raise ValueError(f"bracket {lo}..{hi} is not inside its window {lo0}..{hi0}")
    if lo <= lo0 + tol or hi >= hi0 - tol:
        raise ValueError(f"the threshold lies at the end of its window {lo0}..{hi0} mV")
    return 0.5 * (lo + hi)


def clock_pulse(duty):
    """The clock source's line for `duty` (the high time over the period T_PER at its 50 %
    crossings, edges T_CK_EDGE, first rising edge at 20 ps): at 0.5 the pulse's flat top is 52.5 ps.
    Raises ValueError for a duty that is not a number inside DUTY_RANGE."""
    try:
        d = float(duty)
    except (TypeError, ValueError):
        raise ValueError(f"duty {duty!r} is not a number")
    if not DUTY_RANGE[0] <= d <= DUTY_RANGE[1]:
        raise ValueError(f"duty {d} outside {DUTY_RANGE[0]} to {DUTY_RANGE[1]}")
    top_ps = (d * T_PER - T_CK_EDGE) * 1e12
    return f"vck cksrc 0 pulse(0 {{vdd}} 20p 10p 10p {top_ps:.4g}p 125p)"


def fixture_lines(header, netlist, copies, duty=None):
    """The deck lines every slicer deck shares (this bench's passes, benches/aperture.py): the corner's
    header and netlist, the mismatched copies, vcm (the Vref DAC's level at VREF_CODE) with vdd and
    vcm as control-block constants (vdd_c, vcm_c), vdd, and the clock: one pulse source (10 ps
    edges, 125 ps period, first rising edge at 20 ps) through 100 ohm to net cks, which feeds every
    slicer's own dly_cell, and its complement (the partner slicers' strobe, `partner_lines`) through
    100 ohm to net cksb; each net carries its wire load. Each slicer has its own tie cells
    (`slicer_lines`). The clock's duty is `duty` (DUTY when None; `clock_pulse`)."""
    pulse = clock_pulse(DUTY if duty is None else duty)
    comp = pulse.replace("vck cksrc 0 pulse(0 {vdd} ", "vckb cksrcb 0 pulse({vdd} 0 ", 1)
    return [f'.include "{header}"', f'.include "{netlist}"', copies,
            f".param vcm={{vdd*{80 + VREF_CODE}/160}}",
            ".csparam vdd_c={vdd}", ".csparam vcm_c={vcm}",
            "vdd vdd 0 {vdd}",
            "* clock: one pulse source through 100 ohm to every slicer's own dly_cell; its complement for the partners",
            pulse, "rck cksrc cks 100", "cwcks cks 0 {wire_ff*cap_scale*1f}",
            comp, "rckb cksrcb cksb 100", "cwcksb cksb 0 {wire_ff*cap_scale*1f}"]


def slicer_lines(k, sub, code, source, cal=0, partner_ck=None):
    """Slicer k as rx_dq has it (module text): its input source vi{k} (`source` is what follows
    "vi{k} si{k} 0 ", e.g. a pwl) through 40 ohm with the 200 fF pad on pad{k}; inn{k} from the Vref
    DAC's Thevenin stand-in; the receiver's offset-calibration switch rx_cal from pad{k} and inn{k} to
    inp{k}, the slicer's positive input (`cal` 0: mission, inp{k} follows the pad; 1: calibration,
    inp{k} held at inn{k}); its own kit tie cells (nets hi{k}, lo{k}: its trim pins, rx_cal's cal, its
    dly_cell's select and its latches' clocks; one tie cell shared by 33 slicers held its hi net at 0.39
    / 0.60 / 0.70 V at the first three clock edges at tt, so each slicer's trim depended on the count
    of slicers in its deck); its clock ck{k} from cks through a dly_cell of its own; subcircuit
    `sub` with trim code `code` on its tie nets; q{k} loaded by the two rx_demux latch inputs; with
    `partner_ck` (a net), rx_dq's other slicer on the same inp{k} and inn{k}: a sa_slicer without
    mismatch at trim 0 clocked by that net, q on its wire load alone; the wire load on each net made
    here (inp{k} carries rx_cal's own). Returns the lines; the .ic entries of pad{k}, inp{k} and inn{k}
    are the caller's (they depend on its stimulus), those of the tie nets `slicer_ics`."""
    if cal not in (0, 1):
        raise ValueError(f"slicer_lines: cal must be 0 or 1, got {cal!r}")
    tn = " ".join(f"{x}{k}" for x in trim_nets(code))
    L = [f"vi{k} si{k} 0 {source}",
         f"ri{k} si{k} pad{k} 40", f"cpad{k} pad{k} 0 200f",
         f"vr{k} sr{k} 0 {{vcm}}", f"rr{k} sr{k} inn{k} {{8.4k*res_scale}}",
         f"cr{k} inn{k} 0 {{2p*cap_scale}}",
         f"xth{k} 0 vdd hi{k} TIEHIx1_ASAP7_75t_R", f"xtl{k} 0 vdd lo{k} TIELOx1_ASAP7_75t_R",
         f"xcal{k} pad{k} inn{k} {'hi' if cal else 'lo'}{k} inp{k} vdd 0 rx_cal",
         f"xck{k} cks ck{k} lo{k} vdd 0 dly_cell w=4 c=4",
         f"xs{k} inp{k} inn{k} ck{k} {tn} q{k} qb{k} vdd 0 {sub}",
         f"xla{k} q{k} hi{k} lo{k} la{k} vdd 0 ser_latch", f"xlb{k} q{k} lo{k} hi{k} lb{k} vdd 0 ser_latch"]
    nets = [f"pad{k}", f"inn{k}", f"ck{k}", f"la{k}", f"lb{k}", f"hi{k}", f"lo{k}"]
    if partner_ck is not None:
        L.append(f"xp{k} inp{k} inn{k} {partner_ck} " + " ".join([f"lo{k}"] * 6) + f" qp{k} qbp{k} vdd 0 sa_slicer")
        nets.append(f"qp{k}")
    for net in nets:
        L.append(f"cw_{net} {net} 0 {{wire_ff*cap_scale*1f}}")
    return L


def partner_lines(k):
    """The partner slicer's strobe for slicer k: from cksb (the complement of the slicers' clock)
    through a dly_cell of its own (select on lo{k}) to ckp{k}, with its wire load; pass "ckp{k}" as
    slicer_lines's partner_ck."""
    return [f"xckp{k} cksb ckp{k} lo{k} vdd 0 dly_cell w=4 c=4", f"cw_ckp{k} ckp{k} 0 {{wire_ff*cap_scale*1f}}"]


def slicer_ics(k):
    """The initial conditions of slicer k's tie nets: started at their rails."""
    return [f"v(hi{k})={{vdd}}", f"v(lo{k})=0"]


def deck(tag, insts, lo0, hi0, n_it, header, netlist, copies, edges=None):
    """An ngspice deck for one pass. insts: [(name, subckt, code)], lo0/hi0: per-instance windows (mV).
    edges: the clock's rising edges 1 to DECIDE_EDGE at the slicers (s) from an earlier pass of the
    same corner, or None for a first transient that measures them (every pass has the same clock path)."""
    n = len(insts)
    ne = DECIDE_EDGE
    L = [f"* slicer bench, {tag} pass (written by benches/slicer_bench.py)"] + \
        fixture_lines(header, netlist, copies) + [".param tsw=300e-12"]
    ic = []
    for k, (name, sub, code) in enumerate(insts):
        L += [f"* {name}: {sub}, trim code {code}"]
        L += slicer_lines(k, sub, code,
                          f"pwl(0 {{vcm+{SETTLE_MV}*1e-3}} {{tsw}} {{vcm+{SETTLE_MV}*1e-3}} "
                          f"{{tsw+10e-12}} {{vcm+{SETTLE_MV}*1e-3}})", 0, f"ckp{k}") + partner_lines(k)
        ic += [f"v(inn{k})={{vcm}}", f"v(inp{k})={{vcm+{SETTLE_MV}*1e-3}}",
               f"v(pad{k})={{vcm+{SETTLE_MV}*1e-3}}"] + slicer_ics(k)
    t_clock = f"{(ne - 1) * 125 + 90}p"   # rising edge DECIDE_EDGE at the slicers and 50 ps more
    tran0 = f"tran {T_STEP} {t_clock} 0 {T_MAX} uic"
    L += [".ic " + " ".join(ic), ".option abstol=1e-11 klu",
          "." + tran0, ".control", "set num_threads=1",
          "* every vector that outlives a tran is made here, in the const plot, and set by index",
          "let Pvh = vdd_c/2", "let Pqlo = vdd_c*0.2", "let Pqhi = vdd_c*0.8", "let Pnerr = vector(2)*0",
          f"let Plo = vector({n})", f"let Phi = vector({n})",
          f"let Ptk = vector({ne})", "let Ptstop = vector(2)*0", "let Pit = vector(2)*0",
          "let Ppwl = vector(3)*0"]
    for k in range(n):
        L += [f"let Plo[{k}] = {lo0[k]:.6f}", f"let Phi[{k}] = {hi0[k]:.6f}"]
    if edges is None:
        # phase 0: the clock edges at the slicers (one instance: every slicer has the same clock path)
        L += [tran0]
        for e in range(1, ne + 1):
            L += ["let tk = -1", f"meas tran tk when v(ck0)=$&Pvh rise={e}", f"let Ptk[{e - 1}] = tk"]
        L += ["let ta = Ptk[0]", f"let tl = Ptk[{ne - 1}]",
              "let tkf = -1", "meas tran tkf when v(ck0)=$&Pvh fall=1 td=$&ta",
              "let hi_ps = (tkf - ta)*1e12",
              f"let per = (tl - ta)/{ne - 1}*1e12",
              'echo "CLOCK_HIGH $&hi_ps"',
              f"if (ta < 0) | (tl < 0) | (tkf < 0) | (abs(per - 125) > 2) | "
              f"(abs(hi_ps - {DUTY * T_PER * 1e12:.4f}) > {HIGH_TOL_PS})",
              '  echo "ERROR: clock at the slicers: first edge $&ta s, period $&per ps, high $&hi_ps ps"',
              "  let Pnerr[0] = Pnerr[0] + 1",
              "end"]
    else:
        edges = tuple(edges)
        if not (len(edges) == ne and edges[0] > 0 and all(a < b for a, b in zip(edges, edges[1:]))):
            raise ValueError(f"deck: clock edges {edges} are not {ne} rising times")
        L += [f"let Ptk[{e}] = {t:.6e}" for e, t in enumerate(edges)]
    L += ["let ta = Ptk[0]", f"let tl = Ptk[{ne - 1}]", f"let tp = Ptk[{ne - 2}]",
          "let tsw_v = tp + 40e-12",
          f"let Ptstop[0] = tl + {T_READ} + {T_EDGE_TOL} + 1e-12",
          *[f"let ce{e} = Ptk[{e}]" for e in range(ne)],
          'echo "CLOCK ' + " ".join(f"$&ce{e}" for e in range(ne)) + '"',
          f"let Ppwl[0] = vcm_c + ({SETTLE_MV * 1e-3:.6f})", "let Ppwl[1] = tsw_v", "let Ppwl[2] = tsw_v + 10e-12",
          f"while Pit[0] < {n_it}",
          "let vs = Ppwl[0]", "let ts1 = Ppwl[1]", "let ts2 = Ppwl[2]"]
    # each input's level set on its source's pwl (alter): the circuit is loaded once, and every
    # transient starts from the same initial conditions (uic, .ic)
    for k in range(n):
        L += [f"let v = vcm_c + (Plo[{k}]+Phi[{k}])/2*1e-3",
              f"alter @vi{k}[pwl] = [ 0 $&vs $&ts1 $&vs $&ts2 $&v ]"]
    L += ["let tsp = Ptstop[0]", f"tran {T_STEP} $&tsp 0 {T_MAX} uic",
          # this transient's own clock edges: near the ones its input and its stop were placed by
          # (an earlier pass's, whose clock drove another count of slicers), and q read at its own
          "let tk1 = -1", "meas tran tk1 when v(ck0)=$&Pvh rise=1",
          "let tkl = -1", f"meas tran tkl when v(ck0)=$&Pvh rise={ne}",
          "let ta = Ptk[0]", f"let tl = Ptk[{ne - 1}]",
          f"if (tk1 < 0) | (tkl < 0) | (abs(tk1 - ta) > {T_EDGE_TOL}) | (abs(tkl - tl) > {T_EDGE_TOL})",
          '  echo "ERROR: clock edges at $&tk1, $&tkl s, the deck placed them at $&ta, $&tl s"',
          "  let Pnerr[0] = Pnerr[0] + 1", "end",
          f"let tr = tkl + {T_READ}", f"let tq0 = tkl - {T_PRE}"]
    for k in range(n):
        L += ["let qe1 = -10", f"meas tran qe1 find v(q{k}) at=$&tq0",
              "if (qe1 < -1) | (qe1 > Pqlo)", f'  echo "ERROR: slicer {k} did not decide 0 before edge {ne} (q $&qe1 V)"',
              "  let Pnerr[0] = Pnerr[0] + 1", "end",
              "let qv = -10", f"meas tran qv find v(q{k}) at=$&tr",
              "if qv < -1", f'  echo "ERROR: no q reading of slicer {k}"', "  let Pnerr[0] = Pnerr[0] + 1", "end",
              # q between 20 and 80 % of vdd at the reading: the level sat inside the latch's
              # metastable window, so either side keeps the bracket; counted and printed
              "if (qv > Pqlo) & (qv < Pqhi)", "  let Pnerr[1] = Pnerr[1] + 1",
              f'  echo "note: q of slicer {k} at $&qv V at the reading"', "end",
              f"let v = (Plo[{k}]+Phi[{k}])/2",
              "if qv > Pvh", f"  let Phi[{k}] = v", "else", f"  let Plo[{k}] = v", "end"]
    L += ["let Pit[0] = Pit[0] + 1", "end",
          "let ne = Pnerr[0]", 'echo "errors: $&ne"', "let nu = Pnerr[1]", 'echo "unsettled: $&nu"']
    for k in range(n):
        L += [f"let a = Plo[{k}]", f"let b = Phi[{k}]", f'echo "RESULT {k} $&a $&b"']
    L += ['echo "bench_complete"', "quit", ".endc", ".end", ""]
    return "\n".join(L)


def run_pass_edges(run_dir, tag, insts, lo0, hi0, n_it, header, netlist, copies, edges=None):
    """One pass (deck): returns (thresholds in mV, the clock's rising edges 1 and 2 at the slicers in s)."""
    text = deck(tag, insts, lo0, hi0, n_it, header, netlist, copies, edges)
    sp = run_dir / f"{tag}.sp"
    sp.write_text(text)
    logp = run_dir / f"{tag}.log"
    rc, out = ngbatch.run(run_dir, sp.name, logp.name)
    if rc != 0 or "bench_complete" not in out:
        fail(f"ngspice failed in the {tag} pass (exit {rc}); see {logp}")
    for bad in ("Error:", "ERROR", "imestep too small", "singular matrix", "Formula() error"):
        if bad in out:
            fail(f"ngspice reported '{bad}' in the {tag} pass; see {logp}")
    m = re.search(r"^errors: (\S+)", out, re.M)
    if not m or float(m.group(1)) != 0:
        fail(f"the {tag} pass counted failed measures; see {logp}")
    m = re.search(r"^unsettled: (\S+)", out, re.M)
    if not m:
        fail(f"the {tag} pass printed no count of unsettled readings; see {logp}")
    if float(m.group(1)) != 0:
        print(f"note: the {tag} pass read q between 20 and 80 % of vdd {int(float(m.group(1)))} times "
              f"(a level inside the latch's metastable window; see {logp})")
    m = re.search(r"^CLOCK (.*)$", out, re.M)
    try:
        got = tuple(float(x) for x in m.group(1).split())
    except (AttributeError, ValueError):
        got = ()
    if len(got) != DECIDE_EDGE:
        fail(f"the {tag} pass printed no {DECIDE_EDGE} clock edges; see {logp}")
    res = {}
    for k, a, b in re.findall(r"^RESULT (\d+) (\S+) (\S+)", out, re.M):
        res[int(k)] = (float(a), float(b))
    if sorted(res) != list(range(len(insts))):
        fail(f"the {tag} pass printed {len(res)} results for {len(insts)} slicers")
    thr = []
    for k, (name, _, code) in enumerate(insts):
        try:
            thr.append(bisect_window(res[k][0], res[k][1], lo0[k], hi0[k]))
        except ValueError as e:
            fail(f"{tag} pass, {name} at code {code}: {e}")
    m = re.search(r"^CLOCK_HIGH (\S+)$", out, re.M)
    if m:
        print(f"note: the {tag} pass's clock at the slicers is high {float(m.group(1)):.2f} ps of 125 "
              f"(source duty {DUTY:.3f})")
    elif edges is None:
        fail(f"the {tag} pass printed no clock high time; see {logp}")
    return thr, got


def run_pass(run_dir, tag, insts, lo0, hi0, n_it, header, netlist, copies, edges=None):
    """One pass: the thresholds (mV) of insts, each bracketed in its window by n_it bisection steps."""
    return run_pass_edges(run_dir, tag, insts, lo0, hi0, n_it, header, netlist, copies, edges)[0]


# ---- The trim through the receiver's calibration path: decisions with cal = 1

#: the calibration decks: the rising clock edges at the slicers whose decisions are read (each decision
#: their majority, as rtl/seq.sv takes the majority of its votes), the slicers a deck holds (decks run
#: side by side, CAL_WORKERS at a time), and the rounds of the logic's search (`cal_trims`)
CAL_EDGES = (3, 4, 5)
CAL_CHUNK = 40
CAL_WORKERS = 4
CAL_MAX_ROUNDS = 6


def cal_deck(tag, insts, header, netlist, copies):
    """One calibration deck: each of insts [(name, subckt, code)] a slicer as slicer_lines has it with
    cal = 1 (rx_cal holds inp{k} at inn{k}, the Vref level) and its partner, its pad's source at vdd
    (the idle far end under the ODT: the pad at the ODT's rail, cut off by the series gate). From the
    initial state (uic: inp{k} and inn{k} at vcm, pad{k} at vdd, the ties at their rails) the slicers
    decide at every rising edge of their clock; q{k} is read T_READ after each rising edge of
    CAL_EDGES, measured on ck0 (every slicer's clock path is the same). Prints "CALEDGE e t" for each
    edge, "CALQ k e v" for each read, the count of failed measures ("errors: n") and "cal_complete"."""
    n = len(insts)
    t_stop = (max(CAL_EDGES) - 1) * 125 + 90 + T_READ * 1e12 + 20
    L = [f"* slicer bench, calibration decisions {tag} (written by benches/slicer_bench.py)"] + \
        fixture_lines(header, netlist, copies)
    ic = []
    for k, (name, sub, code) in enumerate(insts):
        L += [f"* {name}: {sub}, trim code {code}, cal = 1"]
        L += slicer_lines(k, sub, code, "{vdd}", 1, f"ckp{k}") + partner_lines(k)
        ic += [f"v(inn{k})={{vcm}}", f"v(inp{k})={{vcm}}", f"v(pad{k})={{vdd}}"] + slicer_ics(k)
    L += [".ic " + " ".join(ic), ".option abstol=1e-11 klu", ".control", "set num_threads=1",
          f"tran {T_STEP} {t_stop:.0f}p 0 {T_MAX} uic", "let Pvh = vdd_c/2", "let Pnerr = vector(2)*0"]
    for e in CAL_EDGES:
        L += [f"let tk{e} = -1", f"meas tran tk{e} when v(ck0)=$&Pvh rise={e}",
              f"if tk{e} < 0", f'  echo "ERROR: no clock edge {e}"', "  let Pnerr[0] = Pnerr[0] + 1", "end",
              f"let tr{e} = tk{e} + {T_READ}", f'echo "CALEDGE {e} $&tk{e}"']
        for k in range(n):
            L += ["let qv = -10", f"meas tran qv find v(q{k}) at=$&tr{e}",
                  "if qv < -1", f'  echo "ERROR: no q reading of slicer {k} at edge {e}"',
                  "  let Pnerr[0] = Pnerr[0] + 1", "end", f'echo "CALQ {k} {e} $&qv"']
    L += ["let ne = Pnerr[0]", 'echo "errors: $&ne"', 'echo "cal_complete"', "quit", ".endc", ".end", ""]
    return "\n".join(L)


def parse_cal(text, n, vdd):
    """(decisions, unsettled) of a calibration deck's log for n slicers: decisions [q of slicer k: 1
    when the majority of its CAL_EDGES reads lies above vdd / 2 (its offset below zero, rtl/seq.sv's
    sense)], unsettled the count of reads between 20 and 80 % of vdd (a level inside the latch's
    metastable window, taken by vdd / 2 as a synchroniser would take it either way). Raises ValueError
    on a missing end line, a failed measure, a read missing, doubled or not a number, or an edge
    missing or out of order."""
    if "cal_complete" not in text:
        raise ValueError("the calibration run did not reach its end line")
    m = re.search(r"^errors: (\S+)", text, re.M)
    if not m or float(m.group(1)) != 0:
        raise ValueError("the calibration run counted failed measures")
    edges = {}
    reads = {}
    for line in text.splitlines():
        f = line.split()
        if f[:1] == ["CALEDGE"] or f[:1] == ["CALQ"]:
            try:
                vals = [int(f[1])] + [float(x) for x in f[2:]]
                if len(f) != (3 if f[0] == "CALEDGE" else 4):
                    raise ValueError
            except ValueError:
                raise ValueError(f"a calibration line that does not parse: {line!r}")
            if not all(np.isfinite(vals)):
                raise ValueError(f"a calibration line that is not finite: {line!r}")
            if f[0] == "CALEDGE":
                edges[int(f[1])] = vals[1]
            else:
                key = (int(f[1]), int(vals[1]))
                if key in reads:
                    raise ValueError(f"calibration read {key} printed twice")
                reads[key] = vals[2]
    if sorted(edges) != sorted(CAL_EDGES) or not all(
            edges[a] < edges[b] for a, b in zip(CAL_EDGES, CAL_EDGES[1:])):
        raise ValueError(f"calibration edges {edges} are not the rising edges {CAL_EDGES} in order")
    out, unsettled = [], 0
    for k in range(n):
        vals = []
        for e in CAL_EDGES:
            if (k, e) not in reads:
                raise ValueError(f"no calibration read of slicer {k} at edge {e}")
            vals.append(reads[(k, e)])
        unsettled += sum(0.2 * vdd < v < 0.8 * vdd for v in vals)
        out.append(int(sum(v > vdd / 2 for v in vals) > len(vals) // 2))
    if len(reads) != n * len(CAL_EDGES):
        raise ValueError(f"{len(reads)} calibration reads for {n} slicers")
    return out, unsettled


def cal_decide(run_dir, tag, insts, header, netlist, copies, vdd, workers=CAL_WORKERS):
    """The calibration decisions of insts [(name, subckt, code)]: decks of CAL_CHUNK slicers each,
    side by side, each in a folder of its own (run_dir/TAG_J); returns (decisions in the order of insts,
    unsettled reads). Exits on a failed run."""
    chunks = [insts[i:i + CAL_CHUNK] for i in range(0, len(insts), CAL_CHUNK)]

    def one(j, part):
        def go():
            name = f"{tag}_{j}"
            d = pathlib.Path(run_dir) / name
            d.mkdir(parents=True, exist_ok=True)
            (d / f"{name}.sp").write_text(cal_deck(name, part, header, netlist, copies))
            rc, out = ngbatch.run(d, f"{name}.sp", f"{name}.log")
            if rc != 0:
                raise RuntimeError(f"ngspice failed in the calibration run {name} (exit {rc}); see {d / (name + '.log')}")
            for bad in ("Error:", "ERROR", "imestep too small", "singular matrix"):
                if bad in out:
                    raise RuntimeError(f"ngspice reported '{bad}' in the calibration run {name}")
            try:
                return parse_cal(out, len(part), vdd)
            except ValueError as e:
                raise RuntimeError(f"{name}: {e}")
        return go
    try:
        res = ngbatch.side_by_side([one(j, c) for j, c in enumerate(chunks)], workers)
    except RuntimeError as e:
        fail(str(e))
    return [q for qs, _ in res for q in qs], sum(u for _, u in res)


def sign_table(model_row, known):
    """A plant table for the logic's search without noise (63 offsets, mV, trims -31..31): the model's
    offset at each trim, but at each trim of `known` {trim: q} the sign that the calibration decision
    gave (q = 1: below zero), with the model's magnitude (at least 0.05 mV)."""
    out = []
    for t in range(-31, 32):
        v = float(model_row[t + 31])
        if t in known:
            mag = max(abs(v), 0.05)
            v = -mag if known[t] else mag
        out.append(v)
    return out


def visited(trace, side):
    """The trims the trim search of slicer `side` ('r' rising, phase 4; 'f' falling, phase 5) put on its
    output, from the trainer's trace (logic/run.py): every code it decided on."""
    phase, key = {"r": (4, "trim_r"), "f": (5, "trim_f")}[side]
    return sorted({row[key] for row in trace if row["phase"] == phase})


def cal_trims(train, model, run_dir, header, netlist, copies, vdd, seeds=None):
    """The logic's trim search made on the calibration path (module text): rounds of the sequencer's
    search (train, no noise, with its trace) on each pair of seeds, on tables whose every trim decided
    so far carries its calibration decision's sign (sign_table) and the model elsewhere; the trims it
    visited that were not decided yet are decided on transistors (cal_decide, every seed's new trims
    side by side), and the search runs again, until a round visits no new trim: that round's search
    read only transistor decisions. Returns (trims {seed: t}, rounds, decisions made, {seed: {t: q}},
    unsettled reads). A search that does not end done with error 0 is noted, its trims the last good
    ones; exits when CAL_MAX_ROUNDS rounds do not settle."""
    seeds = SEEDS if seeds is None else list(seeds)
    known = {s: {} for s in seeds}
    made = unsettled = 0
    for rnd in range(1, CAL_MAX_ROUNDS + 1):
        tables = {s: sign_table(model[s], known[s]) for s in seeds}
        found, seen = search(train, tables, f"c{rnd}", run_dir, seeds, noise_mv=0.0, trace=True)
        new = [(s, t) for s in seeds for t in seen[s] if t not in known[s]]
        print(f"calibration round {rnd}: {len(new)} new trims decided on transistors")
        if not new:
            return found, rnd, made, known, unsettled
        insts = [(f"s{s}_t{t}", f"sa_slicer_s{s}", t) for s, t in new]
        qs, u = cal_decide(run_dir, f"cal{rnd}", insts, header, netlist, copies, vdd)
        unsettled += u
        made += len(new)
        for (s, t), q in zip(new, qs):
            known[s][t] = q
    fail(f"the logic's search on the calibration path did not settle in {CAL_MAX_ROUNDS} rounds")


def zq_plant():
    rep = [1e9] + [240.0 * 64 / c for c in range(1, 128)]
    return {"ref_ohm": 240.0, "pu_rep_ohm": rep, "pd_rep_ohm": list(rep), "cmp_offset_mv": 0.0}


def get_train():
    try:
        sys.path.insert(0, str(ROOT))
        from logic.run import train  # noqa: E402
    except ImportError as e:
        fail(f"the logic's trainer logic/run.py cannot be imported ({e})")
    return train


def search(train, tables, tag, run_dir, seeds=None, noise_mv=NOISE_MV, trace=False):
    """The logic's trim search on each pair of seeds (seeds 2i+1 and 2i+2 of SEEDS as the rising and
    the falling slicer): train (logic/run.py's) runs the sequencer around a plant whose slicer tables
    are tables[seed] (63 offsets, mV, at trims -31..31), with noise_mv rms on every decision from the
    trainer's generator seeded with the pair's rising seed. Returns {seed: trim}, and with `trace`
    also {seed: the trims its search visited} (visited, from the trainer's trace). A search that does
    not end done with error 0 is noted, and its trims are the last good ones the trainer returns."""
    seeds = SEEDS if seeds is None else list(seeds)
    if len(seeds) % 2:
        raise ValueError(f"search: seeds come in pairs, got {len(seeds)}")
    found, seen = {}, {}
    for i in range(0, len(seeds), 2):
        sr, sf = seeds[i], seeds[i + 1]
        plant = {"zq": zq_plant(), "vddq": float(os.environ.get("SIGNOFF_VDD", "0.7")),
                 "slicer": {"r_offset_mv": [float(x) for x in tables[sr]],
                            "f_offset_mv": [float(x) for x in tables[sf]],
                            "noise_mv": float(noise_mv), "seed": int(sr)}}
        wd = run_dir / f"train_{tag}_{sr}_{sf}"
        r = train(plant, workdir=wd, trace=True) if trace else train(plant, workdir=wd)
        if not r["done"] or r["error"] != 0:
            print(f"note: the logic's search on seeds {sr}/{sf} ({tag}) ended with error {r['error']}; "
                  f"its trims stay at the last good ones ({r['trim_r']}, {r['trim_f']})")
        found[sr], found[sf] = int(r["trim_r"]), int(r["trim_f"])
        if trace:
            seen[sr], seen[sf] = visited(r["trace"], "r"), visited(r["trace"], "f")
    return (found, seen) if trace else found


def worst_offset(after):
    """The worst |offset after trim| over the seeds (mV; rows offset_trimmed, offset_wire2x). Raises
    ValueError when there is no offset or one is not finite."""
    a = np.asarray(after, dtype=float)
    if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError("worst_offset: needs finite offsets, at least one")
    return float(np.max(np.abs(a)))


def main(argv=None):
    import argparse
    global DUTY
    ap_ = argparse.ArgumentParser(description="the slicer bench (run by signoff)")
    ap_.add_argument("--duty", default=str(DUTY),
                     help="the clock's high time over its period (default 0.5; the lane's strobes read 0.52 to 0.585)")
    args = ap_.parse_args(argv)
    try:
        clock_pulse(args.duty)
    except ValueError as e:
        fail(f"--duty: {e}")
    DUTY = float(args.duty)
    print(f"clock duty: {DUTY:.3f} (low time {(1 - DUTY) * T_PER * 1e12:.1f} ps)")
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    run_dir = pathlib.Path(env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    train = get_train()
    net_text = pathlib.Path(netlist).read_text()
    copies, draws = [], {}
    for s in SEEDS:
        text, d = mismatch.apply(net_text, "sa_slicer", f"s{s}", s, SIGMA_V)
        copies.append(text)
        draws[s] = d
    copies = "\n".join(copies)
    (run_dir / "draws.json").write_text(json.dumps({f"s{s}": d for s, d in draws.items()}, indent=1))

    # pass 1: (a) the transfer without mismatch, (b) every seed's raw offset at code 0
    insts = [(f"nominal{c}", "sa_slicer", c) for c in NOM_CODES] + \
            [(f"s{s}", f"sa_slicer_s{s}", 0) for s in SEEDS]
    lo0 = [-WIN1_MV] * len(insts)
    hi0 = [WIN1_MV] * len(insts)
    thr1, edges = run_pass_edges(run_dir, "pass1", insts, lo0, hi0, N_IT1, header, netlist, copies)
    nom = thr1[:len(NOM_CODES)]
    raw = np.array(thr1[len(NOM_CODES):])
    tr = transfer(NOM_CODES, nom)
    if not np.all(np.diff(nom) != 0):
        fail("the trim transfer has two equal measured codes")
    pol = 1 if nom[-1] > nom[0] else -1
    if not np.all(np.sign(np.diff(nom)) == pol):
        fail(f"the trim transfer is not monotonic over the measured codes: {nom}")

    # (c) the logic's search on each pair of seeds, its decisions on the calibration path
    vdd = float(env("SIGNOFF_VDD"))
    model = {s: raw[i] + tr for i, s in enumerate(SEEDS)}
    trims, rounds, ncal, known, unsettled = cal_trims(train, model, run_dir, header, netlist, copies, vdd)
    disagree = sum(int(q) != int(model[s][t + 31] < 0) for s in SEEDS for t, q in known[s].items())
    # (d) the offset at the trims found, in mission (cal = 0), on transistors
    pred = np.array([model[s][trims[s] + 31] for s in SEEDS])
    insts2 = [(f"s{s}", f"sa_slicer_s{s}", trims[s]) for s in SEEDS]
    after = np.array(run_pass_edges(run_dir, "pass2", insts2, list(pred - WIN2_MV), list(pred + WIN2_MV),
                                    N_IT2, header, netlist, copies, edges)[0])

    print("seed  raw_mV  trim  model_mV  after_mV  calibration decisions (trim: q)")
    for i, s in enumerate(SEEDS):
        dec = " ".join(f"{t}:{q}" for t, q in sorted(known[s].items()))
        print(f"{s:4d} {raw[i]:8.2f} {trims[s]:5d} {pred[i]:9.2f} {after[i]:9.2f}  {dec}")
    print("nominal transfer (code: offset mV): " +
          ", ".join(f"{c}: {v:.2f}" for c, v in zip(NOM_CODES, nom)))
    import aperture
    try:
        ap = aperture.measure(run_dir / "aperture", header, netlist, vdd)
    except aperture.ApertureError as e:
        fail(f"the aperture delay: {e}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        worst = worst_offset(after)
    except ValueError as e:
        fail(str(e))
    figures = {
        "offset_mv": worst,
        "runs": len(SEEDS),
        "raw_sigma_mv": float(np.std(raw, ddof=1)),
        "raw_worst_mv": float(np.max(np.abs(raw))),
        "raw_mean_mv": float(np.mean(raw)),
        "trim_pos_mv": float(tr[62]),
        "trim_neg_mv": float(-tr[0]),
        "trim_polarity": pol,
        "nominal_offset_mv": float(nom[NOM_CODES.index(0)]),
        "model_err_max_mv": float(np.max(np.abs(after - pred))),
        "cal_rounds": rounds,
        "cal_decisions": ncal,
        "cal_model_disagree": disagree,
        "cal_unsettled_reads": unsettled,
        "cpu_s": cpu.ru_utime + cpu.ru_stime,
        "aperture_ps": ap["aperture_s"] * 1e12,
        "aperture_rise_ps": ap["aperture_rise_s"] * 1e12,
        "aperture_fall_ps": ap["aperture_fall_s"] * 1e12,
    }
    for k, v in figures.items():
        if not np.isfinite(v):
            fail(f"{k} is not finite")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
