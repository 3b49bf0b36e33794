#!/usr/bin/env python3
"""The rx_demux bench: the 1:8 demux clocked by the DQS path, fed by real slicers, with a swept
slicer launch delay and a swept ck_f phase.

Run by signoff as the command of [[bench]] rx_demux. The circuit is benches/rx_demux_tb.sp: the
DQS path (spice/dqs_path.sp, the lane's delay code) from a differential DQS source through the POD
source network; one sa_slicer clock load on each strobe (the lane's rx_dq slicers); the data q_r and
q_f from two more sa_slicers clocked by bench clocks; the demux loaded by the des8to16 input
stand-ins. This script writes the stimulus, runs ngspice twice with one thread, and prints

    errors, bits        wrong and compared bits among those whose launch delay lies in
                        LAUNCH_REQ (20 .. 80 ps), over both phase ramps
    launch_min_ps       the passing launch-delay window's ends: the lowest and highest launch delay
    launch_max_ps       of the run of correct bits around LAUNCH_REQ, in the worse of the two ramps
    phase_lo_ps         mean ck_f - ck_r phase in ramp A and in ramp B (they bracket 62.5 +- 5 ps)
    phase_hi_ps
    ck2_duty_pct        ck2_rx high time over its period, mean over the compared words
    energy_fj_bit       rx_demux supply energy over the compared words, per 16 Gb/s bit

and some figures that explain them. Definitions:

- Launch delay L of a bit: its q_r (q_f) 50 % crossing minus the 50 % rising crossing of its strobe
  ck_r (ck_f) at the demux pins; for a bit equal to the one before it (no crossing), the slicer's
  clock crossing plus the slicer's mean clock-to-q of the run.
- The strobes: DQS source rising edge m (dqs_t) gives ck_r edge m, its falling edge (dqs_c rising)
  ck_f edge m. q_r bit m is decided by slicer xsr at its clock edge m, placed so that L follows the
  ramp; likewise q_f.
- Ramp A: L rises (RAMP_A, one value a DQS period) with the DQS duty set so that ck_f's phase is
  PHASE_TEST[0] (below 57.5 ps); ramp B: L falls back (RAMP_B) at PHASE_TEST[1] (above 67.5 ps).
  A bit whose launch delay sits beyond the window is lost, whatever its neighbours, so each ramp
  shows errors at both of its ends and a run of correct bits between them: the window. Its ends have
  the resolution of the ramp's steps (5 ps in A, 10 ps in B), and an end is read on a bit that can show its failure: the low end on a bit
  that differs from the next bit of its stream (a hold failure takes the next bit), the high end on a
  bit that differs from the one before (a setup failure keeps the previous bit).
- Calibration: a first, short run (alternating bits) measures the strobe paths and the slicers'
  clock-to-q at the corner, and the ck_f phase at four DQS duties; the main run's slicer clocks
  and DQS duty are placed from those figures, and every launch delay and phase printed is measured
  in the main run itself.

The run is void (exit non-zero) when ngspice fails, an edge count is short, a slicer decides a bit
wrong (a bench fault, not the demux's), a ramp's window reaches the ramp's end (the end is then not
measured), or the phases do not bracket 62.5 +- 5 ps.
"""
import pathlib
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import lane  # noqa: E402
import lanemeas as lm  # noqa: E402
import ngbatch  # noqa: E402

T_PER = 125e-12          # DQS period (8 GHz strobes, 16 Gb/s)
UI = T_PER / 2
T0 = 450e-12             # end of the DQS preamble (dqs_t low): first rising source edge starts here
T_EDGE_DQS = 15e-12      # DQS source edges (as benches/dqs_path_tb.sp)
T_EDGE = 8e-12           # slicer clock and data source edges
T_HIGH_SCK = 50e-12      # slicer clock high time (source), so that the low (precharge) phase stays
                         # at least 60 ps when the ramp shortens the period by 10 ps
