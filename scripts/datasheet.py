#!/usr/bin/env python3
"""The datasheet: docs/datasheet.md, generated from the report of one `signoff run`.

    .venv/bin/python scripts/datasheet.py REPORT_JSON --run "LABEL" --out docs/datasheet.md

REPORT_JSON is build/signoff/NAME/report.json of a whole run (verdict, figures, checks with their
items); the per-corner values are in spec/values.csv beside it, which signoff writes with every run
for datasheets. LABEL names the run (e.g. "the .ci/run of 469ae78 on a clean clone"); the output's
first lines say that this script made it from that run's report.

The rows, their units, limits and texts are the configuration's [[spec]] rows (signoff/bytepodslice.toml
and the files it includes: the specification's locked limits first); the pins from the SPICE levels
(spice/*.sp, each file's own subcircuit) and the byte's top level (rtl/byte_top.sv); the modes from the
register map in rtl/regs.sv's header; the open items from signoff/pending; the register map itself is
copied from the README's generated section where one is marked, and pointed to otherwise; the runs of
make targets beyond CI from docs/recorded/*.csv (`load_recorded`), each figure with its own run.

Every figure says where it comes from, by the bench that printed it (BENCH_SOURCE below; a figure of
a bench that is not in that table stops the script): the statistical model, the schematic netlists
in ngspice, the RTL, or the logic's layout flow. No figure is from an extracted layout.

Exits 1 with a message naming the file on: a missing or garbled report or values file (not JSON, a
key missing, a value that is not a finite number, a report figure that no value of its row in the
values file equals, a row with no item), a row whose figure is absent from the run and which is not
pending (signoff/pending, or the item's own pending reason; a pending one is printed as "not in this
run"), a figure whose bench is not in BENCH_SOURCE, or a lane run's log beside the report whose energy
lines lack a figure of LANE_ENERGY or whose sums are not the lane's split of its blocks (`check_sums`).
"""
import argparse
import csv
import fnmatch
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import regmap as REGMAP  # noqa: E402  (the register map's one parser)
import lane as LANE  # noqa: E402  (the lane's energy blocks)

# Where each bench's figures come from, and why. The specification asks that every figure say
# whether it comes from the model, the schematic or an extracted layout.
LEAF = ("schematic", "a leaf cell's or a SPICE level's deck in ngspice on the schematic netlists, "
        "at the corner's models with estimated wire loads")
BENCH_SOURCE = {
    "model": ("model", "the statistical eye (model/stateye.py) from pulse responses of block "
              "simulations at the same corner; its training time is the sequencer RTL closed around "
              "the model's plant"),
    "lane": ("schematic", "TX, the long channel, RX and the DQS path in ngspice, every block of the "
             "data path as transistors of the schematic netlists, on codes trained at that corner"),
    "lane_short": ("schematic", "the lane of the `lane` bench through the short channel, on its own "
                   "trained codes"),
    "driver": ("schematic", "the driver's slices and the ZQ replica as transistors in ngspice, at "
               "the codes of the ZQ search"),
    "tx": ("schematic", "the 8:1 serializer tree, pre-drivers and driver as transistors in ngspice, "
           "through the long channel into the far end's ODT, on the codes that the logic trains at the "
           "corner"),
    "slicer": ("schematic", "the StrongARM slicer as transistors in ngspice over fixed-seed mismatch "
               "runs, trimmed by the sequencer's search"),
    "zq_loop": ("schematic", "the ZQ level as transistors in ngspice, one run of the whole level a "
                "decision, closed around byte_top's sequencer RTL (Verilator, cocotb) through the level's pins"),
    "trim_loop": ("schematic", "each DQ lane's receiver as transistors in ngspice, one run of the lane a "
                  "decision, closed around byte_top's sequencer RTL (Verilator, cocotb) through the receiver's pins"),
    "ck_buf": LEAF, "ser_mux2": LEAF, "ser8to1": LEAF, "ser_latch": LEAF, "div2": LEAF,
    "dly_cell": LEAF, "dqs_rx": LEAF, "dqs_path": LEAF, "rx_demux": LEAF, "tx_drv": LEAF,
    "deemph": LEAF, "zq_cmp": LEAF, "zq": LEAF, "drv_slice": LEAF, "odt_leg": LEAF, "predrv": LEAF,
    "sa_slicer": LEAF, "vref_dac": LEAF, "rx_dq": LEAF, "rx_cal": LEAF,
    "logic": ("RTL", "the SystemVerilog under Verilator with cocotb, closed around plant tables of "
              "every corner; no transistor is simulated"),
    "reset": ("RTL", "the SystemVerilog in Icarus after reset; no transistor is simulated"),
    "flow": ("layout flow of the logic", "the RTL through the kit's stock OpenROAD flow (standard "
             "cells placed and routed), timed by that flow at its own slow and fast corners"),
}
# A figure whose origin is not its bench's alone.
FIGURE_SOURCE = {
    "lane.model_error_pct": ("model against schematic", "the model's eye height at the lane's "
                             "pattern and strobe against the lane's transistor eye height"),
}


class DatasheetError(Exception):
    """A report, values file or configuration that the datasheet cannot be made from."""


# ---------------------------------------------------------------- reading the run

def _finite(v, where):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise DatasheetError(f"{where}: {v!r} is not a finite number")
    return float(v)


