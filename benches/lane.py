#!/usr/bin/env python3
"""The lane bench: PRBS7 at 16 Gb/s through the transistor slice and the long or short channel.

Options (none in the CI lanes): --prbs 15 or 31 sends PRBS15 or PRBS31 (rtl/prbs.sv's polynomials
and bit order; `dq_seed`, `neighbour_bits`) in place of PRBS7 on the DQ and its neighbours; such a
run serves no row and prints the pattern (prbs) and its compared bits' longest runs (run_ones_max,
run_zeros_max) and share of ones (ones_share). --odt 40 sets the 40 ohm ODT (rtl/regs.sv odt_sel = 1)
from the training on, so the model's block runs and its choice are made with it, and terminates the
neighbours' far ends alike (neighbour_far_ohm). --pre-db best runs the pre-cursor tap above 0 dB
that the model's eye at the target BER finds the most margin for, the post re-chosen for each
(`pre_choice`; --pre-db N holds N dB), and prints the model's eye of its own choice (model_pre0_*)
and of each pre setting tried (model_preQ_*) beside the lane's. A run with any of these options
serves no row; it prints odt_sel.

Run by signoff as the command of [[bench]] lane (long channel, and by `make lane` through
`signoff sim`) and of [[bench]] lane_short (`--channel short`: the same slice, its DQS pair and
the DQ's neighbours over the short channel, on the short channel's own codes). It
writes the lane deck in $SIGNOFF_DIR from $SIGNOFF_HEADER (models, corner, parameters),
$SIGNOFF_NETLIST (the leaf cells and the kit cells the bench uses), the hand-written levels in
spice/, the channel subcircuits and the lane's top benches/lane.sp, adds the bench's sources,
runs ngspice with one thread, and prints

    errors         bit errors over the compared bits (read at the rx_demux outputs)
    bits           bits compared, after the settling preamble
    eye_mv         slicer-input eye height at the slicers' decision instants, mV: the least
                   (pad - vref) at the decision of a one minus the greatest at the decision of a
                   zero; a decision instant is its strobe's 50 % crossing (ck_r or ck_f rising
                   at vdd/2) plus the slicer's aperture delay that the training measured at this
                   corner and load (benches/aperture.py)
    energy_pj_bit  charge from the IP's supplies, vdd and vddq (TX, RX, ODT, the whole DQS
                   pair), over the compared bits' window times the supply, per bit: the sum of
                   the blocks' figures below (each block has a supply source of its own in
                   benches/lane.sp, ENERGY_BLOCKS)

and the same energy by block (pJ/bit, each block's own supply source over the same window):

    energy_ser_pj_bit        DQ: the 8:1 serializer tree and its clock stages (vdd)
    energy_txpre_pj_bit      DQ: the driver's pre-drivers and tap selects (vdd)
    energy_txdrv_pj_bit      DQ: the driver's slices (vddq)
    energy_rx_pj_bit         DQ: the slicers with their trims and the 1:8 demux (vdd)
    energy_odt_vref_pj_bit   DQ: the ODT legs and the Vref DAC (vddq; a driven low's
                             termination current flows from here)
    energy_dqs_txpre_pj_bit  DQS: the pair's clock stages, muxes and pre-drivers (vdd)
    energy_dqs_txdrv_pj_bit  DQS: the two drivers' slices (vddq)
    energy_dqs_odt_pj_bit    DQS: the pair's ODT legs (vddq)
    energy_dqs_rx_pj_bit     DQS: the DQ's own dqs_path: receiver, divider and latch, delay
                             rails, XORs (vdd)
    energy_dq_pj_bit         the five DQ blocks: one DQ's own share
    energy_dqs_pj_bit        the four DQS blocks: the whole pair, charged to this one DQ as
                             energy_pj_bit does (energy_pj_bit = energy_dq + energy_dqs)
    energy_dqs_own_pj_bit    the DQS blocks that each DQ of the byte has of its own
                             (BYTE_OWN: dqs_rx)
    energy_dqs_shared_pj_bit the DQS blocks that the byte has once for its 8 DQ (BYTE_SHARED:
                             dqs_txpre, dqs_txdrv, dqs_odt); energy_dqs = own + shared
    energy_byte_dq_pj_bit    a DQ of the byte: energy_dq + energy_dqs_own + energy_dqs_shared / 8

Which blocks are a DQ's own and which the byte shares. The registers (rtl/regs.sv) give every DQ
channel a DQS delay code of its own, so each DQ has its own delay rails: its own dqs_path (spice/
dqs_path.sp: the DQS receiver dqs_rx, the divider dqs_div and the latch dqs_lat that make the
half-rate phases, the four rails of dly_cell with their dqs_xc, and the two strobe_xor that give its
slicers ck_r and ck_f), on the one source vvdd_dqsrx of the lane's deck. As drawn, the receiver is
inside dqs_path, so each DQ has its own receiver too; that source's one other load is the vdd pin of
the pair's two ODT levels, which spice/odt.sp does not use inside (no current). So the block dqs_rx
is the DQ's own whole, and nothing in it is split. What the byte truly shares over its 8 DQ is the
DQS pair itself: its clock stages, muxes and pre-drivers (dqs_txpre), its two drivers' slices
(dqs_txdrv) and the ODT on its two lines (dqs_odt). The DQ's five blocks (ser, txpre, txdrv, rx,
odt_vref) are its own. (The lane's pair drives one dqs_path; in the byte it drives eight, whose
input load this deck does not carry.)

and a few figures that explain them, and the run's cost:

    align_shift_bits   the shift, in bits, at which the received stream matches the sent one
                       best (the pipeline's bit offset from the bench's d0..d7 slots to b0..b7;
                       not a latency in time)
    match_fraction     the share of matching bits at that shift (near 0.5 for unrelated data)
    strobes_compared   strobes that carry the compared bits (the run fails unless every compared
                       bit has its own, one UI after the one before)
    strobe_gap_min_ui, strobe_gap_max_ui   the least and greatest spacing of those strobes
    aperture_ps        the slicer's aperture delay the decision instants add to the crossings
    eye_crossing_mv    the same eye at the strobes' crossings (a reference: not the slicer's instant)


    finfets, finfets_drawn   FinFETs the deck evaluates, after merging and as the schematics give them
    newton_iterations        Newton iterations of the transient (ngspice `rusage`)
    work                     finfets x newton_iterations: the run's cost, whatever the machine's load
    cpu_s_bit                ngspice's CPU seconds a simulated bit
    cpu_s_deck, cpu_s_train  the deck's CPU seconds, and the training's (every run of
                             benches/lanetrain.py train_lane and the logic's); model_cpu_s the
                             block runs'; wall_s_run and cpu_s_run the whole run's (benches/runcost.py)

Before the deck it trains its codes at its corner and load (benches/lanetrain.py): ZQ on the zq
level's replica table, the ALU's enables and the slicer trims on the slicers' measured offsets with
their fixed-seed mismatch, all by the sequencer RTL; then the model's block runs on those codes
(model/blocks.py: the data run of this lane's channel and the timing run with its DQS pair on the
same channel, side by side, one ngspice thread each) and the model's choice on them
(model/choose.py: the pre and post taps, the Vref code and the DQS delay code, on the eye with both
neighbours' crosstalk, and the neighbours' worst skews of the byte's budget), written through the
channel's register (rtl/regs.sv, logic/regs_run.py) with the sequencer's ALU step run again on the
register's taps. It prints what it trained on and found (pu_code, pd_code, trim_r, trim_f,
raw_offset_r_mv, raw_offset_f_mv, train_cycles, vref_code, dly_code, tap_pre_db, tap_post_db,
skew_n1_ps, skew_n2_ps) and the rows that judge its figures at its corner and load (`rows_served`,
from the limits), and, from its own block runs,

    model_eye_mv       the model's eye at the lane's own pattern, decision instants, tap and
                       neighbours' skews (model/stateye.py lane_model_eye)
    model_error_pct    |model_eye - eye| / eye, in %  (row model_agreement on the long channel at
                       the corners' own wire load; a figure elsewhere)
    model_cpu_s        the CPU seconds of the model's block runs
    model_eye_width_ui the model's eye width at 1e-12 on the chosen codes (a figure: the rows'
                       figure is the model bench's)

It exits non-zero when ngspice fails, the run ends early, or a waveform it needs is missing.

The deck is the slice as drawn with three exact reductions of its cost (docs/history.md, "What a lane
costs"): instances that are identical and in parallel once the static code nets are tied are
one instance with m (benches/lanemerge.py, on copies of the levels in the run's deck; the
product's netlists are not changed); the bench's sources are B sources without breakpoints; and
the solver's step is held to TMAX.

Stimulus (bench, not IP; its kit cells run from their own supply `vbench`, so they are not in the
energy): the PRBS7 serial stream is split into the eight 2 Gb/s streams d0..d7 that ser16to8 gives
(slot order from ser8to1), each a seeded piecewise-linear B source behind a kit BUFx4 (the RTL
flops' stand-in); the 8, 4 and 2 GHz clocks and their complements at 50 % duty with 10 ps ramps,
each through a 100 ohm source resistance with the wire load on its net; each block's code bits from a kit tie-high
and a tie-low cell of its own (the register outputs' stand-in), each bit over its own 1 ohm route;
the two neighbours of each channel PRBS7 of other seeds behind 40 ohm, terminated at the far end by
60 ohm to a bench VDDQ, each launched as the victim is (the byte's other DQ bits: the victim's
launched pad edges on the lane's tap, at the victim's cursor timing plus the skews that the run's
model chose, `neighbour_source`, each path's rise and fall balanced so that its levels hold). DQS is a differential pair, each line a copy of the TX driver fed by a
ser_mux2 that passes ck8 (a 1010 pattern at 16 Gb/s), over its own channel (the run's), with ODT on both lines.
"""
import pathlib
import re
import sys
import tomllib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import lanemeas as lm  # noqa: E402
import lanemerge as lmg  # noqa: E402
import ngbatch  # noqa: E402