# Launch delays, one a DQS period. Ramp A (ck_f phase below 57.5 ps) rises in 5 ps steps across both
# window ends (the lower end sits below 0: the first latch closes at the next strobe edge, so a bit may
# leave the slicer before its own strobe) and in 10 ps steps between them; ramp B (phase above 67.5 ps)
# falls back in 10 ps steps (a longer step would shorten the slicer clock's low phase below 60 ps).
# Lengths: both runs take 527 CPU-s at ss, 562 at tt, 576 at ff (cpu_s; this machine, shared).
RAMP_A = np.concatenate([np.arange(-35, -4, 5), np.arange(5, 86, 10), np.arange(95, 131, 5)]) * 1e-12
RAMP_B = np.arange(130, -31, -10) * 1e-12
LAUNCH_REQ = (20e-12, 80e-12)
PHASE_TEST = (56e-12, 69e-12)       # 1.5 ps beyond 62.5 -+ 5 ps
N_EXTRA = 2              # DQS periods after the last counted one
N_TAIL = 9               # periods after ramp B: the demux's latency (strobes must go on to the last read)
# Calibration run: N_START periods, then CAL_SEG periods at each DQS source duty of CAL_DUTY; the
# last two periods of each segment are measured (the first one after a duty change is not settled).
# The ck_f phase is far from linear in the DQS duty (at ss 52 ps at duty 0.47 and 0.48, 72 ps at 0.53),
# so the duties that give the test phases are interpolated between four measured points. A duty of
# 0.44 loses the ck_r pulses at ss with doubled wires (the chain shortens the high phase to nothing).
CAL_DUTY = (0.465, 0.49, 0.51, 0.535)
CAL_SEG = 3
N_START = 2              # DQS periods at 50 % duty that open both runs (not compared)
N_CAL = N_START + CAL_SEG * len(CAL_DUTY)
MID = (0e-12, 90e-12)    # launch delays between these carry PRBS data; outside, each stream alternates
DATA_SEED = 0x7F
K_GUESS = 60e-12         # calibration slicer clock: this long after the DQS source edge, minus path


def env(name):
    return ngbatch.env(name, "rx_demux_tb")


def fail(msg):
    sys.exit(f"rx_demux_tb: {msg}")


def dqs_edges(duties):
    """Source times of the DQS rising (dqs_t) and falling edges, one pair per period (ramp starts)."""
    rise = T0 + T_PER * np.arange(len(duties))
    fall = rise + np.asarray(duties) * T_PER
    return rise, fall


def clock_pwl(rise, high, t_edge, vdd):
    """Corner points of a clock whose rising edges start at the times `rise` (each high for `high`)."""
    t, v = [], []
    for s in rise:
        t += [s, s + t_edge, s + high, s + high + t_edge]
        v += [0.0, vdd, vdd, 0.0]
    return np.array(t), np.array(v)


def data_pwl(bits, changes, t_edge, vdd):
    """Corner points of an NRZ line that takes bits[m] at changes[m] (edge centred there)."""
    t, v = [], []
    lvl = [0.0, vdd]
    for m in range(1, len(bits)):
        if bits[m] != bits[m - 1]:
            t += [changes[m] - t_edge / 2, changes[m] + t_edge / 2]
            v += [lvl[bits[m - 1]], lvl[bits[m]]]
    if not t:
        return np.array([0.0]), np.array([lvl[bits[0]]])
    return np.array(t), np.array(v)


def stimulus(duties, sck_r, sck_f, bits_r, bits_f, vdd):
    # DQS runs N_EXTRA periods beyond the counted ones, so that the last counted strobe edge is
    # followed by more DQS edges, as in a burst
    rise, fall = dqs_edges(list(duties) + [duties[-1]] * N_EXTRA)
    lines = ["* ---- bench stimulus (written by benches/rx_demux_tb.py)"]
    # dqs_t: low in the preamble, then high from each rise to its fall; dqs_c the complement
    tp, vp, tn, vn = [], [], [], []
    for r, f in zip(rise, fall):
        tp += [r, r + T_EDGE_DQS, f, f + T_EDGE_DQS]
        vp += [0.0, vdd, vdd, 0.0]
        tn += [r, r + T_EDGE_DQS, f, f + T_EDGE_DQS]
        vn += [vdd, 0.0, 0.0, vdd]
    lines.append(lm.bsource_pwl("dqsp", "dqsp_src", "0", np.array(tp), np.array(vp)))
    lines.append(lm.bsource_pwl("dqsn", "dqsn_src", "0", np.array(tn), np.array(vn)))
    for name, edges in (("sckr", sck_r), ("sckf", sck_f)):
        t, v = clock_pwl(edges, T_HIGH_SCK, T_EDGE, vdd)
        lines.append(lm.bsource_pwl(name, f"{name}_src", "0", t, v))
    # each slicer's input changes half a period before its decision
    for name, edges, bits in (("dr", sck_r, bits_r), ("df", sck_f, bits_f)):
        t, v = data_pwl(bits, np.asarray(edges) - UI, T_EDGE, vdd)
        lines.append(lm.bsource_pwl(name, f"{name}_src", "0", t, v))
    dly = lane.codes()["dly"]           # the lane's delay code at this corner ($SIGNOFF_CORNER)
    for i in range(6):
        lines.append(f"rdly{i} dly{i} {'hi' if (dly >> i) & 1 else 'lo'} 1")
    return "\n".join(lines)


