#!/usr/bin/env python3
"""The dqs_path bench: the whole DQS path with the byte's fixed-seed mismatch on every leaf.

Run by signoff as the command of [[bench]] dqs_path. The circuit and its measures are
benches/dqs_path_tb.sp (its text gives the stimulus, the loads and every figure); this script writes
the deck in front of it and runs it:

- the mismatched copies (benches/mismatch.py `copies`) of every leaf call of spice/dqs_path.sp
  (`dqs_path_entries`: dqs_rx, dqs_div, dqs_lat, the four rails' dly_cells and dqs_xc pairs, the two
  strobe_xor gates), 12 mV sigma of threshold on every matched device, seed mismatch.BYTE_SEED and
  the lane's own tags, so that the path here carries the same draws as the lane's (benches/lanetrain.py
  MISMATCHED);
- a copy of spice/dqs_path.sp whose calls point at those copies (`level_with_copies`);
- spice/rx_demux.sp, the strobes' load.

It prints every `name = value` line of the run (FIGURES for each code of CODES, then SUMMARY) and the
seed and the count of draws. The run is void (exit non-zero, saying why) when ngspice fails or does
not reach the end of its control block, when the log holds an ngspice error (a measure that did not
trigger leaves its vector undefined, and every figure made from it is an error), or when any figure is
missing or not a finite number.
"""
import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import mismatch  # noqa: E402
import ngbatch  # noqa: E402

CODES = (0, 32, 63)
FIGURES = ("delay_r_ps", "delay_f_ps", "first_r_ps", "first_high_r_ps", "high_r_ps", "high_f_ps",
           "edges_r", "edges_f", "lost_r", "energy_fj", "lead_f_ps",
           "period_r_even_ps", "period_r_odd_ps", "period_f_even_ps", "period_f_odd_ps",
           "setup_a_ps", "hold_a_ps", "setup_b_ps", "hold_b_ps", "cq_a_ps", "cq_b_ps")
SUMMARY = ("range_ps", "input_pp_mv")
END_MARK = "dqs_path_tb_complete"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|.*\berror\b:)", re.I)


def env(name):
    return ngbatch.env(name, "dqs_path_tb")


def fail(msg):
    sys.exit(f"dqs_path_tb: {msg}")


def expected():
    return [f"{f}_c{c}" for c in CODES for f in FIGURES] + list(SUMMARY)


def parse_log(text):
    """The figures of a run's log: {name: float} for every expected name. Raises ValueError when the
    run did not end (no END_MARK), when a line reads as an ngspice error, or when an expected figure
    is missing, given twice or not a finite number."""
    if END_MARK not in text:
        raise ValueError("the run did not reach the end of its control block")
    errs = [ln for ln in text.splitlines() if ERROR_LINE.match(ln)]
    if errs:
        raise ValueError(f"ngspice error in the run: {errs[0].strip()}")
    want = set(expected())
    got = {}
    for ln in text.splitlines():
        m = FIGURE_LINE.match(ln)
        if not m or m.group(1) not in want:
            continue
        name, raw = m.groups()
        if name in got:
            raise ValueError(f"figure {name} printed twice")
        try:
            v = float(raw)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {raw!r}")
        if not math.isfinite(v):
            raise ValueError(f"figure {name} is not finite: {raw!r}")
        got[name] = v
    missing = [n for n in expected() if n not in got]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    return got


def deck_text(header, netlist, run_dir):
    """Writes the mismatched copies and the level's copy into run_dir and returns the deck's text and
    the draws ({tag: [(device, volts)]})."""
    level = ROOT / "spice" / mismatch.DQS_PATH_LEVEL
    entries = mismatch.dqs_path_entries(level.read_text())
    mism, draws = mismatch.copies(pathlib.Path(netlist).read_text(), entries, mismatch.BYTE_SEED)
    (run_dir / "mismatch.sp").write_text(
        "* the DQS path's cells with their fixed-seed mismatch (written by benches/dqs_path_tb.py)\n" + mism)
    (run_dir / "dqs_path.sp").write_text(
        "* spice/dqs_path.sp with its calls on the mismatched copies (written by benches/dqs_path_tb.py)\n"
        + mismatch.level_with_copies(mismatch.DQS_PATH_LEVEL, level.read_text(), entries))
    body = (HERE / "dqs_path_tb.sp").read_text()
    if not re.search(r"(?m)^\.endc\s*$", body):
        raise ValueError("benches/dqs_path_tb.sp has no .endc")
    body = re.sub(r"(?m)^\.endc\s*$", f"echo {END_MARK}\n.endc", body, count=1)
    inc = [header, netlist, run_dir / "mismatch.sp", run_dir / "dqs_path.sp", ROOT / "spice" / "rx_demux.sp"]
    text = "\n".join(["* dqs_path bench with the byte's mismatch (written by benches/dqs_path_tb.py)"]
                     + [f'.include "{p}"' for p in inc] + [body])
    return text, draws


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    run_dir = pathlib.Path(env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        text, draws = deck_text(header, netlist, run_dir)
    except ValueError as e:
        fail(str(e))
    (run_dir / "dqs_path.deck.sp").write_text(text)
    rc, log_text, cpu = ngbatch.run_timed(run_dir, "dqs_path.deck.sp", "dqs_path.log")
    if rc != 0:
        fail(f"ngspice exited {rc} (dqs_path.log)")
    try:
        figs = parse_log(log_text)
    except ValueError as e:
        fail(f"{e} (dqs_path.log)")
    ndev = sum(len(d) for d in draws.values())
    print(f"mismatch: seed {mismatch.BYTE_SEED}, {len(draws)} instances, {ndev} devices at 12 mV sigma")
    for name in expected():
        print(f"{name} = {figs[name]:.6g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