UI = 62.5e-12                      # 16 Gb/s
WORD = 8 * UI                      # one 2 GHz cycle of d0..d7 (and of b0..b7)
# The run's length is set by these counts alone (the run prints its CPU seconds a bit, cpu_s_bit).
PREAMBLE_BITS = 24                 # settling: the line's first round trip, DQS receiver, dividers
COMPARED_BITS = 256                # at least 254 compared after the preamble
TAIL_BITS = 40                     # the pipeline's latency (TX tree, channel, RX demux)
MAX_LATENCY_BITS = 64               # largest alignment shift tried (below PRBS7's period, 127: one answer)
DQ_SEED = 0x7F
NEIGHBOUR_SEEDS = (0x35, 0x4A, 0x19)   # DQ neighbours 1 and 2, DQS neighbour
# The pattern (--prbs 7, 15 or 31; PRBS7 unless asked): rtl/prbs.sv's polynomials and bit order
# (lanemeas.prbs). PRBS7 is the lane's own: DQ_SEED and NEIGHBOUR_SEEDS. For PRBS15 and PRBS31 the
# DQ's seed places the pattern's longest run of ones (N bits, then M zeros of x^N + x^M + 1: the
# longest run of zeros of PRBS15, 14, and 28 of PRBS31's 30) from the compared bits' ninth bit on (RUN_START_BIT; lanemeas.prbs_seed_before_run), so the 256
# compared bits hold both runs; the neighbours' seeds are PRBS7's first N bits from each of
# NEIGHBOUR_SEEDS (bit i of the seed = bit i of lanemeas.prbs7(N, seed)), states that start
# balanced streams (a seed of a few low bits would send some 20 zeros first).
PRBS_ORDERS = (7, 15, 31)
PRBS = 7                           # set by main() from --prbs
RUN_START_BIT = PREAMBLE_BITS + 8
NEIGHBOUR_SEEDS_BY_ORDER = {7: NEIGHBOUR_SEEDS, 15: (0x31BD, 0x01FD, 0x0FEA),
                            31: (0x6774B1BD, 0x286081FD, 0x43040FEA)}


# The ODT setting (--odt 60 or 40): rtl/regs.sv's odt_sel, 0 for 60 ohm, 1 for 40 ohm, trained and
# written as the CI lanes' 60 ohm is (benches/lanetrain.py), so the model's block runs and choice are
# made at it; the neighbours' far ends are terminated alike (neighbour_far_ohm).
ODT_SEL = {60: 0, 40: 1}
ODT_OHM = 60                       # set by main() from --odt
# The pre-cursor tap (--pre-db best or 1..6): None, the model's choice (the CI lanes); "best", the
# pre setting above 0 dB whose eye at the target BER, the post re-chosen for it, keeps the most
# margin (model/choose.py choose with pre_db, `run_model`); a number, that pre setting with the post
# re-chosen.
PRE_DB = None                      # set by main() from --pre-db


def odt_sel(ohm=None):
    """rtl/regs.sv's odt_sel of the ODT setting `ohm` (default the run's, ODT_OHM)."""
    ohm = ODT_OHM if ohm is None else ohm
    if ohm not in ODT_SEL:
        raise ValueError(f"no ODT setting of {ohm!r} ohm (one of {sorted(ODT_SEL)})")
    return ODT_SEL[ohm]


def neighbour_far_ohm():
    """The neighbours' far-end termination (ohm) in the lane and in the model's data runs: the
    run's ODT setting, as the byte's other DQ receivers carry it."""
    odt_sel()
    return ODT_OHM


def dq_seed(order=None):
    """The DQ's seed for the pattern of `order` (default the run's, PRBS): DQ_SEED for PRBS7, else
    the seed that starts the pattern's longest run of ones at RUN_START_BIT."""
    order = PRBS if order is None else order
    if order not in PRBS_ORDERS:
        raise ValueError(f"unknown pattern PRBS{order} (one of {PRBS_ORDERS})")
    if order == 7:
        return DQ_SEED
    return lm.prbs_seed_before_run(order, RUN_START_BIT + lm.PRBS_POLYS[order][0])


def dq_bits(nbits, order=None):
    """The DQ's sent stream: nbits of the run's pattern (lanemeas.prbs) from dq_seed."""
    order = PRBS if order is None else order
    return lm.prbs(order, nbits, dq_seed(order))


def neighbour_bits(k, nbits, order=None):
    """Neighbour k's stream (0, 1: the DQ's n1, n2; 2: the DQS channel's n3): nbits of the run's
    pattern from its seed of NEIGHBOUR_SEEDS_BY_ORDER."""
    order = PRBS if order is None else order
    if order not in PRBS_ORDERS:
        raise ValueError(f"unknown pattern PRBS{order} (one of {PRBS_ORDERS})")
    return lm.prbs(order, nbits, NEIGHBOUR_SEEDS_BY_ORDER[order][k])
# The neighbours (n1, n2 of the DQ channel, n3 of the DQS channel) are the byte's other DQ bits,
# launched as the victim is (model/xtalk.py): each a PWL source behind 40 ohm whose edges are the
# victim's launched pad edges of each cursor path on the lane's tap (per unit, times the lane's
# units), at the victim's cursor-input timing of that bit plus a skew; the shapes and the timing by
# corner are the generated table benches/lane_neighbours.toml (`neighbour_table`), the skews the
# worst pair of the byte's budget that the run's model chose (`neighbour_skews`; the table's before
# the choice, in the timing run's DQS aggressor).
NEIGHBOUR_TABLE = HERE / "lane_neighbours.toml"
NEIGHBOUR_TOL_V = 0.2e-3           # the PWL's largest departure from the summed edges
EDGE = 12e-12                      # 20-80 % like edge of the bench PWL sources (before the kit buffer)
# Bench clocks: 50 % duty, 10 ps ramps (0-100 %), each through the output impedance of a clock
# distribution buffer into the tree's ck_buf; a kit BUFx4 in their place bent ck8 to 56.4 % at ss
# (its rise and fall delays differ), which made the data UIs alternate.
T_EDGE_CLK = 10e-12
CLOCK_SOURCE_OHM = 100.0

# Bench timing, from the ser8to1 deck (benches/ser8to1_tb.sp, the same source forms):
# slot[i] = the UI within each 500 ps word in which d_i leaves the tree (spice/ser8to1.sp: slot i is d_i).
D_SLOT = [0, 1, 2, 3, 4, 5, 6, 7]
# Phases of the bench clocks (start of the rising ramp of the true phase), in seconds after t = 0:
# each stage's input streams must change while its clock is high (spice/ser8to1.sp).
# ck8 at 80 ps: with the clocks at 50 % duty the e stream changes 32 ps into the 62.5 ps c8 high
# phase at ss, and the eh latch must pass it before c8 falls (benches/ser8to1_tb.sp, same phases).
CK_PHASE = {"ck2": 0.0, "ck4": 200e-12, "ck8": 80e-12}
D_PHASE = 120e-12                  # d0..d7 words change (edge centre) this long after t = 0, then every 500 ps
# The rx_demux outputs: read b0..b7 at each ck2_rx edge of this kind, and the order in time of
# the bits they hold (b_k holds the bit of time slot RX_ORDER[k] within the word).
RX_READ_EDGE = "fall"
RX_ORDER = list(range(8))
# The run starts from zero (uic: the kit's extracted cells make the operating point fail). Initial
# conditions: the dividers' power-up state (the reference state of the RX order, spice/rx_demux.sp)
# and the Vref node at its code's level (its 2 pF decoupling would take about 17 ns to charge).
DIV_IC = {"xdmx.xd4.s": 0.0, "xdmx.xd2.s": 0.0}
# The lane's supply sources (benches/lane.sp), one a block: (figure's block name, source, side).
# side "dq" is the DQ's own, "dqs" the DQS pair's, which a byte shares over DQ_PER_DQS DQ.
ENERGY_BLOCKS = [("ser", "vvdd_ser", "dq"), ("txpre", "vvdd_txpre", "dq"),
                 ("txdrv", "vvddq_txdrv", "dq"), ("rx", "vvdd_rx", "dq"),
                 ("odt_vref", "vvddq_rx", "dq"), ("dqs_txpre", "vvdd_dqstx", "dqs"),
                 ("dqs_txdrv", "vvddq_dqstx", "dqs"), ("dqs_odt", "vvddq_dqsodt", "dqs"),
                 ("dqs_rx", "vvdd_dqsrx", "dqs")]
