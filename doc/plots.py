#!/usr/bin/env python3
"""narkick datasheet plots: read the plot runs of bench/plots.toml and draw doc/*.png.

    python3 doc/plots.py [--runs build/signoff] [--out doc] [PLOT ...]   draw the plots (all four by default)
    python3 doc/plots.py --args BENCH                                    the signoff sim arguments that BENCH's
                                                                         runs need (make plots uses them)

Each plot reads the run folders that `signoff sim bench/plots.toml BENCH --corner ... [--at vdd=...]` leaves in
RUNS/plots.sim.BENCH/spec/BENCH/<corner>[_vdd_<VIN>]/: the deck's log run.log (figures as `name = number`
lines), the first line of run.sp (`* run at PROCESS, VDD V, TEMP C`: checked against the corner the plot
expects) and, for the cold start, the waveform that the deck wrote with wrdata. A figure is either printed or
withheld by the deck with its reason (`name withheld: ...`, a result, drawn as such); a run folder, file or figure
that is missing or does not parse stops that plot with a message, and the script exits 1 after the others.
"""
import argparse
import math
import os
import re
import sys

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [0, 27, 70]
# resistor and capacitor corners of bench/plots.toml, for the captions
PASSIVES = {"tt": "typ", "ss": "high", "ff": "low", "sf": "typ", "fs": "typ"}
VINS = ["0.25", "0.3", "0.35", "0.4", "0.45", "0.5", "0.55", "0.6"]
# the pump's held levels and windows: narkick/extract.py's (the model bench's pump_hold runs, --pump)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from narkick.extract import PUMP_FROM, PUMP_LEVELS, PUMP_TO  # noqa: E402

PUMP_LEVELS_MV = [round(v * 1e3) for v in PUMP_LEVELS]
# the runs that each bench makes for the plots: corners of bench/plots.toml, and a VIN sweep where it has one
RUNS = {
    "coldstart_wave": {"corners": ["tt_27"], "vins": None},
    "trips": {"corners": [f"{p}_{t}" for p in PROCESSES for t in TEMPS], "vins": None},
    "pump_iv": {"corners": ["tt_27", "ss_0", "ff_70"], "vins": None},
    "startup": {"corners": ["tt_27", "ss_0", "ff_70"], "vins": VINS},
}
WAVE_COLUMNS = ["time_s", "vin", "vsto", "vctl", "vload", "det1", "det2"]
FIG_SIZE = (7.0, 4.5)  # inches at 100 dpi: 700 x 450 px
DPI = 100
COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}

FIGURE_RE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)")
WITHHELD_RE = re.compile(r"^([a-z_][a-z_0-9]*)(?:,\s*[a-z_][a-z_0-9]*)*(?:\s+and\s+([a-z_][a-z_0-9]*))?\s+withheld\b(.*)$")
CORNER_RE = re.compile(r"^\*\s*run at\s+(\w+),\s*([0-9.]+)\s*V,\s*(-?[0-9.]+)\s*C(?:,\s*res\s+(\w+),\s*cap\s+(\w+))?\s*$")


class PlotError(Exception):
    """Data that a plot needs is missing or does not parse."""


def corner_parts(corner):
    process, temp = corner.split("_")
    return process, int(temp)


def run_name(corner, vin):
    return corner if vin is None else f"{corner}_vdd_{vin}"


def run_dir(runs, bench, corner, vin=None):
    return os.path.join(runs, f"plots.sim.{bench}", "spec", bench, run_name(corner, vin))


def bench_dir(runs, bench):
    return os.path.join(runs, f"plots.sim.{bench}", "spec", bench)


