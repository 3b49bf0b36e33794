#!/usr/bin/env python3
"""The model bench: the statistical model of the lane at one corner, from block runs of that corner.

Run by signoff as the command of [[bench]] model, at each corner. It makes the block runs of
model/blocks.py on transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (three ngspice runs
side by side, one thread each: data_long, data_short, timing), builds each channel's edge responses
(model/stateye.py), chooses the codes on the statistical eye (model/choose.py) and prints

    eye_width_long_ui, eye_width_short_ui   eye width at an estimated BER of 1e-12 with 0.6 ps rms
                                            jitter and 2 mV rms noise (the specification's
                                            conditions), with both neighbours' crosstalk: the
                                            neighbours launched as the victim (model/xtalk.py),
                                            random data on each, the worst over every pair of
                                            their skews within the byte's budget (+-10 ps), on
                                            the chosen codes (model)
    eye_height_long_mv, eye_height_short_mv the vertical eye at 1e-12 at that eye's centre
    worst_skew_n1_ps_C, worst_skew_n2_ps_C  the neighbours' skews of that worst eye
    eye_width_C_skew_Kps_ui                 the scan: the width with both neighbours at skew K ps
                                            (K over a whole UI, m for minus), on the chosen codes
    eye_width_C_noxt_ui, eye_height_C_noxt_mv
                                            the same codes' eye without the neighbours (reference)
    eye_width_C_post_only_ui, tap_post_db_C_post_only
                                            the row's figure when only the post tap is offered
    tap_pre_db_C, tap_post_db_C, vref_code_C, dly_code_C   the chosen codes of channel C (long,
                                            short); the taps are the ALU's settings in dB
    strobe_r_ps_C, strobe_f_ps_C            where those codes put ck_r's and ck_f's decision
                                            instants (each crossing plus the slicer's aperture
                                            delay): ps after the eye's centre (negative: earlier)
    aperture_ps                             the slicer's aperture delay at this corner (the
                                            training's, benches/aperture.py)
    nb_launch_err_C, nb_gain_C              the neighbours' launch: the largest difference of a
                                            neighbour's near end from the victim's pad edge (a
                                            share of its swing; the run fails above
                                            xtalk.LAUNCH_ERR_MAX) and the near end's launch level
                                            a volt of its source (0.5 for 40 ohm into 40 ohm)
    cpu_s_data_long, cpu_s_data_short, cpu_s_timing, cpu_s_blocks, block_runs
                                            each block run's CPU seconds, their sum and their count
    pulse_fft_err_C                         the check of the dm path's pulse at the slicer input
                                            against an FFT of the channel's S21 (model/channel.py)
                                            driven by a trapezoid of the driver's measured edge:
                                            the largest difference of the cursors (pre 1, main,
                                            post 1..3, read from each pulse's middle), each as a
                                            share of its pulse's DC swing
    pulse_fft_dt_ps_C                       the pulse's middle (over half its peak), transistors
                                            minus FFT
    pda_err_uv_C                            the check of the statistical eye's peak distortion: the
                                            worst one and worst zero from the chain against the
                                            same patterns summed as waveforms, largest |difference|
    support_lo_mv_C                         the chain's least level of a one (every bit in the chain,
                                            no noise or crosstalk) minus the worst one: between the
                                            linear split's spread (a bin a step) below and a bin above
    chain_mean_err_uv_C                     the chain's mean of a one minus the sum of its terms' means

Before its training and block runs the bench checks the Vref DAC against the receive swing
(`check_vref_dac`, on two short ngspice runs side by side, model/blocks.py run_vref_check: the
pad's two levels through the long channel into the rx_dq level, and an operating point of the
level's own DAC call at each of eight codes) and prints

    vref_dac_lo_v, vref_dac_hi_v            v(vref) at codes 0 and 63
    swing_lo_v, swing_hi_v                  the receive pad's low and high levels
    cpu_s_vref_check                        the two runs' CPU seconds

    vref_dac_ok                             1 when the check passed

When the DAC cannot place Vref over the swing's middle band (`vref_band`), its output is not
monotonic in the code or it has no operating point at a code read, the lane cannot train its Vref:
a training failure, and a lane that does not train has no eye. The bench then says why, prints
vref_dac_ok = 0, the check's readings and the rows' eye widths and heights as 0 (`untrained`), which
fail the rows eye_width_long and eye_width_short, and ends there (exit 0: the run ran and decided).
The run fails (exit non-zero) when the check's own ngspice runs fail, when a block run fails, a response is not settled, the model's own
consistency checks fail (PDA_MAX_V, the chain inside the peak distortion's bounds), the dm path's
pulse departs from the FFT of the channel's S21 by more than PULSE_FFT_MAX of its swing on either
channel (`check_fft`), or a figure is not finite.
The block runs are made on the codes that the lane trains at the same corner (benches/lanetrain.py:
ZQ, the ALU's enables at the long channel's tap, the slicer trims), and the bench prints

    train_us, pu_code, pd_code              training from reset (row training_time): the whole byte's
                                            (ZQ, ALU step for 8 DQ and DQS, the 8 lanes' 16 trims: the
                                            seq with LANES = 8 around this lane's plant, logic/run.py
                                            byte_train_cycles) in us at its 1 GHz clock; the ZQ codes
    train_us_lane                           the one lane's training (the seq with one lane), in us

    .venv/bin/python benches/model_bench.py --plot RUN_DIR OUT.png NOTE
        draws both channels' bathtubs from RUN_DIR/model.json (a run of this bench).
    .venv/bin/python benches/model_bench.py --launch-table OUT.toml NOTE S1,S2 RUN_DIR [RUN_DIR ...]
        writes the lane's neighbours' table (benches/lane_neighbours.toml) from runs of this
        bench, one a corner, with the neighbours' skews S1, S2 (ps), NOTE naming both.
"""
import json
import math
import os
import pathlib
import sys

