"""The model's block runs at one corner, and the model bench (signoff/narkick.toml, bench `model`).

Run by signoff as a command bench from the project's root, with SIGNOFF_HEADER (the corner's models, options,
temperature and .param vdd), SIGNOFF_NETLIST (the blocks as signoff simulates them: the core extracted),
SIGNOFF_DIR (this run's folder), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set:

    python3 -m narkick.extract              the block runs, the model's parameter file, the transistor hand-over,
                                            the model's hand-over and 10 nF cold start; prints figures
    python3 -m narkick.extract --params     the block runs and the parameter file alone
    python3 -m narkick.extract --pump       the pump's held currents alone (the datasheet's pump curve)

Each block run is a deck of bench/model/ (written into a folder of its own under SIGNOFF_DIR, one ngspice thread
a run, at most WORKERS runs at once):

    core_ramp   the core alone: the reference ramp (as the whole-IP benches' D1 ramp, bench/ip.inc:
                from 0.6 V at 0.03 mV/us, then back down) gives D1's and D2's rising and falling trips; ramps
                at the slopes the model meets, each from D1 - 0.3 V as the hand-over starts, give the lags
    pump_hold   ring and pump, VSTO held at PUMP_LEVELS: the pump's current (mean over whole ring periods)
                and f_ck at the corner's VIN; the ring's start from VIN's rise
    pump_charge ring and pump charging 50 pF from a hold at D1 - 0.3 V: the time from D1 - 0.2 V to D1 + 0.1 V
                against the held currents gives C_pump, the charge that the pump's own nodes take as VSTO rises
    drain_hold  ring, psc, core and switches, VSTO held from an operating point (the core's settled state): the
                drain (mean over whole periods) below D1 with DET1 low, and between D1 and D2 with DET1 high and
                the pass switch closed, less the current that it passes to R_B; the levels within NEAR_TRIP of a
                detector's slow-ramp trip may lie over its settled trip, and where the detector rises in such a
                hold, the table ends under that level
    switch_events  ring, psc, core and switches on 50 pF charged by 100 nA from a hold at D1 - 0.3 V: the charge
                that the blocks take from VSTO as DET1 and the pass switch, then DET2 and the load switch,
                switch, beyond their steady drain (the charge into C_B, C_L, R_B and R_L is the model's own)

The parameter file (names: model/narkick_params.sv) goes to SIGNOFF_DIR/params.txt. The model bench then runs
bench/handover.sp and bench/handover10n.sp at the 1.2 V strap on the same header and netlist (the transistors'
t_load_us and t_load_ms), the model's hand-over and its 10 nF hand-over at D2 from the same starts
(model/tb_narkick.sv, +case=handover and +case=d2) and prints

    err_pct           |t_load (model) - t_load (transistors)| / t_load (transistors), in %, the 50 pF hand-over
    err_10nf_d2_pct   the same for the 10 nF hand-over at D2: from D2 - 30 mV, the pass switch closed, to the load
                      closed (C_B and C_L 200 pF)
    t_ready_10nf_ms   the model's cold start of 10 nF from 0 V at the corner's VIN to the load closed, with C_B
                      and C_L at 2 % of C_STO (200 pF each)

and the figures behind them. Benches share no results and this one writes no cache: every run is made here.
Any run or measurement that fails ends the command with a non-zero exit and its reason."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

from narkick.measure import MeasureError, cross, crossings, integral, mean_periods, period, read_wrdata, value_at

WORKERS = 4                  # ngspice runs at once, one thread each
STRAP = 1                    # the model's rows are at the 1.2 V strap
REF_SLOPE = 30.0             # V/s: the whole-IP benches' D1 ramp (bench/ip.inc, 0.03 mV/us)
REF_V0, REF_TOP = 0.6, 1.45  # V: that ramp's start and top (bench/ip.inc, bench/det.sp)
REF_BOTTOM = 0.3             # V: the down ramp's end (the latched detectors held to 0.6 V at tt 27 C)
# slopes (V/s) for the lags: the 10 nF cold start meets about 10 V/s at D1 (100 nA into 10 nF), the 50 pF
# hand-over 0.1-3 mV/us, the 50 pF cold start at 0.6 V up to 50 mV/us (bench/det.sp's fast ramp)
LAG_SLOPES = (10.0, 30.0, 100.0, 300.0, 1e3, 3e3, 1e4)
HO_BELOW_D1 = 0.3            # V: the hand-over starts at D1 - 0.3 V (bench/handover.sp)
HO_ARM_BELOW_D1 = 0.1        # V: and counts from VSTO's rising crossing of D1 - 0.1 V
LAG_HOLD = 40e-6             # s: the hand-over holds VSTO 40 us (at least) before it rises
# VSTO held for the pump: from 0 V (the cold start's first instants) to above the pump's ceiling at 0.3 V
PUMP_LEVELS = (0.0, 0.15, 0.3, 0.5, 0.7, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6)
PUMP_PERIODS, PUMP_FROM, PUMP_TO = 100, 60, 100    # count; mean over whole periods PUMP_FROM..PUMP_TO
# the decks' smooth period count runs ahead of CK's whole crossings where CK wiggles about VIN / 2 (104 counted for
# 83 crossings at ff 70 C, VSTO held at 0 V; listed: pump_count): the runs go on for 1.5 times the count they need,
# and the windows are taken from the crossings themselves
COUNT_MARGIN = 1.5
CHARGE_C, CHARGE_PERIODS = 50e-12, 40              # F; the hold's ring periods (as the hand-over bench)
CHARGE_FROM, CHARGE_TO = 0.2, -0.1                 # V under D1: the window timed (past the release's transient)
EVENT_C, EVENT_I = 50e-12, 100e-9                  # F, A: the storage node and its charging current
EVENT_SPAN, EVENT_BASE = 5e-6, 20e-6               # s: each event's window, +/- SPAN about the DET edge; the
                                                   # steady drain is the mean over BASE before the window
# the drain's holds: V under D1 with DET1 low (None: VSTO at 0.3 V); D1 itself and V under D2 with DET1 high. At tt
# 27 C (run M13, extracted core) the settled trips lay 5-10 mV under D1's slow-ramp trip and 7-8 mV under D2's, and
# the drain rose near each: 10.6 nA at D1 - 20 mV, 21.5 nA at D1 - 10 mV; 13.8 nA at D2 - 15 mV, 27.6 nA at D2 - 8 mV
DRAIN_BELOW_D1 = (None, 0.6, 0.3, 0.1, 0.02, 0.01, 0.007, 0.004)
DRAIN1_BELOW_D2 = (0.03, 0.02, 0.015, 0.01, 0.008, 0.006, 0.004)
NEAR_TRIP = 0.025            # V: a hold less than this under its detector's slow-ramp trip may lie over the settled
                             # trip; where the detector rises there, the table ends under that level. With the
                             # second stage at L 16 (core entry 45, attempt 6) the settled trips lie 15 mV (D1) and
                             # 12 mV (D2) under the 0.03 mV/us trips (probe run T25, schematic, tt 27 C), and DET1
                             # rose in the hold at D1 - 10 mV (run M15)
DRAIN_PERIODS, DRAIN_FROM, DRAIN_TO = 60, 40, 60
C10N = 10e-9                 # F: the product's storage capacitor; C_B and C_L at 2 % of it
D2_START_BELOW = 0.03        # V: the 10 nF hand-over at D2 starts this far under D2 (bench/handover10n.sp)


class RunError(RuntimeError):
    """A block run that did not run or did not end on its event; the message names the run and its log."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: narkick.extract runs as signoff's command bench `model`")
    return value