SUPPLY_VECTORS = [f"i({src})" for _, src, _ in ENERGY_BLOCKS]
DQ_PER_DQS = 8                     # the byte: 8 DQ on one DQS pair
# The DQS blocks in the byte (the module's docstring, "Which blocks are a DQ's own"): BYTE_OWN each
# DQ has of its own (its dqs_path, for its own DQS delay code), BYTE_SHARED the byte has once for
# its DQ_PER_DQS DQ (the pair's transmitter, drivers and ODT). Together they are the "dqs" side.
BYTE_OWN = ("dqs_rx",)
BYTE_SHARED = ("dqs_txpre", "dqs_txdrv", "dqs_odt")
if sorted(BYTE_OWN + BYTE_SHARED) != sorted(b for b, _, side in ENERGY_BLOCKS if side == "dqs"):
    raise SystemExit("lane: BYTE_OWN and BYTE_SHARED are not the DQS blocks of ENERGY_BLOCKS")


def energy_figures(parts, total):
    """The lane's energy figures (pJ/bit) from lanemeas.energy_by_block's ({block: pJ/bit}, total)
    on ENERGY_BLOCKS: energy_pj_bit (the total), energy_<block>_pj_bit, energy_dq_pj_bit and
    energy_dqs_pj_bit (the DQ's and the DQS pair's blocks), energy_dqs_own_pj_bit and
    energy_dqs_shared_pj_bit (the DQS blocks of BYTE_OWN and of BYTE_SHARED), and
    energy_byte_dq_pj_bit, a DQ of the byte: E_dq + E_dqs_own + E_dqs_shared / DQ_PER_DQS. Raises
    ValueError unless parts holds exactly the blocks."""
    want = [b for b, _, _ in ENERGY_BLOCKS]
    if sorted(parts) != sorted(want):
        raise ValueError(f"energy blocks {sorted(parts)}, expected {sorted(want)}")
    dq = sum(parts[b] for b, _, side in ENERGY_BLOCKS if side == "dq")
    dqs = sum(parts[b] for b, _, side in ENERGY_BLOCKS if side == "dqs")
    own = sum(parts[b] for b in BYTE_OWN)
    shared = sum(parts[b] for b in BYTE_SHARED)
    out = {"energy_pj_bit": total}
    out.update({f"energy_{b}_pj_bit": parts[b] for b in want})
    out.update({"energy_dq_pj_bit": dq, "energy_dqs_pj_bit": dqs, "energy_dqs_own_pj_bit": own,
                "energy_dqs_shared_pj_bit": shared,
                "energy_byte_dq_pj_bit": dq + own + shared / DQ_PER_DQS})
    return out


# Nets probed inside the slice.
VREF_NET = "xrx.vref"

SAVED = ["pad_tx", "pad_rx", VREF_NET, "ck_r", "ck_f", "ck2_rx", "dqs_t_rx", "dqs_c_rx"] + \
        [f"b{k}" for k in range(8)]


def env(name):
    return ngbatch.env(name, "lane")


CHANNELS = ("long", "short")
CHANNEL = "long"                   # set by main() from --channel
# The codes that the run trained (benches/lanetrain.py), by (corner, channel): once set, codes()
# gives them in place of the fixed file's, to the deck and to the model's block runs alike.
TRAINED = {}


def codes(corner=None, channel=None):
    """The settings of the lane at a corner (default: $SIGNOFF_CORNER) and channel (default: the
    run's, CHANNEL): the ones the run trained once benches/lanetrain.py has set them in TRAINED,
    else the fixed ones of benches/lane_codes.toml (one file). The file's top level
    holds the long channel's settings; its table [short] holds the settings in which the short
    channel differs. A setting given as a table by corner ([dly] tt = ..., ss = ...) takes that
    corner's value; a corner the table does not name, or an unknown channel, is an error."""
    if corner is None:
        corner = env("SIGNOFF_CORNER")
    channel = CHANNEL if channel is None else channel
    if channel not in CHANNELS:
        raise ValueError(f"unknown channel {channel!r} (one of {CHANNELS})")
    if (corner, channel) in TRAINED:
        return dict(TRAINED[(corner, channel)])
    return fixed_codes(corner, channel)


def fixed_codes(corner, channel):
    """The fixed settings of benches/lane_codes.toml at a corner and channel (see `codes`)."""
    if channel not in CHANNELS:
        raise ValueError(f"unknown channel {channel!r} (one of {CHANNELS})")
    raw = tomllib.loads((HERE / "lane_codes.toml").read_text())
    short = raw.pop("short", {})
    if channel == "short":
        raw.update(short)
    out = {}
    for key, val in raw.items():
        if isinstance(val, dict):
            if corner not in val:
                raise ValueError(f"lane_codes.toml: {key} has no value for corner {corner!r}")
            val = val[corner]
        out[key] = val
    return out


def check_supplies(text):
    """Raise ValueError unless the voltage sources of the lane's top `text` are exactly ENERGY_BLOCKS'
    sources, each between its own net and ground, plus the bench's vbench and vtt (so that
    energy_pj_bit, their sum, holds every supply of the IP and nothing else)."""
    cards = [ln.split() for ln in text.splitlines() if ln[:1] in ("V", "v")]
    got = {c[0].lower(): c for c in cards}
    want = {src for _, src, _ in ENERGY_BLOCKS} | {"vbench", "vtt"}
    if len(got) != len(cards) or set(got) != want:
        raise ValueError(f"benches/lane.sp: supply sources {sorted(c[0] for c in cards)}, "
                         f"expected {sorted(want)}")
    nets = {src: src[1:] for _, src, _ in ENERGY_BLOCKS} | {"vbench": "vbench", "vtt": "vtt"}
    for name, c in got.items():
        if len(c) != 4 or c[1].lower() != nets[name] or c[2] != "0" or c[3] != "{vdd}":
            raise ValueError(f"benches/lane.sp: {' '.join(c)} is not '{name} {nets[name]} 0 {{vdd}}'")


def top_text(channel=None):
    """The lane's top (benches/lane.sp) with its two channel instances (DQ and DQS) on the run's
    channel subcircuit."""
    channel = CHANNEL if channel is None else channel
    if channel not in CHANNELS:
        raise ValueError(f"unknown channel {channel!r} (one of {CHANNELS})")
    text = (HERE / "lane.sp").read_text()
    check_supplies(text)
    new, n = re.subn(r"(?m)^(xchd? .* 0 )chan_long$", rf"\1chan_{channel}", text)
    if n != 2:
        raise ValueError(f"benches/lane.sp: expected the DQ and DQS channel instances, found {n}")
    return new


def side_code(c7):
    """The 18-bit hybrid side code of a 7-bit ZQ code: bits 0..2 binary (quarter, half, one full
    slice), bits 3..17 a thermometer of c7 >> 3 (two full slices each); units = c7 / 4."""
    if not 0 <= c7 <= 127:
        raise ValueError(f"7-bit code out of range: {c7}")
    bits = [c7 & 1, (c7 >> 1) & 1, (c7 >> 2) & 1]
    bits += [1 if k < (c7 >> 3) else 0 for k in range(15)]
    return bits


ENABLES = ("pu_en", "pd_en", "sel_pre", "sel_post", "odt_en")