# one thread for NumPy's linear algebra as for ngspice: a bench runs on one core (a threaded BLAS
# on a loaded machine also ran the neighbours' source solves ten times slower)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.append(str(ROOT))          # logic/run.py, the sequencer's clock (train_us)
import blocks  # noqa: E402
import channel  # noqa: E402
import choose  # noqa: E402
import stateye as se  # noqa: E402
import xtalk  # noqa: E402

UI = se.UI
# Bounds of the checks. The FFT's source and termination are the nominal 40 and 60 ohm, while the
# corner's driver and ODT run on the codes trained at the corner (within 10 % of them, docs/history.md, the model section) and
# are FinFET legs, not resistors, and the driver's edge is a trapezoid there: 0.08 of the swing
# admits that and fails a pulse a UI off (each pulse is read as a share of its own DC swing, so
# the check is of shape and time; a dm step that does not rise is refused outright).
PULSE_FFT_MAX = 0.08
PDA_MAX_V = 1e-6


# The Vref DAC against the receive swing: the band of the swing that the DAC must be able to reach,
# a share of the swing either side of its middle (`vref_band`)
VREF_BAND_HALF = 0.25


def vref_band(swing_lo, swing_hi):
    """The band (lo, hi) of Vref that the DAC must be able to reach, from the receive pad's measured
    low and high levels (V).

    The physics: the slicer decides the pad against Vref, and the place for Vref is the eye's
    vertical centre. With POD signalling into ODT to VDDQ a run of ones holds the pad at
    V_hi = VDDQ (driver and ODT both pull up: no current) and a run of zeros at
    V_lo = VDDQ R_d / (R_d + R_t), the driver's pull-down against the ODT: 0.4 VDDQ for 40 ohm
    against 60 ohm. Through a linear channel every received level is V_lo + S sum_k b_k h_k
    (S = V_hi - V_lo, h_k the pulse's cursors as shares of the swing, summing to 1), so the worst
    one, V_lo + S (h_0 + sum_{k!=0} min(0, h_k)), and the worst zero, V_lo + S sum_{k!=0}
    max(0, h_k), lie symmetric about V_lo + S / 2: the eye's centre is the swing's middle whatever
    the ISI, and a post tap of the driver moves both steady levels toward each other about the
    same middle (spice/tx_drv.sp). What moves the centre off the middle is what is not linear or
    not symmetric: the FinFET legs of the driver and the ODT (their levels depart from the
    resistor ratio), the channel's DC drop, the slicers' offsets after trim, and the register's
    other drive setting (drive_sel 60 ohm against 60 ohm: low level 0.5 VDDQ, the middle at
    0.75 VDDQ, 58 % of the 40 ohm swing). The DAC must therefore reach a quarter of the swing
    either side of its middle (VREF_BAND_HALF): from V_lo + S / 4 to V_hi - S / 4, 0.55 to
    0.85 VDDQ on the nominal swing, against the DAC's nominal range of 0.5 to 0.894 VDDQ
    (spice/rx_dq.sp). Raises ValueError unless both levels are finite and V_hi > V_lo."""
    lo, hi = float(swing_lo), float(swing_hi)
    if not (math.isfinite(lo) and math.isfinite(hi)) or not hi > lo:
        raise ValueError(f"the receive swing's levels are not a swing: low {lo:.4g} V, high {hi:.4g} V")
    s = hi - lo
    return lo + VREF_BAND_HALF * s, hi - VREF_BAND_HALF * s