def num(x):
    """A number as ngspice reads it: full precision, no unit."""
    return f"{float(x):.9g}"


def fill(template, values, what):
    """The template with every @name@ replaced by its number (or, for a string, a node's name as it stands); fails on
    a name without a value or one left over."""
    def sub(m):
        if m.group(1) not in values:
            raise RunError(f"{what}: no value for @{m.group(1)}@")
        x = values[m.group(1)]
        return x if isinstance(x, str) else num(x)
    text = re.sub(r"@(\w+)@", sub, template)
    unused = set(values) - set(re.findall(r"@(\w+)@", template))
    if unused:
        raise RunError(f"{what}: values {sorted(unused)} have no place in the deck")
    return text


class Runner:
    """Writes each run's deck into SIGNOFF_DIR/<name>/ after the corner's header and netlist, and runs ngspice."""

    def __init__(self, root, header, netlist, out):
        self.root, self.header, self.netlist, self.out = root, header, netlist, out

    def deck(self, name, body):
        """A deck: its title, the header and netlist, then body (a bench's text without its title line)."""
        d = os.path.join(self.out, name)
        os.makedirs(d, exist_ok=True)
        # ngspice's settings as signoff's own runs have them (its .spiceinit), the project's root on the source
        # path for the benches' relative .include lines
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
                    f"setcs sourcepath = ( $sourcepath '{self.root}' )\n")
        with open(os.path.join(d, "deck.sp"), "w") as f:
            f.write(f"* narkick model block run {name} (narkick/extract.py)\n"
                    f".include {self.header}\n.include {self.netlist}\n{body}")
        return d

    def run(self, name, body):
        """Runs the deck; returns (folder, log text). Fails on a non-zero exit or an error in the log."""
        d = self.deck(name, body)
        log = os.path.join(d, "run.log")
        with open(log, "w") as f:
            rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT).returncode
        text = open(log).read()
        bad = [ln for ln in text.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)
               or "timestep too small" in ln.lower()]
        if rc != 0 or bad:
            raise RunError(f"{name}: ngspice exit {rc}{'; ' + bad[0].strip() if bad else ''} (log {log})")
        return d, text


def template(root, name):
    """A deck of bench/model/ without its title line."""
    with open(os.path.join(root, "bench", "model", name)) as f:
        return f.read().split("\n", 1)[1]


