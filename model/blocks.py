#!/usr/bin/env python3
"""Block runs of the statistical model: transistor simulations at the bench's own corner.

Each run is an ngspice deck written here from $SIGNOFF_HEADER (models, corner, parameters) and
$SIGNOFF_NETLIST (the leaf cells the bench lists), the hand-written levels in spice/ and the
channel subcircuits, with identical parallel instances merged exactly as the lane does
(benches/lanemerge.py through lane.reduce_top). The codes are the lane's trained codes at the corner
(lane.codes once benches/lanetrain.py has set them), so the model describes the circuit that the lane simulates.

Three kinds of run, three runs a corner, made side by side (`run_side_by_side`, one ngspice
thread each):

``data_long``, ``data_short``  (`data_run`)
    tx_drv on the lane's codes, driven on each cursor input (dpre, dm, dpost) by a stand-in of the
    serializer's last stage: the stage's own cell, ser_mux2 mo=5 nt=5 ntp=8, with its select held
    (s high) so that its a input passes, fed by a kit BUFx4 from a PWL source (12 ps edges). The
    mux's output stage is the lane's, so the edge at the cursor input and the source impedance are
    the lane's; only the timing origin differs, and every response is taken from the 50 % crossing
    of the cursor input itself. tx_drv drives the channel (long or short, its two neighbours driven
    by PWL sources behind 40 ohm and terminated at the far end by the run's ODT, 60 ohm or 40 ohm
    (lane.neighbour_far_ohm), as in the lane) into rx_dq
    with its ODT, Vref DAC and both slicers as the load (their clocks held low: the slicers sit in
    their precharge state and load the pad with their input pair). Events, each given a window long
    enough for the channel's response to die out (WINDOW):

        dm    rising step, then falling step       (the main cursor's rising and falling edges)
        dpost rising step, then falling step       (the post-cursor tap's share of the slices)
        n1    a fast rising step of neighbour 1's source (0 -> VDD, NB_STEP_EDGE, behind 40 ohm)

    Neighbour 1's step gives its step responses at the victim's far end (pad_rx) and at its own
    near end; model/xtalk.py launches each neighbour from them as the victim is launched (the
    victim's measured pad edges of each cursor path, its tap, its pad timing plus a skew), the
    coupling being linear in the neighbour's source. Neighbour 2 is not stepped (its source stays
    low, behind 40 ohm and into 60 ohm as neighbour 1's): its responses are neighbour 1's
    (STEPPED_NEIGHBOUR, `read_data_run`). That is exact by the circuit's symmetry: the channel
    couples each neighbour to the victim alone, with the same C_m and K on the same line
    (model/channel.py; in the committed chan_long.sp and chan_short.sp, exchanging neighbour 1's
    and neighbour 2's elements and ports maps every element onto one of the same value), each
    neighbour has the same source and termination here, and the neighbours are not coupled to each
    other, so exchanging them maps the deck onto itself; the held neighbour's DC level does not
    reach the victim (no conductance between the lines). With both stepped in windows of their own
    (a tt run of the model bench before this change) the two neighbours' responses at pad_rx
    differed by at most 0.245 mV (long) and 0.293 mV (short) of peaks of 31.1 and 16.7 mV, their
    near ends by 0.04 and 1.1 mV of 427 and 429 mV: the solver's own. One window less took the
    data runs' Newton iterations at tt from 57,881 to 49,667 (long) and from 24,154 to 20,876
    (short), and moved no chosen code or worst skew (eye widths by at most 0.0006 UI, heights by
    0.125 mV). pad_tx's response to each cursor event is read for the victim's edges.

    The run is void when the pad has not settled before an event (it must move less than
    SETTLE_TOL_V over the 200 ps before it).

``timing``  (`timing_run`)
    The lane's own clocking with no data channel: the real ser8to1 tree fed by the lane's
    stimulus (benches/lane.py `stimulus`: PRBS7 words, bench clocks through 100 ohm), its outputs
    loaded by tx_drv's cursor buffers (the 5 um stub, b1 ctl_inv mo=32, its trunk, the three b2
    ctl_inv mo=20 and their branches, as spice/tx_drv.sp draws them); and the lane's whole DQS
    path: the ck8 clock stage, the two DQS driver copies, the channel pair (the long channel's in the
    model bench, the lane's own channel in a lane run), ODT on both lines,
    dqs_path, and as the strobes' load the two slicers of rx_dq (their inputs held apart) and
    rx_demux with the des8to16 input stand-ins. The DQS delay code steps through DLY_POINTS, one window of DLY_WINDOW each, from PWL sources behind kit BUFx4 cells (the register's stand-in). Figures:
    every cursor-input crossing of the PRBS7 stream (the bit timing of the lane, on the lane's
    bench-clock reference) and the ck_r / ck_f rising crossings at each code.

Everything is in absolute time from the lane's t = 0 (the bench clocks' reference): the timing run
uses the lane's sources unchanged, so a cursor-input crossing here is one in the lane.

`run_blocks` returns a plain dict (lists and floats, see its docstring) that model/stateye.py and
model/choose.py read; each run's CPU seconds are in it.
"""
import math
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import ngbatch  # noqa: E402
import lanemeas as lm  # noqa: E402

