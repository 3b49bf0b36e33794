"""cocotb cases of the sequencer's read training (rtl/seq.sv P_RD and P_RV), seq built as rtl/byte_top.sv
has it (LANES = 8, NCH = 9), the whole training from its start: ZQ, the ALU step and the trims on the
corner plants of tb/plant.py (tb/seqplant.py), then the delay and the Vref searches on the read-training
plant of tb/rdtrain.py (the corner's table of tests/cases/logic_plant/rd_tables.txt, the long channel),
the checkers and the status crossing modelled (tb/rdtrain.py StatusModel) as rtl/byte_top.sv's
u_rx_stat would deliver them.

The training: a coarse delay scan (every second code) at the register's Vref, the Vref scan at each
lane's coarse centre, and a fine delay scan of each coarse edge at the trained Vref (rtl/seq.sv).

Cases: every corner with the eight lanes at zero skew; every corner with the eight lanes at the skews
DESKEW_UI (-0.25 to +0.25 UI, eight steps of 1/14 UI), each lane centred on its own; one lane with no
window (error 12, no write); a window at the end of the code range (rd_open); two DQ at different
skews; a lane whose eye closes once the Vref search begins (error 13, no write); rd_en = 0 (the
sequence without read training, its clocks unchanged); the settle counter held in each new phase
(error 14 on its watchdog), the fine scan's as well. Each lane's trained codes, widths and open flags
are checked exactly against the rule (tb/rdtrain.py train_rule) on the outcomes the seq's takes saw in
the three scans, and each code within one code of a window centre that the plant's pass chances allow
(the delay's at the trained Vref, the Vref's at the coarse centre); its distance from the plant's
widest-eye instant and level and from the model's choice is recorded.
"""
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

import rdtrain as R
from record import Case
from seqplant import SeqPlant
from test_seq import case_plant

CLK_PS = 1000
LANES = 8
TIMEOUT = int(os.environ.get("LOGIC_TIMEOUT_CYCLES", "2352"))
#: the training without read training (tests/test_logic_run.py test_byte_training_cycles: the byte's
#: seq, ZQ, the ALU step over 9 channels and 16 trims), clocks from the start edge
OLD_CYCLES = 12643
#: the read training's clocks by rtl/seq.sv's counts: P_RD's coarse scan, 32 steps of RD_SETTLE +
#: RD_WORDS + 1 and its end (RD_END: the update unit's last pass and its end pass, LANES + 3 clocks
#: each); P_RV's Vref scan, RD_VJUMP before code 0, RD_VSETTLE before each of the 63 others, 64 steps
#: and its end; its fine scan, RD_VJUMP, 2 FINE_N steps and its end; S_RWE and S_RWH (10,822)
RD_STEP = R.RD_SETTLE + R.RD_WORDS + 1
RD_END = 2 * (LANES + 3)
RD_CLOCKS = (32 * RD_STEP + RD_END) + (R.RD_VJUMP + 63 * R.RD_VSETTLE + 64 * RD_STEP + RD_END) + \
    (R.RD_VJUMP + 2 * R.FINE_N * RD_STEP + RD_END) + 2
#: a run's limit: the old phases' watchdogs (19 runs), each read-training step's (128) and a margin
MAX_CYCLES = (19 + 2 * 64) * (TIMEOUT + 8) + 512
P_RD, P_RV = 6, 7
#: the key of the fine delay scan's outcomes (phase P_RV with seq's `fine` set)
FINE = 8
#: each scan's steps
STEPS = {P_RD: 32, P_RV: 64, FINE: 2 * R.FINE_N}
#: rtl/seq.sv's state_t: S_RHUNT and S_RWIN (the takes' states)
S_RHUNT, S_RWIN = 7, 8
#: rtl/byte_top.sv's RX_STALL: u_rx_stat's clocks with no answer before its `stalled` (the seq's rd_stale)
STALL = 64
#: the error of a status crossing that stalled during the read training (rtl/seq.sv)
E_STALE = 15
#: the lanes' skews of the deskew cases, in UI: -0.25 to +0.25 in seven equal steps
DESKEW_UI = [-0.25 + k * 0.5 / 7 for k in range(LANES)]


