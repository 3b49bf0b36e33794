"""benches/dqs_path_tb.py: the deck it writes and the log it reads (every figure, or the run is void)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dqs_path_tb as tb  # noqa: E402


def good_log():
    lines = ["Circuit: * dqs_path bench", "tx6                 =  1.056113e-09"]
    for k, name in enumerate(tb.expected()):
        lines.append(f"{name} = {k * 1.5 - 3:.6g}")
    lines.append(tb.END_MARK)
    return "\n".join(lines) + "\n"


def test_a_whole_log_gives_every_figure():
    got = tb.parse_log(good_log())
    names = tb.expected()
    assert list(got) == names and len(names) == len(tb.CODES) * len(tb.FIGURES) + len(tb.SUMMARY)
    assert got[names[0]] == -3 and got[names[3]] == pytest.approx(1.5)
    assert "tx6" not in got                       # a measure's own line is not a figure


@pytest.mark.parametrize("garble", ["missing", "twice", "nan", "word", "error", "no_end"])
def test_a_garbled_log_fails(garble):
    text = good_log()
    name = "setup_b_ps_c32"
    if garble == "missing":
        text = text.replace(f"{name} = ", "other = ")
    elif garble == "twice":
        text = text.replace(tb.END_MARK, f"{name} = 1\n{tb.END_MARK}")
    elif garble == "nan":
        text = "\n".join(ln if not ln.startswith(name) else f"{name} = nan" for ln in text.splitlines())
    elif garble == "word":
        text = "\n".join(ln if not ln.startswith(name) else f"{name} = $&sub" for ln in text.splitlines())
    elif garble == "error":
        text = text.replace(tb.END_MARK, f"Error: no such vector tdb1\n{tb.END_MARK}")
    else:
        text = text.replace(tb.END_MARK, "")
    with pytest.raises(ValueError):
        tb.parse_log(text)


def _path_leaves(tmp_path):
    """A stand-in header and the DQS path's leaf netlists (build/xschem) in tmp_path: (header, netlist)."""
    cells = ["dqs_rx", "dqs_div", "dqs_lat", "dly_cell", "dqs_xc", "strobe_xor"]
    net = tmp_path / "cells.spice"
    net.write_text("\n".join((ROOT / "build" / "xschem" / f"{c}.spice").read_text() for c in cells))
    hdr = tmp_path / "header.sp"
    hdr.write_text("* header\n")
    return hdr, net


def test_the_deck_calls_the_mismatched_copies(tmp_path):
    hdr, net = _path_leaves(tmp_path)
    text, draws = tb.deck_text(str(hdr), str(net), tmp_path)
    assert len(draws) == 68 and sum(len(d) for d in draws.values()) == 614
    level = (tmp_path / "dqs_path.sp").read_text()
    assert "xlb a0 ab0 f0 b0 bb0 vdd vss dqs_lat_xlb" in level.splitlines()
    assert "xa0 a0 a1 dly3 vdd vss dly_cell_xa0 w=8 c=8 k=2" in level.splitlines()
    # no call is left on a cell as drawn
    calls = [ln for ln in level.splitlines() if ln.startswith("x")]
    assert len(calls) == 68 and all("_" in [t for t in ln.split() if "=" not in t][-1] for ln in calls)
    assert text.index(str(tmp_path / "mismatch.sp")) < text.index(str(tmp_path / "dqs_path.sp"))
    assert f"echo {tb.END_MARK}\n.endc" in text and ".include spice/dqs_path.sp" not in text


def test_other_codes_change_only_the_code_list_and_the_summary():
    body = (ROOT / "benches" / "dqs_path_tb.sp").read_text()
    assert tb.body_for(body) == body and tb.body_for(body, (0, 32, 63)) == body
    with_ends = tb.body_for(body, (0, 8, 63))
    assert "set codes = ( 0 8 63 )" in with_ends and 'echo "range_ps = $&range_ps"' in with_ends
    assert with_ends.replace("set codes = ( 0 8 63 )", "set codes = ( 0 32 63 )") == body
    inner = tb.body_for(body, (32, 35))
    assert "set codes = ( 32 35 )" in inner and "let range_ps" not in inner and "echo \"input_pp_mv" not in inner
    assert len(body.splitlines()) - len(inner.splitlines()) == 4
    with pytest.raises(ValueError):
        tb.body_for(body.replace("set codes = ( 0 32 63 )", "set codes = ( 0 63 )"), (5,))


def test_expected_names_for_other_codes():
    names = tb.expected((32, 35))
    assert names[0] == "delay_r_ps_c32" and names[-1] == "cq_b_ps_c35"
    assert len(names) == 2 * len(tb.FIGURES)
    assert tb.expected((0, 5, 63))[-2:] == list(tb.SUMMARY)
    # a log of other codes is read against them: a figure of a code not run is missing
    text = "\n".join(f"{n} = 1.5" for n in names) + f"\n{tb.END_MARK}\n"
    assert len(tb.parse_log(text, (32, 35))) == len(names)
    with pytest.raises(ValueError):
        tb.parse_log(text, (32, 36))


def test_the_trained_codes_are_the_ci_lanes():
    assert tb.trained_codes("tt", 0.15) == [54, 57]
    assert tb.trained_codes("ss", "0.15") == [32, 35]
    assert tb.trained_codes("ff", 0.15) == [24, 29]
    assert tb.trained_codes("ff", 0.3) == [51]


def test_code_lists():
    assert tb.parse_codes("63,0,8,8") == (0, 8, 63)
    assert tb.parse_codes("0,32,trained", "ss", "0.15") == (0, 32, 35)
    for bad in ("", "0,,8", "64", "-1", "8.5", "eight"):
        with pytest.raises(ValueError):
            tb.parse_codes(bad)
    with pytest.raises(ValueError):
        tb.parse_codes("trained")                       # no corner
    with pytest.raises(ValueError):
        tb.parse_codes("trained", "ss", "0.2")          # no lane at that load


def test_a_bad_trained_table_fails(tmp_path):
    p = tmp_path / "codes.toml"
    p.write_text('[[lane]]\nchannel = "long"\nwire_ff = 0.15\ntt = 54\nss = 64\n')
    assert tb.trained_codes("tt", 0.15, p) == [54]
    with pytest.raises(ValueError):
        tb.trained_codes("ss", 0.15, p)                 # outside 0 to 63
    with pytest.raises(ValueError):
        tb.trained_codes("ff", 0.15, p)                 # no code for the corner


@pytest.mark.parametrize("text, seed", [("7", 7), ("0", 0), (" 12 ", 12), ("4294967295", 2 ** 32 - 1)])
def test_a_seed_is_a_whole_number(text, seed):
    assert tb.parse_seed(text) == seed


@pytest.mark.parametrize("bad", ["", "x", "-1", "1.5", "4294967296"])
def test_a_bad_seed_fails(bad):
    with pytest.raises(ValueError):
        tb.parse_seed(bad)


def test_another_seed_draws_other_offsets_on_the_same_devices(tmp_path):
    hdr, net = _path_leaves(tmp_path)
    byte = tb.deck_text(str(hdr), str(net), tmp_path)[1]
    again = tb.deck_text(str(hdr), str(net), tmp_path, seed=tb.mismatch.BYTE_SEED)[1]
    other = tb.deck_text(str(hdr), str(net), tmp_path, seed=tb.mismatch.BYTE_SEED + 1)[1]
    assert again == byte
    assert list(other) == list(byte)
    for tag in byte:
        assert [d for d, _ in other[tag]] == [d for d, _ in byte[tag]]
        assert all(a != b for (_, a), (_, b) in zip(other[tag], byte[tag]))
