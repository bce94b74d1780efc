"""Measurements on ngspice block runs: the waveform reader, crossings, integrals, means over whole clock periods, a Thevenin
source from two held voltages, and the worst of a list. Figures are SI (s, V, A, ohm). Every function raises
MeasureError, naming what it was given, when it cannot measure: it never returns partial data or a guess."""

import bisect
import math
import re

# a number as ngspice's wrdata prints it ("% .*e"): nan, inf and any other text are refused
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class MeasureError(ValueError):
    """A waveform or a figure that cannot be measured; the message names the input and the cause."""


def read_wrdata(path, names, singlescale=None, scale="time"):
    """Read the ASCII file of ngspice's `wrdata FILE v1 v2 ...` into {scale: [...], v1: [...], v2: [...]}.

    Both of ngspice's layouts are read: by default the scale is repeated before every vector (x v1 x v2 ...,
    2 * len(names) columns, each repeated scale equal to the first); with `set wr_singlescale` there is one scale
    column (x v1 v2 ..., len(names) + 1 columns). singlescale=None takes the layout from the first data line's
    column count; True or False requires that layout. With `set wr_vecnames` the first line names the columns and
    must name the scale and `names` in order (case aside). Only real vectors are read (a complex one has two
    columns and fails the count). Every line must end with a newline, as ngspice writes it: a last line without one
    was cut short, even where its fields still parse. The scale must rise at every line and hold two points or more.
    """
    if isinstance(names, str):
        raise MeasureError(f"{path}: names must be a list of vector names, not the string {names!r}")
    names = [str(n) for n in names]
    if not names:
        raise MeasureError(f"{path}: no vector names given to read")
    lowered = [n.lower() for n in [scale] + names]
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}: the names {[scale] + names} repeat a name")
    try:
        with open(path, "r", encoding="ascii", newline="") as f:
            text = f.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (the run wrote no waveform)") from None
    except UnicodeDecodeError as e:
        raise MeasureError(f"{path}: not an ASCII wrdata file (byte {e.start} is not ASCII)") from None
    except OSError as e:
        raise MeasureError(f"{path}: cannot be read ({e.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file (no data lines; the run wrote no waveform)")

    lines = text.split("\n")
    cut_short = lines[-1] != ""  # ngspice ends every line with a newline
    if not cut_short:
        lines.pop()
    n = len(names)
    single_names = [scale] + names
    repeated_names = [x for name in names for x in (scale, name)]
    columns = {True: n + 1, False: 2 * n}
    layout = singlescale
    data = []
    for lineno, line in enumerate(lines, start=1):
        where = f"{path}, line {lineno}"
        fields = line.split()
        if not fields:
            raise MeasureError(f"{where}: blank line inside the data")
        if lineno == 1 and not any(_NUMBER.fullmatch(x) for x in fields):
            got = [x.lower() for x in fields]
            if layout in (None, True) and got == [x.lower() for x in single_names]:
                layout = True
            elif layout in (None, False) and got == [x.lower() for x in repeated_names]:
                layout = False
            else:
                want = single_names if layout is not False else repeated_names
                raise MeasureError(f"{where}: a header {fields} that does not name the columns {want}")
            continue
        if layout is None:
            if len(fields) == columns[True]:
                layout = True
            elif len(fields) == columns[False]:
                layout = False
            else:
                raise MeasureError(
                    f"{where}: {len(fields)} columns, neither {columns[True]} (one scale column) nor "
                    f"{columns[False]} (the scale before every vector) for the {n} vector(s) {names}")
        if len(fields) != columns[layout]:
            raise MeasureError(
                f"{where}: {len(fields)} columns, expected {columns[layout]} for the {n} vector(s) {names} "
                f"(a truncated or padded line)")
        row = []
        for col, field in enumerate(fields, start=1):
            if not _NUMBER.fullmatch(field):
                raise MeasureError(f"{where}: column {col} is '{field}', not a number (a garbled field)")
            row.append(float(field))
        if not layout:
            for col in range(2, 2 * n, 2):
                if row[col] != row[0]:
                    raise MeasureError(
                        f"{where}: scale column {col + 1} is {row[col]!r}, not {row[0]!r} as in column 1 "
                        f"(vectors of different scales)")
            row = [row[0]] + row[1::2]
        if data and row[0] <= data[-1][0]:
            raise MeasureError(
                f"{where}: the scale does not increase ({scale} = {row[0]!r} after {data[-1][0]!r})")
        data.append(row)
    if cut_short:
        raise MeasureError(f"{path}, line {len(lines)}: the last line ends without a newline (the file was cut short)")
    if len(data) < 2:
        raise MeasureError(f"{path}, line {len(lines)}: {len(data)} data point(s), at least 2 are needed")
    out = {scale: [row[0] for row in data]}
    for k, name in enumerate(names, start=1):
        out[name] = [row[k] for row in data]
    return out


