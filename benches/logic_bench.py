"""The logic bench: the self-checking cocotb cases of the byte's logic (rtl/), on Verilator.

Each build is one top level with the cases of one test module (tb/):

    seq          tb/test_seq.py          ZQ, ALU step and trim at the plant of each corner (tb/plant.py;
                                         the enables compared word for word with logic/alu_model.py),
                                         both trim polarities; references that ZQ cannot reach (20 ohm,
                                         50 kohm), a pull-down that cannot match, an offset beyond the trim,
                                         decisions with 1 mV rms of noise; the nearer trim of the last
                                         pair with 2 mV rms, both orders; the watchdog of the build as
                                         shipped: each phase's settle counter held at 0 (a stuck wait)
                                         ends on that phase's time-out error (5, 6, 7, 10, 11)
    seq_rd       tb/test_seq_rd.py       the read training (seq with LANES = 8, NCH = 9, the whole training
                                         from its start): the delay and Vref searches on the read-training
                                         plant of each corner (tb/rdtrain.py on the corner's table of
                                         tests/cases/logic_plant/rd_tables.txt, the long channel; the
                                         checkers and the status crossing modelled), the eight lanes at zero
                                         skew and at skews over +-0.25 UI, each centred on its own; no window
                                         on a lane (error 12), a window at the end of the range (rd_open),
                                         two DQ at different skews, no Vref window (error 13), rd_en = 0 (the
                                         old sequence in its old clocks), each search's settle counter held
                                         (error 14 on its watchdog); the status crossing frozen (error 15,
                                         no trained pair); the training at ss run again at its trained
                                         Vref; two runs one failing coarse step apart (not joined); a fine
                                         edge at the range's end with the coarse window kept (rd_open)
    seq_timeout  tb/test_seq_timeout.py  the watchdog shorter than a search (seq built with TIMEOUT_CYCLES =
                                         600): a search that runs as it should still ends on error 5
    prbs         tb/test_prbs.py         PRBS7, 15, 31: pattern, lock, planted errors counted; a change of mode
                                         (no load) at a PRBS31 state whose low 7 bits are 0: PRBS7 from the seed
    ser16to8     tb/test_ser.py          word order and TX latency
    snap_cdc     tb/test_snap.py         the RX status crossing (W = 16) between clocks of 1013 and 1000 ps: every
                                         word shown one source word, in order, fresh; the stall watchdog
    des8to16     tb/test_des.py          alignment at the 16 word offsets and the latency; the alignment's
                                         time-out on words with no training word
    byte_top     tb/test_byte.py         registers, training through the registers, PRBS through the lanes,
                                         the lanes' PRBS streams, the RX path at eight static phases of
                                         ck2_rx against clk2 over a whole word (0 to 875 ps) and with a
                                         bounded drift (250 ps either way, a sine of 1000 RX word clocks,
                                         no frequency offset: the strobe is mesochronous), the alignment and
                                         lock time-outs, and a strobe that never runs (rx_slip); the whole
                                         training with read training through the registers and the real
                                         checkers (PRBS7 looped from d to b, bits flipped at the tt plant's
                                         rate, lanes at different skews): the trained codes in CHAN_LONG
                                         against the plant's windows, RDSTAT and RDWID
    byte_upset   tb/test_byte_upset.py   the lanes' copies of the dividers' state equal to the dividers, and an
                                         upset copy back in step at its clock's next edge

It prints, as "name = number":
    failures            checks that failed, plus cases that ended without recording a failed check
                        (a crash) and cases that did not run at all
    cases               cases that ran
    tx_latency_words    word clocks from a word at ser16to8's input, and from byte_top's tx_word port, to
                        its first half on d (rounded up; the worse of the two, tb/test_ser.py and
                        tb/test_byte.py): from the clk2 edge that launches the word (a rising edge of clk1)
                        to the clk2 edge at which d takes its low half
    rx_latency_words    word clocks (rounded up) that the logic adds from the b word that completes a word
                        at des8to16's input to rx_word, timed as TX is: from the rising edge of ck2_rx that
                        launches the b word holding the word's last bit to the ck2_rx edge at which rx_word
                        takes the word (a falling edge of the RX word clock ck1_rx, which the controller's
                        read FIFO reads half a word clock later); counted in ck2_rx edges of 500 ps, the
                        worst over every word of the eight lanes (bit offsets 0, 3, 5, 7, 8, 11, 13, 15)
                        at every static phase and in the drift case (tb/test_byte.py, byte_rx_phases and
                        byte_rx_drift)
    rx_latency_ps       the same, in ps (edges x 500 ps)
    rx_latency_first_ps the same from the rising edge of ck2_rx that launches the b word holding the word's
                        first bit
    rd_cases            read-training cases that ran (seq_rd's and byte_top's byte_read_training)
    rd_dly_err_ps       the worst distance (ps, modulo a UI) of a trained decision instant (either slicer's,
                        at the lane's trained delay code and skew) from the plant's own widest-eye instant
                        (the centre of the eye's span under the pass threshold at the model's Vref code),
                        over corners, lanes and skews (tb/test_seq_rd.py)
    rd_vref_err_mv      the same for the level: the trained Vref code's threshold against the centre of the
                        plant's open levels at its widest-eye instant, mV
    rd_dly_vs_model_ps  the worst distance of a trained instant from the model's own choice (its eye centre)
    rd_vref_vs_model_mv the same for the level, against the model's eye's vertical centre
    train_rd_us         the training from its start edge through the read training, us at the 1 GHz clock
    rd_train_clocks     the read training alone (its two phases), clocks
    deskew_budget_ui    the largest lane skew (UI) that the deskew cases centred (0 when a deskew case failed)
    rd_centre_miss      trained codes (a lane's delay or Vref, over the cases that record distances) more than
                        one code from the plant's window centre at the pass threshold: a marginal code at a
                        window's edge passed or failed against its odds (each case checks its codes within
                        one code of a centre that the plant's pass chances allow, and exactly against the
                        scan's rule on the outcomes its takes saw)

No process corner bears on the RTL (the signoff entry says no_corners); it reads $SIGNOFF_NETLIST as a
command bench must, works in $SIGNOFF_DIR and exits non-zero when a build or a simulation does not run
or a figure is missing. Every build takes the sources of rtl/ (the ALU is rtl/alu.sv).
"""
import json
import math
import os
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ET

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl"

