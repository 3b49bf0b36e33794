"""cocotb cases of the sequencer (rtl/seq.sv with rtl/alu.sv), closed around the corner plants of
tb/plant.py: ZQ, ALU step and trim at each corner, both trim polarities, the references that ZQ
cannot reach, a pull-down that cannot match and a slicer offset beyond the trim's range."""
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

import plant as P
from record import Case
from seqplant import SeqPlant, expected, trim_value

CLK_PS = 1000
#: Clocks the seq may take before the bench calls it hung: its seven watchdog runs' time-outs (the ZQ
#: searches' two passes each, the ALU step, two trims) and a margin (the TIMEOUT_CYCLES the bench
#: builds it with, from $LOGIC_TIMEOUT_CYCLES).
TIMEOUT = int(os.environ.get("LOGIC_TIMEOUT_CYCLES", "2352"))
MAX_CYCLES = 7 * (TIMEOUT + 8) + 64
SAFE = (80, 80)


#: rtl/seq.sv's phase number of the ALU step (P_ALU), which waits on the shared alu, not on `cnt`
ALU_PHASE = 3


async def run_training(dut, plant, settings=None, noise_mv=0.0, stall=None):
    """Reset, set the ALU settings, start, and wait for the end; returns the status and the codes, and
    the set of values pu_code and pd_code showed while it ran. With `stall` a phase number (rtl/seq.sv
    phase), the seq's settle and vote counter `cnt` (in the ALU step, ALU_PHASE: the shared alu's step
    clock counter `u_alu.cc`, whose tick ends each step) is written to 0 after every clock edge of that
    phase (a counter stuck at 0: the phase's wait never ends), and "entered" is the first clock at
    which that phase showed."""
    st = {"drive_sel": 0, "odt_sel": 0, "tap_pre": 0, "tap_post": 0}
    st.update(settings or {})
    Clock(dut.clk, CLK_PS, unit="ps").start()
    for k, v in st.items():
        getattr(dut, k).value = v
    dut.start.value = 0
    dut.rd_en.value = 0        # the sequence without read training (tb/test_seq_rd.py has it)
    dut.zq_hi.value = 0
    dut.q_r.value = 0
    dut.q_f.value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    h = {n: getattr(dut, n) for n in ("zq_hi", "zq_sel", "zq_swap", "zq_code", "pu_code", "q_r", "q_f",
                                      "trim_r", "trim_f")}
    pl = SeqPlant(dut.clk, h, [plant], noise_mv=noise_mv)
    cocotb.start_soon(pl.run())
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    shown = set()
    cycles = 0
    seen_busy = False
    entered = None
    while cycles < MAX_CYCLES:
        await RisingEdge(dut.clk)
        cycles += 1
        shown.add((int(dut.pu_code.value), int(dut.pd_code.value)))
        if stall is not None and int(dut.phase.value) == stall:
            if entered is None:
                entered = cycles
            if stall == ALU_PHASE:
                dut.u_alu.cc.value = 0
            else:
                dut.cnt.value = 0
        busy = int(dut.busy.value)
        seen_busy |= bool(busy)
        if seen_busy and not busy:
            break
    await ClockCycles(dut.clk, 4)
    pl.running = False
    return {
        "finished": seen_busy and not int(dut.busy.value), "cycles": cycles,
        "done": int(dut.done.value), "error": int(dut.error.value),
        "pu": int(dut.pu_code.value), "pd": int(dut.pd_code.value),
        "tr": trim_value(int(dut.trim_r.value)), "tf": trim_value(int(dut.trim_f.value)),
        "pu_en": int(dut.pu_en.value), "pd_en": int(dut.pd_en.value), "odt_en": int(dut.odt_en.value),
        "sel_pre": int(dut.sel_pre.value), "sel_post": int(dut.sel_post.value), "shown": shown,
        "entered": entered,
    }


