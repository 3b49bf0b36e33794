#!/usr/bin/env python3
"""The routing margin: the long channel's eye width at 1e-12 against its far-end imbalance k_C - k_L.

Beyond the specification (no row of signoff/bytepodslice.limits.toml names this bench, so
`signoff run` never runs it): `make fext_sweep` runs it through `signoff sim` at tt and ss and
draws docs/img/fext_margin.png. Run by signoff as the command of [[bench]] fext_sweep, at one
corner:

1. Training as the model bench does it (benches/model_bench.py main: benches/lanetrain.py
   train_lane for the long channel), so the block runs are made on this corner's trained codes.
   The training's three ngspice runs go two at a time here (`WORKERS`).
2. For each imbalance d of IMBALANCES, the channel set of model/channel.py with k_cap = k_ind + d
   (`variant_params`; every other parameter the committed set's, the loss fit made again, so the
   through loss stays 10 dB at 8 GHz and each line's self capacitance, impedance and delay stay
   those of the committed channel). Its chan_long.sp is written into the run's own folder
   (RUN/dMM/chan_long.sp), never over channels/; at d = 0 it must equal the committed
   channels/chan_long.sp (the run fails otherwise).
3. The block runs of model/blocks.py: one data run of the long channel per d, on that folder's
   chan_long.sp (data_deck's channel_file), and one timing run (the serializer's bit timing on the
   cursor inputs and the DQS strobes, with the DQS pair on the committed chan_long). The six runs
   go two at a time (benches/ngbatch.py side_by_side with two workers), one ngspice thread each.
4. The model's choice on each d's data run with the timing run (model/choose.py choose(res,
   'long', crosstalk=True, pre_tap=True)): the taps ranked on the eye with both neighbours.

The DQS code enters no figure here: choose takes the eye width and height as the worst over the
neighbours' skews of the byte's budget at the chosen Vref, over the whole bathtub, before it picks
the DQS code whose strobes lie nearest that eye's centre. The timing run is made for the victim's
and the neighbours' bit timing on the cursor inputs (stateye.from_blocks, xtalk.neighbour_paths),
which no channel bears on.

Figures (MM: d in thousandths, m for minus; d = -0.011 is dm011, d = 0 is d000):

    eye_width_long_ui_dMM     eye width at 1e-12, both neighbours' crosstalk (the model bench's
                              eye_width_long_ui on that channel)
    eye_height_long_mv_dMM    the vertical eye at 1e-12 at that eye's centre
    tap_post_db_dMM, tap_pre_db_dMM   the chosen taps (dB)
    k_c_dMM                   k_C = C_m / C_t of the variant's built channel
    fext_8ghz_db_dMM          its victim-to-neighbour far-end coupling at 8 GHz (analytic)
    cpu_s_data_long_dMM, cpu_s_timing, cpu_s_blocks    each block run's CPU seconds, their sum
    pu_code, pd_code          the ZQ codes the training found

The run fails (exit non-zero) when the training or a block run fails, a variant's k_C - k_L is not
its d, the d = 0 variant differs from the committed channel, a neighbour's launch check fails
(xtalk.LAUNCH_ERR_MAX, as in the model bench), or a figure is missing or not finite.

    .venv/bin/python benches/fext_sweep.py --plot OUT.png NOTE RUN_DIR [RUN_DIR ...]
        draws the width against d from RUN_DIR/sweep.json (one run of this bench a corner).
"""
import json
import math
import os
import pathlib
import sys
import textwrap
import tomllib

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import blocks  # noqa: E402
import channel  # noqa: E402
import ngbatch  # noqa: E402

#: the imbalances k_C - k_L of the sweep: 0 is the committed channel, -0.011 the old normalisation
#: (C_m = 0.08 C_g, k_C = 0.069)
IMBALANCES = (0.0, -0.005, -0.011, -0.015, -0.02)
COMMITTED_D = 0.0
OLD_D = -0.011
#: ngspice processes at a time (one thread each)
WORKERS = 2
CHAN = "long"
PER_D = ("eye_width_long_ui", "eye_height_long_mv", "tap_post_db", "tap_pre_db", "k_c",
         "fext_8ghz_db", "cpu_s_data_long")
K_TOL = 1e-5           # k_C of the built channel against k_L + d (its capacitances carry 6 digits)


def fail(msg):
    print(f"fext_sweep: {msg}", file=sys.stderr)
    sys.exit(1)


