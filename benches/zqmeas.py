"""ZQ measurements shared by the zq and driver benches: the replica table on transistors and what is read from it.

replica_deck(header, netlist, codes, vdd)  the deck text of the replica measurement: spice/zq.sp's zq_rep with zq_pad
    and nd held at VDDQ/2 by their own sources (the instrument: the specification sets the impedance there), the 14
    code lines (zq_code0..6, pu_code0..6) driven by ctl_inv inverters (the logic's register outputs' stand-ins) from
    DC levels (0 or vdd volts; kit buffers there made each operating point start from gmin stepping on a singular
    matrix), and for each code c of `codes` two operating points: pass A zq_code = c, pu_code = 0 (pad current: the
    pull-up replica; node current: the pull-down replica on nd), pass B zq_code = 0, pu_code = c (node current: the
    pull-up copy on nd). Each point prints one line "ZQROW pass c vddq i(vpad) i(vnd)"; the last line is
    "ZQ_TABLE_DONE".
parse_rows(text, codes)  {"vddq": V, "pu": {c: A}, "pu_copy": {...}, "pd": {...}}: the leg currents, positive, from
    those lines (pull-up: into the pad or node source; pull-down: out of the node source). Raises on a missing or
    doubled row, a missing end line, a current of the wrong sign or a value that is not finite.
full_table(cur)  {"pu", "pu_copy", "pd": [128 ohm]} from the currents at the seven one-bit codes 1, 2, 4, ..., 64.
    With the pad and the node held at VDDQ/2 by a source, each bit's legs (their own gates, their own resistors to the
    held node) carry the same current whatever the other bits: the current at code c is the sum over its set bits, so
    R(c) = (VDDQ / 2) / sum(I(2^b)); code 0 (every leg off) is 1e9, as the plant's interface has it.
    sum_check(cur, table) gives the worst relative difference at the other measured codes (the sum against the
    operating point of the whole code).
plant_tables(tab)  the plant's pu_rep_ohm and pd_rep_ohm (logic/run.py) from full_table's result.
crossing(r, ref)  the code pair (lo, lo + 1) between which a resistance table falls through ref (r[lo] > ref >= r[lo+1]),
    and the code whose resistance is nearest ref. Raises when ref is outside the table or the table rises through it.
"""
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
BITS = 7


def code_lines(prefix):
    return [f"{prefix}{b}" for b in range(BITS)]


def replica_deck(header, netlist, codes, vdd):
    codes = [int(c) for c in codes]
    vdd = float(vdd)
    if not 0.5 < vdd < 1.0:
        raise ValueError(f"replica_deck: vdd out of range: {vdd}")
    if not codes or any(not 0 <= c < 2 ** BITS for c in codes) or len(set(codes)) != len(codes):
        raise ValueError(f"replica_deck: codes must be distinct 0..127: {codes}")
    out = ["* ZQ replica table (written by benches/zqmeas.py)",
           f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice" / "zq.sp"}"',
           ".option abstol=1e-11 klu",
           "vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}"]
    for side in ("zq", "pu"):
        for b in range(BITS):
            out += [f"v{side}{b} s{side}{b} 0 {vdd:.6g}",
                    f"xb{side}{b} s{side}{b} {side}_code{b} vdd 0 ctl_inv mo=1",
                    f"cw{side}{b} {side}_code{b} 0 {{wire_ff*cap_scale*1f}}"]
    out += ["vpad zq_pad 0 {vdd/2}", "vnd nd 0 {vdd/2}",
            "xrep zq_pad nd " + " ".join(code_lines("zq_code")) + " " + " ".join(code_lines("pu_code"))
            + " vdd vddq 0 zq_rep",
            ".control"]
    for c in codes:
        for pas, (zq, pu) in (("A", (c, 0)), ("B", (0, c))):
            for side, val in (("zq", zq), ("pu", pu)):
                for b in range(BITS):
                    lev = "0" if (val >> b) & 1 else f"{vdd:.6g}"
                    out.append(f"alter v{side}{b} = {lev}")
            out += ["op", "let ip = i(vpad)", "let inn = i(vnd)", "let vq = v(vddq)",
                    f'echo "ZQROW {pas} {c} $&vq $&ip $&inn"']
    out += ['echo "ZQ_TABLE_DONE"', "quit", ".endc", ".end", ""]
    return "\n".join(out)


def _num(s):
    v = float(s)
    if not math.isfinite(v):
        raise ValueError(f"not a finite number: {s!r}")
    return v