def table(corner):
    """The corner's read-training table (the long channel)."""
    return R.corner_table(corner, "long")


def mv(codes):
    return sum(c << (6 * l) for l, c in enumerate(codes))


def lanes_of(v):
    return [(int(v) >> (6 * l)) & 63 for l in range(LANES)]


def skew_onto(tab, code):
    """The lane skew (within half a UI either way) that puts the rising slicer's instant at delay `code`
    on the plant's widest-eye instant."""
    u_best, _ = R.plant_best(tab)
    return (u_best - tab.inst[code][0] + tab.ui / 2) % tab.ui - tab.ui / 2


async def run_rd(dut, tab, corner, skews_ps, vref_in=32, rd_en=1, stall=None, dead=None, fail_codes=None,
                 seed=1, fail_in=None, freeze_at=None):
    """Reset, start, and run the whole training with the read-training plant (module text); returns the
    status, the write strobes seen (each: the rd_dly and rd_vref codes at it), the clocks from the start
    edge, those of the read training, the first clock of each phase, the pass each lane's take saw at
    each step of the three scans (observed) and the codes on rd_dly and rd_vref at that take
    (codes_seen: {scan: {step: (dly a lane, vref a lane)}}). With `stall` a phase, the
    settle counter `cnt` is written to 0 after every clock edge of that phase. With `freeze_at` a clock
    (from the start edge), the status crossing stops there (the RX word clock stopped): rd_lock and
    rd_errs keep their last words, and rd_stale rises STALL clocks later, as u_rx_stat's `stalled`."""
    Clock(dut.clk, CLK_PS, unit="ps").start()
    for k in ("drive_sel", "odt_sel", "tap_pre", "tap_post", "start", "zq_hi", "q_r", "q_f", "rd_lock",
              "rd_errs", "rd_stale"):
        getattr(dut, k).value = 0
    vin = [vref_in] * LANES if isinstance(vref_in, int) else list(vref_in)
    dut.vref_in.value = mv(vin)
    dut.rd_en.value = rd_en
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    h = {n: getattr(dut, n) for n in ("zq_hi", "zq_sel", "zq_swap", "zq_code", "pu_code", "q_r", "q_f",
                                      "trim_r", "trim_f")}
    sp = SeqPlant(dut.clk, h, [case_plant("tt")] * LANES)
    cocotb.start_soon(sp.run())
    lp = R.LanePlant(tab, skews_ps, corner, seed=seed, dead=dead, fail_codes=fail_codes, fail_in=fail_in)
    st = R.StatusModel(LANES)
    state = {"run": True, "cycles": 0}
    # the outcome at each code as the seq's takes see it: {phase: {code: [pass a lane]}}, and the codes
    # on rd_dly and rd_vref at that take: {phase: {code: ([dly a lane], [vref a lane])}}
    take1, observed = {}, {P_RD: {}, P_RV: {}, FINE: {}}
    codes_seen = {P_RD: {}, P_RV: {}, FINE: {}}

    async def status():
        while state["run"]:
            await FallingEdge(dut.clk)
            ph = int(dut.phase.value)
            if freeze_at is not None and state["cycles"] >= freeze_at:
                dut.rd_stale.value = int(state["cycles"] >= freeze_at + STALL)
                continue
            # the plant sees the scan (FINE in the fine scan: LanePlant's phases are ordered, FINE after P_RV)
            key = FINE if ph == P_RV and int(dut.fine.value) else ph
            errs = lp.word_errors(lanes_of(dut.rd_dly.value), lanes_of(dut.rd_vref.value), key)
            st.step(int(dut.rd_restart.value), errs)
            # the values driven now are what the next rising edge takes (S_RHUNT's and S_RWIN's last clocks)
            s_, n_, k_ = int(dut.state.value), int(dut.cnt.value), int(dut.probe.value)
            if ph in (P_RD, P_RV) and s_ == S_RHUNT and n_ == R.RD_SETTLE - 1:
                take1[(key, k_)] = (list(st.lock), list(st.errs))
            if ph in (P_RD, P_RV) and s_ == S_RWIN and n_ == R.RD_WORDS - 1 and (key, k_) in take1:
                l1, e1 = take1[(key, k_)]
                observed[key][k_] = [bool(l1[l] and st.lock[l] and st.errs[l] == e1[l]) for l in range(LANES)]
                codes_seen[key][k_] = (lanes_of(dut.rd_dly.value), lanes_of(dut.rd_vref.value))
            dut.rd_lock.value = sum(b << l for l, b in enumerate(st.lock))
            dut.rd_errs.value = sum(e << (16 * l) for l, e in enumerate(st.errs))

    cocotb.start_soon(status())
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    cycles, rd_cycles, seen_busy = 0, 0, False
    entered, writes, rd_on_seen = {}, [], False
    while cycles < MAX_CYCLES:
        await RisingEdge(dut.clk)
        cycles += 1
        state["cycles"] = cycles
        ph = int(dut.phase.value)
        entered.setdefault(ph, cycles)
        if ph == P_RV and int(dut.fine.value):
            entered.setdefault(FINE, cycles)
        if ph in (P_RD, P_RV):
            rd_cycles += 1
        if stall is not None and (ph == stall or (stall == FINE and ph == P_RV and int(dut.fine.value))):
            dut.cnt.value = 0
        if int(dut.rd_we.value):
            writes.append((lanes_of(dut.rd_dly.value), lanes_of(dut.rd_vref.value)))
        rd_on_seen |= bool(int(dut.rd_on.value))
        busy = int(dut.busy.value)
        seen_busy |= bool(busy)
        if seen_busy and not busy:
            break
    await ClockCycles(dut.clk, 4)
    state["run"] = False
    sp.running = False
    return {"finished": seen_busy and not int(dut.busy.value), "cycles": cycles, "rd_cycles": rd_cycles,
            "done": int(dut.done.value), "error": int(dut.error.value), "lane": int(dut.lane.value),
            "writes": writes, "entered": entered, "rd_on_seen": rd_on_seen,
            "rd_on": int(dut.rd_on.value), "rd_open": int(dut.rd_open.value),
            "rv_open": int(dut.rv_open.value), "rd_fail": int(dut.rd_fail.value),
            "rd_wid": lanes_of(dut.rd_wid.value), "rv_wid": lanes_of(dut.rv_wid.value), "observed": observed,
            "codes_seen": codes_seen}