#: seq's default watchdog, 16 (SETTLE_CYCLES + VOTES + 4), and the short one of the watchdog case.
TIMEOUT_DEFAULT = 16 * (128 + 15 + 4)
TIMEOUT_SHORT = 600

BUILDS = [
    # name, top level, test module, parameters, the cases it must run
    ("seq", "seq", "test_seq", {},
     ["seq_tt", "seq_ss", "seq_ss_b", "seq_ff", "seq_ff_b", "seq_unreachable_20ohm",
      "seq_unreachable_50kohm", "seq_unreachable_just_below", "seq_reachable_top_code", "seq_pulldown_unreachable", "seq_trim_out_of_range", "seq_tt_noisy",
      "seq_trim_nearer",
      "seq_tt_cmp_offset", "seq_stuck_pu", "seq_stuck_pd", "seq_stuck_alu", "seq_stuck_trim_r",
      "seq_stuck_trim_f"]),
    ("seq_rd", "seq", "test_seq_rd", {"LANES": 8, "NCH": 9},
     ["rd_tt", "rd_ss", "rd_ff", "rd_deskew_tt", "rd_deskew_ss", "rd_deskew_ff", "rd_two_dq", "rd_no_window",
      "rd_open_window", "rd_vref_missing", "rd_disabled", "rd_stuck_delay", "rd_stuck_vref", "rd_stuck_fine",
      "rd_stale_status", "rd_retrain_ss", "rd_no_bridge", "rd_open_fallback"]),
    ("seq_timeout", "seq", "test_seq_timeout", {"TIMEOUT_CYCLES": TIMEOUT_SHORT}, ["seq_timeout"]),
    ("prbs", "prbs", "test_prbs", {}, ["prbs_prbs7", "prbs_prbs15", "prbs_prbs31", "prbs_mode_change",
                                             "prbs_count_saturates"]),
    ("ser16to8", "ser16to8", "test_ser", {}, ["ser16to8_order_latency"]),
    ("snap_cdc", "snap_cdc", "test_snap", {"W": 16}, ["snap_words_and_stall"]),
    ("des8to16", "des8to16", "test_des", {}, ["des8to16_align_latency", "des8to16_align_timeout"]),
    ("byte_top", "byte_top", "test_byte", {}, ["byte_reset_registers", "byte_training", "byte_prbs_loopback",
                                           "byte_prbs_seeds", "byte_rx_phases", "byte_rx_drift",
                                           "byte_watchdogs", "byte_strobe_stopped", "byte_read_training"]),
    ("byte_upset", "byte_top", "test_byte_upset", {}, ["byte_divider_copies"]),
]


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"logic_bench: ${name} is not set (run through signoff)")
    return v


def sources():
    srcs = [RTL / f"{m}.sv" for m in ("regs", "prbs", "seq", "ser16to8", "des8to16", "clk_buf", "rst_sync", "rst_stage",
                                         "keep_reg", "snap_cdc", "byte_top", "alu")]
    missing = [str(p) for p in srcs if not p.is_file()]
    if missing:
        sys.exit(f"logic_bench: missing sources: {', '.join(missing)}")
    return srcs


