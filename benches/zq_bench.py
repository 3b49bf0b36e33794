"""zq bench (command bench, run through signoff): the ZQ level's replica resistance against code and its decisions.

Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, runs ngspice with one thread.
1. Replica table (benches/zqmeas.py): spice/zq.sp's zq_rep, pull-up on zq_pad, its copy and the pull-down on nd, both
   nodes held at VDDQ/2; operating points with the code lines behind kit buffers at the one-bit codes 1, 2, 4, ..., 64,
   whose currents add up to every code's (zqmeas.full_table), and at codes 0, 85, 106 and 127, which check the sum
   (sum_check_pct, the worst difference; over 0.1 % fails the bench).
2. The level's decisions on transistors: the whole zq level (replica, reference, zq_mux, zq_swap, zq_cmp) with the
   external 240 ohm (not spread by res_scale) and 2 pF of pad and package on zq_pad, clocked at 1 GHz through 100 ohm,
   zq_hi into a kit INVx1_ASAP7_75t_R (the synchronizer's input; a kit flop there stalled the ff run), at most 2 ps
   a time step (at 4 ps the ff run stalled at a clock edge on ck); eight 12 ns phases (zq_sel, zq_swap, pu, pd),
   each on the level's pins as the sequencer gives them (bench_pins: the code under test on zq_code, the
   pull-up code on the copy's pu_code):
   four straight (zq_swap = 0): zq_sel = 0 with the pull-up code at the table's crossing code lo and lo + 1
   (pd code 0), then zq_sel = 1 with the pull-up code at the nearest code to 240 ohm and the pull-down code at its
   crossing lo and lo + 1 against that pull-up copy; then the same four swapped (zq_swap = 1: the comparator compares
   the reference against the node). zq_hi is read 0.8 ns after each of the last four clock edges of a phase; every
   read must agree with the table (straight pull-up: 0 at lo, 1 at lo + 1; straight pull-down: 1 at lo, 0 at lo + 1;
   swapped: the inverse) unless the table puts that code within 0.5 mV of VDDQ/2 (then the phase is reported, not
   judged; a swapped phase has its straight phase's margin). Each read also gives cin - cref, probed as
   v(xzq.cin) - v(xzq.cref) on zq_mux's outputs before the swap: the selected node less the reference in every
   phase, the comparator's inp - inn when straight and its negative when swapped. This check runs on the
   comparator without mismatch (zq_cmp as drawn).
3. The chopped search on the level's transistors, with the byte's comparator mismatch: the same level with its
   comparator call xcmp pointing at zq_cmp_z, the copy of zq_cmp with the byte's fixed-seed mismatch on its
   matched devices (benches/mismatch.py, BYTE_SEED, tag ZQ_CMP_TAG; made by benches/lanetrain.py copies and
   level_with_copies, the copy the trainings' offset run uses), runs rtl/seq.sv's ZQ search: the pull-up search
   straight (zq_swap = 0) and swapped (zq_swap = 1, the decision zq_hi inverted), the pull-up code the code nearest
   the two passes' crossing (seq.sv nearest: (a1 + a2 + 1) / 2, the weaker on a tie, an even sum); then the
   pull-down search straight and swapped with the pull-up copy at that code, the pull-down code the code nearest
   their crossing, taken half a code stronger after a pull-up tie. Each pass is seq.sv's bisection (search_pass): the decision at code 0 and at 127
   (pull-up: 0 then 1; pull-down: 1 then 0, else the pass fails as seq.sv does with its error codes 1 to 4), then
   seven halvings from probe 63, the result lo of the last adjacent pair, a crossing at code 0 a failure; more
   than 16 decisions in a pass (seq.sv's watchdog) ends the bench. Every decision is its own ngspice run of the
   level (pins_deck on bench_pins: the codes, zq_sel and zq_swap static, each line driven by a ctl_inv; the transient from the
   operating point at that code, at most 5 ps a time step; a run that ngspice stops on a time step too small is
   run again at 2 ps, and one whose operating point does not converge, or that stops at 2 ps too, from zero with
   the supplies ramped and 5 ns to settle (uic, 2 ps), the last attempt's fault ending the bench; zq_hi read
   0.8 ns after each of 3 clock edges after a first one, their majority the decision, as seq.sv takes the
   majority of its votes); the search in Python
   (chopped_search) sets the next run's code from the decisions read, so 36 short runs make the search, one at a
   time, beside the eight-phase run. A decision that cannot be read (no end line, a read missing, doubled,
   unparsed or not finite, zq_hi between 0.3 and 0.7 VDD, an ngspice fault) ends the bench. Then, from the
   replica table of 1: the code nearest 240 ohm (pu_code) and the pull-down code nearest the pull-up copy at the
   chopped pull-up mean (zq_pd_code_table: the copy the pull-down search ran against; pd_code when the mean is
   pu_code), and each chopped mean's distance from it in codes. A mean more than one code from its table code ends
   the bench. One code is the quantisation of the search itself: each pass ends on the strongest code not past its
   own crossing, so its code lies within one code below that crossing; an offset moves the two passes' crossings
   by equal amounts either way wherever the node's voltage is near linear in the code over the offset's span (a
   few codes of a curve that bends over tens), so their mean lies within one code below the crossing without
   offset, and the rounding up and the table's nearest code (within half a code of that crossing) keep the two
   within one code of each other. An offset that the chopping does not cancel moves the mean by the offset's
   whole size in codes (about five at tt), and a decision inverted in the wrong pass ends its pass at code 0's end
   check. Measured (signoff sim signoff/bytepodslice.toml zq --corner tt,ss,ff on a clean clone of d976d2f; tt
   and ss needed no second attempt, ff ran four decisions again at 2 ps after a stall at 5 ps): pull-up
   straight / swapped / mean 75 / 84 / 80, 98 / 111 / 105, 58 / 64 / 61; pull-down 84 / 75 / 80, 108 / 96 /
   102, 65 / 59 / 63 (tt / ss / ff); each mean on its table code but the ff pull-down, 63 after the pull-up's
   tie 58 + 64, one code from its table code 62 (the copy's nearest, which the pull-up's half code does not
   enter); 66.8, 65.8 and 86.6 CPU seconds of decision runs.
Prints (ohm unless named): pu_ohm_cNN and pd_ohm_cNN at codes 40, 60, 80, 100, 120, 127; pu_copy_err_pct (worst
|copy / pad replica - 1| over the codes 16..127); pu_code (the code nearest 240 ohm), pu_rep_ohm (its resistance),
pd_code and pd_rep_ohm (the pull-down code nearest the pull-up replica at pu_code); the codes' margins
pu_margin_mv / pd_margin_mv (the smaller |V - VDDQ/2| of the crossing pair, from the table); zq_decisions_ok (1 when
every judged read agreed); from 3: the draws of zq_cmp_z, a line per decision run (its codes, the reads, cin -
cref, its CPU seconds), zq_chop_decisions (decisions), zq_chop_split_decisions (decisions whose reads did not all agree),
zq_chop_reruns (decision runs made again, at 2 ps or from the ramp),
zq_chop_cpu_s (the CPU seconds of every decision run), zq_pu_code_straight, zq_pu_code_swapped, zq_pu_code_mean,
zq_pd_code_straight, zq_pd_code_swapped, zq_pd_code_mean, zq_pd_code_table, zq_pu_chop_err_codes and
zq_pd_chop_err_codes (each mean less its table code). Exits non-zero when ngspice fails, a row is missing, no
crossing is found, a read is wrong, a decision cannot be read, a search does not end as seq.sv's would, or a
chopped mean lies more than one code from its table code.
"""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import zqmeas  # noqa: E402
import ngbatch  # noqa: E402

