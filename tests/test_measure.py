"""Cases for narkick/measure.py on the waveforms of tests/cases/ (written by tests/cases/make_cases.py): signals with
exact answers, tight enough to catch a factor of 2, a swapped edge or a sign, and inputs that must fail."""

import importlib.util
import math
import pathlib

import pytest

from narkick.measure import (MeasureError, cross, crossings, integral, mean_periods, period, read_wrdata, thevenin,
                             value_at, worst)

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = ["v(ramp)", "v(sine)", "v(ref)", "v(glitch)"]
T_SINE = 5e-6  # s, the period of v(sine) in signals.dat
NS = 1e-9


@pytest.fixture(scope="module")
def sig():
    return read_wrdata(CASES / "signals.dat", NAMES)


@pytest.fixture(scope="module")
def per():
    return read_wrdata(CASES / "periods.dat", ["v(clk)", "v(out)"])


def raises(path_or_call, *words):
    """The MeasureError's message, checked to hold every word."""
    with pytest.raises(MeasureError) as e:
        path_or_call()
    msg = str(e.value)
    for w in words:
        assert w in msg, f"{w!r} not in {msg!r}"
    return msg


# ---- the reader on both layouts ----

def test_read_repeated_scale(sig):
    """Reading the default layout (the scale before every vector): a reader that took the scale columns for vectors
    or shifted a column would put the time or another vector where v(ramp) and v(ref) are."""
    t = sig["time"]
    assert set(sig) == {"time", *NAMES}
    assert len(t) == 401 and t[0] == 0.0 and t[-1] == pytest.approx(10e-6, abs=1e-18)
    k = t.index(min(t, key=lambda x: abs(x - 3.5e-6)))
    assert t[k] == pytest.approx(3.5e-6, abs=1e-18)
    assert sig["v(ramp)"][k] == pytest.approx(0.35, abs=1e-12)
    assert sig["v(ref)"][k] == pytest.approx(0.375, abs=1e-12)
    assert sig["v(glitch)"][k] == pytest.approx(1.0, abs=1e-12)
    assert all(len(v) == 401 for v in sig.values())


def test_read_single_scale(sig):
    """The wr_singlescale layout of the same run reads to the same dict: a reader that assumed one layout would
    misplace every vector of the other, or refuse it."""
    single = read_wrdata(CASES / "signals_single.dat", NAMES)
    assert single == sig


def test_read_forced_layout():
    """A layout that the caller requires is checked: signals.dat (8 columns) is not a single-scale file of four
    vectors (5 columns), and a reader that ignored the request would read scale columns as vectors."""
    raises(lambda: read_wrdata(CASES / "signals.dat", NAMES, singlescale=True), "signals.dat", "line 1",
           "8 columns, expected 5")
    assert read_wrdata(CASES / "signals.dat", NAMES, singlescale=False)["v(sine)"][0] == 0.5


def test_read_header():
    """A wr_vecnames header is read only when it names the columns asked for: one that names others (a vector
    order slip in the deck) must fail rather than give v(a) for v(b)."""
    d = read_wrdata(CASES / "header.dat", ["V(A)", "v(b)"])
    assert d["V(A)"] == pytest.approx([0, 0.1, 0.2, 0.3, 0.4, 0.5], abs=1e-15)
    assert d["v(b)"] == [0.2] * 6
    raises(lambda: read_wrdata(CASES / "header.dat", ["v(b)", "v(a)"]), "header.dat", "line 1", "header")


# ---- crossings with exact answers ----

def test_ramp_rise(sig):
    """v(ramp) = 0.1 V/us * t rises through 0.35 V at exactly 3.5 us: a slip in the interpolation (the sample before
    or after, a factor of 2 on the fraction) moves it."""
    assert cross(sig["time"], sig["v(ramp)"], 0.35) == pytest.approx(3.5e-6, abs=1e-15)
    assert cross(sig["time"], sig["v(ramp)"], 0.3333) == pytest.approx(3.333e-6, abs=1e-15)


def test_level_list(sig):
    """v(ramp) meets v(ref) = 0.2 V + 0.05 V/us * t at 4 us: a level list read as its first value (0.2 V) gives
    2 us, as its last (0.7 V) 7 us."""
    assert cross(sig["time"], sig["v(ramp)"], sig["v(ref)"]) == pytest.approx(4e-6, abs=1e-15)
    raises(lambda: cross(sig["time"], sig["v(ramp)"], sig["v(ref)"][:-1]), "list of 400 values", "401 points")