def printed(text, name, what):
    """The number of the `name = number` lines in a log (a meas max or min adds `at= time`, which is passed over). A
    bench may print a figure twice (by meas, and by echo to fewer digits): the copies must agree to 1e-5 of the value;
    the one with the most digits is returned. Fails if there is no such line, or if one is not a number or
    disagrees."""
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$", text, re.M)
    if not hits:
        raise RunError(f"{what}: no line '{name} = number' in its log")
    try:
        values = [float(h) for h in hits]
    except ValueError:
        raise RunError(f"{what}: a line '{name} = ...' that is not a number ({hits})") from None
    if max(values) - min(values) > 1e-5 * max(abs(v) for v in values):
        raise RunError(f"{what}: lines '{name} = number' disagree ({hits})")
    return values[max(range(len(hits)), key=lambda k: len(hits[k]))]


# ---------------------------------------------------------------- the core

def core_ramp(runner, root, name, v0, slope, vtop, down, thold, vbot=None):
    """The core's trips on one ramp: {d1, d2} rising (and {d1f, d2f} falling with down) as VSTO where DET crosses
    V(VSTO) / 2, from ramp.txt. Fails unless both detectors start low and the run ended on its event."""
    vbot = v0 if vbot is None else vbot
    t1, t2 = thold, thold + (vtop - v0) / slope
    t3, t4 = t2 + 200e-6, t2 + 200e-6 + (vtop - vbot) / slope
    # a ramp up alone holds its top 200 us: at 10 mV/us the drawn core's detectors switch only after VSTO has
    # stopped there (sign-off run S6 ended 2 us after the top and found no switch); the lag read is then top - D
    tstop = t4 * 1.02 + 1e-6 if down else max(t2 * 1.02 + 1e-6, t2 + 200e-6)
    # VSTO moves at most 0.5 mV a step on the ramps
    values = dict(v0=v0, thold=thold, slope=slope, t1=t1, t2=t2, t3=t3, t4=t4, vtop=vtop, vbot=vbot, strap=STRAP, down=1 if down else 0,
                  tstep=min(1e-6, 0.5e-3 / slope), tstop=tstop, tmax=0.5e-3 / slope)
    d, text = runner.run(name, fill(template(root, "core_ramp.sp"), values, name))
    if printed(text, "ended_on_event", name) < 0.5:
        raise RunError(f"{name}: the detectors did not both switch on the ramp (log {d}/run.log)")
    w = read_wrdata(os.path.join(d, "ramp.txt"), ["v(vsto)", "v(det1)", "v(det2)"], singlescale=True)
    return ramp_trips(w, t1, t3 if down else None, name)


def ramp_trips(w, t_ramp, t_down=None, what="ramp"):
    """{d1, d2}: VSTO at DET1's and DET2's first rising crossings of V(VSTO) / 2 after t_ramp; with t_down, also
    {d1f, d2f} at their first falling crossings after t_down. w holds time, v(vsto), v(det1), v(det2). Raises
    MeasureError if a detector is not low at the start and at t_ramp, or does not cross."""
    t, v = w["time"], w["v(vsto)"]
    out = {}
    for k in (1, 2):
        y = [a - 0.5 * b for a, b in zip(w[f"v(det{k})"], v)]
        if y[0] > 0 or value_at(t, y, t_ramp) > 0:
            raise MeasureError(f"{what}: DET{k} is not low at the ramp's start (VSTO {v[0]:.4g} V)")
        out[f"d{k}"] = value_at(t, v, cross(t, y, 0.0, "rise", after=t_ramp))
        if t_down is not None:
            out[f"d{k}f"] = value_at(t, v, cross(t, y, 0.0, "fall", after=t_down))
    return out


# ---------------------------------------------------------------- held storage: pump and drain

def held_mean(d, names, current, periods, p_from, p_to, what):
    """(mean current over whole ring periods p_from..p_to, f_ck, the wave) from hold.txt; the ring period from
    CK's rising crossings of VIN / 2 after the TEG's 10 us rise, counted from the first."""
    w = read_wrdata(os.path.join(d, "hold.txt"), names, singlescale=True)
    t, ck, vin = w["time"], w["v(ck)"], w["v(vin)"]
    y = [a - 0.5 * b for a, b in zip(ck, vin)]
    # CK's edges from the end of the TEG's 10 us rise (the ring's first edges, and none at all at most corners)
    edges = [x for x in crossings(t, y, 0.0, "rise") if x > 10e-6]
    if len(edges) < p_to + 1:
        raise MeasureError(f"{what}: {len(edges)} rising CK edges, fewer than the {p_to + 1} that periods "
                           f"{p_from}..{p_to} need")
    t0, t1 = edges[p_from], edges[p_to]
    i = mean_periods(t, w[current], y, 0.0, t0 - 1e-15, t1 + 1e-15)
    f = 1.0 / period(t, y, 0.0, t0 - 1e-15, t1 + 1e-15)
    return i, f, w, edges