def check_alu(c, r, settings):
    """The registered slice enables, word for word, against the ALU's rule in Python
    (logic/alu_model.py enables, through tb/plant.py alu_problems): an exact comparison."""
    st = {"drive_sel": 0, "odt_sel": 0, "tap_pre": 0, "tap_post": 0}
    st.update(settings)
    bad = P.alu_problems(r["pu"], r["pd"], st["drive_sel"], st["odt_sel"], st["tap_pre"], st["tap_post"], r)
    c.check("alu step: enables equal to the rule's", not bad, "; ".join(bad) or st)


def case_plant(name, cmp_offset_mv=None):
    """The plant of case `name` of tb/plant.py CORNERS (its comparator offset, or cmp_offset_mv)."""
    _, proc, raw_r, raw_f, pol_r, pol_f, co = next(x for x in P.CORNERS if x[0] == name)
    return P.corner_plant(proc, P.res_scale_of(proc), raw_r, raw_f, pol_r, pol_f,
                          cmp_offset_mv=co if cmp_offset_mv is None else cmp_offset_mv)


async def corner_case(dut, case, name, settings):
    plant = case_plant(name)
    c = Case(case)
    r = await run_training(dut, plant, settings)
    pu, pd, tr, tf = expected(plant)
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("done, no error", r["done"] == 1 and r["error"] == 0, f"done {r['done']} error {r['error']}")
    c.check("pu_code", r["pu"] == pu, f"{r['pu']} (expected {pu})")
    c.check("pd_code", r["pd"] == pd, f"{r['pd']} (expected {pd})")
    c.check("trim_r", r["tr"] == tr, f"{r['tr']} (expected {tr})")
    c.check("trim_f", r["tf"] == tf, f"{r['tf']} (expected {tf})")
    # Physical bounds: each replica within 3 % of the resistance at which a comparator without offset
    # turns (the reference, or the pull-up copy: the two passes' mean cancels the offset); a code is
    # 1.3 to 2.5 % there.
    z = plant["zq"]
    vddq = plant["vddq"]
    thr = vddq / 2
    rpu, rpd = z["pu_rep_ohm"][r["pu"]], z["pd_rep_ohm"][r["pd"]]
    t_pu = z["ref_ohm"] * (vddq / thr - 1)
    t_pd = rpu * thr / (vddq - thr)
    c.check("pull-up replica within 3 % of its crossing", abs(rpu / t_pu - 1) < 0.03, f"{rpu:.1f} / {t_pu:.1f} ohm")
    c.check("pull-down replica within 3 % of its crossing", abs(rpd / t_pd - 1) < 0.03, f"{rpd:.1f} / {t_pd:.1f} ohm")
    for side, t in (("r", r["tr"]), ("f", r["tf"])):
        off = plant["slicer"][f"{side}_offset_mv"][t + 31]
        c.check(f"offset left on slicer {side} within the largest step (8 mV)", abs(off) <= 8.0, f"{off:.2f} mV")
    c.check("driver codes only safe or final", r["shown"] <= {SAFE, (r["pu"], SAFE[1]), (r["pu"], r["pd"])},
            sorted(r["shown"]))
    check_alu(c, r, settings)
    c.figure("train_cycles", r["cycles"])
    c.end()


@cocotb.test()
async def seq_tt(dut):
    """tt plant, post tap 4 dB, rising trim of positive and falling trim of negative polarity."""
    await corner_case(dut, "seq_tt", "tt", {"tap_post": 4})


@cocotb.test()
async def seq_ss(dut):
    """ss tables, pre tap 1 dB and post tap 2 dB."""
    await corner_case(dut, "seq_ss", "ss", {"tap_post": 2, "tap_pre": 1})


@cocotb.test()
async def seq_ss_b(dut):
    """ss tables (the weakest replica: the pull-up code near the top of the range), taps off, the other
    polarities and comparator offset."""
    await corner_case(dut, "seq_ss_b", "ss_b", {})