def parse_rows(text, codes):
    codes = [int(c) for c in codes]
    rows = {}
    done = False
    for line in text.splitlines():
        f = line.split()
        if f[:1] == ["ZQROW"]:
            if len(f) != 6 or f[1] not in ("A", "B"):
                raise ValueError(f"replica table: a row that does not parse: {line!r}")
            key = (f[1], int(f[2]))
            if key in rows:
                raise ValueError(f"replica table: row {key} printed twice")
            rows[key] = tuple(_num(x) for x in f[3:])
        elif f[:1] == ["ZQ_TABLE_DONE"]:
            done = True
    if not done:
        raise ValueError("replica table: the run did not reach its end line")
    cur = {"vddq": None, "pu": {}, "pu_copy": {}, "pd": {}}
    for c in codes:
        if ("A", c) not in rows or ("B", c) not in rows:
            raise ValueError(f"replica table: code {c} is missing")
        vq, ip, inn = rows[("A", c)]
        vq_b, _, inn_b = rows[("B", c)]
        if not 0.5 < vq < 1.0 or abs(vq_b - vq) > 1e-9:
            raise ValueError(f"replica table: code {c}: VDDQ read {vq}, {vq_b}")
        cur["vddq"] = vq
        if c > 0 and (ip <= 0 or inn >= 0 or inn_b <= 0):
            raise ValueError(f"replica table: code {c}: a current of the wrong sign ({ip}, {inn}, {inn_b})")
        cur["pu"][c], cur["pd"][c], cur["pu_copy"][c] = ip, -inn, inn_b
    if len(rows) != 2 * len(codes):
        raise ValueError(f"replica table: {len(rows)} rows for {len(codes)} codes")
    return cur


ONE_BIT = [1 << b for b in range(BITS)]


def full_table(cur):
    vq = cur["vddq"]
    if vq is None:
        raise ValueError("full_table: no VDDQ")
    out = {}
    for side in ("pu", "pu_copy", "pd"):
        i = cur[side]
        missing = [c for c in ONE_BIT if c not in i]
        if missing:
            raise ValueError(f"full_table: {side}: one-bit codes missing: {missing}")
        if any(i[c] <= 0 for c in ONE_BIT):
            raise ValueError(f"full_table: {side}: a one-bit code with no current")
        r = [1e9]
        for c in range(1, 2 ** BITS):
            r.append((vq / 2) / sum(i[1 << b] for b in range(BITS) if (c >> b) & 1))
        out[side] = r
    return out


def sum_check(cur, table):
    """Worst |R(sum) / R(measured) - 1| over the measured codes that are not one-bit codes (0 when there are none)."""
    vq = cur["vddq"]
    worst = 0.0
    for side in ("pu", "pu_copy", "pd"):
        for c, i in cur[side].items():
            if c == 0 or c in ONE_BIT:
                continue
            worst = max(worst, abs(table[side][c] / ((vq / 2) / i) - 1))
    return worst


def plant_tables(tab):
    out = {}
    for side in ("pu", "pd"):
        t = tab[side]
        if len(t) != 2 ** BITS or any(not math.isfinite(v) or v <= 0 for v in t):
            raise ValueError(f"plant_tables: the {side} table must hold 128 positive resistances")
        out[f"{side}_rep_ohm"] = [1e9] + [float(v) for v in t[1:]]
    return out


def crossing(r, ref):
    """(lo, nearest): r is a dict or list of resistance by code, decreasing where it crosses ref."""
    items = sorted(r.items()) if isinstance(r, dict) else list(enumerate(r))
    codes = [c for c, _ in items]
    vals = [float(v) for _, v in items]
    if any(not math.isfinite(v) for v in vals):
        raise ValueError("crossing: a resistance that is not finite")
    for (c0, v0), (c1, v1) in zip(zip(codes, vals), zip(codes[1:], vals[1:])):
        if c1 != c0 + 1:
            continue
        if v0 > ref >= v1:
            return c0, (c0 if abs(v0 - ref) < abs(v1 - ref) else c1)
        if v0 <= ref < v1:
            raise ValueError(f"crossing: the table rises through {ref} between codes {c0} and {c1}")
    raise ValueError(f"crossing: {ref} ohm is not crossed between adjacent codes of the table")


# ---- The ZQ comparator's offset, with the byte's fixed-seed mismatch

#: the ramp: inp from VDDQ/2 - CMP_SPAN to VDDQ/2 + CMP_SPAN and back, CMP_STEPS clocks (1 ns each) a way
CMP_SPAN_MV = 30.0
CMP_STEPS = 240
CMP_T0_NS = 1.5


