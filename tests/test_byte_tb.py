"""Known answers for the helpers of the byte's cocotb cases (tb/test_byte.py): the lanes' PRBS starts as
rtl/prbs.sv gives them, the generator's bits, the search of a word list; and the reset test's
timeline (benches/reset_test.py). No simulator is run."""
import pathlib
import random
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
import lanemeas  # noqa: E402
import reset_test as rt  # noqa: E402
import test_byte as tbyte  # noqa: E402


def test_gen_seed_masks_and_takes_zero_as_all_ones():
    assert tbyte.gen_seed(0x7F, 0) == 0x7F and tbyte.gen_seed(0x80, 0) == 0x7F     # 0x80 masked to 0
    assert tbyte.gen_seed(0x1_2345, 1) == 0x2345 and tbyte.gen_seed(0, 2) == (1 << 31) - 1


def test_lane_start_is_the_seed_bits_newest_last():
    # seed 0b0000101 in PRBS7: a[-1] = 1, a[-2] = 0, a[-3] = 1, a[-4] = 0; lane 4 starts a[-4] .. a[-1]
    assert tbyte.lane_start(0x05, 0, 4) == [0, 1, 0, 1]
    assert tbyte.lane_start(0x06, 0, 2) == [1, 0] and tbyte.lane_start(0x06, 0, 0) == []


def test_lane_streams_are_the_shared_one_late_and_distinct():
    rng = random.Random(4)
    for mode, (n, _) in tbyte.TAPS.items():
        for seed in [0, 0x7F, (1 << n) - 1, (1 << 31) - 1] + [rng.randrange(1 << 31) for _ in range(20)]:
            s = tbyte.gen_seed(seed, mode)
            base = tbyte.prbs_bits(mode, s, 300)
            streams = [tbyte.lane_start(seed, mode, l) + base for l in range(8)]
            for l in range(1, 8):
                assert streams[l][l:l + 200] == base[:200]
            # the recurrence holds across the seed's bits: each lane is the sequence from its own start
            for st in streams:
                m = tbyte.TAPS[mode][1]
                assert all(st[k] == st[k - n] ^ st[k - m] for k in range(n, 250)), (mode, hex(seed))
            assert len({tuple(st[7:7 + 128]) for st in streams}) == 8


def test_prbs_bits_against_the_lane_bench():
    assert tbyte.prbs_bits(0, 0x7F, 254) == [int(b) for b in lanemeas.prbs7(254, 0x7F)]
    b = tbyte.prbs_bits(1, 1, 2 * 32767)
    assert b[:32767] == b[32767:] and sum(b[:32767]) == 16384      # PRBS15: period 2^15 - 1, 2^14 ones
    assert tbyte.prbs_bits(2, 5, 64) != tbyte.prbs_bits(2, 6, 64)


def test_find():
    assert tbyte.find([1, 2, 3, 2, 3, 4], [2, 3, 4]) == 3
    assert tbyte.find([1, 2, 3], [3, 4]) is None
    assert tbyte.find([5], [5]) == 0


def test_reset_timeline():
    # 256 addresses of 2 ns from 40 ns, 20 ns after: the run ends at 572 ns; reads from 21.125 ns every
    # 250 ps up to 571.875 ns
    assert rt.timeline(256) == (572000, 2204)
    text, n = rt.bench_text([("input", 1, "clk2"), ("input", 1, "ck2_rx"), ("input", 1, "rst_n"),
                             ("input", 8, "addr"), ("output", 2, "y")])
    assert n == 2204 and "always #250 clk2 = ~clk2;" in text and "always #251 ck2_rx = ~ck2_rx;" in text
    assert "for (a = 0; a < 256; a = a + 1) begin addr = a; #2000; end" in text
    assert "ck2_rx = 8'h" not in text and "ck2_rx = 1'b0;" in text
