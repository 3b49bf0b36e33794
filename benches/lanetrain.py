"""The lane's training: the codes that the real logic finds on this corner's model, for the lane bench.

benches/lane.py calls `train_lane` before it writes its deck. Every block run is made here, at the
bench's own corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in the run's folder (benches share
no results and write no cache):

1. ZQ: the zq level's replica resistance against code on transistors (benches/zq_bench.py
   replica_table), the plant's ZQ tables; and the offset of the byte's ZQ comparator, which carries
   the byte's fixed-seed mismatch (zq_bench.cmp_offset), the plant's comparator offset.
2. The slicers: the lane's two slicers carry fixed-seed mismatch, 12 mV sigma on every matched
   device (benches/mismatch.py, instance tags "r" and "f", seed MISMATCH_SEED: MISMATCHED). The slicer bench's
   offset search (benches/slicer_bench.py run_pass) measures the trim's transfer on a slicer without
   mismatch at slicer_bench.NOM_CODES and each lane slicer's raw offset at trim 0; each slicer's
   plant table is its raw offset plus that transfer (slicer_bench.transfer).
   And the slicer's decision instant: the aperture delay of a slicer without mismatch (the instant
   after its clock's 50 % crossing at which an input step moved across the clock edge flips its
   decision; benches/aperture.py measure), which the model's choice of the DQS delay code, the
   model's eye and the lane's eye add to every strobe's crossing.
3. The sequencer RTL (logic/run.py train, Verilator) runs ZQ, the ALU step and both trims on that
   plant, with the ALU settings the block runs are made on: the 40 ohm drive, the run's ODT (60 ohm; 40 with lane.py --odt 40, lane.odt_sel), no pre
   tap and the long channel's provisional post tap (tap_post_db of benches/lane_codes.toml; the
   block runs need a post tap to read its path, on either channel). The ALU's outputs at the end
   (the 18-bit pull-up, pull-down, tap-select and ODT enables) are the block runs' driver and ODT
   codes; the trims the slicers'.
4. `take_choice`, once the bench's block runs on those codes and the model's choice on them
   (model/choose.py: taps, Vref code, DQS delay code) are made: the choice is written into every
   channel of the lane's channel's bank of the register block (rtl/regs.sv through
   logic/regs_run.py, Verilator; CHAN_LONG for the long channel, CHAN_SHORT for the short), the
   other bank is written with a decoy that differs in every field, MODE selects the lane's channel,
   and the codes are the register's outputs at DQ 0 (every channel must give the choice); the
   sequencer runs again on the same plant with the taps that the register gives; its ALU
   enables, the register's Vref and DQS delay codes, and the ZQ codes and trims (the same as in 3:
   the same plant) are the lane's codes, at every wire load (the block runs are made at the run's own).

The deck then uses the trained codes (lane.TRAINED) and the mismatched copies of MISMATCHED (the
two slicers and every leaf of the DQS path: `copies`, `level_with_copies`). The DQS path's draws are
the dqs_path bench's (benches/dqs_path_tb.py: the same entries, seed and tags).
"""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
import mismatch  # noqa: E402

#: the seed of the lane's mismatch (every mismatched instance; their draws differ by instance tag)
MISMATCH_SEED = mismatch.BYTE_SEED
SLICER_TAGS = ("r", "f")
#: the lane's mismatched instances: (cell, instance tag, the level that calls it, the call's name).
#: The two slicers of rx_dq and every leaf of dqs_path (benches/mismatch.py dqs_path_entries: the
#: receiver, tag "q", the divider, the latch, the four rails' dly_cells and dqs_xc pairs and the two
#: XOR gates, each tagged with its call's name); the ZQ comparator is the byte's one
#: (benches/zq_bench.py ZQ_CMP_TAG), whose offset the training measures on its own (`train_lane`,
#: step 1). The block runs that the model chooses the DQS delay code on carry no mismatch, so the DQS
#: path's mismatch reaches the lane's strobes untrained.
MISMATCHED = (("sa_slicer", "r", "rx_dq.sp", "xsr"), ("sa_slicer", "f", "rx_dq.sp", "xsf"),
              *mismatch.dqs_path_entries((ROOT / "spice" / mismatch.DQS_PATH_LEVEL).read_text()))


