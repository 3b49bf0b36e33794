"""The TX latency's measurement (the control block of benches/tx_tb.sp, rows tx_latency and
tx_latency_wire2x) run by ngspice on a small synthetic deck of ideal PWL sources whose edges are
known: the deck's own control block, taken from benches/tx_tb.sp as it stands, and its output read
by the bench's own reader (benches/tx_bench.py read_figures).

The synthetic deck is no bench of the IP: it holds only the nets the control block reads, each an
ideal source. c8 (an inner net of an instance xser) toggles every UI; dm carries the deck's stream (its
`compose pat` line) UI by UI, launched MUX ps after each c8 crossing; dm_a (an inner net of xtx) follows dm
BUF ps later; gn5 and gp5 (inner nets of xtx) are its complement PRE ps after dm_a; pad_tx ramps linearly
between two flat levels, crossing their middle a known latency after the launching c8 crossing,
edge by edge. Resistors on vdd, vddq and vddqr draw known currents. The figures then have known
answers: the largest latency, the largest of each direction, the mean, each part of the split, the
settled levels and the energies a bit.
"""
import pathlib
import re
import shutil
import subprocess

import pytest

import tx_bench as tb

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI = 62.5            # ps
VDD = 0.7
VHI, VLO = 0.6, 0.2  # the pad's plateaus
PAD_RAMP = 20.0      # ps, the pad's linear edge (its middle at the crossing)
EDGE = 10.0          # ps, every other source's linear edge
TR8 = 1030.0         # ps, c8's first rising 50 % crossing after 1 ns
SHIFT = 4            # dm's UI j carries stream bit j + SHIFT
S0 = 16              # the first compared stream bit (the deck's s0)
NB = 48              # compared bits (the deck's nb)
NJ = 72              # UIs drawn on dm and the pad (the deck samples 64)
T_STOP = 5220.0      # ps, the deck's transient
R_VDD, R_VDDQ, R_VDDQR = 700.0, 350.0, 1400.0
# the parts of the latency on each direction (ps): mux (c8 to dm), buf (dm to dm_a), pre (dm_a to gn5
# falling for a rising pad, to gp5 rising for a falling one); drv is the rest
PARTS = {1: (12.0, 9.0, 10.0), 0: (13.0, 8.0, 12.0)}


def control_block():
    text = (ROOT / "benches" / "tx_tb.sp").read_text()
    m = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert m, "tx_tb.sp has no control block"
    return m.group(0)


def pattern():
    """The deck's pat vector: pat[0] is stream bit S0 - 1, pat[k + 1] stream bit S0 + k."""
    m = re.search(r"(?m)^compose pat values ([01 ]+)$", control_block())
    assert m, "tx_tb.sp's control block has no compose pat line"
    return [int(x) for x in m.group(1).split()]


def stream():
    """Stream bits 0 .. NJ + SHIFT: zeros around the deck's pattern."""
    pat = pattern()
    return [pat[s - (S0 - 1)] if S0 - 1 <= s < S0 + NB else 0 for s in range(NJ + SHIFT + 1)]


def compared_edges():
    """[(k, rising)] for every compared UI k whose bit differs from the one before."""
    pat = pattern()
    return [(k, pat[k + 1] == 1) for k in range(NB) if pat[k + 1] != pat[k]]


def pwl(points):
    body = " ".join(f"{t:.4f}p {v:.6g}" for t, v in points)
    return "pwl(" + body + ")"


def wrap(line):
    """A SPICE line broken into continuation lines of at most about 200 characters."""
    out, cur = [], ""
    for w in line.split(" "):
        if len(cur) + len(w) > 200:
            out.append(cur)
            cur = "+"
        cur = f"{cur} {w}" if cur else w
    out.append(cur)
    return "\n".join(out)


def steps(t_mid, v0, v1, width, levels0):
    """PWL points of a signal at levels0 stepping to v1 and back at the (time, level) list t_mid."""
    pts = [(0.0, levels0)]
    cur = levels0
    for t, v in t_mid:
        if v == cur:
            continue
        pts += [(t - width / 2, cur), (t + width / 2, v)]
        cur = v
    pts.append((T_STOP + 100.0, cur))
    return pts


