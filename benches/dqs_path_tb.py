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
seed and the count of draws (`--seed N` draws them from seed N in place of the byte's). `--codes LIST` (commas) runs other codes in place of CODES, in rising
order, each with the same FIGURES; the word `trained` in LIST stands for the codes that the CI lanes
trained at this corner and wire load (benches/dqs_trained_codes.toml, `trained_codes`). SUMMARY is
printed when the codes include 0 and 63, and left out of the deck otherwise. Without `--codes` the
deck and its figures are the ones of CODES. The run is void (exit non-zero, saying why) when ngspice fails or does
not reach the end of its control block, when the log holds an ngspice error (a measure that did not
trigger leaves its vector undefined, and every figure made from it is an error), or when any figure is
missing or not a finite number.
"""
import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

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
TRAINED = HERE / "dqs_trained_codes.toml"
CODES_LINE = re.compile(r"(?m)^set codes = \( 0 32 63 \)$")
SUMMARY_LINES = (r"let range_ps = .*", r"let input_pp_mv = .*", r'echo "range_ps = .*', r'echo "input_pp_mv = .*')
END_MARK = "dqs_path_tb_complete"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|.*\berror\b:)", re.I)


def env(name):
    return ngbatch.env(name, "dqs_path_tb")


def fail(msg):
    sys.exit(f"dqs_path_tb: {msg}")


def has_summary(codes):
    return 0 in codes and 63 in codes


def expected(codes=CODES):
    return [f"{f}_c{c}" for c in codes for f in FIGURES] + (list(SUMMARY) if has_summary(codes) else [])


def trained_codes(corner, wire_ff, path=TRAINED):
    """The DQS delay codes the CI lanes trained at `corner` with every wire load at `wire_ff` fF, one
    for each lane of the table in `path` at that load ([[lane]] entries with channel, wire_ff and a
    code for each corner), in rising order without repeats. Raises ValueError when the table has no
    lane at that load, a lane lacks the corner, or a code is not an integer from 0 to 63."""
    table = tomllib.loads(pathlib.Path(path).read_text())
    lanes = [ln for ln in table.get("lane", []) if abs(float(ln["wire_ff"]) - float(wire_ff)) < 1e-9]
    if not lanes:
        raise ValueError(f"{path}: no lane trained at wire_ff {wire_ff}")
    out = []
    for ln in lanes:
        if corner not in ln:
            raise ValueError(f"{path}: lane {ln.get('channel')} at wire_ff {wire_ff} has no code for {corner}")
        c = ln[corner]
        if not isinstance(c, int) or isinstance(c, bool) or not 0 <= c <= 63:
            raise ValueError(f"{path}: lane {ln.get('channel')} code {c!r} at {corner} is not 0 to 63")
        out.append(c)
    return sorted(set(out))


def parse_codes(spec, corner=None, wire_ff=None, path=TRAINED):
    """The codes of a `--codes` list ("0,8,trained"): integers 0 to 63 and the word `trained`
    (`trained_codes` at corner and wire_ff), in rising order without repeats. Raises ValueError on
    an empty list, a word that is neither, or a code outside 0 to 63."""
    out = set()
    for tok in (t.strip() for t in spec.split(",")):
        if tok == "trained":
            if corner is None or wire_ff is None:
                raise ValueError("`trained` needs the corner and its wire load")
            out.update(trained_codes(corner, wire_ff, path))
            continue
        if not re.fullmatch(r"[0-9]+", tok):
            raise ValueError(f"code {tok!r} is not an integer or `trained`")
        c = int(tok)
        if c > 63:
            raise ValueError(f"code {c} is outside 0 to 63")
        out.add(c)
    if not out:
        raise ValueError("no code given")
    return tuple(sorted(out))


def parse_log(text, codes=CODES):
    """The figures of a run's log: {name: float} for every expected name. Raises ValueError when the
    run did not end (no END_MARK), when a line reads as an ngspice error, or when an expected figure
    is missing, given twice or not a finite number."""
    if END_MARK not in text:
        raise ValueError("the run did not reach the end of its control block")
    errs = [ln for ln in text.splitlines() if ERROR_LINE.match(ln)]
    if errs:
        raise ValueError(f"ngspice error in the run: {errs[0].strip()}")
    want = set(expected(codes))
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
    missing = [n for n in expected(codes) if n not in got]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    return got


def body_for(body, codes=CODES):
    """benches/dqs_path_tb.sp's text for `codes`: its code list replaced when they are not CODES, and
    its summary lines left out when they lack code 0 or 63. Raises ValueError when a line to change
    is not found exactly once."""
    if tuple(codes) == CODES:
        return body
    body, n = CODES_LINE.subn(f"set codes = ( {' '.join(str(c) for c in codes)} )", body)
    if n != 1:
        raise ValueError("benches/dqs_path_tb.sp: its code list `set codes = ( 0 32 63 )` is not there once")
    if not has_summary(codes):
        for pat in SUMMARY_LINES:
            body, n = re.subn(rf"(?m)^{pat}\n", "", body)
            if n != 1:
                raise ValueError(f"benches/dqs_path_tb.sp: summary line /{pat}/ is not there once")
    return body


def parse_seed(text):
    """The seed of a `--seed` argument: a whole number from 0 to 2**32 - 1; raises ValueError otherwise."""
    if not re.fullmatch(r"[0-9]+", str(text).strip()):
        raise ValueError(f"seed {text!r} is not a whole number")
    s = int(text)
    if s >= 2 ** 32:
        raise ValueError(f"seed {s} is not below 2**32")
    return s


def deck_text(header, netlist, run_dir, codes=CODES, seed=mismatch.BYTE_SEED):
    """Writes the mismatched copies (drawn from `seed`, the byte's seed unless told) and the level's
    copy into run_dir and returns the deck's text (for `codes`) and the draws ({tag: [(device, volts)]})."""
    level = ROOT / "spice" / mismatch.DQS_PATH_LEVEL
    entries = mismatch.dqs_path_entries(level.read_text())
    mism, draws = mismatch.copies(pathlib.Path(netlist).read_text(), entries, seed)
    (run_dir / "mismatch.sp").write_text(
        "* the DQS path's cells with their fixed-seed mismatch (written by benches/dqs_path_tb.py)\n" + mism)
    (run_dir / "dqs_path.sp").write_text(
        "* spice/dqs_path.sp with its calls on the mismatched copies (written by benches/dqs_path_tb.py)\n"
        + mismatch.level_with_copies(mismatch.DQS_PATH_LEVEL, level.read_text(), entries))
    body = body_for((HERE / "dqs_path_tb.sp").read_text(), codes)
    if not re.search(r"(?m)^\.endc\s*$", body):
        raise ValueError("benches/dqs_path_tb.sp has no .endc")
    body = re.sub(r"(?m)^\.endc\s*$", f"echo {END_MARK}\n.endc", body, count=1)
    inc = [header, netlist, run_dir / "mismatch.sp", run_dir / "dqs_path.sp", ROOT / "spice" / "rx_demux.sp"]
    text = "\n".join(["* dqs_path bench with the byte's mismatch (written by benches/dqs_path_tb.py)"]
                     + [f'.include "{p}"' for p in inc] + [body])
    return text, draws


def main(argv=None):
    ap = argparse.ArgumentParser(description="the dqs_path bench (run by signoff)")
    ap.add_argument("--codes", help="codes to run, with commas, in place of 0,32,63; `trained` for the "
                    "CI lanes' codes at this corner and wire load")
    ap.add_argument("--seed", help="the mismatch's seed in place of the byte's (benches/mismatch.py "
                    "BYTE_SEED): the same path with other draws, for a spread over seeds")
    args = ap.parse_args(argv)
    seed = mismatch.BYTE_SEED
    if args.seed is not None:
        try:
            seed = parse_seed(args.seed)
        except ValueError as e:
            fail(f"--seed: {e}")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    run_dir = pathlib.Path(env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    codes = CODES
    if args.codes is not None:
        try:
            codes = parse_codes(args.codes, os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_WIRE_FF"))
        except (ValueError, KeyError, tomllib.TOMLDecodeError) as e:
            fail(f"--codes {args.codes}: {e}")
    print(f"codes: {' '.join(str(c) for c in codes)}")
    try:
        text, draws = deck_text(header, netlist, run_dir, codes, seed)
    except ValueError as e:
        fail(str(e))
    (run_dir / "dqs_path.deck.sp").write_text(text)
    rc, log_text, cpu = ngbatch.run_timed(run_dir, "dqs_path.deck.sp", "dqs_path.log")
    if rc != 0:
        fail(f"ngspice exited {rc} (dqs_path.log)")
    try:
        figs = parse_log(log_text, codes)
    except ValueError as e:
        fail(f"{e} (dqs_path.log)")
    ndev = sum(len(d) for d in draws.values())
    print(f"mismatch: seed {seed}{'' if seed == mismatch.BYTE_SEED else ' (not the byte seed)'}, {len(draws)} instances, {ndev} devices at 12 mV sigma")
    for name in expected(codes):
        print(f"{name} = {figs[name]:.6g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
