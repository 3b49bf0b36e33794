"""The sa_slicer's aperture delay: the instant at which it decides, relative to its clock's crossing.

Definition. An input step (the pad less inn from -A to +A, or from +A to -A) is moved across the
clock's rising edge. The aperture delay is the instant of the step's 50 % crossing at the receiver's
pad (v(pad) through the middle of its two levels, vcm) at which the slicer's decision flips, relative to
the clock's 50 % rising crossing (vdd/2) at the slicer's clock pin. The pad, not the slicer's inp pin:
rx_dq's calibration switch (cells/rx_cal.sch) passes the pad to inp with a few ps of delay, and inp
behind it carries the slicers' own kickback at their clock edges (cells/rx_cal.sch gives it), so inp
holds no clean crossing of the step; the delay read at the pad holds the switch's, and it is the
instant at which the pad's level (where the lane reads its eye) is decided. Positive: the slicer decides
after its clock's crossing. It is measured for a rising step (aperture_rise_s) and a falling one
(aperture_fall_s); their mean (aperture_s) is the decision instant: the slicer's own offset moves the
two in opposite directions (it shifts the level at which a decision flips, and the two steps pass
through that level at opposite ends of their ramps), so it cancels from the mean to first order.
A = A_MV: 40 mV, about half the long channel's eye, the size of the input that the lane's slicer
decides on.

The probe is the lane's at both of the slicer's inputs: the step at the long channel's slope, and the
clock edge as the DQS path delivers the strobe. Why: the instant that a step reads depends on the
step (with the former fixture at ss with every wire load doubled: 3.15 / 4.78 / 5.57 / 6.15 ps for
10 / 20 / 40 / 80 mV on a 10 ps ramp, 4.68 ps for 40 mV on a 40 ps ramp) and on the clock's edge at
the slicer's pin, where the StrongARM's tail turns on and its input pair integrates (the former
fixture's clock, one dly_cell from a pulse source, rose 20-80 % in 16.6 ps there, the lane's strobe
in 27.1 to 27.3 ps: ck_r's rising edges in the model bench's timing block run, the lane's whole DQS
path and loads, at each of its delay codes 0 to 63; `signoff sim signoff/bytepodslice.toml model
--corner ss --at wire_ff=0.30` on a clean clone of d00dd6b, read from its timing.dat). So the step
passes through vcm at the slope at which the lane's received data does, and the clock rises as the
lane's strobe does, through the same cells into the same load: this fixture's clock rose in 27.3 ps
there (the table below), and in 16.3 / 10.3 ps at tt / ff with doubled wire loads against the
timing run's 16.27 to 16.34 / 10.27 to 10.32 ps (the same command at those corners).
Not chosen: the slicer's decisions on the lane's own waveform, which would need the model's block
runs (made after the training that measures this delay, on the codes it trains) and a reading that
parts the decision instant from the slicer's offset and the pattern's ISI.

The step's ramp (`channel_ramp`): the time that the long channel's received edge takes from the
middle of its swing less A to the middle plus A (model/channel.py's design of chan_long, driven by a
step of vdd behind RS_OHM with a DRIVER_EDGE_S linear edge into RT_OHM: the far end's edge at the
pad, by FFT of the channel's S21, the check that the model bench makes against the transistors'
pulse), at the corner's supply (the channel is not scaled by corner; vdd scales the swing and so the
slope). The slicer's input source ramps linearly from -A to +A in that time: through the 40 ohm
and 200 fF pad (an 8 ps RC, shorter than the ramp) its slope at the pad is the channel's at vcm.

The clock (`clock_sources`, `clock_lines`): each slicer's clock is ck_r as dqs_path and rx_demux
have it: four phase sources (a, ab, b, bb; 10 ps edges through 100 ohm, a toggling every 125 ps
from T_A_S, b 62.5 ps later), four rails of the last three cells of dqs_path's rails (dly_cell w=8
c=8 k=2, w=2 c=1.4, w=1 c=0.5 at code 0) with a dqs_xc after each cell, strobe_xor (ck_r = a XOR
b) and its twin for ck_f held by a dqs_xc, each strobe with the rest of its 10 um route, ck_r
loaded by rx_demux's div2, strobe_inv and latch clock pin besides the slicer, ck_f by the falling
slicer (on the same inputs, as rx_dq has it) and rx_demux's strobe_inv and two latch clock pins. Edge 3, the edge
under test, is an a rising edge with b low, as edge 1 is.

Circuit at the data side, as the slicer bench has it (benches/slicer_bench.py slicer_lines and
slicer_ics, called here without their clock path): two sa_slicers without mismatch at trim code 0,
one for each step direction, each with its pad from its source through 40 ohm with the 200 fF pad,
inp behind the receiver's calibration switch (rx_cal, cal = 0), inn from the Vref DAC's Thevenin
stand-in, q loaded by the two rx_demux latch inputs, trims tied by kit
tie cells of its own (started at their rails) and the wire load on every net.
Each input source holds its old level and steps to the new one on that ramp.

Method: one ngspice run of one thread (alterparam, reset, tran in its .control block). The slicer
decides at its clock's rising edges 1 (from the initial state), 2 (old level: the old decision) and
3 (the edge under test). A first transient without a step gives each slicer's clock edges (the 20-80
% time of edge 3 too) and its decisions at edges 2 and 3 (both must be the old decision). Then
transients bisect the step's time, each slicer its own: the step's source is placed so that its 50 %
point lies d after that slicer's edge 3, with d the middle of a bracket that starts as WIN_PS; a
decision that flipped (the step came early enough) moves the bracket's early end to d, else its late
end; N_IT decisions (100 ps / 2^9 = 0.195 ps). q and qb are read T_READ_S after edge 3; a decision
has regenerated when they lie on opposite sides of vdd/2 and at least REGEN_FRAC * vdd apart, not at
full rails (at ss a run 0.2 ps from the flip read q 0.11 V and qb 0.61 V, the keeper still resolving
after the evaluation phase; the criterion is not the rx_demux latch's own trip point). The last runs
of a bisection lie within its bracket of the flip, where the latch may not regenerate in time: such
a run decides nothing and is tried again NUDGE_PS later (u * NUDGE_PS after u such runs in a row),
with at most N_RETRY such runs for each slicer (a bracket then up to 0.195 + 3 x 0.015 = 0.24 ps
wide at the source). At ss with every wire load doubled the 40 mV step needed no such run; a 10 mV
step's rising slicer did not regenerate in its last run and three retries (the measurement fails:
tests/cases/aperture holds that log). Every transient measures, for each slicer, its clock's third
crossing and the step's 50 % crossing at the pin and prints them with q and qb; `read` replays the
bisection from those lines (the steps of `bisect`) and takes each aperture as the mean of the
pin-referred step times of the final bracket's two runs, the last flipped and the last unflipped.

Fails (ApertureError) when: ngspice exits non-zero, reports an error or does not reach its end; the
corner's vdd is not the one given; a clock edge is missing, its period is not 125 ps (within 2 ps),
its high time is outside 45 to 80 ps or its 20-80 % time is not around its 50 % point; a decision
before the step is not the old one or did not regenerate; a slicer's runs end with fewer than N_IT
decisions (the decision did not regenerate in N_RETRY runs); a measure is missing; a bisection line
is missing, doubled, out of order, garbled or disagrees with the replay (its step time, its count of
decisions and retries, the bracket ngspice ends with); the step's pin crossing does not follow its
source by 0 to 20 ps; or a bracket reaches an end of its window (the flip may lie outside).

The former fixture's figures above came from measure() on the header and netlist that signoff
wrote for the slicer bench, the module's constants changed one at a time; with it the aperture
hardly depended on the clock source's edge (35 ps instead of 10 ps: within 0.03 ps, the dly_cell
set the edge at the slicer) or on the maximum time step (0.5 ps instead of 2 ps at tt: within
0.01 ps).

Measured, the former fixture against this one (`python benches/aperture.py` under `signoff sim` as
a scratch command bench of these cells, `--corner C --at wire_ff=W`, on clean clones of ab02a30
and d00dd6b): the mean aperture, the clock's 20-80 % time at the slicer, and the ramp:

    corner, wire_ff   former (10 ps ramp)     this fixture            ramp
    tt 0.15           3.97 ps  (9.6 ps)       4.04 ps  (11.8 ps)      31.8 ps
    tt 0.30           4.69 ps (10.9 ps)       5.09 ps  (16.3 ps)      31.8 ps
    ss 0.15           4.83 ps (14.2 ps)       4.65 ps  (18.9 ps)      33.5 ps
    ss 0.30           5.57 ps (16.6 ps)       5.06 ps  (27.3 ps)      33.5 ps
    ff 0.15           2.52 ps  (7.1 ps)       2.69 ps   (8.0 ps)      30.3 ps
    ff 0.30           3.06 ps  (7.8 ps)       3.45 ps  (10.3 ps)      30.3 ps

Those runs read the step's crossing at the slicer's inp, before the receiver had its calibration
switch. Read at the pad as now, with the switch's pad-to-inp delay inside it, the slicer bench printed
-0.24 / -0.63 / -0.61 ps at tt / ss / ff with wire_ff 0.15 and +0.84 / -0.54 / -0.05 ps with 0.30, the
clock's 20-80 % times 11.8 / 18.9 / 8.0 and 16.3 / 27.3 / 10.3 ps (its aperture_ps and its runs' logs
in the .ci/run of 2df9bc3 on a clean clone).

Each change alone, at wire_ff 0.30 (the same clean clones, the ramp set in a scratch driver): the
channel's ramp on the former clock gave 4.60 / 5.09 / 3.07 ps at tt / ss / ff, the new clock on
the former 10 ps ramp 5.25 / 5.65 / 3.31 ps. So at ss the ramp moves the figure (-0.48 ps) and the
clock hardly (+0.08 ps); at tt and ff the clock does (+0.56 and +0.24 ps) and the ramp hardly. One
run costs 102 to 130 CPU s (the former fixture's 20 to 27 s): the strobe's copies are most of the
deck's FinFETs.

The DQS delay code that the model chooses (model/choose.py), on the block runs of the model bench
with doubled wire loads (the runs named above, which print this fixture's figure as aperture_ps),
choose() made again on them with the former figure in place: at ss and tt the same codes on both
channels (long 13 and 7, short 18 and 42), the decision instants moved by the difference (0.51 ps
earlier at ss, 0.40 ps later at tt; one code is about 4 ps at ss with doubled wire loads); at ff the
short channel's code moved by one (23 to 22, about 1.5 ps there) and the long channel's by a whole
UI (10 to 52: the rising and falling slicers swap roles, the word alignment takes the UI), by the
choice's tie rule: both codes place the two instants within 1.5 ps of the eye's centre, and the
latest code within DLY_TIE (1 ps) of the best is taken; the eye width (0.603 UI) is the same.

Interface: measure(run_dir, header, netlist, vdd) -> dict with aperture_s, aperture_rise_s,
aperture_fall_s, resolution_s, ramp_s (the step's ramp), ck_2080_s (the clock's 20-80 % time at the
slicer, the larger of the two), cpu_s (the ngspice run's own CPU seconds), and per edge (`read`) its
final bracket and runs.
"""
import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import ngbatch  # noqa: E402
import slicer_bench  # noqa: E402

