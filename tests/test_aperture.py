"""benches/aperture.py: the bisection, the reader of its ngspice log and the deck.

The reader is run on logs made here by a stand-in slicer whose decision flips at a known pin step
time (the deck's own line formats, six significant digits as ngspice's echo prints them), and on a
real log of the measurement with the former fixture (tests/cases/aperture/ss_wire_ff_0.3.log:
`aperture.measure` at ss with every wire load doubled, on the header and netlist signoff wrote for the
slicer bench, its step on a 10 ps ramp and its clock through one dly_cell; its figures as that run
gave them; the log format is unchanged) and on one of the fixture as it is now (ss_wire_ff_0.3_strobe.log)."""
import pathlib
import re

import numpy as np
import pytest

import aperture as ap
import fake_ngspice
import slicer_bench as sb

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "aperture"
REAL = CASES / "ss_wire_ff_0.3.log"
VDD = 0.665
T3 = (2.93931e-10, 2.93928e-10)


def g(x):
    return f"{x:.6g}"


def fake_log(thr_ps, pin_ps=6.0, vdd=VDD, swap=False, q_of=None, dpin_sign=1, t3=T3):
    """A log as the deck prints it, for slicers whose decision flips when the step crosses the pin
    before thr_ps[k] after the clock (k = 0 rise, 1 fall); the pin crossing follows the source's
    50 % point by pin_ps. swap: instance 0 steps down and 1 up (its decisions as a falling step's).
    q_of(k, it, new) gives (q, qb) for a run in place of the rails."""
    n = 2
    edge_of = ["fall", "rise"] if swap else ["rise", "fall"]
    L = ["Circuit: * sa_slicer aperture delay (written by benches/aperture.py)", f"VDD {g(vdd)}"]
    rails = {1: (vdd, 0.0), 0: (0.0, vdd)}
    for k in range(n):
        old = 0 if edge_of[k] == "rise" else 1
        L += [f"CLOCK {k} {g(t3[k] - 250e-12)} {g(t3[k] - 125e-12)} {g(t3[k])} {g(t3[k] - 250e-12 + 62.5e-12)}",
              f"SETTLE {k} {g(rails[old][0])} {g(rails[old][1])} {g(rails[old][0])} {g(rails[old][1])}",
              f"EDGE {k} {g(t3[k] - 8e-12)} {g(t3[k] + 8e-12)}"]
    lo = [ap.WIN_PS[0]] * n
    hi = [ap.WIN_PS[1]] * n
    done = [0] * n
    u = [0] * n
    for it in range(ap.N_IT + ap.N_RETRY):
        for k in range(n):
            if done[k] >= ap.N_IT:
                continue
            old = 0 if edge_of[k] == "rise" else 1
            d = (lo[k] + hi[k]) / 2 + u[k] * ap.NUDGE_PS
            pin = d + pin_ps
            tin = t3[k] + pin * 1e-12
            flipped = pin < thr_ps[k]
            new = 1 - old if flipped else old
            q, qb = q_of(k, it, new) if q_of else rails[new]
            dpin = dpin_sign * (tin - t3[k]) * 1e12
            L.append(f"STEP {k} {it} {done[k]} {u[k]} {g(d)} {g(t3[k])} {g(tin)} {g(dpin)} {g(q)} {g(qb)}")
            # the deck's own update: a rising step's flip is q high, a falling one's q low
            if (q - vdd / 2) * (qb - vdd / 2) >= 0 or abs(q - qb) < ap.REGEN_FRAC * vdd:
                u[k] += 1
                continue
            if (q > vdd / 2) if k == 0 else (q < vdd / 2):
                lo[k] = d
            else:
                hi[k] = d
            done[k] += 1
            u[k] = 0
        if min(done) >= ap.N_IT:
            break
    for k in range(n):
        L.append(f"RESULT {k} {g(lo[k])} {g(hi[k])}")
    L.append("aperture_complete")
    return "\n".join(L) + "\n"