UI = lane.UI
CHANNELS = ("long", "short")
# Response window of one event: the pulse's main cursor plus its tail. From the channel's own
# response (model/channel.py, pulse_response at 40 / 60 ohm) the long channel's main cursor comes
# 1.04 ns after launch and its tail falls below 0.2 % of the main cursor 2.2 ns later (the short
# channel's 0.26 ns and 1.0 ns); but a step keeps creeping on the skin effect's slow tail, and with
# 3.3 ns windows the long run's pad still moved 1.7 mV in the 200 ps before an event (the run's
# own settle check, SETTLE_TOL_V). 5 ns and 2 ns pass it at tt, ss and ff. The first event waits
# a little longer, for the line to charge from the zero-volt start.
WINDOW = {"long": 5.0e-9, "short": 2.0e-9}
SETTLE = {"long": 5.5e-9, "short": 2.5e-9}
SETTLE_TOL_V = 1.5e-3
# No event drives dpre: no slice group carries the pre tap on the codes the block runs are made on
# (the lane's provisional codes, before the model's choice), so the path adds nothing there; a one-UI
# pulse on it read back only the pad still settling after the dpost events (0.3 mV held over 5 ns),
# which the pulse's step sum turned into a ramp of about 20 mV. A pre tap chosen on the model is
# carried by the dpost path's measured steps at the dpre input's timing (model/choose.py).
EVENTS = ("dm_rise", "dm_fall", "dpost_rise", "dpost_fall", "n1_step")
# The neighbours' source step in the data run: fast against every edge the model launches them with
# (the driver's pad edges, 20-80 % of 10 ps and more), so that its response stands for the step
# response that those edges are convolved with (model/xtalk.py `launch_responses`); the 2 ps ramp
# smooths it by 0.6 ps rms, centred on the source time.
NB_STEP_EDGE = 2e-12
NEIGHBOURS = ("n1", "n2")
# The one neighbour whose source the data run steps; the other's responses are its own (the
# channel's symmetry, module text).
STEPPED_NEIGHBOUR = "n1"
# pad_tx's launched edges are read over this span from -RESP_PRE (the launch ends by
# DRIVER_EDGE_REF, 150 ps after the input's crossing)
TX_EDGE_SPAN = 0.5e-9
EDGE = lane.EDGE
# The data runs' largest step: the lane's own (benches/lane.py TMAX). A 4 ps bound, which lets the
# solver stride over the quiet time between events at a quarter of the cost, moved the tt long
# channel's edge responses by up to 13.5 mV and the neighbours' coupling pulses by up to 9.9 mV (of
# about 26), and the model's eye at the tt lane's pattern and strobes from 73.4 to 46.4 mV
# (scratch runs of this data run at both steps against one tt lane run, docs/history.md, the model section).
TMAX_DATA = 1.25e-12
# Timing run: the tree flushes in about two words and the DQS path's first strobes come about
# 1.4 ns after t = 0 (long channel 1.04 ns); the delay codes follow in rising order, each held for
# DLY_WINDOW and read over its second half: after a code step of 16 the strobes took about
# 300 ps to settle (a 0.4 ns window at tt, read here first). A code between two measured codes is
# read by linear interpolation (the chain's steps lie within 0.78 to 1.18 of its mean step at tt
# and ff, benches/dly_cell_tb.sp). 31 rather than 32: the full-rate chain that these points were
# chosen for lost strobes at ss at the codes with bit 5 set (docs/failures.md), and 31 kept the range
# below them measured; the half-rate path keeps its strobes there, and the points are the same.
TIMING_START = 1.6e-9
DLY_WINDOW = 0.6e-9
DLY_POINTS = (0, 15, 31, 47, 63)
STROBE_PERIOD = 2 * UI


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RuntimeError(f"model: ${name} is not set (run through signoff)")
    return v


def _lane_line(prefix):
    """The one card of benches/lane.sp that starts with `prefix ` (its calls are the lane's)."""
    rows = [ln for ln in (ROOT / "benches" / "lane.sp").read_text().splitlines()
            if ln.startswith(prefix + " ")]
    if len(rows) != 1:
        raise ValueError(f"benches/lane.sp has {len(rows)} cards named {prefix}")
    return rows[0]


def _lane_block(first, last):
    """The cards of benches/lane.sp from the one named `first` to the one named `last`."""
    lines = (ROOT / "benches" / "lane.sp").read_text().splitlines()
    names = [ln.split()[0] if ln.strip() and not ln.startswith("*") else "" for ln in lines]
    i, j = names.index(first), names.index(last)
    return [ln for ln in lines[i:j + 1] if ln.strip() and not ln.startswith("*")]


def _pwl(points):
    """An ngspice PWL value from (t, v) pairs (plain PWL: its breakpoints guide the solver, which
    takes long steps between the events of these runs)."""
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def _step_points(t_on, t_off, vdd, edge=EDGE):
    """0 until t_on, VDD until t_off, 0 after: straight edges of `edge` centred on t_on, t_off."""
    h = edge / 2
    return [(0.0, 0.0), (t_on - h, 0.0), (t_on + h, vdd), (t_off - h, vdd), (t_off + h, 0.0)]


def _supplies():
    """The lane's supply sources, as benches/lane.sp gives them (one a block, and the bench's vbench
    and vtt), for the cards these runs take from the lane, and vdd for the runs' own cards (the
    timing run's code buffers and slicer loads, the data run's cursor muxes)."""
    lines = (ROOT / "benches" / "lane.sp").read_text().splitlines()
    out = [ln for ln in lines if ln[:1] in ("V", "v")]
    if not out:
        raise ValueError("benches/lane.sp has no supply sources")
    return out + ["Vvdd vdd 0 {vdd}"]


def _ties(static_codes):
    """The tie cells (one pair per block, as in the lane) and a 1 ohm route per static code net."""
    out = []
    for blk in ("tx", "rx", "dqs"):
        out.append(f"xtiehi_{blk} 0 vbench {blk}_hi TIEHIx1_ASAP7_75t_R")
        out.append(f"xtielo_{blk} 0 vbench {blk}_lo TIELOx1_ASAP7_75t_R")
    for net, (blk, lvl) in static_codes.items():
        out.append(f"Rroute_{net} {net} {blk}_{'hi' if lvl else 'lo'} 1")
    return out


def event_times(chan):
    """{event: source time} of the data run on channel `chan`, and the run's stop time."""
    t = SETTLE[chan]
    out = {}
    for ev in EVENTS:
        out[ev] = t
        t += WINDOW[chan]
    return out, t


def data_deck(chan, corner, header, netlist, vdd, channel_file=None):
    """Text of the data run's deck on channel `chan` ('long' or 'short'), and its stop time.
    channel_file: the file that defines the subcircuit chan_{chan} (default: the committed
    channels/chan_{chan}.sp); another file, e.g. a variant of model/channel.py's parameters, is
    included in its place."""
    if chan not in CHANNELS:
        raise ValueError(f"no channel {chan!r}")
    # an absolute path, which _assemble's ROOT / "channels" / name leaves as it is
    chan_file = f"chan_{chan}.sp" if channel_file is None else str(pathlib.Path(channel_file).resolve())
    codes = lane.codes(corner)
    bits = lane.code_bits(codes)
    times, tstop = event_times(chan)
    static = {n: (lane.code_block(n), lv) for n, lv in bits.items() if not n.startswith("dly")}
    static["mux_s"] = ("tx", 1)
    static["mux_sb"] = ("tx", 0)
    static["ck_r"] = ("rx", 0)
    static["ck_f"] = ("rx", 0)
    top = _slice_top(chan)
    stim = ["* ---- events (written by model/blocks.py)"]
    src = {
        "dm": _step_points(times["dm_rise"], times["dm_fall"], vdd),
        "dpost": _step_points(times["dpost_rise"], times["dpost_fall"], vdd),
        "dpre": [(0.0, 0.0), (tstop, 0.0)],          # held low: no slice group on the pre tap
    }
    for n in NEIGHBOURS:
        if n != STEPPED_NEIGHBOUR:
            src[n] = [(0.0, 0.0), (tstop, 0.0)]       # held low: its responses are the stepped one's
            continue
        h = NB_STEP_EDGE / 2
        t_on = times[f"{n}_step"]
        src[n] = [(0.0, 0.0), (t_on - h, 0.0), (t_on + h, vdd)]
    for c in ("dpre", "dm", "dpost"):
        stim.append(f"V{c}_src {c}_src 0 {_pwl(src[c])}")
    for n in ("n1", "n2"):
        stim.append(f"V{n}_src {n}_src 0 {_pwl(src[n])}")
        stim.append(f"R{n}s {n}_src {n}_near 40")
        stim.append(f"R{n}t {n}_far vtt {lane.neighbour_far_ohm():g}")
    stim += _ties(static)
    levels = ("tx_drv.sp", "odt.sp", "rx_dq.sp")
    saved = ["dpre", "dm", "dpost", "pad_tx", "pad_rx", lane.VREF_NET, f"{STEPPED_NEIGHBOUR}_near"]
    ics = {lane.VREF_NET: vdd * (80 + codes["vref_code"]) / 160}
    text, info = _assemble(f"data_{chan}", header, netlist, levels, [chan_file], top, stim,
                           {n: lv for n, (_, lv) in static.items()}, saved, ics, tstop, TMAX_DATA)
    return text, tstop, saved, info