def tag(d):
    """The figure suffix of imbalance d: 'd' then 'm' for minus, then d in thousandths, three
    digits (-0.011 -> 'dm011', 0 -> 'd000'). Raises unless d is a whole number of thousandths."""
    if isinstance(d, bool) or not isinstance(d, (int, float)) or not math.isfinite(d):
        raise ValueError(f"fext_sweep: imbalance {d!r} is not a number")
    m = round(abs(d) * 1000)
    if abs(abs(d) * 1000 - m) > 1e-6 or m > 999:
        raise ValueError(f"fext_sweep: imbalance {d!r} is not a whole number of thousandths below 1")
    return f"d{'m' if d < 0 and m else ''}{m:03d}"


def figure_names(imbalances=IMBALANCES):
    """Every figure the bench prints, in order."""
    names = ["pu_code", "pd_code", "cpu_s_timing", "cpu_s_blocks"]
    for d in imbalances:
        names += [f"{k}_{tag(d)}" for k in PER_D]
    return names


def variant_params(d, base=None):
    """The channel parameter set (model/channel.py) with k_cap = k_ind + d, all else the base set's
    (default: the committed one); validated by channel.check_params."""
    p = channel.load_params() if base is None else channel.check_params(base)
    p["k_cap"] = p["k_ind"] + float(d)
    return channel.check_params(p)


def variant_channel(d):
    """(chan_long's netlist text, its figures) for imbalance d: k_c (C_m / C_t of its sections),
    k_l, fext_8ghz_db and loss_8ghz_db. Raises when a section's k_C - k_L is not d within K_TOL,
    or, at d = 0, the text is not the committed channels/chan_long.sp."""
    ch = channel.design_channels(variant_params(d))["chan_long"]
    kc = [s.cm / s.ct for s in ch.sections]
    kl = [s.k_ind for s in ch.sections]
    for a, b in zip(kc, kl):
        if abs((a - b) - d) > K_TOL:
            raise ValueError(f"fext_sweep: the variant of d = {d:g} has k_C - k_L = {a - b:.6g}")
    text = channel.netlist(ch)
    if ".subckt chan_long near far n1_near n1_far n2_near n2_far gnd" not in text:
        raise ValueError(f"fext_sweep: the variant of d = {d:g} defines no chan_long")
    if d == COMMITTED_D and text != (ROOT / "channels" / "chan_long.sp").read_text():
        raise ValueError("fext_sweep: the variant of d = 0 is not the committed channels/chan_long.sp")
    s = channel.analytic_summary(ch)
    return text, {"k_c": kc[0], "k_l": kl[0], "fext_8ghz_db": s["fext_db"], "loss_8ghz_db": s["loss_db"]}


def write_variant(folder, d):
    """Write chan_long.sp of imbalance d into `folder`, under a comment that names the variant;
    return (its path, variant_channel's figures)."""
    text, info = variant_channel(d)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = (f"* Variant written by benches/fext_sweep.py: k_cap = k_ind + ({d:g}) = {info['k_c']:.6g}"
            f" (k_C - k_L = {d:g}),\n* every other parameter model/channel.py's committed set.\n")
    path = folder / "chan_long.sp"
    path.write_text(head + text)
    return path, info


def run_jobs(jobs, log=print, workers=WORKERS):
    """jobs: [(key, folder, tag, deck text, saved nets, stop time)]; each deck is written to its own
    folder and run there (model/blocks.py run_ngspice), `workers` at a time. Returns {key:
    (waveforms, CPU s, Newton iterations)}; raises the first failure once every started run ended."""
    keys = [j[0] for j in jobs]
    if len(set(keys)) != len(keys):
        raise ValueError(f"run_jobs: keys must differ, got {keys}")

    def call(job):
        key, folder, tg, text, saved, tstop = job

        def go():
            log(f"fext_sweep: block run {key} started")
            out = blocks.run_ngspice(folder, tg, text, saved, tstop,
                                     lambda m: log(f"fext_sweep: block run {key}, {m} min"))
            log(f"fext_sweep: block run {key} done, {out[1]:.1f} CPU s")
            return out
        return go

    return dict(zip(keys, ngbatch.side_by_side([call(j) for j in jobs], workers)))