def enables_of(alu_out):
    """The ALU's outputs (18-bit integers, bit k = slice group k, as logic/run.py returns them) as
    18-element 0/1 lists in lane.ENABLES order."""
    out = {}
    for k in lane.ENABLES:
        v = alu_out[k]
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v < 1 << 18:
            raise ValueError(f"ALU output {k} = {v!r} is not an 18-bit integer")
        out[k] = [(v >> i) & 1 for i in range(18)]
    return out


def with_alu(codes, alu_out):
    """A copy of `codes` carrying the ALU's outputs (logic/run.py's integers) as its enables, with the
    tap bits they select (sel_post_bits, sel_pre_bits)."""
    out = dict(codes)
    out["enables"] = enables_of(alu_out)
    out["sel_post_bits"] = [i for i in range(18) if out["enables"]["sel_post"][i]]
    out["sel_pre_bits"] = [i for i in range(18) if out["enables"]["sel_pre"][i]]
    return out


def copies(netlist_text, entries=MISMATCHED, seed=MISMATCH_SEED):
    """The mismatched copies (mismatch.apply) of the cells in `entries`: (SPICE text of every copy,
    {tag: its draws})."""
    return mismatch.copies(netlist_text, entries, seed)


def level_with_copies(level, text, entries=MISMATCHED):
    """The text of level file `level` (spice/rx_dq.sp, spice/dqs_path.sp) with each of its calls named
    in `entries` pointing at that call's mismatched copy (CELL_TAG); raises unless each such call is
    found once. A level that no entry names comes back unchanged."""
    return mismatch.level_with_copies(level, text, entries)


def slicer_plant(nominal, raw_r, raw_f):
    """The plant's slicer tables (mV, index t + 31): each slicer's raw offset plus the trim transfer
    measured at slicer_bench.NOM_CODES without mismatch (interpolated between the measured codes), and
    the same input noise as the slicer bench's search (slicer_bench.NOISE_MV rms on every decision, the
    trainer's generator seeded with the lane's mismatch seed), so that the sequencer keeps the nearer
    code of its last pair in the lane as it does in the slicer bench."""
    import slicer_bench
    tr = slicer_bench.transfer(slicer_bench.NOM_CODES, nominal)
    return {"r_offset_mv": [float(raw_r + x) for x in tr], "f_offset_mv": [float(raw_f + x) for x in tr],
            "noise_mv": float(slicer_bench.NOISE_MV), "seed": int(MISMATCH_SEED)}