def lane_outcomes(r, key, lane):
    """The passes of `lane` in the scan `key` (P_RD, P_RV or FINE) as the seq's takes saw them, or None
    where a step is missing."""
    obs = r["observed"][key]
    if sorted(obs) != list(range(STEPS[key])):
        return None
    return [obs[k][lane] for k in range(STEPS[key])]


def check_plant(c, what, got, probs):
    """A trained code within one code of a window centre that the plant's pass chances allow (rdtrain
    centre_span: each marginal code either way). Returns whether it is within one code of the centre at
    the pass threshold itself (PASS_PROB), or None without a window."""
    sp = R.centre_span(probs)
    c.check(f"{what}: the plant has a window", sp is not None, "")
    if sp is None:
        return None
    c.check(f"{what}: within one code of a centre the plant allows", sp[0] - 1 <= got <= sp[1] + 1,
            f"{got} (centres {sp[0]}..{sp[1]}; at the pass threshold window {sp[2][0]}..{sp[2][1]}, "
            f"centre {sp[2][2]})")
    return abs(got - sp[2][2]) <= 1


def check_lane(c, r, l, dly, vref, tab_l, skew_ps):
    """One lane's training: exactly the rule (tb/rdtrain.py train_rule) on the outcomes its takes saw in
    the three scans (the trained delay, its width and open flag from the fine edges; the Vref, its width
    and open flag), and each code within one code of a centre that the plant allows (the delay's at the
    trained Vref within the fine scan's reach of the coarse window, the Vref's at the coarse centre).
    Returns the two codes' (within one code of the threshold's centre) or None each."""
    oc, ov, of = (lane_outcomes(r, k, l) for k in (P_RD, P_RV, FINE))
    c.check(f"lane {l}: the takes' outcomes at every step of the three scans",
            None not in (oc, ov, of), "")
    if None in (oc, ov, of):
        return None, None
    ex = R.train_rule(oc, ov, of)
    c.check(f"lane {l}: a window in each scan's outcomes", ex is not None and ex["vref"] is not None, ex)
    if ex is None or ex["vref"] is None:
        return None, None
    got_d = (dly, r["rd_wid"][l], bool(r["rd_open"] >> l & 1))
    c.check(f"lane {l} delay: the rule on the takes' outcomes (centre, width, open)",
            got_d == (ex["dly"], ex["wid"], ex["open"]),
            f"{got_d} (rule {(ex['dly'], ex['wid'], ex['open'])}, fine edges {ex['first']}..{ex['last']}, "
            f"coarse {ex['coarse'][0]}..{ex['coarse'][1]})")
    v = ex["vref"]
    got_v = (vref, r["rv_wid"][l], bool(r["rv_open"] >> l & 1))
    c.check(f"lane {l} Vref: the rule on the takes' outcomes (centre, width, open)",
            got_v == (v[2], v[1] - v[0], v[3]), f"{got_v} (rule {(v[2], v[1] - v[0], v[3])}, run {v[0]}..{v[1]})")
    cf, cl, cc = ex["coarse"][:3]
    okd = check_plant(c, f"lane {l} delay", dly, R.fine_probs(tab_l, skew_ps, vref, cf, cl))
    okv = check_plant(c, f"lane {l} Vref", vref, R.vref_probs(tab_l, skew_ps, cc))
    return okd, okv