def pump_hold(runner, root, level, vdd):
    name = f"pump_{level:.2f}".replace(".", "p")
    values = dict(vhold=level, periods=COUNT_MARGIN * PUMP_PERIODS + 4, tstep=10e-9, tstop=20e-3, tmax=50e-9)
    d, text = runner.run(name, fill(template(root, "pump_hold.sp"), values, name))
    i, f, w, edges = held_mean(d, ["v(ck)", "v(vin)", "v(iout)", "v(cnt)"], "v(iout)", PUMP_PERIODS,
                               PUMP_FROM, PUMP_TO, name)
    # the ring's start: its first rising edge after the TEG's rise, from VIN at 90 % of vdd, in periods of the
    # settled ring (a ring that already runs during the rise, as at ff 70 C, from its first edge after 10 us)
    t_vin = cross(w["time"], w["v(vin)"], 0.9 * vdd, "rise")
    # settling: the change of the mean between the window's two halves
    y = [a - 0.5 * b for a, b in zip(w["v(ck)"], w["v(vin)"])]
    mid = (PUMP_FROM + PUMP_TO) // 2
    half = [mean_periods(w["time"], w["v(iout)"], y, 0.0, edges[a] - 1e-15, edges[b] + 1e-15)
            for a, b in ((PUMP_FROM, mid), (mid, PUMP_TO))]
    return dict(v=level, i=i, f=f, start_periods=max(0.0, (edges[0] - t_vin) * f), drift=abs(half[1] - half[0]))


def pump_charge(runner, root, d1, pumps):
    """C_pump (F): the pump charges CHARGE_C from a hold at D1 - 0.3 V; the time t from D1 - CHARGE_FROM to
    D1 - CHARGE_TO against the held currents I(V): C_STO + C_pump = t / integral(dV / I(V))."""
    name = "pump_charge"
    va, vb = d1 - CHARGE_FROM, d1 - CHARGE_TO
    values = dict(csto=CHARGE_C, vhold=d1 - HO_BELOW_D1, periods=CHARGE_PERIODS, vend=vb + 0.02, tstep=10e-9,
                  tstop=20e-3, tmax=50e-9)
    d, text = runner.run(name, fill(template(root, "pump_charge.sp"), values, name))
    if printed(text, "ended_on_event", name) < 0.5:
        raise RunError(f"{name}: VSTO did not reach {vb + 0.02:.4g} V (log {d}/run.log)")
    w = read_wrdata(os.path.join(d, "charge.txt"), ["v(vsto)"], singlescale=True)
    xs, ys = [p["v"] for p in pumps], [p["i"] for p in pumps]
    c_pump, t, t_static = c_pump_from_charge(w["time"], w["v(vsto)"], va, vb, xs, ys, CHARGE_C, name)
    return dict(c_pump=c_pump, t=t, t_static=t_static)


def c_pump_from_charge(t, v, va, vb, xs, ys, c, what="charge"):
    """(C_pump, t_ab, t_static): the node v, on c and fed by the pump, takes t_ab from its rising crossing of va to
    that of vb; the held currents I(V) (points xs, ys, linear between) would take t_static = c * integral(dV / I)
    (midpoint rule, 400 steps); C_pump = t_ab / integral(dV / I) - c. Raises MeasureError where I <= 0 in va..vb."""
    t_ab = cross(t, v, vb, "rise") - cross(t, v, va, "rise")
    n = 400
    inv = 0.0
    for k in range(n):
        i = _interp(xs, ys, va + (k + 0.5) * (vb - va) / n)
        if i <= 0:
            raise MeasureError(f"{what}: the held pump current is {i:.3g} A inside {va:.4g}..{vb:.4g} V")
        inv += (vb - va) / n / i
    return t_ab / inv - c, t_ab, c * inv


def switch_events(runner, root, d1):
    """(q_pass, q_load) in C: the charge into the blocks at VSTO, less what leaves them at VCTL and VLOAD, over
    +/- EVENT_SPAN about DET1's and DET2's rising edges, less the steady drain (the same difference's mean over
    EVENT_BASE before each window) over the window."""
    name = "switch_events"
    vhold = d1 - HO_BELOW_D1
    values = dict(csto=EVENT_C, ichg=EVENT_I, vhold=vhold, tr=max(LAG_HOLD, vhold / 50e3), periods=CHARGE_PERIODS,
                  strap=STRAP, tafter=EVENT_SPAN + 1e-6, tstep=10e-9, tstop=20e-3, tmax=50e-9)
    d, text = runner.run(name, fill(template(root, "switch_events.sp"), values, name))
    if printed(text, "ended_on_event", name) < 0.5:
        raise RunError(f"{name}: the load switch did not close (log {d}/run.log)")
    w = read_wrdata(os.path.join(d, "events.txt"), ["v(vsto)", "v(det1)", "v(det2)", "v(iam)", "v(iac)", "v(ial)"],
                    singlescale=True)
    return event_charges(w, EVENT_SPAN, EVENT_BASE)


