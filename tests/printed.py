"""The figures a bench prints, `name = number` a line, as {name: float} (lines of another form are
skipped): for the tests that run a bench's main on stand-ins and read what it printed. And a source's
PWL as a deck prints it (pwl_of), for the tests of the lanes' sources."""
import numpy as np


def figures(text):
    out = {}
    for ln in text.splitlines():
        k, eq, v = ln.partition(" = ")
        if eq:
            out[k] = float(v)
    return out


def pwl_of(text, name):
    """(t, v) of the B source `name` in lanemeas.bsource_pwl's text."""
    lines = text.splitlines()
    k = next(i for i, ln_ in enumerate(lines) if ln_.startswith(f"B{name} "))
    body = [lines[k].split("time*1e12,", 1)[1]]
    for ln_ in lines[k + 1:]:
        if not ln_.startswith("+"):
            break
        body.append(ln_[1:])
    nums = [float(x) for x in "".join(body).replace(")", "").split(",") if x.strip()]
    return np.array(nums[0::2]) * 1e-12, np.array(nums[1::2])