# ---- the bisection

@pytest.mark.parametrize("thr", [7.3, -12.34, 0.0, 59.0, -39.0])
def test_bisect_brackets_a_known_flip(thr):
    lo, hi, tried = ap.bisect(lambda d: d < thr, *ap.WIN_PS, ap.N_IT)
    assert lo <= thr <= hi
    assert hi - lo == pytest.approx((ap.WIN_PS[1] - ap.WIN_PS[0]) / 2 ** ap.N_IT)
    assert hi - lo <= 0.25
    assert len(tried) == ap.N_IT and tried[0] == (10.0, thr > 10.0)


def test_bisect_moves_the_early_end_on_a_flip():
    # flips (step early enough) below 7.3: the first try at 10 does not flip, so hi moves to 10
    lo, hi, tried = ap.bisect(lambda d: d < 7.3, -40, 60, 1)
    assert (lo, hi) == (-40, 10.0) and tried == [(10.0, False)]
    lo, hi, _ = ap.bisect(lambda d: d < 17.3, -40, 60, 1)
    assert (lo, hi) == (10.0, 60)


# ---- the reader on a stand-in's logs: known answers, both orders

@pytest.mark.parametrize("thr", [(4.0, 7.0), (7.0, 4.0), (-3.25, 12.5)])
def test_read_gives_each_edge_its_own_known_flip(thr):
    r = ap.read(fake_log(thr), VDD)
    for edge, t in zip(ap.EDGES, thr):
        e = r[edge]
        assert e["lo_ps"] < t <= e["hi_ps"]
        assert e["aperture_s"] == pytest.approx(t * 1e-12, abs=0.2e-12)
        assert e["hi_ps"] - e["lo_ps"] == pytest.approx(100 / 2 ** 9, abs=2e-3)
        # the source's bracket middle sits the pin delay before the pin's
        assert e["src_ps"] == pytest.approx(t - 6.0, abs=0.2)


def test_measure_mean_and_figures_on_a_stand_in(tmp_path, monkeypatch):
    fake_ngspice.install(tmp_path, monkeypatch, fake_log((4.0, 7.0)))
    r = ap.measure(tmp_path / "run", "h.sp", "n.sp", VDD)
    assert r["aperture_rise_s"] == pytest.approx(4.0e-12, abs=0.2e-12)
    assert r["aperture_fall_s"] == pytest.approx(7.0e-12, abs=0.2e-12)
    assert r["aperture_s"] == pytest.approx((r["aperture_rise_s"] + r["aperture_fall_s"]) / 2)
    assert r["resolution_s"] <= 0.25e-12 and r["cpu_s"] >= 0
    call, = fake_ngspice.calls(tmp_path)
    assert call["argv"] == ["-b", "aperture.sp"] and pathlib.Path(call["cwd"]) == tmp_path / "run"
    assert "num_threads=1" in call["spiceinit"]


def test_measure_fails_on_a_nonzero_exit(tmp_path, monkeypatch):
    fake_ngspice.install(tmp_path, monkeypatch, fake_log((4.0, 7.0)), rc=1)
    with pytest.raises(ap.ApertureError, match="exited"):
        ap.measure(tmp_path / "run", "h.sp", "n.sp", VDD)


def test_measure_fails_on_garbled_output(tmp_path, monkeypatch):
    fake_ngspice.install(tmp_path, monkeypatch, "some ngspice output\naperture_complete\n")
    with pytest.raises(ap.ApertureError):
        ap.measure(tmp_path / "run", "h.sp", "n.sp", VDD)


# ---- the real log

def test_read_on_the_real_log_gives_its_figures():
    r = ap.read(REAL.read_text(), VDD)
    assert r["rise"]["aperture_s"] == pytest.approx(4.71905e-12, abs=1e-16)
    assert r["fall"]["aperture_s"] == pytest.approx(6.41435e-12, abs=1e-16)
    assert (r["rise"]["lo_ps"], r["rise"]["hi_ps"]) == (4.6378, 4.8003)
    assert r["rise"]["ck_2080_s"] == pytest.approx(16.552e-12, abs=1e-15)