@cocotb.test()
async def seq_ff(dut):
    """ff tables (the strongest replica), at the 60 ohm drive and 40 ohm ODT settings, post tap 6 dB."""
    await corner_case(dut, "seq_ff", "ff", {"drive_sel": 1, "odt_sel": 1, "tap_post": 6})


@cocotb.test()
async def seq_ff_b(dut):
    await corner_case(dut, "seq_ff_b", "ff_b", {"tap_post": 3})


async def failure_case(dut, name, plant, err, pu_stays, pd_stays, trims_stay=True):
    c = Case(name)
    r = await run_training(dut, plant)
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("error code", r["error"] == err, f"error {r['error']} (expected {err})")
    c.check("done low", r["done"] == 0, f"done {r['done']}")
    if pu_stays:
        c.check("pu_code safe", r["pu"] == SAFE[0], r["pu"])
    if pd_stays:
        c.check("pd_code safe", r["pd"] == SAFE[1], r["pd"])
    if trims_stay:
        c.check("trims at 0", (r["tr"], r["tf"]) == (0, 0), (r["tr"], r["tf"]))
    c.check("codes in range", 0 <= r["pu"] <= 127 and 0 <= r["pd"] <= 127 and
            abs(r["tr"]) <= 31 and abs(r["tf"]) <= 31, r)
    c.end()
    return r


@cocotb.test()
async def seq_unreachable_20ohm(dut):
    """A 20 ohm reference: the replica at code 127 is still weaker; error 1, codes safe."""
    p = P.corner_plant("tt", 1.0, 0.0, 0.0, 1, 1, ref_ohm=20.0)
    await failure_case(dut, "seq_unreachable_20ohm", p, 1, True, True)


@cocotb.test()
async def seq_unreachable_50kohm(dut):
    """A 50 kohm reference: the quarter leg alone (18.7 kohm in the tt table) is already stronger; error 2."""
    p = P.corner_plant("tt", 1.0, 0.0, 0.0, 1, 1, ref_ohm=50000.0)
    await failure_case(dut, "seq_unreachable_50kohm", p, 2, True, True)


@cocotb.test()
async def seq_unreachable_just_below(dut):
    """A reference 1 % below the pull-up replica's strongest code (code 127 of the tt table; a code is
    0.8 % there): just outside the range, error 1 and every code safe."""
    p = P.corner_plant("tt", 1.0, 0.0, 0.0, 1, 1)
    p["zq"]["ref_ohm"] = 0.99 * p["zq"]["pu_rep_ohm"][127]
    await failure_case(dut, "seq_unreachable_just_below", p, 1, True, True)


@cocotb.test()
async def seq_reachable_top_code(dut):
    """The counterpart just inside: a reference between the tt table's codes 126 and 127 (their geometric
    mean): the pull-up search must end on its reference answer (126 or 127), with no error of the
    pull-up phase (the pull-down may not match a pull-up copy that strong: error 3 or none)."""
    p = P.corner_plant("tt", 1.0, 0.0, 0.0, 1, 1)
    z = p["zq"]
    z["ref_ohm"] = (z["pu_rep_ohm"][126] * z["pu_rep_ohm"][127]) ** 0.5
    c = Case("seq_reachable_top_code")
    r = await run_training(dut, p)
    want = P.expect_pu(p)
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("the reference answer is one of the two top codes", want in (126, 127), want)
    c.check("pu_code", r["pu"] == want, f"{r['pu']} (expected {want})")
    c.check("no error of the pull-up phase", r["error"] in (0, 3), f"error {r['error']}")
    c.end()


@cocotb.test()
async def seq_pulldown_unreachable(dut):
    """A pull-down replica twice too weak (the tt table doubled: 302 ohm at code 127 against the pull-up
    copy's 240): error 3; the pull-up found stays."""
    p = P.corner_plant("tt", 1.0, 0.0, 0.0, 1, 1)
    p["zq"]["pd_rep_ohm"] = [2.0 * x for x in p["zq"]["pd_rep_ohm"]]
    r = await failure_case(dut, "seq_pulldown_unreachable", p, 3, False, True)
    c = Case("seq_pulldown_unreachable")
    c.check("pu_code kept", r["pu"] == P.expect_pu(p), f"{r['pu']} (expected {P.expect_pu(p)})")
    c.end()