def check_trained(c, r, tab, skews_ps, vref_in=32, fail_codes=None, record=True):
    """The one write's codes, lane by lane (check_lane: the rule exactly on the takes' outcomes, and
    within one code of a centre the plant's table allows); with `record`, the distances recorded as
    figures (not for a case whose plant cuts a lane's eye: its centre is not the eye's by
    construction), and the lanes whose code lies more than one code from the window's centre at the
    pass threshold (rd_centre_miss). Returns the trained (dly, vref) lists."""
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("done, no error", r["done"] == 1 and r["error"] == 0, f"done {r['done']} error {r['error']}")
    c.check("one write strobe", len(r["writes"]) == 1, len(r["writes"]))
    if len(r["writes"]) != 1:
        return None
    dly, vref = r["writes"][0]
    c.check("the read training's clocks", r["rd_cycles"] == RD_CLOCKS, f"{r['rd_cycles']} (expected {RD_CLOCKS})")
    c.check("the whole training's clocks", r["cycles"] == OLD_CYCLES + RD_CLOCKS,
            f"{r['cycles']} (expected {OLD_CYCLES + RD_CLOCKS})")
    best = R.plant_best(tab)
    worst = [0.0, 0.0, 0.0, 0.0]
    oks = []
    for l in range(LANES):
        tab_l = tab if not fail_codes or l not in fail_codes else _masked(tab, fail_codes[l])
        oks.append(check_lane(c, r, l, dly[l], vref[l], tab_l, skews_ps[l]))
        d = R.distances(tab, skews_ps[l], dly[l], vref[l], best)
        worst = [max(a, b) for a, b in zip(worst, d)]
    c.check("no lane failed", r["rd_fail"] == 0, f"{r['rd_fail']:#04x}")
    if not record:
        return dly, vref
    for name, value in trained_figures(r, worst, oks).items():
        c.figure(name, value)
    return dly, vref