class Run:
    """One run folder: its figures, withheld figures and corner."""

    def __init__(self, runs, bench, corner, vin=None):
        self.path = run_dir(runs, bench, corner, vin)
        self.name = f"{bench} {run_name(corner, vin)}"
        if not os.path.isdir(self.path):
            raise PlotError(f"{self.name}: no run folder {self.path} (run `make plots` or "
                            f"`signoff sim bench/plots.toml {bench} {' '.join(sim_args(bench))}`)")
        if os.path.isfile(os.path.join(self.path, "command.log")):
            # a command bench (the pump curve): its log, and the corner from the header that signoff gave it
            log = os.path.join(self.path, "command.log")
            deck = os.path.join(self.path, "header.spice")
            self.process, self.vdd, self.temp, self.passives = header_corner(deck, self.name)
            first = f"* run at {self.process}, {self.vdd} V, {self.temp} C, res and cap {self.passives}"
        else:
            log = os.path.join(self.path, "run.log")
            deck = os.path.join(self.path, "run.sp")
            for f in (log, deck):
                if not os.path.isfile(f):
                    raise PlotError(f"{self.name}: no {f}")
            # the corner the deck ran at, from signoff's first line of run.sp
            with open(deck) as fh:
                first = fh.readline().strip()
            m = CORNER_RE.match(first)
            if not m:
                raise PlotError(f"{self.name}: {deck} does not start with '* run at PROCESS, VDD V, TEMP C' ({first!r})")
            self.process, self.vdd, self.temp = m.group(1), float(m.group(2)), float(m.group(3))
            self.passives = m.group(4) or "typ"
            if (m.group(5) or "typ") != self.passives:
                raise PlotError(f"{self.name}: {deck} ran with res {self.passives} and cap {m.group(5)}")
        process, temp = corner_parts(corner)
        vdd = 0.3 if vin is None else float(vin)
        if (self.process != process or abs(self.temp - temp) > 1e-9 or abs(self.vdd - vdd) > 1e-9
                or self.passives != PASSIVES[process]):
            raise PlotError(f"{self.name}: {deck} ran at {first[9:]}, not at {process}, {vdd} V, {temp} C, "
                            f"res and cap {PASSIVES[process]}")
        self.figures = {}
        self.withheld = {}
        with open(log, errors="replace") as fh:
            for line in fh:
                line = line.rstrip("\n")
                if line.startswith("Error") or line.startswith("ERROR"):
                    raise PlotError(f"{self.name}: ngspice error in {log}: {line.strip()}")
                w = WITHHELD_RE.match(line)
                if w:
                    for n in re.findall(r"[a-z_][a-z_0-9]*", line.split(" withheld")[0]):
                        if n != "and":
                            self.withheld[n] = w.group(3).lstrip(": ").strip()
                    continue
                f = FIGURE_RE.match(line)
                if f:
                    try:
                        v = float(f.group(2))
                    except ValueError:
                        continue  # not a figure line (ngspice's own `name = text` output)
                    self.figures[f.group(1)] = v  # the last value printed under a name is the deck's figure

    def get(self, name, allow_withheld=False):
        """A figure's value; None if the deck withheld it and that is allowed; PlotError otherwise."""
        if name in self.figures:
            v = self.figures[name]
            if not math.isfinite(v):
                raise PlotError(f"{self.name}: figure {name} is {v} in {self.path}/run.log")
            return v
        if name in self.withheld:
            if allow_withheld:
                return None
            raise PlotError(f"{self.name}: figure {name} withheld ({self.withheld[name]}) in {self.path}/run.log")
        why = "; ".join(f"{n} withheld: {r}" for n, r in self.withheld.items())
        raise PlotError(f"{self.name}: no figure {name} in {self.path}/run.log" + (f" ({why})" if why else ""))


def header_corner(path, name):
    """(process, vdd, temp, passives) of a command bench's run, from the header.spice that signoff wrote for it: the
    process from its corner section (corners/PROCESS.spice), .param vdd, .temp, and the res/cap corner file."""
    if not os.path.isfile(path):
        raise PlotError(f"{name}: no {path}")
    text = open(path).read()
    proc = re.search(r"/corners/(\w+)\.spice", text)
    vdd = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", text, re.M)
    temp = re.search(r"^\.temp (-?[0-9.eE+-]+)\s*$", text, re.M)
    rc = re.search(r"/rescap/res_(\w+?)__cap_(\w+?)\.spice", text)
    if not (proc and vdd and temp and rc):
        raise PlotError(f"{name}: {path} does not name the process, .param vdd, .temp and the res/cap corner")
    words = {"typical": "typ", "high": "high", "low": "low"}
    res, cap = words.get(rc.group(1), rc.group(1)), words.get(rc.group(2), rc.group(2))
    if res != cap:
        raise PlotError(f"{name}: {path} ran with res {res} and cap {cap}")
    return proc.group(1), float(vdd.group(1)), float(temp.group(1)), res


def sim_args(bench):
    r = RUNS[bench]
    args = ["--corner", ",".join(r["corners"])]
    if r["vins"]:
        args += ["--at", "vdd=" + ",".join(r["vins"])]
    return args