def event_charges(w, span, base, what="events"):
    """(q1, q2) in C: for DET1's and DET2's first rising crossings of V(VSTO) / 2, the integral over +/- span of
    the net current into the blocks, v(iam) - v(iac) - v(ial), less that current's mean over the base before the
    window times the window (the steady drain). Raises MeasureError if an edge or a window is missing."""
    t, v = w["time"], w["v(vsto)"]
    net = [a - b - c for a, b, c in zip(w["v(iam)"], w["v(iac)"], w["v(ial)"])]
    q = []
    for k in (1, 2):
        edge = cross(t, [a - 0.5 * b for a, b in zip(w[f"v(det{k})"], v)], 0.0, "rise")
        a, b = edge - span, edge + span
        steady = integral(t, net, a - base, a) / base
        q.append(integral(t, net, a, b) - steady * (b - a))
    return q[0], q[1]


def state_nodes(netlist):
    """The names of each detector's second-stage nodes Z and Y inside xcore, as the netlist spells them: the schematic
    core instantiates det1 and det2 (xcore.x2.z), the extracted core is flat (xcore.x2_z). Fails if it is neither."""
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"^\.subckt core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RunError(f"{netlist}: no .subckt core")
    core = m.group(0).lower()
    if re.search(r"^x2\s.*\sdet1\s*$", core, re.M) and re.search(r"^x3\s.*\sdet2\s*$", core, re.M):
        sep = "."
    elif re.search(r"\sx2_z\s", core) and re.search(r"\sx3_y\s", core):
        sep = "_"
    else:
        raise RunError(f"{netlist}: the core's detectors' nodes Z and Y are not found (x2 det1 and x3 det2, "
                       "or x2_z)")
    return {f"det{k}_{n}": f"xcore.x{k + 1}{sep}{n}" for k in (1, 2) for n in ("z", "y")}


def drain_hold(runner, root, level, det1, near):
    """The drain held at level from the operating point with DET1 low (det1 0) or high (det1 1): {v, i}, or None
    where near (the level less than NEAR_TRIP under the trip of the detector that must stay low) and that detector
    rose in the hold. A detector that leaves its state in any other hold fails the run (DR8)."""
    name = f"drain{det1 or ''}_{level:.4f}".replace(".", "p")
    values = dict(vhold=level, det1=det1, strap=STRAP, periods=COUNT_MARGIN * DRAIN_PERIODS + 4, tstep=10e-9,
                  tstop=20e-3, tmax=50e-9, **state_nodes(runner.netlist))
    d, text = runner.run(name, fill(template(root, "drain_hold.sp"), values, name))
    names = ["v(ck)", "v(vin)", "v(idr)", "v(det1)", "v(det2)", "v(vsto)"]
    if printed(text, "left_state", name) > 0.5:
        if near:
            return None
        w = read_wrdata(os.path.join(d, "hold.txt"), names, singlescale=True)
        raise MeasureError(f"{name}: {left_state(w, det1)} in the hold at {level:.4g} V (DR8)")
    i, f, w, edges = held_mean(d, names, "v(idr)", DRAIN_PERIODS, DRAIN_FROM, DRAIN_TO, name)
    # DET1 and DET2 over the mean's window, as bench/drain.sp reads them
    t0, t1 = edges[DRAIN_FROM], edges[DRAIN_TO]
    win = [(a / max(b, 1e-3), c / max(b, 1e-3)) for a, c, b, t in zip(w["v(det1)"], w["v(det2)"], w["v(vsto)"],
                                                                       w["time"]) if t0 <= t <= t1]
    if det1 and min(r1 for r1, r2 in win) < 0.9:
        raise MeasureError(f"{name}: DET1 fell to {min(r1 for r1, r2 in win):.2f} of VSTO in the hold at "
                           f"{level:.4g} V (DR8)")
    for k in range(det1 + 1, 3):
        hi = max(r[k - 1] for r in win)
        if hi > 0.1:
            raise MeasureError(f"{name}: DET{k} rose to {hi:.2f} of VSTO in the hold at {level:.4g} V (DR8)")
    return dict(v=level, i=i)


def left_state(w, det1):
    """Which detector left the state set for the operating point, at the hold's last sample."""
    v = max(w["v(vsto)"][-1], 1e-3)
    r1, r2 = w["v(det1)"][-1] / v, w["v(det2)"][-1] / v
    if det1 and r1 < 0.5:
        return f"DET1 fell to {r1:.2f} of VSTO"
    if not det1 and r1 > 0.5:
        return f"DET1 rose to {r1:.2f} of VSTO"
    return f"DET2 rose to {r2:.2f} of VSTO"


def drain_table(holds):
    """The holds that gave a figure, rising in level, up to the first that gave none (a detector rose there: that
    level and those over it lie over its settled trip); returns (points, the lowest level left out or None)."""
    pts = []
    for h in sorted(holds, key=lambda h: h[0]):
        if h[1] is None:
            return pts, h[0]
        pts.append(h[1])
    return pts, None