def centre_misses(oks):
    """rd_centre_miss of one case: oks is each lane's (delay, Vref) from check_lane, each True (within
    one code of the window's centre at the pass threshold), False (further: a miss) or None (no window;
    check_plant fails the case then). Both codes of every lane count."""
    return sum((okd is False) + (okv is False) for okd, okv in oks)


def trained_figures(r, worst, oks):
    """The figures of one trained case (run_rd's result r): the worst distances over its lanes (worst:
    rd_dly_err_ps, rd_vref_err_mv, rd_dly_vs_model_ps, rd_vref_vs_model_mv), its centre misses
    (centre_misses of oks), the read training's clocks (its two phases) and the whole training's time
    from the start edge (us at CLK_PS)."""
    return {"rd_dly_err_ps": round(worst[0], 2), "rd_vref_err_mv": round(worst[1], 2),
            "rd_dly_vs_model_ps": round(worst[2], 2), "rd_vref_vs_model_mv": round(worst[3], 2),
            "rd_centre_miss": centre_misses(oks), "rd_train_clocks": r["rd_cycles"],
            "train_rd_us": round(r["cycles"] * CLK_PS / 1e6, 3)}


def deskew_budget(c, skews_ui):
    """deskew_budget_ui of the deskew case c (a record.Case, its checks made): its largest lane skew
    (UI) where no check of it failed, 0 where one did."""
    return 0.0 if c.failed else max(abs(s) for s in skews_ui)


def _masked(tab, codes):
    """The table as a lane with fail_codes sees it: those delay codes' instants lost (nan)."""
    t = R.Table(tab.ui, tab.vref_mv, [None if k in codes else x for k, x in enumerate(tab.inst)], tab.u, tab.lg,
                tab.choice, tab.step, tab.name)
    return t


async def corner_case(dut, name, corner, skews_ui):
    tab = table(corner)
    skews = [s * tab.ui for s in skews_ui]
    c = Case(name)
    r = await run_rd(dut, tab, corner, skews)
    check_trained(c, r, tab, skews)
    if any(skews_ui):
        c.figure("deskew_budget_ui", deskew_budget(c, skews_ui))
    c.end()


@cocotb.test()
async def rd_tt(dut):
    await corner_case(dut, "rd_tt", "tt", [0.0] * LANES)


@cocotb.test()
async def rd_ss(dut):
    await corner_case(dut, "rd_ss", "ss", [0.0] * LANES)


@cocotb.test()
async def rd_ff(dut):
    await corner_case(dut, "rd_ff", "ff", [0.0] * LANES)


@cocotb.test()
async def rd_deskew_tt(dut):
    await corner_case(dut, "rd_deskew_tt", "tt", DESKEW_UI)


@cocotb.test()
async def rd_deskew_ss(dut):
    await corner_case(dut, "rd_deskew_ss", "ss", DESKEW_UI)


@cocotb.test()
async def rd_deskew_ff(dut):
    await corner_case(dut, "rd_deskew_ff", "ff", DESKEW_UI)


@cocotb.test()
async def rd_two_dq(dut):
    """Lanes 2 and 5 at -0.2 and +0.2 UI, the others at 0: each centred on its own, the two codes apart
    by about 0.4 UI of code steps (the table's step at the chosen code)."""
    tab = table("tt")
    skews = [0.0] * LANES
    skews[2], skews[5] = -0.2 * tab.ui, 0.2 * tab.ui
    c = Case("rd_two_dq")
    r = await run_rd(dut, tab, "tt", skews)
    got = check_trained(c, r, tab, skews)
    if got:
        dly = got[0]
        # the two instants differ by 0.4 UI: modulo a UI, the codes' instants must too
        t2, t5 = tab.instants(dly[2], skews[2]), tab.instants(dly[5], skews[5])
        d = R.circ_dist(t2[0], t5[0], tab.ui)
        c.check("lanes 2 and 5 land within 2 code steps of one instant", d <= 2 * abs(tab.step[0]) + 1.0,
                f"{d:.2f} ps apart (codes {dly[2]}, {dly[5]})")
        c.check("lanes 2 and 5 on different codes", dly[2] != dly[5], (dly[2], dly[5]))
    c.end()