def code_bits(c):
    """Every static code net of the lane and its level (0/1).

    The driver's and ODT's 18-bit enables come from c["enables"] when the codes carry them (the
    ALU's outputs at trained codes: {"pu_en": [18 bits], ...}, bit k = slice group k), else from
    the fixed codes' pu_code, pd_code, odt_code (side_code) and tap bits."""
    if "enables" in c:
        en = c["enables"]
        for k in ENABLES:
            if k not in en or len(en[k]) != 18 or any(b not in (0, 1) for b in en[k]):
                raise ValueError(f"enables: {k} must be 18 bits of 0/1")
        pu, pd, odt = list(en["pu_en"]), list(en["pd_en"]), list(en["odt_en"])
        post = {i for i in range(18) if en["sel_post"][i]}
        pre = {i for i in range(18) if en["sel_pre"][i]}
    else:
        pu, pd, odt = side_code(c["pu_code"]), side_code(c["pd_code"]), side_code(c["odt_code"])
        post = set(c["sel_post_bits"])
        pre = set(c["sel_pre_bits"])
    if post & pre:
        raise ValueError("a code bit cannot be on both taps")
    for b in post | pre:
        if not (pu[b] or pd[b]):
            raise ValueError(f"tap bit {b} is not an enabled slice group")
    nets = {}
    for i in range(18):
        nets[f"pu_en{i}"] = pu[i]
        nets[f"pd_en{i}"] = pd[i]
        nets[f"sel_pre{i}"] = int(i in pre)
        nets[f"sel_post{i}"] = int(i in post)
        nets[f"odt_en{i}"] = odt[i]
    for name, width in (("vref_code", 6), ("dly", 6)):
        val = c[name]
        if not 0 <= val < 2 ** width:
            raise ValueError(f"{name} out of range: {val}")
        for i in range(width):
            nets[f"{name}{i}"] = (val >> i) & 1
    for side in ("r", "f"):
        t = c[f"trim_{side}"]
        if not -31 <= t <= 31:
            raise ValueError(f"trim_{side} out of range: {t}")
        for i in range(5):
            nets[f"trim_{side}{i}"] = (abs(t) >> i) & 1
        nets[f"trim_{side}5"] = int(t < 0)
    nets["trim_cal"] = 0        # mission: the slicers on the pad (the calibration is the training's)
    nets["dqs_tap_off"] = 0
    return nets


def code_block(net):
    """The block whose register a code net comes from: tx (driver codes and taps, the DQS driver's
    tap selects), rx (ODT, Vref, trims) or dqs (delay code)."""
    for prefix, blk in (("pu_en", "tx"), ("pd_en", "tx"), ("sel_pre", "tx"), ("sel_post", "tx"),
                        ("dqs_tap_off", "tx"), ("odt_en", "rx"), ("vref_code", "rx"),
                        ("trim_", "rx"), ("dly", "dqs")):
        if net.startswith(prefix):
            return blk
    raise ValueError(f"no block for code net {net}")


def stimulus(nbits, order=None):
    """Bench sources: data streams, clocks, neighbours and the code tie cells.

    Every waveform is a behavioural source `B ... V=pwl(time*1e12, ...)` with the corner points
    that a PWL or PULSE source would have (benches/lanemeas.py, tested against both in ngspice
    to 1 uV): a B source sets no breakpoints, so the solver's step is not cut at each of its
    corners (5.1 a UI here).
    order: the pattern (PRBS7, 15 or 31) of the data and the neighbours; default the run's (PRBS).
    The model's timing run takes PRBS7 whatever the run's pattern (model/blocks.py timing_deck).
    """
    vdd = float(env("SIGNOFF_VDD"))
    bits = dq_bits(nbits, order)
    words = nbits // 8
    lines = ["* ---- bench stimulus (written by benches/lane.py)"]
    for i in range(8):
        stream = bits[D_SLOT[i]::8][:words]
        t, v = lm.pwl_points(stream, WORD, D_PHASE, 0.0, vdd, EDGE)
        lines.append(lm.bsource_pwl(f"d{i}", f"d{i}_src", "0", t, v))
        lines.append(f"xbd{i} 0 vbench d{i}_src d{i} BUFx4_ASAP7_75t_R")
    tstop = (nbits + 1) * UI
    for ck, period in (("ck2", 500e-12), ("ck4", 250e-12), ("ck8", 125e-12)):
        ph = CK_PHASE[ck] % period
        for name, delay in ((ck, ph), (ck + "b", ph + period / 2)):
            t, v = lm.clock_points(period, delay, T_EDGE_CLK, 0.0, vdd, tstop)
            lines.append(lm.bsource_pwl(name, f"{name}_src", "0", t, v))
            lines.append(f"R{name}s {name}_src {name} {CLOCK_SOURCE_OHM:g}")
            lines.append(f"C{name}w {name} 0 {{wire_ff*cap_scale*1f}}")
    lines += neighbour_lines(nbits, order, tstop, vdd)
    lines += code_lines()
    return bits, tstop, "\n".join(lines)


def neighbour_lines(nbits, order, tstop, vdd):
    """The three neighbours' sources (`stimulus`): n1 and n2 beside the DQ, n3 beside the DQS pair,
    each PRBS of its own seed behind 40 ohm, launched as the victim is (`neighbour_source`) at the
    skews of the run's corner, its far end terminated to vtt. Each from the balanced shapes
    (`balanced_shapes`): with the table's own the three sources' levels climbed 169 to 290 mV over a
    lane deck's 18 ns (docs/failures.md, "The lanes' neighbours")."""
    corner = env("SIGNOFF_CORNER")
    skews = neighbour_skews(corner)
    lines = []
    for k, net in enumerate(("n1", "n2", "n3")):
        agg = neighbour_bits(k, nbits + 16, order)
        # n3 rides the DQS channel as its n2 does the DQ channel: n2's shapes and skew
        t, v = neighbour_source(agg, corner, "n1" if net == "n1" else "n2",
                                skews[0 if net == "n1" else 1], tstop, vdd, balanced=True)
        lines.append(lm.bsource_pwl(net, f"{net}_src", "0", t, v))
        lines.append(f"R{net}s {net}_src {net}_near 40")
        lines.append(f"R{net}t {net}_far vtt {neighbour_far_ohm():g}")
    return lines


def code_lines():
    """The code nets' sources (`stimulus`): one tie-high and one tie-low kit cell per block (TX driver
    codes, RX codes, DQS delay code), each code bit of the run's codes on its own 1 ohm route."""
    # One tie-high and one tie-low cell per block: a kit cell per bit would add 115 extracted cells
    # to a deck whose cost is its device count.
    lines = []
    for blk in ("tx", "rx", "dqs"):
        lines.append(f"xtiehi_{blk} 0 vbench {blk}_hi TIEHIx1_ASAP7_75t_R")
        lines.append(f"xtielo_{blk} 0 vbench {blk}_lo TIELOx1_ASAP7_75t_R")
    for net, lvl in code_bits(codes()).items():
        lines.append(f"Rroute_{net} {net} {code_block(net)}_{'hi' if lvl else 'lo'} 1")
    return lines


def neighbour_table(corner):
    """The neighbours' launch at a corner from benches/lane_neighbours.toml: {'t0', 'offsets':
    {path: {kind: s}}, 'skews': (s, s), 'tau': array s, and per neighbour 'n1', 'n2' {edge: array
    V a unit}}. Raises when the table or the corner is missing or garbled."""
    if not NEIGHBOUR_TABLE.is_file():
        raise ValueError(f"lane: no neighbours' table {NEIGHBOUR_TABLE}")
    raw = tomllib.loads(NEIGHBOUR_TABLE.read_text())
    if corner not in raw:
        raise ValueError(f"lane_neighbours.toml has no corner {corner!r}")
    c = raw[corner]
    try:
        tau = np.asarray(c["tau_ps"], dtype=float) * 1e-12
        out = {"t0": float(c["t0_ps"]) * 1e-12, "skews": tuple(float(x) * 1e-12 for x in c["skew_ps"]),
               "offsets": {p: {k: float(v) * 1e-12 for k, v in c["offsets_ps"][p].items()}
                           for p in ("dm", "dpost")},
               "tau": tau}
        for nb in ("n1", "n2"):
            out[nb] = {e: np.asarray(c[nb][e], dtype=float)
                       for e in ("dm_rise", "dm_fall", "dpost_rise", "dpost_fall")}
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"lane_neighbours.toml at {corner}: {e!r}") from None
    if len(out["skews"]) != 2 or tau.size < 4 or np.any(np.diff(tau) <= 0):
        raise ValueError(f"lane_neighbours.toml at {corner}: skews or time axis garbled")
    for nb in ("n1", "n2"):
        for e, a in out[nb].items():
            if a.shape != tau.shape or not np.all(np.isfinite(a)):
                raise ValueError(f"lane_neighbours.toml at {corner}: {nb} {e} does not match its axis")
    return out


# The neighbours' skews (s, n1 and n2) that the run's model chose, by (corner, channel): the worst
# pair of the byte's budget on the chosen codes (model/choose.py worst_skews_ps).
CHOSEN_SKEWS = {}


def neighbour_skews(corner, channel=None):
    """The skews (s) of the DQ neighbours n1, n2 at a corner and channel (default the run's): the
    ones the run's model chose once set in CHOSEN_SKEWS, else the table's
    (benches/lane_neighbours.toml; the timing run's DQS aggressor, made before the choice)."""
    channel = CHANNEL if channel is None else channel
    if (corner, channel) in CHOSEN_SKEWS:
        return CHOSEN_SKEWS[(corner, channel)]
    return neighbour_table(corner)["skews"]