A_MV = 40.0
# The step's ramp is the long channel's own (`channel_ramp`): the time that channel's received edge
# takes from the middle of its swing less A to the middle plus A, at the corner's supply
CHANNEL = "chan_long"
RS_OHM = 40.0           # the driver's trained source resistance
RT_OHM = 60.0           # the receiver's ODT
DRIVER_EDGE_S = 20e-12  # the driver's edge into the channel, 0 to 100 % (the pad's 20-80 % of 10 ps
#                         and more); 15 or 25 ps gave ramps 0.13 % longer and 0.14 % shorter at ss
RAMP_DT_S = 0.25e-12    # the channel response's grid
# The strobe: each slicer's clock is a copy of the end of dqs_path (`clock_lines`) from four phase
# sources (10 ps edges through 100 ohm): a and its complement toggle every T_PHASE_S from T_A_S, b
# and its complement T_PHASE_S / 2 later
T_A_S = 30e-12
T_PHASE_S = 125e-12
WIN_PS = (-40.0, 60.0)  # the bisection's window: the step's source 50 % point after the clock's edge 3
N_IT = 9               # 100 ps / 2^9 = 0.195 ps
N_RETRY = 3            # runs that did not regenerate, each tried again NUDGE_PS later, at most
NUDGE_PS = 0.015
T_READ_S = 100e-12     # q and qb are read this long after the clock's edge 3 (the next edge is at 125 ps)
REGEN_FRAC = 0.5       # a regenerated decision: q and qb on opposite sides of vdd/2, this many vdd apart
T_STOP0_S = 640e-12    # the first transient: three clock edges at the slowest corner and the read after edge 3
MAX_STEP_S = 2e-12
PER_PS = 125.0
EDGES = ("rise", "fall")   # instance k = 0 steps up, k = 1 steps down
BAD = ("Error:", "ERROR", "imestep too small", "singular matrix", "Formula() error")


