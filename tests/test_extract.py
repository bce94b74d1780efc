"""Cases for narkick/extract.py's own measurements and deck handling, on signals built here with exact answers (no
simulator): the trips of a ramp, the pump's own capacitance from a charge-up, the charge of a switch event, the
deck's numbers and a bench's printed figures. Each is tight enough to catch a factor of 2, a swapped edge or a sign."""

import math
import os
import re

import pytest

from narkick.extract import (STRAP, RunError, c_pump_from_charge, drain_table, event_charges, fill, handover10n,
                             left_out, left_state, main, printed, ramp_trips, state_nodes)
from narkick.measure import MeasureError

US = 1e-6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def grid(t_end, step):
    n = int(round(t_end / step))
    return [k * step for k in range(n + 1)]


# ---- the trips of a ramp ----

def ramp_wave(d1, d2, d1f, d2f):
    """VSTO from 0.6 V up at 10 mV/us to 1.5 V (t = 90 us), held to 100 us, down at 10 mV/us to 0.6 V (190 us);
    DET1 (DET2) equals VSTO from its rising trip d1 (d2) until VSTO falls through d1f (d2f), else 0 V."""
    t = grid(190 * US, 0.1 * US)
    v = [0.6 + 1e4 * x if x <= 90 * US else 1.5 if x <= 100 * US else 1.5 - 1e4 * (x - 100 * US) for x in t]
    dets = []
    for rise, fall in ((d1, d1f), (d2, d2f)):
        on = [(x <= 90 * US and u >= rise) or (90 * US < x <= 100 * US) or (x > 100 * US and u > fall)
              for x, u in zip(t, v)]
        dets.append([u if o else 0.0 for u, o in zip(v, on)])
    return {"time": t, "v(vsto)": v, "v(det1)": dets[0], "v(det2)": dets[1]}


def test_ramp_trips():
    """Rising trips 1.12 and 1.19 V, falling 0.80 and 0.85 V; a step of DET from 0 to VSTO crosses VSTO / 2 within
    one 0.1 us sample (1 mV) of the trip. D1 and D2 keep their order, and the falling trips are not the rising ones."""
    w = ramp_wave(1.12, 1.19, 0.80, 0.85)
    got = ramp_trips(w, 1 * US, 95 * US)
    assert got["d1"] == pytest.approx(1.12, abs=1.1e-3)
    assert got["d2"] == pytest.approx(1.19, abs=1.1e-3)
    assert got["d1f"] == pytest.approx(0.80, abs=1.1e-3)
    assert got["d2f"] == pytest.approx(0.85, abs=1.1e-3)
    assert "d1f" not in ramp_trips(w, 1 * US)


def test_ramp_trips_refused():
    """A detector high at the ramp's start, or one that never rises, has no trip."""
    w = ramp_wave(1.12, 1.19, 0.80, 0.85)
    high = dict(w, **{"v(det2)": [max(a, 0.6) for a in w["v(det2)"]]})
    with pytest.raises(MeasureError, match="DET2 is not low"):
        ramp_trips(high, 1 * US)
    never = dict(w, **{"v(det1)": [0.0] * len(w["time"])})
    with pytest.raises(MeasureError, match="no crossing"):
        ramp_trips(never, 1 * US)


# ---- the pump's own capacitance ----

def charge_wave(c, c_pump, voc, r):
    """The node on c + c_pump fed by (voc - V) / r from 0.8 V: V(t) = voc - (voc - 0.8) exp(-t / (r (c + c_pump)))."""
    tau = r * (c + c_pump)
    t = grid(2.0 * tau, tau / 5000)
    return t, [voc - (voc - 0.8) * math.exp(-x / tau) for x in t]


def test_c_pump_from_charge():
    """50 pF with a 40 pF pump behind a 1.6 V, 5 MOhm source (the held currents as two points): C_pump comes back as
    40 pF within 0.1 pF, and the held currents alone give the time on 50 pF, 5/9 of the charge-up's."""
    c, cp, voc, r = 50e-12, 40e-12, 1.6, 5e6
    t, v = charge_wave(c, cp, voc, r)
    xs, ys = [0.0, 1.6], [voc / r, 0.0]
    got, t_ab, t_static = c_pump_from_charge(t, v, 0.9, 1.2, xs, ys, c)
    assert got == pytest.approx(cp, abs=0.1e-12)
    assert t_ab == pytest.approx(r * (c + cp) * math.log((voc - 0.9) / (voc - 1.2)), rel=1e-4)
    assert t_static / t_ab == pytest.approx(c / (c + cp), rel=1e-4)
    # no pump capacitance: the charge-up on c alone
    t, v = charge_wave(c, 0.0, voc, r)
    assert c_pump_from_charge(t, v, 0.9, 1.2, xs, ys, c)[0] == pytest.approx(0.0, abs=0.1e-12)