def test_sine_rise_fall(sig):
    """v(sine) = 0.5 + 0.5 sin(2 pi t / 5 us) rises through 0.75 V at T/12 and falls at 5T/12: a swapped edge
    gives the other time."""
    t, y = sig["time"], sig["v(sine)"]
    assert cross(t, y, 0.75, "rise") == pytest.approx(T_SINE / 12, abs=1 * NS)
    assert cross(t, y, 0.75, "fall") == pytest.approx(5 * T_SINE / 12, abs=1 * NS)
    assert cross(t, y, 0.25, "fall") == pytest.approx(7 * T_SINE / 12, abs=1 * NS)


def test_sine_second_crossing(sig):
    """n = 2 is the next period's edge, T + T/12 rising and T + 5T/12 falling: an off-by-one in n gives the first
    or the third."""
    t, y = sig["time"], sig["v(sine)"]
    assert cross(t, y, 0.75, "rise", n=2) == pytest.approx(13 * T_SINE / 12, abs=1 * NS)
    assert cross(t, y, 0.75, "fall", n=2) == pytest.approx(17 * T_SINE / 12, abs=1 * NS)
    raises(lambda: cross(t, y, 0.75, "rise", n=3), "no crossing 3 (rising) of 0.75", "2 found")


def test_after(sig):
    """Only crossings after `after` count: after 1 us the first rise is T + T/12, after 3 us the first fall
    T + 5T/12; a window opening between two samples is interpolated, so a crossing just after it still counts."""
    t, y = sig["time"], sig["v(sine)"]
    assert cross(t, y, 0.75, "rise", after=1e-6) == pytest.approx(13 * T_SINE / 12, abs=1 * NS)
    assert cross(t, y, 0.75, "fall", after=3e-6) == pytest.approx(17 * T_SINE / 12, abs=1 * NS)
    assert cross(t, sig["v(ramp)"], 0.35, after=3.49e-6) == pytest.approx(3.5e-6, abs=1e-15)
    assert cross(t, sig["v(ramp)"], 0.35, after=3.4999e-6) == pytest.approx(3.5e-6, abs=1e-15)
    raises(lambda: cross(t, sig["v(ramp)"], 0.35, after=3.5001e-6), "no crossing 1 (rising) of 0.35",
           "window 3.5001e-06 s to 1e-05 s")


def test_arm_skips_early_crossing(sig):
    """Armed at or below 0.1 V, the first rise of v(sine) through 0.75 V is the second period's (13T/12), since the
    sine starts at 0.5 V; unarmed it is T/12. An arm read with the wrong sense finds T/12."""
    t, y = sig["time"], sig["v(sine)"]
    assert cross(t, y, 0.75, "rise", arm=0.1) == pytest.approx(13 * T_SINE / 12, abs=1 * NS)


def test_arm_glitch(sig):
    """v(glitch) rises through 0.5 V at 1.8333 us, rings back through it (fall at 2.25 us, rise at 2.6667 us) and
    falls at 6.5 us. Unarmed, the second rise is the ring's; armed at 0.1 V it is not counted (each counted
    crossing disarms); a fall armed at 0.9 V skips the ring's fall; an arm is looked for inside the window only."""
    t, y = sig["time"], sig["v(glitch)"]
    assert crossings(t, y, 0.5, "rise") == pytest.approx([1e-6 + 0.5e-6 / 0.6, 2.5e-6 + 0.1e-6 / 0.6], abs=1e-15)
    assert crossings(t, y, 0.5, "fall") == pytest.approx([2.25e-6, 6.5e-6], abs=1e-15)
    assert cross(t, y, 0.5, "rise", n=2) == pytest.approx(2.5e-6 + 0.1e-6 / 0.6, abs=1e-15)
    assert cross(t, y, 0.5, "rise", arm=0.1) == pytest.approx(1e-6 + 0.5e-6 / 0.6, abs=1e-15)
    raises(lambda: cross(t, y, 0.5, "rise", arm=0.1, n=2), "no crossing 2 (rising) of 0.5",
           "armed at or below 0.1", "1 found")
    assert cross(t, y, 0.5, "fall", arm=0.9) == pytest.approx(6.5e-6, abs=1e-15)
    raises(lambda: cross(t, y, 0.5, "rise", after=2e-6, arm=0.1), "no crossing 1 (rising)", "window 2e-06 s")


def test_no_crossing():
    """A flat waveform (v(b) = 0.2 V) and a ramp that only rises have no such crossing: each raises, naming the
    edge, the level and the window, never a zero or a guess."""
    d = read_wrdata(CASES / "small.dat", ["v(a)", "v(b)"])
    raises(lambda: cross(d["time"], d["v(b)"], 0.9), "no crossing 1 (rising) of 0.9", "window 0 s to 5e-07 s",
           "0 found")
    raises(lambda: cross(d["time"], d["v(a)"], 0.3, "fall"), "(falling) of 0.3")
    raises(lambda: cross(d["time"], d["v(a)"], 0.3, "up"), "edge 'up'")