def synthetic_deck(lat, drop_pad_edge=None, drop_c8_after=None):
    """The deck text: `lat` maps each compared edge's k to its latency (ps); every other transition
    of the pad takes 70 ps. drop_pad_edge: a compared k whose pad transition is left out (the pad
    holds its level); drop_c8_after: c8 stops toggling after that time (ps)."""
    s = stream()
    bit = [s[j + SHIFT] for j in range(NJ)]
    te = [TR8 + j * UI for j in range(NJ)]
    # c8 from well before 1 ns: crossings every UI, rising at TR8
    c8 = []
    j = -16
    while TR8 + j * UI < T_STOP:
        t = TR8 + j * UI
        if drop_c8_after is not None and t > drop_c8_after:
            break
        c8.append((t, VDD if j % 2 == 0 else 0.0))
        j += 1
    c8_pts = steps(c8, 0.0, VDD, EDGE, 0.0 if c8[0][1] > 0 else VDD)
    dm, dma, gb, pad = [], [], [], []
    for j in range(NJ):
        if j > 0 and bit[j] == bit[j - 1]:
            continue
        rising = bit[j] == 1
        mux, buf, pre = PARTS[int(rising)]
        dm.append((te[j] + mux, VDD * bit[j]))
        dma.append((te[j] + mux + buf, VDD * bit[j]))
        gb.append((te[j] + mux + buf + pre, VDD * (1 - bit[j])))
        k = j + SHIFT - S0
        if j == 0:
            continue
        if 0 <= k < NB:
            if k == drop_pad_edge:
                continue
            pad.append((te[j] + lat[k], VHI if rising else VLO))
        else:
            pad.append((te[j] + 70.0, VHI if rising else VLO))
    lv0 = VHI if bit[0] else VLO
    lines = [
        "synthetic deck for the tx control block (ideal sources with known edges)",
        ".subckt synser dum",
        wrap("vc8 c8 0 " + pwl(c8_pts)),
        "rc8 c8 0 1meg",
        "rdum dum 0 1meg",
        ".ends",
        ".subckt syntx dum",
        wrap("vdma dm_a 0 " + pwl(steps(dma, 0, VDD, EDGE, VDD * bit[0]))),
        wrap("vgn5 gn5 0 " + pwl(steps(gb, 0, VDD, EDGE, VDD * (1 - bit[0])))),
        wrap("vgp5 gp5 0 " + pwl(steps(gb, 0, VDD, EDGE, VDD * (1 - bit[0])))),
        "rdma dm_a 0 1meg",
        "rgn5 gn5 0 1meg",
        "rgp5 gp5 0 1meg",
        "rdum dum 0 1meg",
        ".ends",
        "xser dser synser",
        "xtx dtx syntx",
        f"vdd vdd 0 {VDD}",
        f"vddq vddq 0 {VDD}",
        f"vddqr vddqr 0 {VDD}",
        f"rvdd vdd 0 {R_VDD}",
        f"rvddq vddq 0 {R_VDDQ}",
        f"rvddqr vddqr 0 {R_VDDQR}",
        wrap("vdm dm 0 " + pwl(steps(dm, 0, VDD, EDGE, VDD * bit[0]))),
        wrap("vpad pad_tx 0 " + pwl(steps(pad, VLO, VHI, PAD_RAMP, lv0))),
        "rdm dm 0 1meg",
        "rpad pad_tx 0 1meg",
        control_block().rstrip("\n"),
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(tmp_path, text):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "syn.sp").write_text(text)
    r = subprocess.run([exe, "-b", "syn.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout + r.stderr


def latencies(worst_rising, base=0.0):
    """Unequal latencies (ps) on the compared edges: rising 62 .. 72, falling 66 .. 78, with one
    edge in the middle of the stream raised to 81 ps: a rising one (worst_rising) or a falling one;
    each moved by `base` (-25 ps: every latency under one UI, so that a latency timed from the c8
    edge one UI early still gives figures, one UI too large)."""
    edges = compared_edges()
    lat = {}
    for i, (k, rising) in enumerate(edges):
        lat[k] = base + (62.0 if rising else 66.0) + (i * 7 % 11) * (1.0 if rising else 1.2)
    mids = [k for k, r in edges[6:-6] if r == worst_rising]
    lat[mids[1]] = base + 81.0
    return lat


def test_the_synthetic_stream_has_the_decks_edges():
    edges = compared_edges()
    assert len(edges) == 21 and sum(r for _, r in edges) == 11


@pytest.mark.parametrize("base", [0.0, -25.0])
@pytest.mark.parametrize("worst_rising", [False, True])
def test_tx_control_block_measures_known_latencies(tmp_path, worst_rising, base):
    """The worst latency is the largest over every edge (81 ps or 56 ps, on a falling edge or on a
    rising one), timed from the launching c8 crossing (not one UI earlier); each direction's worst,
    the mean, the split's parts, the levels and the energies are the deck's known ones."""
    lat = latencies(worst_rising, base)
    out = run(tmp_path, synthetic_deck(lat))
    f = tb.read_figures(out)
    edges = compared_edges()
    rise = [lat[k] for k, r in edges if r]
    fall = [lat[k] for k, r in edges if not r]
    assert f["edges"] == 21 and f["edges_rise"] == 11
    assert f["latency_ps"] == pytest.approx(81.0 + base, abs=0.02)
    assert f["latency_ps"] == pytest.approx(max(lat.values()), abs=0.02)
    assert min(lat.values()) < 70.0 + base                    # the least edge is far from the worst
    assert f["latency_rise_ps"] == pytest.approx(max(rise), abs=0.02)
    assert f["latency_fall_ps"] == pytest.approx(max(fall), abs=0.02)
    assert (f["latency_rise_ps"] > f["latency_fall_ps"]) == worst_rising
    assert f["latency_mean_ps"] == pytest.approx(sum(lat.values()) / 21, abs=0.02)
    for d, s in ((1, "r"), (0, "f")):
        mux, buf, pre = PARTS[d]
        lats = rise if d else fall
        assert f[f"split_mux_{s}_ps"] == pytest.approx(mux, abs=0.02)
        assert f[f"split_buf_{s}_ps"] == pytest.approx(buf, abs=0.02)
        assert f[f"split_pre_{s}_ps"] == pytest.approx(pre, abs=0.02)
        assert f[f"split_drv_{s}_ps"] == pytest.approx(sum(lats) / len(lats) - mux - buf - pre, abs=0.02)
    assert f["vhi_settled"] == pytest.approx(VHI, abs=1e-6)
    assert f["vlo_settled"] == pytest.approx(VLO, abs=1e-6)
    assert f["vmid"] == pytest.approx(0.5 * (VHI + VLO), abs=1e-6)
    # a resistor R on a supply: V^2 / R over a UI a bit, in fJ
    for key, r in (("e_core_fj_bit", R_VDD), ("e_drv_fj_bit", R_VDDQ), ("e_odt_fj_bit", R_VDDQR)):
        assert f[key] == pytest.approx(1e15 * VDD ** 2 / r * UI * 1e-12, rel=1e-3)
    assert f["e_tx_fj_bit"] == pytest.approx(f["e_core_fj_bit"] + f["e_drv_fj_bit"], rel=1e-9)


def test_tx_control_block_voids_a_run_with_a_missing_pad_edge(tmp_path):
    """A compared edge whose pad never moves: the run is void and the reader refuses it."""
    lat = latencies(False)
    k = compared_edges()[10][0]
    out = run(tmp_path, synthetic_deck(lat, drop_pad_edge=k))
    with pytest.raises(ValueError, match="void"):
        tb.read_figures(out)


def test_tx_control_block_voids_a_run_whose_clock_stops(tmp_path):
    """c8 stops half way through the compared bits: the run is void and the reader refuses it."""
    lat = latencies(False)
    out = run(tmp_path, synthetic_deck(lat, drop_c8_after=TR8 + 40 * UI))
    with pytest.raises(ValueError, match="void"):
        tb.read_figures(out)