STROBE = CASES / "ss_wire_ff_0.3_strobe.log"


def test_read_on_the_real_log_of_the_strobe_fixture_gives_its_figures():
    """tests/cases/aperture/ss_wire_ff_0.3_strobe.log: `aperture.measure` (through its main) at ss with
    every wire load doubled on the header and netlist that signoff wrote for a scratch bench of the
    slicer bench's cells and the strobe's, on a clean clone of d00dd6b: the clock through the copy of
    dqs_path's end rises 20-80 % in 27.3 ps (the former fixture's in 16.6 ps), and the falling
    slicer's run 7 did not regenerate and was tried again a nudge later (run 8)."""
    r = ap.read(STROBE.read_text(), VDD)
    assert r["rise"]["aperture_s"] == pytest.approx(3.91885e-12, abs=1e-16)
    assert r["fall"]["aperture_s"] == pytest.approx(6.1912e-12, abs=1e-16)
    assert (r["rise"]["lo_ps"], r["rise"]["hi_ps"]) == (3.8203, 4.0174)
    assert r["rise"]["ck_2080_s"] == pytest.approx(27.252e-12, abs=1e-15)
    assert (r["rise"]["retries"], r["fall"]["retries"]) == (0, 1)
    with pytest.raises(ap.ApertureError, match="swapped"):
        ap.read(swap_instances(STROBE.read_text()), VDD)


def swap_instances(text):
    """Instances 0 and 1 exchanged in every result line."""
    return re.sub(r"(?m)^(CLOCK|SETTLE|EDGE|STEP|RESULT) ([01]) ",
                  lambda m: f"{m.group(1)} {1 - int(m.group(2))} ", text)


def test_swapped_rise_and_fall_are_caught():
    with pytest.raises(ap.ApertureError, match="swapped"):
        ap.read(swap_instances(REAL.read_text()), VDD)
    with pytest.raises(ap.ApertureError):
        ap.read(fake_log((4.0, 7.0), swap=True), VDD)


def test_a_sign_error_is_caught():
    # the pin step time printed as the clock less the step
    with pytest.raises(ap.ApertureError, match="crossing less"):
        ap.read(fake_log((4.0, 7.0), dpin_sign=-1), VDD)
    # a decision read the wrong way round (q and qb exchanged in the bisection's runs): the replay
    # takes the other side of the bracket than the deck did
    text = re.sub(r"(?m)^(STEP 0 \S+ \S+ \S+ \S+ \S+ \S+ \S+) (\S+) (\S+)$", r"\1 \3 \2",
                  fake_log((4.0, 7.0)))
    with pytest.raises(ap.ApertureError):
        ap.read(text, VDD)


@pytest.mark.parametrize("thr", [(75.0, 7.0), (4.0, -45.0), (4.0, 70.0), (-40.0, 7.0)])
def test_a_bracket_at_its_window_end_fails(thr):
    with pytest.raises(ap.ApertureError, match="end of its window"):
        ap.read(fake_log(thr), VDD)


def test_a_run_that_does_not_regenerate_is_tried_again_a_nudge_later():
    # the rising slicer's run 6 reads both outputs near the middle: it decides nothing, and the
    # same bracket is tried NUDGE_PS later
    def q_of(k, it, new):
        if k == 0 and it == 6:
            return 0.36, 0.30
        return (VDD, 0.0) if new else (0.0, VDD)
    text = fake_log((4.0, 7.0), q_of=q_of)
    assert re.search(r"(?m)^STEP 0 7 6 1 ", text)
    r = ap.read(text, VDD)
    assert r["rise"]["retries"] == 1 and r["fall"]["retries"] == 0
    assert r["rise"]["aperture_s"] == pytest.approx(4.0e-12, abs=0.25e-12)
    assert r["rise"]["hi_ps"] - r["rise"]["lo_ps"] <= 0.25


