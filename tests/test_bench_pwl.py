"""The serializer benches' PWL data sources against their generator (scripts/bench_pwl.py)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_pwl  # noqa: E402


def test_source_line_known_answer():
    # 0 1 1 0 at 500 ps a bit, 12 ps edges: edges centred at 500 and 1500 ps
    line = bench_pwl.source_line("d0", [0, 1, 1, 0], 500, 12)
    assert line == "vd0 d0_src 0 pwl(0 {0*vdd} {td+494p} {0*vdd} {td+506p} {1*vdd} " \
                   "{td+1494p} {1*vdd} {td+1506p} {0*vdd})"
    # a stream with no edge holds its level; the inverse stream swaps the levels
    assert bench_pwl.source_line("e", [1, 1, 1], 125, 10) == "ve e_src 0 pwl(0 {1*vdd})"
    assert bench_pwl.source_line("d0", [1, 0, 0, 1], 500, 12) == \
        "vd0 d0_src 0 pwl(0 {1*vdd} {td+494p} {1*vdd} {td+506p} {0*vdd} " \
        "{td+1494p} {0*vdd} {td+1506p} {1*vdd})"


@pytest.mark.parametrize("bad", [[], [0, 2, 1]])
def test_source_line_refuses_bad_bits(bad):
    with pytest.raises(ValueError):
        bench_pwl.source_line("d0", bad, 500, 12)


def test_the_committed_decks_equal_the_generator():
    for deck in bench_pwl.DECKS:
        assert bench_pwl.compare(deck, (ROOT / deck).read_text()) == [], deck


def test_compare_finds_a_changed_a_missing_and_a_doubled_line():
    deck = "benches/ser8to1_tb.sp"
    text = (ROOT / deck).read_text()
    lines = text.splitlines()
    i3 = next(k for k, ln in enumerate(lines) if ln.startswith("vd3 d3_src"))
    i5 = next(k for k, ln in enumerate(lines) if ln.startswith("vd5 d5_src"))
    i6 = next(k for k, ln in enumerate(lines) if ln.startswith("vd6 d6_src"))
    changed = list(lines)
    changed[i3] = changed[i3].replace("{1*vdd}", "{0*vdd}", 1)
    del changed[i5]
    changed.insert(i6, lines[i6])
    assert bench_pwl.compare(deck, "\n".join(changed)) == ["d3", "d5", "d6"]
    # write() restores the changed line
    assert bench_pwl.compare(deck, bench_pwl.write(deck, "\n".join(changed))) == ["d5", "d6"]