REF = 240.0


def env(name):
    return ngbatch.env(name, "zq")


def run_ngspice(run_dir, tag, text, marker, op_table=False, outputs=()):
    """ngspice in batch, one thread; exits on a failure. In the operating-point table (op_table) a 'singular matrix'
    warning is the start of ngspice's gmin or source stepping at a gate-only code line, after which the point
    converges; it is counted and printed, and the table's own checks (every row, the bit sum against whole codes)
    judge the run. Everywhere else it fails the run. `outputs` names the files the deck writes in run_dir that
    the caller reads back (a wrdata file): each must be there after the run, else the run fails."""
    (run_dir / f"{tag}.sp").write_text(text)
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)     # a file of an earlier run in this folder is no output of this one
    rc, out = ngbatch.run(run_dir, f"{tag}.sp", f"{tag}.log")
    if rc != 0 or marker not in out:
        sys.exit(f"zq: ngspice failed in the {tag} run (exit {rc}); see {run_dir / (tag + '.log')}")
    missing = [name for name in outputs if not (run_dir / name).is_file()]
    if missing:
        sys.exit(f"zq: the {tag} run wrote no {', '.join(missing)}; see {run_dir / (tag + '.log')}")
    bad_marks = ("Error:", "imestep too small", "no convergence", "failed to converge") if op_table else \
        ("Error:", "imestep too small", "singular matrix")
    for bad in bad_marks:
        if bad in out:
            sys.exit(f"zq: ngspice reported '{bad}' in the {tag} run")
    if op_table:
        print(f"zq: {tag}: {out.count('singular matrix')} singular-matrix warnings, "
              f"{out.count('stepping completed')} steppings completed")
    return out


#: the one-bit codes (the table's sum) and whole codes that check the sum
TABLE_CODES = zqmeas.ONE_BIT + [0, 85, 106, 127]
SUM_TOL = 1e-3


def replica_table(run_dir, header, netlist, vdd):
    """(table, worst sum-check error): full_table of the one-bit codes, checked at the whole codes."""
    out = run_ngspice(run_dir, "replica", zqmeas.replica_deck(header, netlist, TABLE_CODES, vdd), "ZQ_TABLE_DONE",
                      op_table=True)
    try:
        cur = zqmeas.parse_rows(out, TABLE_CODES)
        tab = zqmeas.full_table(cur)
        err = zqmeas.sum_check(cur, tab)
    except ValueError as e:
        sys.exit(f"zq: {e}")
    if err > SUM_TOL:
        sys.exit(f"zq: the bit sum differs from the whole code's operating point by {100 * err:.3f} %")
    return tab, err


#: the plant's slicer tables where only the ZQ codes are used (the driver and tx benches): offset
#: t - 0.5 mV at trim t, a crossing inside the range; no bench judges the trims found on them
STANDIN_SLICER = {"r_offset_mv": [t - 0.5 for t in range(-31, 32)],
                  "f_offset_mv": [t - 0.5 for t in range(-31, 32)]}


#: the byte's ZQ comparator: one a byte, with the byte's fixed-seed mismatch (benches/mismatch.py,
#: BYTE_SEED) under this instance tag
ZQ_CMP_TAG = "z"


