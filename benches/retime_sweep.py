#!/usr/bin/env python3
# ============================================================================
# retime_sweep.py  slave coarse steps at every phase: clk90 edges and runts
# ============================================================================
"""Slave code-step sweep (design review R7, E2, E3), schematic, at 400, 500 and 600 MHz.

The slave path of benches/retime.py (receiver, slave unit, clk90 buffer, the retimer on its clocks
and pins). The steps are the logic's own: every coarse step the slave took in the logic bench's
case slave_steps_in_lock (every trim from -15 to +15 and back, at each rate, on the corner's
table), written to tests/cases/slave_steps.json by benches/slave_steps.py. Each step (old, new) is
applied and, HOLD periods later, taken back, with ld toggling with the word; the change falls at
phase phi of the source period, swept over the period. The step back is not one the logic takes;
it is judged alike.

clk90 is read with hysteresis: a rising edge goes from under 10 % to over 90 % of vdd, timed at
its last crossing of 50 %; a falling edge the reverse. An excursion across 50 % that turns back
before reaching 10 % or 90 % is a runt. Source period k owns the window

    [r_k + D - T/4, r_k + D + 3T/4),   D = median delay of clk90's rising edges from r_k,

which must hold exactly one rising and one falling edge; extra and missing edges are counted.
Each edge's delay d from its source edge must be the delay at the old word or at the new word:

    displacement = min(|d - D_old|, |d - D_new|) <= one fine LSB (R7)

with D_old and D_new the medians of the edges settled at each word (before the toggle, and from
one period after the capture edge), rising and falling edges apart, and the LSB the smaller mean
fine step of the two coarse codes, (d(c, 16) - d(c, 0)) / 16 from the calibration run of
benches/retime.py. Every cycle's duty, (fall - rise) / T, must lie within the duty row, 47 to
53 %. The pins must hold the new word after each capture.

Full (the make target): every step at 400, 500 and 600 MHz, six phases, at each corner given.
Short (CI, --short): ss, 600 MHz, the first step that moves an odd element's select and the step
at the highest element (where the falling edge follows the capture most closely), two phases.
--list prints the cases and runs nothing. Prints retime_sweep.extra_edges, .missing_edges, .runts,
.displacement_ps (the worse edge), .displacement_lsb, .displacement_rise_ps and
.displacement_fall_ps (clk90's rising and falling edges apart), .duty_min_pct, .duty_max_pct and
.load_fails; exits non-zero when a run fails or a figure is out of bounds.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ametap import spice  # noqa: E402
from ametap.loopbench import SOURCE, read_wrdata  # noqa: E402
from ametap.wave import crossings  # noqa: E402
import retime as rb  # noqa: E402

HOLD = 4                       # periods from a word change to the next
STEPS = ROOT / "tests" / "cases" / "slave_steps.json"
RATES = (400, 500, 600)


def duty_row(path: Path = ROOT / "signoff" / "ametap.limits.toml") -> tuple[float, float]:
    """The duty row's own limits (duty_corners), read where the specification's rows live."""
    rows = [r for r in tomllib.loads(path.read_text()).get("spec", []) if r.get("name") == "duty_corners"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise ValueError(f"{path.name}: no duty_corners row with min and max")
    return float(rows[0]["min"]), float(rows[0]["max"])


DUTY = duty_row()               # duty_corners: every cycle across a step
SHORT = dict(corner="ss", mhz=600, phases=[0.1, 0.6])
FULL_PHASES = [i / 6 + 0.05 for i in range(6)]
T_CLK = 1.5                    # first rising edge of the source, ns
T_RST = (0.2, 1.0)             # rst_n low, ns
TMAX_PS = 10


# ----------------------------------------------------------------------------- edge reading
def clock_events(t, v, vdd: float) -> dict:
    """Rising and falling edges (50 % times) and runts of a clock, by 10 %/90 % hysteresis.

    t, v: equal-length 1-D arrays, t increasing. A runt is a crossing of 50 % after which the
    wave turns back across 50 % before reaching the far threshold; its time is that crossing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise ValueError("clock_events: t and v must be 1-D arrays of equal length (>= 3)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("clock_events: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("clock_events: time does not increase")
    lo, mid, hi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    rises, falls, runts = [], [], []
    state = "low" if v[0] < lo else "high" if v[0] > hi else None
    cross = None                      # time of the last 50 % crossing away from the settled level
    for i in range(1, len(v)):
        a, b = v[i - 1], v[i]
        up = a < mid <= b
        down = a > mid >= b
        tx = t[i - 1] + (mid - a) * (t[i] - t[i - 1]) / (b - a) if (up or down) else None
        if state is None:
            if b < lo:
                state = "low"
            elif b > hi:
                state = "high"
            continue
        if state == "low":
            if up:
                cross = tx
            elif down and cross is not None:
                runts.append(cross)
                cross = None
            if b >= hi:
                if cross is None:
                    cross = tx if tx is not None else t[i]
                rises.append(cross)
                cross, state = None, "high"
        else:
            if down:
                cross = tx
            elif up and cross is not None:
                runts.append(cross)
                cross = None
            if b <= lo:
                if cross is None:
                    cross = tx if tx is not None else t[i]
                falls.append(cross)
                cross, state = None, "low"
    return {"rises": np.array(rises), "falls": np.array(falls), "runts": np.array(runts)}


def window_counts(rises, falls, starts, period: float) -> dict:
    """Edges in each window [s, s + period) for s in starts: extra and missing edges.

    Each window must hold exactly one rising and one falling edge.
    """
    rises, falls, starts = (np.asarray(x, dtype=float) for x in (rises, falls, starts))
    if not len(starts):
        raise ValueError("window_counts: no windows")
    if not period > 0:
        raise ValueError("window_counts: period must be positive")
    extra = missing = 0
    bad = []
    for s in starts:
        nr = int(np.sum((rises >= s) & (rises < s + period)))
        nf = int(np.sum((falls >= s) & (falls < s + period)))
        extra += max(nr - 1, 0) + max(nf - 1, 0)
        missing += max(1 - nr, 0) + max(1 - nf, 0)
        if nr != 1 or nf != 1:
            bad.append((float(s), nr, nf))
    return {"extra": extra, "missing": missing, "bad": bad}


def edge_delays(edges, refs, period: float, d_nominal: float) -> np.ndarray:
    """Delay of each reference edge's clock edge: the edge in [r + D - T/4, r + D + 3T/4).

    NaN where that window holds no edge or more than one."""
    edges = np.asarray(edges, dtype=float)
    out = []
    for r in np.asarray(refs, dtype=float):
        a = r + d_nominal - period / 4
        x = edges[(edges >= a) & (edges < a + period)]
        out.append(x[0] - r if len(x) == 1 else np.nan)
    return np.array(out)


def displacement(delays, times, t_old_end: float, t_new_start: float, t_span: tuple[float, float]):
    """Largest min(|d - D_old|, |d - D_new|) over the edges whose times fall in t_span, with D_old
    the median of those before t_old_end and D_new the median of those from t_new_start.

    delays and times are aligned (an edge's delay and its time); NaN marks a missing edge, which
    the window count reports, and is left out here.
    """
    delays, times = np.asarray(delays, dtype=float), np.asarray(times, dtype=float)
    if delays.shape != times.shape:
        raise ValueError("displacement: delays and times differ in length")
    ok = ~np.isnan(delays) & ~np.isnan(times)
    span = ok & (times >= t_span[0]) & (times < t_span[1])
    old = delays[span & (times < t_old_end)]
    new = delays[span & (times >= t_new_start)]
    if not len(old) or not len(new):
        raise ValueError("displacement: no settled edge at the old or the new word")
    d_old, d_new = float(np.median(old)), float(np.median(new))
    d = delays[span]
    return float(np.max(np.minimum(np.abs(d - d_old), np.abs(d - d_new)))), d_old, d_new


# ----------------------------------------------------------------------------- cases
def logic_steps(corner: str, mhz: int, path: Path = STEPS) -> list[tuple[tuple[int, int], tuple[int, int]]]:
    """The distinct coarse steps (old, new) the slave took in the logic bench at corner and rate,
    in the order first taken."""
    data = json.loads(Path(path).read_text())
    runs = [r for r in data["runs"] if r["corner"] == corner and r["mhz"] == mhz]
    if len(runs) != 1:
        raise ValueError(f"{path.name}: {len(runs)} runs for {corner} {mhz} MHz")
    out = []
    for st in runs[0]["steps"]:
        pair = (tuple(st["old"]), tuple(st["new"]))
        if abs(pair[0][0] - pair[1][0]) != 1:
            raise ValueError(f"{path.name}: {pair} is not one coarse step")
        if pair not in out:
            out.append(pair)
    return out


def element(pair) -> int:
    """The coarse element whose select the step moves: the higher of the two coarse codes."""
    return max(pair[0][0], pair[1][0])


def plan(corners, short: bool, path: Path = STEPS) -> list[dict]:
    """The cases: corner, rate, step and phases."""
    if short:
        steps = logic_steps(SHORT["corner"], SHORT["mhz"], path)
        odd = [pr for pr in steps if element(pr) % 2 == 1]
        if not odd:
            raise ValueError(f"no step of the logic at {SHORT['corner']} {SHORT['mhz']} MHz moves an odd element")
        top = max(steps, key=element)
        pairs = [odd[0]] + ([top] if top != odd[0] else [])
        return [dict(corner=SHORT["corner"], mhz=SHORT["mhz"], pair=pr, phases=SHORT["phases"]) for pr in pairs]
    return [dict(corner=c, mhz=m, pair=pr, phases=FULL_PHASES)
            for c in corners for m in RATES for pr in logic_steps(c, m, path)]


def sweep_deck(corner, vdd, pair, phases, per):
    """Reset, load pair[0], then for each phase: step to pair[1] and back, HOLD periods apart."""
    base, other = pair
    events = [(T_CLK + 1.6 * per, base)]
    n = 1 + 1 + HOLD                                   # source edge index of the first step
    for phi in phases:
        for code in (other, base):
            events.append((T_CLK + (n + phi) * per, code))
            n += HOLD
    stop = events[-1][0] + (HOLD + 3) * per
    ld, lvl = [(0.0, 0)], 0
    words = [(0.0, [0] * (rb.NC + rb.NF))]
    for when, code in events:
        lvl ^= 1
        ld.append((when, lvl))
        words.append((when, rb.word(code)))
    lines = ["* retimer sweep: coarse steps of the slave word at phases of the period",
             spice.header(corner), spice.netlist(), ".option method=trap chgtol=1e-15",
             "Vdd vdd 0 {vdd}",
             SOURCE.format(vdd="{vdd}", t0=T_CLK, hi=f"{per * 500 - 60:.1f}", per=f"{per * 1000:.1f}")]
    lines += rb.path_lines(ckc_copy=False)
    lines.append("Xrt cks tap90 ld rst_n " + " ".join(rb.C_IN + rb.T_IN + rb.PINS) + " vdd 0 ametap_retime")
    lines.append(f"Vrst rst_s 0 {rb.pwl([(0.0, 0), (T_RST[1], 1)], vdd)}")
    lines.append(f"Rrst rst_s rst_n {rb.LOGIC_R}")
    lines.append(f"Vld ld_s 0 {rb.pwl(ld, vdd)}")
    lines.append(f"Rld ld_s ld {rb.LOGIC_R}")
    for i, name in enumerate(rb.C_IN + rb.T_IN):
        lines.append(f"V{name} {name}_s 0 {rb.pwl([(w, b[i]) for w, b in words], vdd)}")
        lines.append(f"R{name} {name}_s {name} {rb.LOGIC_R}")
    vecs = ["v(s90)", "v(clk90)"] + [f"v({p})" for p in rb.PINS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TMAX_PS}p {stop:.4f}n 0 {TMAX_PS}p", "wrdata sweep.txt " + " ".join(vecs),
              ".endc", ".end", ""]
    return "\n".join(lines), events, stop