def train_lane(run_dir, corner, channel, header, netlist, vdd, log=print, workers=None):
    """Steps 1 to 3 of the training (module text); sets lane.TRAINED[(corner, channel)] to the codes
    the block runs are made on and returns (codes, record): codes as lane.codes gives them, with the
    ALU's enables; record the plant's figures, the plant itself, the logic's result and which
    settings were trained. workers: at most that many of the training's ngspice runs at a time
    (default: all side by side)."""
    import slicer_bench
    import zq_bench
    import zqmeas
    from logic.run import train

    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    fixed = lane.fixed_codes(corner, channel)
    provisional_tap = lane.fixed_codes(corner, "long")["tap_post_db"]
    # 1. ZQ replica table and comparator offset and 2. the slicers' raw offsets with the trim
    # transfer and the slicer's aperture delay: ngspice runs of one thread each, side by side
    # (none reads another)
    import aperture
    import ngbatch
    zq_dir = run_dir / "zq"
    zq_dir.mkdir(exist_ok=True)
    sl_dir = run_dir / "slicers"
    sl_dir.mkdir(exist_ok=True)
    mism, draws = copies(pathlib.Path(netlist).read_text())
    insts = [(f"nominal{c}", "sa_slicer", c) for c in slicer_bench.NOM_CODES] + \
            [(f"lane_{t}", f"sa_slicer_{t}", 0) for t in SLICER_TAGS]
    lo0 = [-slicer_bench.WIN1_MV] * len(insts)
    hi0 = [slicer_bench.WIN1_MV] * len(insts)
    (tab, zq_err), (cmp_off, cmp_hyst), thr, ap = ngbatch.side_by_side([
        lambda: zq_bench.replica_table(zq_dir, header, netlist, vdd),
        lambda: zq_bench.cmp_offset(zq_dir, header, netlist, vdd, "lane"),
        lambda: slicer_bench.run_pass(sl_dir, "pass1", insts, lo0, hi0, slicer_bench.N_IT1,
                                      header, netlist, mism),
        lambda: aperture.measure(run_dir / "aperture", header, netlist, vdd)], workers)
    log(f"lane: training: ZQ replica table done (bit-sum check {100 * zq_err:.4f} %)")
    log(f"lane: training: ZQ comparator offset {cmp_off:.3f} mV (hysteresis {cmp_hyst:.3f} mV)")
    nominal = thr[:len(slicer_bench.NOM_CODES)]
    raw_r, raw_f = thr[len(slicer_bench.NOM_CODES):]
    log(f"lane: training: slicer raw offsets {raw_r:.2f} mV (r), {raw_f:.2f} mV (f)")
    log(f"lane: training: slicer aperture delay {1e12 * ap['aperture_s']:.2f} ps (rising step "
        f"{1e12 * ap['aperture_rise_s']:.2f}, falling {1e12 * ap['aperture_fall_s']:.2f})")
    # 3. the sequencer RTL on the plant
    plant = {"zq": {"ref_ohm": 240.0, **zqmeas.plant_tables(tab), "cmp_offset_mv": cmp_off},
             "vddq": vdd,
             "slicer": slicer_plant(nominal, raw_r, raw_f),
             "settings": {"drive_sel": 0, "odt_sel": lane.odt_sel(), "tap_pre": 0,
                          "tap_post": provisional_tap}}
    res = train(plant, workdir=str(run_dir / "logic"))
    if not res["done"] or res["error"] != 0:
        raise RuntimeError(f"lane: the logic's training did not converge (done {res['done']}, "
                           f"error {res['error']})")
    codes = with_alu(fixed, res["alu"])
    codes.update({"pu_code": res["pu_code"], "pd_code": res["pd_code"], "trim_r": res["trim_r"],
                  "trim_f": res["trim_f"], "tap_post_db": provisional_tap, "tap_pre_db": 0,
                  "odt_sel": plant["settings"]["odt_sel"]})
    lane.TRAINED[(corner, channel)] = codes
    record = {"pu_code": res["pu_code"], "pd_code": res["pd_code"], "trim_r": res["trim_r"],
              "trim_f": res["trim_f"], "raw_offset_r_mv": raw_r, "raw_offset_f_mv": raw_f,
              "zq_cmp_offset_mv": cmp_off,
              "aperture_s": ap["aperture_s"], "aperture_rise_s": ap["aperture_rise_s"],
              "aperture_fall_s": ap["aperture_fall_s"],
              "train_cycles": res["cycles"]["total"], "draws": draws, "plant": plant,
              "trained": ["pu_code", "pd_code", "enables", "trim_r", "trim_f"],
              "fixed": ["vref_code", "dly", "tap_pre_db", "tap_post_db"]}
    return codes, record


#: the register block's channel that carries the lane's codes: DQ 0 (rtl/regs.sv, channel c = DQ c)
LANE_PIN = 0


def decoy_of(want):
    """The settings written into the bank of the channel that the lane does not run on: the lane's own
    settings with every field moved (Vref and DQS delay codes by 32 of 64, each tap by 3 dB modulo 7,
    the drive and ODT selects inverted), so that a code taken from the wrong bank differs in every
    field and is recognised."""
    return {"vref_code": (want["vref_code"] + 32) % 64, "dly_code": (want["dly_code"] + 32) % 64,
            "tap_pre": (want["tap_pre"] + 3) % 7, "tap_post": (want["tap_post"] + 3) % 7,
            "drive_sel": 1 - want["drive_sel"], "odt_sel": 1 - want["odt_sel"]}