def made_by(fig, text):
    fig.text(0.01, 0.008, f"made by doc/plots.py from {text}", fontsize=6.5, color="0.35", ha="left", va="bottom")


def new_figure(plt, **kw):
    return plt.subplots(figsize=FIG_SIZE, dpi=DPI, **kw)


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    return path


# ---- 1. the typical cold start ----

def read_wave(path, rows):
    if not os.path.isfile(path):
        raise PlotError(f"coldstart_wave tt_27: no waveform file {path}")
    with open(path) as fh:
        head = fh.readline().split()
        if head != WAVE_COLUMNS:
            raise PlotError(f"{path}: header {head}, expected {WAVE_COLUMNS}")
        data = {c: [] for c in WAVE_COLUMNS}
        for i, line in enumerate(fh, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(WAVE_COLUMNS):
                raise PlotError(f"{path}:{i}: {len(parts)} columns, expected {len(WAVE_COLUMNS)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise PlotError(f"{path}:{i}: not a number in {line.strip()!r}")
            if not all(math.isfinite(v) for v in vals):
                raise PlotError(f"{path}:{i}: not a finite number in {line.strip()!r}")
            for c, v in zip(WAVE_COLUMNS, vals):
                data[c].append(v)
    n = len(data["time_s"])
    if n != rows:
        raise PlotError(f"{path}: {n} rows, the deck printed wave_points = {rows}")
    t = data["time_s"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise PlotError(f"{path}: time does not rise from row to row")
    return data


def plot_coldstart(plt, runs, out):
    run = Run(runs, "coldstart_wave", "tt_27")
    d1 = run.get("d1_v")
    t_end_us = run.get("t_end_us")
    vsto_max = run.get("vsto_max_v")
    rows = run.get("wave_points")
    t_pass = run.get("t_pass_us", allow_withheld=True)
    t_load = run.get("t_ready_us", allow_withheld=True)  # coldstart's load-switch closure, timed from 0 V
    wave = read_wave(os.path.join(run.path, "coldstart_wave.txt"), int(round(rows)))
    t_us = [x * 1e6 for x in wave["time_s"]]
    if abs(t_us[-1] - t_end_us) > 1e-3 * t_end_us:
        raise PlotError(f"{run.name}: the waveform ends at {t_us[-1]:.3f} us, the run at t_end_us = {t_end_us}")

    fig, (ax1, ax2) = new_figure(plt, nrows=2, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    ax1.plot(t_us, wave["vsto"], color="tab:blue", lw=1.4, label="VSTO")
    ax1.plot(t_us, wave["vin"], color="0.4", lw=1.0, label="VIN")
    ax1.plot(t_us, wave["vctl"], color="tab:red", lw=1.0, label="VCTL")
    ax1.plot(t_us, wave["vload"], color="tab:green", lw=1.0, ls="--", label="VLOAD")
    ax1.axhline(d1, color="0.5", lw=0.7, ls=":")
    ax1.text(t_us[0] + 0.01 * t_us[-1], d1 + 0.02, f"D1 trip {d1:.3f} V (10 nF rate)", fontsize=7, color="0.3")
    for t, what in ((t_pass, "pass"), (t_load, "load")):
        if t is not None:
            for ax in (ax1, ax2):
                ax.axvline(t, color="0.6", lw=0.7, ls="--")
            ax1.text(t, 0.05, f"{what} closes \n{t:.0f} us ", fontsize=7, color="0.3", ha="right")
    if t_load is None:
        ax1.text(0.5, 0.5, "the load switch did not close", transform=ax1.transAxes, ha="center", color="tab:red")
    ax1.set_ylabel("voltage (V)")
    ax1.set_ylim(-0.05, max(1.6, vsto_max + 0.1))
    ax1.legend(loc="upper left", fontsize=8, ncol=4, frameon=False)
    ax1.grid(True, lw=0.3)
    ax2.plot(t_us, wave["det1"], color="tab:purple", lw=1.0, label="DET1")
    ax2.plot(t_us, wave["det2"], color="tab:brown", lw=1.0, ls="--", label="DET2")
    ax2.set_ylabel("detector (V)")
    ax2.set_xlabel("time (us)")
    ax2.set_xlim(0, t_us[-1])
    ax2.set_ylim(-0.05, max(1.6, vsto_max + 0.1))
    ax2.legend(loc="upper left", fontsize=8, ncol=2, frameon=False)
    ax2.grid(True, lw=0.3)
    fig.suptitle("Cold start, typical: tt, 27 °C, TEG 0.3 V behind 10 Ω, 1.2 V strap, 50 pF, from 0 V", fontsize=10)
    made_by(fig, os.path.relpath(run.path))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out, "coldstart_typ.png"), fig


# ---- 2. the detectors' trips against temperature ----

def plot_trips(plt, runs, out):
    trips = {}
    for p in PROCESSES:
        for t in TEMPS:
            run = Run(runs, "trips", f"{p}_{t}")
            for n in ("d1_09_v", "d2_09_v", "d1_12_v", "d2_12_v"):
                trips[(p, t, n)] = run.get(n, allow_withheld=True)
    fig, axes = new_figure(plt, ncols=2, sharex=True)
    for ax, strap, title in ((axes[0], "09", "STRAP to VSS (0.9 V)"), (axes[1], "12", "STRAP to VSTO (1.2 V)")):
        for p in PROCESSES:
            for det, ls, mk in (("d1", "-", "o"), ("d2", "--", "s")):
                ys = [trips[(p, t, f"{det}_{strap}_v")] for t in TEMPS]
                ax.plot(TEMPS, [float("nan") if y is None else y for y in ys], color=COLORS[p], ls=ls,
                        marker=mk, ms=4, lw=1.1)
                for t, y in zip(TEMPS, ys):
                    if y is None:
                        ax.annotate(f"{det.upper()} no trip", (t, 0), xycoords=("data", "axes fraction"),
                                    fontsize=6, color=COLORS[p], ha="center", va="bottom")
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("temperature (°C)")
        ax.set_xticks(TEMPS)
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("rising trip, V(VSTO) (V)")
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=COLORS[p], lw=1.5, label=f"{p} (R, C {PASSIVES[p]})") for p in PROCESSES]
    handles += [Line2D([], [], color="0.3", ls="-", marker="o", ms=4, label="D1"),
                Line2D([], [], color="0.3", ls="--", marker="s", ms=4, label="D2")]
    fig.legend(handles=handles, loc="lower center", ncol=7, fontsize=7, frameon=False, bbox_to_anchor=(0.5, 0.035))
    fig.suptitle("D1 and D2 rising trips, drawn core (extracted), VSTO ramp 0.03 mV/us", fontsize=10)
    made_by(fig, os.path.relpath(bench_dir(runs, "trips")) + "/{tt,ss,ff,sf,fs}_{0,27,70}")
    fig.tight_layout(rect=(0, 0.09, 1, 1))
    return save(fig, out, "trips_temp.png"), fig


# ---- 3. the pump's output against VSTO ----

def corner_label(corner):
    p, t = corner_parts(corner)
    rc = "" if PASSIVES[p] == "typ" else f", R, C {PASSIVES[p]}"
    return f"{p}, {t} °C{rc}"


def plot_pump(plt, runs, out):
    corners = RUNS["pump_iv"]["corners"]
    curves = {}
    for c in corners:
        run = Run(runs, "pump_iv", c)
        ys = [run.get(f"iout_{mv}mv_na") for mv in PUMP_LEVELS_MV]
        curves[c] = (ys, run.get("f_ck_khz"), run.get("drift_max_na"))
    fig, ax = new_figure(plt)
    xs = [mv / 1000 for mv in PUMP_LEVELS_MV]
    for c in corners:
        ys, f, drift = curves[c]
        p, _ = corner_parts(c)
        ax.plot(xs, ys, color=COLORS[p], marker="o", ms=3.5, lw=1.2, label=f"{corner_label(c)}, f_CK {f:.0f} kHz")
    ax.axhline(0, color="0.5", lw=0.7)
    ax.set_xlabel("VSTO, held (V)")
    ax.set_ylabel("net output current into VSTO (nA)")
    ax.set_xlim(-0.05, xs[-1] + 0.05)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, frameon=False, loc="upper right")
    drifts = ", ".join(f"{corner_parts(c)[0]} {curves[c][2]:.1f} nA" for c in corners)
    n = PUMP_TO - PUMP_FROM
    ax.text(0.02, 0.03, f"each point: a run of its own, mean over {n} whole clock periods after {PUMP_FROM};\n"
            f"largest change between the window's halves: {drifts}", transform=ax.transAxes, fontsize=7, color="0.3")
    ax.set_title("Pump output current against held VSTO: ring + pump, VIN 0.3 V behind 10 Ω, via 100 Ω", fontsize=9.5)
    made_by(fig, os.path.relpath(bench_dir(runs, "pump_iv")) + "/{" + ",".join(corners) + "}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out, "pump_iv.png"), fig


# ---- 4. start-up time against VIN ----

ENDED_RE = re.compile(r"run ended at\s+(\S+)\s+s")


def plot_startup(plt, runs, out):
    corners = RUNS["startup"]["corners"]
    pts = {}
    for c in corners:
        for vin in VINS:
            run = Run(runs, "startup", c, vin)
            t = run.get("t_up_us", allow_withheld=True)
            if t is None:
                m = ENDED_RE.search(run.withheld["t_up_us"])
                if not m:
                    raise PlotError(f"{run.name}: t_up_us withheld without the run's end time: {run.withheld['t_up_us']!r}")
                try:
                    t_end = float(m.group(1)) * 1e6
                except ValueError:
                    raise PlotError(f"{run.name}: the run's end time {m.group(1)!r} does not parse")
                pts[(c, vin)] = (None, t_end)
            else:
                pts[(c, vin)] = (t, None)
    fig, ax = new_figure(plt)
    for c in corners:
        p, _ = corner_parts(c)
        xs = [float(v) for v in VINS]
        ys = [pts[(c, v)][0] for v in VINS]
        ax.plot(xs, [float("nan") if y is None else y for y in ys], color=COLORS[p], marker="o", ms=4, lw=1.2,
                label=corner_label(c))
    # runs that ended before VSTO reached VIN + 0.3 V: a triangle at the run's end (a lower bound on t_up), side
    # by side where several corners share a point, and one label a point
    nostart = {}
    for c in corners:
        for v in VINS:
            t, t_end = pts[(c, v)]
            if t is None:
                nostart.setdefault((v, round(t_end)), []).append(c)
    for (v, t_end), cs in sorted(nostart.items()):
        for i, c in enumerate(cs):
            ax.plot([float(v) + 0.008 * (i - (len(cs) - 1) / 2)], [t_end], color=COLORS[corner_parts(c)[0]],
                    marker="^", ms=7, ls="none")
        names = ", ".join(f"{corner_parts(c)[0]} {corner_parts(c)[1]} °C" for c in cs)
        ax.annotate(f"{names}: VSTO short of VIN + 0.3 V when the run ended at {t_end} us", (float(v), t_end),
                    textcoords="offset points",
                    xytext=(10 + 3 * len(cs), -3), fontsize=7, color="0.2")
    ax.set_yscale("log")
    ax.set_xlabel("VIN, TEG open-circuit voltage behind 10 Ω (V)")
    ax.set_ylabel("start-up time t_up (us)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, frameon=False, loc="upper right")
    ax.set_title("Start-up time to VSTO = VIN + 0.3 V, 50 pF, 1.2 V strap, every node from 0 V", fontsize=9)
    made_by(fig, os.path.relpath(bench_dir(runs, "startup")) + "/{" + ",".join(corners) + "}_vdd_{0.25..0.6}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out, "startup_vin.png"), fig


PLOTS = {
    "coldstart_typ": plot_coldstart,
    "trips_temp": plot_trips,
    "pump_iv": plot_pump,
    "startup_vin": plot_startup,
}


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", default="build/signoff", help="signoff's output folder (default build/signoff)")
    ap.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    ap.add_argument("--args", metavar="BENCH", choices=sorted(RUNS), help="print BENCH's signoff sim arguments")
    ap.add_argument("plots", nargs="*", metavar="PLOT", help="plots to draw: " + ", ".join(PLOTS) + " (default: all)")
    a = ap.parse_args(argv)
    unknown = [p for p in a.plots if p not in PLOTS]
    if unknown:
        ap.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    if a.args:
        print(" ".join(sim_args(a.args)))
        return 0
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    failed = []
    for name in a.plots or list(PLOTS):
        try:
            path, fig = PLOTS[name](plt, a.runs, a.out)
            plt.close(fig)
            print(f"plots.py: wrote {path}")
        except PlotError as e:
            plt.close("all")
            print(f"plots.py: error: {name}: {e}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots.py: not drawn (data missing or unreadable): {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