def load_report(path):
    """The report as a dict, with its verdict, figures and the spec check's items checked for
    shape. Raises DatasheetError when the file is missing, is not JSON or lacks one of them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such report (a whole `signoff run` writes it)")
    try:
        rep = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise DatasheetError(f"{path}: not a JSON report ({e})") from None
    if not isinstance(rep, dict):
        raise DatasheetError(f"{path}: not a report (a JSON object is expected)")
    for key, kind in (("verdict", str), ("figures", dict), ("checks", dict), ("not_run", list)):
        if not isinstance(rep.get(key), kind):
            raise DatasheetError(f"{path}: no {key!r} ({kind.__name__}) in the report")
    spec = rep["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) \
            or not isinstance(spec.get("notes"), list):
        raise DatasheetError(f"{path}: the report has no spec check with items and notes")
    for it in spec["items"]:
        if not isinstance(it, dict) or not isinstance(it.get("name"), str) \
                or it.get("status") not in ("pass", "fail", "n/a"):
            raise DatasheetError(f"{path}: a spec item without a name or a known status: {it!r}")
    for k, v in rep["figures"].items():
        if k.startswith("spec."):
            _finite(v, f"{path}: figure {k}")
    return rep


def load_values(path):
    """{row: {where: (value, unit)}} from signoff's spec/values.csv. Raises DatasheetError on a
    missing file, a header other than signoff's, a short line, a value that is not a finite number
    or a row printed twice at one place."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file beside the report (signoff writes "
                             "spec/values.csv with report.json)")
    with path.open(newline="") as f:
        rd = csv.reader(f)
        header = next(rd, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header!r} is not signoff's "
                                 "row,where,value,unit,netlist")
        out = {}
        for n, line in enumerate(rd, start=2):
            if len(line) != 5 or not line[0] or not line[1]:
                raise DatasheetError(f"{path}:{n}: not five fields with a row and a place: {line!r}")
            row, where, value, unit, _ = line
            try:
                v = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{n}: {value!r} is not a number") from None
            _finite(v, f"{path}:{n}")
            if where in out.setdefault(row, {}):
                raise DatasheetError(f"{path}:{n}: {row} at {where} twice")
            out[row][where] = (v, unit)
    return out


def load_config(path, root):
    """(corners, rows, benches) of a sign-off configuration and the files that it includes, in
    order (an included file's rows first): corners {name: corner}, rows a list of [[spec]] dicts,
    benches {name: [[bench]] dict}."""
    path = pathlib.Path(path)
    corners, rows, benches = {}, [], {}

    def read(p, seen):
        if p in seen:
            raise DatasheetError(f"{p}: included twice")
        seen.add(p)
        if not p.is_file():
            raise DatasheetError(f"{p}: no such configuration")
        try:
            cfg = tomllib.loads(p.read_text())
        except tomllib.TOMLDecodeError as e:
            raise DatasheetError(f"{p}: not TOML ({e})") from None
        inc = cfg.get("include", [])
        for q in [inc] if isinstance(inc, str) else inc:
            read((root / q).resolve(), seen)
        for c in cfg.get("corner", []):
            corners[c["name"]] = c
        for r in cfg.get("spec", []):
            if not isinstance(r.get("name"), str) or not re.fullmatch(r"\w+\.\w+", str(r.get("figure"))):
                raise DatasheetError(f"{p}: a [[spec]] row without a name or a BENCH.NAME figure: {r!r}")
            rows.append(r)
        for b in cfg.get("bench", []):
            benches[b["name"]] = b

    read(path.resolve(), set())
    if "tt" not in corners:
        raise DatasheetError(f"{path}: no tt corner (the typical figure is the tt one)")
    return corners, rows, benches