def through_banks(channel, want):
    """`want` written into every channel of `channel`'s bank of the register block (logic/regs_run.py
    write_banks), decoy_of(want) into every channel of the other bank, MODE set to `channel`; the
    register's outputs at LANE_PIN, with the read-back. Raises unless every channel's outputs are
    `want` and every bank register and MODE read back what was written."""
    from logic import regs_run
    if channel not in regs_run.MODES:
        raise ValueError(f"lane: no register bank for the channel {channel!r}")
    other = next(m for m in regs_run.MODES if m != channel)
    decoy = decoy_of(want)
    banks = {channel: want, other: decoy}
    reg = regs_run.write_banks(long=banks["long"], short=banks["short"], mode=channel)
    for c, out in enumerate(reg["outputs"]):
        if out != want:
            took = " (the other bank's)" if out == decoy else ""
            raise RuntimeError(f"lane: the {channel} channel's register bank gave {out}{took} on channel {c} "
                               f"for {want} (the {other} bank holds {decoy})")
    for name, s in banks.items():
        if reg["readback"][name] != [regs_run.chan_word(**s)] * regs_run.NCH:
            raise RuntimeError(f"lane: the {name} register bank reads back "
                               f"{[hex(w) for w in reg['readback'][name]]} for {s}")
    if reg["mode"] != regs_run.MODES[channel]:
        raise RuntimeError(f"lane: the register block's MODE reads {reg['mode']} in the {channel} mode")
    pin = reg["outputs"][LANE_PIN]
    return dict(pin, readback=reg["readback"][channel][LANE_PIN], mode=channel,
                address=regs_run.BANK_ADDR[channel] + LANE_PIN, other_bank=decoy)


def take_choice(run_dir, corner, channel, choice, record):
    """Step 4 of the training (module text): the model's `choice` (model/choose.py: tap_pre_db,
    tap_post_db, vref_code, dly) written into the channel's bank of the register block and a decoy
    into the other channel's bank, the channel's mode selected, and the codes taken from the
    register's outputs (through_banks); the sequencer run again on record's plant with the
    register's taps, and lane.TRAINED[(corner, channel)] set to the lane's codes, which are returned.
    The record gains what the register gave and says every setting is trained. Raises when the
    logic does not converge, the register does not give back what was written into the channel's
    own bank, or the second run's ZQ codes or trims differ from the first's."""
    from logic.run import train
    want = {"vref_code": int(choice["vref_code"]), "dly_code": int(choice["dly"]),
            "tap_pre": int(choice["tap_pre_db"]), "tap_post": int(choice["tap_post_db"]),
            "drive_sel": 0, "odt_sel": int(record["plant"]["settings"]["odt_sel"])}
    reg = through_banks(channel, want)
    plant = dict(record["plant"])
    plant["settings"] = {"drive_sel": reg["drive_sel"], "odt_sel": reg["odt_sel"],
                         "tap_pre": reg["tap_pre"], "tap_post": reg["tap_post"]}
    res = train(plant, workdir=str(pathlib.Path(run_dir) / "logic_chosen"))
    if not res["done"] or res["error"] != 0:
        raise RuntimeError(f"lane: the logic's training on the chosen taps did not converge (done "
                           f"{res['done']}, error {res['error']})")
    for k in ("pu_code", "pd_code", "trim_r", "trim_f"):
        if res[k] != record[k]:
            raise RuntimeError(f"lane: the second training found {k} = {res[k]} on the plant of the "
                               f"first, which found {record[k]}")
    codes = with_alu(lane.TRAINED[(corner, channel)], res["alu"])
    codes.update({"vref_code": reg["vref_code"], "dly": reg["dly_code"], "tap_pre_db": reg["tap_pre"],
                  "tap_post_db": reg["tap_post"], "odt_sel": reg["odt_sel"]})
    lane.TRAINED[(corner, channel)] = codes
    record["register"] = reg
    record["trained"] = record["trained"] + ["vref_code", "dly", "tap_pre_db", "tap_post_db"]
    record["fixed"] = []
    return codes
