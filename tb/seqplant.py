"""A plant for the sequencer in cocotb: answers zq_hi and the slicer decisions from plant tables
(tb/plant.py) on each falling clock edge, with the ZQ node settling as a first-order lag.

The ZQ level is read through its pins as spice/zq.sp has them, each on the seq's (or byte_top's) port
of its name: zq_code drives the pad replica's pull-up and the node's pull-down, pu_code the node copy's
pull-up, zq_sel picks the pad (0) or the node (1).

The comparator's input moves towards its new level with a time constant of TAU_CYCLES clocks after each
code change (the ZQ pad's RC: the seq's settle wait must cover it), and zq_hi compares the settled
part with VDDQ/2 + the comparator offset (tb/plant.py comparator: with zq_swap high its inputs are
exchanged, VDDQ/2 against the node). The slicer decisions follow their trim at once. With
noise_mv > 0 each decision adds a Gaussian input noise of that rms (a seeded generator), which the
seq's majority of votes must ride out.
"""
import math
import random

from cocotb.triggers import FallingEdge

import plant as P

TAU_CYCLES = 12.0


def trim_value(code):
    """A 6-bit signed-magnitude trim code ([4:0] |t|, [5] t < 0) to t."""
    return -(code & 31) if code & 32 else code & 31


class SeqPlant:
    """Drives zq_hi, q_r and q_f of a seq (or byte_top) from one plant a lane.

    ``lanes`` plants give the slicer tables of lanes 0..n-1 (the first one's ZQ tables are used);
    ``get`` maps a port name to the handle (seq's own names by default). ``sync`` is the number of
    flip-flops the decisions pass on their way (byte_top's synchronizers: none in the plant itself).
    With ``slicers`` False the plant answers zq_hi alone and leaves q_r and q_f to another plant."""

    def __init__(self, clk, handles, plants, tau=TAU_CYCLES, noise_mv=0.0, seed=1, slicers=True):
        self.slicers = slicers
        self.noise = noise_mv * 1e-3
        self.rng = random.Random(seed)
        self.clk = clk
        self.h = handles
        self.plants = plants
        self.zq = plants[0]
        self.alpha = 1.0 - math.exp(-1.0 / tau)
        self.v = 0.0
        self.running = True
        self.codes_seen = set()

    def target(self):
        z = self.zq["zq"]
        vddq = self.zq["vddq"]
        code = int(self.h["zq_code"].value)
        if int(self.h["zq_sel"].value) == 0:
            r = z["pu_rep_ohm"][code]
            return vddq * z["ref_ohm"] / (r + z["ref_ohm"])
        rpu = z["pu_rep_ohm"][int(self.h["pu_code"].value)]
        rpd = z["pd_rep_ohm"][code]
        return vddq * rpd / (rpu + rpd)

    async def run(self):
        n = len(self.plants)
        tr_w = self.h["trim_r"] if self.slicers else None
        tf_w = self.h["trim_f"] if self.slicers else None
        while self.running:
            await FallingEdge(self.clk)
            self.v += (self.target() - self.v) * self.alpha
            v = self.v + self.rng.gauss(0.0, 1.0) * self.noise
            self.h["zq_hi"].value = int(P.comparator(self.zq, v, int(self.h["zq_swap"].value)))
            if not self.slicers:
                continue
            tr = int(tr_w.value)
            tf = int(tf_w.value)
            qr = qf = 0
            for lane in range(n):
                s = self.plants[lane]["slicer"]
                cr = (tr >> (6 * lane)) & 63
                cf = (tf >> (6 * lane)) & 63
                nr = self.rng.gauss(0.0, 1.0) * self.noise * 1e3 if self.noise else 0.0
                nf = self.rng.gauss(0.0, 1.0) * self.noise * 1e3 if self.noise else 0.0
                qr |= int(s["r_offset_mv"][trim_value(cr) + 31] + nr < 0) << lane
                qf |= int(s["f_offset_mv"][trim_value(cf) + 31] + nf < 0) << lane
            self.h["q_r"].value = qr
            self.h["q_f"].value = qf


def expected(plant):
    """The codes that the search rules give on a plant: (pu, pd, trim_r, trim_f), None where a search fails."""
    pu = P.expect_pu(plant)
    pd = P.expect_pd(plant, pu) if pu is not None else None
    return pu, pd, P.expect_trim(plant["slicer"]["r_offset_mv"]), P.expect_trim(plant["slicer"]["f_offset_mv"])