def test_a_decision_that_does_not_regenerate_fails():
    def q_of(k, it, new):
        if k == 1 and it >= ap.N_IT - 1:
            return 0.36, 0.30                      # both near the middle, whatever the nudge
        return (VDD, 0.0) if new else (0.0, VDD)
    with pytest.raises(ap.ApertureError, match="regenerate"):
        ap.read(fake_log((4.0, 7.0), q_of=q_of), VDD)
    # a slow but resolved read (q 0.11 V, qb 0.61 V: the ss case of the module text) is a decision
    def slow(k, it, new):
        if k == 0 and it == ap.N_IT - 1:
            return (0.11, 0.61) if not new else (0.61, 0.11)
        return (VDD, 0.0) if new else (0.0, VDD)
    r = ap.read(fake_log((4.0, 7.0), q_of=slow), VDD)
    assert r["rise"]["regen_min_frac"] == pytest.approx(0.5 / VDD) and r["rise"]["retries"] == 0


def test_the_real_log_of_a_slicer_that_did_not_regenerate_fails():
    # a 10 mV step at ss with doubled wire loads: the rising slicer's last decision stayed between
    # the rails (|q - qb| under half vdd) in its run and its three retries
    text = (CASES / "ss_wire_ff_0.3_a10mv.log").read_text()
    with pytest.raises(ap.ApertureError, match="did not regenerate .4 runs in a row"):
        ap.read(text, VDD)


def test_bisect_tries_a_run_that_decided_nothing_again_and_gives_up_after_n_retry():
    seq = iter([False, None, None, True] + [True] * 20)
    lo, hi, tried = ap.bisect(lambda d: next(seq), -40, 60, 3)
    assert [d for d, _ in tried] == pytest.approx([10.0, -15.0, -15.0 + ap.NUDGE_PS,
                                                   -15.0 + 2 * ap.NUDGE_PS, (-15 + 2 * ap.NUDGE_PS + 10) / 2])
    assert (lo, hi) == pytest.approx(((-15 + 2 * ap.NUDGE_PS + 10) / 2, 10.0))
    with pytest.raises(ap.ApertureError, match="did not regenerate"):
        ap.bisect(lambda d: None if d < 0 else False, -40, 60, ap.N_IT)


def test_a_wrong_vdd_fails():
    with pytest.raises(ap.ApertureError, match="vdd"):
        ap.read(REAL.read_text(), 0.7)


def drop_line(text, start):
    lines = text.splitlines()
    i = next(i for i, ln in enumerate(lines) if ln.startswith(start))
    return "\n".join(lines[:i] + lines[i + 1:]) + "\n"


def double_line(text, start):
    lines = text.splitlines()
    i = next(i for i, ln in enumerate(lines) if ln.startswith(start))
    return "\n".join(lines[:i + 1] + lines[i:]) + "\n"