def check_vref_dac(r):
    """Decide on the Vref check's readings (model/blocks.py read_swing_run and read_dac_log:
    'codes' in rising order, 'vref_v' at each, 'swing_lo_v', 'swing_hi_v'). Returns the figures
    vref_dac_lo_v (the reading at the lowest code), vref_dac_hi_v (at the highest), swing_lo_v and
    swing_hi_v. Raises ValueError, saying why, when a reading is missing (None: no operating point
    at that code) or not finite, the codes are not 0 .. 63 in rising order, the output does not
    rise at every code step read (not monotonic), or its range does not cover the band of
    `vref_band` at both ends."""
    codes = [int(c) for c in r["codes"]]
    raw = list(r["vref_v"])
    if len(codes) != len(raw) or len(codes) < 2:
        raise ValueError(f"Vref check: {len(raw)} readings for {len(codes)} codes")
    if codes[0] != 0 or codes[-1] != 63 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError(f"Vref check: codes {codes} are not 0 .. 63 in rising order")
    band = vref_band(r["swing_lo_v"], r["swing_hi_v"])
    if any(x is None for x in raw):
        got = ", ".join(f"{x:.4f} V at {c}" for c, x in zip(codes, raw) if x is not None)
        raise ValueError(f"the Vref DAC's output has no operating point at code(s) "
                         f"{', '.join(str(c) for c, x in zip(codes, raw) if x is None)}"
                         f" (read: {got or 'none'}; the receive swing's middle band "
                         f"{band[0]:.4f} .. {band[1]:.4f} V)")
    v = [float(x) for x in raw]
    if not all(math.isfinite(x) for x in v):
        raise ValueError(f"Vref check: a reading is not finite: {v}")
    for (c0, a), (c1, b) in zip(zip(codes, v), zip(codes[1:], v[1:])):
        if not b > a:
            raise ValueError(f"the Vref DAC is not monotonic: {b:.4f} V at code {c1} against "
                             f"{a:.4f} V at code {c0}")
    figs = {"vref_dac_lo_v": v[0], "vref_dac_hi_v": v[-1], "swing_lo_v": float(r["swing_lo_v"]),
            "swing_hi_v": float(r["swing_hi_v"])}
    if v[0] > band[0] or v[-1] < band[1]:
        raise ValueError(
            f"the Vref DAC's range {v[0]:.4f} .. {v[-1]:.4f} V (codes 0 .. 63) does not cover the "
            f"receive swing's middle band {band[0]:.4f} .. {band[1]:.4f} V (swing "
            f"{figs['swing_lo_v']:.4f} .. {figs['swing_hi_v']:.4f} V)")
    return figs


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def untrained(reason, readings, cost):
    """The bench's end when the Vref check decided that the DAC cannot serve (check_vref_dac
    raised): a training failure. No Vref code places the slicers' threshold in the receive swing's
    middle band, so the lane cannot train its Vref, and a lane that does not train carries no data:
    its eye is none. Prints the reason, the check's readings, vref_dac_ok = 0 and the rows' eye
    figures as 0 (no trained eye), which fail their rows, and exits 0: the run ran and decided. A
    check that could not run (its ngspice run failed) is not this: `fail`."""
    print(f"model: training failure: {reason}; the lane cannot train its Vref, so it has no "
          f"trained eye: the eye widths and heights are 0", file=sys.stderr, flush=True)
    figs = {"vref_dac_ok": 0, "cpu_s_vref_check": float(cost["cpu_s"])}
    for k in ("swing_lo_v", "swing_hi_v"):
        v = readings.get(k)
        if isinstance(v, (int, float)) and math.isfinite(v):
            figs[k] = float(v)
    for chan in blocks.CHANNELS:
        figs[f"eye_width_{chan}_ui"] = 0.0
        figs[f"eye_height_{chan}_mv"] = 0.0
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    sys.exit(0)