class ApertureError(RuntimeError):
    pass


def bisect(decide, lo, hi, n, n_retry=N_RETRY, nudge=NUDGE_PS):
    """The deck's bisection (module text), in Python: n decided halvings of the bracket [lo, hi].
    decide(d) is True when the decision flips for a step at d (the step came early enough), which
    moves the early end lo to d, False when it does not (the late end hi moves), None when it did
    not regenerate: d is then tried again `nudge` later (u nudges after u such runs in a row), with
    at most n + n_retry runs in all. Returns (lo, hi, [(d, outcome)] in the order tried); raises
    ApertureError when the runs end with fewer than n decisions."""
    tried = []
    done = u = 0
    while len(tried) < n + n_retry and done < n:
        d = 0.5 * (lo + hi) + u * nudge
        f = decide(d)
        tried.append((d, f))
        if f is None:
            u += 1
            continue
        u = 0
        done += 1
        if f:
            lo = d
        else:
            hi = d
    if done < n:
        raise ApertureError(f"{u} runs in a row did not regenerate, {done} of {n} decisions made")
    return lo, hi, tried


def ramp_time(t, v, final, a):
    """The time a rising step v(t) (from 0 to `final`) takes from final/2 - a to final/2 + a: the
    first crossing of the upper level less the last crossing of the lower level before it (s).
    Needs a finite, uniform, increasing time grid; raises ValueError when the step does not rise
    (final <= 0, or it ends below final/2 + a), when a is not inside (0, final/2), or when the
    step does not start below final/2 - a."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("ramp_time: t and v must be 1-D arrays of one length, at least 3 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and math.isfinite(final) and math.isfinite(a)):
        raise ValueError("ramp_time: a value is not finite")
    d = np.diff(t)
    if np.any(d <= 0) or np.max(np.abs(d - d[0])) > 1e-6 * d[0]:
        raise ValueError("ramp_time: needs a uniform, increasing time grid")
    if not final > 0:
        raise ValueError(f"ramp_time: the step must rise (final {final!r})")
    if not 0 < a < final / 2:
        raise ValueError(f"ramp_time: a = {a!r} is not inside (0, final/2 = {final / 2!r})")
    lo, hi = final / 2 - a, final / 2 + a
    if not v[0] < lo:
        raise ValueError(f"ramp_time: the step starts at {v[0]!r}, not below {lo!r}")
    up = np.flatnonzero((v[:-1] < hi) & (v[1:] >= hi))
    if up.size == 0:
        raise ValueError(f"ramp_time: the step never reaches {hi!r}")
    i = int(up[0])
    t_hi = t[i] + (hi - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    dn = np.flatnonzero((v[:i + 1] < lo) & (v[1:i + 2] >= lo))
    j = int(dn[-1])
    t_lo = t[j] + (lo - v[j]) / (v[j + 1] - v[j]) * (t[j + 1] - t[j])
    return float(t_hi - t_lo)


def channel_ramp(vdd, a=A_MV * 1e-3, edge=DRIVER_EDGE_S):
    """The step's ramp (s): `ramp_time` on the long channel's received edge at the corner's supply,
    from its middle less a to its middle plus a. The edge is the far end's response to a step of
    vdd (the driver's swing: pull-up and ODT both to VDDQ = vdd, pull-down to vss) behind RS_OHM
    into RT_OHM, with a linear edge of `edge` (model/channel.py pulse_response: a 6 ns pulse, of
    which the rising half is read; its final value is dc_gain times vdd). The channel is not scaled
    by the corner (the specification's corners); vdd moves the swing and so the slope."""
    import channel
    ch = channel.design_channels()[CHANNEL]
    t, v = channel.pulse_response(ch, 6e-9, RS_OHM, RT_OHM, edge=edge, t0=3e-9, dt=RAMP_DT_S)
    keep = t < 3.5e-9
    final = channel.dc_gain(ch, RS_OHM, RT_OHM) * vdd
    return ramp_time(t[keep], vdd * v[keep], final, a)


PHASES = ("a", "ab", "b", "bb")
#: the rail end as dqs_path has it: its last three cells at code 0 (their select on the tie low)
RAIL_CELLS = ("w=8 c=8 k=2", "w=2 c=1.4 k=1", "w=1 c=0.5 k=1")


def clock_sources():
    """The four phase sources (module text), each through 100 ohm to its net p<phase> with its wire
    load. a rises at T_A_S and toggles every T_PHASE_S; b toggles T_PHASE_S / 2 after each a
    edge; ab and bb are their complements. So a XOR b rises at each a edge and falls at each b
    edge: a strobe of period T_PHASE_S, high for T_PHASE_S / 2."""
    per = 2 * T_PHASE_S
    wid = T_PHASE_S - 10e-12
    L = ["* the strobe's four phases: pulse sources (10 ps edges) through 100 ohm"]
    for ph in PHASES:
        delay = T_A_S + (T_PHASE_S / 2 if ph.startswith("b") else 0.0)
        lv = "0 {vdd}" if len(ph) == 1 else "{vdd} 0"
        L += [f"vp{ph} sp{ph} 0 pulse({lv} {delay:.6g} 10p 10p {wid:.6g} {per:.6g})",
              f"rp{ph} sp{ph} p{ph} 100", f"cwp{ph} p{ph} 0 {{wire_ff*cap_scale*1f}}"]
    return L


def clock_lines(k):
    """Slicer k's clock ck{k} as dqs_path delivers ck_r (spice/dqs_path.sp, spice/rx_demux.sp): from
    the phase nets, four rails of RAIL_CELLS (dly_cell, select on lo{k}) with a dqs_xc cross-couple
    after every cell between a / ab and b / bb; strobe_xor ck_r = a XOR b (a, ab on its top inputs)
    and its twin ck_f = b XOR (not a) on ckf{k}, the two held together by a dqs_xc, each with the
    rest of its 10 um route (the level's cck_r); ck{k} loaded as the lane loads ck_r besides its
    slicer (rx_demux: the div2 xd4, the strobe_inv xir and the ckb pin of the latch xl0, its d on
    lo{k}), ckf{k} as the lane loads ck_f (the falling slicer, on the same inputs inp{k} and inn{k} as
    rx_dq has it, its trims on lo{k}; rx_demux: the strobe_inv xif, the ckb pin of xm0 and the ck pin
    of xs0). The cells carry their own output wire loads (spice/dqs_path.sp); the other nets made
    here carry theirs."""
    L = [f"* slicer {k}'s strobe: the end of dqs_path and ck_r's and ck_f's loads"]
    route = "{(10*0.2/0.15 - 1)*wire_ff*cap_scale*1f}"
    n = len(RAIL_CELLS)
    for ph in PHASES:
        nodes = [f"p{ph}"] + [f"{ph}{k}_{i}" for i in range(1, n)] + [f"{ph}{k}_o"]
        for i, par in enumerate(RAIL_CELLS):
            L.append(f"x{ph}{k}_{i} {nodes[i]} {nodes[i + 1]} lo{k} vdd 0 dly_cell {par}")
    for i in list(range(1, n)) + ["o"]:
        L += [f"xxa{k}_{i} a{k}_{i} ab{k}_{i} vdd 0 dqs_xc", f"xxb{k}_{i} b{k}_{i} bb{k}_{i} vdd 0 dqs_xc"]
    L += [f"xor_r{k} a{k}_o ab{k}_o b{k}_o bb{k}_o ck{k} vdd 0 strobe_xor",
          f"xor_f{k} b{k}_o bb{k}_o ab{k}_o a{k}_o ckf{k} vdd 0 strobe_xor",
          f"xxs{k} ck{k} ckf{k} vdd 0 dqs_xc",
          f"cck{k} ck{k} 0 {route}", f"cckf{k} ckf{k} 0 {route}",
          f"xd4_{k} ck{k} c4_{k} c4b_{k} vdd 0 div2",
          f"xir{k} ck{k} ckrb{k} vdd 0 strobe_inv",
          f"xl0_{k} lo{k} ckrb{k} ck{k} r0_{k} vdd 0 ser_latch",
          f"xsf{k} inp{k} inn{k} ckf{k} lo{k} lo{k} lo{k} lo{k} lo{k} lo{k} qf{k} qbf{k} vdd 0 sa_slicer",
          f"xif{k} ckf{k} ckfb{k} vdd 0 strobe_inv",
          f"xm0_{k} lo{k} ckfb{k} ckf{k} fm{k} vdd 0 ser_latch",
          f"xs0_{k} fm{k} ckf{k} ckfb{k} f0_{k} vdd 0 ser_latch"]
    return L


def clock_ics(k):
    """Initial conditions of slicer k's strobe: the rails at their phases' first levels (a and b low,
    ab and bb high), ck{k} low and ckf{k} high."""
    n = len(RAIL_CELLS)
    out = []
    for ph in PHASES:
        lv = "0" if len(ph) == 1 else "{vdd}"
        out += [f"v({ph}{k}_{i})={lv}" for i in range(1, n)] + [f"v({ph}{k}_o)={lv}"]
    return out + [f"v(ck{k})=0", f"v(ckf{k})={{vdd}}"]


def slicer_fixture(k, source):
    """slicer_bench.slicer_lines for slicer k without its clock path (the fixture's dly_cell xck{k}
    from cks, and the wire load on ck{k} made there): here `clock_lines` drives ck{k}. Raises unless
    each of those lines is found once."""
    L = slicer_bench.slicer_lines(k, "sa_slicer", 0, source)
    drop = [ln for ln in L if ln.startswith((f"xck{k} ", f"cw_ck{k} "))]
    if len(drop) != 2:
        raise ValueError(f"aperture: slicer_bench.slicer_lines gave {len(drop)} clock-path lines, two expected")
    return [ln for ln in L if ln not in drop]


def deck(header, netlist, vdd, t_edge=None):
    """The deck text of the measurement (module text); t_edge: the step's ramp (s; default
    `channel_ramp(vdd)`)."""
    vdd = float(vdd)
    if not 0.5 < vdd < 1.0:
        raise ValueError(f"aperture: vdd out of range: {vdd}")
    t_edge = channel_ramp(vdd) if t_edge is None else float(t_edge)
    if not 1e-12 <= t_edge <= 200e-12:
        raise ValueError(f"aperture: the step's ramp {t_edge!r} s is outside 1 to 200 ps")
    a = A_MV * 1e-3
    L = ["* sa_slicer aperture delay (written by benches/aperture.py)",
         f'.include "{header}"', f'.include "{netlist}"', "* no mismatch: the slicers are sa_slicer itself",
         f".param vcm={{vdd*{80 + slicer_bench.VREF_CODE}/160}}",
         ".csparam vdd_c={vdd}", ".csparam vcm_c={vcm}", "vdd vdd 0 {vdd}"]
    L += clock_sources()
    L += [f"* the step's ramp: {t_edge * 1e12:.3f} ps (the long channel's from -A to +A)",
          ".param " + " ".join(f"ts{k}=1e-9" for k in range(len(EDGES)))]
    ic = []
    for k, edge in enumerate(EDGES):
        v0, v1 = (-a, a) if edge == "rise" else (a, -a)
        L.append(f"* slicer {k}: the {edge} step, {v0 * 1e3:+.1f} to {v1 * 1e3:+.1f} mV")
        L += slicer_fixture(
            k, f"pwl(0 {{vcm+{v0:.6g}}} {{ts{k}}} {{vcm+{v0:.6g}}} {{ts{k}+{t_edge:.6g}}} {{vcm+{v1:.6g}}})")
        L += clock_lines(k)
        ic += [f"v(inn{k})={{vcm}}", f"v(inp{k})={{vcm+{v0:.6g}}}", f"v(pad{k})={{vcm+{v0:.6g}}}"] + \
            slicer_bench.slicer_ics(k) + clock_ics(k)
    n = len(EDGES)
    tr = f"tran 1p {{stop}} 0 {MAX_STEP_S:.6g} uic"
    L += [".ic " + " ".join(ic), ".option abstol=1e-11 klu",
          f".tran 1p {T_STOP0_S:.6g} 0 {MAX_STEP_S:.6g} uic", ".control", "set num_threads=1",
          "* every vector that outlives a tran is made here, in the const plot, and set by index",
          "let Pvh = vdd_c/2", "let Pvm = vcm_c",
          f"let Plo = vector({n})", f"let Phi = vector({n})", f"let Pt3 = vector({n})",
          f"let Pn = vector({n})*0", f"let Pu = vector({n})*0",
          "let Pit = vector(2)*0", "let Ptstop = vector(2)*0",
          'echo "VDD $&vdd_c"']
    for k in range(n):
        L += [f"let Plo[{k}] = {WIN_PS[0]:.6f}", f"let Phi[{k}] = {WIN_PS[1]:.6f}"]
    L += [tr.format(stop=f"{T_STOP0_S:.6g}")]
    for k in range(n):
        L += ["let t1 = -1", "let t2 = -1", "let t3 = -1", "let tf = -1",
              f"meas tran t1 when v(ck{k})=$&Pvh rise=1",
              f"meas tran t2 when v(ck{k})=$&Pvh rise=2",
              f"meas tran t3 when v(ck{k})=$&Pvh rise=3",
              f"meas tran tf when v(ck{k})=$&Pvh fall=1 td=$&t1",
              f"let Pt3[{k}] = t3",
              'echo "CLOCK ' + str(k) + ' $&t1 $&t2 $&t3 $&tf"',
              f"let tr2 = t2 + {T_READ_S:.6g}", f"let tr3 = t3 + {T_READ_S:.6g}",
              "let q2 = -10", "let qb2 = -10", "let q3 = -10", "let qb3 = -10",
              f"meas tran q2 find v(q{k}) at=$&tr2", f"meas tran qb2 find v(qb{k}) at=$&tr2",
              f"meas tran q3 find v(q{k}) at=$&tr3", f"meas tran qb3 find v(qb{k}) at=$&tr3",
              'echo "SETTLE ' + str(k) + ' $&q2 $&qb2 $&q3 $&qb3"',
              # edge 3's 20-80 % time: its first crossings after 30 ps before its 50 % point (the
              # clock is low there; counting from 0 would count the dly_cell's start from uic)
              "let t20 = -1", "let t80 = -1", "let v20 = vdd_c*0.2", "let v80 = vdd_c*0.8",
              "let tdk = t3 - 30e-12",
              f"meas tran t20 when v(ck{k})=$&v20 rise=1 td=$&tdk",
              f"meas tran t80 when v(ck{k})=$&v80 rise=1 td=$&tdk",
              'echo "EDGE ' + str(k) + ' $&t20 $&t80"']
    L += ["let Ptstop[0] = Pt3[0]"]
    for k in range(1, n):
        L += [f"if Pt3[{k}] > Ptstop[0]", f"  let Ptstop[0] = Pt3[{k}]", "end"]
    L += [f"let Ptstop[0] = Ptstop[0] + {T_READ_S + 10e-12:.6g}",
          f"while Pit[0] < {N_IT + N_RETRY}"]
    for k in range(n):
        L += [f"if Pn[{k}] < {N_IT}",
              f"  let d = (Plo[{k}]+Phi[{k}])/2 + Pu[{k}]*{NUDGE_PS:.6g}",
              f"  let tsv = Pt3[{k}] + d*1e-12 - {t_edge / 2:.6g}",
              f"  alterparam ts{k} = $&tsv", "end"]
    L += ["reset", "let tsp = Ptstop[0]", tr.format(stop="$&tsp"), "let it = Pit[0]"]
    for k, edge in enumerate(EDGES):
        cross = "rise" if edge == "rise" else "fall"
        L += [f"if Pn[{k}] < {N_IT}",
              "let tk = -1", "let tin = -1", "let qv = -10", "let qbv = -10",
              f"meas tran tk when v(ck{k})=$&Pvh rise=3",
              f"meas tran tin when v(pad{k})=$&Pvm {cross}=1",
              f"let trd = Pt3[{k}] + {T_READ_S:.6g}",
              f"meas tran qv find v(q{k}) at=$&trd", f"meas tran qbv find v(qb{k}) at=$&trd",
              f"let d = (Plo[{k}]+Phi[{k}])/2 + Pu[{k}]*{NUDGE_PS:.6g}",
              "let dpin = (tin - tk)*1e12", f"let nk = Pn[{k}]", f"let uk = Pu[{k}]",
              'echo "STEP ' + str(k) + ' $&it $&nk $&uk $&d $&tk $&tin $&dpin $&qv $&qbv"',
              # in a let, < and > would redirect: lt and ge compare
              f"let res = ((qv - Pvh)*(qbv - Pvh) lt 0) & (abs(qv - qbv) ge vdd_c*{REGEN_FRAC})",
              "if res",
              # the flip: a rising step decides 1 (q high), a falling one 0
              ("  if qv > Pvh" if edge == "rise" else "  if qv < Pvh"),
              f"    let Plo[{k}] = d", "  else", f"    let Phi[{k}] = d", "  end",
              f"  let Pn[{k}] = Pn[{k}] + 1", f"  let Pu[{k}] = 0",
              "else", f"  let Pu[{k}] = Pu[{k}] + 1", "end",
              "end"]
    L += ["let Pit[0] = Pit[0] + 1",
          "if " + " & ".join(f"(Pn[{k}] >= {N_IT})" for k in range(n)), "  break", "end",
          "end"]
    for k in range(n):
        L += [f"let a = Plo[{k}]", f"let b = Phi[{k}]", f'echo "RESULT {k} $&a $&b"']
    L += ['echo "aperture_complete"', "quit", ".endc", ".end", ""]
    return "\n".join(L)


def _num(s, what):
    try:
        v = float(s)
    except ValueError:
        raise ApertureError(f"{what}: not a number: {s!r}") from None
    if not math.isfinite(v):
        raise ApertureError(f"{what}: not finite: {s!r}")
    return v


def _lines(text, tag, nfields):
    """The lines 'TAG f1 .. fn' of text, as lists of floats; raises on a line of another length."""
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if f[:1] != [tag]:
            continue
        if len(f) != nfields + 1:
            raise ApertureError(f"garbled {tag} line: {ln!r}")
        out.append([_num(x, f"{tag} line {ln!r}") for x in f[1:]])
    return out


def decision(q, qb, vdd):
    """The decision (1: q high, 0: q low) of a read q, qb, or None when it did not regenerate: they
    must lie on opposite sides of vdd/2 and at least REGEN_FRAC * vdd apart."""
    if (q - vdd / 2) * (qb - vdd / 2) < 0 and abs(q - qb) >= REGEN_FRAC * vdd:
        return 1 if q > qb else 0
    return None


def _rail(q, qb, vdd, what):
    """decision(q, qb, vdd), raising when it did not regenerate."""
    dec = decision(q, qb, vdd)
    if dec is not None:
        return dec
    raise ApertureError(f"{what}: the decision did not regenerate (q {q:.4g} V, qb {qb:.4g} V at "
                        f"{T_READ_S * 1e12:.0f} ps after the clock edge; vdd {vdd:.4g} V)")


def read(text, vdd):
    """The apertures from an ngspice log of `deck` (module text): {edge: {"aperture_s", "lo_ps" and
    "hi_ps" (the pin-referred step times of the final bracket's ends), "src_ps" (the bracket's
    middle at the source), "t3_s" (the clock's edge 3), "ck_2080_s" (its 20-80 % rise time),
    "regen_min_frac" (the least |q - qb| / vdd of a decision), "retries" (runs that decided nothing),
    "steps" ([(source, pin) step times, ps])}}. Raises ApertureError on any failure listed there."""
    vdd = float(vdd)
    if "aperture_complete" not in text:
        raise ApertureError("the run did not reach its end")
    for bad in BAD:
        if bad in text:
            raise ApertureError(f"ngspice reported '{bad}'")
    v = _lines(text, "VDD", 1)
    if len(v) != 1 or abs(v[0][0] - vdd) > 1e-6 * vdd:
        raise ApertureError(f"the corner's vdd {v} is not the {vdd} V given")
    clocks = {int(r[0]): r[1:] for r in _lines(text, "CLOCK", 5)}
    settles = {int(r[0]): r[1:] for r in _lines(text, "SETTLE", 5)}
    ck_edges = {int(r[0]): r[1:] for r in _lines(text, "EDGE", 3)}
    steps = _lines(text, "STEP", 10)
    results = {int(r[0]): r[1:] for r in _lines(text, "RESULT", 3)}
    n = len(EDGES)
    for name, got, nf in (("CLOCK", clocks, 5), ("SETTLE", settles, 5), ("EDGE", ck_edges, 3),
                          ("RESULT", results, 3)):
        if sorted(got) != list(range(n)) or len(_lines(text, name, nf)) != n:
            raise ApertureError(f"expected one {name} line for each of slicers 0..{n - 1}")
    out = {}
    for k, edge in enumerate(EDGES):
        old = 0 if edge == "rise" else 1
        t1, t2, t3, tf = clocks[k]
        per = (t3 - t1) / 2 * 1e12
        high = (tf - t1) * 1e12
        if min(t1, t2, t3, tf) <= 0 or not t1 < t2 < t3 or abs(per - PER_PS) > 2 or not 45 <= high <= 80:
            raise ApertureError(f"slicer {k} ({edge}): clock edges {t1:.4g}, {t2:.4g}, {t3:.4g} s, "
                                f"period {per:.2f} ps, high {high:.1f} ps")
        t20, t80 = ck_edges[k]
        if not t3 - 30e-12 < t20 < t3 < t80 or t80 - t20 > 60e-12:
            raise ApertureError(f"slicer {k} ({edge}): clock edge 3 at {t3:.6g} s, its 20 % at "
                                f"{t20:.6g} s and 80 % at {t80:.6g} s")
        q2, qb2, q3, qb3 = settles[k]
        for e, (q, qb) in ((2, (q2, qb2)), (3, (q3, qb3))):
            if _rail(q, qb, vdd, f"slicer {k} ({edge}), edge {e} before the step") != old:
                raise ApertureError(f"slicer {k} ({edge}): the decision at edge {e} before the step is "
                                    f"not the old level's {old}: is the step's direction swapped?")
        mine = [s for s in steps if int(s[0]) == k]
        its = [int(s[1]) for s in mine]
        if not mine or its != sorted(set(its)) or its[0] != 0 or its[-1] >= N_IT + N_RETRY:
            raise ApertureError(f"slicer {k} ({edge}): bisection lines for runs {its}, expected "
                                f"runs 0, 1, ... (at most {N_IT + N_RETRY})")
        lo, hi = WIN_PS
        last = {}
        margin = math.inf
        done = u = 0
        for s in mine:
            it, nk, uk, d, tk, tin, dpin, q, qb = s[1:]
            what = f"slicer {k} ({edge}), run {int(it)}"
            if done >= N_IT:
                raise ApertureError(f"{what}: a run after the bisection's {N_IT} decisions")
            if (nk, uk) != (done, u):
                raise ApertureError(f"{what}: decision {nk:g} after {uk:g} unregenerated runs, the "
                                    f"replay has {done} after {u}")
            want = 0.5 * (lo + hi) + u * NUDGE_PS
            if abs(d - want) > 1e-3:
                raise ApertureError(f"{what}: step at {d} ps, the bisection's is {want} ps")
            if tk <= 0 or tin <= 0:
                raise ApertureError(f"{what}: a measure is missing (clock {tk}, step {tin})")
            if abs(tk - t3) > 1e-12:
                raise ApertureError(f"{what}: its clock's edge 3 at {tk:.6g} s moved from {t3:.6g} s")
            if abs(dpin - (tin - tk) * 1e12) > 2e-3:
                raise ApertureError(f"{what}: pin step time {dpin} ps is not its crossing less its clock's")
            # the step's pin crossing follows its source's 50 % point by the 40 ohm / pad delay
            if not 0 <= dpin - d <= 20:
                raise ApertureError(f"{what}: the step crosses at the pin {dpin:.3f} ps after the "
                                    f"clock, its source at {d:.3f} ps")
            dec = decision(q, qb, vdd)
            if dec is None:
                u += 1
                continue
            margin = min(margin, abs(q - qb) / vdd)
            flipped = dec != old
            last[flipped] = (d, dpin)
            if flipped:
                lo = d
            else:
                hi = d
            done += 1
            u = 0
        if done < N_IT:
            raise ApertureError(f"slicer {k} ({edge}): the decision did not regenerate ({u} runs in "
                                f"a row, the last q {q:.4g} V, qb {qb:.4g} V at {T_READ_S * 1e12:.0f} ps "
                                f"after the clock edge; vdd {vdd:.4g} V); {done} of {N_IT} decisions made")
        rlo, rhi = results[k]
        if abs(rlo - lo) > 1e-3 or abs(rhi - hi) > 1e-3:
            raise ApertureError(f"slicer {k} ({edge}): ngspice ended with the bracket {rlo}..{rhi} ps, "
                                f"the replay with {lo}..{hi} ps")
        try:
            src = slicer_bench.bisect_window(lo, hi, *WIN_PS)
        except ValueError:
            raise ApertureError(f"slicer {k} ({edge}): the bracket {lo}..{hi} ps reached an end of "
                                f"its window {WIN_PS[0]}..{WIN_PS[1]} ps") from None
        if set(last) != {True, False} or last[True][0] != lo or last[False][0] != hi:
            raise ApertureError(f"slicer {k} ({edge}): the final bracket has no run at each end")
        plo, phi = last[True][1], last[False][1]
        if not plo < phi:
            raise ApertureError(f"slicer {k} ({edge}): the early end's step crossed the pin at "
                                f"{plo} ps, not before the late end's {phi} ps")
        out[edge] = {"aperture_s": 0.5 * (plo + phi) * 1e-12, "lo_ps": plo, "hi_ps": phi,
                     "src_ps": src, "t3_s": t3, "ck_2080_s": t80 - t20, "regen_min_frac": margin,
                     "retries": len(mine) - N_IT, "steps": [(s[4], s[7]) for s in mine]}
    return out


def measure(run_dir, header, netlist, vdd):
    """The aperture delays of the sa_slicer at the corner of `header` and `netlist`, in one ngspice
    run (one thread) in run_dir: {"aperture_s" (the mean of the two), "aperture_rise_s",
    "aperture_fall_s", "resolution_s" (the widest final bracket, pin-referred), "cpu_s", "edges"
    (read's result)}. Raises ApertureError when the measurement fails (module text)."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sp = run_dir / "aperture.sp"
    try:
        ramp = channel_ramp(float(vdd))
    except ValueError as e:
        raise ApertureError(f"the long channel's ramp: {e}") from None
    sp.write_text(deck(header, netlist, vdd, ramp))
    rc, text, cpu = ngbatch.run_timed(run_dir, sp.name, "aperture.log")
    if rc != 0:
        raise ApertureError(f"ngspice exited with {rc}; see {run_dir / 'aperture.log'}")
    try:
        edges = read(text, vdd)
    except ApertureError as e:
        raise ApertureError(f"{e}; see {run_dir / 'aperture.log'}") from None
    rise, fall = edges["rise"]["aperture_s"], edges["fall"]["aperture_s"]
    return {"aperture_s": 0.5 * (rise + fall), "aperture_rise_s": rise, "aperture_fall_s": fall,
            "resolution_s": max(e["hi_ps"] - e["lo_ps"] for e in edges.values()) * 1e-12,
            "ramp_s": ramp, "ck_2080_s": max(e["ck_2080_s"] for e in edges.values()),
            "cpu_s": cpu, "edges": edges}


def main(argv):
    """python benches/aperture.py RUN_DIR HEADER NETLIST VDD: measure() and its figures, a line each
    (exit 1 with the reason when the measurement fails)."""
    if len(argv) != 4:
        sys.exit("usage: aperture.py RUN_DIR HEADER NETLIST VDD")
    try:
        r = measure(argv[0], argv[1], argv[2], float(argv[3]))
    except ApertureError as e:
        sys.exit(f"aperture: {e}")
    for k in ("aperture", "aperture_rise", "aperture_fall", "resolution", "ramp", "ck_2080"):
        print(f"{k}_ps = {r[k + '_s'] * 1e12:.4f}")
    for edge, e in r["edges"].items():
        print(f"{edge}: pin bracket {e['lo_ps']:.4f} .. {e['hi_ps']:.4f} ps, source {e['src_ps']:.4f} ps, "
              f"clock 20-80 % {e['ck_2080_s'] * 1e12:.2f} ps, least |q - qb| {e['regen_min_frac']:.3f} vdd, "
              f"retries {e['retries']}")
    print(f"cpu_s = {r['cpu_s']:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
