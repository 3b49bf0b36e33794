"""tx bench (command bench, run through signoff): TX latency on the codes that the logic trains at the corner.

Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD, runs ngspice with one thread.
1. ZQ: the zq level's replica table and the byte's ZQ comparator offset (its fixed-seed mismatch) on
   transistors, and the sequencer RTL's search on them (benches/zq_bench.py logic_zq, as the driver
   bench finds them).
2. The ALU (rtl/alu.sv, logic/alu_run.py) at those codes: the 40 ohm drive, the 60 ohm ODT, no pre tap
   and the long channel's provisional post tap (tap_post_db of benches/lane_codes.toml, the tap the
   lanes' block runs are made on); its pull-up, pull-down, tap-select and ODT enables.
3. benches/tx_tb.sp (the tree, the driver, the long channel and the far end's ODT; its text says what it
   measures) with its driver's and ODT's code pins set from those enables: each pin on the deck's tie
   cells (hi / lo for the driver, ohi / olo for the ODT), in place of the fixed codes the deck holds.
   The deck's figure lines (name = value) are printed as they come, and the codes beside them.
Prints: zq_cmp_offset_mv, zq_pu_code, zq_pd_code, tap_post_db and the deck's figures (latency_ps and the rest).
Exits non-zero when ngspice fails or stops early, the deck's run is void, a figure line is missing or
not a number, or the deck's code lines are not found once each.
"""
import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "logic"))
import lane  # noqa: E402
import ngbatch  # noqa: E402
import zq_bench  # noqa: E402

DECK = HERE / "tx_tb.sp"
#: the figures the deck prints, all of which must be read
FIGURES = ("latency_ps", "latency_rise_ps", "latency_fall_ps", "latency_mean_ps", "edges", "edges_rise",
           "vhi_settled", "vlo_settled", "vmid", "split_mux_r_ps", "split_buf_r_ps", "split_pre_r_ps",
           "split_drv_r_ps", "split_mux_f_ps", "split_buf_f_ps", "split_pre_f_ps", "split_drv_f_ps",
           "e_tx_fj_bit", "e_core_fj_bit", "e_drv_fj_bit", "e_odt_fj_bit")


def fail(msg):
    sys.exit(f"tx: {msg}")


def tie(bits, hi, lo):
    if len(bits) != 18 or any(b not in (0, 1) for b in bits):
        raise ValueError(f"an enable is not 18 bits of 0/1: {bits!r}")
    return " ".join(hi if b else lo for b in bits)


def with_codes(text, en):
    """The deck's text with the driver's four 18-bit code groups (pu_en, pd_en, sel_pre, sel_post) and
    the ODT's enables (odt_en) set from `en` (the ALU's outputs, bit k = slice group k). Raises
    ValueError unless the driver instance (xtx, its four continuation lines of codes) and the ODT
    instance (xodt) are each found once."""
    drv = (f"xtx dpre dm dpost\n+ {tie(en['pu_en'], 'hi', 'lo')}\n+ {tie(en['pd_en'], 'hi', 'lo')}\n"
           f"+ {tie(en['sel_pre'], 'hi', 'lo')}\n+ {tie(en['sel_post'], 'hi', 'lo')}\n"
           "+ pad_tx vdd vddq 0 tx_drv")
    out, n = re.subn(r"(?m)^xtx dpre dm dpost\n(?:\+ (?:(?:hi|lo) ){17}(?:hi|lo)\n){4}\+ pad_tx vdd vddq 0 tx_drv$",
                     lambda _: drv, text)
    if n != 1:
        raise ValueError(f"tx_tb.sp: expected the driver instance xtx with four code lines once, found {n}")
    odt = f"xodt pad_rx {tie(en['odt_en'], 'ohi', 'olo')} vdd vddqr 0 odt"
    out, n = re.subn(r"(?m)^xodt pad_rx (?:(?:ohi|olo) ){18}vdd vddqr 0 odt$", lambda _: odt, out)
    if n != 1:
        raise ValueError(f"tx_tb.sp: expected the ODT instance xodt once, found {n}")
    return out


def deck_text(header, netlist, en):
    """The run's deck: the corner's header and the cell netlist, then tx_tb.sp with its includes made
    absolute and its codes set (`with_codes`)."""
    body = with_codes(DECK.read_text(), en)
    first, rest = body.split("\n", 1)
    rest = re.sub(r"(?m)^\.include (spice|channels)/(\S+)$",
                  lambda m: f'.include "{ROOT / m.group(1) / m.group(2)}"', rest)
    return f'{first}\n* (written by benches/tx_bench.py)\n.include "{header}"\n.include "{netlist}"\n{rest}'


def read_figures(out):
    """{name: value} of the deck's figure lines; raises ValueError when the run is void, a figure is
    missing or given twice, or a value is not a finite number."""
    if "tx: void" in out or "the run is void" in out:
        raise ValueError("the deck's run is void: " + "; ".join(
            l.strip() for l in out.splitlines() if l.startswith("tx:")))
    got = {}
    for line in out.splitlines():
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m and m.group(1) in FIGURES:
            if m.group(1) in got:
                raise ValueError(f"figure {m.group(1)} printed twice")
            try:
                v = float(m.group(2))
            except ValueError:
                raise ValueError(f"figure {m.group(1)} is not a number: {m.group(2)!r}")
            if not math.isfinite(v):
                raise ValueError(f"figure {m.group(1)} is not finite: {v}")
            got[m.group(1)] = v
    missing = [f for f in FIGURES if f not in got]
    if missing:
        raise ValueError(f"figures missing from the deck's output: {', '.join(missing)}")
    return got


def main():
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    header, netlist = zq_bench.env("SIGNOFF_HEADER"), zq_bench.env("SIGNOFF_NETLIST")
    run_dir = pathlib.Path(zq_bench.env("SIGNOFF_DIR"))
    vdd = float(zq_bench.env("SIGNOFF_VDD"))
    corner = zq_bench.env("SIGNOFF_CORNER")
    _, err, off, res = zq_bench.logic_zq(run_dir, header, netlist, vdd, who="tx")
    pu, pd = int(res["pu_code"]), int(res["pd_code"])
    tap = int(lane.fixed_codes(corner, "long")["tap_post_db"])
    import alu_run
    en = alu_run.alu(pu, pd, drive_sel=0, odt_sel=0, tap_pre=0, tap_post=tap)
    if any(en["sel_pre"]):
        fail(f"the ALU set a pre tap with tap_pre 0: {en['sel_pre']}")
    print(f"zq_sum_check_pct = {100 * err:.4f}")
    print(f"zq_cmp_offset_mv = {off:.4f}")
    print(f"zq_pu_code = {pu}")
    print(f"zq_pd_code = {pd}")
    print(f"tap_post_db = {tap}")
    print("tx: sel_post groups " + ",".join(str(k) for k in range(18) if en["sel_post"][k]))
    try:
        text = deck_text(header, netlist, en)
    except ValueError as e:
        fail(str(e))
    (run_dir / "tx.sp").write_text(text)
    rc, out = ngbatch.run(run_dir, "tx.sp", "tx.log")
    if rc != 0:
        fail(f"ngspice failed (exit {rc}); see {run_dir / 'tx.log'}")
    for line in out.splitlines():
        if line.startswith("tx:"):
            print(line)
    try:
        figs = read_figures(out)
    except ValueError as e:
        fail(str(e))
    for k in FIGURES:
        print(f"{k} = {figs[k]:.6g}")


if __name__ == "__main__":
    main()