#: every build's Verilator arguments and time scale
BUILD_ARGS = ["-Wno-fatal", "-Wno-WIDTH"]
TIMESCALE = ("1ps", "1ps")


def cocotb_runner():
    """cocotb_tools' runner module, with the cases and the project first on sys.path (the runner hands
    its own sys.path to the simulation as PYTHONPATH) and at most 2 build jobs (the machine's cores are
    shared)."""
    if sys.path[:2] != [str(TB), str(ROOT)]:
        sys.path[:0] = [str(TB), str(ROOT)]
    from cocotb_tools import runner as cr
    cr._get_max_parallel_build_jobs = lambda: 2
    return cr


def build(run, srcs, top, params, bdir):
    """One Verilator build of `top` with `params` in bdir (its log bdir/build.log)."""
    run.build(sources=srcs, hdl_toplevel=top, build_dir=bdir, parameters=params, build_args=BUILD_ARGS,
              timescale=TIMESCALE, log_file=bdir / "build.log")


def case_env(params, record):
    """The cases' environment: the record file and the seq's watchdog of the build."""
    return {"LOGIC_RECORD": str(record), "LOGIC_TIMEOUT_CYCLES": str(params.get("TIMEOUT_CYCLES", TIMEOUT_DEFAULT))}


def run_test(run, module, top, bdir, xml, extra):
    """One run of the cocotb module `module` on the build in bdir (its log bdir/sim.log)."""
    run.test(test_module=module, hdl_toplevel=top, build_dir=bdir, test_dir=bdir, results_xml=str(xml),
             extra_env=extra, log_file=bdir / "sim.log")


def byte_top_case(work, cfg, case, config_env):
    """The cocotb case tb/CASE.py (the closed-loop benches' byte_top cases) on a Verilator build of
    byte_top in work/sim: its config `cfg` written into work/NAME_config.json (NAME the case less its
    test_ prefix) and named by $CONFIG_ENV, and the result file the case writes (cfg["result"]) read
    back; the result's log lines ("lines") are printed. Raises RuntimeError, naming the log, when the
    build or the run fails, the case writes no result, or the result names a fault ("fault": the case
    stopped)."""
    work = pathlib.Path(work)
    cfg_path = work / f"{case.removeprefix('test_')}_config.json"
    cfg_path.write_text(json.dumps(cfg, indent=1))
    result = pathlib.Path(cfg["result"])
    result.unlink(missing_ok=True)
    bdir = work / "sim"
    shutil.rmtree(bdir, ignore_errors=True)
    run = cocotb_runner().get_runner("verilator")
    try:
        build(run, sources(), "byte_top", {}, bdir)
    except Exception as exc:  # noqa: BLE001  (any build failure voids the bench)
        raise RuntimeError(f"the Verilator build of byte_top failed ({exc}); see {bdir / 'build.log'}")
    try:
        run_test(run, case, "byte_top", bdir, bdir / "results.xml",
                 {config_env: str(cfg_path), "LOGIC_RECORD": str(work / "record.jsonl")})
    except Exception as exc:  # noqa: BLE001
        raise RuntimeError(f"the case did not run ({exc}); see {bdir / 'sim.log'}")
    if not result.is_file():
        raise RuntimeError(f"the case wrote no result; see {bdir / 'sim.log'}")
    res = json.loads(result.read_text())
    for line in res.get("lines", []):
        print(line)
    if res.get("fault"):
        raise RuntimeError(f"the case stopped: {res['fault']}")
    return res


def results_of(xml_path):
    """(test name, passed) for every test case in a cocotb results file."""
    out = []
    for tc in ET.parse(xml_path).getroot().iter("testcase"):
        failed = tc.find("failure") is not None or tc.find("error") is not None
        skipped = tc.find("skipped") is not None
        out.append((tc.get("name"), not failed and not skipped))
    return out


def tally(ran, records):
    """From the cases that ran ((build, case, passed)) and the records of their checks and figures:
    the failed checks, the cases that failed without a failed check (a crash or a time-out) or recorded
    no check at all, the figures
    (name -> list of values) and the number of checks. A record that is neither is an error."""
    checks, figures = [], {}
    for rec in records:
        if "check" in rec and "ok" in rec and "case" in rec:
            checks.append(rec)
        elif "figure" in rec and "value" in rec:
            figures.setdefault(rec["figure"], []).append(rec["value"])
        else:
            raise ValueError(f"logic_bench: record not understood: {rec!r}")
    failed_checks = [r for r in checks if not r["ok"]]
    failed_cases = {r["case"] for r in failed_checks}
    checked = {r["case"] for r in checks}
    crashed = [case for _, case, ok in ran if (not ok and case not in failed_cases) or case not in checked]
    return failed_checks, crashed, figures, len(checks)