SAVED = ["dqs_t", "dqs_c", "ck_r", "ck_f", "sck_r", "sck_f", "q_r", "q_f", "ck2_rx"] + \
        [f"b{k}" for k in range(8)]


def run(run_dir, tag, stim, tstop):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    inc = [header, netlist, str(ROOT / "spice" / "dqs_path.sp"), str(ROOT / "spice" / "rx_demux.sp"),
           str(HERE / "rx_demux_tb.sp")]
    saves = " ".join(f"v({n})" for n in SAVED) + " i(vdut)"
    text = "\n".join(
        [f"* rx_demux bench, {tag} run (written by benches/rx_demux_tb.py)"]
        + [f'.include "{p}"' for p in inc]
        + [stim,
           ".ic v(xdut.xd4.s)=0 v(xdut.xd2.s)=0",
           # abstol 10 pA: the static kit cells otherwise hold the step near 1 fs (docs/failures.md)
           ".option abstol=1e-11 klu",
           f".tran 0.5p {tstop:.5e} 0 1.25p uic",
           ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
           f"save {saves}", "run", f"wrdata {tag}.dat {saves}", "echo run_complete", "quit",
           ".endc", ".end", ""])
    (run_dir / f"{tag}.sp").write_text(text)
    rc, log_text = ngbatch.run(run_dir, f"{tag}.sp", f"{tag}.log")
    if rc != 0 or "run_complete" not in log_text:
        fail(f"ngspice failed in the {tag} run (exit {rc}); see {run_dir / (tag + '.log')}")
    for bad in ("Error:", "imestep too small", "singular matrix"):
        if bad in log_text:
            fail(f"ngspice reported '{bad}' in the {tag} run")
    w = lm.read_wrdata(run_dir / f"{tag}.dat", [f"v({n})" for n in SAVED] + ["i(vdut)"])
    if w["time"][-1] < 0.999 * tstop:
        fail(f"the {tag} run ended early at {w['time'][-1]:.4e} s")
    return w


def strobe_edges(w, net, n_total, vdd):
    """The rising crossing of a strobe for each of the n_total DQS periods (NaN where none).

    Every rising crossing after the preamble belongs to one DQS period, and the run lasts until the
    last period's edge is out; at ss the first pulse after the static preamble makes no strobe edge
    (the receiver does not follow its first, shortened swing), so the edges are counted from the
    last one back: the missing ones (at most N_START) are the first periods'."""
    c = lm.crossings(w["time"], w[f"v({net})"], vdd / 2, "rise")
    c = c[c > T0]
    lost = n_total - len(c)
    if not 0 <= lost <= N_START:
        fail(f"{net}: {len(c)} rising edges after the preamble for {n_total} DQS periods")
    if np.any(np.abs(np.diff(c) - T_PER) > 0.3 * T_PER):
        fail(f"{net}: an edge spacing is far from the DQS period")
    return np.concatenate([np.full(lost, np.nan), c]), lost


