"""benches/slicer_bench.py's measurement code: the trim model, the search's brackets, the trim nets."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import slicer_bench as sb  # noqa: E402
import printed  # noqa: E402


def test_transfer_interpolates_and_is_zero_at_code_0():
    codes = [-31, -1, 0, 1, 31]
    # 3 mV a code, 5 mV systematic offset: the model is the transfer without the offset
    off = [5 + 3 * c for c in codes]
    tr = sb.transfer(codes, off)
    assert len(tr) == 63
    assert tr[31] == 0
    assert tr[31 + 31] == pytest.approx(93) and tr[0] == pytest.approx(-93)
    assert tr[31 + 17] == pytest.approx(51)         # interpolated between 1 and 31
    # the sign is kept: a transfer that falls with the code stays falling (opposite polarity)
    tr2 = sb.transfer(codes, [-o for o in off])
    assert tr2[62] == pytest.approx(-93) and tr2[0] == pytest.approx(93)


def test_transfer_refuses_missing_ends_or_bad_values():
    with pytest.raises(ValueError):
        sb.transfer([-31, 1, 31], [0, 1, 2])                # no code 0
    with pytest.raises(ValueError):
        sb.transfer([-30, 0, 31], [0, 1, 2])                # no code -31
    with pytest.raises(ValueError):
        sb.transfer([-31, 0, 31], [0, float("nan"), 2])
    with pytest.raises(ValueError):
        sb.transfer([0, -31, 31], [0, 1, 2])                # not rising


def test_bisect_window_middle_and_window_ends():
    assert sb.bisect_window(2.5, 3.0, -160, 160) == pytest.approx(2.75)
    with pytest.raises(ValueError):
        sb.bisect_window(-160, -159.4, -160, 160)           # stuck at the low end
    with pytest.raises(ValueError):
        sb.bisect_window(159.4, 160, -160, 160)             # stuck at the high end
    with pytest.raises(ValueError):
        sb.bisect_window(3.0, 2.5, -160, 160)               # garbled bracket
    # a window of its own around a prediction (the after-trim pass)
    assert sb.bisect_window(-41.0, -40.8, -60, -20) == pytest.approx(-40.9)


def test_trim_nets_sign_magnitude():
    assert sb.trim_nets(0) == ["lo"] * 6
    assert sb.trim_nets(5) == ["hi", "lo", "hi", "lo", "lo", "lo"]
    assert sb.trim_nets(-5) == ["hi", "lo", "hi", "lo", "lo", "hi"]
    assert sb.trim_nets(-31) == ["hi"] * 6
    assert sb.trim_nets(31) == ["hi"] * 5 + ["lo"]
    for bad in (32, -32):
        with pytest.raises(ValueError):
            sb.trim_nets(bad)


def test_deck_has_one_slicer_input_clock_and_load_each():
    insts = [("a", "sa_slicer", 0), ("b", "sa_slicer_s1", -7)]
    d = sb.deck("t", insts, [-10, -20], [10, 20], 3, "h.sp", "n.sp", "* copies")
    lines = d.splitlines()
    for k, (_, sub, code) in enumerate(insts):
        xs = [l for l in lines if l.startswith(f"xs{k} ")]
        assert len(xs) == 1 and xs[0].split()[-1] == sub
        assert xs[0].split()[4:10] == [f"{x}{k}" for x in sb.trim_nets(code)]
        # its own tie cells, started at their rails, for its trims, dly_cell select and latch clocks
        assert f"xth{k} 0 vdd hi{k} TIEHIx1_ASAP7_75t_R" in lines and f"xtl{k} 0 vdd lo{k} TIELOx1_ASAP7_75t_R" in lines
        assert f"v(hi{k})={{vdd}}" in d and f"v(lo{k})=0" in d
        assert f"xck{k} cks ck{k} lo{k} vdd 0 dly_cell w=4 c=4" in lines
        assert f"xla{k} q{k} hi{k} lo{k} la{k} vdd 0 ser_latch" in lines
        assert f"xlb{k} q{k} lo{k} hi{k} lb{k} vdd 0 ser_latch" in lines
        assert sum(l.startswith(f"xck{k} cks ck{k} ") for l in lines) == 1
        assert sum(l.startswith(f"xla{k} q{k} ") or l.startswith(f"xlb{k} q{k} ") for l in lines) == 2
        assert f"ri{k} si{k} pad{k} 40" in lines
        # the receiver's calibration switch in mission (cal on lo), and rx_dq's other slicer on the same
        # inputs, clocked by the complement through its own dly_cell
        assert f"xcal{k} pad{k} inn{k} lo{k} inp{k} vdd 0 rx_cal" in lines
        assert f"xs{k} inp{k} inn{k} ck{k} " in xs[0] + " "
        assert f"xp{k} inp{k} inn{k} ckp{k} " + " ".join([f"lo{k}"] * 6) + f" qp{k} qbp{k} vdd 0 sa_slicer" in lines
        assert f"xckp{k} cksb ckp{k} lo{k} vdd 0 dly_cell w=4 c=4" in lines
        assert f"v(pad{k})=" in d and not any(l.startswith(f"cw_inp{k} ") for l in lines)
        # the level of each iteration is set on the slicer's own source, from its own bracket
        assert f"let v = vcm_c + (Plo[{k}]+Phi[{k}])/2*1e-3" in lines
        assert sum(l.startswith(f"alter @vi{k}[pwl] = [ 0 $&vs $&ts1 $&vs $&ts2 $&v ]") for l in lines) == 1
        # every transient checks the decision 0 before edge 2 and a settled q at the reading
        assert sum(f"find v(q{k}) at=$&tq0" in l for l in lines) == 1
        assert sum(f"find v(q{k}) at=$&tr" in l for l in lines) == 1
    assert "let Plo[1] = -20.000000" in lines and "let Phi[1] = 20.000000" in lines
    assert any(l.startswith("while Pit[0] < 3") for l in lines)
    assert "reset" not in lines and not any("alterparam lv" in l for l in lines)
    assert not any(l.startswith("xth ") or l.startswith("xtl ") for l in lines)   # no shared tie cell


@pytest.mark.parametrize("edge", [2, 3])
def test_deck_measures_its_clock_or_takes_the_given_edges(monkeypatch, edge):
    monkeypatch.setattr(sb, "DECIDE_EDGE", edge)
    insts = [("a", "sa_slicer", 0)]
    first = sb.deck("t", insts, [-10], [10], 3, "h.sp", "n.sp", "*").splitlines()
    trans = [l for l in first if l.startswith("tran ")]
    # the clock transient up to edge DECIDE_EDGE, then one transient a bisection step, stopped just
    # after the reading, T_READ after that edge
    assert trans[0] == f"tran {sb.T_STEP} {(edge - 1) * 125 + 90}p 0 {sb.T_MAX} uic" and len(trans) == 2
    assert trans[1] == f"tran {sb.T_STEP} $&tsp 0 {sb.T_MAX} uic"
    assert f"let Ptstop[0] = tl + {sb.T_READ} + {sb.T_EDGE_TOL} + 1e-12" in first
    assert f"let tl = Ptk[{edge - 1}]" in first and f"let tp = Ptk[{edge - 2}]" in first
    assert "let tsw_v = tp + 40e-12" in first      # the input moves 40 ps after the edge before
    assert sum("meas tran tk when v(ck0)" in l for l in first) == edge
    given_edges = tuple(3.85e-11 + 125e-12 * e for e in range(edge))
    given = sb.deck("t", insts, [-10], [10], 3, "h.sp", "n.sp", "*", edges=given_edges).splitlines()
    assert [l for l in given if l.startswith("tran ")] == [trans[1]]
    assert "let Ptk[0] = 3.850000e-11" in given and f"let Ptk[{edge - 1}] = {given_edges[-1]:.6e}" in given
    assert not any("meas tran tk when" in l for l in given)
    for lines in (first, given):
        # each transient's own edges are compared with the ones its input and stop were placed by,
        # and q is read at its own edge, the decision 0 just before it
        assert f"meas tran tkl when v(ck0)=$&Pvh rise={edge}" in lines
        assert any(l.startswith("if (tk1 < 0) | (tkl < 0) | (abs(tk1 - ta) >") for l in lines)
        assert f"let tr = tkl + {sb.T_READ}" in lines and f"let tq0 = tkl - {sb.T_PRE}" in lines
    for bad in (given_edges[::-1], given_edges[:-1], given_edges + (1e-9,), (0.0,) + given_edges[1:]):
        with pytest.raises(ValueError):
            sb.deck("t", insts, [-10], [10], 3, "h.sp", "n.sp", "*", edges=bad)


EDGES = (3.85437e-11, 1.6346e-10, 2.88434e-10)


def fake_log(results, errors=0, clock="", end=True, unsettled=0, high="6.251000e+01"):
    clock = " ".join(f"{t:.6E}" for t in EDGES[:sb.DECIDE_EDGE]) if clock == "" else clock
    lines = ["Circuit: * slicer bench", f"CLOCK_HIGH {high}" if high else "",
             f"CLOCK {clock}" if clock else "", f"errors: {errors}",
             f"unsettled: {unsettled}" if unsettled is not None else ""]
    lines += [f"RESULT {k} {a} {b}" for k, (a, b) in enumerate(results)]
    return "\n".join(lines + (["bench_complete"] if end else [])) + "\n"


@pytest.mark.parametrize("results, want", [([(2.5, 3.0), (-41.0, -40.5)], [2.75, -40.75]),
                                           ([(-41.0, -40.5), (2.5, 3.0)], [-40.75, 2.75])])
def test_run_pass_reads_every_bracket_and_the_edges(tmp_path, monkeypatch, results, want):
    monkeypatch.setattr(sb.ngbatch, "run", lambda d, deck, log: (0, fake_log(results)))
    insts = [("a", "sa_slicer", 0), ("b", "sa_slicer_s1", 3)]
    thr, edges = sb.run_pass_edges(tmp_path, "p", insts, [-60, -60], [60, 60], 7, "h", "n", "*")
    assert thr == pytest.approx(want) and edges == pytest.approx(EDGES[:sb.DECIDE_EDGE])
    assert sb.run_pass(tmp_path, "p", insts, [-60, -60], [60, 60], 7, "h", "n", "*") == pytest.approx(want)
    assert (tmp_path / "p.sp").is_file()


def test_run_pass_notes_unsettled_readings(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sb.ngbatch, "run", lambda d, deck, log: (0, fake_log([(2.5, 3.0)], unsettled=2)))
    assert sb.run_pass(tmp_path, "p", [("a", "sa_slicer", 0)], [-60], [60], 7, "h", "n", "*") == [2.75]
    assert "read q between 20 and 80 % of vdd 2 times" in capsys.readouterr().out


@pytest.mark.parametrize("log", [fake_log([(2.5, 3.0)], errors=1),             # a failed measure
                                 fake_log([(2.5, 3.0)], clock=None),           # no clock edges
                                 fake_log([(2.5, 3.0)], clock="3.8E-11"),      # too few edges
                                 fake_log([(2.5, 3.0)], clock="3.8E-11 1.6E-10 2.9E-10 4.1E-10"),  # too many
                                 fake_log([(2.5, 3.0)], clock="3.8E-11 x"),    # garbled
                                 fake_log([(2.5, 3.0)], end=False),            # the run ended early
                                 fake_log([]),                                 # a slicer's result missing
                                 fake_log([(59.5, 60.0)]),                     # at its window's end
                                 fake_log([(2.5, 3.0)], unsettled=None),      # no count of unsettled q
                                 fake_log([(2.5, 3.0)], high=None),            # no clock high time
                                 fake_log([(2.5, 3.0)]) + "ERROR: no q reading of slicer 0\n"])
def test_run_pass_fails_on_a_bad_log(tmp_path, monkeypatch, log):
    monkeypatch.setattr(sb.ngbatch, "run", lambda d, deck, log_name: (0, log))
    with pytest.raises(SystemExit):
        sb.run_pass_edges(tmp_path, "p", [("a", "sa_slicer", 0)], [-60], [60], 7, "h", "n", "*")


def test_run_pass_fails_on_a_nonzero_exit(tmp_path, monkeypatch):
    monkeypatch.setattr(sb.ngbatch, "run", lambda d, deck, log: (1, fake_log([(2.5, 3.0)])))
    with pytest.raises(SystemExit):
        sb.run_pass_edges(tmp_path, "p", [("a", "sa_slicer", 0)], [-60], [60], 7, "h", "n", "*")


# ---- the worst offset after trim (rows offset_trimmed, offset_wire2x)

@pytest.mark.parametrize("after, worst", [([-12.0, 3.0, 5.0], 12.0), ([12.0, -3.0, -5.0], 12.0),
                                          ([1.0, -2.0], 2.0), ([4.0], 4.0)])
def test_worst_offset_is_the_largest_magnitude_either_sign(after, worst):
    assert sb.worst_offset(after) == worst
    assert sb.worst_offset(np.asarray(after)[::-1]) == worst


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], [float("inf")], [[1.0, 2.0]]])
def test_worst_offset_refuses_no_or_garbled_offsets(bad):
    with pytest.raises(ValueError):
        sb.worst_offset(bad)


# ---- the logic's search on pairs of seeds

def slicer_table(raw_mv, step_mv):
    """Offset at trim t = -31..31: raw + step * t."""
    return [raw_mv + step_mv * t for t in range(-31, 32)]


def test_search_with_the_trainer_known_trims(tmp_path):
    """The sequencer RTL's answers with the bench's noise (tests/test_logic_run.py,
    test_trim_keeps_the_nearer_code): 3 mV steps with the crossing between t = -2 and t = -1, 5.7 + 3 t
    (-0.3 mV at -2) gives the nearer -2 and -3.3 - 3 t (-0.3 mV at -1) the nearer -1, whichever slicer
    of the pair carries it; without the noise both would give -1 (the first code past the crossing)."""
    train = sb.get_train()
    tables = {1: slicer_table(5.7, 3.0), 2: slicer_table(-3.3, -3.0),
              3: slicer_table(-3.3, -3.0), 4: slicer_table(5.7, 3.0)}
    found = sb.search(train, tables, "t", tmp_path, seeds=[1, 2, 3, 4])
    assert found == {1: -2, 2: -1, 3: -1, 4: -2}
    assert (tmp_path / "train_t_1_2" / "plant.txt").is_file()
    assert (tmp_path / "train_t_3_4" / "plant.txt").is_file()
    text = (tmp_path / "train_t_3_4" / "plant.txt").read_text()
    assert "slicer_noise_mv 2.0\n" in text and "noise_seed 3\n" in text


def fake_train(calls, result=None):
    """A trainer that records its plants and answers trim = the table's index of least |offset|."""
    def train(plant, workdir):
        calls.append((plant, pathlib.Path(workdir).name))
        if result is not None:
            return dict(result)
        t = [int(np.argmin(np.abs(plant["slicer"][k]))) - 31 for k in ("r_offset_mv", "f_offset_mv")]
        return {"done": True, "error": 0, "trim_r": t[0], "trim_f": t[1]}
    return train


