"""Stimulus and measurement for the bytepodslice lane bench (NumPy only).

What the lane bench needs around one ngspice transient run of the DQ slice:

- ``prbs7``               the PRBS7 test pattern (x^7 + x^6 + 1);
- ``prbs``                PRBS7, PRBS15 or PRBS31 (rtl/prbs.sv's polynomials and bit order);
- ``prbs_seed_before_run`` the seed whose stream sends the pattern's longest run of ones at a bit;
- ``pwl_points``          the corner points (t, v) of an NRZ bit stream;
- ``pwl_text``            an NRZ bit stream as an ngspice PWL source value;
- ``clock_points``        the corner points (t, v) of an ngspice PULSE clock;
- ``bsource_pwl``         a waveform (t, v) as an ngspice B source ``V=pwl(time*1e12, ...)``,
                          which, unlike a PWL or PULSE source, sets no breakpoints;
- ``read_wrdata``         the vectors of an ngspice ``wrdata`` file;
- ``rusage_value``        one figure of ngspice's ``rusage all`` print;
- ``crossings``           threshold crossing times of a waveform (rise or fall);
- ``sample``              a waveform's value at given times;
- ``align``               latency, bit errors and bits compared, received against sent;
- ``match_fractions``     the share of matching bits at every candidate latency;
- ``best_match_fraction`` that share at the chosen latency;
- ``eye_height``          the slicer-input eye height from sampled values;
- ``received_bits``       the bit stream a 1:N demux delivers, read at its word clock;
- ``strobe_eye``          the eye height at the sampling strobes over the compared bits,
                          refusing strobes that do not give one a bit;
- ``eye_scan``            the eye height with every strobe moved by each of a set of shifts;
- ``energy_per_bit``      supply energy per bit in pJ from ngspice source currents.

Every function checks its inputs and raises ``ValueError`` on one that breaks an
assumption stated in its docstring; none warns or falls back to a default.

Conventions used throughout:

- Times are in seconds, voltages in volts, currents in amperes (ngspice's units).
- A time axis is one-dimensional, finite and strictly increasing.
- Waveforms are piecewise linear between samples (ngspice's own interpolation
  of a transient vector), so every interpolation here is linear.
- Bits are 0 or 1; bit k of a stream is its k-th element, sent first.
"""

import math
import os
import re

import numpy as np

__all__ = [
    "MIN_ALIGN_BITS",
    "BSOURCE_LINE_CHARS",
    "prbs7",
    "PRBS_POLYS",
    "prbs",
    "prbs_seed_before_run",
    "pwl_points",
    "pwl_text",
    "clock_points",
    "bsource_pwl",
    "read_wrdata",
    "rusage_value",
    "crossings",
    "sample",
    "match_fractions",
    "align",
    "best_match_fraction",
    "eye_height",
    "received_bits",
    "strobe_eye",
    "eye_scan",
    "energy_per_bit",
]

#: Fewest bits ``align`` will compare at any candidate latency. Any 7-bit window
#: of PRBS7 is unique; 16 bits make a chance match of unrelated data at the best
#: of a few tens of latencies unlikely, yet let a short run be checked.
MIN_ALIGN_BITS = 16


# --------------------------------------------------------------------------
# input checks shared by the functions below
# --------------------------------------------------------------------------

def _real_scalar(x, name):
    """Return x as a finite float, or raise ValueError."""
    if isinstance(x, (bool, np.bool_)):
        raise ValueError(f"{name} must be a real number, got a bool")
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a real number, got {x!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _integer(x, name):
    """Return x as a Python int if it is an integer value (not a bool), else raise."""
    if isinstance(x, (bool, np.bool_)):
        raise ValueError(f"{name} must be an integer, got a bool")
    if isinstance(x, (int, np.integer)):
        return int(x)
    raise ValueError(f"{name} must be an integer, got {x!r}")


def _bits(x, name):
    """Return x as a 1-D uint8 array of 0/1 values, or raise ValueError.

    Accepts any sequence of numbers or bools whose every value is exactly 0 or 1.
    """
    try:
        arr = np.asarray(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a sequence of 0/1 bits") from None
    if arr.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {arr.shape}")
    if arr.dtype.kind not in "biuf":
        raise ValueError(f"{name} must hold numbers 0 or 1, got dtype {arr.dtype}")
    bad = ~((arr == 0) | (arr == 1))
    if bad.any():
        k = int(np.flatnonzero(bad)[0])
        raise ValueError(f"{name} must hold only 0 and 1: element {k} is {arr[k]!r}")
    return arr.astype(np.uint8)


def _real_array(x, name):
    """Return x as a 1-D finite float array, or raise ValueError."""
    try:
        arr = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be an array of real numbers") from None
    if arr.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{name} holds a non-finite value")
    return arr


def _time_axis(t, name="t", min_points=2):
    """Return t as a 1-D float array of at least min_points finite, strictly increasing times."""
    arr = _real_array(t, name)
    if arr.size < min_points:
        raise ValueError(f"{name} needs at least {min_points} points, got {arr.size}")
    steps = np.diff(arr)
    if np.any(steps <= 0):
        k = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(
            f"{name} is not strictly increasing: point {k + 1} ({arr[k + 1]!r}) "
            f"does not follow point {k} ({arr[k]!r})")
    return arr


def _waveform(t, v):
    """Check a (time, value) pair: a valid time axis and a finite value per time point."""
    t = _time_axis(t)
    v = _real_array(v, "v")
    if v.size != t.size:
        raise ValueError(f"t has {t.size} points but v has {v.size}")
    return t, v


# --------------------------------------------------------------------------
# stimulus
# --------------------------------------------------------------------------

def prbs7(nbits, seed=0x7F):
    """PRBS7 from the polynomial x^7 + x^6 + 1, as a uint8 array of ``nbits`` bits.

    Fibonacci LFSR with a 7-bit state ``s``. Each step computes the feedback
    ``f = s[6] XOR s[5]`` (the register stages 7 and 6, the polynomial's exponents),
    shifts the state left by one with ``f`` entering at bit 0, and outputs ``f``.
    Equivalently, the output sequence a obeys

        a[n] = a[n-7] XOR a[n-6],

    with the seed holding the seven bits before the first output: bit 0 of the
    seed is a[-1] and bit 6 is a[-7]. The sequence repeats every 127 bits and
    holds 64 ones and 63 zeros per period (the longest run: seven ones).

    Raises ValueError unless ``nbits`` is an integer >= 1 and ``seed`` an integer
    in 1..127 (the all-zero state never leaves zero).
    """
    nbits = _integer(nbits, "nbits")
    seed = _integer(seed, "seed")
    if nbits < 1:
        raise ValueError(f"nbits must be at least 1, got {nbits}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be a nonzero 7-bit state (1..127), got {seed}")
    out = np.empty(nbits, dtype=np.uint8)
    state = seed
    for n in range(nbits):
        fb = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | fb) & 0x7F
        out[n] = fb
    return out


#: The polynomials of rtl/prbs.sv by order N: (N, M) for x^N + x^M + 1, that is a[n] = a[n-N] XOR a[n-M].
PRBS_POLYS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}