def thin_pwl(t, v, tol):
    """The fewest points (a greedy pass) of (t, v) whose straight segments stay within tol of v
    at every sample; the first and last points are kept."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = [0]
    i = 0
    n = t.size
    while i < n - 1:
        j = i + 1
        step = 1
        # grow the segment from i while every sample between stays within tol
        while True:
            k = min(n - 1, j + step)
            seg = slice(i, k + 1)
            line = v[i] + (v[k] - v[i]) * (t[seg] - t[i]) / (t[k] - t[i])
            if np.max(np.abs(line - v[seg])) > tol:
                if step == 1:
                    break
                step = 1
                continue
            j = k
            if j == n - 1:
                break
            step *= 2
        keep.append(j)
        i = j
    return t[keep], v[keep]


def neighbour_source(bits, corner, which, skew, tstop, vdd, dt=0.5e-12, units=None, balanced=False):
    """The PWL (t, v) of a neighbour launched as the victim: bit m of `bits` starts on the victim's
    dm at t0 + m UI (the timing run's frame, lane_neighbours.toml), plus `skew`; each bit change
    adds, on each cursor path, that path's per-unit source edge of its direction times the path's
    units on the lane's codes (main U - n - n_pre, post n, pre n_pre), at the path's own input
    timing (dm at the bit's boundary, dpost one UI later, dpre one UI earlier, each with its offsets
    by parity and direction). With every
    bit low the source stands at VDD (n + n_pre) / U (the post and pre units pull up). `which` names the shapes
    (n1 or n2). The first bit is held before the stream; thinned to NEIGHBOUR_TOL_V. `units`, when
    given, is (U, n, n_pre) in place of the lane's codes' (a launch with other taps: the read lane's
    strobe, benches/rdlane.py, all its units on dm). With `balanced`, each path's rising and falling
    edge are scaled to the mean of their final steps (`balanced_shapes`), so that a rise and a fall
    return the source to its level: the table's shapes end within a few tenths of a mV a unit of
    each other (their record ends at +150 ps), which over the 1010 of a strobe, or a DQ, adds up to
    a drift of the source's levels (docs/failures.md, "The read lane")."""
    tab = neighbour_table(corner)
    if units is None:
        c = codes(corner)
        total, n_post = code_units_of(c)
        n_pre = pre_units_of(c)
    else:
        total, n_post, n_pre = units
    sys.path.insert(0, str(ROOT / "model"))
    import stateye
    tau = tab["tau"]
    shapes = balanced_shapes(tab[which]) if balanced else tab[which]
    paths = [stateye.Path(shapes[f"{p}_rise"] * u, shapes[f"{p}_fall"] * u, lag, tab["offsets"][p])
             for p, lag, u in (("dm", 0, total - n_post - n_pre), ("dpost", 1, n_post))]
    if n_pre > 0:
        # the pre tap's slices are the post tap's (model/xtalk.py neighbour_paths): the dpost
        # path's per-unit edges on the dpre input, one bit early, at the dpre input's timing that
        # this run's timing run measured (PRE_OFFSETS; the table holds none)
        key = (corner, CHANNEL)
        if key not in PRE_OFFSETS:
            raise ValueError("neighbour_source: the lane's codes carry a pre tap, and the run's "
                             "timing run gave no dpre timing (PRE_OFFSETS)")
        paths.append(stateye.Path(shapes["dpost_rise"] * n_pre, shapes["dpost_fall"] * n_pre, -1,
                                  PRE_OFFSETS[key]))
    b = lm._bits(bits, "neighbour bits")
    t = np.arange(0.0, tstop + dt / 2, dt)
    v = stateye.edge_sum(paths, b, t, tab["t0"], -tau[0], None, v0=vdd * (n_post + n_pre) / total, grid=tau,
                         shift=skew)
    return thin_pwl(t, v, NEIGHBOUR_TOL_V)


def balanced_shapes(shapes):
    """{edge: array} of a neighbour's per-unit shapes (neighbour_table's n1 or n2) with each path's
    rising and falling edge scaled so that their final values are +m and -m, m the mean of the two
    final steps' sizes: a rise then a fall sum to 0 after their records. Raises ValueError on a path
    whose two final steps are not of opposite signs."""
    out = dict(shapes)
    for p in ("dm", "dpost"):
        r, f = shapes[f"{p}_rise"], shapes[f"{p}_fall"]
        if not (r[-1] * f[-1] < 0):
            raise ValueError(f"balanced_shapes: {p}'s final steps {r[-1]:.3g} and {f[-1]:.3g} are not of opposite signs")
        m = 0.5 * (abs(r[-1]) + abs(f[-1]))
        out[f"{p}_rise"] = r * (m / abs(r[-1]))
        out[f"{p}_fall"] = f * (m / abs(f[-1]))
    return out


# The dpre input's offsets (s, by parity and direction) of the run's own timing run, by (corner,
# channel), for the neighbours' pre path (`neighbour_source`); set by main() after the block runs.
PRE_OFFSETS = {}


def pre_units_of(c):
    """The driver's units (full slices) on the pre tap of the lane's codes: each side's enabled
    units that sel_pre selects, the two sides' mean (as model/stateye.py code_units counts the post
    tap), or the sel_pre_bits' units of fixed codes."""
    sys.path.insert(0, str(ROOT / "model"))
    import choose
    import stateye
    if "enables" in c:
        return sum(choose.side_units(c["enables"], side)[2] for side in ("pu_en", "pd_en")) / 2.0
    return float(sum(stateye.unit_of_bit(b) for b in c.get("sel_pre_bits", [])))


def code_units_of(c):
    """(U, n): the driver's enabled units and its post-tap units (full slices) of the lane's codes,
    as the model counts them (model/stateye.py code_units)."""
    sys.path.insert(0, str(ROOT / "model"))
    import stateye
    return stateye.code_units(c)


def static_nets(corner=None):
    """{net: level} of every static net at the lane's top at a corner (default $SIGNOFF_CORNER):
    the code bits and the tie outputs."""
    nets = dict(code_bits(codes(corner)))
    for blk in ("tx", "rx", "dqs"):
        nets[f"{blk}_hi"], nets[f"{blk}_lo"] = 1, 0
    return nets


def reduce_top(top_text, definitions_text, probes, static, stim_text=""):
    """The lane's top with identical parallel instances merged (benches/lanemerge.py).

    top_text: the top's cards (benches/lane.sp); definitions_text: every subcircuit the deck
    includes; probes: hierarchical nets that are saved or given an initial condition (kept by
    name, and checked to exist in the reduced deck); static: {net: level} at the top;
    stim_text: the bench's sources, not reduced but counted.
    Returns (reduced top text, the reduced copies' definitions, FinFETs of the whole deck
    before and after)."""
    subs = lmg.parse(definitions_text)
    top = lmg.parse_elements(top_text)
    bench = lmg.count_devices(subs, lmg.parse_elements(stim_text))
    before = lmg.count_devices(subs, top) + bench
    red = lmg.Reducer(subs, keep=lmg.keep_for(subs, top, probes))
    new_top = red.reduce_top(top, static)
    missing = [p for p in probes if not lmg.net_exists(red.subckts, new_top, p)]
    if missing:
        raise ValueError(f"the reduced deck lost the probed nets {missing}")
    after = lmg.count_devices(red.subckts, new_top) + bench
    return lmg.rewrite_top(top_text, new_top), red.definitions(), before, after


# The solver's largest step: 1.25 ps. Against the deck as drawn at 1 ps with PWL and PULSE sources,
# on the same 320 bits (docs/history.md, "What a lane costs"), the reduced deck moved the eye at ss by
# +0.15 mV at 1 ps, +1.22 mV at 1.25 ps and +2.84 mV at 1.5 ps (the ss strobe sits on the eye's
# flank, where the eye grows 6.6 mV a ps), and the ff strobe (ck_r) by 1.58 ps at 1.5 ps: 1.25 ps
# is the longest step tried that keeps the eye within 2 mV and the crossings within 1.5 ps.
TMAX = 1.25e-12
LEVELS = ("ser8to1.sp", "tx_drv.sp", "odt.sp", "rx_dq.sp", "dqs_path.sp", "rx_demux.sp")


def deck(header, netlist, stim, tstop, run_dir=None, mism=None, top=None, title=None, extra_saves=()):
    """The lane deck's text, with the reduced copies of the levels, and (FinFETs in the deck as
    the schematics give it, FinFETs after merging).

    mism: the SPICE text of the lane's mismatched copies (benches/lanetrain.py copies of
    MISMATCHED: the two slicers sa_slicer_r and sa_slicer_f, and every leaf of the DQS path), or
    None for the cells as drawn. With it the deck includes that text (mismatch.sp) and copies of the
    levels that call those cells (spice/rx_dq.sp, spice/dqs_path.sp) with their calls pointing at the
    copies (lanetrain.level_with_copies), all written into run_dir. top: the top's cards in place of
    benches/lane.sp's (`top_text`), and title the deck's first line (benches/rdlane.py's read lane);
    extra_saves, nets of the top saved besides SAVED."""
    levels = [ROOT / "spice" / f for f in LEVELS]
    extra = []
    if mism is not None:
        import lanetrain
        run_dir = pathlib.Path(run_dir)
        (run_dir / "mismatch.sp").write_text(
            "* the lane's cells with their fixed-seed mismatch (written by benches/lane.py)\n" + mism)
        named = {e[2] for e in lanetrain.MISMATCHED}
        for k, p in enumerate(levels):
            if p.name in named:
                (run_dir / p.name).write_text(
                    f"* spice/{p.name} with its calls on the mismatched copies (written by benches/lane.py)\n"
                    + lanetrain.level_with_copies(p.name, p.read_text()))
                levels[k] = run_dir / p.name
        extra = [run_dir / "mismatch.sp"]
    chan = ROOT / "channels" / f"chan_{CHANNEL}.sp"
    inc = [header, netlist] + [str(p) for p in extra + levels] + [str(chan)]
    vdd = float(env("SIGNOFF_VDD"))
    ics = dict(DIV_IC)
    ics[VREF_NET] = vdd * (80 + codes()["vref_code"]) / 160
    defs = "\n".join(pathlib.Path(p).read_text() for p in [netlist] + [str(q) for q in extra + levels] + [str(chan)])
    top, reduced, before, after = reduce_top(top_text() if top is None else top, defs,
                                             list(SAVED) + list(extra_saves) + list(ics), static_nets(), stim)
    ic = " ".join(f"v({n})={v:.6g}" for n, v in ics.items())
    saves = " ".join([f"v({n})" for n in list(SAVED) + list(extra_saves)] + SUPPLY_VECTORS)
    text = "\n".join(
        [title or f"* bytepodslice lane: PRBS{PRBS} at 16 Gb/s through the {CHANNEL} channel (written by benches/lane.py)"]
        + [f'.include "{p}"' for p in inc]
        + ["* ---- the levels' copies with identical parallel instances merged (benches/lanemerge.py)",
           reduced,
           "* ---- the lane's top (benches/lane.sp), its calls pointing at the merged copies",
           top,
           stim,
           f".ic {ic}",
           # abstol 10 pA: at the default 1 pA the extracted kit cells' quiescent nodes (aF, sub-uV)
           # hold the step near 1 fs once a cell sits static (docs/failures.md); 10 pA is far below
           # every current this deck measures. KLU: the sparse solver took a third of the run.
           # Trapezoidal integration (the default): 8 % fewer iterations than gear here, no rejected steps.
           ".option abstol=1e-11 klu",
           f".tran 0.5p {tstop:.4e} 0 {TMAX:.3g} uic",
           ".control",
           "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
           f"save {saves}",
           "run",
           f"wrdata lane.dat {saves}",
           "rusage all",
           "echo lane_run_complete",
           "quit",
           ".endc",
           ".end", ""])
    return text, before, after


def run_ngspice(run_dir):
    """ngspice in batch with one thread. ngspice prints no progress in batch mode, so a line every
    minute says the run is alive; the run's length is set by its bit count alone. Returns (the CPU
    seconds of this ngspice process alone, benches/ngbatch.py run_timed, and its Newton iterations)."""
    def tick(minutes):
        print(f"lane: deck running, {minutes} min", flush=True)

    rc, text, cpu = ngbatch.run_timed(run_dir, "lane.sp", "lane.log", tick)
    if rc != 0 or "lane_run_complete" not in text:
        sys.exit(f"lane: ngspice failed (exit {rc}); see {run_dir / 'lane.log'}")
    for bad in ("Error:", "imestep too small", "singular matrix"):
        if bad in text:
            sys.exit(f"lane: ngspice reported '{bad}'; see {run_dir / 'lane.log'}")
    print("lane: deck done; measuring", flush=True)
    return cpu, transient_iterations(text)


def transient_iterations(log_text):
    """Newton iterations of the transient, from ngspice's `rusage all` print (a whole number)."""
    n = lm.rusage_value(log_text, "Transient iterations")
    if n != int(n) or n < 0:
        raise ValueError(f"Transient iterations is not a whole number: {n!r}")
    return int(n)


def decision_instants(t, ck_r, ck_f, vdd, aperture):
    """Both slicers' decision instants, in time order: each rising crossing of ck_r and ck_f at
    vdd/2 (lanemeas.crossings) plus the slicer's aperture delay `aperture` (s; positive: after the
    crossing). Raises on an aperture that is not a finite delay inside half a UI."""
    aperture = lm.aperture_delay(aperture, UI, "decision_instants")
    cross = np.concatenate([lm.crossings(t, ck_r, vdd / 2, "rise"), lm.crossings(t, ck_f, vdd / 2, "rise")])
    return np.sort(cross) + aperture


def demux_stream(w, vdd):
    """The lane's decisions as the rx_demux gives them, from the waveforms `w` (lanemeas.read_wrdata):
    b0..b7 at each ck2_rx read edge after the preamble's first half, in the RX's time order."""
    t = w["time"]
    received, _ = lm.received_bits(t, w["v(ck2_rx)"], [w[f"v(b{k})"] for k in range(8)], vdd / 2,
                                   RX_READ_EDGE, RX_ORDER, PREAMBLE_BITS * UI / 2, t[-1] - 2e-12)
    return received


def decided_errors(w, sent, vdd):
    """(shift, errors, bits) of the lane's decisions (`demux_stream`) against the compared bits of
    `sent` (PREAMBLE_BITS on, COMPARED_BITS of them), aligned at the shift that matches best
    (lanemeas.align, up to MAX_LATENCY_BITS)."""
    return lm.align(sent[PREAMBLE_BITS:PREAMBLE_BITS + COMPARED_BITS], demux_stream(w, vdd), MAX_LATENCY_BITS)


def measure(run_dir, sent, tstop, aperture):
    """The lane's figures from its waveforms (benches/lanemeas.py does each measurement), the eye
    at the slicers' decision instants (`decision_instants`, the crossings plus `aperture`)."""
    vdd = float(env("SIGNOFF_VDD"))
    names = ["v(%s)" % n for n in SAVED] + SUPPLY_VECTORS
    w = lm.read_wrdata(run_dir / "lane.dat", names)
    t = w["time"]
    if t[-1] < 0.999 * tstop:
        sys.exit(f"lane: the run ended early at {t[-1]:.4e} s of {tstop:.4e} s")
    shift, errors, nbits = decided_errors(w, sent, vdd)
    match = (nbits - errors) / nbits     # the share of matching bits at that shift
    # Eye at the slicer input: (pad - vref) at each decision instant (ck_r and ck_f rising at the
    # slicers, plus the aperture delay), every compared bit at a decision of its own
    # (lanemeas.strobe_eye refuses dropped strobes); the same at the crossings as a reference. The
    # pad is the receiver's input: rx_dq's calibration switch passes it to the slicers' inp, which
    # carries their own kickback at the clock edges, and the aperture delay is read at the pad
    # (benches/aperture.py), so the switch's delay is in the decision instant.
    vin = w["v(pad_rx)"] - w[f"v({VREF_NET})"]
    try:
        strobes = decision_instants(t, w["v(ck_r)"], w["v(ck_f)"], vdd, aperture)
    except ValueError as e:
        sys.exit(f"lane: {e}")
    strobes = strobes[(strobes > PREAMBLE_BITS * UI) & (strobes < t[-1] - UI)]
    try:
        eye = lm.strobe_eye(t, vin, strobes, sent, PREAMBLE_BITS, COMPARED_BITS,
                            MAX_LATENCY_BITS, UI)
        eye_x = lm.strobe_eye(t, vin, strobes - aperture, sent, PREAMBLE_BITS, COMPARED_BITS,
                              MAX_LATENCY_BITS, UI)
    except ValueError as e:
        sys.exit(f"lane: no eye at the strobes: {e}")
    # Energy over the compared bits' window, timed at the serializer's input.
    t0 = PREAMBLE_BITS * UI
    t1 = t0 + COMPARED_BITS * UI
    # Every block's supply sits at vdd (benches/lane.sp); energy_pj_bit is their sum.
    try:
        parts, total = lm.energy_by_block(t, {b: w[f"i({src})"] for b, src, _ in ENERGY_BLOCKS},
                                          {b: vdd for b, _, _ in ENERGY_BLOCKS}, t0, t1, COMPARED_BITS)
    except ValueError as e:
        sys.exit(f"lane: energy: {e}")
    np.savez_compressed(run_dir / "eye.npz", t=t, vin=vin, strobes=eye["strobes"],
                        bits=eye["bits"], vref=w[f"v({VREF_NET})"], ui=UI)
    measure.strobes = strobes           # every decision instant of the run, for the model's eye at the same instants
    return {
        "errors": errors, "bits": nbits, "eye_mv": 1e3 * eye["eye"], **energy_figures(parts, total),
        "align_shift_bits": shift, "match_fraction": match,
        "strobes_compared": len(eye["strobes"]),
        "strobe_gap_min_ui": eye["gap_min_ui"], "strobe_gap_max_ui": eye["gap_max_ui"],
        "aperture_ps": 1e12 * aperture, "eye_crossing_mv": 1e3 * eye_x["eye"],
    }


LIMITS = ROOT / "signoff" / "bytepodslice.limits.toml"


def _limits(limits_text=None):
    """The limits (LIMITS, or the text given) and each corner's params: (raw, {corner: params})."""
    raw = tomllib.loads(limits_text if limits_text is not None else LIMITS.read_text())
    return raw, {c["name"]: c.get("params", {}) for c in raw.get("corner", [])}


def rows_served(bench, corner, wire_ff, limits_text=None):
    """The rows of the limits (signoff/bytepodslice.limits.toml, the specification's locked copy) that
    judge a figure of `bench` in a run at `corner` with every wire load `wire_ff`: [(row, figure)].

    A row judges the run when its corners (default: every corner of the file) hold `corner` and its
    `at` wire_ff (default: the corner's own params wire_ff) equals the run's. Stretch rows count:
    they are printed. Raises on a corner the file does not have or a row without a figure."""
    raw, own = _limits(limits_text)
    if corner not in own:
        raise ValueError(f"rows_served: the limits have no corner {corner!r}")
    out = []
    for row in raw.get("spec", []):
        fig = row.get("figure")
        if not isinstance(fig, str) or "." not in fig:
            raise ValueError(f"rows_served: row {row.get('name')!r} has no figure BENCH.NAME")
        b, name = fig.split(".", 1)
        if b != bench or corner not in row.get("corners", list(own)):
            continue
        want = row.get("at", {}).get("wire_ff", own[corner].get("wire_ff"))
        if want is None or abs(float(want) - float(wire_ff)) > 1e-9:
            continue
        out.append((row["name"], name))
    return out


def run_model(model_dir, corner, channel, aperture, log=print):
    """The block runs of this lane (model/blocks.py run_blocks: the data run of its channel and the
    timing run with the DQS pair on that channel, side by side, one ngspice thread each) on the
    codes set in TRAINED, with the slicer's aperture delay `aperture` (s) that the training
    measured, and the model's choice on them (model/choose.py, both neighbours' crosstalk, pre and
    post taps offered, the DQS code on the decision instants). Returns (block runs, choice); exits
    naming a failure."""
    sys.path.insert(0, str(ROOT / "model"))
    import blocks
    import choose
    try:
        res = blocks.run_blocks(model_dir, corner, log=log, channels=(channel,), timing=channel)
        res["aperture"] = aperture
        cache = {}
        c = choose.choose(res, channel, crosstalk=True, pre_tap=True, cache=cache)
        if PRE_DB is not None:
            c = pre_choice(res, channel, c, cache, PRE_DB, log)
    except (RuntimeError, ValueError) as e:
        sys.exit(f"lane: the model's block runs or its choice failed: {e}")
    return res, c


def pick_pre(rows):
    """Of {pre dB: choice} (each choose.choose with that pre setting held, its post re-chosen), the
    pre setting whose eye at the target BER keeps the most margin: the widest (4 digits of a UI),
    then the tallest (0.01 mV), then the lowest setting. Raises on an empty table or a choice with
    no eye."""
    if not rows:
        raise ValueError("pick_pre: no pre setting to pick from")
    for q, c in rows.items():
        for k in ("eye_width_ui", "eye_height_v"):
            if not isinstance(c.get(k), (int, float)) or not np.isfinite(c[k]):
                raise ValueError(f"pick_pre: the choice at pre {q} dB has no {k}")
    return max(rows, key=lambda q: (round(rows[q]["eye_width_ui"], 4),
                                    round(rows[q]["eye_height_v"], 5), -q))


def pre_choice(res, channel, base, cache, pre_db, log=print):
    """The choice with the pre tap of --pre-db (PRE_DB): `pre_db` "best" tries every pre setting
    above 0 dB that stands for its units (choose.pre_settings), each with its post re-chosen
    (choose.choose with pre_db), and keeps `pick_pre`'s; a number holds that setting. The returned
    choice carries the table (pre_table: {pre dB: (post dB, eye width UI, eye height V)}) and the
    model's own choice `base` (pre0: its taps and eye)."""
    import choose
    units = cache["alu"]
    if pre_db == "best":
        qs = [q for q in choose.pre_settings(units) if q > 0]
    else:
        qs = [int(pre_db)]
    rows = {}
    for q in qs:
        try:
            rows[q] = choose.choose(res, channel, crosstalk=True, pre_tap=True, cache=cache, pre_db=q)
        except ValueError as e:
            if pre_db != "best":
                raise
            log(f"lane: model: pre {q} dB offers no setting ({e})")
            continue
        log(f"lane: model: pre {q} dB, post {rows[q]['tap_post_db']} dB: eye {rows[q]['eye_width_ui']:.4f} UI"
            f" wide, {1e3 * rows[q]['eye_height_v']:.2f} mV tall at the target BER")
    q = pick_pre(rows)
    c = dict(rows[q])
    c["pre_table"] = {k: (v["tap_post_db"], v["eye_width_ui"], v["eye_height_v"]) for k, v in rows.items()}
    c["pre0"] = base
    log(f"lane: model: its own choice pre {base['tap_pre_db']} / post {base['tap_post_db']} dB: eye "
        f"{base['eye_width_ui']:.4f} UI, {1e3 * base['eye_height_v']:.2f} mV; the run takes pre {q} dB")
    return c


def pre_figures(choice):
    """The pre mode's figures: the model's eye at the target BER (width UI, height mV) and post of
    the model's own choice (model_pre0_*) and of every pre setting tried (model_preQ_*)."""
    if "pre0" not in choice:
        return {}
    b = choice["pre0"]
    out = {"model_pre0_tap_pre_db": b["tap_pre_db"], "model_pre0_tap_post_db": b["tap_post_db"],
           "model_pre0_eye_width_ui": b["eye_width_ui"], "model_pre0_eye_height_mv": 1e3 * b["eye_height_v"],
           "model_eye_height_mv": 1e3 * choice["eye_height_v"]}
    for q, (p, w, h) in sorted(choice["pre_table"].items()):
        out.update({f"model_pre{q}_tap_post_db": p, f"model_pre{q}_eye_width_ui": w,
                    f"model_pre{q}_eye_height_mv": 1e3 * h})
    return out


def model_figures(model_eye_v, lane_eye_mv, model_res, choice):
    """The model's figures of a lane run: its eye (model_eye_v, V) at the lane's pattern and strobes,
    how far it lies from the transistors' eye (lane_eye_mv, mV) as a share of the transistors' eye
    (stateye.model_error_pct, row model_agreement), the block runs' CPU seconds and the choice's
    eye width."""
    sys.path.insert(0, str(ROOT / "model"))
    import stateye
    return {"model_eye_mv": 1e3 * model_eye_v,
            "model_error_pct": stateye.model_error_pct(model_eye_v, 1e-3 * lane_eye_mv),
            "model_cpu_s": sum(c["cpu_s"] for c in model_res["cost"].values()),
            "model_eye_width_ui": choice["eye_width_ui"]}


USAGE = (f"lane.py [--channel {'|'.join(CHANNELS)}] [--prbs {'|'.join(map(str, PRBS_ORDERS))}] "
         f"[--odt {'|'.join(map(str, sorted(ODT_SEL)))}] [--pre-db best|1..6]")


def parse_args(args):
    """The run's options: {'channel', 'prbs', 'odt', 'pre_db'} from `args` (each option once, with
    its value); raises ValueError on anything else. Without options: the long channel, PRBS7, 60 ohm
    ODT and the model's choice of taps (pre_db None), as the CI lanes run."""
    out = {"channel": "long", "prbs": 7, "odt": 60, "pre_db": None}
    seen = set()
    if len(args) % 2:
        raise ValueError(f"usage: {USAGE}, got {' '.join(args)}")
    for opt, val in zip(args[::2], args[1::2]):
        key = opt[2:].replace("-", "_") if opt.startswith("--") else None
        if key not in out or key in seen:
            raise ValueError(f"usage: {USAGE}, got {' '.join(args)}")
        seen.add(key)
        if key == "channel":
            if val not in CHANNELS:
                raise ValueError(f"--channel must be one of {CHANNELS}, got {val!r}")
            out[key] = val
        elif key == "prbs":
            if val not in [str(o) for o in PRBS_ORDERS]:
                raise ValueError(f"--prbs must be one of {PRBS_ORDERS}, got {val!r}")
            out[key] = int(val)
        elif key == "odt":
            if val not in [str(o) for o in ODT_SEL]:
                raise ValueError(f"--odt must be one of {sorted(ODT_SEL)}, got {val!r}")
            out[key] = int(val)
        else:
            if val != "best" and val not in [str(q) for q in range(1, 7)]:
                raise ValueError(f"--pre-db must be best or 1..6, got {val!r}")
            out[key] = val if val == "best" else int(val)
    return out


def pattern_figures(compared):
    """The compared bits' longest runs of ones and of zeros and their share of ones."""
    b = lm._bits(compared, "compared bits")
    if b.size < 2:
        raise ValueError("pattern_figures: fewer than two compared bits")
    edges = np.flatnonzero(b[1:] != b[:-1]) + 1
    starts = np.concatenate([[0], edges])
    lengths = np.diff(np.concatenate([starts, [b.size]]))
    vals = b[starts]
    return {"run_ones_max": int(lengths[vals == 1].max(initial=0)),
            "run_zeros_max": int(lengths[vals == 0].max(initial=0)),
            "ones_share": float(b.mean())}


def train_and_choose(run_dir, corner, header, netlist, vdd, say):
    """The lane's training at its corner and load before its deck (`main`, steps 1 to 4): the ZQ codes,
    the ALU's enables and the slicer trims (benches/lanetrain.py train_lane), the model's block runs and
    choice on them (`run_model`), that choice through the channel's register (take_choice), with
    CHOSEN_SKEWS and PRE_OFFSETS set for the neighbours. Returns (record, block runs, choice, the
    lane's codes, the training's CPU seconds); exits naming a failure."""
    import lanetrain
    import runcost
    cpu0 = runcost.cpu_s()
    _, record = lanetrain.train_lane(run_dir / "train", corner, CHANNEL, header, netlist, vdd, log=say)
    cpu_train = runcost.cpu_s() - cpu0
    model_res, choice = run_model(run_dir / "model", corner, CHANNEL, record["aperture_s"], log=say)
    say(f"lane: the model chose tap {choice['tap_pre_db']} / {choice['tap_post_db']} dB (pre / post), "
        f"Vref code {choice['vref_code']}, DQS delay code {choice['dly']}, neighbours' skews "
        f"{choice['worst_skews_ps'][0]:g} / {choice['worst_skews_ps'][1]:g} ps")
    try:
        trained = lanetrain.take_choice(run_dir / "train", corner, CHANNEL, choice, record)
    except (RuntimeError, ValueError) as e:
        sys.exit(f"lane: {e}")
    CHOSEN_SKEWS[(corner, CHANNEL)] = tuple(1e-12 * float(x) for x in choice["worst_skews_ps"])
    if pre_units_of(trained) > 0:
        try:
            PRE_OFFSETS[(corner, CHANNEL)] = {k: float(v) for k, v in
                                              model_res["timing"]["offsets"]["dpre"].items() if k != "spread"}
        except (KeyError, TypeError, ValueError) as e:
            sys.exit(f"lane: a pre tap, and the timing run gave no dpre timing for the neighbours: {e!r}")
    if codes() != trained:
        sys.exit("lane: the trained codes did not reach the deck's code table")
    return record, model_res, choice, trained, cpu_train


def main(argv):
    global CHANNEL, PRBS, ODT_OHM, PRE_DB
    try:
        opts = parse_args(argv[1:])
    except ValueError as e:
        sys.exit(f"lane: {e}")
    CHANNEL, PRBS, ODT_OHM, PRE_DB = opts["channel"], opts["prbs"], opts["odt"], opts["pre_db"]
    mode_run = (PRBS, ODT_OHM, PRE_DB) != (7, 60, None)
    print(f"lane: PRBS{PRBS}, {ODT_OHM} ohm ODT (odt_sel {odt_sel()}), pre tap "
          f"{'the model' + chr(39) + 's choice' if PRE_DB is None else PRE_DB}", flush=True)
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    run_dir = pathlib.Path(env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    bench = "lane" if CHANNEL == "long" else "lane_short"
    # a run in another mode (pattern) serves no row: the rows judge the CI lanes
    rows = [] if mode_run else rows_served(bench, corner, float(env("SIGNOFF_WIRE_FF")))
    print(f"lane: this run serves the rows {', '.join(r for r, _ in rows) or '(none)'}", flush=True)
    # Training at this corner and load (benches/lanetrain.py): 1-3, the ZQ codes, the ALU's enables
    # and the slicer trims that the sequencer RTL finds on this corner's replica and slicer runs;
    # then the model's block runs on those codes (this lane's channel, its DQS pair on it) and the
    # model's choice of taps, Vref and DQS delay code on them (model/choose.py, with both
    # neighbours' crosstalk); 4, that choice written through the channel's register and the
    # sequencer's ALU step again on the register's taps. The neighbours run at the worst skews of
    # the byte's budget that the choice found (CHOSEN_SKEWS).
    # At every load, the corner's own and the doubled one alike: the block runs are made at the run's
    # own wire load (its header's wire_ff), so the codes are trained at the load the deck runs at.
    import lanetrain
    say = lambda m: print(m, flush=True)  # noqa: E731
    record, model_res, choice, trained, cpu_train = train_and_choose(run_dir, corner, header, netlist, vdd, say)
    mism, _ = lanetrain.copies(pathlib.Path(netlist).read_text())
    nbits = PREAMBLE_BITS + COMPARED_BITS + TAIL_BITS
    nbits += (-nbits) % 8
    sent, tstop, stim = stimulus(nbits)
    text, before, after = deck(header, netlist, stim, tstop, run_dir, mism)
    (run_dir / "lane.sp").write_text(text)
    print(f"lane: corner {corner}, {CHANNEL} channel, PRBS{PRBS} (DQ seed {dq_seed():#x}), {nbits} bits, {tstop * 1e9:.2f} ns, "
          f"{after} FinFETs after merging ({before} as drawn)", flush=True)
    cpu, iters = run_ngspice(run_dir)
    figs = measure(run_dir, sent, tstop, record["aperture_s"])
    figs.update({"prbs": PRBS, **pattern_figures(sent[PREAMBLE_BITS:PREAMBLE_BITS + COMPARED_BITS])})
    # The model's eye at the same pattern, decision instants, tap and neighbours' skews (from this run's own
    # block runs), and how far it is from the transistors' eye (row model_agreement on the long
    # channel at the corners' own wire load; a figure elsewhere).
    import stateye
    model_eye = stateye.lane_model_eye(model_res, sent, measure.strobes, chan=CHANNEL,
                                       post_units=choice["post_units"],
                                       pre_units=choice["pre_units"],
                                       skews=CHOSEN_SKEWS[(corner, CHANNEL)])
    figs.update(model_figures(model_eye["eye"], figs["eye_mv"], model_res, choice))
    figs.update(pre_figures(choice))
    # the register's ODT setting (take_choice's codes carry it): a run at another ODT than 60 ohm
    # fails unless the register gave that setting
    if "odt_sel" in trained or ODT_OHM != 60:
        if trained.get("odt_sel") != odt_sel():
            sys.exit(f"lane: the register gave odt_sel {trained.get('odt_sel')!r} for {ODT_OHM} ohm ODT")
        figs["odt_sel"] = trained["odt_sel"]
    # The run's cost (figures, not gates): CPU seconds a simulated bit, and the work, FinFETs
    # evaluated times Newton iterations, which does not depend on the machine's load.
    figs.update({"finfets": after, "finfets_drawn": before, "newton_iterations": iters,
                 "work": after * iters, "cpu_s_bit": cpu / nbits, "cpu_s_deck": cpu,
                 "cpu_s_train": cpu_train})
    # The trained codes and what they were trained on (figures, not gates).
    figs.update({"pu_code": record["pu_code"], "pd_code": record["pd_code"],
                 "trim_r": record["trim_r"], "trim_f": record["trim_f"],
                 "raw_offset_r_mv": record["raw_offset_r_mv"], "raw_offset_f_mv": record["raw_offset_f_mv"],
                 "zq_cmp_offset_mv": record["zq_cmp_offset_mv"],
                 "train_cycles": record["train_cycles"], "vref_code": trained["vref_code"],
                 "dly_code": trained["dly"], "tap_pre_db": trained["tap_pre_db"],
                 "tap_post_db": trained["tap_post_db"],
                 "skew_n1_ps": 1e12 * neighbour_skews(corner)[0],
                 "skew_n2_ps": 1e12 * neighbour_skews(corner)[1]})
    print("lane: trained " + ", ".join(record["trained"])
          + (("; fixed " + ", ".join(record["fixed"])) if record["fixed"] else ""))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    # one module for the run: benches/lanetrain.py and the model import `lane`, and must see the
    # codes this run trains (TRAINED) and its channel, not a second copy of this file's state
    sys.modules["lane"] = sys.modules["__main__"]
    main(sys.argv)