def test_search_pairs_the_seeds_rising_then_falling(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    calls = []
    tables = {s: slicer_table(2.0 * s, -1.0) for s in (7, 8, 9, 10)}    # zero at trim 2 s
    found = sb.search(fake_train(calls), tables, "a", tmp_path, seeds=[7, 8, 9, 10])
    assert found == {7: 14, 8: 16, 9: 18, 10: 20}
    assert [name for _, name in calls] == ["train_a_7_8", "train_a_9_10"]
    plant = calls[0][0]
    assert plant["slicer"]["r_offset_mv"] == tables[7] and plant["slicer"]["f_offset_mv"] == tables[8]
    assert plant["vddq"] == 0.665 and plant["zq"]["ref_ohm"] == 240.0
    assert plant["slicer"]["noise_mv"] == sb.NOISE_MV == 2.0 and plant["slicer"]["seed"] == 7
    assert len(sb.search(fake_train([]), {s: slicer_table(0.0, 1.0) for s in sb.SEEDS}, "b",
                         tmp_path)) == len(sb.SEEDS)


def test_search_notes_a_search_that_did_not_end_and_keeps_its_trims(tmp_path, capsys):
    res = {"done": False, "error": 3, "trim_r": 31, "trim_f": -31}
    found = sb.search(fake_train([], res), {1: slicer_table(0, 1), 2: slicer_table(0, 1)}, "a",
                      tmp_path, seeds=[1, 2])
    assert found == {1: 31, 2: -31}
    assert "ended with error 3" in capsys.readouterr().out


def test_search_refuses_an_odd_seed_count_or_a_missing_table(tmp_path):
    with pytest.raises(ValueError):
        sb.search(fake_train([]), {1: slicer_table(0, 1)}, "a", tmp_path, seeds=[1])
    with pytest.raises(KeyError):
        sb.search(fake_train([]), {1: slicer_table(0, 1)}, "a", tmp_path, seeds=[1, 2])


# ---- the calibration path's readers

def cal_log(reads, edges=(3.0e-10, 4.25e-10, 5.5e-10), errors=0, end=True):
    """A calibration deck's log: reads[k] = the q of slicer k at CAL_EDGES."""
    lines = [f"CALEDGE {e} {t:.6e}" for e, t in zip(sb.CAL_EDGES, edges)]
    for k, r in enumerate(reads):
        lines += [f"CALQ {k} {e} {v}" for e, v in zip(sb.CAL_EDGES, r)]
    lines += [f"errors: {errors}"] + (["cal_complete"] if end else [])
    return "\n".join(lines)


def test_parse_cal_takes_each_slicers_majority_and_counts_unsettled_reads():
    qs, u = sb.parse_cal(cal_log([[0.7, 0.69, 0.0], [0.0, 0.01, 0.7], [0.0, 0.36, 0.0]]), 3, 0.7)
    assert qs == [1, 0, 0] and u == 1


@pytest.mark.parametrize("text, match", [
    (cal_log([[0.7] * 3], end=False), "end line"),
    (cal_log([[0.7] * 3], errors=1), "failed measures"),
    (cal_log([[0.7] * 3], edges=(3e-10, 2e-10, 5e-10)), "in order"),
    (cal_log([[0.7] * 3]).replace("CALQ 0 4 0.7", "CALQ 0 4 x"), "does not parse"),
    (cal_log([[0.7] * 3]).replace("CALQ 0 4 0.7\n", ""), "no calibration read"),
    (cal_log([[0.7] * 3]) + "\nCALQ 0 3 0.7", "twice"),
])
def test_parse_cal_fails_on_a_missing_or_garbled_log(text, match):
    with pytest.raises(ValueError, match=match):
        sb.parse_cal(text, 1, 0.7)


def test_cal_deck_holds_each_slicer_in_calibration_with_its_partner():
    insts = [("s1_t0", "sa_slicer_s1", 0), ("s2_t-5", "sa_slicer_s2", -5)]
    lines = sb.cal_deck("c", insts, "h.sp", "n.sp", "* copies").splitlines()
    for k, (_, sub, code) in enumerate(insts):
        assert f"xcal{k} pad{k} inn{k} hi{k} inp{k} vdd 0 rx_cal" in lines     # cal = 1
        assert f"vi{k} si{k} 0 {{vdd}}" in lines                                # the idle pad at vdd
        assert any(ln.startswith(f"xs{k} inp{k} inn{k} ck{k} ") and ln.endswith(sub) for ln in lines)
        assert any(ln.startswith(f"xp{k} inp{k} inn{k} ckp{k} ") for ln in lines)
        for e in sb.CAL_EDGES:
            assert f'echo "CALQ {k} {e} $&qv"' in lines
    ic = next(ln for ln in lines if ln.startswith(".ic "))
    assert "v(inp1)={vcm}" in ic and "v(pad1)={vdd}" in ic and "v(inn0)={vcm}" in ic
    assert sum(ln.startswith("meas tran tk") for ln in lines) == len(sb.CAL_EDGES)


def test_slicer_lines_refuses_a_cal_level_that_is_not_0_or_1():
    with pytest.raises(ValueError):
        sb.slicer_lines(0, "sa_slicer", 0, "{vcm}", cal=2)


def test_sign_table_takes_the_decisions_sign_and_the_models_magnitude():
    model = [0.5 * t for t in range(-31, 32)]
    tab = sb.sign_table(model, {-2: 0, 0: 1, 3: 1})
    assert tab[-2 + 31] == 1.0 and tab[0 + 31] == -0.05 and tab[3 + 31] == -1.5
    assert tab[5 + 31] == 2.5 and len(tab) == 63


def test_visited_reads_each_phases_codes_from_the_trace():
    trace = [{"phase": 3, "trim_r": 0, "trim_f": 0}, {"phase": 4, "trim_r": -31, "trim_f": 0},
             {"phase": 4, "trim_r": 31, "trim_f": 0}, {"phase": 4, "trim_r": 0, "trim_f": 0},
             {"phase": 5, "trim_r": 0, "trim_f": 31}, {"phase": 5, "trim_r": 0, "trim_f": -7}]
    assert sb.visited(trace, "r") == [-31, 0, 31] and sb.visited(trace, "f") == [-7, 31]


# ---- main on stand-ins: its figures from known thresholds

RAW = {s: 2.0 * (-1) ** s * (5 + s) for s in sb.SEEDS}     # even mV: trim -raw / 2 zeroes the table


def seq_search(table):
    """A stand-in of the sequencer's trim bisection on a table without noise: (trim, visited); the
    first trim past the crossing from -31, or (0, visited) when both ends decide alike."""
    dec = lambda t: table[t + 31] < 0     # noqa: E731
    a, b = -31, 31
    seen = [a, b]
    if dec(a) == dec(b):
        return 0, seen
    d0 = dec(a)
    while b - a > 1:
        m = (a + b) // 2
        seen.append(m)
        if dec(m) == d0:
            a = m
        else:
            b = m
    return b, seen


def run_main(tmp_path, monkeypatch, capsys, residual, cal_shift=None):
    """main with the passes, the calibration decisions, the mismatch copies and the trainer replaced: the
    transfer is 2 mV a code with no systematic offset, seed s's raw offset RAW[s]; the trainer bisects
    its tables (seq_search); a calibration decision at trim t is the sign of RAW[s] + 2 t + cal_shift[s]
    (the calibration path's offset against the model's); every after-trim pass measures its prediction
    (its window's middle) plus residual[s]."""
    cal_shift = cal_shift or {}
    (tmp_path / "n.sp").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(sb.mismatch, "apply", lambda text, cell, tag, seed, sigma: (f"* {tag}", {"seed": seed}))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    import aperture
    monkeypatch.setattr(aperture, "measure", lambda run_dir, header, netlist, vdd: {
        "aperture_s": 5e-12, "aperture_rise_s": 4e-12, "aperture_fall_s": 6e-12, "cpu_s": 1.0})

    def train(plant, workdir, trace=False):
        assert trace and plant["slicer"]["noise_mv"] == 0.0
        (tr, vr), (tf, vf) = (seq_search(plant["slicer"][k]) for k in ("r_offset_mv", "f_offset_mv"))
        rows = [{"phase": 4, "trim_r": t, "trim_f": 0} for t in vr] + \
               [{"phase": 5, "trim_r": tr, "trim_f": t} for t in vf]
        return {"done": True, "error": 0, "trim_r": tr, "trim_f": tf, "trace": rows}
    monkeypatch.setattr(sb, "get_train", lambda: train)

    def cal_decide(run_dir, tag, insts, header, netlist, copies, vdd, workers=sb.CAL_WORKERS):
        out = []
        for name, sub, code in insts:
            s = int(sub.rsplit("_s", 1)[1])
            assert name == f"s{s}_t{code}"
            out.append(int(RAW[s] + 2.0 * code + cal_shift.get(s, 0.0) < 0))
        return out, 0
    monkeypatch.setattr(sb, "cal_decide", cal_decide)

    def run_pass_edges(run_dir, tag, insts, lo0, hi0, n_it, header, netlist, copies, edges=None):
        # the first pass measures the clock, the later ones are handed its edges
        assert (edges is None) == (tag == "pass1") and (edges is None or edges == EDGES[:sb.DECIDE_EDGE])
        out = []
        for (name, sub, code), lo, hi in zip(insts, lo0, hi0):
            if name.startswith("nominal"):
                out.append(2.0 * code)
            elif tag == "pass1":
                out.append(RAW[int(name[1:])])
            else:
                assert tag == "pass2", tag
                out.append(0.5 * (lo + hi) + residual.get(int(name[1:]), 0.0))
        return out, EDGES[:sb.DECIDE_EDGE]
    monkeypatch.setattr(sb, "run_pass_edges", run_pass_edges)
    sb.main([])
    out = capsys.readouterr().out
    return printed.figures(out), out


@pytest.mark.parametrize("residual, worst", [({5: -7.0, 12: 5.0}, 7.0), ({5: 7.0, 12: -5.0}, 7.0),
                                             ({3: -4.0, 8: 6.5}, 6.5)])
def test_main_reports_the_worst_magnitude_after_trim(tmp_path, monkeypatch, capsys, residual, worst):
    f, _ = run_main(tmp_path, monkeypatch, capsys, residual)
    assert f["offset_mv"] == pytest.approx(worst, abs=1e-9)
    assert f["model_err_max_mv"] == pytest.approx(worst, abs=1e-9)
    assert f["runs"] == len(sb.SEEDS)
    # the model's signs are the calibration's: one round decides, the second visits nothing new
    assert f["cal_rounds"] == 2 and f["cal_model_disagree"] == 0 and f["cal_unsettled_reads"] == 0
    assert f["cal_decisions"] > 6 * len(sb.SEEDS)
    assert (f["aperture_ps"], f["aperture_rise_ps"], f["aperture_fall_ps"]) == pytest.approx((5, 4, 6))
    raw = np.array([RAW[s] for s in sb.SEEDS])
    assert f["raw_sigma_mv"] == pytest.approx(np.std(raw, ddof=1), rel=1e-5)
    assert f["raw_worst_mv"] == pytest.approx(50.0) and f["raw_mean_mv"] == pytest.approx(raw.mean())
    assert f["trim_pos_mv"] == pytest.approx(62.0) and f["trim_neg_mv"] == pytest.approx(62.0)
    assert f["trim_polarity"] == 1 and f["nominal_offset_mv"] == 0.0


@pytest.mark.parametrize("shift", [5.0, -5.0])
def test_main_trims_on_the_calibration_decisions_where_they_differ_from_the_model(tmp_path, monkeypatch,
                                                                                  capsys, shift):
    """Seed 5 (raw -20 mV): the model crosses zero at trim 10 (the first trim past it from -31: 10, where
    the model is 0); its calibration decisions are those of -20 + 5 + 2 t (crossing at 7.5: first trim
    past it 8) or of -20 - 5 + 2 t (12.5: 13). The search must end on the calibration's trim, not the
    model's, in more than one round, the model's prediction at that trim being -4 or +6 mV."""
    f, out = run_main(tmp_path, monkeypatch, capsys, {}, cal_shift={5: shift})
    row = next(ln.split() for ln in out.splitlines() if ln.split()[:1] == ["5"])
    trim = int(row[2])
    assert trim == (8 if shift > 0 else 13)
    assert float(row[3]) == pytest.approx(-20.0 + 2.0 * trim)
    assert f["cal_rounds"] >= 2 and f["cal_model_disagree"] >= 1
    assert f["offset_mv"] == pytest.approx(abs(-20.0 + 2.0 * trim), abs=1e-9)


@pytest.mark.parametrize("duty, top", [(0.5, "52.5p"), (0.585, "63.12p"), (0.52, "55p"), (0.45, "46.25p")])
def test_clock_pulse_sets_the_high_time_at_the_50_percent_crossings(duty, top):
    # 10 ps edges: the 50 % high time is the flat top plus one edge, duty x 125 ps
    line = sb.clock_pulse(duty)
    assert line == f"vck cksrc 0 pulse(0 {{vdd}} 20p 10p 10p {top} 125p)"
    assert float(top[:-1]) + 10 == pytest.approx(duty * 125, abs=0.01)


@pytest.mark.parametrize("bad", ["x", None, "", 0.2, 0.9, float("nan")])
def test_clock_pulse_refuses_a_garbled_or_far_duty(bad):
    with pytest.raises(ValueError):
        sb.clock_pulse(bad)


def test_deck_carries_the_duty_and_checks_the_high_time_against_it(monkeypatch):
    insts = [("a", "sa_slicer", 0)]
    at_half = sb.deck("t", insts, [-10], [10], 3, "h.sp", "n.sp", "*").splitlines()
    assert sb.clock_pulse(0.5) in at_half
    assert any("(abs(hi_ps - 62.5000) > 17.5)" in l for l in at_half)
    monkeypatch.setattr(sb, "DUTY", 0.585)
    lane = sb.deck("t", insts, [-10], [10], 3, "h.sp", "n.sp", "*").splitlines()
    assert sb.clock_pulse(0.585) in lane and sb.clock_pulse(0.5) not in lane
    assert any("(abs(hi_ps - 73.1250) > 17.5)" in l for l in lane)


def test_main_refuses_a_bad_duty(monkeypatch):
    with pytest.raises(SystemExit):
        sb.main(["--duty", "0.9"])
    with pytest.raises(SystemExit):
        sb.main(["--duty", "half"])