def cmp_offset_deck(header, netlist, copies_text, cell):
    """The deck text of the comparator's offset run: `cell` (zq_cmp or a mismatched copy, whose SPICE
    text is `copies_text`) at the ZQ level's levels and loads, as benches/zq_cmp_tb.sp's run 1 sets them
    (inn from the 5k / 5k divider of VDDQ with its 200 fF, inp from the ramp behind 120 ohm, ck at 1 GHz
    through 100 ohm, q into a kit INVx1_ASAP7_75t_R, the wire load on every net made here), with a
    ramp of +-CMP_SPAN_MV in CMP_STEPS clocks each way. Each clock k (rising ck at k ns, k = 2 ..
    2 CMP_STEPS + 1) prints "CMPREAD k q d": q 0.8 ns after the edge, d = v(inp) - v(inn) 10 ps before
    it; the last line is "CMP_OFFSET_DONE"."""
    if not isinstance(cell, str) or not cell.startswith("zq_cmp"):
        raise ValueError(f"cmp_offset_deck: not a zq_cmp cell: {cell!r}")
    span = CMP_SPAN_MV * 1e-3
    t_top = CMP_T0_NS + CMP_STEPS
    t_end = t_top + CMP_STEPS
    kmax = 2 * CMP_STEPS + 1
    return "\n".join([
        "* zq_cmp offset with the fixed-seed mismatch (written by benches/zqmeas.py)",
        f'.include "{header}"', f'.include "{netlist}"', copies_text,
        ".option method=gear maxord=2", ".option abstol=1e-11 klu",
        "vdd vdd 0 pwl(0 0 50p {vdd})", "vddq vddq 0 pwl(0 0 50p {vdd})",
        "vck ckin 0 pulse(0 {vdd} 1n 20p 20p 480p 1n)", "rck ckin ck 100", "cck ck 0 {wire_ff*cap_scale*1f}",
        "rr1 vddq vref {5k*res_scale}", "rr2 vref 0 {5k*res_scale}", "crf vref 0 {200f*cap_scale}",
        "cwr vref 0 {wire_ff*cap_scale*1f}",
        f"vramp inr 0 pwl(0 0 50p {{vdd/2 - {span:.6g}}} {CMP_T0_NS:g}n {{vdd/2 - {span:.6g}}} "
        f"{t_top:g}n {{vdd/2 + {span:.6g}}} {t_end:g}n {{vdd/2 - {span:.6g}}})",
        "rin inr inp 120", "cwi inp 0 {wire_ff*cap_scale*1f}",
        f"xc inp vref ck q vdd 0 {cell}",
        "xld 0 vdd q qn INVx1_ASAP7_75t_R", "cwq q 0 {wire_ff*cap_scale*1f}", "cwqn qn 0 {wire_ff*cap_scale*1f}",
        ".control", f"tran 1p {t_end + 0.5:g}n 0 4p uic",
        "let tlast = time[length(time) - 1]",
        f"if tlast lt {(t_end + 0.5) * 0.999:.4f}e-9", 'echo "zq_cmp offset: the transient stopped early"', "quit",
        "end",
        "let vd = v(inp) - v(vref)", "let k = 2", f"while k le {kmax}",
        "let tq = k * 1e-9 + 0.8e-9", "let ts = k * 1e-9 - 10e-12",
        "meas tran qk find v(q) at=$&tq", "meas tran dk find vd at=$&ts",
        'echo "CMPREAD $&k $&qk $&dk"', "let k = k + 1", "end",
        'echo "CMP_OFFSET_DONE"', "quit", ".endc", ".end", ""])


def cmp_offset(text, vdd):
    """(offset_mv, hyst_mv) from the offset run's output: up = d at the first clock of the rising ramp
    (k <= CMP_STEPS + 1) whose decision is 1 after a decision 0, dn = d at the first clock of the
    falling ramp whose decision is 0 after a 1; offset = (up + dn) / 2 (positive: q = 1 needs inp that
    much above inn), hyst = up - dn. Raises ValueError on a missing end line, a missing, doubled or
    unparsed read, a value that is not finite, or a ramp on which the decision does not change (the
    offset beyond +-CMP_SPAN_MV, or q stuck)."""
    if "CMP_OFFSET_DONE" not in text:
        raise ValueError("cmp_offset: the run did not end (no CMP_OFFSET_DONE)")
    kmax = 2 * CMP_STEPS + 1
    reads = {}
    for line in text.splitlines():
        f = line.split()
        if f[:1] != ["CMPREAD"]:
            continue
        if len(f) != 4:
            raise ValueError(f"cmp_offset: a read that does not parse: {line!r}")
        k, q, d = int(f[1]), _num(f[2]), _num(f[3])
        if k in reads:
            raise ValueError(f"cmp_offset: clock {k} read twice")
        reads[k] = (q, d)
    if sorted(reads) != list(range(2, kmax + 1)):
        raise ValueError(f"cmp_offset: {len(reads)} reads of clocks 2..{kmax}")
    half = float(vdd) / 2
    up = dn = None
    prev = None
    for k in range(2, kmax + 1):
        q, d = reads[k]
        b = q > half
        if k <= CMP_STEPS + 1:
            if up is None and prev is False and b:
                up = d
        elif dn is None and prev is True and not b:
            dn = d
        prev = b
    if up is None or dn is None:
        raise ValueError(f"cmp_offset: no decision change on a ramp of +-{CMP_SPAN_MV:g} mV (up {up}, dn {dn})")
    return 1e3 * (up + dn) / 2, 1e3 * (up - dn)