def prbs(order, nbits, seed=None):
    """PRBS7, PRBS15 or PRBS31 (``order`` 7, 15 or 31) as a uint8 array of ``nbits`` bits, with the
    polynomials and bit order of rtl/prbs.sv: x^7 + x^6 + 1, x^15 + x^14 + 1, x^31 + x^28 + 1
    (PRBS_POLYS, (N, M)), so that a[n] = a[n-N] XOR a[n-M]. The N-bit state s holds the last N bits,
    s bit 0 = a[n-1] and bit k = a[n-1-k]; a step outputs f = s[N-1] XOR s[M-1] and shifts it in at
    bit 0. ``seed`` is the state before the first output (bit 0 = a[-1]); default all ones, the
    state that rtl/prbs.sv loads for an all-zero seed. prbs(7, n, s) equals prbs7(n, s). The period
    is 2^N - 1.

    Raises ValueError unless ``order`` is 7, 15 or 31, ``nbits`` an integer >= 1 and ``seed`` a
    nonzero N-bit integer (the all-zero state never leaves zero)."""
    order = _integer(order, "order")
    if order not in PRBS_POLYS:
        raise ValueError(f"order must be one of {sorted(PRBS_POLYS)}, got {order}")
    n_, m_ = PRBS_POLYS[order]
    mask = (1 << n_) - 1
    nbits = _integer(nbits, "nbits")
    seed = mask if seed is None else _integer(seed, "seed")
    if nbits < 1:
        raise ValueError(f"nbits must be at least 1, got {nbits}")
    if not 1 <= seed <= mask:
        raise ValueError(f"seed must be a nonzero {n_}-bit state (1..{mask}), got {seed}")
    out = np.empty(nbits, dtype=np.uint8)
    state = seed
    for k in range(nbits):
        fb = ((state >> (n_ - 1)) ^ (state >> (m_ - 1))) & 1
        state = ((state << 1) | fb) & mask
        out[k] = fb
    return out


def prbs_seed_before_run(order, k):
    """The seed (``prbs``'s state convention) whose stream's bits k - N .. k - 1 are all ones, N the
    order: the pattern's longest run of ones (N ones, a zero before it when k > N), after which the
    stream is prbs(order, ., all ones) from bit k on (M zeros, then a one: x^N + x^M + 1; for PRBS7
    and PRBS15 M = N - 1, the longest run of zeros, for PRBS31 28 of the longest 30). The bits before the run follow from the recurrence run backwards,
    a[j] = a[j + N] XOR a[j + N - M]. Raises ValueError unless order is 7, 15 or 31 and k >= N."""
    order = _integer(order, "order")
    if order not in PRBS_POLYS:
        raise ValueError(f"order must be one of {sorted(PRBS_POLYS)}, got {order}")
    n_, m_ = PRBS_POLYS[order]
    k = _integer(k, "k")
    if k < n_:
        raise ValueError(f"k must be at least the order {n_}, got {k}")
    a = {j: 1 for j in range(k - n_, k)}          # a[j], j from -N to k - 1
    for j in range(k - n_ - 1, -n_ - 1, -1):
        a[j] = a[j + n_] ^ a[j + n_ - m_]
    return sum(a[-1 - i] << i for i in range(n_))


def _fmt(x):
    """A number for a SPICE card: 12 significant digits, no trailing zeros."""
    return f"{x:.12g}"


def _levels(v_low, v_high):
    """Return the two levels as floats, or raise ValueError unless v_low < v_high."""
    v_low = _real_scalar(v_low, "v_low")
    v_high = _real_scalar(v_high, "v_high")
    if not v_low < v_high:
        raise ValueError(f"v_low ({v_low!r}) must be below v_high ({v_high!r})")
    return v_low, v_high