def load_pending(path):
    """{key: reason} of signoff/pending (a key, spaces, its reason a line; # starts a comment)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    out = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        out[key] = reason.strip()
    return out


RECORDED_HEADER = ["figure", "corner", "value", "unit", "run"]


def load_recorded(path):
    """(how, rows) of one file of recorded runs (docs/recorded/*.csv): runs made by a make target
    beyond CI, each figure with the run that made it. Its first line is a comment ("# ...") saying how
    the file was made (how, without the "#"); then the header figure,corner,value,unit,run and an
    optional sixth column note; then one row a figure: figure BENCH.NAME, a corner, a finite number
    or "void" (a run that did not end or gave no figure, with its reason in note), a unit (empty for a
    count or a flag) and the run (command and commit). Raises DatasheetError on a missing file, a first
    line that is not a comment, another header, a short or long line, an empty figure, corner, value or
    run, a value that is neither, a void without a note, or no row at all."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file of recorded runs")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or not lines[0].lstrip("# ").strip():
        raise DatasheetError(f"{path}: its first line must be a comment saying how it was made")
    rd = csv.reader(lines[1:])
    header = next(rd, None)
    if header not in (RECORDED_HEADER, RECORDED_HEADER + ["note"]):
        raise DatasheetError(f"{path}: header {header!r} is not figure,corner,value,unit,run[,note]")
    rows = []
    for n, line in enumerate(rd, start=3):
        if len(line) != len(header) or not all(line[k].strip() for k in (0, 1, 2, 4)):
            raise DatasheetError(f"{path}:{n}: not {len(header)} fields with a figure, a corner, a value "
                                 f"and a run: {line!r}")
        fig, corner, value, unit, run = (x.strip() for x in line[:5])
        note = line[5].strip() if len(line) > 5 else ""
        if not re.fullmatch(r"\w+\.\w+", fig):
            raise DatasheetError(f"{path}:{n}: figure {fig!r} is not BENCH.NAME")
        if value == "void":
            if not note:
                raise DatasheetError(f"{path}:{n}: a void figure needs its reason in note")
            v = None
        else:
            try:
                v = _finite(float(value), f"{path}:{n}")
            except ValueError:
                raise DatasheetError(f"{path}:{n}: {value!r} is neither a number nor void") from None
        rows.append({"figure": fig, "corner": corner, "value": v, "unit": unit, "run": run, "note": note})
    if not rows:
        raise DatasheetError(f"{path}: no recorded figure")
    return lines[0].lstrip("# ").strip(), rows


def load_recorded_dir(folder):
    """{file name: (how, rows)} of every docs/recorded/*.csv, in name order ({} when the folder has
    none or is absent)."""
    folder = pathlib.Path(folder)
    return {p.name: load_recorded(p) for p in sorted(folder.glob("*.csv"))} if folder.is_dir() else {}


def source_of(figure):
    """(source, reason) of a BENCH.NAME figure. Raises DatasheetError for a bench that the table
    does not hold."""
    if figure in FIGURE_SOURCE:
        return FIGURE_SOURCE[figure]
    bench = figure.split(".", 1)[0]
    if bench not in BENCH_SOURCE:
        raise DatasheetError(f"figure {figure}: the bench {bench!r} is not in scripts/datasheet.py's "
                             "BENCH_SOURCE table, which says whether its figures come from the model "
                             "or the schematic: add it there with its reason")
    return BENCH_SOURCE[bench]


def _split_where(where, corners):
    """('tt', 'wire_ff=0.3') from 'tt wire_ff=0.3'."""
    corner, _, at = where.partition(" ")
    if corner not in corners:
        raise DatasheetError(f"values file: {where!r} is at no corner of the configuration")
    return corner, at.strip()


def row_lines(row, values, corners):
    """One line a place of the row's `at` (a wire load, say): {'at', 'wire_ff', 'min', 'min_at',
    'typ', 'max', 'max_at', 'corners'}, in the order of the values file. typ is the tt value
    (None when the row has no tt); min and max are over every corner that the row ran at."""
    groups = {}
    for where, (v, _) in values.items():
        corner, at = _split_where(where, corners)
        groups.setdefault(at, []).append((corner, v))
    lines = []
    for at, got in groups.items():
        lo = min(got, key=lambda cv: cv[1])
        hi = max(got, key=lambda cv: cv[1])
        typ = [v for c, v in got if c == "tt"]
        m = re.search(r"wire_ff=([0-9.eE+-]+)", at)
        if m:
            wire = float(m.group(1))
        else:
            loads = {float(corners[c].get("params", {}).get("wire_ff", "nan")) for c, _ in got}
            wire = loads.pop() if len(loads) == 1 else None
        lines.append({"at": at, "wire_ff": wire, "min": lo[1], "min_at": lo[0], "typ": typ[0] if typ else None,
                      "max": hi[1], "max_at": hi[0], "corners": [c for c, _ in got]})
    return lines


def row_status(row, items, notes):
    """('met' | 'unmet' | 'met (stretch)' | 'missed (stretch)', item text, pending reason or '')
    of a row from the report's spec items (a stretch row: from its note)."""
    name = row["name"]
    if row.get("stretch"):
        for n in notes:
            m = re.match(r"stretch row (\w+), (met|missed)\b", n)
            if m and m.group(1) == name:
                return f"{m.group(2)} (stretch)", n, ""
        raise DatasheetError(f"report: no note on the stretch row {name}")
    for it in items:
        if it["name"] in (name, f"{name}/schematic"):
            return ("met" if it["status"] == "pass" else "unmet"), it.get("text", ""), it.get("pending", "")
    raise DatasheetError(f"report: no spec item for the row {name}")


#: the lane bench's energy figures (benches/lane.py ENERGY_BLOCKS and energy_figures), with the words
#: the datasheet gives each: the blocks in the lane's order, then the DQ's and the pair's sums, the total
#: and a DQ of the byte
BLOCK_WORDS = {"ser": "DQ serializer", "txpre": "DQ pre-drivers", "txdrv": "DQ driver slices (VDDQ)",
               "rx": "RX slicers and demux", "odt_vref": "DQ ODT and Vref DAC (VDDQ)",
               "dqs_txpre": "DQS clock stages and pre-drivers", "dqs_txdrv": "DQS driver slices",
               "dqs_odt": "DQS ODT", "dqs_rx": "DQS receiver and delay lines"}
if sorted(BLOCK_WORDS) != sorted(b for b, _, _ in LANE.ENERGY_BLOCKS):
    raise SystemExit("datasheet: BLOCK_WORDS does not name benches/lane.py's ENERGY_BLOCKS")
LANE_ENERGY = tuple((f"energy_{b}_pj_bit", BLOCK_WORDS[b]) for b, _, _ in LANE.ENERGY_BLOCKS) + (
    ("energy_dq_pj_bit", "the DQ's blocks"), ("energy_dqs_pj_bit", "the DQS pair"),
    ("energy_dqs_own_pj_bit", "the DQS blocks each DQ has of its own: "
     + ", ".join(BLOCK_WORDS[b] for b in LANE.BYTE_OWN)),
    ("energy_dqs_shared_pj_bit", f"the DQS blocks the byte shares over {LANE.DQ_PER_DQS} DQ: "
     + ", ".join(BLOCK_WORDS[b] for b in LANE.BYTE_SHARED)),
    ("energy_pj_bit", "total: the DQ with the whole DQS pair (the rows' figure)"),
    ("energy_byte_dq_pj_bit", f"a DQ of the byte: the DQ's blocks and its own DQS blocks, plus the shared "
     f"ones over {LANE.DQ_PER_DQS} DQ"))
#: the sums of LANE_ENERGY, which lane_energy checks against benches/lane.py energy_figures of the blocks
LANE_SUMS = ("energy_dq_pj_bit", "energy_dqs_pj_bit", "energy_dqs_own_pj_bit", "energy_dqs_shared_pj_bit",
             "energy_byte_dq_pj_bit")
#: a printed figure's tolerance against the sum of printed blocks (the lane prints 6 significant digits)
SUM_REL_TOL = 2e-5
_FIG_LINE = re.compile(r"^(energy_(?:\w+_)?pj_bit)\s*=\s*(\S+)\s*$")


def check_sums(figs, run):
    """Check a lane run's printed sums (LANE_SUMS) and its total against benches/lane.py energy_figures
    of its printed blocks: the split of a DQ of the byte as the lane makes it (the DQ's blocks and its
    own DQS blocks whole, the shared DQS blocks over DQ_PER_DQS DQ). Raises DatasheetError naming the
    figure when one departs by more than SUM_REL_TOL (a log of another split, or garbled), or the
    blocks do not sum to the total."""
    parts = {b: figs[f"energy_{b}_pj_bit"] for b, _, _ in LANE.ENERGY_BLOCKS}
    total = figs["energy_pj_bit"]
    if not math.isclose(sum(parts.values()), total, rel_tol=SUM_REL_TOL, abs_tol=1e-9):
        raise DatasheetError(f"{run}: the blocks sum to {sum(parts.values()):.6g} pJ/bit, "
                             f"energy_pj_bit is {total:.6g}")
    want = LANE.energy_figures(parts, total)
    for k in LANE_SUMS:
        if not math.isclose(figs[k], want[k], rel_tol=SUM_REL_TOL, abs_tol=1e-9):
            raise DatasheetError(f"{run}: {k} = {figs[k]:.6g} is not the lane's split of its blocks "
                                 f"({want[k]:.6g}): a log of another split?")


def lane_energy(report_path):
    """{run folder (lane/tt, lane/tt_wire_ff_0.3, ...): {figure: value}} of the energy figures that the
    lane benches printed in their own logs (spec/lane*/*/command.log beside the report: the report keeps
    the rows' figures only). {} where no lane run folder is there. Raises DatasheetError on an energy line
    whose value is not a finite number, a figure printed twice, a run folder with a log that lacks
    any figure of LANE_ENERGY, or sums that are not the lane's split of its blocks (`check_sums`)."""
    spec = pathlib.Path(report_path).parent / "spec"
    out = {}
    for log in sorted(spec.glob("lane*/*/command.log")):
        run = f"{log.parent.parent.name}/{log.parent.name}"
        figs = {}
        for line in log.read_text().splitlines():
            m = _FIG_LINE.match(line.strip())
            if not m:
                continue
            if m.group(1) in figs:
                raise DatasheetError(f"{run}: {m.group(1)} printed twice")
            try:
                figs[m.group(1)] = _finite(float(m.group(2)), f"{run}: {m.group(1)}")
            except ValueError:
                raise DatasheetError(f"{run}: {m.group(1)} = {m.group(2)!r} is not a number") from None
        missing = [k for k, _ in LANE_ENERGY if k not in figs]
        if missing:
            raise DatasheetError(f"{run}: no {', '.join(missing)} in its log")
        check_sums(figs, run)
        out[run] = figs
    return out


def collect(report_path, config, pending_path, root=ROOT, recorded_dir=None):
    """Everything the figures' part of the datasheet needs: a dict with the report, corners, benches,
    pending list, one entry a row (row, source, status, lines) and the recorded runs of recorded_dir
    (default docs/recorded under root). Raises DatasheetError as the module's docstring says."""
    rep = load_report(report_path)
    values = load_values(pathlib.Path(report_path).parent / "spec" / "values.csv")
    corners, rows, benches = load_config(config, root)
    pending = load_pending(pending_path)
    spec = rep["checks"]["spec"]
    names = {r["name"] for r in rows}
    for row in values:
        if row not in names:
            raise DatasheetError(f"values file: row {row} is not a [[spec]] row of {config} "
                                 "(a report of another configuration?)")
    out = []
    for row in rows:
        name, fig = row["name"], row["figure"]
        source = source_of(fig)
        status, text, item_pending = row_status(row, spec["items"], spec["notes"])
        reason = item_pending or next((r for k, r in pending.items()
                                       if fnmatch.fnmatchcase(f"{rep.get('name')}:spec:{name}", k)), "")
        vals = values.get(name, {})
        key = f"spec.{name}"
        if key in rep["figures"]:
            worst = rep["figures"][key]
            if not any(math.isclose(v, worst, rel_tol=1e-9, abs_tol=1e-12) for v, _ in vals.values()):
                raise DatasheetError(f"report figure {key} = {worst} is none of its row's values in the "
                                     f"values file ({sorted(v for v, _ in vals.values())}): the two "
                                     "files are not of one run")
        elif vals:
            raise DatasheetError(f"values file: row {name} has values, and the report no figure {key}")
        if not vals and not reason:
            raise DatasheetError(f"row {name} ({fig}): not in this run, and not pending in "
                                 f"{pending_path}: {text or 'no figure'}")
        for _, unit in vals.values():
            if row.get("unit") and unit != row["unit"]:
                raise DatasheetError(f"values file: row {name} in {unit!r}, the row in {row['unit']!r}")
        out.append({"row": row, "source": source, "status": status, "text": text, "pending": reason,
                    "lines": row_lines(row, vals, corners) if vals else []})
    return {"report": rep, "corners": corners, "benches": benches, "pending": pending, "rows": out,
            "lane_energy": lane_energy(report_path),
            "recorded": load_recorded_dir(recorded_dir or root / "docs" / "recorded")}


# ---------------------------------------------------------------- the design's own files

def spice_pins(spice_dir):
    """[(block, description, [ports])] of each spice/NAME.sp's own subcircuit NAME, in file order."""
    out = []
    files = sorted(pathlib.Path(spice_dir).glob("*.sp"))
    if not files:
        raise DatasheetError(f"{spice_dir}: no SPICE levels")
    for f in files:
        lines, text = [], f.read_text().splitlines()
        for line in text:
            if lines and line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        head = [l for l in lines if re.match(rf"\.subckt\s+{re.escape(f.stem)}\s", l, re.I)]
        if len(head) != 1:
            raise DatasheetError(f"{f}: not one .subckt {f.stem}")
        ports = [p for p in head[0].split()[2:] if "=" not in p]
        out.append((f.stem, _first_sentence(f.stem, text), ports))
    return out


def _first_sentence(name, text):
    """The first sentence of a SPICE file's header comment after 'NAME:' (it may span lines)."""
    m = re.match(rf"\*\s*{re.escape(name)}:\s*(.*)", text[0]) if text else None
    if not m:
        return ""
    words = [m.group(1)]
    for line in text[1:]:
        if not line.startswith("*") or not line[1:].strip() \
                or re.match(r"\*\s*(Ports|Leaf|Leaves|Instances|Needs)\b", line):
            break
        words.append(line[1:].strip())
    para = " ".join(words)
    return re.split(r"(?<=[a-z0-9)])\.(?:\s+(?=[A-Z])|$)", para, maxsplit=1)[0].strip().rstrip(".")


def bus_names(ports):
    """'pu_en0..17' for pu_en0 pu_en1 ... pu_en17; other names as they are."""
    out, i = [], 0
    while i < len(ports):
        m = re.fullmatch(r"(.*?)(\d+)", ports[i])
        j = i
        if m:
            base, first = m.group(1), int(m.group(2))
            while j + 1 < len(ports) and ports[j + 1] == f"{base}{first + j + 1 - i}":
                j += 1
        out.append(f"{ports[i]}..{int(m.group(2)) + j - i}" if m and j > i else ports[i])
        i = j + 1
    return out


def rtl_ports(path):
    """[(group, direction, width, name)] of the module in an .sv file whose name it bears; group is
    the comment line above a run of ports."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    m = re.search(rf"module\s+{re.escape(path.stem)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", path.read_text(), re.S)
    if not m:
        raise DatasheetError(f"{path}: no port list of module {path.stem}")
    out, group = [], ""
    for line in m.group(1).splitlines():
        c = re.match(r"\s*//\s*(.*)", line)
        if c:
            group = c.group(1)
            continue
        p = re.match(r"\s*(input|output|inout)\s+(?:logic|wire)?\s*(\[[^\]]+\])?\s*(\w+)", line)
        if p:
            out.append((group, p.group(1), p.group(2) or "", p.group(3)))
    if not out:
        raise DatasheetError(f"{path}: module {path.stem} has no ports")
    return out


def reg_fields(path):
    """{field: (address, register, bits, access, reset, text)} from the register map in the header
    comment of rtl/regs.sv, as scripts/regmap.py parses it (a field in two banks: its first register)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        regmap = REGMAP.parse(path.read_text())
    except ValueError as e:
        raise DatasheetError(f"{path}: {e}") from None
    out = {}
    for reg in regmap["registers"]:
        addr = f"0x{reg['addr']:02X}" + (f"+{reg['index']}" if reg["index"] else "")
        for f in reg["fields"]:
            out.setdefault(f["field"], (addr, reg["name"], f["bits"].strip("[]"), f["access"],
                                        f["reset_text"], f["what"]))
    return out


def readme_register_map(path):
    """The text between the README's register-map marker lines (HTML comments naming the register
    map, the second with 'end'), or None where there are none."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no README")
    lines = path.read_text().splitlines()
    marks = [i for i, l in enumerate(lines)
             if re.fullmatch(r"\s*<!--.*-->\s*", l) and re.search(r"regist|regmap|regs", l, re.I)]
    if not marks:
        return None
    end = re.compile(r"\bend\b", re.I)
    if len(marks) != 2 or not end.search(lines[marks[1]]) or end.search(lines[marks[0]]):
        raise DatasheetError(f"{path}: register-map markers at lines {[i + 1 for i in marks]} are not "
                             "one begin line and one end line")
    return "\n".join(lines[marks[0] + 1:marks[1]]).strip("\n")


# ---------------------------------------------------------------- writing

def fmt(v):
    if v is None:
        return "—"
    s = f"{v:.5g}"
    return "0" if s == "-0" else s


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    return f"at least {fmt(lo)}" if lo is not None else f"at most {fmt(hi)}"


def cell(s):
    return str(s).replace("|", "\\|")


def no_corner(r, benches):
    """True for a row of an RTL bench or of the logic's flow, which no process corner or wire load
    bears on."""
    bench = r["row"]["figure"].split(".")[0]
    return r["source"][0] in ("RTL", "layout flow of the logic") or "no_corners" in benches.get(bench, {})


def load_text(w):
    if w is None:
        return "—"
    return f"{w:.2f} fF" + (" (doubled)" if w > 0.2 else "")


PREAMBLE = """\
<!-- Generated by scripts/datasheet.py from the sign-off report of {label}; do not edit: regenerate. -->
# bytepodslice: datasheet

Generated by `scripts/datasheet.py` from the report of a sign-off run: {label}
(`report.json` of `signoff run signoff/bytepodslice.toml` and the `spec/values.csv` beside it).
Regenerate with `.venv/bin/python scripts/datasheet.py build/signoff/bytepodslice/report.json --run "LABEL" --out docs/datasheet.md`.
The figures are that run's; the pins, modes, register map and open parts are read from the project's
files (`spice/`, `rtl/`, the README, `signoff/pending`) when this file was generated.
"""


def _failed(item, rows):
    """A failed item's name, with the report's text where it is not a row (a row's own stands below)."""
    if any(r["row"]["name"] == item["name"] for r in rows):
        return item["name"]
    return f"{item['name']} ({item.get('text', '')})"


def recorded_table(rrows):
    """Markdown lines of one file of recorded runs: a row a figure (in the file's order, with its
    unit), a column a corner (in the order they first appear), each cell the figure's values there in
    the file's order ("void" for a run that gave none); then the runs the figures come from, each once,
    and every void with its run and reason."""
    corners, figs, cells, units = [], [], {}, {}
    for r in rrows:
        if r["corner"] not in corners:
            corners.append(r["corner"])
        if r["figure"] not in figs:
            figs.append(r["figure"])
        units.setdefault(r["figure"], r["unit"])
        cells.setdefault((r["figure"], r["corner"]), []).append(
            "void" if r["value"] is None else fmt(r["value"]))
    out = ["| figure | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for f in figs:
        out.append(f"| `{f}` | {cell(units[f])} | "
                   + " | ".join(" / ".join(cells.get((f, c), ["—"])) for c in corners) + " |")
    runs = []
    for r in rrows:
        if r["run"] not in runs:
            runs.append(r["run"])
    out.append("\nRuns: " + "; ".join(cell(x) for x in runs) + ".")
    voids = [r for r in rrows if r["value"] is None]
    if voids:
        out.append("\nVoid: " + "; ".join(f"`{r['figure']}` at {r['corner']} ({cell(r['run'])}): "
                                          f"{cell(r['note'])}" for r in voids) + ".")
    return out


def render(data, label, root=ROOT, readme=None):
    """The datasheet's Markdown text."""
    rep, corners, benches = data["report"], data["corners"], data["benches"]
    rows = data["rows"]
    o = [PREAMBLE.format(label=label)]
    failed = [it for it in rep["checks"]["spec"]["items"] if it["status"] == "fail"]
    other = [f"{g} {c['status']}" for g, c in rep["checks"].items()
             if g != "spec" and isinstance(c, dict) and c.get("status") == "fail"]
    o.append(f"The run's verdict: **SIGNOFF {rep['verdict']}**"
             + (f"; failed items of its spec check: {', '.join(_failed(it, rows) for it in failed)}"
                if failed else "")
             + (f"; other checks failed: {', '.join(other)}" if other else "") + "."
             + (f" Not run: {', '.join(map(str, rep['not_run']))}." if rep["not_run"] else " Every check ran.")
             + "\n")

    # where figures come from
    o.append("## Where each figure comes from\n")
    extracted = [n for n in rep["checks"]["spec"]["notes"]
                 if "extract" in n and "no layout extracted" not in n]
    if extracted:
        raise DatasheetError("the report names an extracted layout (" + "; ".join(extracted) + "): "
                             "scripts/datasheet.py says that no figure is from one, and must learn it")
    o.append("No figure here is from an extracted layout: no layout of the analog blocks is drawn on "
             "this kit (the run's report notes of each set of cells that it simulated: \"simulated "
             "from the SPICE netlist, with no layout extracted\"), so every transistor figure is a "
             "simulation of the schematic netlists (netlisted "
             "from xschem, with the SPICE levels above them) at the corner's models, with an estimated "
             "load on every local net (`wire_ff`: 0.15 fF, and 0.30 fF in the rows that double it). "
             "The sign-off tool's own values table labels every simulated figure \"schematic\" (the "
             "netlists it ran); this datasheet names the model's figures **model**, as the "
             "specification asks, by the bench that printed them:\n")
    used = sorted({r["row"]["figure"].split(".")[0] for r in rows})
    o.append("| bench | source | why | command in this configuration |")
    o.append("|---|---|---|---|")
    for b in used:
        src, why = BENCH_SOURCE[b]
        cfg = benches.get(b)
        cmd = (f"`{cfg.get('command') or cfg.get('deck')}`" if cfg else "no [[bench]] of this name yet")
        o.append(f"| `{b}` | {src} | {cell(why)} | {cell(cmd)} |")
    for fig, (src, why) in FIGURE_SOURCE.items():
        if any(r["row"]["figure"] == fig for r in rows):
            o.append(f"| `{fig}` (one figure) | {src} | {cell(why)} | the `{fig.split('.')[0]}` bench's |")
    o.append("")

    # supplies, corners and pins
    o.append("## Supplies, corners and pins\n")
    o.append("| corner | process | vdd = vddq (V) | temperature (°C) | res_scale | cap_scale | wire_ff (fF) |")
    o.append("|---|---|---|---|---|---|---|")
    for c in corners.values():
        p = c.get("params", {})
        o.append(f"| {c['name']} | {c.get('process', '')} | {fmt(c.get('vdd'))} | {fmt(c.get('temp'))} "
                 f"| {fmt(p.get('res_scale'))} | {fmt(p.get('cap_scale'))} | {fmt(p.get('wire_ff'))} |")
    o.append("\nThe corners are the specification's: supply 0.7 V ±5 % (`vdd` the core, `vddq` the "
             "driver, ODT and pad side, one value at each corner), the kit's three model corners, "
             "temperature from -40 to 125 °C, the IP's own resistors and capacitors spread ±20 % "
             "(res_scale, cap_scale; not the channels nor the external 240 ohm ZQ reference).\n")
    blocks = spice_pins(root / "spice")
    o.append("The SPICE levels (`spice/*.sp`, each file's own subcircuit; buses as `name0..N`):\n")
    o.append("| block | what | signal pins | supplies |")
    o.append("|---|---|---|---|")
    for name, what, ports in blocks:
        sup = [p for p in ports if p in ("vdd", "vddq", "vss")]
        sig = [p for p in ports if p not in sup]
        o.append(f"| `{name}` | {cell(what)} | {cell(' '.join(bus_names(sig)))} | {' '.join(sup)} |")
    o.append("")
    o.append("The byte's logic, `rtl/byte_top.sv` (8 DQ lanes and DQS; channel c of a bus of width W is "
             "bits [W*c + W-1 : W*c], DQ 0..7 and DQS 8):\n")
    o.append("| group | direction | width | port |")
    o.append("|---|---|---|---|")
    for group, d, w, name in rtl_ports(root / "rtl" / "byte_top.sv"):
        o.append(f"| {cell(group)} | {d} | {w or '1'} | `{name}` |")
    o.append("")

    # modes
    regs = reg_fields(root / "rtl" / "regs.sv")

    def field(f):
        if f not in regs:
            raise DatasheetError(f"rtl/regs.sv: no field {f} in its register map")
        addr, reg, bits, acc, reset, text = regs[f]
        return f"`{f}` ({reg} {addr} [{bits}], {acc}, reset {reset}): {text}"

    o.append("## Modes\n")
    o.append("| mode | settings | set by |")
    o.append("|---|---|---|")
    o.append("| channel | long (a board trace between two packages, 10 dB at 8 GHz) or short (package to "
             "package, 3 dB); one design serves both, each on codes trained for it | the channel's "
             "register settings below, chosen on the model; rows prbs_corners and prbs_short |")
    o.append(f"| driver impedance | 40 or 60 ohm, after ZQ | {cell(field('drive_sel'))} |")
    o.append(f"| on-die termination | 60 or 40 ohm to VDDQ, after ZQ | {cell(field('odt_sel'))} |")
    o.append(f"| FFE taps | pre- and post-cursor de-emphasis 0 to 6 dB, 1 dB steps, a share of the "
             f"calibrated slices | {cell(field('tap_pre'))}; {cell(field('tap_post'))} |")
    o.append(f"| receiver | Vref DAC code, DQS delay code | {cell(field('vref_code'))}; "
             f"{cell(field('dly_code'))} |")
    o.append(f"| PRBS | PRBS7, PRBS15 or PRBS31 generators and checkers, a lane each | "
             f"{cell(field('prbs_mode'))}; {cell(field('tx_prbs'))}; {cell(field('prbs_seed'))} |")
    o.append(f"| training | from reset: ZQ pull-up then pull-down search against the 240 ohm reference "
             f"(each twice, the comparator's inputs swapped), the ALU step to slice enables, then each "
             f"slicer's offset trim, then the read training: each DQ's DQS delay code and then its Vref "
             f"code scanned against its own PRBS checker, every DQ on its own code (per-bit deskew), and "
             f"the centre of each window that passed written into the selected bank (rtl/seq.sv; closed "
             f"on the logic bench's plant only: the waits before each Vref code do not settle the Vref "
             f"DAC's node as drawn, so on transistors the Vref scan would read its codes unsettled; the "
             f"lanes' figures are on the model's DQS and Vref codes, not the read training's); the word "
             f"alignment on the training word | "
             f"{cell(field('start'))}; {cell(field('rd_train'))}; {cell(field('busy'))}; {cell(field('done'))}; "
             f"{cell(field('error'))}; {cell(field('rd_open'))}; {cell(field('rd_wid'))}; "
             f"{cell(field('tx_train'))}; {cell(field('align'))} |")
    o.append("")

    # register map
    o.append("## Register map\n")
    rm = readme_register_map(readme or root / "README.md")
    if rm:
        o.append("Copied from the README's register map, which is generated from `rtl/regs.sv`:\n")
        o.append(re.sub(r"^(#+) ", r"#\1 ", rm, flags=re.M) + "\n")
    else:
        o.append("The register map is generated from `rtl/regs.sv` into the README's register map "
                 "section; it was not in the README when this datasheet was generated. The map is the "
                 "header comment of `rtl/regs.sv` (addresses, fields, widths, access and reset "
                 "values).\n")

    # figures
    o.append("## Figures\n")
    o.append("Each row of the specification's limits (and of the configuration) with its figure over "
             "corners: **typ** at tt, **min** and **max** over the corners that the row runs at "
             "(tt, ss, ff unless it names fewer), at each wire load that the row runs at; the corner "
             "of the min and max in brackets. *Run* is the bench and corners of the run named at the "
             "top.\n")
    o.append("| row | what | wire load | min | typ (tt) | max | limit | unit | status | source | run |")
    o.append("|---|---|---|---|---|---|---|---|---|---|---|")
    order = []
    for r in rows:
        if r["row"]["figure"] not in order:
            order.append(r["row"]["figure"])
    for fig in order:
        for r in (x for x in rows if x["row"]["figure"] == fig):
            row = r["row"]
            status = r["status"] + (" (pending)" if r["pending"] and r["status"] != "met" else "")
            head = f"| {row['name']} | {cell(row.get('about', ''))} "
            tail = f"| {cell(limit_text(row))} | {cell(row.get('unit', ''))} | {status} | {r['source'][0]} "
            bench = fig.split(".")[0]
            if not r["lines"]:
                o.append(head + "| — | not in this run | | " + tail + f"| `{bench}`: {cell(r['text'])} |")
                continue
            for ln in r["lines"]:
                if no_corner(r, benches):
                    run, load = f"`{bench}` (no process corner bears on it)", "—"
                else:
                    run = f"`{bench}` at {', '.join(ln['corners'])}" + (f" ({ln['at']})" if ln["at"] else "")
                    load = load_text(ln["wire_ff"])
                o.append(head + f"| {load} | {fmt(ln['min'])} ({ln['min_at']}) "
                         f"| {fmt(ln['typ'])} | {fmt(ln['max'])} ({ln['max_at']}) " + tail + f"| {run} |")
    o.append("")

    # energy, latency, training
    o.append("## Energy, latency and training time\n")
    by = {r["row"]["name"]: r for r in rows}

    def summary(r):
        if not r["lines"]:
            return f"{r['row']['name']}: not in this run"
        parts = []
        for ln in r["lines"]:
            val = fmt(ln["min"]) if ln["min"] == ln["max"] else f"{fmt(ln['min'])} to {fmt(ln['max'])}"
            if no_corner(r, benches):
                where = "(no process corner bears on it)"
            else:
                where = f"at {', '.join(ln['corners'])}, {load_text(ln['wire_ff'])}"
            parts.append(f"{val} {r['row'].get('unit', '')} {where}")
        return f"{r['row']['name']}: " + "; ".join(parts) + f" ({limit_text(r['row'])}; {r['source'][0]})"

    energy = [r for r in rows if r["row"]["figure"].split(".")[1].startswith("energy")]
    para = ["**Energy.** " + ("; ".join(summary(r) for r in energy) if energy else
                              "no row of this configuration gives the total energy") + "."]
    le = data.get("lane_energy") or {}
    if le:
        para.append("The report keeps the rows' figures only; the blocks' are in the table below.")
    else:
        para.append("Energy by block: **absent**. This run has no lane run folder with the lane bench's "
                    "energy by block (energy_*_pj_bit in its log), so TX, ODT, the receiver and the DQS "
                    "path are not told apart here; the rows above give their sum.")
    o.append(" ".join(para) + "\n")
    if le:
        runs = sorted(le)
        own = ", ".join(BLOCK_WORDS[b] for b in LANE.BYTE_OWN)
        shared = ", ".join(BLOCK_WORDS[b] for b in LANE.BYTE_SHARED)
        o.append("Energy by block, as each lane run of this run printed it in its own log (pJ/bit; the "
                 "lane's deck has one supply source a block, and the total is their sum). A DQ of the byte: "
                 "every DQ has a DQS delay code of its own (the register map), so its own DQS path, "
                 f"receiver included ({own}: the receiver, the divider and latch of the half-rate phases, "
                 "the four delay rails and the two XOR gates, on one supply source), is charged to it "
                 f"whole, and only the DQS pair's transmitter, drivers and ODT ({shared}) are shared over "
                 f"the byte's {LANE.DQ_PER_DQS} DQ:\n")
        o.append("| block | " + " | ".join(f"`{r}`" for r in runs) + " |")
        o.append("|---|" + "---|" * len(runs))
        for k, what in LANE_ENERGY:
            o.append(f"| {what} (`{k}`) | " + " | ".join(fmt(le[r][k]) for r in runs) + " |")
        o.append("")
    lat = [r for r in rows if "latency" in r["row"]["figure"]]
    para = ["**Latency.** " + ("; ".join(summary(r) for r in lat) if lat else "no row gives a latency") + "."]
    if not any("rx" in r["row"]["figure"] and r["row"].get("unit") == "ps" for r in lat):
        para.append("The receiver's latency in ps (pad to the demultiplexer's output) is **absent**: no row "
                 "gives it; the RX figure is the logic's, in word clocks.")
    o.append(" ".join(para) + "\n")
    tr = [r for r in rows if "train" in r["row"]["figure"]]
    o.append("**Training time.** " + ("; ".join(summary(r) for r in tr) if tr else
                                      "**absent**: no row gives it") + ".\n")

    # recorded runs beyond CI
    rec = data.get("recorded") or {}
    o.append("## Recorded runs beyond CI\n")
    if rec:
        o.append("Figures of make targets that CI does not run (each lane run is about half an hour of "
                 "CPU), as recorded in `docs/recorded/`, each with the run that made it; they are not "
                 "judged by the run named at the top. A `void` figure is a run that did not end or gave "
                 "no figure, with its reason.\n")
        for name, (how, rrows) in rec.items():
            o.append(f"`docs/recorded/{name}`: {cell(how)}\n")
            o.extend(recorded_table(rrows))
            o.append("")
    else:
        o.append("None: `docs/recorded/` holds no file of recorded runs.\n")

    # unmet and open
    o.append("## Unmet rows and open items\n")
    unmet = [r for r in rows if r["status"] in ("unmet", "missed (stretch)") or (r["pending"] and r["status"] != "met")]
    if unmet:
        o.append("| row | status | this run's figure | pending reason |")
        o.append("|---|---|---|---|")
        for r in unmet:
            fig = summary(r).split(": ", 1)[1] if r["lines"] else "not in this run"
            o.append(f"| {r['row']['name']} | {r['status']} | {cell(fig)} | {cell(r['pending'] or '—')} |")
    else:
        o.append("Every row of this run is met.")
    items = [k for k in data["pending"] if ":" not in k]
    if items:
        o.append("\nOpen parts in `signoff/pending` when this datasheet was generated (keys without a "
                 "row; their reasons are in that file): " + ", ".join(f"`{k}`" for k in items) + ".")
    o.append("")
    return "\n".join(o)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("report", help="build/signoff/NAME/report.json of a whole sign-off run")
    ap.add_argument("--run", required=True, help="names the run, e.g. \"the .ci/run of 469ae78 on a clean clone\"")
    ap.add_argument("--out", required=True, help="the Markdown file to write (docs/datasheet.md)")
    ap.add_argument("--config", default=str(ROOT / "signoff" / "bytepodslice.toml"))
    ap.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    ap.add_argument("--readme", default=str(ROOT / "README.md"))
    ap.add_argument("--recorded", default=str(ROOT / "docs" / "recorded"),
                    help="the folder of recorded runs beyond CI (*.csv)")
    a = ap.parse_args(argv)
    if not a.run.strip():
        ap.error("--run must name the run")
    try:
        data = collect(a.report, a.config, a.pending, recorded_dir=pathlib.Path(a.recorded))
        text = render(data, a.run.strip(), readme=pathlib.Path(a.readme))
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    pathlib.Path(a.out).write_text(text)
    print(f"datasheet: wrote {a.out} ({len(data['rows'])} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