def test_value_at(sig):
    """value_at interpolates between samples (v(ramp) at 3.26 us, between samples at 3.25 and 3.27 us, is
    0.326 V) and refuses a time outside the data rather than extrapolating."""
    t = sig["time"]
    assert value_at(t, sig["v(ramp)"], 3.26e-6) == pytest.approx(0.326, abs=1e-12)
    assert value_at(t, sig["v(glitch)"], 2.25e-6) == pytest.approx(0.5, abs=1e-12)
    raises(lambda: value_at(t, sig["v(ramp)"], 10.1e-6), "outside the data")
    raises(lambda: value_at(t, sig["v(ramp)"], -1e-9), "outside the data")


def test_integral(sig):
    """The integral of v(ramp) = 0.1 V/us t from 1 to 3 us is 0.05 V/us (9 - 1) us^2 = 0.4 V us, with both ends
    between samples; of v(glitch) from 0.5 to 2.5 us, 0.3 + 0.25 = 0.55 V us (0 V to 1 us, a rise to 0.6 V at 2 us, a fall to
    0.4 V at 2.5 us). A reversed or empty window, or one that leaves the data, raises."""
    t = sig["time"]
    assert integral(t, sig["v(ramp)"], 1.01e-6, 3.01e-6) == pytest.approx(0.05e6 * (3.01e-6 ** 2 - 1.01e-6 ** 2),
                                                                          rel=1e-9)
    assert integral(t, sig["v(ramp)"], 1e-6, 3e-6) == pytest.approx(0.4e-6, rel=1e-9)
    assert integral(t, sig["v(glitch)"], 0.5e-6, 2.5e-6) == pytest.approx(0.55e-6, rel=1e-9)
    raises(lambda: integral(t, sig["v(ramp)"], 3e-6, 1e-6), "empty or leaves the data")
    raises(lambda: integral(t, sig["v(ramp)"], 9e-6, 10.5e-6), "empty or leaves the data")


# ---- means and periods over whole clock periods ----