def pwl_points(bits, ui, t0, v_low, v_high, t_edge):
    """The corner points ``(t, v)`` of an NRZ stream, as two float arrays.

    Bit k occupies t0 + k*ui .. t0 + (k+1)*ui; a 1 is ``v_high`` and a 0 ``v_low``.
    Each transition is a straight edge of duration ``t_edge`` CENTRED on the bit
    boundary: the edge between bit k-1 and bit k runs from
    t0 + k*ui - t_edge/2 (at bit k-1's level) to t0 + k*ui + t_edge/2 (at bit
    k's level), so the waveform crosses the mid level (v_low + v_high)/2 exactly
    at the boundary, and every bit holds its full level for ui - t_edge about its
    centre.

    Only the corner points are returned, in time order: a start and an end point
    for each edge, nothing on a flat stretch between equal bits, so ``t`` and
    ``v`` hold 2 points per transition. The waveform is meant to hold its first
    value before t[0] (the stream's first bit level from time 0) and its last
    value after t[-1] (the last bit level to the end of the run), as an ngspice
    PWL source does. A stream with no transition is the single point (t0, level
    of bit 0).

    Raises ValueError on empty or non-0/1 bits, ui <= 0, t0 < 0,
    v_low >= v_high, or t_edge outside 0 < t_edge < ui (a zero edge is no
    real edge, and t_edge >= ui would leave a bit no flat level).
    """
    b = _bits(bits, "bits")
    if b.size == 0:
        raise ValueError("bits is empty")
    ui = _real_scalar(ui, "ui")
    t0 = _real_scalar(t0, "t0")
    v_low, v_high = _levels(v_low, v_high)
    t_edge = _real_scalar(t_edge, "t_edge")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    if t0 < 0:
        raise ValueError(f"t0 must not be negative, got {t0!r}")
    if not 0 < t_edge < ui:
        raise ValueError(f"t_edge must satisfy 0 < t_edge < ui, got {t_edge!r} (ui {ui!r})")

    level = np.where(b == 1, v_high, v_low)
    edges = np.flatnonzero(b[1:] != b[:-1]) + 1          # bit k starts after an edge
    if edges.size == 0:
        return np.array([t0]), np.array([level[0]])
    half = 0.5 * t_edge
    tb = t0 + edges * ui                                  # the bit boundaries
    t = np.column_stack((tb - half, tb + half)).ravel()
    v = np.column_stack((level[edges - 1], level[edges])).ravel()
    return t, v


def pwl_text(bits, ui, t0, v_low, v_high, t_edge):
    """An ngspice PWL source value, ``PWL(t1 v1 t2 v2 ...)``, for an NRZ stream.

    The points are exactly those of ``pwl_points`` with the same arguments (see
    there for the waveform and the input checks): a start and an end point for
    each edge centred on a bit boundary, nothing on a flat stretch. ngspice holds
    a PWL's first value before its first point and its last value after its last,
    so the stream's first bit level is held from time 0 and its last bit level
    to the end of the run. A stream with no transition is the single point
    ``PWL(t0 v)``. Numbers carry 12 significant digits; the whole value is one line.

    Raises ValueError on the inputs ``pwl_points`` refuses.
    """
    t, v = pwl_points(bits, ui, t0, v_low, v_high, t_edge)
    parts = [f"{_fmt(float(tk))} {_fmt(float(vk))}" for tk, vk in zip(t, v)]
    return "PWL(" + " ".join(parts) + ")"


def clock_points(period, delay, t_edge, v_low, v_high, tstop):
    """The corner points ``(t, v)`` of an ngspice PULSE clock, from time 0 to tstop.

    The waveform is exactly that of the ngspice source value
    ``PULSE(v_low v_high delay t_edge t_edge period/2-t_edge period)``: ``v_low``
    before ``delay``; then in every period k = 0, 1, 2, ..., with
    s = delay + k*period,

    - a straight rise from v_low at s to v_high at s + t_edge,
    - v_high until s + period/2,
    - a straight fall from v_high at s + period/2 to v_low at s + period/2 + t_edge,
    - v_low until the next rise at s + period.

    The mid level is thus crossed upwards at delay + t_edge/2 + k*period and
    downwards half a period later. The complement clock is the same call with
    delay + period/2; from delay + t_edge on, the two sum to v_low + v_high.

    Only the corner points are returned, in time order, four per period:
    (s, v_low), (s + t_edge, v_high), (s + period/2, v_high),
    (s + period/2 + t_edge, v_low). They run up to and including the first
    corner at or after ``tstop``, so the waveform they describe, holding v_low
    before t[0] = delay (as a PWL holds its first value), is the PULSE from time
    0 to at least tstop. A clock whose delay is at or after tstop is the single
    point (delay, v_low).

    Raises ValueError unless period > 0, 0 < t_edge < period/2 (a zero edge is no
    real edge; a longer one leaves no flat level), delay >= 0, tstop > 0 and
    v_low < v_high, all finite; or if the corners cannot be told apart in
    floating point (t_edge within rounding of period/2).
    """
    period = _real_scalar(period, "period")
    delay = _real_scalar(delay, "delay")
    t_edge = _real_scalar(t_edge, "t_edge")
    v_low, v_high = _levels(v_low, v_high)
    tstop = _real_scalar(tstop, "tstop")
    if period <= 0:
        raise ValueError(f"period must be positive, got {period!r}")
    if not 0 < t_edge < 0.5 * period:
        raise ValueError(
            f"t_edge must satisfy 0 < t_edge < period/2, got {t_edge!r} (period {period!r})")
    if delay < 0:
        raise ValueError(f"delay must not be negative, got {delay!r}")
    if tstop <= 0:
        raise ValueError(f"tstop must be positive, got {tstop!r}")

    # one period more than tstop needs, then cut after the first corner at or after tstop
    nper = max(0, math.ceil((tstop - delay) / period)) + 1
    s = delay + np.arange(nper) * period                  # the start of each rise
    half = 0.5 * period
    t = np.column_stack((s, s + t_edge, s + half, s + half + t_edge)).ravel()
    v = np.tile([v_low, v_high, v_high, v_low], nper)
    last = int(np.searchsorted(t, tstop, side="left"))    # first corner at or after tstop
    t, v = t[:last + 1], v[:last + 1]
    if np.any(np.diff(t) <= 0):
        raise ValueError(
            f"clock corners coincide in floating point (period {period!r}, t_edge {t_edge!r})")
    return t, v


