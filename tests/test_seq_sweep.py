"""The shared ALU's sweep in rtl/seq.sv (NCH = 9, LANES = 8 as byte_top builds it, ALU_MC = 5): after
every channel's tap setting changes on one clock edge (as a MODE write of rtl/regs.sv changes them), at
each of the 1188 phases of that edge against the sweep, the clocks until each channel's sel_post shows
the new setting. Known answers (rtl/seq.sv's text): the channels follow one at a time, 132 clocks
apart (a channel's run, 2 + 26 ALU_MC clocks), the first 133 to 264 clocks after the edge and the last
1189 to 1320 (the run in progress at the edge is dropped, and the channel it was for waits a sweep of
1188 clocks for its next run)."""
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from logic import verilated  # noqa: E402

HARNESS = r"""
// Written by tests/test_seq_sweep.py: seq idle after reset, its sweep loading the enables; for each
// phase w = 0..1187, w clocks after the last load, every channel's tap_post flips between 0 and 3 dB;
// it prints w and, for each channel, the clocks until that channel's sel_post shows the new setting.
#include <cstdio>
#include <memory>
#include "Vseq.h"
#include "verilated.h"
int main() {
  auto top = std::make_unique<Vseq>();
  auto tick = [&]() { top->clk = 0; top->eval(); top->clk = 1; top->eval(); };
  top->rst_n = 0; top->start = 0; top->zq_hi = 0; top->q_r = 0; top->q_f = 0;
  top->drive_sel = 0; top->odt_sel = 0; top->tap_pre = 0; top->tap_post = 0;
  tick(); tick(); top->rst_n = 1;
  for (int i = 0; i < 3000; i++) tick();
  for (int w = 0; w < 1188; w++) {
    for (int i = 0; i < w; i++) tick();
    bool on = (w % 2) == 0;                       // 3 dB on every channel, or back to 0 dB
    unsigned v = 0;
    for (int c = 0; c < 9; c++) v |= (on ? 3u : 0u) << (3 * c);
    top->tap_post = v;
    int when[9];
    for (int c = 0; c < 9; c++) when[c] = -1;
    for (int n = 1; n < 4000; n++) {
      tick();
      bool all = true;
      for (int c = 0; c < 9; c++) {
        unsigned sp = 0;
        for (int k = 0; k < 18; k++) { int b = 18 * c + k; sp |= ((top->sel_post[b / 32] >> (b % 32)) & 1u) << k; }
        if (when[c] < 0 && ((sp != 0) == on)) when[c] = n;
        if (when[c] < 0) all = false;
      }
      if (all) break;
    }
    std::printf("%d", w);
    for (int c = 0; c < 9; c++) std::printf(" %d", when[c]);
    std::printf("\n");
  }
  return 0;
}
"""


def test_sweep_loads_channel_by_channel(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    exe = verilated.build_once("seq_sweep", tmp_path / "build", "seq", ROOT / "rtl" / "seq.sv", HARNESS,
                               __file__, extra_args=("-GNCH=9", "-GLANES=8", str(ROOT / "rtl" / "alu.sv"),
                                           str(ROOT / "rtl" / "keep_reg.sv")))
    lines = verilated.run_lines("seq_sweep", exe, "", 1188)
    firsts, lasts = [], []
    for line in lines:
        w, *when = (int(x) for x in line.split())
        assert len(when) == 9 and all(n > 0 for n in when), line      # every channel follows
        order = sorted(when)
        assert [b - a for a, b in zip(order, order[1:])] == [132] * 8, line
        # in the sweep's order: each channel 132 clocks after the one before it, wrapping from 8 to 0
        k = when.index(order[0])
        assert [when[(k + i) % 9] for i in range(9)] == order, line
        firsts.append(order[0])
        lasts.append(order[-1])
    assert (min(firsts), max(firsts)) == (133, 264)
    assert (min(lasts), max(lasts)) == (1189, 1320)