def train_us(cycles):
    """Training from reset in us (row training_time): the sequencer's cycle count at its word clock
    (logic/run.py CLK_HZ, 1 GHz). Raises ValueError unless cycles is a positive whole number."""
    from logic.run import CLK_HZ
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise ValueError(f"train_us: the training's cycle count {cycles!r} is not a positive integer")
    return cycles / CLK_HZ * 1e6


def _middle(t, p):
    """The middle of the span over which a pulse stands above half its peak (a flat or twin-peaked
    top leaves its argmax ill defined; this point is not)."""
    above = np.flatnonzero(p >= 0.5 * p.max())
    return 0.5 * (t[above[0]] + t[above[-1]])


def pulse_fft_check(d, chan):
    """(largest cursor difference as a share of the DC swing, main cursor time difference s).
    The cursors are read at the pulse's middle (`_middle`) and whole UIs from it, each pulse at its
    own middle; the time difference is that of the middles."""
    ch = channel.design_channels()[f"chan_{chan}"]
    dt, pre = d["dt"], d["pre"]
    rise, fall = np.asarray(d["dm_rise"]), np.asarray(d["dm_fall"])
    tau = -pre + np.arange(rise.size) * dt
    p = rise + np.interp(tau - UI, tau, fall, left=0.0, right=fall[-1])
    a_tr = rise[-1]
    if not a_tr > 0:
        raise ValueError(f"{chan}: the dm path's rising step ends at {a_tr:.4g} V (it must rise)")
    e2080, d_tx = blocks.driver_edge(d["tx_rise"], dt, pre)
    edge = e2080 / 0.6
    t, v = channel.pulse_response(ch, UI, 40.0, 60.0, edge=edge, dt=dt)
    g = channel.dc_gain(ch, 40.0, 60.0)
    tf = t - UI / 2 + d_tx                       # the FFT pulse's rising 50 % at the driver's delay
    tm, tm_fft = _middle(tau, p), _middle(tf, v)
    errs = []
    for k in (-1, 0, 1, 2, 3):
        x = tm + k * UI
        errs.append(abs(np.interp(x, tau, p) / a_tr - np.interp(x, tf, v) / g))
    return max(errs), tm - tm_fft


def check_fft(err, chan):
    """Raise ValueError unless the FFT check's error (pulse_fft_check's first value) is a finite
    number within PULSE_FFT_MAX: the bench fails on it."""
    if not math.isfinite(err) or not 0 <= err <= PULSE_FFT_MAX:
        raise ValueError(f"{chan}: the dm path's pulse departs from the FFT of the channel's S21 by "
                         f"{err:.4g} of its swing (at most {PULSE_FFT_MAX} allowed)")


def pda_check(r, u):
    """(largest |chain - waveform sum| over the worst one and zero, V; the worst one, V)."""
    pd = se.peak_distortion(r, u)
    e1 = abs(pd["one"] - se.pattern_value(r, pd["one_bits"], u, pd["j0"]))
    e0 = abs(pd["zero"] - se.pattern_value(r, pd["zero_bits"], u, pd["j0"]))
    return max(e1, e0), pd