@cocotb.test()
async def seq_trim_out_of_range(dut):
    """A rising slicer offset of +100 mV, beyond the trim's reach at either polarity: error 8, trims 0."""
    p = P.corner_plant("tt", 1.0, 100.0, 0.0, 1, 1)
    await failure_case(dut, "seq_trim_out_of_range", p, 8, False, False)


@cocotb.test()
async def seq_tt_noisy(dut):
    """The tt plant with 1 mV rms of noise on every comparator and slicer sample: near the crossing a
    single sample can go either way (a ZQ code moves the pad by about 2 mV, a trim step the offset by
    2.5 mV); each result must stay within one code or trim step of the noiseless answer."""
    plant = case_plant("tt")
    c = Case("seq_tt_noisy")
    r = await run_training(dut, plant, noise_mv=1.0)
    pu, _, tr, tf = expected(plant)
    pd = P.expect_pd(plant, r["pu"])
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("done, no error", r["done"] == 1 and r["error"] == 0, f"done {r['done']} error {r['error']}")
    c.check("pu_code within one code", abs(r["pu"] - pu) <= 1, f"{r['pu']} (noiseless {pu})")
    c.check("pd_code within one code of the answer at that pull-up", abs(r["pd"] - pd) <= 1, f"{r['pd']} ({pd})")
    c.check("trim_r within one step", abs(r["tr"] - tr) <= 1, f"{r['tr']} (noiseless {tr})")
    c.check("trim_f within one step", abs(r["tf"] - tf) <= 1, f"{r['tf']} (noiseless {tf})")
    c.end()


@cocotb.test()
async def seq_trim_nearer(dut):
    """The nearer trim of the last pair, both orders: 3 mV steps with the crossing between t = -2 and
    t = -1, the rising slicer 5.7 + 3 t (-0.3 mV at -2, +2.7 at -1: the nearer below the crossing) and
    the falling slicer, of the other polarity, -3.3 - 3 t (+2.7 at -2, -0.3 at -1: the nearer above).
    With 2 mV rms of noise on every sample (the specification's noise at the slicer input) the vote
    counts at the pair tell the nearer: -2 and -1; the noiseless rule (tb/plant.py expect_trim, the first
    code past the crossing) gives -1 for both, so the rising result shows the counts at work."""
    plant = case_plant("tt")
    plant["slicer"] = {"r_offset_mv": [5.7 + 3.0 * t for t in range(-31, 32)],
                       "f_offset_mv": [-3.3 - 3.0 * t for t in range(-31, 32)]}
    c = Case("seq_trim_nearer")
    r = await run_training(dut, plant, noise_mv=2.0)
    c.check("finished, done, no error", r["finished"] and r["done"] == 1 and r["error"] == 0,
            f"done {r['done']} error {r['error']}")
    c.check("trim_r the nearer, below the crossing", r["tr"] == -2, f"{r['tr']} (expected -2)")
    c.check("trim_f the nearer, above the crossing", r["tf"] == -1, f"{r['tf']} (expected -1)")
    c.check("the noiseless rule differs on the rising slicer",
            (P.expect_trim(plant["slicer"]["r_offset_mv"]), P.expect_trim(plant["slicer"]["f_offset_mv"])) == (-1, -1),
            "expect_trim")
    c.end()