def trapezoid_mean(t, y, a, b):
    """The plain window mean (samples inside [a, b] only) that the case must tell from the whole-period mean."""
    pts = [(x, v) for x, v in zip(t, y) if a <= x <= b]
    area = sum((x1 - x0) * (v0 + v1) / 2 for (x0, v0), (x1, v1) in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def test_mean_whole_periods(per):
    """v(out) averages 0.5 V over any whole clock period, but 0.53 V over the window 0.3-4.6 us and 0.8 V or more as a
    mean of its samples: a mean over the window, over a partial period or of the samples misses 0.5 V."""
    t, clk, out = per["time"], per["v(clk)"], per["v(out)"]
    assert mean_periods(t, out, clk, 0.5, 0.3e-6, 4.6e-6) == pytest.approx(0.5, abs=1e-12)
    assert mean_periods(t, out, clk, 0.5, 1.5e-6, 3.7e-6) == pytest.approx(0.5, abs=1e-12)
    assert abs(trapezoid_mean(t, out, 0.3e-6, 4.6e-6) - 0.5) > 0.02
    assert sum(out) / len(out) > 0.8


def test_period(per):
    """The clock rises through 0.5 V at 1, 2, 3 and 4 us: three whole periods of 1 us in 0.3-4.6 us (dividing the
    span by the number of edges would give 0.75 us, by the window 1.43 us)."""
    t, clk = per["time"], per["v(clk)"]
    assert period(t, clk, 0.5, 0.3e-6, 4.6e-6) == pytest.approx(1e-6, abs=1e-18)
    assert period(t, clk, 0.5, 1.5e-6, 3.7e-6) == pytest.approx(1e-6, abs=1e-18)


def test_fewer_than_one_period(per):
    """A window that holds one clock edge (0.5-1.5 us) or none (1.2-1.9 us) has no whole period: mean and period
    raise instead of averaging a part."""
    t, clk, out = per["time"], per["v(clk)"], per["v(out)"]
    raises(lambda: mean_periods(t, out, clk, 0.5, 0.5e-6, 1.5e-6), "fewer than one whole clock period",
           "1 rising crossing")
    raises(lambda: period(t, clk, 0.5, 1.2e-6, 1.9e-6), "fewer than one whole clock period", "0 rising crossing")
    raises(lambda: period(t, clk, 0.5, 2e-6, 1e-6), "empty")


# ---- Thevenin source and worst value ----

def test_thevenin_exact():
    """A 1.5 V source behind 1 MOhm gives 0.5 uA into 1.0 V and 0.3 uA into 1.2 V: (Voc, R) = (1.5 V, 1 MOhm) in
    either order of the two points. A sign slip gives a negative R (raises), a swapped current 1.7 V."""
    assert thevenin(1.0, 0.5e-6, 1.2, 0.3e-6) == pytest.approx((1.5, 1e6), rel=1e-12)
    assert thevenin(1.2, 0.3e-6, 1.0, 0.5e-6) == pytest.approx((1.5, 1e6), rel=1e-12)
    assert thevenin(0.0, 2e-6, 0.4, 1e-6) == pytest.approx((0.8, 4e5), rel=1e-12)


def test_thevenin_refused():
    """Equal held voltages, equal currents and a current that rises with the held voltage are no Thevenin
    source: each raises and says what was given."""
    raises(lambda: thevenin(1.0, 0.5e-6, 1.0, 0.3e-6), "equal held voltages", "at 1.0 V")
    raises(lambda: thevenin(1.0, 0.5e-6, 1.2, 0.5e-6), "equal currents", "5e-07 A at 1.2 V")
    raises(lambda: thevenin(1.0, 0.3e-6, 1.2, 0.5e-6), "rises with the held voltage", "R = -1e+06 ohm",
           "3e-07 A at 1.0 V")


def test_worst_both_orders():
    """The max found first, last and in the middle, and the min likewise, with the index: a slip that takes the
    first or the last value, or max for min, fails one of them."""
    assert worst([3.0, 1.0, 2.0], "max") == (3.0, 0)
    assert worst([1.0, 2.0, 3.0], "max") == (3.0, 2)
    assert worst([1.0, 3.0, 2.0], "max") == (3.0, 1)
    assert worst([1.0, 3.0, 2.0], "min") == (1.0, 0)
    assert worst([3.0, 2.0, 1.0], "min") == (1.0, 2)
    assert worst([-1e-9, -2e-9, 5e-9], "min") == (-2e-9, 1)
    assert worst([2.0, 2.0], "max") == (2.0, 0)


def test_worst_refused():
    """An empty list, a NaN (a figure not measured) and an unknown kind raise rather than give a value."""
    raises(lambda: worst([], "max"), "empty")
    raises(lambda: worst([1.0, math.nan, 3.0], "max"), "value 1 is NaN")
    raises(lambda: worst([1.0], "mean"), "kind 'mean'")


# ---- missing and garbled waveforms ----

def test_missing_file(tmp_path):
    """A run that wrote no waveform: the reader names the file."""
    raises(lambda: read_wrdata(tmp_path / "none.dat", ["v(a)"]), "none.dat", "no such file")


@pytest.mark.parametrize("name, words", [
    ("empty.dat", ["empty.dat", "empty file"]),
    ("truncated.dat", ["truncated.dat", "line 6", "2 columns, expected 3", "truncated"]),
    ("cut_number.dat", ["cut_number.dat", "line 6", "without a newline", "cut short"]),
    ("padded.dat", ["padded.dat", "line 3", "2 columns, expected 3"]),
    ("garbled.dat", ["garbled.dat", "line 4", "column 2", "'3.000#00000000000e-01'", "not a number"]),
    ("nan.dat", ["nan.dat", "line 2", "column 3", "'nan'", "not a number"]),
    ("decreasing.dat", ["decreasing.dat", "line 5", "does not increase"]),
    ("one_point.dat", ["one_point.dat", "line 1", "1 data point(s), at least 2"]),
])
def test_bad_file(name, words):
    """Each damaged waveform raises MeasureError naming the file, the line and the cause, and returns no partial
    data: a reader that skipped the bad line, parsed the cut number or let nan through would pass it."""
    raises(lambda: read_wrdata(CASES / name, ["v(a)", "v(b)"]), *words)


def test_scale_mismatch():
    """In the default layout every repeated scale must equal the first: vectors on different scales would be read
    against the wrong times."""
    raises(lambda: read_wrdata(CASES / "scale_mismatch.dat", ["v(a)", "v(b)"]), "scale_mismatch.dat", "line 3",
           "scale column 3")


def test_wrong_vector_count():
    """Asking for three vectors from a file of two: neither layout fits, and the reader says so."""
    raises(lambda: read_wrdata(CASES / "small.dat", ["v(a)", "v(b)", "v(c)"]), "small.dat", "line 1",
           "neither 4 (one scale column) nor 6")


# ---- the cases are those that the generator writes ----

def test_cases_written_by_generator(tmp_path):
    """Every file in tests/cases/ is what make_cases.py writes now: a case edited by hand or a generator changed
    without rewriting its files fails here."""
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.write_all(tmp_path)
    written = sorted(p.name for p in tmp_path.iterdir())
    assert written == sorted(p.name for p in CASES.glob("*.dat"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