def launch(w, q, sck, strobe, bits, vdd):
    """Per bit: the launch delay at the demux pins, and whether the slicer's q held the bit."""
    t = w["time"]
    n = len(strobe)
    if len(bits) != n:
        fail(f"{q}: {len(bits)} bits for {n} strobe edges")
    ck = lm.crossings(t, w[f"v({sck})"], vdd / 2, "rise")
    ck = ck[ck > T0 - T_PER]
    if len(ck) < n:
        fail(f"{sck}: {len(ck)} rising edges, {n} needed")
    ck = ck[:n]
    qc = np.sort(np.concatenate([lm.crossings(t, w[f"v({q})"], vdd / 2, e) for e in ("rise", "fall")]))
    tq = np.full(n, np.nan)
    for m in range(1, n):
        if bits[m] != bits[m - 1]:
            near = qc[(qc > ck[m]) & (qc < ck[m] + 0.8 * T_PER)]
            if len(near) != 1:
                fail(f"{q}: bit {m} made {len(near)} crossings after its slicer clock (one expected)")
            tq[m] = near[0]
    have = ~np.isnan(tq)
    if have.sum() < 3:
        fail(f"{q}: too few transitions to measure the slicer's clock-to-q")
    tcq = float(np.mean(tq[have] - ck[have]))
    tq[~have] = ck[~have] + tcq
    # the slicer's decision, read just before its next decision
    after = np.minimum(ck + 0.9 * T_PER, t[-1])
    held = (lm.sample(t, w[f"v({q})"], after) > vdd / 2).astype(np.uint8)
    return tq - strobe, tcq, held


def calibrate(run_dir, vdd):
    """Strobe paths, slicer clock-to-q and the ck_f phase at the CAL_DUTY duties, from a short run.

    Returns (k_r, k_f, duty_for, path): the slicer clock source offsets K as functions of the DQS
    duty (the source edge that gives a launch delay L is the DQS source edge + K + L), the DQS duty
    that gives a ck_f phase (piecewise linear between the measured points), and the DQS source to
    ck_r delay."""
    duties = np.array([0.5] * N_START + [d for d in CAL_DUTY for _ in range(CAL_SEG)])
    rise, fall = dqs_edges(duties)
    bits = np.arange(N_CAL) % 2
    # a first guess of the strobe path: the slicer clocks only need to land somewhere in the period
    sck_r = rise + K_GUESS + 200e-12
    sck_f = fall + K_GUESS + 200e-12
    # until the last DQS period's strobe edge is out (the DQS path takes about 330 ps at ss)
    tstop = T0 + (N_CAL + N_EXTRA - 1) * T_PER + 650e-12
    w = run(run_dir, "cal", stimulus(duties, sck_r, sck_f, bits, bits, vdd), tstop)
    er, lost_r = strobe_edges(w, "ck_r", N_CAL + N_EXTRA, vdd)
    ef, lost_f = strobe_edges(w, "ck_f", N_CAL + N_EXTRA, vdd)
    er, ef = er[:N_CAL], ef[:N_CAL]
    lr, _, _ = launch(w, "q_r", "sck_r", er, bits, vdd)
    lf, _, _ = launch(w, "q_f", "sck_f", ef, bits, vdd)
    seg = [slice(N_START + CAL_SEG * (i + 1) - 2, N_START + CAL_SEG * (i + 1))
           for i in range(len(CAL_DUTY))]
    k_r = np.array([K_GUESS + 200e-12 - float(np.mean(lr[k])) for k in seg])
    k_f = np.array([K_GUESS + 200e-12 - float(np.mean(lf[k])) for k in seg])
    ph = np.array([float(np.mean(ef[k] - er[k])) for k in seg])
    if np.any(np.diff(ph) <= 0):
        fail(f"the ck_f phase does not grow with the DQS duty: {np.round(ph * 1e12, 2)} ps")
    for p in PHASE_TEST:
        if not ph[0] < p < ph[-1]:
            fail(f"the calibration's phases {np.round(ph * 1e12, 2)} ps do not span {p*1e12:.1f} ps")
    duty = np.array(CAL_DUTY)
    return (lambda d: np.interp(d, duty, k_r), lambda d: np.interp(d, duty, k_f),
            lambda p: float(np.interp(p, ph, duty)), float(np.nanmean(er - rise[:N_CAL])), (lost_r, lost_f))