# ---------------------------------------------------------------- the transistor hand-over

def handover(runner, root):
    """bench/handover.sp at the 1.2 V strap: (t_load_us, d1_v) as the bench prints them."""
    with open(os.path.join(root, "bench", "handover.sp")) as f:
        body = f.read().split("\n", 1)[1]
    if body.count("\n.param strap=0\n") != 1:
        raise RunError("bench/handover.sp: no single line '.param strap=0' to set the strap")
    body = body.replace("\n.param strap=0\n", f"\n.param strap={STRAP}\n")
    d, text = runner.run("handover", body)
    return printed(text, "t_load_us", "handover"), printed(text, "d1_v", "handover"), text


def handover10n(runner, root):
    """bench/handover10n.sp at the 1.2 V strap: {t_load_ms, load_periods, d2_v, vst_v, t_rel_us, vsto_max_v} as the
    bench prints them (t_load_ms and load_periods from the release at vst_v, D2 - 30 mV of the bench's own D2;
    vsto_max_v, VSTO's peak, as the load switch closes)."""
    with open(os.path.join(root, "bench", "handover10n.sp")) as f:
        body = f.read().split("\n", 1)[1]
    lines_ = re.findall(r"^\.param strap=\d\b.*$", body, re.M)
    if len(lines_) != 1:
        raise RunError("bench/handover10n.sp: no single line '.param strap=...' to set the strap")
    body = body.replace(lines_[0], re.sub(r"strap=\d", f"strap={STRAP}", lines_[0], count=1))
    d, text = runner.run("handover10n", body)
    return {k: printed(text, k, "handover10n")
            for k in ("t_load_ms", "load_periods", "d2_v", "vst_v", "t_rel_us", "vsto_max_v")}


# ---------------------------------------------------------------- the model

def model(root, params, case, sets=None):
    exe = os.path.join(root, "build", "model", "Vtb_narkick")
    if not os.access(exe, os.X_OK):
        raise RunError(f"{exe}: the model is not built (make model)")
    cmd = [exe, "+verilator+quiet", f"+params={params}", f"+case={case}"]
    if sets:
        cmd.append("+set=" + ",".join(f"{k}:{num(v)}" for k, v in sets.items()))
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise RunError(f"model {case}: exit {r.returncode}: {(r.stdout + r.stderr).strip()[-400:]}")
    return r.stdout


def lines(pairs):
    return "".join(f"{k} {num(v)}\n" for k, v in pairs)