#: Longest line ``bsource_pwl`` writes (a longer one only for a header that alone is longer).
BSOURCE_LINE_CHARS = 200


def _card_word(x, name):
    """Return x if it is a non-empty string with no white space, else raise ValueError."""
    if not isinstance(x, str):
        raise ValueError(f"{name} must be a string, got {x!r}")
    if not x:
        raise ValueError(f"{name} is empty")
    if any(c.isspace() for c in x):
        raise ValueError(f"{name} must hold no white space, got {x!r}")
    return x


def bsource_pwl(name, node_p, node_n, t, v):
    """The text of one ngspice B source that drives the waveform (t, v).

    Writes ``B<name> <node_p> <node_n> V=pwl(time*1e12, t0, v0, t1, v1, ...)``:
    the voltage from node_p to node_n follows the straight segments between the
    points (t[k], v[k]), with the times written in picoseconds (t*1e12) and all
    numbers with 12 significant digits. Unlike a PWL or PULSE source, a B source
    sets no breakpoints, so its corners do not shorten ngspice's time steps.

    The waveform is that of an ngspice PWL source with the same points: v[0]
    before t[0] and v[-1] after t[-1]. ngspice's pwl() function instead
    continues its first and last segments in a straight line beyond the table,
    so the text flattens both ends: a point at time 0 holding v[0] comes first
    when t[0] > 0, and a point at time 2*t[-1] (1 ps if t[-1] is 0) holding v[-1]
    comes last when the last two values differ or there is a single point
    (pwl() also needs two points). Nothing else is added.

    The text ends without a newline. The argument list is broken between points
    over ``+`` continuation lines of at most ``BSOURCE_LINE_CHARS`` characters
    (only a header ``B<name> <node_p> <node_n> V=pwl(time*1e12,`` that alone is
    longer makes a longer line); each line but the last ends in a comma.

    Raises ValueError on: a name or node that is not a non-empty string without
    white space; t or v not one-dimensional arrays of finite numbers, of
    different lengths, or empty; t not strictly increasing or t[0] < 0; or two
    times that print alike in picoseconds at 12 significant digits.
    """
    name = _card_word(name, "name")
    node_p = _card_word(node_p, "node_p")
    node_n = _card_word(node_n, "node_n")
    t = _time_axis(t, "t", min_points=1)
    v = _real_array(v, "v")
    if v.size != t.size:
        raise ValueError(f"t has {t.size} points but v has {v.size}")
    if t[0] < 0:
        raise ValueError(f"t must not be negative, t[0] is {t[0]!r}")

    t_ps = [_fmt(float(x) * 1e12) for x in t]
    vals = [_fmt(float(x)) for x in v]
    if t[0] > 0:
        t_ps.insert(0, "0")
        vals.insert(0, vals[0])
    if len(vals) < 2 or float(vals[-1]) != float(vals[-2]):
        t_ps.append(_fmt(2 * float(t[-1]) * 1e12) if t[-1] > 0 else "1")
        vals.append(vals[-1])
    printed = np.array([float(x) for x in t_ps])
    alike = np.flatnonzero(np.diff(printed) <= 0)
    if alike.size:
        k = int(alike[0])
        raise ValueError(f"two times print alike in ps at 12 significant digits: "
                         f"{t_ps[k]} and {t_ps[k + 1]}")

    lines = []
    line = f"B{name} {node_p} {node_n} V=pwl(time*1e12,"
    for k, (tk, vk) in enumerate(zip(t_ps, vals)):
        piece = f" {tk}, {vk}" + (")" if k == len(vals) - 1 else ",")
        if len(line) + len(piece) > BSOURCE_LINE_CHARS and line != "+":
            lines.append(line)
            line = "+"
        line += piece
    lines.append(line)
    return "\n".join(lines)


# --------------------------------------------------------------------------
# reading ngspice output
# --------------------------------------------------------------------------