def window(idx, lval, ok, hold_s, setup_s, name):
    """Low and high end of the run of correct bits (in time order idx) around LAUNCH_REQ."""
    if not len(lval) == len(ok) == len(hold_s) == len(setup_s):
        fail(f"ramp {name}: launch delays, results and sensitivities differ in length")
    if not np.all(np.isfinite(lval[idx])):
        fail(f"ramp {name}: a launch delay is not a number")
    mid = 0.5 * (LAUNCH_REQ[0] + LAUNCH_REQ[1])
    c = int(np.argmin(np.abs(lval[idx] - mid)))
    if not ok[idx[c]]:
        return np.nan, np.nan
    a = c
    while a > 0 and ok[idx[a - 1]]:
        a -= 1
    b = c
    while b < len(idx) - 1 and ok[idx[b + 1]]:
        b += 1
    if a == 0 or b == len(idx) - 1:
        fail(f"ramp {name}: the window reaches the ramp's end (L {lval[idx[a]]*1e12:.1f} .. "
             f"{lval[idx[b]]*1e12:.1f} ps): widen RAMP_A / RAMP_B")
    run_ = idx[a:b + 1]
    # the hold side of bit g is set by the next bit of its stream (g + 2): its launch delay is the one
    # that did not break bit g; the setup side by bit g's own launch delay
    lo = [lval[g + 2] for g in run_ if hold_s[g] and g + 2 < len(lval)]
    hi = [lval[g] for g in run_ if setup_s[g]]
    if not lo or not hi:
        fail(f"ramp {name}: no bit in the window can show a failure")
    if not np.all(np.isfinite(lo)):
        fail(f"ramp {name}: a launch delay past the window is not a number")
    return min(lo), max(hi)


