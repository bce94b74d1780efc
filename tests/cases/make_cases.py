"""Writes the waveform cases of tests/test_measure.py into tests/cases/ (or into the folder given as the argument).

Each case is an ngspice `wrdata` ASCII file as ngspice 45 prints it: every field "% .15e " (numdgt 15), every line
ending in a newline, no comment lines; tests/cases/README.md names the function here that writes each file.
The signals are made of straight segments and one sine, so each crossing time, mean and period has an exact
answer that the tests compute from the definitions below. Run: python tests/cases/make_cases.py
"""

import math
import pathlib
import sys

PERIOD_SINE = 5e-6  # s: v(sine) is 0.5 + 0.5 sin(2 pi t / PERIOD_SINE), 200 kHz
PERIOD_CLK = 1e-6  # s: v(clk) in periods.dat rises through 0.5 V at 1, 2, 3 and 4 us


def field(x):
    """One number as wrdata prints it (C's "% .15e ")."""
    return f"{x: .15e} "


def repeated(t, vectors):
    """The default layout: the scale before every vector."""
    return "".join("".join(field(t[i]) + field(v[i]) for v in vectors) + "\n" for i in range(len(t)))


def single(t, vectors):
    """The layout of `set wr_singlescale`: one scale column."""
    return "".join(field(t[i]) + "".join(field(v[i]) for v in vectors) + "\n" for i in range(len(t)))


def pwl(points, x):
    """A piecewise-linear signal through (time, value) points at time x."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa <= x <= xb:
            return ya + (yb - ya) * (x - xa) / (xb - xa)
    raise ValueError(f"{x} outside the points")


def signals():
    """0 to 10 us on an uneven grid (steps of 20 and 30 ns in turn, so every 50 ns is a sample), four vectors:
    v(ramp) = 0.1 V/us * t; v(sine) = 0.5 + 0.5 sin(2 pi t / 5 us); v(ref) = 0.2 V + 0.05 V/us * t (a level that
    follows a node); v(glitch): 0 V to 1 us, 0.6 V at 2 us, back to 0.4 V at 2.5 us, 1.0 V from 3.5 to 6 us, 0 V
    from 7 us (straight segments between those points)."""
    ticks, k, step = [], 0, 20
    while k <= 10000:
        ticks.append(k)
        k, step = k + step, 50 - step
    t = [k * 1e-9 for k in ticks]
    glitch = [(0, 0.0), (1000, 0.0), (2000, 0.6), (2500, 0.4), (3500, 1.0), (6000, 1.0), (7000, 0.0), (10000, 0.0)]
    return t, [
        [1e5 * x for x in t],
        [0.5 + 0.5 * math.sin(2 * math.pi * x / PERIOD_SINE) for x in t],
        [0.2 + 5e4 * x for x in t],
        [pwl(glitch, k) for k in ticks],
    ]


def periods():
    """0 to 4.9 us, v(clk) and v(out). v(clk): low (0 V) to 0.99 us, then each period k = 1..4 rises to 1 V from
    k - 0.01 to k + 0.01 us (through 0.5 V at k us), falls from k + 0.49 to k + 0.51 us. v(out) in every 1 us
    period: 0 V at its start, 1 V at 0.25 us, 1 V at 0.5 us, 0 V at 0.75 us and to its end, so its mean over any
    whole period is 0.5 V; it is sampled every 10 ns where it is 1 V and only at its corners elsewhere."""
    ticks = set()  # in units of 10 ns
    for k in range(5):
        base = 100 * k
        ticks.update(base + x for x in (0, 25, 49, 50, 51, 75, 99))
        ticks.update(base + x for x in range(25, 51))
        if k:
            ticks.add(base + 1)
    ticks = sorted(x for x in ticks if x < 490) + [490]
    clk_pts = [(0, 0.0), (99, 0.0)]
    for k in range(1, 5):
        base = 100 * k
        clk_pts += [(base + 1, 1.0), (base + 49, 1.0), (base + 51, 0.0), (base + 99, 0.0)]
    out_pts = []
    for k in range(5):
        base = 100 * k
        out_pts += [(base, 0.0), (base + 25, 1.0), (base + 50, 1.0), (base + 75, 0.0)]
    out_pts.append((500, 0.0))
    return [x * 1e-8 for x in ticks], [[pwl(clk_pts, x) for x in ticks], [pwl(out_pts, x) for x in ticks]]


def small():
    """Six points, 0 to 0.5 us: v(a) = 1 V/us * t, v(b) = 0.2 V (flat, crossing nothing above it)."""
    t = [k * 1e-7 for k in range(6)]
    return t, [[1e6 * x for x in t], [0.2] * 6]


def small_lines():
    t, vectors = small()
    return single(t, vectors).splitlines(keepends=True)


def case_signals():
    return repeated(*signals())


def case_signals_single():
    return single(*signals())


def case_periods():
    return single(*periods())


def case_header():
    """wr_singlescale and wr_vecnames: a first line naming the columns."""
    return f" {'time':<22} {'v(a)':<22} {'v(b)':<22}\n" + single(*small())


def case_small():
    return single(*small())


def case_empty():
    return ""


def case_truncated():
    """The run stopped inside the last line, after two of its three fields."""
    lines = small_lines()
    return "".join(lines[:-1]) + lines[-1][:46]


def case_cut_number():
    """The run stopped inside the last number, leaving three fields that still parse, but no newline."""
    lines = small_lines()
    return "".join(lines[:-1]) + lines[-1][:-12]


def case_padded():
    """Line 3 lacks its last vector (ngspice pads a shorter vector with spaces)."""
    lines = small_lines()
    lines[2] = "".join(field(float(x)) for x in lines[2].split()[:2]) + " " * 23 + "\n"
    return "".join(lines)


def case_garbled():
    """Line 4's v(a) has a stray character inside its mantissa."""
    lines = small_lines()
    x = lines[3].split()
    x[1] = x[1][:5] + "#" + x[1][6:]
    lines[3] = " " + "  ".join(x) + " \n"
    return "".join(lines)


def case_nan():
    """Line 2's v(b) is nan, as ngspice prints a vector that diverged."""
    lines = small_lines()
    x = lines[1].split()
    lines[1] = field(float(x[0])) + field(float(x[1])) + " nan \n"
    return "".join(lines)


def case_decreasing():
    """Lines 4 and 5 swapped: the scale falls at line 5."""
    lines = small_lines()
    lines[3], lines[4] = lines[4], lines[3]
    return "".join(lines)


def case_one_point():
    return small_lines()[0]


def case_scale_mismatch():
    """The default layout with v(b) on another scale: line 3's second scale column differs from its first."""
    t, (a, b) = small()
    text = repeated(t, [a, b]).splitlines(keepends=True)
    text[2] = field(t[2]) + field(a[2]) + field(t[2] + 1e-9) + field(b[2]) + "\n"
    return "".join(text)


CASES = {
    "signals.dat": case_signals,
    "signals_single.dat": case_signals_single,
    "periods.dat": case_periods,
    "header.dat": case_header,
    "small.dat": case_small,
    "empty.dat": case_empty,
    "truncated.dat": case_truncated,
    "cut_number.dat": case_cut_number,
    "padded.dat": case_padded,
    "garbled.dat": case_garbled,
    "nan.dat": case_nan,
    "decreasing.dat": case_decreasing,
    "one_point.dat": case_one_point,
    "scale_mismatch.dat": case_scale_mismatch,
}


def write_all(folder):
    folder = pathlib.Path(folder)
    for name, make in CASES.items():
        with open(folder / name, "w", encoding="ascii", newline="") as f:
            f.write(make())


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).parent)