# ---- The Vref DAC against the receive swing: two short runs before the training
# (benches/model_bench.py check_vref_dac decides on what `read_swing_run` and `read_dac_log` read)
#
# ``vref_swing``: the rx_dq level as the data runs include it (the lane's call xrx, its ODT on the
#     fixed ODT code, its slicers' clocks held low, the Vref code at the fixed code) at the far end
#     of the long channel, whose neighbours' sources are held low behind 40 ohm into 60 ohm;
#     tx_drv on the fixed ZQ codes with no tap (every enabled slice on the main cursor: the 40 ohm
#     drive) drives the channel through the cursor-input stand-ins of the data runs. dm is low
#     until SWING_DM_RISE and high after it: the pad's low level (the driver's pull-down against
#     the ODT) is read at SWING_PAD_LO, its high level (driver and ODT both pulling up to VDDQ) at
#     SWING_PAD_HI; each must have settled (moved at most VREF_SETTLE_TOL_V over the
#     VREF_SETTLE_SPAN before it). Between its events the solver's step grows to TMAX_VREF; at an
#     edge after such long steps the run stopped on a too small step (at tt, with a 10 ps and a
#     250 ps largest step alike; and dm high from the start and falling later stopped it at the
#     edge as well), so the dm edge carries breakpoints every FINE_STEP from FINE_BEFORE before it
#     to FINE_AFTER after it (`_fine_edge`), which hold the step there to the data runs' TMAX_DATA.
# ``vref_dac``: the DAC's output at each code of VREF_CHECK_CODES, one operating point each
#     (`dac_deck`): the rx_dq level's own call of vref_dac (its xvref card, read from
#     spice/rx_dq.sp, its nets as the level names them, vss the ground) with the level's wire load
#     on vref, each code pin driven by a kit BUFx4 from a DC source (the register's stand-in), as
#     benches/vref_dac_tb.sp drives the cell. A transient cannot read it in a short run: behind
#     its transmission-gate tree the DAC's 2 pF settled with a time constant of about 230 ns at tt
#     (a step from code 0 to 15 rose 10.4 mV of its 65.3 mV in the first 40 ns: a scratch run of
#     this check), so each code would need over a microsecond; and the whole level runs from a
#     zero-volt start in its decks (spice/rx_dq.sp: its operating point was singular with the
#     slicers' former trim varactors and has not been run again since), so the slicers, which draw
#     no DC current from vref, are not in this run.
#: Codes read: both ends, the carries of the upper bits (15-16, 31-32, 47-48), where a tree or
#: ladder error shows, as in benches/vref_dac_tb.sp.
VREF_CHECK_CODES = (0, 15, 16, 31, 32, 47, 48, 63)
# the pad's low level moved 0.06 mV over the 5 ns before 15 ns, its high level 0.2 mV over the
# 5 ns before 12.5 ns after the edge (and 1.4 mV before 10 ns after it): a scratch run at tt
# dm's crossings are counted after SWING_START_SKIP: from the zero-volt start (uic) the stand-in's
# output crossed its middle and came back within the first 20 ps (tt)
SWING_START_SKIP = 1e-9
SWING_PAD_LO = 15e-9
SWING_DM_RISE = 16e-9
SWING_PAD_HI = 30e-9
SWING_STOP = 31e-9
VREF_SETTLE_SPAN = 5e-9
VREF_SETTLE_TOL_V = 0.5e-3
#: largest step of the check's runs: their sources change only at their few edges, and between
#: them the solver's own error control sets the step
TMAX_VREF = 250e-12
FINE_STEP = TMAX_DATA
FINE_BEFORE = 50e-12
FINE_AFTER = 300e-12
SWING_SAVED = ("dm", "pad_rx")


def vref_check_codes(corner):
    """The codes the check runs on: the fixed ZQ, ODT and Vref codes of benches/lane_codes.toml at
    the corner (the long channel's), with no tap."""
    codes = lane.fixed_codes(corner, "long")
    codes["sel_post_bits"], codes["sel_pre_bits"] = [], []
    return codes


def _fine_edge(t_edge, v0, v1, edge=EDGE):
    """PWL points of one straight edge from v0 to v1 centred on t_edge, with breakpoints every
    FINE_STEP from FINE_BEFORE before it to FINE_AFTER after it."""
    h = edge / 2
    n0 = int(np.floor((FINE_BEFORE - h) / FINE_STEP))
    n1 = int(np.floor((FINE_AFTER - h) / FINE_STEP))
    pts = [(t_edge - h - k * FINE_STEP, v0) for k in range(n0, 0, -1)]
    pts += [(t_edge - h, v0), (t_edge + h, v1)]
    pts += [(t_edge + h + k * FINE_STEP, v1) for k in range(1, n1 + 1)]
    return pts


def _slice_top(chan):
    """The top of a data run and of the Vref check's swing run: the supplies, each cursor input
    through the serializer's last-stage cell with its select held, the lane's TX level, channel
    `chan` and the lane's RX level, q_r and q_f with their wire loads."""
    top = _supplies()
    top.append("* cursor inputs: the serializer's last-stage cell with its select held, a passing")
    for c in ("dpre", "dm", "dpost"):
        top.append(f"xbuf_{c} 0 vbench {c}_src {c}_in BUFx4_ASAP7_75t_R")
        top.append(f"cw_{c}_in {c}_in 0 {{wire_ff*cap_scale*1f}}")
        top.append(f"xmux_{c} {c}_in mux_sb mux_s mux_sb {c} vdd 0 ser_mux2 mo=5 nt=5 ntp=8")
    top.append(_lane_line("xtx"))
    top.append(f"xch pad_tx pad_rx n1_near n1_far n2_near n2_far 0 chan_{chan}")
    top.append(_lane_line("xrx"))
    top.append("cw_q_r q_r 0 {wire_ff*cap_scale*1f}")
    top.append("cw_q_f q_f 0 {wire_ff*cap_scale*1f}")
    return top