@cocotb.test()
async def rd_no_window(dut):
    """Lane 3's bits all in error at every delay code (no eye): error 12 with lane 3, rd_fail bit 3 alone,
    no write strobe, rd_on low at the end (the lanes back on the registers' codes)."""
    tab = table("tt")
    c = Case("rd_no_window")
    r = await run_rd(dut, tab, "tt", [0.0] * LANES, fail_codes={3: range(64)})
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("error 12", r["error"] == 12, r["error"])
    c.check("lane 3", r["lane"] == 3, r["lane"])
    c.check("done low", r["done"] == 0, r["done"])
    c.check("rd_fail lane 3 alone", r["rd_fail"] == 1 << 3, f"{r['rd_fail']:#04x}")
    c.check("no write strobe: no lane's codes change", not r["writes"], r["writes"])
    c.check("rd_on low", r["rd_on"] == 0, r["rd_on"])
    c.check("no Vref search", P_RV not in r["entered"], sorted(r["entered"]))
    c.end()


@cocotb.test()
async def rd_open_window(dut):
    """Lane 6 at the skew that puts its rising slicer's instant at code 63 on the plant's widest-eye
    instant, and no eye below code 50 (its instants there lost): its widest run is the one cut by the
    end of the range at 63, kept, centred and flagged in rd_open; the other lanes as at zero skew."""
    tab = table("tt")
    c = Case("rd_open_window")
    s6 = skew_onto(tab, 63)
    skews = [0.0] * LANES
    skews[6] = s6
    fc = {6: range(0, 50)}
    r = await run_rd(dut, tab, "tt", skews, fail_codes=fc)
    got = check_trained(c, r, tab, skews, fail_codes=fc, record=False)
    c.check("rd_open set for lane 6", r["rd_open"] >> 6 & 1, f"{r['rd_open']:#04x} (lane 6 at {s6:.2f} ps)")
    if got:
        c.check("lane 6's code in the run to 63", got[0][6] >= 50, got[0][6])
    c.end()


@cocotb.test()
async def rd_vref_missing(dut):
    """Lane 5's eye closes once the Vref search begins (its far end stops driving it: BER 0.5 from phase
    P_RV on): the delay search passes, the Vref search finds no window on lane 5: error 13, lane 5,
    rd_fail bit 5, no write strobe."""
    tab = table("tt")
    c = Case("rd_vref_missing")
    r = await run_rd(dut, tab, "tt", [0.0] * LANES, dead={5: P_RV})
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("the Vref search ran", P_RV in r["entered"], sorted(r["entered"]))
    c.check("error 13", r["error"] == 13, r["error"])
    c.check("lane 5", r["lane"] == 5, r["lane"])
    c.check("done low", r["done"] == 0, r["done"])
    c.check("rd_fail lane 5 alone", r["rd_fail"] == 1 << 5, f"{r['rd_fail']:#04x}")
    c.check("no write strobe", not r["writes"], r["writes"])
    c.check("rd_on low", r["rd_on"] == 0, r["rd_on"])
    c.end()