def _wave(t, y, what):
    """t and y as lists of floats, checked: equal lengths, two points or more, finite, t rising at every point."""
    t = [float(x) for x in t]
    y = [float(x) for x in y]
    if len(t) != len(y):
        raise MeasureError(f"{what}: {len(t)} times but {len(y)} values")
    if len(t) < 2:
        raise MeasureError(f"{what}: {len(t)} point(s), at least 2 are needed")
    for k in range(len(t)):
        if not (math.isfinite(t[k]) and math.isfinite(y[k])):
            raise MeasureError(f"{what}: point {k} is not finite (t = {t[k]!r}, y = {y[k]!r})")
        if k and t[k] <= t[k - 1]:
            raise MeasureError(f"{what}: time does not increase at point {k} ({t[k]!r} s after {t[k - 1]!r} s)")
    return t, y


def _series(v, n, what):
    """A number or a list of n numbers (a level that follows a node) as a list of n floats."""
    if isinstance(v, (int, float)):
        v = [float(v)] * n
    else:
        v = [float(x) for x in v]
        if len(v) != n:
            raise MeasureError(f"{what}: a list of {len(v)} values for a waveform of {n} points")
    if not all(math.isfinite(x) for x in v):
        raise MeasureError(f"{what}: not finite")
    return v


def _describe(v):
    """A level or arm for a message: the number, or the range of a list."""
    if isinstance(v, (int, float)):
        return f"{v:.6g}"
    v = list(v)
    return f"a level list ({min(v):.6g} to {max(v):.6g})"


def _at(t, y, tq):
    """y at tq by linear interpolation, tq within t."""
    k = bisect.bisect_left(t, tq)
    if t[k] == tq:
        return y[k]
    return y[k - 1] + (y[k] - y[k - 1]) * (tq - t[k - 1]) / (t[k] - t[k - 1])


