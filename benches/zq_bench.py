"""zq bench (command bench, run through signoff): the ZQ level's replica resistance against code and its decisions.

Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, runs ngspice with one thread.
1. Replica table (benches/zqmeas.py): spice/zq.sp's zq_rep, pull-up on zq_pad, its copy and the pull-down on nd, both
   nodes held at VDDQ/2; operating points with the code lines behind kit buffers at the one-bit codes 1, 2, 4, ..., 64,
   whose currents add up to every code's (zqmeas.full_table), and at codes 0, 85, 106 and 127, which check the sum
   (sum_check_pct, the worst difference; over 0.1 % fails the bench).
2. The level's decisions on transistors: the whole zq level (replica, reference, zq_mux, zq_swap, zq_cmp) with the
   external 240 ohm (not spread by res_scale) and 2 pF of pad and package on zq_pad, clocked at 1 GHz through 100 ohm,
   zq_hi into a kit INVx1_ASAP7_75t_R (the synchronizer's input; a kit flop there stalled the ff run), at most 2 ps
   a time step (at 4 ps the ff run stalled at a clock edge on ck); eight 12 ns phases (zq_sel, zq_swap, pu, pd):
   four straight (zq_swap = 0): zq_sel = 0 with the pull-up code at the table's crossing code lo and lo + 1
   (pd code 0), then zq_sel = 1 with the pull-up code at the nearest code to 240 ohm and the pull-down code at its
   crossing lo and lo + 1 against that pull-up copy; then the same four swapped (zq_swap = 1: the comparator compares
   the reference against the node). zq_hi is read 0.8 ns after each of the last four clock edges of a phase; every
   read must agree with the table (straight pull-up: 0 at lo, 1 at lo + 1; straight pull-down: 1 at lo, 0 at lo + 1;
   swapped: the inverse) unless the table puts that code within 0.5 mV of VDDQ/2 (then the phase is reported, not
   judged; a swapped phase has its straight phase's margin). Each read also gives cin - cref, probed as
   v(xzq.cin) - v(xzq.cref) on zq_mux's outputs before the swap: the selected node less the reference in every
   phase, the comparator's inp - inn when straight and its negative when swapped.
Prints (ohm unless named): pu_ohm_cNN and pd_ohm_cNN at codes 40, 60, 80, 100, 120, 127; pu_copy_err_pct (worst
|copy / pad replica - 1| over the codes 16..127); pu_code (the code nearest 240 ohm), pu_rep_ohm (its resistance),
pd_code and pd_rep_ohm (the pull-down code nearest the pull-up replica at pu_code); the codes' margins
pu_margin_mv / pd_margin_mv (the smaller |V - VDDQ/2| of the crossing pair, from the table); zq_decisions_ok (1 when
every judged read agreed). Exits non-zero when ngspice fails, a row is missing, no crossing is found or a read is
wrong.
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


def run_ngspice(run_dir, tag, text, marker, op_table=False):
    """ngspice in batch, one thread; exits on a failure. In the operating-point table (op_table) a 'singular matrix'
    warning is the start of ngspice's gmin or source stepping at a gate-only code line, after which the point
    converges; it is counted and printed, and the table's own checks (every row, the bit sum against whole codes)
    judge the run. Everywhere else it fails the run."""
    (run_dir / f"{tag}.sp").write_text(text)
    rc, out = ngbatch.run(run_dir, f"{tag}.sp", f"{tag}.log")
    if rc != 0 or marker not in out:
        sys.exit(f"zq: ngspice failed in the {tag} run (exit {rc}); see {run_dir / (tag + '.log')}")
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

    nets = {"zq_sel": [p[0] for p in phases], "zq_swap": [p[1] for p in phases]}
    for b in range(7):
        nets[f"pu_code{b}"] = [(p[2] >> b) & 1 for p in phases]
        nets[f"pd_code{b}"] = [(p[3] >> b) & 1 for p in phases]
    for n, levels in nets.items():
        out += [f"vs_{n} s_{n} 0 {pwl(levels)}", f"xb_{n} 0 vdd s_{n} {n} BUFx4_ASAP7_75t_R",
                f"cw_{n} {n} 0 {{wire_ff*cap_scale*1f}}"]
    out += ["xzq zq_pad " + " ".join(zqmeas.code_lines("pu_code")) + " " + " ".join(zqmeas.code_lines("pd_code"))
            + " zq_sel zq_swap ck zq_hi vdd vddq 0 zq",
            "xld 0 vdd zq_hi qn INVx1_ASAP7_75t_R", "cwq zq_hi 0 {wire_ff*cap_scale*1f}",
            "cwqn qn 0 {wire_ff*cap_scale*1f}",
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
    for i, (sel, swap, c_pu, c_pd) in enumerate(phases):
        qs = [reads[(i, j)][0] > vdd / 2 for j in range(4)]
        vdiff = [1000 * (reads[(i, j)][1] - reads[(i, j)][2]) for j in range(4)]
        judged = margins[i] >= 0.5
        right = all(int(q) == want[i] for q in qs)
        print(f"zq: phase {i} (zq_sel {sel}, zq_swap {swap}, pu {c_pu}, pd {c_pd}): zq_hi {[int(q) for q in qs]}, "
              f"cin - cref {min(vdiff):.3f} .. {max(vdiff):.3f} mV, table margin {margins[i]:.3f} mV, "
              f"{'right' if right else 'WRONG'}{'' if judged else ' (not judged: within 0.5 mV)'}")
        if judged and not right:
            ok = 0
    print(f"zq_decisions_ok = {ok}")
    if not ok:
        sys.exit("zq: the level's decisions disagree with the replica table")


if __name__ == "__main__":
    main()