@cocotb.test()
async def rd_disabled(dut):
    """rd_en = 0: the sequence ends after the trims, done, in the clocks it took before read training
    (OLD_CYCLES), with no read-training phase, no rd_on and no write."""
    tab = table("tt")
    c = Case("rd_disabled")
    r = await run_rd(dut, tab, "tt", [0.0] * LANES, rd_en=0)
    c.check("finished, done, no error", r["finished"] and r["done"] == 1 and r["error"] == 0,
            f"done {r['done']} error {r['error']}")
    c.check("no read-training phase", P_RD not in r["entered"] and P_RV not in r["entered"], sorted(r["entered"]))
    c.check("rd_on never high", not r["rd_on_seen"], "")
    c.check("no write strobe", not r["writes"], r["writes"])
    c.check("the old sequence's clocks", r["cycles"] == OLD_CYCLES, f"{r['cycles']} (expected {OLD_CYCLES})")
    c.figure("train_cycles_no_rd", r["cycles"])
    c.end()


async def stuck_case(dut, name, phase):
    tab = table("tt")
    c = Case(name)
    r = await run_rd(dut, tab, "tt", [0.0] * LANES, stall=phase)
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("the stuck phase ran", phase in r["entered"], sorted(r["entered"]))
    if phase in r["entered"]:
        span = r["cycles"] - r["entered"][phase]
        c.check("ended on the watchdog of the stuck phase", TIMEOUT <= span <= TIMEOUT + 4,
                f"{span} clocks from the phase's entry (watchdog {TIMEOUT})")
    c.check("error 14", r["error"] == 14, r["error"])
    c.check("done low", r["done"] == 0, r["done"])
    c.check("no write strobe", not r["writes"], r["writes"])
    c.check("rd_on low", r["rd_on"] == 0, r["rd_on"])
    c.end()


@cocotb.test()
async def rd_stuck_delay(dut):
    """The delay search's settle counter held at 0: error 14 on its watchdog, no write."""
    await stuck_case(dut, "rd_stuck_delay", P_RD)


@cocotb.test()
async def rd_stuck_vref(dut):
    """The Vref search's settle counter held at 0: error 14 on its watchdog, no write."""
    await stuck_case(dut, "rd_stuck_vref", P_RV)


@cocotb.test()
async def rd_stuck_fine(dut):
    """The fine delay scan's settle counter held at 0 (from its first clock, after the Vref scan): error
    14 on its watchdog, no write."""
    await stuck_case(dut, "rd_stuck_fine", FINE)


#: the clock (from the start edge) at which rd_stale_status's status crossing stops: in the coarse
#: scan's step 15 (code 30, inside every lane's window at tt and zero skew), between its two takes,
#: where every lane shows locked with its count still
FREEZE_AT = OLD_CYCLES + 15 * RD_STEP + R.RD_SETTLE + 10


@cocotb.test()
async def rd_stale_status(dut):
    """The status crossing stops at FREEZE_AT (in the coarse scan, every lane locked): rd_lock and rd_errs
    keep their last words, which pass every code (locked, the count unchanged), and rd_stale rises STALL
    clocks later. The training ends on error 15 at the next step's end, with no write strobe, rd_on low
    and no trained pair; no read-training phase goes on after it."""
    tab = table("tt")
    c = Case("rd_stale_status")
    r = await run_rd(dut, tab, "tt", [0.0] * LANES, freeze_at=FREEZE_AT)
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("error 15 (the status crossing stalled)", r["error"] == E_STALE, r["error"])
    c.check("done low", r["done"] == 0, r["done"])
    c.check("no write strobe: no trained pair", not r["writes"], r["writes"])
    c.check("rd_on low", r["rd_on"] == 0, r["rd_on"])
    c.check("no Vref search", P_RV not in r["entered"], sorted(r["entered"]))
    # the step's end after the stall shows: within one step (RD_STEP) of rd_stale's rise
    c.check("ended within a step of rd_stale", r["cycles"] <= FREEZE_AT + STALL + RD_STEP + 2,
            f"{r['cycles']} clocks (rd_stale from {FREEZE_AT + STALL})")
    c.end()