def crossings(t, y, level, edge="rise", after=None, arm=None):
    """Every crossing time of level by y with the given edge, linearly interpolated (see cross)."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"crossings: edge {edge!r}, expected 'rise' or 'fall'")
    t, y = _wave(t, y, "crossings")
    lv = _series(level, len(t), "crossings: level")
    av = None if arm is None else _series(arm, len(t), "crossings: arm")
    sign = 1.0 if edge == "rise" else -1.0
    k0 = 0
    start = []
    if after is not None:
        if after > t[-1]:
            return []
        k0 = bisect.bisect_left(t, after)
        if k0 > 0 and t[k0] > after:
            # the window opens between two samples: its first point is interpolated at `after`
            start = [(after, _at(t, y, after), _at(t, lv, after), None if av is None else _at(t, av, after))]
    pts = start + [(t[k], y[k], lv[k], None if av is None else av[k]) for k in range(k0, len(t))]
    armed = av is None
    found = []
    for (ta, ya, la, aa), (tb, yb, lb, _) in zip(pts, pts[1:]):
        if not armed and sign * (ya - aa) <= 0:
            armed = True  # at or below arm for a rise, at or above it for a fall
        da, db = sign * (ya - la), sign * (yb - lb)
        if armed and da < 0 <= db:
            found.append(ta + (tb - ta) * (-da) / (db - da))
            armed = av is None  # a counted crossing disarms until y returns past arm
    return found


def cross(t, y, level, edge="rise", after=None, arm=None, n=1):
    """The time of the n-th crossing of level by y with edge "rise" or "fall", linearly interpolated.

    A rising crossing is a step from below the level to at or above it (a fall: from above to at or below).
    level is a number or a list as long as y (a level that follows a node, e.g. 0.9 * V(VSTO)); arm likewise.
    Only the window from `after` on counts (None: from the first point). With arm, a rising crossing counts only
    once y has been at or below arm inside the window (a falling one: at or above), and each counted crossing
    disarms until y returns there: a Schmitt trigger, so ringing through the level is not counted twice.
    Raises MeasureError when there is no n-th such crossing.
    """
    if not isinstance(n, int) or n < 1:
        raise MeasureError(f"cross: n = {n!r}, expected a whole number from 1")
    found = crossings(t, y, level, edge, after, arm)
    if len(found) < n:
        t0 = t[0] if after is None else max(after, t[0])
        armed = "" if arm is None else f", armed {'at or below' if edge == 'rise' else 'at or above'} {_describe(arm)}"
        raise MeasureError(
            f"cross: no crossing {n} ({'rising' if edge == 'rise' else 'falling'}) of {_describe(level)}{armed} "
            f"in the window {t0:.6g} s to {t[-1]:.6g} s: {len(found)} found")
    return found[n - 1]


def value_at(t, y, tq):
    """y at time tq, linearly interpolated; raises MeasureError outside the data."""
    t, y = _wave(t, y, "value_at")
    if not t[0] <= tq <= t[-1]:
        raise MeasureError(f"value_at: {tq!r} s lies outside the data ({t[0]!r} s to {t[-1]!r} s)")
    return _at(t, y, tq)


def _integral(t, y, a, b):
    """The trapezoidal integral of y from a to b, t[0] <= a < b <= t[-1], the ends interpolated."""
    ka = bisect.bisect_right(t, a)
    kb = bisect.bisect_left(t, b)
    xs = [a] + t[ka:kb] + [b]
    ys = [_at(t, y, a)] + y[ka:kb] + [_at(t, y, b)]
    return sum((xs[k + 1] - xs[k]) * (ys[k + 1] + ys[k]) / 2 for k in range(len(xs) - 1))


def integral(t, y, a, b):
    """The integral of y over time from a to b (trapezoidal, the ends interpolated): a charge from a current.
    Raises MeasureError unless t[0] <= a < b <= t[-1]."""
    t, y = _wave(t, y, "integral")
    if not t[0] <= a < b <= t[-1]:
        raise MeasureError(f"integral: the window {a!r} s to {b!r} s is empty or leaves the data "
                           f"({t[0]!r} s to {t[-1]!r} s)")
    return _integral(t, y, a, b)


def _edges(t, clock, level, t0, t1, arm, what):
    """The rising crossings of clock through level from t0 to t1; at least two (one whole period)."""
    if not t0 < t1:
        raise MeasureError(f"{what}: the window {t0!r} s to {t1!r} s is empty")
    edges = [x for x in crossings(t, clock, level, "rise", after=t0, arm=arm) if x <= t1]
    if len(edges) < 2:
        raise MeasureError(
            f"{what}: fewer than one whole clock period from {t0:.6g} s to {t1:.6g} s "
            f"({len(edges)} rising crossing(s) of {_describe(level)})")
    return edges


def mean_periods(t, y, clock, level, t0, t1, arm=None):
    """The mean of y over the whole clock periods between t0 and t1 (trapezoidal integral over their span).

    Periods run between rising crossings of clock through level (arm as in cross). Raises MeasureError when less
    than one whole period lies in the window.
    """
    t, y = _wave(t, y, "mean_periods")
    edges = _edges(t, clock, level, t0, t1, arm, "mean_periods")
    return _integral(t, y, edges[0], edges[-1]) / (edges[-1] - edges[0])


def period(t, clock, level, t0, t1, arm=None):
    """The mean clock period over the whole periods between t0 and t1 (rising crossings through level)."""
    edges = _edges(t, clock, level, t0, t1, arm, "period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def thevenin(v1, i1, v2, i2):
    """(Voc, R) of a source that gives i1 into a held voltage v1 and i2 into v2 (current out of the source > 0).

    R = (v2 - v1) / (i1 - i2), Voc = v1 + i1 * R. Raises MeasureError on equal voltages, equal currents or a
    negative R (a current that rises with the held voltage is no Thevenin source).
    """
    given = f"{i1!r} A at {v1!r} V and {i2!r} A at {v2!r} V"
    if not all(math.isfinite(float(x)) for x in (v1, i1, v2, i2)):
        raise MeasureError(f"thevenin: a figure is not finite ({given})")
    if v1 == v2:
        raise MeasureError(f"thevenin: equal held voltages give no resistance ({given})")
    if i1 == i2:
        raise MeasureError(f"thevenin: equal currents at two held voltages, an infinite resistance ({given})")
    r = (v2 - v1) / (i1 - i2)
    if r < 0:
        raise MeasureError(
            f"thevenin: the current rises with the held voltage, R = {r:.6g} ohm < 0, no Thevenin source ({given})")
    return v1 + i1 * r, r


def worst(values, kind):
    """(value, index) of the largest ("max") or smallest ("min") of values; the first index on a tie."""
    if kind not in ("max", "min"):
        raise MeasureError(f"worst: kind {kind!r}, expected 'max' or 'min'")
    values = [float(v) for v in values]
    if not values:
        raise MeasureError(f"worst: an empty list, no {kind}")
    for k, v in enumerate(values):
        if math.isnan(v):
            raise MeasureError(f"worst: value {k} is NaN (a figure that was not measured)")
    pick = max if kind == "max" else min
    k = pick(range(len(values)), key=values.__getitem__)
    return values[k], k