def rusage_value(log_text, key):
    """The number of the one ``key = number`` line of ngspice's ``rusage all`` print.

    Raises ValueError when the line is missing, appears more than once, or holds no
    finite number."""
    found = re.findall(r"^%s\s*=\s*(\S+)\s*$" % re.escape(key), log_text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"expected one '{key}' line in the ngspice log, found {len(found)}")
    try:
        x = float(found[0])
    except ValueError:
        raise ValueError(f"'{key}' is not a number: {found[0]!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"'{key}' is not finite: {found[0]!r}")
    return x


def read_wrdata(path, names):
    """Read vectors from an ngspice ``wrdata`` file; return {name: array} plus 'time'.

    The file must have been written with ``set wr_singlescale`` and
    ``set wr_vecnames``: a first line of column names starting with ``time``,
    then one row per time point holding the time and one value per vector
    (``set numdgt=12`` keeps 12 significant digits; the default 8 can print two
    close time points alike, which is refused below). Blank lines are skipped.

    ``names`` are matched to the header case-insensitively (ngspice writes
    vector names in lower case, e.g. ``v(dq_pad)``, ``i(vvdd)``); each returned
    key is the name as given in ``names``, and ``'time'`` is always returned.

    Raises ValueError on: a missing file, a file that is not ASCII text, an
    empty file, a file with fewer than two data rows, a header whose first column is not ``time`` or
    that repeats a name, a requested name not in the header, a value that is not
    a finite number, a row with a different number of columns than the header,
    or a time axis that is not strictly increasing.
    """
    if isinstance(names, str):
        raise ValueError("names must be a sequence of vector names, not one string")
    names = list(names)
    for n in names:
        if not isinstance(n, str) or not n.strip():
            raise ValueError(f"vector name must be a non-empty string, got {n!r}")
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file not found: {path}")
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            lines = [(i + 1, ln.split()) for i, ln in enumerate(fh)]
    except UnicodeDecodeError as exc:
        raise ValueError(f"{path}: not an ASCII wrdata file ({exc})") from None
    lines = [(i, tok) for i, tok in lines if tok]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header_line, header = lines[0]
    header = [h.lower() for h in header]
    if header[0] != "time":
        raise ValueError(
            f"{path}:{header_line}: first column is {header[0]!r}, not 'time' "
            "(write with 'set wr_singlescale' and 'set wr_vecnames')")
    if len(set(header)) != len(header):
        dup = sorted({h for h in header if header.count(h) > 1})
        raise ValueError(f"{path}:{header_line}: repeated column name(s) {dup} "
                         "(was 'set wr_singlescale' given?)")
    col = {h: j for j, h in enumerate(header)}
    missing = [n for n in names if n.strip().lower() not in col]
    if missing:
        raise ValueError(f"{path}: vector(s) {missing} not in the header {header[1:]}")

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: needs at least two data rows, found {len(rows)}")
    data = np.empty((len(rows), len(header)))
    for r, (lineno, tok) in enumerate(rows):
        if len(tok) != len(header):
            raise ValueError(f"{path}:{lineno}: {len(tok)} columns, the header has {len(header)}")
        for j, s in enumerate(tok):
            try:
                x = float(s)
            except ValueError:
                raise ValueError(f"{path}:{lineno}: {header[j]} is not a number: {s!r}") from None
            if not math.isfinite(x):
                raise ValueError(f"{path}:{lineno}: {header[j]} is not finite: {s!r}")
            data[r, j] = x

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        k = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise ValueError(f"{path}:{rows[k][0]}: time {time[k]!r} does not increase "
                         f"from {time[k - 1]!r}")
    out = {"time": time.copy()}
    for n in names:
        out[n] = data[:, col[n.strip().lower()]].copy()
    return out


# --------------------------------------------------------------------------
# waveform measurements
# --------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times at which v crosses ``level`` on a rising or a falling edge.

    ``edge`` is ``'rise'`` (v going from below level to at-or-above it) or
    ``'fall'`` (from at-or-above level to below it). A sample exactly at level
    counts as above, so rises and falls alternate and a waveform that only
    touches level from below gives one rise and one fall at the same time.
    Each crossing time is found by linear interpolation between the two
    samples that bracket it. Returns a float array in increasing order,
    empty when there is no such crossing.

    Raises ValueError on a bad time axis (see module conventions), lengths that
    differ, a non-finite level, or an edge other than 'rise'/'fall'.
    """
    t, v = _waveform(t, v)
    level = _real_scalar(level, "level")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    above = v >= level
    if edge == "rise":
        k = np.flatnonzero(~above[:-1] & above[1:])
    else:
        k = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[k], v[k + 1]
    frac = (level - v0) / (v1 - v0)      # v1 != v0 at a crossing by construction
    return t[k] + frac * (t[k + 1] - t[k])


def sample(t, v, times):
    """Values of the piecewise-linear waveform (t, v) at ``times``.

    Returns an array of the shape of ``times`` (a 0-d array for a scalar).
    Raises ValueError on a bad waveform or any requested time outside
    t[0] .. t[-1] (no extrapolation) or not finite.
    """
    t, v = _waveform(t, v)
    try:
        q = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("times must be real numbers") from None
    if not np.all(np.isfinite(q)):
        raise ValueError("times holds a non-finite value")
    if q.size and (q.min() < t[0] or q.max() > t[-1]):
        raise ValueError(f"times span {q.min()!r} .. {q.max()!r}, outside the "
                         f"waveform's {t[0]!r} .. {t[-1]!r}")
    return np.interp(q, t, v)


# --------------------------------------------------------------------------
# bit comparison
# --------------------------------------------------------------------------

def _align_inputs(sent, received, max_shift):
    s = _bits(sent, "sent")
    r = _bits(received, "received")
    max_shift = _integer(max_shift, "max_shift")
    if max_shift < 0:
        raise ValueError(f"max_shift must not be negative, got {max_shift}")
    if r.size == 0:
        raise ValueError("received is empty")
    if s.size == 0:
        raise ValueError("sent is empty")
    shortest = min(s.size, r.size - max_shift)
    if shortest < MIN_ALIGN_BITS:
        raise ValueError(
            f"too few bits to align: at latency {max_shift} only {max(shortest, 0)} "
            f"would be compared (sent {s.size}, received {r.size}); "
            f"at least {MIN_ALIGN_BITS} are needed")
    return s, r, max_shift


def _compare(s, r, shift):
    """Mismatches and bits compared when received[k + shift] is sent[k]."""
    n = min(s.size, r.size - shift)
    errors = int(np.count_nonzero(s[:n] != r[shift:shift + n]))
    return errors, n


def match_fractions(sent, received, max_shift):
    """Share of matching bits at each latency 0..max_shift, as a float array.

    Latency convention: at latency ``shift`` received bit ``k + shift`` is the
    copy of sent bit ``k``; the first ``shift`` received bits (the pipeline
    filling) have no sent partner and are not compared, nor are received bits
    after the last sent one. Element ``shift`` of the result is the number of
    equal bits over the number compared at that latency (1.0 for a perfect
    copy, near 0.5 for unrelated data). Input checks as ``align``.
    """
    s, r, max_shift = _align_inputs(sent, received, max_shift)
    out = np.empty(max_shift + 1)
    for shift in range(max_shift + 1):
        errors, n = _compare(s, r, shift)
        out[shift] = (n - errors) / n
    return out


def align(sent, received, max_shift):
    """Latency, bit errors and bits compared of ``received`` against ``sent``.

    Tries every latency 0..max_shift (received bit k + shift against sent bit k,
    see ``match_fractions``) and keeps the one with the largest share of matching
    bits, the smallest latency on a tie (PRBS7 repeats every 127 bits, so keep
    max_shift below 127 for a unique answer). At that single latency every
    compared bit is checked and the mismatches counted.

    Returns ``(shift, errors, bits)``: the latency in bits, the number of
    mismatching bits and the number compared, min(len(sent), len(received) - shift).

    One latency holds for the whole record, so a slip is not absorbed: after a
    dropped or a repeated bit, the rest of the record is offset by one bit and
    PRBS7 against itself offset by one bit disagrees in 64 of every 127 bits.
    The latency chosen is that of the longer side of the slip, so the errors are
    about half the bits on its shorter side; a slip within the first or last few
    compared bits thus shows as few errors (and at bit 0 it is only a different
    latency). Compare the latency with the one expected where it is known.

    Raises ValueError when either sequence is empty or holds a value other than
    0 or 1, when max_shift is not an integer >= 0, or when fewer than
    MIN_ALIGN_BITS bits would be compared at the largest latency.
    """
    s, r, max_shift = _align_inputs(sent, received, max_shift)
    best_shift, best_frac = 0, -1.0
    for shift in range(max_shift + 1):
        errors, n = _compare(s, r, shift)
        frac = (n - errors) / n
        if frac > best_frac:                  # strict: the smallest latency wins a tie
            best_shift, best_frac = shift, frac
    errors, n = _compare(s, r, best_shift)
    return best_shift, errors, n


def best_match_fraction(sent, received, max_shift):
    """Share of matching bits at the latency ``align`` chooses (1 - errors/bits).

    A clean link gives 1.0; a received record that matches no latency (a dead
    slicer, a wrong clock edge, unrelated data) stays near 0.5-0.6, which a bit
    error count alone does not make obvious. Input checks as ``align``.
    """
    _, errors, n = align(sent, received, max_shift)
    return (n - errors) / n


# --------------------------------------------------------------------------
# eye and energy
# --------------------------------------------------------------------------

def eye_height(values, bits):
    """Slicer-input eye height: min(values where bit = 1) - max(values where bit = 0).

    ``values`` are the slicer's differential input (or the pad voltage) sampled
    once per bit at the sampling instant, and ``bits`` the bit each sample
    carries, with 1 the high level. The result is in the unit of ``values``;
    it is negative when the eye is closed (the lowest 1 lies below the highest 0).

    Raises ValueError when the lengths differ, a value is not finite, a bit is
    not 0/1, or either class (ones or zeros) is empty.
    """
    x = _real_array(values, "values")
    b = _bits(bits, "bits")
    if x.size != b.size:
        raise ValueError(f"values has {x.size} entries but bits has {b.size}")
    ones, zeros = x[b == 1], x[b == 0]
    if ones.size == 0:
        raise ValueError("no sample carries a 1: the eye height is undefined")
    if zeros.size == 0:
        raise ValueError("no sample carries a 0: the eye height is undefined")
    return float(ones.min() - zeros.max())


# --------------------------------------------------------------------------
# the lane's received bits and its eye at the strobes
# --------------------------------------------------------------------------

def aperture_delay(a, ui, who="aperture_delay"):
    """The slicer's aperture delay `a` (s after its clock's 50 % crossing, at which it decides) as a
    float. Raises ValueError when it is not a finite number or is half a UI `ui` or more either way
    (no StrongARM decides before its clock edge by that much, or that late inside its phase)."""
    if isinstance(a, bool) or not isinstance(a, (int, float)) or not math.isfinite(a) or abs(a) >= ui / 2:
        raise ValueError(f"{who}: aperture {a!r} s is not a delay inside half a UI")
    return float(a)


def received_bits(t, read_clock, outputs, level, edge, order, t_first, t_last):
    """The serial bit stream that a 1:N demux delivers, read at its word clock.

    ``outputs`` are the N output waveforms b_0 .. b_{N-1} on the time axis ``t``
    and ``read_clock`` the word clock; each output is read at every crossing of
    ``level`` on ``edge`` ('rise' or 'fall') of the read clock that lies strictly
    between ``t_first`` and ``t_last``, as a 1 when it is above ``level``.
    ``order[k]`` is the time slot of output k within each word (a permutation of
    0 .. N-1), so word w's bit at slot order[k] is b_k at read w, and the stream
    is word 0's N bits in slot order, then word 1's, and so on.

    Returns ``(bits, reads)``: a uint8 array of N * len(reads) bits and the read
    times. Raises ValueError on a bad waveform, an order that is not a
    permutation of 0 .. N-1, t_first >= t_last, or no read edge in the window.
    """
    t, ck = _waveform(t, read_clock)
    outs = [_waveform(t, b)[1] for b in outputs]
    n = len(outs)
    if n == 0:
        raise ValueError("outputs is empty")
    order = [_integer(k, "order entry") for k in order]
    if sorted(order) != list(range(n)):
        raise ValueError(f"order {order!r} is not a permutation of 0 .. {n - 1}")
    t_first = _real_scalar(t_first, "t_first")
    t_last = _real_scalar(t_last, "t_last")
    if not t_first < t_last:
        raise ValueError(f"t_first ({t_first!r}) must be before t_last ({t_last!r})")
    reads = crossings(t, ck, level, edge)
    reads = reads[(reads > t_first) & (reads < t_last)]
    if reads.size == 0:
        raise ValueError(f"no {edge} edge of the read clock between {t_first!r} and {t_last!r}")
    bits = np.zeros(n * reads.size, dtype=np.uint8)
    for k in range(n):
        bits[order[k]::n] = sample(t, outs[k], reads) > level
    return bits, reads


def strobe_eye(t, vin, strobes, sent, first, count, max_shift, ui):
    """Eye height at the sampling strobes over ``count`` compared bits of ``sent``.

    ``vin`` is the slicer's differential input (pad minus Vref) on the time axis
    ``t`` and ``strobes`` the sampling instants in time order (both slicers'
    strobes merged), each of which decides one bit: 1 where vin > 0. The
    decisions are aligned with ``sent[first:]`` by ``align`` (latency 0 ..
    max_shift), so strobe j carries sent bit first + j - shift; the strobes that
    carry bits first .. first + count - 1 are kept and the eye is
    ``eye_height`` of vin there against those bits.

    Every compared bit must have its own strobe, one UI after the one before:
    a strobe dropped or added in the compared window would pair every later
    strobe with the wrong bit, and the "eye" of that pairing is a misalignment,
    not an eye. So this raises ValueError when fewer than ``count`` strobes carry
    compared bits, or when two consecutive kept strobes are not between 0.5 and
    1.5 UI apart. It also raises on a bad waveform, a strobe outside t, sent not
    0/1, first or count or max_shift not whole numbers (count >= 2), ui <= 0,
    and as ``align`` and ``eye_height`` do.

    Returns a dict: ``eye`` (in vin's unit), ``shift`` (the alignment latency in
    strobes), ``strobes`` and ``bits`` (the kept strobes and the bits they carry),
    ``gap_min_ui`` and ``gap_max_ui`` (the least and greatest spacing of
    consecutive kept strobes, in UI).
    """
    t, v = _waveform(t, vin)
    s_times = _real_array(strobes, "strobes")
    if s_times.size > 1 and np.any(np.diff(s_times) <= 0):
        raise ValueError("strobes must be in increasing time order")
    sent = _bits(sent, "sent")
    first = _integer(first, "first")
    count = _integer(count, "count")
    ui = _real_scalar(ui, "ui")
    if first < 0 or count < 2:
        raise ValueError(f"need first >= 0 and count >= 2, got first={first}, count={count}")
    if first + count > sent.size:
        raise ValueError(f"sent has {sent.size} bits, fewer than first + count = {first + count}")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    at = sample(t, v, s_times)
    decided = (at > 0).astype(np.uint8)
    shift, _, _ = align(sent[first:], decided, max_shift)
    idx = np.arange(s_times.size) - shift + first
    keep = (idx >= first) & (idx < first + count)
    kept = int(keep.sum())
    if kept != count:
        raise ValueError(f"{kept} strobes carry the {count} compared bits: the strobe "
                         "record is too short for the compared window")
    gaps = np.diff(s_times[keep]) / ui
    if gaps.min() < 0.5 or gaps.max() > 1.5:
        raise ValueError(f"consecutive strobes are {gaps.min():.3f} to {gaps.max():.3f} UI apart "
                         "(0.5 to 1.5 needed): a strobe was dropped or added, so the strobes "
                         "do not pair with the bits")
    bits = sent[idx[keep]]
    return {"eye": eye_height(at[keep], bits), "shift": int(shift),
            "strobes": s_times[keep], "bits": bits,
            "gap_min_ui": float(gaps.min()), "gap_max_ui": float(gaps.max())}


def eye_scan(t, vin, strobes, bits, shifts):
    """Eye height with every strobe moved by each of ``shifts`` (seconds; later when positive).

    ``strobes`` and ``bits`` are the kept strobes and the bits they carry (as ``strobe_eye``
    returns them) and ``vin`` the slicer input on the time axis ``t``. For each shift s the eye
    is ``eye_height`` of vin at strobes + s against bits: the margin a common move of both
    slicers' strobes (one delay code for both chains) would give. Returns a float array, one
    eye a shift. Raises ValueError on a bad waveform, strobes and bits of different lengths, an
    empty or non-finite shift list, or a shifted strobe outside t.
    """
    t, v = _waveform(t, vin)
    s_times = _real_array(strobes, "strobes")
    b = _bits(bits, "bits")
    if s_times.size != b.size:
        raise ValueError(f"{s_times.size} strobes but {b.size} bits")
    sh = _real_array(shifts, "shifts")
    if sh.size == 0:
        raise ValueError("shifts is empty")
    return np.array([eye_height(sample(t, v, s_times + x), b) for x in sh])


def _integral(t, y, t0, t1):
    """Integral of the piecewise-linear (t, y) over [t0, t1] (exact trapezoid)."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def energy_per_bit(t, currents, volts, t0, t1, nbits):
    """Supply energy per bit in pJ over the window [t0, t1].

    ``currents`` is a sequence of current waveforms on the time axis ``t``, one
    per supply, each as ngspice reports a voltage source's current: ``i(vsrc)``
    flows into the source's + node through the source, so it is NEGATIVE while
    the source delivers power. ``volts`` holds each supply's voltage (> 0), in
    the same order. The charge a supply gives in the window is
    Q = -integral(i dt) over [t0, t1] (currents interpolated linearly, also at
    t0 and t1), its energy V * Q, and the result is

        1e12 * sum_k(V_k * Q_k) / nbits    [pJ/bit].

    Example: 1 mA drawn (i = -1e-3 A) from 0.7 V for 10 ns over 160 bits gives
    0.7 * 1e-3 * 10e-9 / 160 = 0.04375 pJ/bit.

    Raises ValueError on a bad time axis, a current of another length than t or
    not finite, a count of voltages other than of currents, a voltage <= 0,
    t0 >= t1, a window not inside t[0] .. t[-1], nbits not an integer >= 1,
    or a total energy <= 0: the supplies of this IP deliver net power over any
    window of operation, so a negative figure means a source whose current was
    taken with the wrong sign (it would otherwise pass a "less than" limit).
    """
    t = _time_axis(t)
    if isinstance(currents, np.ndarray) and currents.ndim == 1:
        raise ValueError("currents must be a sequence of waveforms (one per supply), "
                         "not a single 1-D array: pass [i]")
    currents = [_real_array(i, f"currents[{k}]") for k, i in enumerate(currents)]
    if not currents:
        raise ValueError("currents is empty")
    for k, i in enumerate(currents):
        if i.size != t.size:
            raise ValueError(f"currents[{k}] has {i.size} points but t has {t.size}")
    if np.ndim(volts) != 1:
        raise ValueError("volts must be a sequence of supply voltages, one per current")
    volts = [_real_scalar(v, f"volts[{k}]") for k, v in enumerate(volts)]
    if len(volts) != len(currents):
        raise ValueError(f"{len(currents)} currents but {len(volts)} voltages")
    for k, v in enumerate(volts):
        if v <= 0:
            raise ValueError(f"volts[{k}] must be positive, got {v!r}")
    t0 = _real_scalar(t0, "t0")
    t1 = _real_scalar(t1, "t1")
    if not t0 < t1:
        raise ValueError(f"t0 ({t0!r}) must be before t1 ({t1!r})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0!r} .. {t1!r} is not inside the data's {t[0]!r} .. {t[-1]!r}")
    nbits = _integer(nbits, "nbits")
    if nbits < 1:
        raise ValueError(f"nbits must be at least 1, got {nbits}")

    energy = sum(v * -_integral(t, i, t0, t1) for i, v in zip(currents, volts))
    if energy <= 0:
        raise ValueError(f"net supply energy over the window is {energy!r} J (<= 0): "
                         "a supply current has the wrong sign (ngspice's i(vsrc) is "
                         "negative while the source delivers power)")
    return 1e12 * energy / nbits