def _check_stim(tstop):
    stim = ["* ---- the Vref check's sources (written by model/blocks.py)",
            "* Gear integration: with the trapezoidal rule the quiet pad rang +-0.3 mV from step to",
            "* step at the long steps between the events (a scratch run at tt)",
            ".option method=gear"]
    for n in NEIGHBOURS:
        stim.append(f"V{n}_src {n}_src 0 {_pwl([(0.0, 0.0), (tstop, 0.0)])}")
        stim.append(f"R{n}s {n}_src {n}_near 40")
        stim.append(f"R{n}t {n}_far vtt {lane.neighbour_far_ohm():g}")
    return stim


def swing_deck(corner, header, netlist, vdd):
    """Text of the vref_swing run (see above), its stop time, its saved nets and its FinFET counts."""
    codes = vref_check_codes(corner)
    bits = lane.code_bits(codes)
    static = {n: (lane.code_block(n), lv) for n, lv in bits.items() if not n.startswith("dly")}
    static["mux_s"] = ("tx", 1)
    static["mux_sb"] = ("tx", 0)
    static["ck_r"] = ("rx", 0)
    static["ck_f"] = ("rx", 0)
    tstop = SWING_STOP
    stim = _check_stim(tstop)
    src = {"dm": [(0.0, 0.0)] + _fine_edge(SWING_DM_RISE, 0.0, vdd),
           "dpre": [(0.0, 0.0), (tstop, 0.0)], "dpost": [(0.0, 0.0), (tstop, 0.0)]}
    for c in ("dpre", "dm", "dpost"):
        stim.append(f"V{c}_src {c}_src 0 {_pwl(src[c])}")
    stim += _ties(static)
    saved = list(SWING_SAVED)
    ics = {lane.VREF_NET: vdd * (80 + codes["vref_code"]) / 160}
    text, info = _assemble("vref_swing", header, netlist, ("tx_drv.sp", "odt.sp", "rx_dq.sp"),
                           ["chan_long.sp"], _slice_top("long"), stim,
                           {n: lv for n, (_, lv) in static.items()}, saved, ics, tstop, TMAX_VREF)
    return text, tstop, saved, info


def _level_card(level, name):
    """The one card of spice/LEVEL named `name` (its nets as the level names them)."""
    rows = [ln for ln in (ROOT / "spice" / level).read_text().splitlines() if ln.startswith(name + " ")]
    if len(rows) != 1:
        raise ValueError(f"spice/{level} has {len(rows)} cards named {name}")
    return rows[0]


DAC_TAG = "vref_dac"