@cocotb.test()
async def seq_tt_cmp_offset(dut):
    """The tt plant with the comparator's offset of the byte's fixed-seed mismatch (-11 mV, five codes of
    the pull-up at code 80): the two passes of each ZQ search must put both codes within one code of the
    answer of a comparator without offset, where one pass alone lands five codes off."""
    plant = case_plant("tt", cmp_offset_mv=-11.0)
    clean = case_plant("tt", cmp_offset_mv=0.0)
    c = Case("seq_tt_cmp_offset")
    r = await run_training(dut, plant)
    pu0 = P.expect_pu(clean)
    pd0 = P.expect_pd(clean, r["pu"])
    one_pass = P._pass_pu(plant, 0)
    c.check("finished, done, no error", r["finished"] and r["done"] == 1 and r["error"] == 0,
            f"done {r['done']} error {r['error']}")
    c.check("pu_code by the two passes' rule", r["pu"] == P.expect_pu(plant), f"{r['pu']} ({P.expect_pu(plant)})")
    c.check("pu_code within one code of no offset", abs(r["pu"] - pu0) <= 1, f"{r['pu']} (no offset {pu0})")
    c.check("pd_code within one code of no offset at that pull-up", abs(r["pd"] - pd0) <= 1, f"{r['pd']} ({pd0})")
    c.check("one pass alone is off by more", abs(one_pass - pu0) >= 3, f"one pass {one_pass}, no offset {pu0}")
    c.end()


# ---- The watchdog in the build as shipped (TIMEOUT_CYCLES at its default): each phase's wait stuck.

async def stalled_case(dut, name, phase, err):
    """The tt plant with the counter of `phase` stuck at 0 (run_training's stall): that phase must end
    on its own time-out `err` TIMEOUT clocks after it began (its watchdog restarts at the phase's entry;
    the stall holds the first pass of a ZQ search, so no second pass restarts it), with done low and
    every code at its last good value: the safe codes and trims 0 before it, the searches' results that
    ended before the stuck phase (their reference answers on the plant) kept."""
    plant = case_plant("tt")
    pu, pd, tr, tf = expected(plant)
    c = Case(name)
    r = await run_training(dut, plant, stall=phase)
    c.check("finished", r["finished"], f"{r['cycles']} clocks")
    c.check("the stuck phase ran", r["entered"] is not None, r["entered"])
    if r["entered"] is not None:
        span = r["cycles"] - r["entered"]
        c.check("ended on the watchdog of the stuck phase", TIMEOUT <= span <= TIMEOUT + 4,
                f"{span} clocks from the phase's entry (watchdog {TIMEOUT})")
    c.check("its time-out error", r["error"] == err, f"error {r['error']} (expected {err})")
    c.check("done low", r["done"] == 0, r["done"])
    keep = (pu if phase > 1 else SAFE[0], pd if phase > 2 else SAFE[1], tr if phase > 4 else 0, 0)
    c.check("codes at their last good values", (r["pu"], r["pd"], r["tr"], r["tf"]) == keep,
            f"{(r['pu'], r['pd'], r['tr'], r['tf'])} (expected {keep})")
    c.end()


@cocotb.test()
async def seq_stuck_pu(dut):
    """The pull-up search's settle wait stuck: error 5, every code safe."""
    await stalled_case(dut, "seq_stuck_pu", 1, 5)


@cocotb.test()
async def seq_stuck_pd(dut):
    """The pull-down search's wait stuck: error 6, the pull-up code found kept."""
    await stalled_case(dut, "seq_stuck_pd", 2, 6)


@cocotb.test()
async def seq_stuck_alu(dut):
    """The ALU step's count stuck: error 7, both ZQ codes kept."""
    await stalled_case(dut, "seq_stuck_alu", 3, 7)


@cocotb.test()
async def seq_stuck_trim_r(dut):
    """The rising slicer's trim stuck: error 10, trims at 0."""
    await stalled_case(dut, "seq_stuck_trim_r", 4, 10)


@cocotb.test()
async def seq_stuck_trim_f(dut):
    """The falling slicer's trim stuck: error 11, the rising trim found kept."""
    await stalled_case(dut, "seq_stuck_trim_f", 5, 11)