def support_check(r, u, dv=0.25e-3):
    """The chain against the peak distortion, with every bit in the chain (no Gaussian part) and
    no noise or crosstalk: (least level of a one with any probability minus the worst one, the
    band it may lie in, the chain's mean of a one minus the mean summed term by term). The linear
    split between bins spreads a pattern's mass by at most a bin a step, so the least level lies
    from steps * dv below the worst one to one bin above it; the mean is exact."""
    u = float(u)
    v, P1, _, gm, _ = se.distributions(r, np.array([u]), dv, crosstalk=False, isi_exact_v=0.0)
    pd = se.peak_distortion(r, u)
    js, R, F = se._edge_tables(r, np.array([u]))
    Pc, A = se._pulse_tables(js, R, F)
    i0 = int(np.flatnonzero(js == 0)[0])
    mean = r.base + Pc[i0, 0] + 0.5 * A[i0, 0] + sum(0.5 * (Pc[k, 0] + A[k, 0])
                                                     for k in range(js.size) if k != i0)
    lo = v[np.flatnonzero(P1[0] > 0).min()]
    return lo - pd["one"], (-(js.size + 4) * dv, dv), float(P1[0] @ v + gm[0] - mean)


def plot(run_dir, out, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    m = json.loads((pathlib.Path(run_dir) / "model.json").read_text())
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    for chan, col in (("long", "C0"), ("short", "C1")):
        c = m["chosen"][chan]
        u = (np.asarray(c["u"]) - c["centre"]) / UI
        ax.semilogy(u, np.maximum(c["ber_j"], 1e-30), col,
                    label=f"{chan}: {c['eye_width_ui']:.3f} UI at 1e-12 with crosstalk (taps "
                          f"{c['tap_pre_db']} / {c['tap_post_db']} dB, Vref code {c['vref_code']}, "
                          f"DQS code {c['dly']})")
        ux = (np.asarray(c["u_noxt"]) - c["centre"]) / UI
        ax.semilogy(ux, np.maximum(c["ber_j_noxt"], 1e-30), col, ls="--", lw=0.9,
                    label=f"{chan} without the neighbours")
        for s in c["strobe_u"]:
            ax.axvline((s - c["centre"]) / UI, color=col, ls=":", lw=1)
    ax.axhline(1e-12, color="k", lw=0.8)
    ax.set_ylim(1e-30, 1)
    ax.set_xlabel("sampling time from the eye centre (UI)")
    ax.set_ylabel("BER (estimate)")
    ax.set_title(f"Statistical eye (model): bathtubs, 0.6 ps rms jitter, 2 mV rms noise\n{note}",
                 fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


TABLE_HEAD = """# Generated by `benches/model_bench.py --launch-table` from the model bench's runs named below; do
# not edit. The lane's neighbours (benches/lane.py neighbour_source): at each corner the victim's
# bit timing on its cursor inputs in the lane's frame (t0_ps, offsets_ps: the timing run), each
# neighbour's per-unit source edge of each cursor path and direction on the common axis tau_ps
# from that input's 50 % crossing (the victim's launched pad edge through the neighbour's near end,
# model/xtalk.py source_of, over the units of that path on the run's codes), and the neighbours'
# skews (skew_ps, n1 and n2), named below with the runs.
"""


def launch_table(out, note, skews_ps, run_dirs):
    """Write the lane's neighbours' table (TABLE_HEAD, then `note`: the runs and the skews named)
    from model bench runs (RUN_DIR/blocks.json), one a corner, the long channel's data run, with
    the neighbours' skews skews_ps (n1, n2; whole ps) at every corner."""
    if len(skews_ps) != 2 or any(int(x) != x for x in skews_ps):
        raise ValueError(f"launch_table: two whole-ps skews needed, got {skews_ps!r}")
    lines = [TABLE_HEAD.rstrip("\n")] + [f"# {ln}" for ln in note.splitlines()]
    seen = set()
    for rd in run_dirs:
        rd = pathlib.Path(rd)
        res = json.loads((rd / "blocks.json").read_text())
        corner = res["corner"]
        if corner in seen:
            raise ValueError(f"launch_table: corner {corner} given twice")
        seen.add(corner)
        d, tm = res["data"]["long"], res["timing"]
        total, n_l = se.code_units(res["codes"])
        per = {"dm": total - n_l, "dpost": n_l}
        dt, pre = d["dt"], d["pre"]
        tau = -pre + np.arange(len(d["tx_dm_rise"])) * dt
        shapes = {}
        for nb in xtalk.NEIGHBOURS:
            hn = np.asarray(d[f"{nb}_near_step"]) / res["vdd"]
            shapes[nb] = {ev: xtalk.source_of(d[f"tx_{ev}"], hn, dt, pre) / per[ev.split("_")[0]]
                          for ev in xtalk.TX_EDGES}
        # the axis: 1 ps from 5 ps before the first change of any shape (10 uV a unit) to the
        # launch's end
        first = min(int(np.flatnonzero(np.abs(a - a[0]) > 1e-5)[0])
                    for sh in shapes.values() for a in sh.values())
        t_lo = np.floor(tau[first] * 1e12 - 5)
        axis = np.arange(t_lo, xtalk.DRIVER_EDGE_REF * 1e12 + 0.5, 1.0)
        lines += ["", f"[{corner}]", f"t0_ps = {1e12 * tm['t0']:.4f}",
                  f"skew_ps = [{skews_ps[0]:.0f}, {skews_ps[1]:.0f}]",
                  "tau_ps = [" + ", ".join(f"{x:.0f}" for x in axis) + "]"]
        for path in ("dm", "dpost"):
            o = tm["offsets"][path]
            lines.append(f"offsets_ps.{path} = {{ " + ", ".join(
                f"{k} = {1e12 * o[k]:.4f}" for k in ("even_rise", "even_fall", "odd_rise", "odd_fall"))
                + " }")
        for nb in xtalk.NEIGHBOURS:
            for ev in xtalk.TX_EDGES:
                a = np.interp(axis * 1e-12, tau, shapes[nb][ev])
                a -= a[0]
                lines.append(f"{nb}.{ev} = [" + ", ".join(f"{x:.6g}" for x in a) + "]")
    pathlib.Path(out).write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--launch-table":
        if len(sys.argv) < 6:
            sys.exit("usage: model_bench.py --launch-table OUT.toml NOTE S1,S2 RUN_DIR [RUN_DIR ...]")
        launch_table(sys.argv[2], sys.argv[3], [int(x) for x in sys.argv[4].split(",")], sys.argv[5:])
        return
    if len(sys.argv) > 1 and sys.argv[1] == "--plot":
        if len(sys.argv) != 5:
            sys.exit("usage: model_bench.py --plot RUN_DIR OUT.png NOTE")
        plot(*sys.argv[2:5])
        return
    import runcost
    runcost.at_exit(__file__)    # wall_s_run and cpu_s_run, the run's own cost, when it ends
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR"):
        fail("$SIGNOFF_DIR is not set (run through signoff)")
    # The Vref DAC against the receive swing, first: a DAC that cannot reach the swing's middle
    # fails the training here, before the training's and the block runs' time. It runs on the
    # fixed ZQ and ODT codes of benches/lane_codes.toml (model/blocks.py vref_check_codes), not
    # the trained ones, so that it needs no training: the swing's low level is set by the ratio of
    # the driver's pull-down to the ODT, and the fixed codes keep that ratio at every corner (the
    # ODT's legs are copies of the driver's pull-up leg and move with the corner as the driver's
    # legs do: at ss the driver gives 50.86 ohm pull-down at code 80 and 79.19 ohm pull-up at code
    # 53, a low level of 0.391 VDDQ against 0.398 at tt, spice/tx_drv.sp), so by those figures the
    # band lies within a few mV of the trained codes' one (not run on trained codes). Measured (signoff sim ... model, each corner): the DAC
    # 0.3500 .. 0.6256 V against the band 0.3895 .. 0.5965 V at tt (39.5 and 29.1 mV to spare),
    # 0.3325 .. 0.5943 against 0.3638 .. 0.5646 V at ss (31.3, 29.7 mV), 0.3675 .. 0.6569 against
    # 0.4142 .. 0.6281 V at ff (46.7, 28.8 mV); 72 to 75 CPU s for the two runs. With the DAC's
    # supply pins swapped on its call in spice/rx_dq.sp the bench ends here: at tt 115 s after its
    # start (no operating point at code 0, 0.19 to 0.28 V at the other codes), at ss after 70 s
    # (not monotonic: 0.2312 V at code 15 against 0.2417 V at code 0), at ff after 358 s (no
    # operating point at any code; ngspice's transient fallback for the operating point took most
    # of that time).
    try:
        vr, vr_cost = blocks.run_vref_check(run_dir / "vref_check", os.environ["SIGNOFF_CORNER"],
                                            log=lambda s: print(s, flush=True))
    except KeyError as e:
        fail(f"${e.args[0]} is not set (run through signoff)")
    except (RuntimeError, ValueError) as e:
        fail(f"the Vref check did not run: {e}")
    try:
        vfigs = check_vref_dac(vr)
    except ValueError as e:
        untrained(str(e), vr, vr_cost)
    print("model: Vref check passed: " + ", ".join(f"{k} {v:.4f}" for k, v in vfigs.items())
          + f" (band {', '.join(f'{x:.4f}' for x in vref_band(vfigs['swing_lo_v'], vfigs['swing_hi_v']))}), "
          f"{vr_cost['cpu_s']:.1f} CPU s", flush=True)
    # The codes the block runs are made on: trained at this corner as the lane trains them
    # (benches/lanetrain.py: the zq level's replica table, the slicers' offsets, the sequencer RTL's
    # ZQ search, ALU step and trims), so the model sees the driver that ZQ set at this corner.
    import lanetrain
    try:
        trained, record = lanetrain.train_lane(
            run_dir / "train", os.environ["SIGNOFF_CORNER"], "long", os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            log=lambda s: print(s, flush=True))
    except KeyError as e:
        fail(f"${e.args[0]} is not set (run through signoff)")
    except (RuntimeError, ValueError) as e:
        fail(str(e))
    try:
        res = blocks.run_blocks(run_dir, log=lambda s: print(s, flush=True))
    except (RuntimeError, ValueError) as e:
        fail(str(e))
    # the slicer's decision instant: its aperture delay, measured by the training at this corner
    res["aperture"] = record["aperture_s"]
    (run_dir / "blocks.json").write_text(json.dumps(res))
    figs = dict(vfigs, vref_dac_ok=1)
    figs["cpu_s_vref_check"] = vr_cost["cpu_s"]
    figs["aperture_ps"] = 1e12 * record["aperture_s"]
    for tag, c in res["cost"].items():
        figs[f"cpu_s_{tag}"] = c["cpu_s"]
    figs["cpu_s_blocks"] = sum(c["cpu_s"] for c in res["cost"].values())
    figs["block_runs"] = len(res["cost"])
    # training from reset (row training_time): the whole byte's, 8 DQ lanes and DQS, in us at the 1 GHz
    # word clock. The lane's training (record["train_cycles"]) is a seq of one slicer lane; the byte's
    # seq (rtl/byte_top.sv, LANES = 8) runs the same ZQ searches and ALU step once (the ALU step loads the
    # 9 channels' enables, DQS's among them, at once) and then trims the 8 lanes' two slicers one after
    # the other. logic/run.py byte_train_cycles runs that seq around the lane's plant, every lane's
    # slicers answering from this lane's tables, and counts its clocks from the start edge after reset
    # to the end of the last trim. train_us_lane is the one lane's figure beside it.
    try:
        from logic.run import byte_train_cycles
        figs["train_us"] = train_us(byte_train_cycles(record["plant"], workdir=str(run_dir / "logic_byte")))
        figs["train_us_lane"] = train_us(record["train_cycles"])
    except (ValueError, RuntimeError) as e:
        fail(str(e))
    figs["pu_code"], figs["pd_code"] = record["pu_code"], record["pd_code"]
    chosen = {}
    try:
        for chan in blocks.CHANNELS:
            cache = {}
            c = choose.choose(res, chan, crosstalk=True, pre_tap=True, cache=cache)
            c1 = choose.choose(res, chan, crosstalk=True, pre_tap=False, cache=cache)
            e = c.pop("eye")
            nx = c.pop("eye_noxt")
            figs[f"eye_width_{chan}_ui"] = c["eye_width_ui"]
            figs[f"eye_height_{chan}_mv"] = 1e3 * c["eye_height_v"]
            figs[f"worst_skew_n1_ps_{chan}"], figs[f"worst_skew_n2_ps_{chan}"] = c["worst_skews_ps"]
            for k, w in c["scan"].items():
                figs[f"eye_width_{chan}_skew_{'m' if k < 0 else ''}{abs(k)}ps_ui"] = w
            figs[f"eye_width_{chan}_noxt_ui"] = nx["width_ui"]
            figs[f"eye_height_{chan}_noxt_mv"] = 1e3 * nx["height"]
            figs[f"eye_width_{chan}_post_only_ui"] = c1["eye_width_ui"]
            figs[f"tap_post_db_{chan}_post_only"] = c1["tap_post_db"]
            figs[f"tap_pre_db_{chan}"] = c["tap_pre_db"]
            figs[f"tap_post_db_{chan}"] = c["tap_post_db"]
            figs[f"vref_code_{chan}"] = c["vref_code"]
            figs[f"dly_code_{chan}"] = c["dly"]
            figs[f"strobe_r_ps_{chan}"] = 1e12 * (c["strobe_u"][0] - c["centre"])
            figs[f"strobe_f_ps_{chan}"] = 1e12 * (c["strobe_u"][1] - c["centre"])
            lc = c["launch_checks"]
            figs[f"nb_launch_err_{chan}"] = max(v["err"] for v in lc.values())
            figs[f"nb_gain_{chan}"] = min(v["g"] for v in lc.values())
            if figs[f"nb_launch_err_{chan}"] > xtalk.LAUNCH_ERR_MAX:
                fail(f"{chan}: a neighbour's near end lies {figs[f'nb_launch_err_{chan}']:.3f} of the "
                     f"swing from the victim's pad edge (over {xtalk.LAUNCH_ERR_MAX})")
            c["u"], c["ber_j"] = e["u"].tolist(), e["ber_j"].tolist()
            c["u_noxt"], c["ber_j_noxt"] = nx["u"].tolist(), nx["ber_j"].tolist()
            c["enables"] = {k: list(v) for k, v in c["enables"].items()}
            c["post_only"] = {k: c1[k] for k in ("tap_post_db", "vref_code", "dly", "eye_width_ui",
                                                 "eye_height_v", "worst_skews_ps")}
            chosen[chan] = c
            err, dtm = pulse_fft_check(res["data"][chan], chan)
            figs[f"pulse_fft_err_{chan}"] = err
            check_fft(err, chan)
            figs[f"pulse_fft_dt_ps_{chan}"] = 1e12 * dtm
            r = choose._victim(res, chan, c["post_units"], c["pre_units"])
            pe, _ = pda_check(r, c["centre"])
            figs[f"pda_err_uv_{chan}"] = 1e6 * pe
            d_lo, band, d_mean = support_check(r, c["centre"])
            figs[f"support_lo_mv_{chan}"] = 1e3 * d_lo
            figs[f"chain_mean_err_uv_{chan}"] = 1e6 * d_mean
            if pe > PDA_MAX_V:
                fail(f"{chan}: peak distortion and the waveform sum differ by {pe:.3g} V")
            if not band[0] <= d_lo <= band[1] or abs(d_mean) > 1e-6:
                fail(f"{chan}: the chain's least one lies {1e3 * d_lo:.3f} mV from the worst case "
                     f"(band {1e3 * band[0]:.2f} .. {1e3 * band[1]:.2f} mV), its mean "
                     f"{1e6 * d_mean:.3f} uV from the sum of the terms")
    except ValueError as e:
        fail(str(e))
    (run_dir / "model.json").write_text(json.dumps({"figures": figs, "chosen": chosen}))
    for k, v in figs.items():
        if not math.isfinite(float(v)):
            fail(f"{k} is not finite")
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