def cmp_offset(run_dir, header, netlist, vdd, who="zq"):
    """(offset_mv, hyst_mv) of the byte's ZQ comparator on transistors: the copy zq_cmp_z of zq_cmp
    with the byte's fixed-seed mismatch on its matched devices (benches/mismatch.py MATCHED), in the
    offset run of benches/zqmeas.py (cmp_offset_deck, cmp_offset). Exits naming `who` when ngspice
    fails or the output does not give an offset."""
    import mismatch
    copy, _ = mismatch.apply(pathlib.Path(netlist).read_text(), "zq_cmp", ZQ_CMP_TAG, mismatch.BYTE_SEED)
    text = zqmeas.cmp_offset_deck(header, netlist, copy, f"zq_cmp_{ZQ_CMP_TAG}")
    out = run_ngspice(pathlib.Path(run_dir), "cmp_offset", text, "CMP_OFFSET_DONE")
    try:
        return zqmeas.cmp_offset(out, vdd)
    except ValueError as e:
        sys.exit(f"{who}: {e}")


def logic_zq(run_dir, header, netlist, vdd, who="zq"):
    """The ZQ codes that the logic finds at the corner: the replica table on transistors
    (`replica_table`) and the byte's comparator offset (`cmp_offset`), two ngspice runs side by
    side, then the sequencer RTL (logic/run.py train) on the plant {zq: the external 240 ohm, the
    table, that offset} with STANDIN_SLICER. Returns (table, sum-check error, offset mV, the logic's
    result); exits naming `who` when the search does not end done with error 0."""
    sys.path.insert(0, str(HERE.parent / "logic"))
    try:
        import run as logic_run
    except ImportError as e:
        sys.exit(f"{who}: logic/run.py (the sequencer's trainer) cannot be imported: {e}")
    (tab, err), (off, _) = ngbatch.side_by_side([
        lambda: replica_table(run_dir, header, netlist, vdd),
        lambda: cmp_offset(run_dir, header, netlist, vdd, who)])
    plant = {"zq": {"ref_ohm": REF, **zqmeas.plant_tables(tab), "cmp_offset_mv": float(off)},
             "vddq": vdd, "slicer": STANDIN_SLICER}
    res = logic_run.train(plant, workdir=str(pathlib.Path(run_dir) / "train"))
    if not res.get("done") or res.get("error", 1) != 0:
        sys.exit(f"{who}: ZQ did not converge: done {res.get('done')}, error {res.get('error')}")
    return tab, err, off, res


def node_margin_mv(r_up, r_dn, vddq):
    """|V - VDDQ/2| in mV of a node between r_up to VDDQ and r_dn to vss."""
    return 1000 * abs(vddq * r_dn / (r_up + r_dn) - vddq / 2)


PHASE_NS = 12.0


#: the ZQ level as the decks include it
LEVEL_SP = HERE.parent / "spice" / "zq.sp"
#: the level's pins that are no logic line: its supplies, the pad (the board's 240 ohm), its comparator's
#: clock (the sequencer's clock) and its decision
NON_CODE_PINS = ("zq_pad", "ck", "zq_hi", "vdd", "vddq", "vss")


def subckt_pins(text, name):
    """The pins of `.subckt name` in SPICE text, in order (continuation lines joined). Raises ValueError
    when there is no such subcircuit or it is defined twice."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [ln.split()[2:] for ln in lines if ln.split()[:2] == [".subckt", name]]
    if len(found) != 1:
        raise ValueError(f"subckt_pins: {len(found)} definitions of .subckt {name}")
    return [p for p in found[0] if "=" not in p]


def level_pins():
    """The pins of the zq level (spice/zq.sp), in order."""
    return subckt_pins(LEVEL_SP.read_text(), "zq")


def input_pins():
    """The level's logic inputs: every pin but NON_CODE_PINS, in order."""
    return [p for p in level_pins() if p not in NON_CODE_PINS]


def level_lines():
    """The zq level, each pin on the net of its own name (vss on 0), zq_hi into a kit INVx1 (the
    synchronizer's input), with the wire load on zq_hi and on the inverter's output."""
    return ["xzq " + " ".join("0" if p == "vss" else p for p in level_pins()) + " zq",
            "xld 0 vdd zq_hi qn INVx1_ASAP7_75t_R", "cwq zq_hi 0 {wire_ff*cap_scale*1f}",
            "cwqn qn 0 {wire_ff*cap_scale*1f}"]


def bench_pins(sel, swap, pu, pd):
    """The level's input lines for this bench's own drive, as the sequencer gives them (spice/zq.sp's
    pins): zq_sel, zq_swap, the code under test on zq_code0..6 (the pull-up code pu with zq_sel = 0, the
    pull-down code pd with zq_sel = 1) and the pull-up code pu on the copy's pu_code0..6. Raises
    ValueError on a value out of range."""
    for name, v, top in (("zq_sel", sel, 1), ("zq_swap", swap, 1), ("pu", pu, TOP), ("pd", pd, TOP)):
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= top:
            raise ValueError(f"bench_pins: {name} = {v!r} out of 0..{top}")
    under_test = pd if sel else pu
    pins = {"zq_sel": sel, "zq_swap": swap}
    for b in range(7):
        pins[f"zq_code{b}"] = (under_test >> b) & 1
        pins[f"pu_code{b}"] = (pu >> b) & 1
    return pins