def main():
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    run_dir = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    k_r, k_f, duty_for, path, lost_cal = calibrate(run_dir, vdd)
    na, nb_ = len(RAMP_A), len(RAMP_B)
    lt = np.concatenate([np.full(N_START, RAMP_A[0]), RAMP_A, RAMP_B, np.full(N_TAIL, RAMP_B[-1])])
    n = len(lt)
    # the DQS duties that give the two test phases
    d_a, d_b = duty_for(PHASE_TEST[0]), duty_for(PHASE_TEST[1])
    duties = np.array([0.5] * N_START + [d_a] * na + [d_b] * (nb_ + N_TAIL))
    rise, fall = dqs_edges(duties)
    sck_r = rise + k_r(duties) + lt
    sck_f = fall + k_f(duties) + lt
    # data: PRBS7 in time order (r bit m is seq[2m], f bit m seq[2m+1]) where the launch delay is
    # inside MID; outside it each stream alternates, so that every bit there can show a failure
    seq = lm.prbs7(2 * n, DATA_SEED)
    alt = (lt < MID[0]) | (lt > MID[1])
    m_alt = np.flatnonzero(alt)
    seq[2 * m_alt] = m_alt % 2
    seq[2 * m_alt + 1] = (m_alt + 1) % 2
    bits_r, bits_f = seq[0::2], seq[1::2]
    tstop = T0 + (n + N_EXTRA - 1) * T_PER + path + 100e-12
    w = run(run_dir, "main", stimulus(duties, sck_r, sck_f, bits_r, bits_f, vdd), tstop)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t = w["time"]
    er, lost_r = strobe_edges(w, "ck_r", n + N_EXTRA, vdd)
    ef, lost_f = strobe_edges(w, "ck_f", n + N_EXTRA, vdd)
    if (lost_r, lost_f) != lost_cal:
        fail(f"the runs lost different first strobe edges: {lost_cal} and {(lost_r, lost_f)}")
    er, ef = er[:n], ef[:n]
    l_r, tcq_r, held_r = launch(w, "q_r", "sck_r", er, bits_r, vdd)
    l_f, tcq_f, held_f = launch(w, "q_f", "sck_f", ef, bits_f, vdd)
    if np.any(held_r[1:] != bits_r[1:]) or np.any(held_f[1:] != bits_f[1:]):
        fail("a bench slicer decided a bit wrong (bench fault)")
    lval = np.empty(2 * n)
    lval[0::2], lval[1::2] = l_r, l_f
    # the demux's words: b0..b7 at each ck2_rx falling edge, b0 the earliest bit in time
    reads = lm.crossings(t, w["v(ck2_rx)"], vdd / 2, "fall")
    reads = reads[(reads > np.nanmin(er)) & (reads < t[-1] - 2e-12)]
    if len(reads) < (2 * n) // 8 - 4:
        fail(f"ck2_rx: {len(reads)} falling edges, {(2 * n) // 8 - 4} needed")
    word = np.array([lm.sample(t, w[f"v(b{k})"], reads) > vdd / 2 for k in range(8)], dtype=np.uint8)
    received = word.T.ravel()
    # compared bits: ramp A's first to ramp B's last; one latency for the whole record (the
    # smallest error count over every latency the record allows)
    g0, g1 = 2 * N_START, 2 * (N_START + na + nb_)
    cands = []
    for off in range(-len(received), 2 * n):
        i0, i1 = g0 - off, g1 - off
        if i0 < 0 or i1 > len(received):
            continue
        ok = received[i0:i1] == seq[g0:g1]
        cands.append((int((~ok).sum()), off))
    if not cands:
        fail("the read words do not span the compared bits")
    nerr_all, off = min(cands)
    okg = np.zeros(2 * n, dtype=bool)
    okg[g0:g1] = received[g0 - off:g1 - off] == seq[g0:g1]
    # sensitivity: a bit that differs from the next (previous) bit of its own stream shows a hold
    # (setup) failure
    nxt = np.zeros(2 * n, dtype=bool)
    prv = np.zeros(2 * n, dtype=bool)
    nxt[:-2] = seq[:-2] != seq[2:]
    prv[2:] = seq[2:] != seq[:-2]
    ga = np.arange(g0, g0 + 2 * na)
    gb = np.arange(g0 + 2 * na, g1)
    lo_a, hi_a = window(ga, lval, okg, nxt, prv, "A")
    lo_b, hi_b = window(gb, lval, okg, nxt, prv, "B")
    inreq = np.zeros(2 * n, dtype=bool)
    inreq[g0:g1] = (lval[g0:g1] >= LAUNCH_REQ[0]) & (lval[g0:g1] <= LAUNCH_REQ[1])
    errors = int((inreq & ~okg).sum())
    nbits = int(inreq.sum())
    # phases, per ramp (strobe periods of the ramp)
    ph = ef - er
    pa = float(np.mean(ph[N_START + 1:N_START + na]))
    pb = float(np.mean(ph[N_START + na + 1:N_START + na + nb_]))
    if not (pa <= 57.5e-12 and pb >= 67.5e-12):
        fail(f"the ck_f phases {pa*1e12:.2f} / {pb*1e12:.2f} ps do not bracket 62.5 +- 5 ps")
    # ck2_rx duty and the demux energy over whole ck2_rx periods of the compared words
    rr = lm.crossings(t, w["v(ck2_rx)"], vdd / 2, "rise")
    t_a, t_b = er[N_START] + 500e-12, er[N_START + na + nb_ - 1] + 500e-12
    r_in = rr[(rr > t_a) & (rr < t_b)]
    if len(r_in) < 4:
        fail("ck2_rx: too few rising edges in the compared stretch")
    f_in = np.array([reads[reads > r][0] for r in r_in[:-1]])
    duty = float(np.mean((f_in - r_in[:-1]) / np.diff(r_in))) * 100
    m = (t >= r_in[0]) & (t <= r_in[-1])
    charge = np.trapezoid(w["i(vdut)"][m], t[m])
    nb = (r_in[-1] - r_in[0]) / UI
    energy = -charge * vdd / nb * 1e15
    cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    fig = {
        "errors": errors, "bits": nbits,
        "launch_min_ps": max(lo_a, lo_b) * 1e12, "launch_max_ps": min(hi_a, hi_b) * 1e12,
        "launch_min_a_ps": lo_a * 1e12, "launch_max_a_ps": hi_a * 1e12,
        "launch_min_b_ps": lo_b * 1e12, "launch_max_b_ps": hi_b * 1e12,
        "phase_lo_ps": pa * 1e12, "phase_hi_ps": pb * 1e12,
        "errors_all": nerr_all, "bits_all": g1 - g0,
        "slicer_tcq_r_ps": tcq_r * 1e12, "slicer_tcq_f_ps": tcq_f * 1e12,
        "ck2_duty_pct": duty, "energy_fj_bit": energy, "cpu_s": cpu,
    }
    for k, v in fig.items():
        if not np.isfinite(v):
            fail(f"{k} is not a number")
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