def energy_by_block(t, currents, volts, t0, t1, nbits, rel_tol=1e-9):
    """Supply energy per bit in pJ over [t0, t1], block by block, and their total.

    ``currents`` maps each block's name to the current of its own supply source
    (``i(vsrc)`` as ngspice reports it: negative while the source delivers power),
    ``volts`` maps the same names to each source's voltage. Each block's figure is
    ``energy_per_bit`` of its source alone (so each raises as that does, a block
    whose net energy is <= 0 included: every block of this IP draws net power over a
    window of operation, and a negative share means a source taken with the wrong
    sign); the total is ``energy_per_bit`` of every source at once, the figure a
    single sum gives. Returns ({block: pJ/bit}, total pJ/bit).

    Raises ValueError on an empty map, names that differ between ``currents`` and
    ``volts``, or a total that departs from the sum of the blocks by more than
    ``rel_tol`` of the total (the blocks must be the whole: one integral each,
    summed).

    Example: blocks a (1 mA) and b (3 mA) from 0.7 V for 10 ns over 160 bits give
    {a: 0.04375, b: 0.13125} and a total of 0.175 pJ/bit.
    """
    if not isinstance(currents, dict) or not isinstance(volts, dict):
        raise ValueError("currents and volts must be maps of block name to waveform and to voltage")
    if not currents:
        raise ValueError("currents is empty")
    if set(currents) != set(volts):
        raise ValueError(f"blocks differ: currents {sorted(currents)}, volts {sorted(volts)}")
    names = list(currents)
    parts = {}
    for n in names:
        try:
            parts[n] = energy_per_bit(t, [currents[n]], [volts[n]], t0, t1, nbits)
        except ValueError as e:
            raise ValueError(f"block {n}: {e}") from None
    total = energy_per_bit(t, [currents[n] for n in names], [volts[n] for n in names], t0, t1, nbits)
    s = sum(parts.values())
    if abs(s - total) > rel_tol * abs(total):
        raise ValueError(f"the blocks' energies sum to {s!r} pJ/bit, the total is {total!r}")
    return parts, total
