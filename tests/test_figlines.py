"""benches/figlines.py: the strict reader of a bench's `name = number` lines."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import figlines  # noqa: E402

TEXT = "title line\nerrors = 0\n  eye_mv=123.5 \nbits = 256\nnote: a = b c\n2x = 1\n"


def test_every_name_in_either_form():
    """The bench's own form takes `name = value` alone; LOOSE takes `eye_mv=123.5` too."""
    assert figlines.figures(TEXT) == {"errors": 0.0, "bits": 256.0}
    assert figlines.figures(TEXT, line=figlines.LOOSE) == {"errors": 0.0, "eye_mv": 123.5, "bits": 256.0}


def test_want_as_a_set_and_as_a_predicate():
    assert figlines.figures(TEXT, want={"bits", "absent"}) == {"bits": 256.0}
    assert figlines.figures(TEXT, want=lambda n: n.startswith("e"), line=figlines.LOOSE) == {
        "errors": 0.0, "eye_mv": 123.5}


def test_a_name_printed_twice_fails_only_when_wanted():
    text = "a = 1\nb = 2\na = 3\n"
    with pytest.raises(ValueError, match="a printed twice"):
        figlines.figures(text, where="x.log")
    assert figlines.figures(text, want={"b"}) == {"b": 2.0}


@pytest.mark.parametrize("value", ["fast", "nan", "inf", "-inf"])
def test_a_value_that_is_no_finite_number_fails(value):
    with pytest.raises(ValueError, match="x.log: a is not"):
        figlines.figures(f"a = {value}\n", where="x.log")


def test_a_negative_value_is_kept_with_its_sign():
    assert figlines.figures("d = -4.25\n") == {"d": -4.25}