def figures_of(d, choice, info, cpu_s):
    """The figures of one imbalance from choose's result, the variant's figures and the data run's
    CPU seconds."""
    t = tag(d)
    return {f"eye_width_long_ui_{t}": float(choice["eye_width_ui"]),
            f"eye_height_long_mv_{t}": 1e3 * float(choice["eye_height_v"]),
            f"tap_post_db_{t}": int(choice["tap_post_db"]),
            f"tap_pre_db_{t}": int(choice["tap_pre_db"]),
            f"k_c_{t}": float(info["k_c"]),
            f"fext_8ghz_db_{t}": float(info["fext_8ghz_db"]),
            f"cpu_s_data_long_{t}": float(cpu_s)}


def check_figures(figs, imbalances=IMBALANCES):
    """Raise ValueError unless every figure of figure_names is present and finite, and no other is,
    and each width lies in 0..1 UI."""
    want = figure_names(imbalances)
    missing = [k for k in want if k not in figs]
    extra = sorted(set(figs) - set(want))
    if missing or extra:
        raise ValueError(f"fext_sweep: figures missing {missing}, unknown {extra}")
    for k in want:
        v = figs[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"fext_sweep: {k} = {v!r} is not a finite number")
    for d in imbalances:
        w = figs[f"eye_width_long_ui_{tag(d)}"]
        if not 0 <= w <= 1:
            raise ValueError(f"fext_sweep: eye_width_long_ui_{tag(d)} = {w!r} is outside 0..1 UI")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--plot":
        if len(sys.argv) < 5:
            sys.exit("usage: fext_sweep.py --plot OUT.png NOTE RUN_DIR [RUN_DIR ...]")
        try:
            plot(sys.argv[2], sys.argv[3], sys.argv[4:])
        except (OSError, ValueError, KeyError) as e:
            fail(f"plot: {e}")
        return
    if not os.environ.get("SIGNOFF_DIR"):
        fail("$SIGNOFF_DIR is not set (run through signoff)")
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        fail(f"${e.args[0]} is not set (run through signoff)")
    import choose
    import lane
    import lanetrain
    import xtalk
    log = lambda s: print(s, flush=True)  # noqa: E731
    try:
        _, record = lanetrain.train_lane(run_dir / "train", corner, CHAN, header, netlist, vdd,
                                         log=log, workers=WORKERS)
    except (RuntimeError, ValueError) as e:
        fail(str(e))
    infos = {}
    jobs = []
    try:
        text, tstop, saved, _, dly_list, windows, sent = blocks.timing_deck(corner, header, netlist,
                                                                            vdd, CHAN)
        jobs.append(("timing", run_dir / "timing", "timing", text, saved, tstop))
        for d in IMBALANCES:
            folder = run_dir / tag(d)
            path, infos[d] = write_variant(folder, d)
            log(f"fext_sweep: {tag(d)}: k_C {infos[d]['k_c']:.5f}, k_L {infos[d]['k_l']:.5f}, "
                f"FEXT {infos[d]['fext_8ghz_db']:.1f} dB at 8 GHz, loss {infos[d]['loss_8ghz_db']:.3f} dB")
            text, tstop, saved, _ = blocks.data_deck(CHAN, corner, header, netlist, vdd,
                                                     channel_file=path)
            jobs.append((tag(d), folder, f"data_{CHAN}", text, saved, tstop))
    except (OSError, ValueError) as e:
        fail(str(e))
    try:
        out = run_jobs(jobs, log)
    except (RuntimeError, ValueError, OSError) as e:
        fail(str(e))
    figs = {"pu_code": record["pu_code"], "pd_code": record["pd_code"],
            "cpu_s_timing": out["timing"][1],
            "cpu_s_blocks": sum(o[1] for o in out.values())}
    chosen = {}
    try:
        timing = blocks.read_timing_run(out["timing"][0], vdd, sent, dly_list, windows)
        timing["channel"] = CHAN
        data = {tag(d): blocks.read_data_run(out[tag(d)][0], CHAN, vdd) for d in IMBALANCES}
        # what the block runs gave, as the model bench keeps it (blocks.json), one data run a d
        (run_dir / "blocks.json").write_text(json.dumps(
            {"corner": corner, "vdd": vdd, "codes": lane.codes(corner), "timing": timing,
             "data": data, "cost": {k: {"cpu_s": o[1], "newton_iterations": o[2]}
                                    for k, o in out.items()}}))
        alu = None
        for d in IMBALANCES:
            cpu = out[tag(d)][1]
            res = {"corner": corner, "vdd": vdd, "codes": lane.codes(corner),
                   "data": {CHAN: data[tag(d)]}, "timing": timing,
                   "aperture": record["aperture_s"]}     # the slicer's decision instant (training)
            cache = {} if alu is None else {"alu": alu}
            c = choose.choose(res, CHAN, crosstalk=True, pre_tap=True, cache=cache)
            alu = cache["alu"]
            err = max(v["err"] for v in c["launch_checks"].values())
            if err > xtalk.LAUNCH_ERR_MAX:
                fail(f"{tag(d)}: a neighbour's near end lies {err:.3f} of the swing from the "
                     f"victim's pad edge (over {xtalk.LAUNCH_ERR_MAX})")
            figs.update(figures_of(d, c, infos[d], cpu))
            chosen[tag(d)] = {"d": d, "eye_width_ui": c["eye_width_ui"],
                              "eye_height_v": c["eye_height_v"], "tap_pre_db": c["tap_pre_db"],
                              "tap_post_db": c["tap_post_db"], "vref_code": c["vref_code"],
                              "worst_skews_ps": [float(x) for x in c["worst_skews_ps"]],
                              **infos[d]}
            log(f"fext_sweep: {tag(d)}: eye width {c['eye_width_ui']:.3f} UI, "
                f"{1e3 * c['eye_height_v']:.1f} mV")
        check_figures(figs)
    except ValueError as e:
        fail(str(e))
    (run_dir / "sweep.json").write_text(json.dumps(
        {"corner": corner, "imbalances": list(IMBALANCES), "figures": figs, "chosen": chosen}))
    for k in figure_names():
        v = figs[k]
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def width_limit():
    """The specification's least eye width of the long channel (row eye_width_long of
    signoff/bytepodslice.limits.toml), UI."""
    lim = tomllib.loads((ROOT / "signoff" / "bytepodslice.limits.toml").read_text())
    rows = [r for r in lim.get("spec", []) if r.get("name") == "eye_width_long"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise ValueError("the limits name no single eye_width_long row with a min")
    return float(rows[0]["min"])


def read_sweep(run_dir):
    """(corner, [d], [width UI]) of one run's sweep.json, checked as the bench checks them."""
    s = json.loads((pathlib.Path(run_dir) / "sweep.json").read_text())
    ds = [float(d) for d in s["imbalances"]]
    check_figures(s["figures"], ds)
    return s["corner"], ds, [s["figures"][f"eye_width_long_ui_{tag(d)}"] for d in ds]


def plot(out, note, run_dirs):
    """The width against d of each run (a corner each), the specification's limit marked, d = 0
    (the committed channel) and d = -0.011 (the old normalisation) labelled; PNG at 80 dpi."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = [read_sweep(rd) for rd in run_dirs]
    corners = [r[0] for r in runs]
    if len(set(corners)) != len(corners):
        raise ValueError(f"a corner given twice: {corners}")
    lim = width_limit()
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=80)
    for (corner, ds, ws), col in zip(runs, ("C0", "C3", "C2", "C1")):
        ax.plot([1e3 * d for d in ds], ws, "o-", color=col, lw=1.4, ms=4, label=f"{corner}")
        for d, w in zip(ds, ws):
            ax.annotate(f"{w:.3f}", (1e3 * d, w), textcoords="offset points", xytext=(0, 5),
                        ha="center", fontsize=6, color=col)
    ax.axhline(lim, color="k", lw=0.9, ls="--")
    ax.text(-20.8, lim + 0.005, f"{lim:g} UI (row eye_width_long)", fontsize=7, va="bottom")
    for d, lab in ((COMMITTED_D, "committed channel\n(k_C = k_L = 0.08)"),
                   (OLD_D, "old normalisation\n(C_m = 0.08 C_g)")):
        ax.axvline(1e3 * d, color="0.5", lw=0.8, ls=":")
        ax.text(1e3 * d - 0.25, 0.02, lab, fontsize=7, ha="right", va="bottom",
                transform=ax.get_xaxis_transform())
    ax.set_xlim(-21, 1)
    ax.set_xlabel("far-end imbalance k_C - k_L (thousandths)")
    ax.set_ylabel("eye width at 1e-12 (UI)")
    ax.set_ylim(0.0, max(0.5, max(max(r[2]) for r in runs) + 0.05))
    ax.set_title("Long channel, both neighbours, model: eye width at 1e-12 against k_C - k_L\n"
                 + textwrap.fill(note, 100), fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    main()