def cycle_duty(rises, falls, per: float) -> np.ndarray:
    """Duty of each cycle, (the first fall after a rise - the rise) / per, in %."""
    out = []
    for r in rises:
        f = falls[falls > r]
        if len(f):
            out.append((f[0] - r) / per * 100)
    return np.array(out)


def judge_case(t, v, vdd, events, stop, lsb, per) -> dict:
    """Figures of one transient: t, events, stop and per in ns, lsb and the figures in ps."""
    refs = T_CLK + per * np.arange(int((stop - T_CLK) / per) + 1)
    ev = clock_events(t, v["v(clk90)"], vdd)
    pins = {p: v[f"v({p})"] for p in rb.PINS}
    # windows from one period after the base's capture to the end
    first = events[0][0] + 3 * per
    rd = ev["rises"][ev["rises"] > first]
    r0 = refs[refs < rd[0]][-1] if len(rd) else None
    if r0 is None:
        raise ValueError("sweep: no clk90 edge after the base code loaded")
    d_nom = float(rd[0] - r0)
    use = refs[(refs >= r0) & (refs + d_nom + per < stop)]
    counts = window_counts(ev["rises"], ev["falls"], use + d_nom - per / 4, per)
    d_fall_nom = float(np.nanmedian(edge_delays(ev["falls"], use, per, d_nom + per / 2)))
    dr = edge_delays(ev["rises"], use, per, d_nom)
    df = edge_delays(ev["falls"], use, per, d_fall_nom)
    worst = {"rise": 0.0, "fall": 0.0}
    loads, caps = [], []
    for j, (when, code) in enumerate(events):
        nxt = events[j + 1][0] if j + 1 < len(events) else stop
        try:
            s = rb.settle_of(t, v["v(s90)"], pins, vdd, when, min(nxt + per, stop), per)
        except ValueError as e:
            raise ValueError(f"sweep: the word {code} of {when:.2f} ns did not load: {e}") from None
        if rb.level_word(t, pins, vdd, nxt - 0.05) != rb.word(code):
            loads.append(f"step to {code} at {when:.2f} ns: wrong word at the pins")
        caps.append(s["edge"])
    caps.append(stop)
    for j in range(1, len(events)):
        span = (caps[j - 1] + per, caps[j + 1])
        for edge, delays in (("rise", dr), ("fall", df)):
            x, _, _ = displacement(delays, use + delays, caps[j], caps[j] + per, span)
            worst[edge] = max(worst[edge], x * 1e3)
    runts = ev["runts"][ev["runts"] > first - per]
    duty = cycle_duty(ev["rises"][ev["rises"] > first], ev["falls"], per)
    if not len(duty):
        raise ValueError("sweep: no whole clk90 cycle to time")
    return {"extra": counts["extra"], "missing": counts["missing"], "runts": len(runts),
            "displacement_ps": max(worst.values()), "displacement_lsb": max(worst.values()) / lsb,
            "displacement_rise_ps": worst["rise"], "displacement_fall_ps": worst["fall"], "load_fails": loads,
            "duty_min_pct": float(duty.min()), "duty_max_pct": float(duty.max()),
            "bad_windows": counts["bad"], "runt_times": list(runts)}