@pytest.mark.parametrize("mangle", [
    lambda t: t.replace("aperture_complete", ""),                       # the run did not end
    lambda t: t[:len(t) // 2],                                          # cut short
    lambda t: "",                                                       # nothing
    lambda t: t + "\nError: no such vector tin\n",                      # ngspice's own error
    lambda t: t + "\ndoAnalyses: TRAN:  Timestep too small\n",
    lambda t: drop_line(t, "STEP 1 4 "),                                # a bisection line missing
    lambda t: double_line(t, "STEP 0 3 "),                              # doubled
    lambda t: drop_line(t, "CLOCK 1 "),
    lambda t: drop_line(t, "SETTLE 0 "),
    lambda t: drop_line(t, "EDGE 0 "),
    lambda t: drop_line(t, "RESULT 1 "),
    lambda t: drop_line(t, "VDD "),
    lambda t: re.sub(r"(?m)^(STEP 0 5 \S+ \S+ \S+ \S+) \S+", r"\1 -1", t),    # the step's measure failed
    lambda t: re.sub(r"(?m)^(STEP 1 2 \S+ \S+ \S+) \S+", r"\1 -1", t),        # the clock's measure failed
    lambda t: re.sub(r"(?m)^(STEP 1 2 \S+ \S+ \S+ \S+ \S+ \S+) \S+", r"\1 nan", t),   # not a number
    lambda t: re.sub(r"(?m)^(STEP 1 2 .*) \S+$", r"\1", t),             # a field short
    lambda t: re.sub(r"(?m)^(STEP 0 6 \S+ \S+) \S+", r"\1 -1.5", t),    # not the bracket's middle
    lambda t: re.sub(r"(?m)^STEP 1 3 \S+", "STEP 1 3 5", t),            # its count of decisions
    lambda t: re.sub(r"(?m)^(STEP 1 3 \S+) \S+", r"\1 1", t),           # its count of retries
    lambda t: re.sub(r"(?m)^STEP 1 3 ", "STEP 1 1 ", t),                # runs out of order
    lambda t: re.sub(r"(?m)^RESULT 0 \S+", "RESULT 0 -1.7", t),          # ngspice's bracket differs
    lambda t: re.sub(r"(?m)^SETTLE 0 \S+ \S+", "SETTLE 0 0.66 0.0", t),  # old decision wrong
    lambda t: re.sub(r"(?m)^CLOCK 1 \S+", "CLOCK 1 5.34e-11", t),        # period off
    lambda t: re.sub(r"(?m)^EDGE 1 \S+", "EDGE 1 1.62e-10", t),          # another edge's 20 % point
])
def test_a_garbled_or_missing_output_fails(mangle):
    text = REAL.read_text()
    ap.read(text, VDD)                                                  # the real log reads
    with pytest.raises(ap.ApertureError):
        ap.read(mangle(text), VDD)


# ---- the deck

def test_deck_steps_each_slicer_its_own_way_at_the_given_ramp():
    """The data side is the slicer bench's (slicer_lines) without its clock path; the step ramps over
    the given time and is placed by half of it; an out-of-range vdd or ramp fails."""
    d = ap.deck("h.sp", "n.sp", VDD, 30e-12)
    lines = d.splitlines()
    assert '.include "h.sp"' in lines and '.include "n.sp"' in lines
    rise = sb.slicer_lines(0, "sa_slicer", 0, "pwl(0 {vcm+-0.04} {ts0} {vcm+-0.04} {ts0+3e-11} {vcm+0.04})")
    fall = sb.slicer_lines(1, "sa_slicer", 0, "pwl(0 {vcm+0.04} {ts1} {vcm+0.04} {ts1+3e-11} {vcm+-0.04})")
    for ln in rise + fall:
        if ln.startswith(("xck", "cw_ck")):
            assert ln not in lines              # the bench's clock path is not in this deck
        else:
            assert ln in lines
    assert not any(ln.startswith(("vck ", "rck ", "xck")) for ln in lines)
    ic = next(ln for ln in lines if ln.startswith(".ic "))
    for part in ("v(inn0)={vcm} v(inp0)={vcm+-0.04} v(pad0)={vcm+-0.04} v(hi0)={vdd} v(lo0)=0",
                 "v(inn1)={vcm} v(inp1)={vcm+0.04} v(pad1)={vcm+0.04} v(hi1)={vdd} v(lo1)=0",
                 "v(a0_o)=0", "v(ab0_o)={vdd}", "v(ck1)=0", "v(ckf1)={vdd}"):
        assert part in ic
    assert "  let tsv = Pt3[0] + d*1e-12 - 1.5e-11" in lines
    assert f"while Pit[0] < {ap.N_IT + ap.N_RETRY}" in lines
    assert sum(ln.startswith("if Pn[") for ln in lines) == 4       # each slicer stops at N_IT decisions
    assert "meas tran tin when v(pad0)=$&Pvm rise=1" in lines
    assert "meas tran tin when v(pad1)=$&Pvm fall=1" in lines
    assert "let Plo[1] = -40.000000" in lines and "let Phi[1] = 60.000000" in lines
    assert lines.count('echo "aperture_complete"') == 1
    with pytest.raises(ValueError):
        ap.deck("h.sp", "n.sp", 1.8, 30e-12)
    for bad in (0.0, 0.5e-12, 300e-12):
        with pytest.raises(ValueError, match="ramp"):
            ap.deck("h.sp", "n.sp", VDD, bad)


def test_deck_clocks_each_slicer_through_its_own_strobe_path():
    """Each slicer's clock is strobe_xor's output of its own four rails, with ck_r's loads on it and a
    ck_f twin held by a dqs_xc; the phases' sources give a 125 ps strobe with b half a period
    after a."""
    lines = ap.deck("h.sp", "n.sp", VDD, 30e-12).splitlines()
    for k in range(2):
        assert f"xor_r{k} a{k}_o ab{k}_o b{k}_o bb{k}_o ck{k} vdd 0 strobe_xor" in lines
        assert f"xor_f{k} b{k}_o bb{k}_o ab{k}_o a{k}_o ckf{k} vdd 0 strobe_xor" in lines
        assert f"xxs{k} ck{k} ckf{k} vdd 0 dqs_xc" in lines
        on_ck = [ln.split()[0] for ln in lines if f" ck{k} " in f" {ln} " and not ln.startswith("*")]
        # the strobe's driver, its cross-couple, its route, the slicer and rx_demux's ck_r pins
        assert sorted(on_ck) == sorted([f"xor_r{k}", f"xxs{k}", f"cck{k}", f"xs{k}", f"xd4_{k}",
                                        f"xir{k}", f"xl0_{k}"])
        on_ckf = [ln.split()[0] for ln in lines if f" ckf{k} " in f" {ln} " and not ln.startswith("*")]
        assert sorted(on_ckf) == sorted([f"xor_f{k}", f"xxs{k}", f"cckf{k}", f"xsf{k}", f"xif{k}",
                                         f"xm0_{k}", f"xs0_{k}"])
        # the falling slicer on the receiver's input behind the calibration switch, as rx_dq has it
        assert any(ln.startswith(f"xsf{k} inp{k} inn{k} ckf{k} ") for ln in lines)
        assert f"xcal{k} pad{k} inn{k} lo{k} inp{k} vdd 0 rx_cal" in lines
        for ph in ap.PHASES:
            cells = [ln for ln in lines if ln.startswith(f"x{ph}{k}_") and ln.endswith(tuple(ap.RAIL_CELLS))]
            assert len(cells) == len(ap.RAIL_CELLS) and cells[0].split()[1] == f"p{ph}"
            assert all(ln.split()[3] == f"lo{k}" for ln in cells)     # code 0
    src = {ln.split()[0]: ln for ln in lines if ln.startswith("vp")}
    assert src["vpa"] == "vpa spa 0 pulse(0 {vdd} 3e-11 10p 10p 1.15e-10 2.5e-10)"
    assert src["vpab"] == "vpab spab 0 pulse({vdd} 0 3e-11 10p 10p 1.15e-10 2.5e-10)"
    assert src["vpb"] == "vpb spb 0 pulse(0 {vdd} 9.25e-11 10p 10p 1.15e-10 2.5e-10)"
    assert src["vpbb"] == "vpbb spbb 0 pulse({vdd} 0 9.25e-11 10p 10p 1.15e-10 2.5e-10)"


def test_slicer_fixture_fails_when_the_bench_lines_change(monkeypatch):
    """The clock path is taken out of slicer_bench.slicer_lines by name: when those lines are not
    found once each, the deck is not written."""
    real = sb.slicer_lines
    monkeypatch.setattr(sb, "slicer_lines", lambda *a: [ln for ln in real(*a) if not ln.startswith("xck")])
    with pytest.raises(ValueError, match="clock-path"):
        ap.deck("h.sp", "n.sp", VDD, 30e-12)


# ---- the step's ramp

def _ramp(t0, dur, final, n=4000, dt=0.25e-12):
    t = np.arange(n) * dt
    return t, final * np.clip((t - t0) / dur, 0.0, 1.0)


def test_ramp_time_of_a_linear_step_is_known():
    """A linear 0 -> 0.4 V step over 100 ps passes +-40 mV about its middle in 2 * 40 / 400 * 100 ps
    = 20 ps; twice as fast, in 10 ps; off the grid, by interpolation."""
    t, v = _ramp(200e-12, 100e-12, 0.4)
    assert ap.ramp_time(t, v, 0.4, 0.04) == pytest.approx(20e-12, rel=1e-6)
    t, v = _ramp(200e-12, 50e-12, 0.4)
    assert ap.ramp_time(t, v, 0.4, 0.04) == pytest.approx(10e-12, rel=1e-6)
    t, v = _ramp(200.1e-12, 37e-12, 0.3)
    assert ap.ramp_time(t, v, 0.3, 0.05) == pytest.approx(37e-12 * 0.1 / 0.3, rel=1e-6)


def test_ramp_time_reads_the_crossing_pair_around_the_upper_level():
    """A step that overshoots the lower level, falls back below it and then rises: the time is read
    from the last lower crossing before the first upper one."""
    t = np.arange(2000) * 0.25e-12
    v = np.interp(t, [0, 50e-12, 60e-12, 100e-12, 130e-12, 500e-12], [0, 0.17, 0.1, 0.1, 0.4, 0.4])
    # from 0.1 V at 100 ps at 10 mV/ps: the lower level 0.16 V at 106 ps, the upper 0.24 V at 114 ps
    assert ap.ramp_time(t, v, 0.4, 0.04) == pytest.approx(8e-12, rel=1e-6)


def test_ramp_time_fails_on_a_swapped_edge_or_missing_input():
    t, v = _ramp(200e-12, 100e-12, 0.4)
    bad = [(t, 0.4 - v, 0.4, 0.04),          # a falling step
           (t, -v, -0.4, 0.04),              # a negative final value
           (t, v * 0.5, 0.4, 0.04),          # never reaches the upper level
           (t, v, 0.4, 0.25),                # a beyond half the swing
           (t, v, 0.4, 0.0),
           (t, v + 0.2, 0.4, 0.04),          # starts above the lower level
           (t[:2], v[:2], 0.4, 0.04),        # too short
           ([], [], 0.4, 0.04),              # missing
           (t, v[:-1], 0.4, 0.04),           # lengths differ
           (t, np.where(t > 300e-12, np.nan, v), 0.4, 0.04),
           (t * np.linspace(1, 1.5, t.size), v, 0.4, 0.04)]   # a non-uniform grid
    for args in bad:
        with pytest.raises(ValueError):
            ap.ramp_time(*args)


def test_channel_ramp_is_the_long_channels_and_steepens_with_the_supply():
    """The long channel's received edge passes +-40 mV about its middle in some tens of ps (its 20-80 %
    time is about 190 ps, its slope at the middle a few mV/ps at 0.7 V); a higher supply (a larger
    swing) passes it sooner, in inverse proportion (the response is linear in vdd); the short
    channel's is faster; a garbled channel name fails."""
    lo, mid, hi = (ap.channel_ramp(v) for v in (0.665, 0.7, 0.735))
    assert 15e-12 < mid < 60e-12
    assert lo > mid > hi
    assert lo * 0.665 == pytest.approx(mid * 0.7, rel=0.02) == hi * 0.735
    assert ap.channel_ramp(0.7, a=0.02) == pytest.approx(mid / 2, rel=0.1)