#: the figures printed as the worst (the largest) over the cases that record them
WORST_FIGURES = ("tx_latency_words", "rx_latency_words", "rx_latency_ps", "rx_latency_first_ps", "rd_dly_err_ps",
                 "rd_vref_err_mv", "rd_dly_vs_model_ps", "rd_vref_vs_model_mv", "train_rd_us", "rd_train_clocks")


def summary(ran, failed_checks, crashed, broken, figures):
    """The bench's printed figures from tally's results: ran, the cases that ran ((build, case,
    passed)); failed_checks and crashed, tally's; broken, the builds or runs that gave no results; and
    figures, the cases' recorded figures (name -> list of values, one a case). Returns ([(name,
    value)] in print order, [names of the figures that no case recorded]):
      failures          failed checks + crashed cases + broken builds or runs
      cases             the cases that ran
      rd_cases          of them, the read training's (rd_* and byte_read_training)
      WORST_FIGURES     each the largest value over the cases (the worst)
      rd_centre_miss    the sum over the cases (each records its own lanes' misses)
      deskew_budget_ui  the smallest over the deskew cases (each records 0 when it failed): a budget
                        only where every deskew case centred its lanes
    A figure that no case recorded is not printed and is named in the second list; a recorded value
    that is not a finite number raises ValueError (max and min over a nan depend on the cases' order)."""
    for fig, vals in figures.items():
        for v in vals:
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"logic_bench: figure {fig} recorded as {v!r}, not a finite number")
    out = [("failures", len(failed_checks) + len(crashed) + len(broken)), ("cases", len(ran)),
           ("rd_cases", sum(1 for _, case, _ in ran if case.startswith("rd_") or case == "byte_read_training"))]
    missing = []
    for fig in WORST_FIGURES:
        vals = figures.get(fig)
        if vals:
            out.append((fig, max(vals)))
        else:
            missing.append(fig)
    vals = figures.get("rd_centre_miss")
    if vals:
        out.append(("rd_centre_miss", sum(vals)))
    else:
        missing.append("rd_centre_miss")
    vals = figures.get("deskew_budget_ui")
    if vals:
        out.append(("deskew_budget_ui", min(vals)))
    else:
        missing.append("deskew_budget_ui")
    return out, missing


def main():
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    netlist = pathlib.Path(env("SIGNOFF_NETLIST"))
    netlist.read_text()     # the RTL takes no transistor netlist; reading it shows it was handed over
    work = pathlib.Path(env("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    srcs = sources()

    cr = cocotb_runner()

    record = work / "logic_record.jsonl"
    record.unlink(missing_ok=True)
    ran = []            # (build, case, passed)
    broken = []         # builds or runs that did not give results
    for name, top, module, params, cases in BUILDS:
        bdir = work / f"sim_{name}"
        shutil.rmtree(bdir, ignore_errors=True)
        run = cr.get_runner("verilator")
        try:
            build(run, srcs, top, params, bdir)
        except Exception as exc:  # noqa: BLE001  (any build failure is reported and voids the bench)
            broken.append(f"{name}: build failed ({exc}); see {bdir / 'build.log'}")
            continue
        xml = bdir / "results.xml"
        extra = case_env(params, record)
        try:
            run_test(run, module, top, bdir, xml, extra)
        except Exception as exc:  # noqa: BLE001
            broken.append(f"{name}: simulation failed to run ({exc}); see {bdir / 'sim.log'}")
        if not xml.is_file():
            broken.append(f"{name}: no results file")
            continue
        got = dict(results_of(xml))
        for case in cases:
            if case in got:
                ran.append((name, case, got[case]))
            else:
                broken.append(f"{name}: case {case} did not run")
        for case in got:
            if case not in cases:
                ran.append((name, case, got[case]))

    records = [json.loads(line) for line in record.read_text().splitlines()] if record.is_file() else []
    failed_checks, crashed, figures, nchecks = tally(ran, records)

    for r in failed_checks:
        print(f"FAILED {r['case']}: {r['check']}: {r['detail']}")
    for case in crashed:
        print(f"FAILED {case}: the case failed without a failed check (an exception or a time-out), "
              f"or recorded no check")
    for b in broken:
        print(f"BROKEN {b}")
    print(f"logic bench: {nchecks} checks in {len(ran)} cases; " +
          ", ".join(f"{case} {'passed' if ok else 'FAILED'}" for _, case, ok in ran))

    try:
        out, missing = summary(ran, failed_checks, crashed, broken, figures)
    except ValueError as e:
        sys.exit(str(e))
    for name, value in out:
        print(f"{name} = {value}")
    for name in missing:
        print(f"logic bench: no {name} was measured")
    if broken or missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
