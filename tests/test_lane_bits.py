"""benches/lane.py measure: the bits it prints (lane.bits, rows prbs_*_bits) are the bits its decisions
were compared on, not the count it asked for (COMPARED_BITS). The deck's waveforms, the strobes' eye and
the energy are stand-ins; the decisions' stream (demux_stream) is given, and decided_errors and
lanemeas.align run as they are."""
import numpy as np
import pytest

import lane
import lanemeas as lm


def _measure(tmp_path, monkeypatch, received):
    """lane.measure on stand-ins, with `received` as the rx_demux's decisions; its figures."""
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    nbits = lane.PREAMBLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS
    tstop = nbits * lane.UI
    t = np.linspace(0.0, tstop, 4001)
    w = {n: np.zeros_like(t) for n in ["v(%s)" % s for s in lane.SAVED] + lane.SUPPLY_VECTORS}
    w["time"] = t
    monkeypatch.setattr(lm, "read_wrdata", lambda path, names: w)
    monkeypatch.setattr(lane, "demux_stream", lambda w_, vdd: np.asarray(received, dtype=np.uint8))
    strobes = (np.arange(lane.PREAMBLE_BITS + 1, nbits - 2) + 0.5) * lane.UI
    monkeypatch.setattr(lane, "decision_instants", lambda *a: strobes)
    eye = {"eye": 0.1, "strobes": strobes, "bits": np.zeros(strobes.size), "gap_min_ui": 1.0, "gap_max_ui": 1.0}
    monkeypatch.setattr(lm, "strobe_eye", lambda *a, **k: eye)
    monkeypatch.setattr(lm, "energy_by_block", lambda *a, **k: ({}, 1.0))
    monkeypatch.setattr(lane, "energy_figures", lambda parts, total: {})
    return lane.measure(tmp_path, _sent(nbits), tstop, 5e-12)


def _sent(nbits):
    return lm.prbs7(nbits, lane.DQ_SEED)


@pytest.mark.parametrize("latency, length, flips", [(56, 256, (10, 77, 150)), (56, 256, ()), (20, 300, (5,)),
                                                   (0, 256, (0, 255))])
def test_lane_bits_are_the_bits_compared(tmp_path, monkeypatch, latency, length, flips):
    """The demux's stream: `latency` bits before the compared ones, `length` bits in all, `flips` of the
    compared bits in error. The figures: shift = latency, errors = len(flips), and bits = the bits
    compared, min(COMPARED_BITS, length - latency): with a latency of 56 bits (past 48) and 256 bits
    decided, 200 compared, not 256 (rows prbs_*_bits ask at least 254: such a run must fail them)."""
    nbits = lane.PREAMBLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS
    ref = _sent(nbits)[lane.PREAMBLE_BITS:lane.PREAMBLE_BITS + lane.COMPARED_BITS]
    body = np.concatenate([ref, ref[:max(0, length - latency - ref.size)]])   # past the compared bits
    rx = np.concatenate([np.ones(latency, dtype=np.uint8) if latency else np.zeros(0, np.uint8), body])
    rx = rx[:length].copy()
    for k in flips:
        rx[latency + k] ^= 1
    want = min(lane.COMPARED_BITS, length - latency)
    f = _measure(tmp_path, monkeypatch, rx)
    assert (f["align_shift_bits"], f["errors"], f["bits"]) == (latency, len(flips), want)
    assert f["match_fraction"] == pytest.approx((want - len(flips)) / want)
    if length - latency < lane.COMPARED_BITS:
        assert f["bits"] < 254