def run_case(case, vdd, folder, lsb) -> dict:
    per = 1e3 / case["mhz"]
    deck, events, stop = sweep_deck(case["corner"], vdd, case["pair"], case["phases"], per)
    spice.run(deck, folder, timeout=4 * 3600)
    t, v = read_wrdata(folder / "sweep.txt")
    return judge_case(t * 1e9, v, vdd, events, stop, lsb, per)


def fine_lsb(table: dict, pair) -> float:
    """The smaller mean fine step of the pair's two coarse codes, from the calibration's rising
    delays at t = 0 and 16."""
    out = []
    for c in (pair[0][0], pair[1][0]):
        if (c, 0) not in table or (c, rb.NF) not in table:
            raise ValueError(f"calibration: coarse code {c} not swept")
        out.append((table[(c, rb.NF)][0] - table[(c, 0)][0]) / rb.NF)
    if min(out) <= 0:
        raise ValueError(f"calibration: fine range not positive at {pair}")
    return min(out)


def run_corner(corner: str, cases: list[dict], jobs: int, short: bool) -> tuple[list[dict], list[str]]:
    os.environ["SIGNOFF_CORNER"] = corner
    vdd = spice.vdd_of(corner)
    folder = spice.workdir(f"retime_sweep_{corner}" + ("_short" if short else ""))
    cmax = max(element(c["pair"]) for c in cases)
    table = rb.calibration(corner, folder / "cal", cmax=cmax)
    lsbs = [fine_lsb(table, c["pair"]) for c in cases]
    with ThreadPoolExecutor(jobs) as ex:
        futs = [ex.submit(run_case, c, vdd, folder / f"case{j}", lsb)
                for j, (c, lsb) in enumerate(zip(cases, lsbs))]
        results = [f.result() for f in futs]
    notes = []
    for c, lsb, r in zip(cases, lsbs, results):
        r["lsb"] = lsb
        tag = f"{corner} {c['mhz']} MHz {c['pair'][0]} <-> {c['pair'][1]} (element {element(c['pair'])})"
        notes.append(f"# {tag}: extra {r['extra']}, missing {r['missing']}, runts {r['runts']}, "
                     f"rising {r['displacement_rise_ps']:.2f} ps, falling {r['displacement_fall_ps']:.2f} ps "
                     f"({r['displacement_lsb']:.2f} of {lsb:.2f} ps), duty {r['duty_min_pct']:.2f} to "
                     f"{r['duty_max_pct']:.2f} %")
        notes += [f"# {tag}: {x}" for x in r["load_fails"][:4]]
        if r["bad_windows"]:
            notes.append(f"# {tag}: windows (start ns, rises, falls) {r['bad_windows'][:6]}")
    return results, notes