def level_deck(header, netlist, phases):
    """The zq level with its reference and clock; phases = [(zq_sel, zq_swap, pu, pd)] of PHASE_NS each."""
    tstop = PHASE_NS * len(phases)
    out = ["* zq level decisions (written by benches/zq_bench.py)",
           f'.include "{header}"', f'.include "{netlist}"', f'.include "{HERE.parent / "spice" / "zq.sp"}"',
           ".option method=gear maxord=2", ".option abstol=1e-11 klu",
           "vdd vdd 0 pwl(0 0 50p {vdd})", "vddq vddq 0 pwl(0 0 50p {vdd})",
           "vck ckin 0 pulse(0 {vdd} 1n 20p 20p 480p 1n)", "rck ckin ck 100", "cck ck 0 {wire_ff*cap_scale*1f}",
           "rzq zq_pad 0 240", "czq zq_pad 0 2p"]

    def pwl(levels):
        pts = ["0 0", "50p {%s}" % ("vdd" if levels[0] else "0")]
        for k in range(1, len(levels)):
            t = k * PHASE_NS
            pts.append(f"{t - 0.02:.3f}n {{{'vdd' if levels[k - 1] else '0'}}}")
            pts.append(f"{t:.3f}n {{{'vdd' if levels[k] else '0'}}}")
        return "pwl(" + " ".join(pts) + ")"

    each = [bench_pins(*p) for p in phases]
    nets = {n: [e[n] for e in each] for n in input_pins()}
    for n, levels in nets.items():
        out += [f"vs_{n} s_{n} 0 {pwl(levels)}", f"xb_{n} 0 vdd s_{n} {n} BUFx4_ASAP7_75t_R",
                f"cw_{n} {n} 0 {{wire_ff*cap_scale*1f}}"]
    out += level_lines() + [
            ".control", f"tran 1p {tstop:.1f}n 0 2p uic",
            "let tlast = time[length(time) - 1]",
            f"if tlast lt {tstop * 0.999:.4f}e-9", 'echo "zq: the transient stopped early"', "quit", "end"]
    for i in range(len(phases)):
        for j in range(4):
            t = (i + 1) * PHASE_NS - 4 + j + 0.8 - 1.0
            out += [f"meas tran zr find v(zq_hi) at={t:.3f}n", f"meas tran vp find v(xzq.cin) at={t - 0.81:.3f}n",
                    f"meas tran vr find v(xzq.cref) at={t - 0.81:.3f}n",
                    f'echo "ZQREAD {i} {j} $&zr $&vp $&vr"']
    out += ['echo "ZQ_LEVEL_DONE"', "quit", ".endc", ".end", ""]
    return "\n".join(out)



# ---- The chopped ZQ search on the level's transistors, with the byte's comparator mismatch

class SearchError(ValueError):
    """A pass of the search that does not end as rtl/seq.sv's would (an error code there), or a
    decision that cannot be read."""


#: the searches as rtl/seq.sv runs them: (zq_sel, the decision it must read at code 0, at code 127)
SIDES = {"pu": (0, 0, 1), "pd": (1, 1, 0)}
TOP = 127
#: rtl/seq.sv's watchdog allows 16 decisions in a pass, where a pass takes 9 (its two ends and seven halvings)
MAX_DECISIONS = 16


def search_pass(decide, side, swap, max_decisions=MAX_DECISIONS):
    """One pass of rtl/seq.sv's ZQ bisection. decide(code) gives zq_hi (0 or 1) with the code under
    test at `code`; the pass's decision is zq_hi, inverted when swap = 1 (seq.sv: sample = zq_hi ^ zsw).
    The decision is read at code 0 (d0) and at code 127, which must read as SIDES has it for `side`
    (pu: 0 then 1; pd: 1 then 0); then lo = 0, hi = 127, probe = 127 >> 1, and after each decision lo =
    probe when it equals d0, else hi = probe, the next probe (lo + hi) >> 1, until hi = lo + 1. Returns
    (lo, trace), trace the list of (code, zq_hi, decision) in the order read. Raises SearchError on
    a decision that is not 0 or 1, on the ends' failures of seq.sv (error codes 1 to 4, a crossing
    at code 0 included) and when the pass has not ended after max_decisions decisions."""
    if side not in SIDES:
        raise SearchError(f"search: no side {side!r}")
    if swap not in (0, 1):
        raise SearchError(f"search: zq_swap must be 0 or 1, got {swap!r}")
    _, want0, want_top = SIDES[side]
    trace = []

    def dec(code):
        if len(trace) >= max_decisions:
            raise SearchError(f"search: the {side} pass (zq_swap {swap}) has not ended after "
                              f"{max_decisions} decisions")
        q = decide(code)
        if isinstance(q, bool) or q not in (0, 1):
            raise SearchError(f"search: the decision at {side} code {code} (zq_swap {swap}) is not 0 or 1: {q!r}")
        d = q ^ swap
        trace.append((code, q, d))
        return d

    d0 = dec(0)
    if d0 != want0:
        raise SearchError(f"search: the {side} pass (zq_swap {swap}) decides {d0} at code 0 (seq.sv wants {want0})")
    d_top = dec(TOP)
    if d_top != want_top:
        raise SearchError(f"search: the {side} pass (zq_swap {swap}) decides {d_top} at code {TOP} "
                          f"(seq.sv wants {want_top})")
    lo, hi, probe = 0, TOP, TOP >> 1
    while True:
        if dec(probe) == d0:
            lo = probe
        else:
            hi = probe
        if hi - lo <= 1:
            break
        probe = (lo + hi) >> 1
    if lo == 0:
        raise SearchError(f"search: the {side} pass (zq_swap {swap}) crosses at code 0")
    return lo, trace


