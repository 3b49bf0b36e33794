"""The sequencer's read training (rtl/seq.sv P_RD and P_RV, seq built as rtl/byte_top.sv has it: LANES = 8,
NCH = 9) on a table of outcomes: a pass or a fail at each (delay code, Vref code) pair, as a receiver
simulated at each pair gives them (tb/rdtrain.py OutcomeTable). One case, rd_lane, run by
benches/rdlane_rtl.py.

Input, the JSON file that $RD_LANE_IN names (tb/rdtrain.py read_outcomes): {"corner": "tt", "vref_in":
36, "outcomes": [[dly, vref, pass], ...]}. The whole training runs (tb/test_seq_rd.py run_rd) with the
eight lanes on the one table at skew 0, each with the register's Vref vref_in; the corner sets the Vref
DAC node's lag (tb/rdtrain.py TAU_NS). Lane 0 sees the table as it is; lane l = 1..7 sees it with its
fine scan's delay codes d = l - 1 modulo 7 failing (VARY), so that the lanes' fine edges, trained delays
and widths differ while every pair a lane asks is one that lane 0 asks too (the coarse and the Vref
scans see the table as lane 0 does, so each lane's coarse window, Vref and fine codes are lane 0's):
the sequencer's one update unit must keep each lane's outcomes to its own lane.

Output, the JSON file that $RD_LANE_OUT names: "finished", "done", "error", "rd_fail" (every lane's
bits), "cycles" (from the start edge), "rd_cycles" (the read training's two phases), "writes" (write
strobes seen), "dly" and "vref" (lane 0's written codes; null without a write), "rd_wid", "rv_wid",
"rd_open", "rv_open" (lane 0's); "steps": {"coarse": 32, "vref": 64, "fine": 18 rows [dly, vref, pass]},
lane 0's codes on rd_dly and rd_vref at each take that decides a step and the pass it saw (only the
steps that ran); "unknown": the pairs asked that the table does not give, sorted [[dly, vref], ...]
(answered as fails; the Vref node passes through codes between the steps' while it settles, so pairs
off the steps may be asked); "rule": tb/rdtrain.py's rule on lane 0's passes ("coarse": the coarse
window {first, last, centre, open} or null, "vref": the Vref window {first, last, centre, wid, open} or
null, and from the fine scan "dly", "first", "last", "wid", "open": null where a scan did not run or
found no window), and "match": whether the write equals the rule (codes, widths, open flags; null
without a write or a whole rule); "lanes": the same fields (dly, vref, rd_wid, rv_wid, rd_open,
rv_open, steps, rule, match) for each of the eight lanes, lane 0's first, and "match_all": whether every
lane's write equals its rule (null where a lane's is null).

Missing or garbled input fails the case with the reason, and writes no output.
"""
import json
import os
import pathlib

import cocotb

import rdtrain as R
import test_seq_rd as S

SCANS = (("coarse", S.P_RD), ("vref", S.P_RV), ("fine", S.FINE))


def lane_steps(r, key, lane=0):
    """[dly, vref, pass] of `lane` at each step of the scan `key` that a take decided, in step order."""
    obs, seen = r["observed"][key], r["codes_seen"][key]
    return [[seen[k][0][lane], seen[k][1][lane], bool(obs[k][lane])] for k in sorted(obs)]


def rule_of(oc, ov, of):
    """tb/rdtrain.py's rule on one lane's passes of the three scans (each a list, or None where the scan
    did not run whole): the coarse window, the Vref window and the fine scan's result, null where a scan
    did not run or found no window."""
    out = {"coarse": None, "vref": None, "dly": None, "first": None, "last": None, "wid": None, "open": None}
    if oc is None:
        return out
    c = R.scan_rule(oc, codes=R.COARSE_CODES)
    if c is None:
        return out
    out["coarse"] = {"first": c[0], "last": c[1], "centre": c[2], "open": c[3]}
    if ov is None:
        return out
    v = R.scan_rule(ov)
    if v is None:
        return out
    out["vref"] = {"first": v[0], "last": v[1], "centre": v[2], "wid": v[1] - v[0], "open": v[3]}
    if of is None:
        return out
    t = R.train_rule(oc, ov, of)
    out.update({k: t[k] for k in ("dly", "first", "last", "wid", "open")})
    return out


#: the codes that fail in lane l's fine scan (module text), l = 1..7: d = l - 1 modulo 7
VARY = {l: (S.FINE, [d for d in range(R.CODES) if d % 7 == l - 1]) for l in range(1, S.LANES)}


def report(r, tab, lane=0):
    """The output dict (module text) of run_rd's result r on the OutcomeTable tab, for `lane`."""
    write = r["writes"][-1] if r["writes"] else None
    out = {"finished": bool(r["finished"]), "done": r["done"], "error": r["error"], "rd_fail": r["rd_fail"],
           "cycles": r["cycles"], "rd_cycles": r["rd_cycles"], "writes": len(r["writes"]),
           "dly": write[0][lane] if write else None, "vref": write[1][lane] if write else None,
           "rd_wid": r["rd_wid"][lane], "rv_wid": r["rv_wid"][lane],
           "rd_open": bool(r["rd_open"] >> lane & 1), "rv_open": bool(r["rv_open"] >> lane & 1),
           "steps": {name: lane_steps(r, key, lane) for name, key in SCANS},
           "unknown": [list(p) for p in sorted(tab.unknown)]}
    rule = rule_of(*(S.lane_outcomes(r, key, lane) for _, key in SCANS))
    out["rule"] = rule
    if write is None or rule["dly"] is None:
        out["match"] = None
    else:
        v = rule["vref"]
        out["match"] = (out["dly"], out["rd_wid"], out["rd_open"], out["vref"], out["rv_wid"], out["rv_open"]) == \
            (rule["dly"], rule["wid"], rule["open"], v["centre"], v["wid"], v["open"])
    return out


def env_path(name):
    v = os.environ.get(name)
    if not v:
        raise ValueError(f"rd_lane: ${name} is not set (benches/rdlane_rtl.py sets it)")
    return pathlib.Path(v)


@cocotb.test()
async def rd_lane(dut):
    """The whole training on the table of outcomes of $RD_LANE_IN; the result in $RD_LANE_OUT."""
    corner, vref_in, tab = R.read_outcomes(env_path("RD_LANE_IN"))
    out_path = env_path("RD_LANE_OUT")
    r = await S.run_rd(dut, tab, corner, [0.0] * S.LANES, vref_in=vref_in, fail_in=VARY)
    out = report(r, tab)
    keys = ("dly", "vref", "rd_wid", "rv_wid", "rd_open", "rv_open", "steps", "rule", "match")
    out["lanes"] = [{k: v for k, v in report(r, tab, l).items() if k in keys} for l in range(S.LANES)]
    ms = [x["match"] for x in out["lanes"]]
    out["match_all"] = None if None in ms else all(ms)
    out_path.write_text(json.dumps(out, indent=1) + "\n")
    dut._log.info(f"rd_lane: finished {out['finished']}, error {out['error']}, write {out['dly']}, {out['vref']}, "
                  f"rule {out['rule']['dly']}, {out['rule']['vref']}, {len(out['unknown'])} unknown pairs")