def test_c_pump_refused():
    """Held currents that reach zero inside the window give no capacitance."""
    t, v = charge_wave(50e-12, 40e-12, 1.6, 5e6)
    with pytest.raises(MeasureError, match="held pump current"):
        c_pump_from_charge(t, v, 0.9, 1.2, [0.0, 1.5], [1e-7, -5e-8], 50e-12)


# ---- the charge of a switch event ----

def events_wave(q1, q2, steady):
    """VSTO at 1.2 V; DET1 steps up at 100 us, DET2 at 200 us. Into the blocks: a steady drain, plus a 2 us
    triangle of charge q1 (q2) starting at the edge; out at VCTL from the first edge a 40 nA load, and out at
    VLOAD from the second a 1.2 uA load (both the model's own, to be taken off)."""
    t = grid(260 * US, 0.05 * US)

    def tri(x, t0, q):
        u = x - t0
        return q / (1 * US) * (1 - abs(u - 1 * US) / (1 * US)) if 0 <= u <= 2 * US else 0.0

    iac = [40e-9 if x >= 100 * US else 0.0 for x in t]
    ial = [1.2e-6 if x >= 200 * US else 0.0 for x in t]
    iam = [steady + tri(x, 100 * US, q1) + tri(x, 200 * US, q2) + a + b for x, a, b in zip(t, iac, ial)]
    return {"time": t, "v(vsto)": [1.2] * len(t), "v(det1)": [1.2 if x >= 100 * US else 0.0 for x in t],
            "v(det2)": [1.2 if x >= 200 * US else 0.0 for x in t], "v(iam)": iam, "v(iac)": iac, "v(ial)": ial}


def test_event_charges():
    """2 pC at DET1 and 3 pC at DET2 over a 0.5 nA drain: each comes back within 0.1 %, in its own event, with the
    drain and the external loads taken off."""
    q1, q2 = event_charges(events_wave(2e-12, 3e-12, 0.5e-9), 5 * US, 20 * US)
    assert q1 == pytest.approx(2e-12, rel=1e-3)
    assert q2 == pytest.approx(3e-12, rel=1e-3)


def test_event_charges_no_edge():
    """A detector that never rises has no event."""
    w = events_wave(2e-12, 3e-12, 0.5e-9)
    w["v(det2)"] = [0.0] * len(w["time"])
    with pytest.raises(MeasureError, match="no crossing"):
        event_charges(w, 5 * US, 20 * US)


# ---- the drain's tables ----

def test_drain_table():
    """Holds in any order come back rising in level; the table ends under the lowest level that gave no figure (a
    detector rose there), even where a hold over it gave one."""
    p = {v: dict(v=v, i=v * 1e-8) for v in (1.15, 1.20, 1.21, 1.215, 1.22)}
    pts, over = drain_table([(1.21, p[1.21]), (1.15, p[1.15]), (1.20, p[1.20]), (1.215, p[1.215])])
    assert [x["v"] for x in pts] == [1.15, 1.20, 1.21, 1.215] and over is None
    pts, over = drain_table([(1.22, p[1.22]), (1.21, p[1.21]), (1.215, None), (1.15, p[1.15]), (1.218, None)])
    assert [x["v"] for x in pts] == [1.15, 1.21] and over == 1.215
    assert left_out(None, "DET2") == ""
    assert "DET2 rose in the hold at 1.2150 V" in left_out(1.215, "DET2")


def test_state_nodes(tmp_path):
    """The detectors' nodes Z and Y as each netlist spells them: the schematic core's subcircuits (x2 det1, x3 det2)
    or the extracted core's flat names; a core with neither, or no core, fails."""
    sch = tmp_path / "sch.spice"
    sch.write_text(".subckt det1 VSTO DET\nM1 Z Y VSTO VSTO p\n.ends\n.subckt core VSTO VSS STRAP DET1 DET2\n"
                   "x2 VSTO VSS N5 VREF VOK K PB BVB DET1 det1\n"
                   "x3 VSTO VSS N5 VREF VOK K PB BVB STRAP DET2 det2\n.ends\n")
    assert state_nodes(str(sch)) == {"det1_z": "xcore.x2.z", "det1_y": "xcore.x2.y", "det2_z": "xcore.x3.z",
                                     "det2_y": "xcore.x3.y"}
    ext = tmp_path / "ext.spice"
    ext.write_text(".subckt core VSTO VSS STRAP DET1 DET2\nX0 x2_y x2_z VSTO VSTO p\nX1 x3_y x3_z VSS VSS n\n.ends\n")
    assert state_nodes(str(ext)) == {"det1_z": "xcore.x2_z", "det1_y": "xcore.x2_y", "det2_z": "xcore.x3_z",
                                     "det2_y": "xcore.x3_y"}
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt core VSTO VSS STRAP DET1 DET2\nX0 a b VSTO VSTO p\n.ends\n")
    with pytest.raises(RunError, match="not found"):
        state_nodes(str(bad))
    bad.write_text(".subckt ring VIN VSS\n.ends\n")
    with pytest.raises(RunError, match="no .subckt core"):
        state_nodes(str(bad))


