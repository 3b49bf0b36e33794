"""The sequencer RTL's read training on a table of pass/fail outcomes: seq built as the logic bench's
build seq_rd (benches/logic_bench.py: its top, parameters, sources, Verilator arguments and runner),
tb/test_rd_lane.py's one case run on it with the input JSON, and its output JSON returned (the module
text of tb/test_rd_lane.py gives both forms).

    .venv/bin/python benches/rdlane_rtl.py IN.json OUT.json WORKDIR

run() raises RuntimeError when the build or the case fails (a garbled input fails the case, with its
reason) or the output is missing; the CLI exits non-zero then. The build is made anew in WORKDIR/sim_rdlane
at each call.
"""
import json
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import logic_bench as lb  # noqa: E402

BUILD = "seq_rd"
MODULE = "test_rd_lane"
CASE = "rd_lane"


def _failures(xml_path):
    """The failure messages of the results file's test cases (empty when every case passed)."""
    msgs = []
    for tc in ET.parse(xml_path).getroot().iter("testcase"):
        for tag in ("failure", "error"):
            for el in tc.findall(tag):
                msgs.append(f"{tc.get('name')}: {el.get('type') or ''}: {el.get('message') or ''}")
    return msgs


def run(in_json, out_json, work_dir):
    """Build seq (the logic bench's seq_rd build) in work_dir/sim_rdlane, run tb/test_rd_lane.py's case on
    in_json, and return the output dict it wrote to out_json."""
    in_json, out_json = pathlib.Path(in_json).resolve(), pathlib.Path(out_json).resolve()
    work = pathlib.Path(work_dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    _, top, _, params, _ = next(b for b in lb.BUILDS if b[0] == BUILD)
    try:
        srcs = lb.sources()
    except SystemExit as exc:
        raise RuntimeError(str(exc)) from None
    cr = lb.cocotb_runner()
    bdir = work / "sim_rdlane"
    shutil.rmtree(bdir, ignore_errors=True)
    out_json.unlink(missing_ok=True)
    run_ = cr.get_runner("verilator")
    # cocotb_tools' runner exits (SystemExit) on a failed build, case or simulator under pytest: caught
    # here as well, the results file telling which
    try:
        lb.build(run_, srcs, top, params, bdir)
    except (Exception, SystemExit) as exc:  # noqa: BLE001  (any build failure is reported)
        raise RuntimeError(f"rdlane_rtl: build failed ({exc!r}); see {bdir / 'build.log'}") from None
    xml = bdir / "results.xml"
    extra = lb.case_env(params, work / "rdlane_record.jsonl")
    extra.update({"RD_LANE_IN": str(in_json), "RD_LANE_OUT": str(out_json)})
    ran = None
    try:
        lb.run_test(run_, MODULE, top, bdir, xml, extra)
    except (Exception, SystemExit) as exc:  # noqa: BLE001
        ran = exc
    if not xml.is_file():
        raise RuntimeError(f"rdlane_rtl: the simulation gave no results file ({ran!r}); see {bdir / 'sim.log'}")
    got = dict(lb.results_of(xml))
    if got.get(CASE) is not True:
        why = "; ".join(_failures(xml)) or ("did not run" if CASE not in got else "failed")
        raise RuntimeError(f"rdlane_rtl: case {CASE} failed: {why}; see {bdir / 'sim.log'}")
    if ran is not None:
        raise RuntimeError(f"rdlane_rtl: the simulation failed ({ran!r}); see {bdir / 'sim.log'}")
    if not out_json.is_file():
        raise RuntimeError(f"rdlane_rtl: case {CASE} passed but wrote no {out_json}")
    return json.loads(out_json.read_text())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        sys.exit("usage: rdlane_rtl.py IN.json OUT.json WORKDIR")
    try:
        out = run(*argv)
    except RuntimeError as exc:
        sys.exit(str(exc))
    rule = out["rule"]
    print(f"finished {out['finished']}, done {out['done']}, error {out['error']}, rd_fail {out['rd_fail']:#04x}, "
          f"{out['cycles']} clocks ({out['rd_cycles']} of read training)")
    print(f"write: dly {out['dly']} (wid {out['rd_wid']}, open {out['rd_open']}), vref {out['vref']} "
          f"(wid {out['rv_wid']}, open {out['rv_open']})")
    print(f"rule: dly {rule['dly']} (fine edges {rule['first']}..{rule['last']}, coarse {rule['coarse']}), "
          f"vref {rule['vref']}; match {out['match']}")
    print(f"unknown pairs: {len(out['unknown'])}")


if __name__ == "__main__":
    main()