def nearest(c1, c2, half=0):
    """rtl/seq.sv nearest: the code nearest (c1 + c2 + 1) / 2 + half / 2, the crossing that the two
    passes' codes put without the comparator's offset (half a code stronger with `half`: the pull-down
    after a pull-up tie); half way between two codes, the weaker."""
    return (int(c1) + int(c2) + 1 + int(half)) >> 1


def chopped_search(decide, pu_fixed=None):
    """The whole chopped search of rtl/seq.sv: the pull-up straight and swapped, the code nearest their
    crossing (`nearest`); then the pull-down straight and swapped against the pull-up copy at that code,
    the code nearest their crossing, half a code stronger when the pull-up's two codes had an even sum.
    decide(sel, swap, pu, pd) gives zq_hi; in the pull-up passes pd = 0 (the node is not compared), in the
    pull-down passes pu is the pull-up code (pu_fixed, when given, replaces it: a test's hook).
    Returns {"pu": (straight, swapped, code), "pd": (...), "trace": {(side, swap): trace}}."""
    out = {"trace": {}}
    codes = {}
    for side in ("pu", "pd"):
        sel = SIDES[side][0]
        res = []
        for swap in (0, 1):
            if side == "pu":
                f = lambda c, sw=swap: decide(sel, sw, c, 0)  # noqa: E731
            else:
                pu = codes["pu"] if pu_fixed is None else pu_fixed
                f = lambda c, sw=swap, pu=pu: decide(sel, sw, pu, c)  # noqa: E731
            code, trace = search_pass(f, side, swap)
            out["trace"][(side, swap)] = trace
            res.append(code)
        tie = side == "pd" and (out["pu"][0] + out["pu"][1]) % 2 == 0
        codes[side] = nearest(*res, half=tie)
        out[side] = (res[0], res[1], codes[side])
    return out


#: one decision run: DEC_READS clocks read, their majority the decision (rtl/seq.sv's vote of VOTES
#: samples; an odd count, so there is no tie), after DEC_SKIP clocks
DEC_READS = 3
DEC_SKIP = 1
DEC_T0_NS = 0.3
#: the largest time step of a decision run; a run that ngspice stops on a time step too small (at ff, at a
#: clock edge on ck with 5 ps) is run again at the next
DEC_STEPS_PS = (5, 2)
#: the last resort of a decision (ATTEMPTS): where the operating point does not converge (at ff, on a
#: swapped pull-up code) the run starts from zero with the supplies ramped in 50 ps (uic) and the clock's
#: first edge DEC_RAMP_SETTLE_NS later: ten time constants of the 240 ohm with its 2 pF, more than ten
#: of the reference's 2.5 kohm with 200 fF at every corner
DEC_RAMP_SETTLE_NS = 5.0
DEC_RAMP_STEP_PS = 2
#: the attempts of a decision, in order: (start, largest time step in ps)
ATTEMPTS = (("op", DEC_STEPS_PS[0]), ("op", DEC_STEPS_PS[1]), ("ramp", DEC_RAMP_STEP_PS))
#: a read of zq_hi between these fractions of VDD is not a logic level: the decision cannot be read
READ_LO, READ_HI = 0.3, 0.7

#: the comparator's mismatched call: (cell, instance tag, the level that calls it, the call's name),
#: as benches/lanetrain.py lists the lane's
ZQ_MISMATCHED = (("zq_cmp", ZQ_CMP_TAG, "zq.sp", "xcmp"),)


def mismatched_level(run_dir, netlist):
    """(path of the zq level whose comparator call is the mismatched copy, the copy's SPICE text,
    its draws): benches/lanetrain.py copies and level_with_copies on spice/zq.sp, the level written
    into run_dir as zq_mm.sp."""
    import lanetrain
    text, draws = lanetrain.copies(pathlib.Path(netlist).read_text(), ZQ_MISMATCHED)
    level = lanetrain.level_with_copies("zq.sp", (HERE.parent / "spice" / "zq.sp").read_text(), ZQ_MISMATCHED)
    path = pathlib.Path(run_dir) / "zq_mm.sp"
    path.write_text(level)
    return path, text, draws[ZQ_CMP_TAG]


