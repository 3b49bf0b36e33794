"""The `name = number` lines that a bench prints, read strictly: the one parser of the scripts that
table bench runs (scripts/ci_table.py, scripts/modes_table.py, benches/dqs_drift.py).

    figures(text, where="log", want=None, line=LINE)

returns {name: float} of every line of the form `line` whose name `want` accepts: None takes every
name, a set or tuple its members, a callable those it returns true for. LINE, the default, is a
bench's own form, `name = value` with one space either side of `=` once the line is stripped (a name
of letters, digits and underscores not starting with a digit); LOOSE allows any spaces around `=`, as
an ngspice `echo` or `print` may give. Lines of another form are passed over. Raises ValueError,
naming `where`, when an accepted name is printed twice or its value is not a finite number."""
import math
import re

LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
LOOSE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


def figures(text, where="log", want=None, line=LINE):
    if want is None:
        accept = lambda name: True  # noqa: E731
    elif callable(want):
        accept = want
    else:
        names = set(want)
        accept = names.__contains__
    got = {}
    for ln in text.splitlines():
        m = line.match(ln.strip())
        if not m or not accept(m.group(1)):
            continue
        name, value = m.group(1), m.group(2)
        if name in got:
            raise ValueError(f"{where}: {name} printed twice")
        try:
            v = float(value)
        except ValueError:
            raise ValueError(f"{where}: {name} is not a number: {value!r}") from None
        if not math.isfinite(v):
            raise ValueError(f"{where}: {name} is not finite: {value!r}")
        got[name] = v
    return got