@cocotb.test()
async def rd_retrain_ss(dut):
    """The read training at ss run again at the Vref it trained (the register's Vref after one training),
    the lanes at the deskew cases' skews: each run's codes exactly the rule on its takes' outcomes
    (the coarse scan bridging no failure) and within one code of a centre the plant allows; two seeds."""
    tab = table("ss")
    skews = [s * tab.ui for s in DESKEW_UI]
    c = Case("rd_retrain_ss")
    r1 = await run_rd(dut, tab, "ss", skews, seed=3)
    got = check_trained(c, r1, tab, skews, record=False)
    if got:
        r2 = await run_rd(dut, tab, "ss", skews, vref_in=got[1], seed=4)
        got2 = check_trained(c, r2, tab, skews, vref_in=got[1], record=False)
        if got2:
            best = R.plant_best(tab)
            worst = max(R.distances(tab, skews[l], got2[0][l], got2[1][l], best)[0] for l in range(LANES))
            c.check("the retrained instants within 2 codes' steps of the widest eye's",
                    worst <= 2 * max(abs(x) for x in tab.step) + 1.0, f"worst {worst:.2f} ps")
    c.end()


@cocotb.test()
async def rd_no_bridge(dut):
    """Lane 1's delay codes c and c + 1 without an eye (c the even centre of its coarse window at tt): its
    coarse scan sees two runs one failing coarse step apart, which the bridge of the Vref and fine
    scans would join. The coarse scan keeps one of them (the rule exactly), and the trained code lies
    clear of the failing codes, within one code of a centre that the plant allows."""
    tab = table("tt")
    e = R.expect_training(tab, 0.0, 32)
    cc = e["coarse"][2] & ~1
    fc = {1: [cc, cc + 1]}
    c = Case("rd_no_bridge")
    r = await run_rd(dut, tab, "tt", [0.0] * LANES, fail_codes=fc)
    got = check_trained(c, r, tab, [0.0] * LANES, fail_codes=fc, record=False)
    oc = lane_outcomes(r, P_RD, 1)
    if oc is not None:
        joined = R.scan_rule(oc, codes=R.COARSE_CODES, bridge=True)
        kept = R.scan_rule(oc, codes=R.COARSE_CODES)
        c.check("the bridge would join the two runs", joined is not None and joined[0] < cc < joined[1],
                f"{joined} (failing {cc}, {cc + 1})")
        c.check("the coarse scan keeps one run", kept is not None and not kept[0] < cc < kept[1], kept)
    if got:
        c.check("lane 1's trained code clear of the failing codes", got[0][1] not in (cc, cc + 1), got[0][1])
    c.end()


@cocotb.test()
async def rd_open_fallback(dut):
    """Lane 6 at the skew that puts its widest-eye instant at delay code 0 (its window 0..8 at Vref 32,
    tt), no eye from code 12 on, and codes 0 and 1 failing in the coarse scan alone: its coarse window
    is 2..8 (not open), the fine scan's first edge reaches code 0 and its last does not reach 63, so the
    lane keeps its coarse window; rd_open stays set for it (a fine edge touched the range's end) and
    the rule holds exactly."""
    tab = table("tt")
    s6 = skew_onto(tab, 0)
    skews = [0.0] * LANES
    skews[6] = s6
    fc = {6: range(12, 64)}
    c = Case("rd_open_fallback")
    r = await run_rd(dut, tab, "tt", skews, fail_codes=fc, fail_in={6: (P_RD, [0, 1])})
    got = check_trained(c, r, tab, skews, fail_codes=fc, record=False)
    oc = lane_outcomes(r, P_RD, 6)
    if oc is not None:
        k = R.scan_rule(oc, codes=R.COARSE_CODES)
        c.check("lane 6's coarse window not open", k is not None and not k[3], k)
    c.check("rd_open set for lane 6", r["rd_open"] >> 6 & 1, f"{r['rd_open']:#04x}")
    if got:
        c.check("lane 6's code in its window", got[0][6] <= 8, got[0][6])
    c.end()