def pins_deck(header, netlist, level_path, copy_text, pins, step_ps=DEC_STEPS_PS[0], start="op", label=""):
    """One decision of the level: the zq level of level_path (its comparator the mismatched copy
    whose text is copy_text) with the external 240 ohm and 2 pF on zq_pad, the clock at 1 GHz
    through 100 ohm and zq_hi into a kit INVx1_ASAP7_75t_R as level_deck has them; `pins` gives the
    level of every logic input (input_pins: each 0 or 1), each line static, driven by a ctl_inv from
    a DC level (the replica table's drive: a kit BUFx4 on each line would be 10 of the deck's FinFETs
    a line), the wire load on each net made here. The transient starts from the operating point at
    these levels (the nodes settled, as seq.sv's settle wait of 128 clocks leaves them) with at most
    step_ps a time step, the clock's first rising edge at DEC_T0_NS; after DEC_SKIP clocks, zq_hi is
    read 0.8 ns after each of DEC_READS rising edges, and v(xzq.cin) - v(xzq.cref) 10 ps before each.
    Each read prints "ZQDEC k zq_hi cin cref" (k = 0 .. DEC_READS - 1, its own measure names), the
    last line "ZQ_DEC_DONE". Raises ValueError when `pins` does not give every logic input of the
    level once, as 0 or 1."""
    want = input_pins()
    if sorted(pins) != sorted(want):
        raise ValueError(f"pins_deck: the pins given ({sorted(pins)}) are not the level's inputs ({sorted(want)})")
    bad = [p for p, v in pins.items() if isinstance(v, bool) or v not in (0, 1)]
    if bad:
        raise ValueError(f"pins_deck: pins not at 0 or 1: {bad}")
    if start not in ("op", "ramp"):
        raise ValueError(f"pins_deck: start must be 'op' or 'ramp', got {start!r}")
    t0 = DEC_T0_NS + (DEC_RAMP_SETTLE_NS if start == "ramp" else 0.0)
    tstop = t0 + DEC_SKIP + DEC_READS - 1 + 0.9
    sup = "pwl(0 0 50p {vdd})" if start == "ramp" else "{vdd}"
    out = [f"* zq level: one decision, {label or 'pins'} (written by benches/zq_bench.py)",
           f'.include "{header}"', f'.include "{netlist}"', copy_text, f'.include "{level_path}"',
           ".option method=gear maxord=2", ".option abstol=1e-11 klu",
           f"vdd vdd 0 {sup}", f"vddq vddq 0 {sup}",
           f"vck ckin 0 pulse(0 {{vdd}} {t0:g}n 20p 20p 480p 1n)", "rck ckin ck 100",
           "cck ck 0 {wire_ff*cap_scale*1f}",
           "rzq zq_pad 0 240", "czq zq_pad 0 2p"]
    for n in want:
        # ctl_inv inverts: its input at 0 puts the line at vdd
        out += [f"vs_{n} s_{n} 0 {{{'0' if pins[n] else 'vdd'}}}", f"xb_{n} s_{n} {n} vdd 0 ctl_inv mo=1",
                f"cw_{n} {n} 0 {{wire_ff*cap_scale*1f}}"]
    out += level_lines() + [
            ".control", f"tran 1p {tstop:.1f}n 0 {step_ps:g}p" + (" uic" if start == "ramp" else ""),
            "let tlast = time[length(time) - 1]",
            f"if tlast lt {tstop * 0.999:.4f}e-9", 'echo "zq: the transient stopped early"', "quit", "end"]
    for k in range(DEC_READS):
        edge = t0 + DEC_SKIP + k
        out += [f"meas tran zr{k} find v(zq_hi) at={edge + 0.8:.3f}n",
                f"meas tran vp{k} find v(xzq.cin) at={edge - 0.01:.3f}n",
                f"meas tran vr{k} find v(xzq.cref) at={edge - 0.01:.3f}n",
                f'echo "ZQDEC {k} $&zr{k} $&vp{k} $&vr{k}"']
    out += ['echo "ZQ_DEC_DONE"', "quit", ".endc", ".end", ""]
    return "\n".join(out)