def dac_deck(header, netlist, vdd):
    """Text of the vref_dac run (see above): one operating point a code of VREF_CHECK_CODES, each
    echoed as `vref_dac code C vref V` after a `destroy all`, so that a code whose operating point
    fails leaves no value to echo (`read_dac_log` reads it as none)."""
    card = _level_card("rx_dq.sp", "xvref").split()
    if card[-1] != "vref_dac" or len(card) != 11:
        raise ValueError("spice/rx_dq.sp: xvref is not a vref_dac call of ten nets")
    card = [("0" if x == "vss" else x) for x in card[:-1]] + [card[-1]]
    lines = [f"* bytepodslice model Vref check {DAC_TAG} (written by model/blocks.py)",
             f'.include "{header}"', f'.include "{netlist}"',
             ".param " + " ".join(f"b{b}=0" for b in range(6)),
             "Vvddq vddq 0 {vdd}", "Vbench vbench 0 {vdd}",
             "* the DAC call of spice/rx_dq.sp (vss as the ground); vref's wire load is the DAC's own",
             " ".join(card)]
    for b in range(6):
        lines += [f"Vvc{b}_src vc{b}_src 0 {{b{b}*vdd}}",
                  f"xbvc{b} 0 vbench vc{b}_src vref_code{b} BUFx4_ASAP7_75t_R",
                  f"cw_vref_code{b} vref_code{b} 0 {{wire_ff*cap_scale*1f}}"]
    lines += [".option abstol=1e-11 klu", ".control", "set numdgt=12"]
    for c in VREF_CHECK_CODES:
        lines += [f"alterparam b{b} = {(c >> b) & 1}" for b in range(6)]
        lines += ["reset", "destroy all", "op", f"echo {DAC_TAG} code {c} vref $&v(vref)"]
    lines += ["rusage all", f"echo {DAC_TAG}_run_complete", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_dac_log(log_text):
    """The DAC's readings from the vref_dac run's log: {'codes': VREF_CHECK_CODES, 'vref_v': [V, or
    None for a code whose operating point ngspice could not find (its echo carries no value)]}.
    Raises ValueError unless the run completed and echoed each code once, in order, each with a
    number or nothing."""
    if f"{DAC_TAG}_run_complete" not in log_text:
        raise ValueError(f"vref check ({DAC_TAG}): the run did not complete")
    rows = re.findall(rf"^{DAC_TAG} code (\S+) vref[ \t]*(\S*)[ \t]*$", log_text, re.M)
    codes = [r[0] for r in rows]
    if codes != [str(c) for c in VREF_CHECK_CODES]:
        raise ValueError(f"vref check ({DAC_TAG}): echoed codes {codes}, not {list(VREF_CHECK_CODES)}")
    vals = []
    for c, v in rows:
        if v == "":
            vals.append(None)
            continue
        try:
            x = float(v)
        except ValueError:
            raise ValueError(f"vref check ({DAC_TAG}): code {c} gave {v!r}, not a number") from None
        if not math.isfinite(x):
            raise ValueError(f"vref check ({DAC_TAG}): code {c} gave {v!r}")
        vals.append(x)
    return {"codes": list(VREF_CHECK_CODES), "vref_v": vals}


def _vectors(w, nets, tstop, what):
    t = np.asarray(w["time"], dtype=float)
    vecs = {}
    for net in nets:
        key = f"v({net})"
        if key not in w:
            raise ValueError(f"{what}: no vector {key}")
        v = np.asarray(w[key], dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ValueError(f"{what}: {key} is not a finite record on the time axis")
        vecs[net] = v
    if t.size < 2 or t[0] > 1e-12 or t[-1] < 0.999 * tstop:
        raise ValueError(f"{what}: the record spans {t[0] if t.size else 0:.4g} to "
                         f"{t[-1] if t.size else 0:.4g} s (0 to {tstop:.4g} s needed)")
    return t, vecs


def _settled(t, v, tr, what):
    a, b = float(lm.sample(t, v, tr - VREF_SETTLE_SPAN)), float(lm.sample(t, v, tr))
    if abs(b - a) > VREF_SETTLE_TOL_V:
        raise ValueError(f"{what} moved {1e3 * abs(b - a):.2f} mV over the "
                         f"{1e9 * VREF_SETTLE_SPAN:g} ns before its reading (not settled)")
    return b


def read_swing_run(w, vdd):
    """The receive pad's two levels from the vref_swing run's waveforms: {'swing_lo_v',
    'swing_hi_v'} (pad_rx at SWING_PAD_LO, dm low, and at SWING_PAD_HI, dm high). Raises
    ValueError when a vector is missing or not finite, the record ends before the last reading, dm
    does not rise once, where the run drives it, and never fall (after SWING_START_SKIP), or a
    level had not settled."""
    t, vecs = _vectors(w, SWING_SAVED, SWING_STOP, "vref check (swing)")
    _one_crossing(t, vecs["dm"], vdd / 2, "rise", SWING_DM_RISE - 100e-12, SWING_DM_RISE + 100e-12,
                  "vref check (swing) dm")
    late = t >= SWING_START_SKIP                 # the zero-volt start's own transient aside
    if lm.crossings(t[late], vecs["dm"][late], vdd / 2, "rise").size != 1 or lm.crossings(
            t[late], vecs["dm"][late], vdd / 2, "fall").size != 0:
        raise ValueError("vref check (swing): dm crosses its middle more than once")
    return {"swing_lo_v": _settled(t, vecs["pad_rx"], SWING_PAD_LO, "the pad's low level"),
            "swing_hi_v": _settled(t, vecs["pad_rx"], SWING_PAD_HI, "the pad's high level")}


def read_swing_file(path, vdd):
    """`read_swing_run` on the vref_swing run's wrdata file (benches/lanemeas.py read_wrdata,
    which refuses a missing, garbled or ragged file)."""
    return read_swing_run(lm.read_wrdata(path, [f"v({n})" for n in SWING_SAVED]), vdd)


def run_vref_check(run_dir, corner=None, log=print):
    """The Vref check's two runs at the bench's corner, side by side (one ngspice thread each):
    (the readings of both, {'cpu_s': the two runs' CPU seconds, 'runs': each run's cost})."""
    import ngbatch
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = corner or env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text, tstop, saved, info = swing_deck(corner, header, netlist, vdd)
    (run_dir / f"{DAC_TAG}.sp").write_text(dac_deck(header, netlist, vdd))
    log(f"model: Vref check runs vref_swing ({info['finfets']} FinFETs) and {DAC_TAG} (codes "
        f"{', '.join(str(c) for c in VREF_CHECK_CODES)}, one operating point each) side by side")

    def dac():
        rc, log_text, cpu = ngbatch.run_timed(run_dir, f"{DAC_TAG}.sp", f"{DAC_TAG}.log")
        if rc != 0:
            raise RuntimeError(f"ngspice failed in the Vref check's run {DAC_TAG} (exit {rc}); see "
                               f"{run_dir / (DAC_TAG + '.log')}")
        return read_dac_log(log_text), cpu
    (w, cpu_s, iters), (r_dac, cpu_d) = ngbatch.side_by_side(
        [lambda: run_ngspice(run_dir, "vref_swing", text, saved, tstop), dac])
    r = {**read_swing_run(w, vdd), **r_dac}
    cost = {"vref_swing": {"cpu_s": cpu_s, "newton_iterations": iters, **info},
            DAC_TAG: {"cpu_s": cpu_d}}
    return r, {"cpu_s": cpu_s + cpu_d, "runs": cost}


def timing_codes(corner):
    """The delay codes of the timing run in order (DLY_POINTS)."""
    return list(DLY_POINTS)


def timing_deck(corner, header, netlist, vdd, chan="long"):
    """Text of the timing run's deck (see the module text) with the DQS pair on channel `chan`, its
    stop time and the code windows."""
    if chan not in CHANNELS:
        raise ValueError(f"no channel {chan!r}")
    codes = lane.codes(corner)
    dly_list = timing_codes(corner)
    tstop = TIMING_START + (len(dly_list) - 0.5) * DLY_WINDOW + 20e-12
    nbits = int(np.ceil(tstop / UI)) + 8
    nbits += (-nbits) % 8
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    # PRBS7 whatever the lane's pattern (lane.py --prbs): every kind of cursor-input crossing (parity
    # and direction) must come early in the run, and the pattern of the block runs is the CI lanes'
    sent, _, stim_text = lane.stimulus(nbits, order=7)
    keep, skipping = [], False
    for ln in stim_text.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0].startswith("+"):          # a continuation line goes with its card
            if not skipping:
                keep.append(ln)
            continue
        # the data channel's neighbours are not in this deck; the delay code is driven below
        skipping = (w[0] in ("Bn1", "Bn2", "Rn1s", "Rn1t", "Rn2s", "Rn2t")
                    or w[0].startswith("Rroute_dly"))
        if not skipping:
            keep.append(ln)
    stim = keep
    # the DQS channel's aggressor runs as in the lane: its crosstalk moves single strobes by a few
    # ps (the mean of a window's strobes carries that), and it is what narrows the pulses that the
    # loaded chain loses at ss (docs/failures.md), which a code's window must be able to show
    # the delay code: each bit a PWL source behind a kit BUFx4, stepping through the windows
    h = EDGE / 2
    for b in range(6):
        pts = [(0.0, vdd * ((dly_list[0] >> b) & 1))]
        for k in range(1, len(dly_list)):
            tk = TIMING_START + k * DLY_WINDOW - 0.5 * DLY_WINDOW
            old, new = (dly_list[k - 1] >> b) & 1, (dly_list[k] >> b) & 1
            if old != new:
                pts += [(tk - h, vdd * old), (tk + h, vdd * new)]
        stim.append(f"Vdly{b}_src dly{b}_src 0 {_pwl(pts)}")
        stim.append(f"xbdly{b} 0 vbench dly{b}_src dly{b} BUFx4_ASAP7_75t_R")
    top = _supplies()
    top.append(_lane_line("xser"))
    top.append("* the serializer's load: tx_drv's cursor buffers and routes (spice/tx_drv.sp)")
    for c in ("dpre", "dm", "dpost"):
        top += [f"crs{c} {c} 0 {{5*0.2/0.15*wire_ff*cap_scale*1f}}",
                f"xb1{c} {c} {c}_t vdd 0 ctl_inv mo=32",
                f"crt{c} {c}_t 0 {{33*0.2/0.15*wire_ff*cap_scale*1f}}"]
        for r in "abc":
            top += [f"xb2{c}{r} {c}_t {c}_{r} vdd 0 ctl_inv mo=20",
                    f"crb{c}{r} {c}_{r} 0 {{16.5*0.2/0.15*wire_ff*cap_scale*1f}}"]
    top.append("* the strobes' load: the two slicers of rx_dq (inputs held apart, so each decides a one at")
    top.append("* every strobe) and the demux with the des8to16 input stand-ins, as in the lane")
    top.append("xsr rx_hi rx_lo ck_r trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 q_r qb_r vdd 0 sa_slicer")
    top.append("xsf rx_hi rx_lo ck_f trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 trim_f5 q_f qb_f vdd 0 sa_slicer")
    top += _lane_block("xdmx", "xfc7")
    dqs = _lane_block("xpkd", "xdqs")
    n = sum(1 for ln in dqs if ln.startswith("xchd ") and ln.endswith(" chan_long"))
    if n != 1:
        raise ValueError(f"benches/lane.sp: expected one DQS channel instance xchd, found {n}")
    top += [ln[:-len("chan_long")] + f"chan_{chan}" if ln.startswith("xchd ") else ln for ln in dqs]
    static = {n: lv for n, lv in lane.code_bits(codes).items() if not n.startswith("dly")}
    for blk in ("tx", "rx", "dqs"):
        static[f"{blk}_hi"], static[f"{blk}_lo"] = 1, 0
    levels = ("ser8to1.sp", "tx_drv.sp", "odt.sp", "dqs_path.sp", "rx_demux.sp")
    saved = ["dpre", "dm", "dpost", "ck_r", "ck_f", "dly0"]
    ics = dict(lane.DIV_IC)
    text, info = _assemble("timing", header, netlist, levels, [f"chan_{chan}.sp"], top, stim, static,
                           saved, ics, tstop, lane.TMAX)
    windows = [(TIMING_START + k * DLY_WINDOW - 0.5 * DLY_WINDOW, TIMING_START + (k + 0.5) * DLY_WINDOW)
               for k in range(len(dly_list))]
    return text, tstop, saved, info, dly_list, windows, sent


def _assemble(tag, header, netlist, levels, chans, top, stim, static, saved, ics, tstop, tmax):
    lv = [ROOT / "spice" / f for f in levels]
    ch = [ROOT / "channels" / f for f in chans]
    inc = [header, netlist] + [str(p) for p in lv + ch]
    defs = "\n".join(pathlib.Path(p).read_text() for p in [netlist] + [str(q) for q in lv + ch])
    top_text = "\n".join(top)
    stim_text = "\n".join(stim)
    red_top, reduced, before, after = lane.reduce_top(top_text, defs, list(saved) + list(ics),
                                                      static, stim_text)
    ic = " ".join(f"v({n})={v:.6g}" for n, v in ics.items())
    saves = " ".join(f"v({n})" for n in saved)
    text = "\n".join(
        [f"* bytepodslice model block run {tag} (written by model/blocks.py)"]
        + [f'.include "{p}"' for p in inc]
        + ["* ---- the levels' copies with identical parallel instances merged (benches/lanemerge.py)",
           reduced, "* ---- top", red_top, stim_text,
           f".ic {ic}",
           ".option abstol=1e-11 klu",
           f".tran 0.5p {tstop:.4e} 0 {tmax:.3g} uic",
           ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
           f"save {saves}", "run", f"wrdata {tag}.dat {saves}", "rusage all",
           f"echo {tag}_run_complete", "quit", ".endc", ".end", ""])
    return text, {"finfets": after, "finfets_drawn": before}


def run_ngspice(run_dir, tag, text, saved, tstop, progress=None):
    """Run one deck with one thread; return (waveforms, CPU seconds of that ngspice process,
    Newton iterations). Raises RuntimeError when ngspice fails, stops early or reports an error.
    progress(minutes) is called once a minute while it runs (benches/ngbatch.py run_timed)."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{tag}.sp").write_text(text)
    rc, log_text, cpu = ngbatch.run_timed(run_dir, f"{tag}.sp", f"{tag}.log", progress)
    if rc != 0 or f"{tag}_run_complete" not in log_text:
        raise RuntimeError(f"ngspice failed in block run {tag} (exit {rc}); see {run_dir / (tag + '.log')}")
    for bad in ("Error:", "imestep too small", "singular matrix"):
        if bad in log_text:
            raise RuntimeError(f"ngspice reported '{bad}' in block run {tag}")
    w = lm.read_wrdata(run_dir / f"{tag}.dat", [f"v({n})" for n in saved])
    if w["time"][-1] < 0.999 * tstop:
        raise RuntimeError(f"block run {tag} ended early at {w['time'][-1]:.4e} s")
    iters = int(lm.rusage_value(log_text, "Transient iterations"))
    return w, cpu, iters


def run_side_by_side(run_dir, jobs, log=print):
    """Run block decks side by side, one ngspice process (one thread) each.

    jobs: [(tag, deck text, saved nets, stop time)]. Every deck is written before any runs; each
    runs in a thread of its own that waits on its ngspice process. A line once a minute says which
    runs are still going. Returns {tag: (waveforms, CPU s, Newton iterations)} once every run has
    ended; the first failure (in the order of jobs) is raised after all have ended, so that no
    ngspice is left running behind the bench."""
    import threading
    tags = [j[0] for j in jobs]
    if len(set(tags)) != len(tags):
        raise ValueError(f"run_side_by_side: tags must differ, got {tags}")
    state = {t: "running" for t in tags}
    lock = threading.Lock()

    def progress(tag):
        def tick(minutes):
            with lock:
                if tag == next(t for t in tags if state[t] == "running"):
                    log("model: block runs " + ", ".join(f"{t} {state[t]}" for t in tags)
                        + f", {minutes} min")
        return tick

    def one(job):
        tag, text, saved, tstop = job
        try:
            return run_ngspice(run_dir, tag, text, saved, tstop, progress(tag))
        finally:
            with lock:
                state[tag] = "done"

    return dict(zip(tags, ngbatch.side_by_side([lambda j=j: one(j) for j in jobs])))


# ---------------------------------------------------------------------------------------------
# Reading the runs (product code: tests/test_model.py checks them on synthetic waveforms)

RESP_DT = 0.5e-12        # the responses' uniform time step
RESP_PRE = 0.2e-9        # each response starts this long before its input crossing


def _one_crossing(t, v, level, edge, lo, hi, what):
    """The single crossing of `level` on `edge` between lo and hi; raises unless there is one."""
    c = lm.crossings(t, v, level, edge)
    c = c[(c > lo) & (c < hi)]
    if c.size != 1:
        raise ValueError(f"{what}: {c.size} {edge} crossings between {lo:.4g} and {hi:.4g} s (one needed)")
    return float(c[0])


def event_response(t, vin, vout, vdd, t_src, edge, length, what):
    """The response of `vout` to one edge of `vin` near source time t_src.

    The time origin is vin's 50 % crossing on `edge` within 100 ps of t_src; the response is
    vout(t0 + tau) - vout(t0 - RESP_PRE) for tau from -RESP_PRE to length - RESP_PRE on a uniform
    grid of RESP_DT. Raises when vout moved more than SETTLE_TOL_V over the 200 ps before that
    (not settled), or the window leaves the record. Returns (t0, baseline, response array)."""
    t0 = _one_crossing(t, vin, vdd / 2, edge, t_src - 100e-12, t_src + 100e-12, what)
    tb = t0 - RESP_PRE
    if tb - 200e-12 < t[0] or t0 + length - RESP_PRE > t[-1]:
        raise ValueError(f"{what}: its window leaves the record")
    base = float(lm.sample(t, vout, tb))
    drift = abs(base - float(lm.sample(t, vout, tb - 200e-12)))
    if drift > SETTLE_TOL_V:
        raise ValueError(f"{what}: the output moved {drift * 1e3:.2f} mV in the 200 ps before the "
                         "event (not settled)")
    tau = np.arange(int(round(length / RESP_DT))) * RESP_DT - RESP_PRE
    return t0, base, lm.sample(t, vout, t0 + tau) - base


DRIVER_EDGE_REF = 150e-12


def driver_edge(tx, dt, pre):
    """The driver's own edge at the pad from pad_tx's rising step (on the grid dt, first sample at
    -pre): its 20-80 % time and its 50 % time, of the level DRIVER_EDGE_REF after the input's
    crossing: the step the driver launches into the line, before the far end's reflection returns
    (at least twice the channel's delay, 0.38 ns on the short channel) moves the pad again."""
    tx = np.asarray(tx, dtype=float)
    tau = np.arange(tx.size) * dt - pre
    ref = float(np.interp(DRIVER_EDGE_REF, tau, tx))
    if not ref > 0:
        raise ValueError("driver_edge: pad_tx's step does not rise")
    c = {}
    for x in (0.2, 0.5, 0.8):
        k = lm.crossings(tau[tau <= DRIVER_EDGE_REF], tx[tau <= DRIVER_EDGE_REF], x * ref, "rise")
        if k.size == 0:
            raise ValueError(f"driver_edge: pad_tx's step never reaches {100 * x:.0f} % of its launch")
        c[x] = float(k[0])
    return c[0.8] - c[0.2], c[0.5]


def read_data_run(w, chan, vdd):
    """The data run's responses at the slicer input (pad_rx), its levels and its Vref.

    Returns a dict: 'dt', 'pre' (RESP_PRE), and per event 'dm_rise', 'dm_fall', 'dpost_rise',
    'dpost_fall' (step responses), each a list of floats
    from -RESP_PRE after its input's 50 % crossing; for each neighbour n1, n2 'nK_step' and
    'nK_near_step' (its source's fast step, at pad_rx and at its own near end, from the source's
    50 % time: read on STEPPED_NEIGHBOUR, the other neighbour's entries copies of those by the
    channel's symmetry, module text) and 'tx_dm_rise', 'tx_dm_fall', 'tx_dpost_rise', 'tx_dpost_fall' (pad_tx from each
    cursor event's input crossing over TX_EDGE_SPAN: the victim's launched edges); 'base' (pad_rx before the first
    event: every cursor input low), 'vref' (the DAC's output at the end) and 'tx_rise' (pad_tx's
    rising step at the driver, for the FFT check), 'tx_edge_2080' and 'tx_delay' (its launched
    edge's 20-80 % time and 50 % time, `driver_edge`)."""
    t = w["time"]
    times, _ = event_times(chan)
    L = WINDOW[chan]
    out = {"dt": RESP_DT, "pre": RESP_PRE}
    spec = {"dm_rise": ("v(dm)", "rise"), "dm_fall": ("v(dm)", "fall"),
            "dpost_rise": ("v(dpost)", "rise"), "dpost_fall": ("v(dpost)", "fall")}
    for ev, (net, edge) in spec.items():
        _, base, r = event_response(t, w[net], w["v(pad_rx)"], vdd, times[ev], edge, L, f"{chan} {ev}")
        out[ev] = r.tolist()
        if ev == "dm_rise":
            out["base"] = base
    # the neighbours (model/xtalk.py `neighbour_paths` launches them from these): each
    # neighbour's source step at pad_rx and at its own near end, from the source time (a bench PWL,
    # not saved: its 50 % point is the source time itself), and pad_tx's launched edge of each
    # cursor event from that input's 50 % crossing (the victim's own edges, which the neighbours copy)
    tau = np.arange(int(round(L / RESP_DT))) * RESP_DT - RESP_PRE
    n = STEPPED_NEIGHBOUR
    t0 = times[f"{n}_step"]
    for net, key in (("v(pad_rx)", f"{n}_step"), (f"v({n}_near)", f"{n}_near_step")):
        tb = t0 - RESP_PRE
        base = float(lm.sample(t, w[net], tb))
        drift = abs(base - float(lm.sample(t, w[net], tb - 200e-12)))
        if drift > SETTLE_TOL_V:
            raise ValueError(f"{chan} {key}: not settled ({drift * 1e3:.2f} mV)")
        out[key] = (lm.sample(t, w[net], t0 + tau) - base).tolist()
    for m in NEIGHBOURS:
        if m != n:
            out[f"{m}_step"] = list(out[f"{n}_step"])
            out[f"{m}_near_step"] = list(out[f"{n}_near_step"])
    tau_e = np.arange(int(round(TX_EDGE_SPAN / RESP_DT))) * RESP_DT - RESP_PRE
    for ev in ("dm_rise", "dm_fall", "dpost_rise", "dpost_fall"):
        net, edge = spec[ev]
        t0 = _one_crossing(t, w[net], vdd / 2, edge, times[ev] - 100e-12, times[ev] + 100e-12,
                           f"{chan} {ev} (pad_tx)")
        base = float(lm.sample(t, w["v(pad_tx)"], t0 - RESP_PRE))
        out[f"tx_{ev}"] = (lm.sample(t, w["v(pad_tx)"], t0 + tau_e) - base).tolist()
    _, _, tx = event_response(t, w["v(dm)"], w["v(pad_tx)"], vdd, times["dm_rise"], "rise", L,
                              f"{chan} pad_tx")
    out["tx_rise"] = tx.tolist()
    out["tx_edge_2080"], out["tx_delay"] = driver_edge(tx, RESP_DT, RESP_PRE)
    out["vref"] = float(w[f"v({lane.VREF_NET})"][-1])
    return out


def read_timing_run(w, vdd, sent, dly_list, windows):
    """Bit timing on the cursor inputs and the strobe phase at each delay code.

    Cursor inputs: every 50 % crossing of dm, dpre and dpost after TIMING_START / 2 is paired with
    the bit boundary it carries: dm's UI j carries bit j - shift (shift found by sampling dm at
    mid-UI and finding the one place of that record in the sent bits), dpre one bit later, dpost one bit earlier. Each
    crossing is then t0 + j UI + offset, and the offsets are averaged by path, by the parity of j
    (even UIs are launched by rising ck8 edges) and by direction.
    Strobes: the ck_r and ck_f rising crossings in the second half of each code's window (the
    first half lets the chain settle after the code changes); each must be 0.6 to 1.4 strobe
    periods after the one before (a lost strobe leaves a gap of two), else the code is marked lost. The phase is their circular
    mean modulo the strobe period.

    Returns {'t0': s, 'shift': int, 'offsets': {path: {'even_rise', ...}}, 'codes': [..],
    'ck_r': [phase or None], 'ck_f': [...], 'period': s}."""
    t = w["time"]
    vm = w["v(dm)"]
    t_first = 0.5 * TIMING_START
    cr = lm.crossings(t, vm, vdd / 2, "rise")
    cf = lm.crossings(t, vm, vdd / 2, "fall")
    allc = np.sort(np.concatenate([cr, cf]))
    allc = allc[allc > t_first]
    if allc.size < 8:
        raise ValueError(f"timing: only {allc.size} dm crossings")
    ph = np.angle(np.mean(np.exp(2j * np.pi * allc / UI))) / (2 * np.pi) * UI % UI
    j0 = int(np.ceil((t_first - ph) / UI))
    jn = int(np.floor((t[-1] - ph) / UI)) - 1
    js = np.arange(j0, jn)
    mids = ph + (js + 0.5) * UI
    levels = (lm.sample(t, vm, mids) > vdd / 2).astype(np.uint8)
    # dm's UI j0 + i carries sent bit m + i for the one m that matches every bit
    hits = [m for m in range(0, len(sent) - levels.size + 1)
            if np.array_equal(sent[m:m + levels.size], levels)]
    if len(hits) != 1 or levels.size < 24:
        raise ValueError(f"timing: dm matches the sent bits at {len(hits)} offsets over "
                         f"{levels.size} UIs (one needed, over at least 24)")
    shift = int(j0 - hits[0])
    # bit k starts on dm at ph + (k + shift) UI
    t0 = ph + shift * UI
    offsets = {}
    for path, lag in (("dm", 0), ("dpre", -1), ("dpost", 1)):
        v = w[f"v({path})"]
        acc = {}
        for edge in ("rise", "fall"):
            for c in lm.crossings(t, v, vdd / 2, edge):
                if c < t_first:
                    continue
                j = int(round((c - t0) / UI))       # the boundary: dm's bit j - lag starts here
                k = j - lag
                if not 1 <= k < len(sent) or sent[k] == sent[k - 1]:
                    raise ValueError(f"timing: a {path} crossing at {c:.4e} s meets no bit change")
                key = f"{'even' if j % 2 == 0 else 'odd'}_{edge}"
                acc.setdefault(key, []).append(c - (t0 + j * UI))
        if len(acc) != 4:
            raise ValueError(f"timing: {path} lacks crossings of some kind: {sorted(acc)}")
        offsets[path] = {key: float(np.mean(x)) for key, x in acc.items()}
        spread = max(abs(x - np.mean(vals)) for vals in acc.values() for x in vals)
        offsets[path]["spread"] = float(spread)
    out = {"t0": float(t0), "shift": int(shift), "offsets": offsets, "codes": list(dly_list),
           "period": STROBE_PERIOD, "ck_r": [], "ck_f": []}
    for name in ("ck_r", "ck_f"):
        c = lm.crossings(t, w[f"v({name})"], vdd / 2, "rise")
        for lo, hi in windows:
            s = c[(c > lo + 0.5 * (hi - lo)) & (c < hi)]
            gaps = np.diff(s) / STROBE_PERIOD if s.size > 1 else np.array([])
            if s.size < 2 or gaps.min() < 0.6 or gaps.max() > 1.4:
                out[name].append(None)
                continue
            p = np.angle(np.mean(np.exp(2j * np.pi * s / STROBE_PERIOD))) / (2 * np.pi)
            out[name].append(float(p * STROBE_PERIOD % STROBE_PERIOD))
    return out


def run_blocks(run_dir, corner=None, log=print, channels=CHANNELS, timing="long"):
    """The block runs of a corner: the data runs of `channels` (default both) and the timing run with
    the DQS pair on channel `timing` (None: no timing run), side by side, one ngspice thread each
    (`run_side_by_side`); returns the results as a dict of plain values:
    {'corner', 'vdd', 'codes', 'data': {'long': read_data_run(...), 'short': ...},
     'timing': read_timing_run(...) with 'channel' (when made),
     'cost': {tag: {'cpu_s', 'newton_iterations', 'finfets'}}}."""
    if any(c not in CHANNELS for c in channels) or not (channels or timing):
        raise ValueError(f"run_blocks: channels must be some of {CHANNELS}, got {channels!r}")
    if timing is not None and timing not in CHANNELS:
        raise ValueError(f"run_blocks: the timing run's channel must be one of {CHANNELS}, got {timing!r}")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = corner or env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    run_dir = pathlib.Path(run_dir)
    res = {"corner": corner, "vdd": vdd, "data": {}, "cost": {}, "codes": lane.codes(corner)}
    jobs, infos = [], {}
    for chan in channels:
        text, tstop, saved, info = data_deck(chan, corner, header, netlist, vdd)
        jobs.append((f"data_{chan}", text, saved, tstop))
        infos[f"data_{chan}"] = info
    if timing is not None:
        text, tstop, saved, info, dly_list, windows, sent = timing_deck(corner, header, netlist, vdd,
                                                                         timing)
        jobs.append(("timing", text, saved, tstop))
        infos["timing"] = info
    log("model: block runs " + ", ".join(j[0] for j in jobs) + " side by side, one ngspice thread each")
    out = run_side_by_side(run_dir, jobs, log)
    for tag, (w, cpu, iters) in out.items():
        if tag == "timing":
            res["timing"] = read_timing_run(w, vdd, sent, dly_list, windows)
            res["timing"]["channel"] = timing
        else:
            chan = tag[len("data_"):]
            res["data"][chan] = read_data_run(w, chan, vdd)
        res["cost"][tag] = {"cpu_s": cpu, "newton_iterations": iters, **infos[tag]}
        log(f"model: block run {tag} done, {cpu:.1f} CPU s, {infos[tag]['finfets']} FinFETs")
    return res