def test_left_state():
    """The detector that left the state set for the hold's operating point, read at its last sample."""
    w = {"v(vsto)": [1.2, 1.2], "v(det1)": [0.0, 1.19], "v(det2)": [0.0, 0.0]}
    assert left_state(w, 0) == "DET1 rose to 0.99 of VSTO"
    w = {"v(vsto)": [1.2, 1.2], "v(det1)": [1.2, 0.01], "v(det2)": [0.0, 0.0]}
    assert left_state(w, 1) == "DET1 fell to 0.01 of VSTO"
    w = {"v(vsto)": [1.2, 1.2], "v(det1)": [1.2, 1.2], "v(det2)": [0.0, 0.63]}
    assert left_state(w, 1) == "DET2 rose to 0.53 of VSTO"


# ---- the decks and the benches' printed figures ----

def test_fill():
    """Each @name@ takes its number at full precision; a name without a value, or a value without a place, fails."""
    assert fill("V1 a 0 @v@\nR1 a 0 @r@", {"v": 1.25, "r": 1e6}, "deck") == "V1 a 0 1.25\nR1 a 0 1000000"
    assert fill("@x@", {"x": 1 / 3}, "deck") == "0.333333333"
    with pytest.raises(RunError, match="no value for @r@"):
        fill("V1 a 0 @v@ @r@", {"v": 1.0}, "deck")
    with pytest.raises(RunError, match="have no place"):
        fill("V1 a 0 @v@", {"v": 1.0, "r": 2.0}, "deck")
    assert fill(".nodeset v(@n@)=@v@", {"n": "xcore.x2_z", "v": 0.5}, "deck") == ".nodeset v(xcore.x2_z)=0.5"


def test_printed():
    """A figure printed once, or twice in agreement (meas, then echo to fewer digits), is read with its most digits;
    none, a disagreement or a word fails."""
    log = "d1_v                =  1.122567e+00\nperiods = 130\nd1_v = 1.12257\n"
    assert printed(log, "d1_v", "bench") == pytest.approx(1.122567, abs=1e-9)
    assert printed(log, "periods", "bench") == 130
    assert printed("v_max               =  1.221663e+00 at=  4.106153e-03\n", "v_max", "bench") == 1.221663
    with pytest.raises(RunError, match="no line 't_load_us = number'"):
        printed(log, "t_load_us", "bench")
    with pytest.raises(RunError, match="disagree"):
        printed("x = 1.0\nx = 1.1\n", "x", "bench")
    with pytest.raises(RunError, match="not a number"):
        printed("x = 1.0\nx = withheld\n", "x", "bench")


def test_handover10n_deck():
    """The 10 nF hand-over runs as bench/handover10n.sp after its title, its strap at the model's and every other line
    as the bench has it; its figures come from the run's log."""
    class Runner:
        def run(self, name, body):
            self.name, self.body = name, body
            return "dir", ("d2_v = 1.22763\nvst_v = 1.19763\nt_rel_us = 198.5\n"
                           "vsto_max_v          =  1.221663e+00 at=  4.106153e-03\n"
                           "t_load_ms = 5.1805\nload_periods = 1042.6\n")
    r = Runner()
    got = handover10n(r, ROOT)
    assert got == {"t_load_ms": 5.1805, "load_periods": 1042.6, "d2_v": 1.22763, "vst_v": 1.19763, "t_rel_us": 198.5,
                   "vsto_max_v": 1.221663}
    bench = open(os.path.join(ROOT, "bench", "handover10n.sp")).read().split("\n", 1)[1]
    assert r.name == "handover10n"
    assert re.findall(r"^\.param strap=(\d)", r.body, re.M) == [str(STRAP)]
    assert re.sub(r"^\.param strap=\d", "", r.body, flags=re.M) == re.sub(r"^\.param strap=\d", "", bench, flags=re.M)


def test_main_needs_signoff(monkeypatch):
    """Outside signoff's command bench (no SIGNOFF_HEADER) the command fails with its reason, never runs."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RunError, match="SIGNOFF_HEADER is not set"):
        main([])