def commit() -> str:
    """The commit the bench ran on, marked when the tree differs from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + (" with changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def write_record(folder: Path, corner: str, cases: list[dict], results: list[dict], ran_on: str) -> None:
    """One corner's figures, every case, for the datasheet and the note."""
    folder.mkdir(parents=True, exist_ok=True)
    keys = ("extra", "missing", "runts", "displacement_rise_ps", "displacement_fall_ps",
            "displacement_lsb", "duty_min_pct", "duty_max_pct", "lsb")
    rows = [dict(mhz=c["mhz"], old=list(c["pair"][0]), new=list(c["pair"][1]), element=element(c["pair"]),
                 phases=len(c["phases"]), load_fails=len(r["load_fails"]),
                 **{k: round(float(r[k]), 3) for k in keys})
            for c, r in zip(cases, results)]
    (folder / f"retime_sweep_{corner}.json").write_text(json.dumps(
        {"generated_by": f"benches/retime_sweep.py --corner {corner} --record, generated; do not edit",
         "corner": corner, "view": spice.view(), "commit": ran_on, "steps": STEPS.name,
         "date": time.strftime("%Y-%m-%d", time.gmtime()), "cases": rows}, indent=1) + "\n")


def main() -> int:
    ap = argparse.ArgumentParser(description="slave code-step sweep")
    ap.add_argument("--corner", action="append", choices=["ss", "tt", "ff"],
                    help="a corner of the full sweep (repeatable; default ss and tt)")
    ap.add_argument("--short", action="store_true", help="the CI form: ss, 600 MHz, an odd and the highest element, two phases")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    ap.add_argument("--list", action="store_true", help="print the cases and run nothing")
    ap.add_argument("--record", metavar="DIR", help="write each corner's figures to DIR/retime_sweep_<corner>.json")
    a = ap.parse_args()
    if a.short and a.corner:
        ap.error("--short runs at ss alone; give no --corner")
    corners = a.corner or ["ss", "tt"]
    try:
        cases = plan(corners, a.short)
    except (ValueError, KeyError, OSError) as e:
        print(f"retime sweep failed: {e}", file=sys.stderr)
        return 1
    for c in cases:
        print(f"# case {c['corner']} {c['mhz']} MHz {c['pair'][0]} <-> {c['pair'][1]} "
              f"element {element(c['pair'])} phases {[round(p, 2) for p in c['phases']]}")
    if a.list:
        return 0
    wall, child = time.time(), os.times()
    ran_on = commit()                               # at the start: the tree may move during the run
    results, notes = [], []
    try:
        for corner in dict.fromkeys(c["corner"] for c in cases):
            mine = [c for c in cases if c["corner"] == corner]
            r, n = run_corner(corner, mine, max(a.jobs, 1), a.short)
            results += r
            notes += n
            if a.record:
                write_record(Path(a.record), corner, mine, r, ran_on)
    except (spice.SimError, ValueError, KeyError, OSError) as e:
        print(f"retime sweep failed: {e}", file=sys.stderr)
        return 1
    done = os.times()
    cpu = (done.children_user - child.children_user + done.children_system - child.children_system) / 60
    print(f"# retime sweep, {spice.view()}, steps of the logic ({STEPS.name})" + (" (short)" if a.short else ""))
    for line in notes:
        print(line)
    out = {"extra_edges": sum(r["extra"] for r in results), "missing_edges": sum(r["missing"] for r in results),
           "runts": sum(r["runts"] for r in results),
           "displacement_ps": max(r["displacement_ps"] for r in results),
           "displacement_lsb": max(r["displacement_lsb"] for r in results),
           "displacement_rise_ps": max(r["displacement_rise_ps"] for r in results),
           "displacement_fall_ps": max(r["displacement_fall_ps"] for r in results),
           "duty_min_pct": min(r["duty_min_pct"] for r in results),
           "duty_max_pct": max(r["duty_max_pct"] for r in results),
           "load_fails": sum(len(r["load_fails"]) for r in results)}
    print(f"# fine LSB {min(r['lsb'] for r in results):.2f} ps, the smallest of the cases")
    for key, val in out.items():
        print(f"retime_sweep.{key} = {val:.2f}" if isinstance(val, float) else f"retime_sweep.{key} = {val}")
    print(f"# {cpu:.1f} CPU minutes, {(time.time() - wall) / 60:.1f} minutes wall")
    ok = (out["extra_edges"] == 0 and out["missing_edges"] == 0 and out["runts"] == 0
          and out["displacement_lsb"] <= 1.0 and out["load_fails"] == 0
          and DUTY[0] <= out["duty_min_pct"] and out["duty_max_pct"] <= DUTY[1])
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