def extract(root, out, vdd, temp, corner, pool, header, netlist):
    """The block runs at the corner; writes out/params.txt and returns (its path, a dict of the figures)."""
    runner = Runner(root, header, netlist, out)
    # the reference ramp and the pump's holds need nothing else; the lags and drains need D1
    ref = pool.submit(core_ramp, runner, root, "core_ref", REF_V0, REF_SLOPE, REF_TOP, True, 1e-6, REF_BOTTOM)
    pumps = [pool.submit(pump_hold, runner, root, v, vdd) for v in PUMP_LEVELS]
    r = ref.result()
    d1, d2 = r["d1"], r["d2"]
    v0 = d1 - HO_BELOW_D1
    top = d2 + 0.45
    lags = [pool.submit(core_ramp, runner, root, f"core_lag_{s:g}", v0, s, top, False, LAG_HOLD)
            for s in LAG_SLOPES]
    holds0 = [(0.3, False) if b is None else (d1 - b, b < NEAR_TRIP) for b in DRAIN_BELOW_D1]
    holds1 = [(d1, False)] + [(d2 - b, b < NEAR_TRIP) for b in DRAIN1_BELOW_D2]
    drains0 = [(v, pool.submit(drain_hold, runner, root, v, 0, near)) for v, near in holds0]
    drains1 = [(v, pool.submit(drain_hold, runner, root, v, 1, near)) for v, near in holds1]
    pumps = [p.result() for p in pumps]
    events = pool.submit(switch_events, runner, root, d1)
    charge = pool.submit(pump_charge, runner, root, d1, pumps).result()
    q_pass, q_load = events.result()
    lags = [x.result() for x in lags]
    drains, over0 = drain_table([(v, x.result()) for v, x in drains0])
    drains1, over1 = drain_table([(v, x.result()) for v, x in drains1])

    f_ck = sum(p["f"] for p in pumps) / len(pumps)
    start = pumps[0]["start_periods"]
    txt = [
        f"# narkick model parameters from the block runs of narkick/extract.py at corner {corner}, "
        f"VIN {vdd:g} V, {temp:g} C, 1.2 V strap (a generated file: bench/model/*.sp through signoff's header and "
        f"netlist; the core extracted)\n",
        "# the case: the TEG's open-circuit voltage (the 10 ohm drops microvolts); the benches' external parts\n",
        lines([("vin_v", vdd), ("c_sto_f", 50e-12), ("c_b_f", 1e-12), ("r_b_ohm", 30e6), ("v_b0_v", 0),
               ("c_l_f", 1e-12), ("r_l_ohm", 1e6), ("v_l0_v", 0)]),
        f"# ring (pump_hold runs): f_ck is the mean over the {len(pumps)} holds (spread "
        f"{min(p['f'] for p in pumps) / 1e3:.1f}-{max(p['f'] for p in pumps) / 1e3:.1f} kHz); no clock below "
        f"half the corner's VIN (a table needs two points: the ring is not run there)\n",
        lines([("ring_1_vin_v", vdd / 2), ("ring_1_f_hz", 0), ("ring_2_vin_v", vdd), ("ring_2_f_hz", f_ck)]),
        "# the ring's first edge after VIN reached 90 %, in periods (pump_hold at 0 V)\n",
        lines([("ring_start_periods", start)]),
        f"# pump (pump_hold runs: ring and pump alone, VSTO held, mean current over whole periods "
        f"{PUMP_FROM}..{PUMP_TO})\n",
        lines([x for k, p in enumerate(pumps, 1) for x in ((f"pump_{k}_vsto_v", p["v"]), (f"pump_{k}_i_a", p["i"]))]),
        f"# the pump's own charge (pump_charge: {CHARGE_C * 1e12:g} pF from D1 - {CHARGE_FROM:g} V to D1 + "
        f"{-CHARGE_TO:g} V in {charge['t'] * 1e6:.2f} us, {charge['t_static'] * 1e6:.2f} us from the held currents "
        f"alone)\n",
        lines([("c_pump_f", charge["c_pump"])]),
        f"# the switch events (switch_events: {EVENT_C * 1e12:g} pF charged by {EVENT_I * 1e9:g} nA from D1 - "
        f"{HO_BELOW_D1:g} V): the charge that the blocks take from VSTO within {EVENT_SPAN * 1e6:g} us of each DET "
        "edge, beyond their steady drain and the external C_B, C_L, R_B, R_L\n",
        lines([("q_pass_c", q_pass), ("q_load_c", q_load)]),
        "# drain (drain_hold runs: ring, psc, core and switches, no pump, VSTO held from the operating point) "
        f"below D1, DET1 low{left_out(over0, 'DET1')}\n",
        lines([x for k, p in enumerate(drains, 1) for x in ((f"drain_{k}_vsto_v", p["v"]), (f"drain_{k}_i_a", p["i"]))]),
        "# drain1 (the same runs) from D1 to D2, DET1 high and the pass switch closed, less its current to R_B"
        f"{left_out(over1, 'DET2')}\n",
        lines([x for k, p in enumerate(drains1, 1)
               for x in ((f"drain1_{k}_vsto_v", p["v"]), (f"drain1_{k}_i_a", p["i"]))]),
        f"# trips (core_ref: the core from {REF_V0} V at {REF_SLOPE * 1e-3:g} mV/us up to {REF_TOP} V and back "
        f"down), VSTO where DET crosses V(VSTO) / 2\n",
        lines([("d1_rise_v", d1), ("d1_fall_v", r["d1f"]), ("d2_rise_v", d2), ("d2_fall_v", r["d2f"])]),
        f"# lags (core_lag runs: from an operating point at D1 - {HO_BELOW_D1} V, held {LAG_HOLD * 1e6:g} us, "
        "then up at each slope): the trip on the ramp less the trip above\n",
    ]
    for k, dk in ((1, d1), (2, d2)):
        txt.append(lines([x for j, (s, l) in enumerate(zip(LAG_SLOPES, lags), 1)
                          for x in ((f"d{k}_lag_{j}_slope_vps", s), (f"d{k}_lag_{j}_v", l[f"d{k}"] - dk))]))
    txt.append("# the hand-over bench's conditions; the run's end and its longest time\n")
    txt.append(lines([("ho_start_below_d1_v", HO_BELOW_D1), ("ho_arm_below_d1_v", HO_ARM_BELOW_D1),
                      ("d2_start_below_d2_v", D2_START_BELOW), ("t_hold_s", 1e-6), ("t_max_s", 1.0)]))
    path = os.path.join(out, "params.txt")
    with open(path, "w") as f:
        f.write("".join(txt))
    figs = dict(f_ck_khz=f_ck / 1e3, c_pump_pf=charge["c_pump"] * 1e12, q_pass_pc=q_pass * 1e12,
                q_load_pc=q_load * 1e12, d1_v=d1, d2_v=d2, d1f_v=r["d1f"], d2f_v=r["d2f"],
                i_pump_1v0_na=_interp([p["v"] for p in pumps], [p["i"] for p in pumps], 1.0) * 1e9,
                i_drain_max_na=max(p["i"] for p in drains) * 1e9,
                i_drain1_max_na=max(p["i"] for p in drains1) * 1e9,
                drain_top_below_d1_mv=(d1 - drains[-1]["v"]) * 1e3,
                drain1_top_below_d2_mv=(d2 - drains1[-1]["v"]) * 1e3)
    for s, l in zip(LAG_SLOPES, lags):
        figs[f"d1_lag_{s:g}vps_mv"] = (l["d1"] - d1) * 1e3
    return path, figs