def parse_decision(text, vdd):
    """(zq_hi, reads) of one decision run: reads the list of (zq_hi read, cin - cref in mV) of the
    DEC_READS reads, zq_hi their majority. Raises SearchError on a missing end line, a missing,
    doubled or unparsed read, a value that is not finite, or a zq_hi read that is no logic level
    (between READ_LO and READ_HI of vdd)."""
    if "ZQ_DEC_DONE" not in text:
        raise SearchError("decision: the run did not reach its end line (no ZQ_DEC_DONE)")
    reads = {}
    for line in text.splitlines():
        f = line.split()
        if f[:1] != ["ZQDEC"]:
            continue
        try:
            if len(f) != 5:
                raise ValueError
            k = int(f[1])
            vals = [zqmeas._num(x) for x in f[2:]]
        except ValueError:
            raise SearchError(f"decision: a read that does not parse: {line!r}")
        if k in reads:
            raise SearchError(f"decision: read {k} printed twice")
        reads[k] = vals
    if sorted(reads) != list(range(DEC_READS)):
        raise SearchError(f"decision: reads {sorted(reads)} where {DEC_READS} were due")
    qs = []
    for k in range(DEC_READS):
        z, vp, vr = reads[k]
        if READ_LO * vdd < z < READ_HI * vdd:
            raise SearchError(f"decision: zq_hi reads {z:.4f} V at read {k}, not a logic level")
        qs.append((int(z > vdd / 2), 1000 * (vp - vr)))
    ones = sum(q for q, _ in qs)
    return int(ones > DEC_READS // 2), qs


def run_faults(out, start="op"):
    """What is wrong with a decision run's log, or None. From the operating point (start "op") the run
    may begin ngspice's gmin stepping on a 'singular matrix' (the static gate-only lines, as in the
    replica table's points); it must then say the stepping completed before 'Initial Transient
    Solution'. Any other 'singular matrix' (any at all from a ramp, start "ramp"), an error, a time
    step too small or a failed convergence is a fault; an operating point that does not end is one."""
    mark = "Initial Transient Solution"
    if start == "op" and mark not in out:
        return f"no '{mark}' (the operating point did not end)"
    op, tran = out.split(mark, 1) if start == "op" else ("", out)
    for bad in ("imestep too small", "Error:", "no convergence", "failed to converge"):
        if bad in out:
            return f"ngspice reported '{bad}'"
    if "singular matrix" in tran:
        return "ngspice reported 'singular matrix' in the transient"
    if "singular matrix" in op and "stepping completed" not in op:
        return "ngspice reported 'singular matrix' in the operating point with no stepping completed"
    return None


class LevelDecider:
    """decide(sel, swap, pu, pd) on the level's transistors: one ngspice run of pins_deck on bench_pins each,
    in run_dir/chop, named by its order; keeps the CPU seconds of every run and a log line each.
    decide_pins(pins, label) is the same on the level's input pins as given (pins_deck)."""

    def __init__(self, run_dir, header, netlist, level_path, copy_text, vdd):
        self.dir = pathlib.Path(run_dir) / "chop"
        self.dir.mkdir(parents=True, exist_ok=True)
        self.args = (header, netlist, level_path, copy_text)
        self.vdd = vdd
        self.n = 0
        self.cpu_s = 0.0
        self.split = 0
        self.reruns = 0
        self.lines = []

    def __call__(self, sel, swap, pu, pd):
        return self.decide_pins(bench_pins(sel, swap, pu, pd), f"s{sel}w{swap}_pu{pu}_pd{pd}")

    def decide_pins(self, pins, label):
        """zq_hi (0 or 1) of the level with its inputs at `pins` (pins_deck), its run named
        d<order>_<label>. Raises SearchError when the decision cannot be read."""
        tag = f"d{self.n:02d}_{label}"
        self.n += 1
        i = 0
        while True:
            start, step = ATTEMPTS[i]
            name = tag if i == 0 else f"{tag}_{start}{step:g}ps"
            (self.dir / f"{name}.sp").write_text(pins_deck(*self.args, pins, step, start, label))
            rc, out, cpu = ngbatch.run_timed(self.dir, f"{name}.sp", f"{name}.log")
            self.cpu_s += cpu
            bad = run_faults(out, start)
            # a stalled run goes on to the next attempt; an operating point that does not end, to the ramp
            nxt = None
            if bad and "imestep too small" in bad:
                nxt = i + 1
            elif bad and "operating point did not end" in bad:
                nxt = next(k for k, a in enumerate(ATTEMPTS) if a[0] == "ramp")
            if nxt is not None and nxt < len(ATTEMPTS) and nxt > i:
                self.reruns += 1
                self.lines.append(f"zq: chop {name}: {bad}; run again from the {ATTEMPTS[nxt][0]} at "
                                  f"{ATTEMPTS[nxt][1]:g} ps ({cpu:.1f} CPU s)")
                i = nxt
                continue
            if rc != 0:
                raise SearchError(f"decision: ngspice failed in {name} (exit {rc}); see {self.dir / (name + '.log')}")
            if bad:
                raise SearchError(f"decision: {bad} in {name}")
            tag = name
            break
        try:
            q, reads = parse_decision(out, self.vdd)
        except SearchError as e:
            raise SearchError(f"{e} ({tag})")
        if len({r for r, _ in reads}) > 1:
            self.split += 1
        self.lines.append(f"zq: chop {tag}: zq_hi {[r for r, _ in reads]} -> {q}, cin - cref "
                          f"{min(d for _, d in reads):.3f} .. {max(d for _, d in reads):.3f} mV, {cpu:.1f} CPU s")
        return q


#: the chopped mean may lie at most this many codes from the table's nearest code (module text of main)
CHOP_TOL_CODES = 1


def chop_errors(tab, res):
    """(pu table code, pd table code, pu error, pd error, faults): the table's code nearest 240 ohm and
    the pull-down code nearest the pull-up copy at the chopped pull-up mean (the copy the pull-down
    search ran against), each chopped mean less its table code, and a line for each mean more than
    CHOP_TOL_CODES from its table code (an empty list when both are within)."""
    _, pu_t = zqmeas.crossing(tab["pu"], REF)
    _, pd_t = zqmeas.crossing(tab["pd"], tab["pu_copy"][res["pu"][2]])
    e_pu, e_pd = res["pu"][2] - pu_t, res["pd"][2] - pd_t
    bad = [f"the {side} mean {m} lies {e:+d} codes from the table's nearest code {t} (more than {CHOP_TOL_CODES})"
           for side, m, e, t in (("pull-up", res["pu"][2], e_pu, pu_t), ("pull-down", res["pd"][2], e_pd, pd_t))
           if abs(e) > CHOP_TOL_CODES]
    return pu_t, pd_t, e_pu, e_pd, bad


def eight_phases(run_dir, header, netlist, vdd, tab):
    """The level's eight fixed phases on the comparator without mismatch (module text, 2): (report
    lines, 1 when every judged read agreed with the table)."""
    pu, pd, copy = tab["pu"], tab["pd"], tab["pu_copy"]
    pu_lo, pu_code = zqmeas.crossing(pu, REF)
    pd_lo, _ = zqmeas.crossing(pd, copy[pu_code])
    pu_m = [node_margin_mv(pu[c], REF, vdd) for c in (pu_lo, pu_lo + 1)]
    pd_m = [node_margin_mv(copy[pu_code], pd[c], vdd) for c in (pd_lo, pd_lo + 1)]
    straight = [(0, pu_lo, 0), (0, pu_lo + 1, 0), (1, pu_code, pd_lo), (1, pu_code, pd_lo + 1)]
    want_straight = [0, 1, 1, 0]
    # the same four with zq_swap = 1: the comparator compares cref against the node, so zq_hi reads the inverse
    phases = [(sel, 0, c_pu, c_pd) for sel, c_pu, c_pd in straight] + \
        [(sel, 1, c_pu, c_pd) for sel, c_pu, c_pd in straight]
    want = want_straight + [1 - w for w in want_straight]
    margins = 2 * (pu_m + pd_m)
    out = run_ngspice(run_dir, "level", level_deck(header, netlist, phases), "ZQ_LEVEL_DONE")
    reads = {}
    for line in out.splitlines():
        f = line.split()
        if f[:1] == ["ZQREAD"] and len(f) == 6:
            reads[(int(f[1]), int(f[2]))] = tuple(float(x) for x in f[3:])
    if len(reads) != 4 * len(phases):
        sys.exit(f"zq: {len(reads)} decisions read of {4 * len(phases)}")
    ok = 1
    lines = []
    for i, (sel, swap, c_pu, c_pd) in enumerate(phases):
        qs = [reads[(i, j)][0] > vdd / 2 for j in range(4)]
        vdiff = [1000 * (reads[(i, j)][1] - reads[(i, j)][2]) for j in range(4)]
        judged = margins[i] >= 0.5
        right = all(int(q) == want[i] for q in qs)
        lines.append(f"zq: phase {i} (zq_sel {sel}, zq_swap {swap}, pu {c_pu}, pd {c_pd}): zq_hi "
                     f"{[int(q) for q in qs]}, cin - cref {min(vdiff):.3f} .. {max(vdiff):.3f} mV, table margin "
                     f"{margins[i]:.3f} mV, {'right' if right else 'WRONG'}"
                     f"{'' if judged else ' (not judged: within 0.5 mV)'}")
        if judged and not right:
            ok = 0
    return lines, ok


def chop_on_level(run_dir, header, netlist, vdd):
    """The chopped search (chopped_search) with every decision a run of the level with the byte's
    mismatched comparator (LevelDecider, mismatched_level): (result, decider, draws), or
    (SearchError, decider, draws) when the search failed, so that the caller prints what ran."""
    level_path, copy_text, draws = mismatched_level(run_dir, netlist)
    decider = LevelDecider(run_dir, header, netlist, level_path, copy_text, vdd)
    try:
        return chopped_search(decider), decider, draws
    except SearchError as e:
        return e, decider, draws


def main():
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    run_dir = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    tab, err = replica_table(run_dir, header, netlist, vdd)
    print(f"sum_check_pct = {100 * err:.4f}")
    pu, pd, copy = tab["pu"], tab["pd"], tab["pu_copy"]
    for c in (40, 60, 80, 100, 120, 127):
        print(f"pu_ohm_c{c} = {pu[c]:.4f}")
        print(f"pd_ohm_c{c} = {pd[c]:.4f}")
    print(f"pu_copy_err_pct = {100 * max(abs(copy[c] / pu[c] - 1) for c in range(16, 128)):.4f}")
    try:
        pu_lo, pu_code = zqmeas.crossing(pu, REF)
        pd_lo, pd_code = zqmeas.crossing(pd, copy[pu_code])
    except ValueError as e:
        sys.exit(f"zq: {e}")
    print(f"pu_code = {pu_code}")
    print(f"pu_rep_ohm = {pu[pu_code]:.4f}")
    print(f"pd_code = {pd_code}")
    print(f"pd_rep_ohm = {pd[pd_code]:.4f}")
    pu_m = [node_margin_mv(pu[c], REF, vdd) for c in (pu_lo, pu_lo + 1)]
    pd_m = [node_margin_mv(copy[pu_code], pd[c], vdd) for c in (pd_lo, pd_lo + 1)]
    print(f"pu_margin_mv = {min(pu_m):.4f}")
    print(f"pd_margin_mv = {min(pd_m):.4f}")
    # 2. the eight phases (one ngspice run) and 3. the chopped search (one run a decision, one at a
    # time) side by side: two ngspice threads at once; neither reads the other
    (lines, ok), (res, decider, draws) = ngbatch.side_by_side([
        lambda: eight_phases(run_dir, header, netlist, vdd, tab),
        lambda: chop_on_level(run_dir, header, netlist, vdd)])
    for line in lines:
        print(line)
    print(f"zq_decisions_ok = {ok}")
    print(f"zq: chop: zq_cmp_{ZQ_CMP_TAG} draws (mV): "
          + ", ".join(f"{d} {1000 * v:+.3f}" for d, v in draws))
    for line in decider.lines:
        print(line)
    print(f"zq_chop_decisions = {decider.n}")
    print(f"zq_chop_split_decisions = {decider.split}")
    print(f"zq_chop_reruns = {decider.reruns}")
    print(f"zq_chop_cpu_s = {decider.cpu_s:.1f}")
    if not ok:
        sys.exit("zq: the level's decisions disagree with the replica table")
    if isinstance(res, SearchError):
        sys.exit(f"zq: the chopped search on the level's transistors failed: {res}")
    names = ("straight", "swapped", "mean")
    for side in ("pu", "pd"):
        for name, v in zip(names, res[side]):
            print(f"zq_{side}_code_{name} = {v}")
    try:
        pu_t, pd_t, e_pu, e_pd, bad = chop_errors(tab, res)
    except ValueError as e:
        sys.exit(f"zq: {e}")
    print(f"zq_pd_code_table = {pd_t}")
    print(f"zq_pu_chop_err_codes = {e_pu}")
    print(f"zq_pd_chop_err_codes = {e_pd}")
    if bad:
        sys.exit(f"zq: chopped search: {'; '.join(bad)}")


if __name__ == "__main__":
    main()