def left_out(level, det):
    """The parameter file's note on a table cut short by a detector that rose in a hold."""
    return "" if level is None else f"; {det} rose in the hold at {level:.4f} V and over it (over its settled trip)"


def _interp(x, y, u):
    for k in range(len(x) - 1):
        if x[k] <= u <= x[k + 1]:
            return y[k] + (y[k + 1] - y[k]) * (u - x[k]) / (x[k + 1] - x[k])
    raise MeasureError(f"{u} V lies outside the held levels {x[0]}..{x[-1]} V")


def pump_curve(root, header, netlist, out, vdd):
    """--pump: the pump_hold runs alone (the datasheet's pump curve, bench/plots.toml): iout_<mV>mv_na at each
    level of PUMP_LEVELS, f_ck_khz (their mean) and drift_max_na, the largest change of a level's mean between the
    two halves of its window."""
    runner = Runner(root, header, netlist, out)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pumps = [x.result() for x in [pool.submit(pump_hold, runner, root, v, vdd) for v in PUMP_LEVELS]]
    for p in pumps:
        print(f"iout_{round(p['v'] * 1e3)}mv_na = {p['i'] * 1e9:.6g}")
    print(f"f_ck_khz = {sum(p['f'] for p in pumps) / len(pumps) / 1e3:.6g}")
    print(f"drift_max_na = {max(p['drift'] for p in pumps) * 1e9:.6g}")
    return 0


def main(argv):
    root = os.getcwd()
    header, netlist, out = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd, temp, corner = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP")), env("SIGNOFF_CORNER")
    only_params = "--params" in argv
    if "--pump" in argv:
        return pump_curve(root, header, netlist, out, vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the longest run first: the 10 nF hand-over takes some 4 minutes of one core at tt
        ho10 = None if only_params else pool.submit(handover10n, Runner(root, header, netlist, out), root)
        ho = None if only_params else pool.submit(handover, Runner(root, header, netlist, out), root)
        path, figs = extract(root, out, vdd, temp, corner, pool, header, netlist)
        for k, v in figs.items():
            print(f"{k} = {v:.6g}")
        print(f"params = {path}".replace(" = ", ": "))
        if only_params:
            return 0
        t_tr, d1_tr, _ = ho.result()
        h10 = ho10.result()
    # the model's hand-over from the bench's start: D1 - 0.3 V and D1 - 0.1 V of the bench's own D1 (its copy of
    # the core, the same ramp as core_ref), the model's detectors at their own trips
    d1_m = figs["d1_v"]
    m = model(root, path, "handover", {"ho_start_below_d1_v": d1_m - d1_tr + HO_BELOW_D1,
                                       "ho_arm_below_d1_v": d1_m - d1_tr + HO_ARM_BELOW_D1})
    t_mod = printed(m, "t_load_us", "the model's hand-over")
    c = model(root, path, "coldstart", {"c_sto_f": C10N, "c_b_f": 0.02 * C10N, "c_l_f": 0.02 * C10N})
    t_10n = printed(c, "t_ready_us", "the model's 10 nF cold start")
    print(f"d1_handover_v = {d1_tr:.6g}")
    print(f"t_load_transistors_us = {t_tr:.6g}")
    print(f"t_load_model_us = {t_mod:.6g}")
    print(f"err_pct = {abs(t_mod - t_tr) / t_tr * 100:.4g}")
    print(f"t_ready_10nf_ms = {t_10n / 1e3:.6g}")
    # the 10 nF hand-over at D2 from the bench's start: as far under the model's D2 (core_ref) as the bench's
    # start lies under its own D2 (its copy of the core, the same ramp)
    d = model(root, path, "d2", {"d2_start_below_d2_v": h10["d2_v"] - h10["vst_v"]})
    what = "the model's 10 nF hand-over at D2"
    t_d2 = printed(d, "t_load_ms", what)
    print(f"d2_handover10n_v = {h10['d2_v']:.6g}")
    print(f"vst_handover10n_v = {h10['vst_v']:.6g}")
    # VSTO's peak, where the load closes
    print(f"vsto_max_handover10n_v = {h10['vsto_max_v']:.6g}")
    print(f"vsto_max_d2_model_v = {printed(d, 'vsto_max_v', what):.6g}")
    print(f"load_periods_transistors = {h10['load_periods']:.6g}")
    print(f"load_periods_model = {printed(d, 'load_periods', what):.6g}")
    print(f"t_load_10nf_d2_transistors_ms = {h10['t_load_ms']:.6g}")
    print(f"t_load_10nf_d2_model_ms = {t_d2:.6g}")
    print(f"err_10nf_d2_pct = {abs(t_d2 - h10['t_load_ms']) / h10['t_load_ms'] * 100:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunError, MeasureError, OSError) as e:
        print(f"narkick.extract: {e}", file=sys.stderr)
        sys.exit(1)
