#!/usr/bin/env python3
# ============================================================================
# retime.py  code retimer in the slave path, at its real clock and loads
# ============================================================================
"""Command bench of the code retimer (ametap_retime), schematic, at 400 and 600 MHz.

The slave path is wired as in the analog top: the pad source, the receiver (its other drivers
into unit-input loads, ob into the divider), the slave unit, the clk90 buffer into eight clock
pins, its tap on the retimer's fine clock (ckf), the slave's coarse clock (its coarse output r
through the unit's clock inverter) on the retimer's coarse clock (ckc), and the retimer's
outputs on the slave unit's code pins. The logic's outputs (ld, rst_n and the slave word) are
PWL sources through 1 kohm.

A calibration run first takes the slave unit's rising delay d(c, t) at t = 0 and 16 for the
coarse codes that reach past a quarter period at 400 MHz, with its code pins held by sources.
The lock code at a rate is the logic's: c_L is one below the first coarse code at which
4 d(c, 0) >= T, and

    t_L = round(16 (T/4 - d(c_L, 0)) / (d(c_L, 16) - d(c_L, 0))),   K = round(step / lsb)

with step = d(c_L + 1, 0) - d(c_L, 0) and lsb = (d(c_L, 16) - d(c_L, 0)) / 16. A code plus n fine
codes carries into the coarse code by K and saturates at (0, 0) and (15, 16), as the logic's
trim does.

A main run at each rate starts with every pin and flop at 1 and the clock stopped; rst_n falls,
then the clock starts and the logic loads, each word with a toggle of ld four periods apart:
the lock code L, the trim end L + 15 (the slave's largest code at that rate), its coarse step
partner (one coarse code and K fine codes the other way, a fine code at or near 0 or 16), L + 15
again, the trim end L - 15 (the smallest code), its partner, L - 15 again and L; then it
changes the word without a toggle, then toggles. For each load:

    capture edge    coarse half: the last rise of the slave's coarse output r before the first
                    coarse pin crossing; fine half: the last rise of the slave's output before
                    the first fine pin crossing
    split           the two capture edges follow different source edges (a word split across
                    periods)
    coarse margin   min over the elements e whose select changed and that the falling edge
                    reaches: t(falling edge at element e's forward input f_e) - t(select s_e
                    settled through 50 %); f_0 is the unit's input, and f_e's edge is its first
                    crossing after the unit's input fell (a crossing before it is the code
                    change's own, at an element it opens or closes)
    fine margin     t(the falling edge at the fine stage's input r) - t(last fine pin crossing)
    displacement    clk90's rising and falling edges from the last settled edge of the word
                    before to the capture of the word after: each edge's delay from its source
                    edge against the median delay at the old and at the new word,
                    min(|d - D_old|, |d - D_new|), in fine LSBs (R7: <= 1)

clk90's edges are counted and judged from the source edge after the first load's capture on,
as in the code-step sweep: the first load takes the slave from reset, (0, 0), to the lock code
outright, a jump of several coarse codes that the make-before-break select does not cover (it
covers one element) and that the logic makes only while lock is low. Its period's edges are
printed apart (first_load_edges: rising and falling edges in that period, 1 and 1 when whole).

Figures per rate (retime_<MHz>.name): settle_ps (last pin after the slave's output edge, worst
load), coarse_margin_ps, fine_margin_ps, split_loads, displacement_lsb, extra_edges,
missing_edges, runts, load_ok, reset_ok, load_cycles (slave edges from the toggle to the fine
capture, capture included), and at 600 MHz power_idle_uw (the retimer's own supply, clock
running, no load) and power_uw (one load every eight periods, the fastest the logic loads).
Exits non-zero when a run, a measure or a check fails: a split word, a margin not above 0, an
edge displaced by more than one LSB, an extra, missing or runt edge, a wrong word.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ametap import spice  # noqa: E402
from ametap.loopbench import SOURCE, read_wrdata  # noqa: E402
from ametap.wave import crossings  # noqa: E402
from ametap.slavepath import (CPIN_FF, NPINS, C_PINS, T_PINS, PINS, word,  # noqa: E402,F401
                              clock_input_copy, path_lines)

sys.path.insert(0, str(ROOT / "benches"))

# ----------------------------------------------------------------------------- constants
FREQ = 600e6
PER_NS = 1e9 / FREQ              # the code-step sweep's rate (benches/retime_sweep.py)
RATES_MHZ = (400, 600)
NC, NF = 16, 16
TRIM = 15
LOGIC_R = "1k"                   # standard-cell output stand-in for the logic's outputs
LOGIC_EDGE_NS = 0.08
TMAX_PS = 10                     # largest time step

# calibration: coarse codes swept by process and rate (the lock code plus 15 fine codes, and
# one more) and the slot length per corner (checked by the run)
CAL_CMAX = {("ss", 600): 4, ("tt", 600): 6, ("ff", 600): 10, ("ss", 400): 7, ("tt", 400): 10, ("ff", 400): 14}
CAL_SLOT_NS = {"ss": 4.0, "tt": 3.0, "ff": 2.8}  # the receiver with its pre-driver: 306 ps at ss
CAL_LEAD_NS = {"ss": 0.7, "tt": 0.5, "ff": 0.4}    # code step ahead of its edge: the select settles
CAL_TMAX_PS = 10

C_IN = [f"c_s{i}" for i in range(NC)]
T_IN = [f"t_s{i}" for i in range(NF)]


# ----------------------------------------------------------------------------- codes
def lock_code(table: dict, period_ps: float) -> tuple[tuple[int, int], int, float]:
    """The logic's lock code (c_L, t_L), K and the fine LSB at c_L, from d_rise at t = 0 and 16.

    table: (c, t) -> d_rise_ps for t in {0, 16}. c_L is one below the first coarse code whose four
    units read late (4 d(c, 0) >= T); the fine code is where d(c_L, t), linear in t, is T/4.
    """
    cs = sorted(c for (c, t) in table if t == 0)
    for c in cs:
        for t in (0, NF):
            d = table.get((c, t))
            if d is None or not (math.isfinite(d) and d > 0):
                raise ValueError(f"calibration: no delay at ({c}, {t})")
    first_late = next((c for c in cs if 4 * table[(c, 0)] >= period_ps), None)
    if first_late is None or first_late == 0 or first_late + 1 > cs[-1]:
        raise ValueError("calibration: the lock code is outside the coarse codes swept")
    c = first_late - 1
    rng = table[(c, NF)] - table[(c, 0)]
    step = table[(c + 1, 0)] - table[(c, 0)]
    if rng <= 0 or step <= 0:
        raise ValueError(f"calibration: fine range {rng:.1f} ps or coarse step {step:.1f} ps not positive")
    lsb = rng / NF
    k = int(round(step / lsb))
    t = int(round(NF * (period_ps / 4 - table[(c, 0)]) / rng))
    while t > NF:
        c, t = c + 1, t - k
    return (c, max(t, 0)), k, lsb


def add_fine(code: tuple[int, int], n: int, k: int) -> tuple[int, int]:
    """code + n fine codes with the logic's carry by K into the coarse code; saturates at (0, 0)
    and (15, 16), the combined code's ends."""
    c, t = code[0], code[1] + n
    while t > NF and c < NC - 1:
        c, t = c + 1, t - k
    while t < 0 and c > 0:
        c, t = c - 1, t + k
    if t < 0:
        return (0, 0)
    return (c, min(t, NF))


def partner(code: tuple[int, int], k: int) -> tuple[int, int]:
    """The coarse step from code: (c + 1, t - K) where t >= K, else (c - 1, t + K) where that fits,
    else the step to the nearer fine end of the next coarse code, (c + 1, 0) or (c - 1, 16)."""
    c, t = code
    if t >= k and c + 1 < NC:
        return (c + 1, t - k)
    if c >= 1 and t + k <= NF:
        return (c - 1, t + k)
    return (c + 1, 0) if c + 1 < NC and t >= NF - t else (max(c - 1, 0), NF)


# ----------------------------------------------------------------------------- netlists
def _subckt_lines(block: str, names: list[str], rename: dict, prefix: str) -> list[str]:
    """Device lines of a block by instance name, with nodes renamed and names prefixed."""
    text = (spice.BLOCKS / f"{block}.sp").read_text()
    out = []
    for name in names:
        m = re.search(rf"^{name}\s+(.*)$", text, re.M)
        if not m:
            raise spice.SimError(f"{block}: no device {name}")
        f = m.group(1).split("$")[0].split()
        nodes = [rename.get(n, n) for n in f[:4]]
        out.append(" ".join([prefix + name] + nodes + f[4:]))
    return out


def pwl(points: list[tuple[float, int]], vdd: float) -> str:
    """PWL text from (time ns, level 0/1) steps with the logic's edges; points[0] is the start."""
    s = f"0 {points[0][1] * vdd:g}"
    lvl = points[0][1]
    for t, v in points[1:]:
        if v != lvl:
            s += f" {t:.4f}n {lvl * vdd:g} {t + LOGIC_EDGE_NS:.4f}n {v * vdd:g}"
            lvl = v
    return f"pwl({s})"


# ----------------------------------------------------------------------------- calibration
def calibration(corner: str | None, folder: Path, mhz: int = min(RATES_MHZ),
                cmax: int | None = None) -> dict:
    """d_rise, d_fall of the slave unit (rx_us to s90) at (c, 0) and (c, 16), c = 0..CAL_CMAX,
    enough for the lock codes at mhz and above, or 0..cmax where given."""
    name = corner or spice.corner_name()
    vdd = spice.vdd_of(corner)
    process = spice.CORNERS[name]["process"]          # a crossing takes its process's slots
    slot, lead = CAL_SLOT_NS[process], CAL_LEAD_NS[process]
    top = CAL_CMAX[(process, mhz)] if cmax is None else cmax
    codes = [(c, t) for c in range(top + 1) for t in (0, NF)]
    seq = [codes[0]] + codes                         # slot 0: a preamble edge
    hi = slot * 0.45
    src, bits = ["0 0"], {p: [] for p in PINS}
    for j, code in enumerate(seq):
        s = 0.5 + j * slot
        src += [f"{s:.4f}n 0", f"{s + 0.06:.4f}n {vdd:g}", f"{s + hi:.4f}n {vdd:g}", f"{s + hi + 0.06:.4f}n 0"]
        for p, b in zip(PINS, word(code)):
            bits[p].append((s - lead if j else 0.0, b))
    stop = 0.5 + len(seq) * slot
    lines = ["* retimer bench: calibration of the slave unit's delay", spice.header(corner),
             spice.netlist(), ".option method=trap chgtol=1e-15", "Vdd vdd 0 {vdd}",
             f"Vsrc src 0 pwl({' '.join(src)})", "Xrsrc src pad 0 rppd w=4u l=0.5u b=0",
             "Xpad pad 0 cap_cmim w=10u l=10u"]
    lines += path_lines()
    lines.append(clock_input_copy("tap90"))
    for p in PINS:
        lines.append(f"V{p} {p} 0 {pwl(bits[p], vdd)}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {CAL_TMAX_PS}p {stop:.4f}n 0 {CAL_TMAX_PS}p",
              "wrdata cal.txt v(rx_us) v(s90)", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder)
    t, v = read_wrdata(folder / "cal.txt")
    t = t * 1e9
    h = vdd / 2
    ir, if_ = crossings(t, v["v(rx_us)"], h, True), crossings(t, v["v(rx_us)"], h, False)
    orr, of = crossings(t, v["v(s90)"], h, True), crossings(t, v["v(s90)"], h, False)
    table = {}
    for j, code in enumerate(seq[1:], start=1):
        s = 0.5 + j * slot
        end = s + slot - lead                         # the next code steps here
        a = ir[(ir > s) & (ir < s + hi)]
        b = if_[(if_ > s + hi) & (if_ < end)]
        if len(a) != 1 or len(b) != 1:
            raise spice.SimError(f"calibration slot {code}: input edges not found")
        x = orr[(orr > a[0]) & (orr < end)]
        y = of[(of > b[0]) & (of < end)]
        if len(x) != 1 or len(y) != 1:
            raise spice.SimError(f"calibration slot {code}: the output edge is missing or comes after "
                                 f"the code steps (slot {slot} ns too short)")
        table[code] = ((x[0] - a[0]) * 1e3, (y[0] - b[0]) * 1e3)
    return table


# ----------------------------------------------------------------------------- measurements
def settle_of(t: np.ndarray, s90: np.ndarray, pins: dict, vdd: float, t_from: float, t_to: float,
              period: float) -> dict:
    """One load: capture edge, first and last pin crossing at vdd/2 within (t_from, t_to).

    The capture edge is the last rising crossing of s90 before the first pin crossing. Every pin
    crossing must fall within one period after it (the word lands at one edge).
    """
    h = vdd / 2
    xs = []
    for name, v in pins.items():
        x = crossings(t, v, h, None)
        xs += [(float(z), name) for z in x[(x > t_from) & (x < t_to)]]
    if not xs:
        raise ValueError("no code pin moved")
    xs.sort()
    edges = crossings(t, s90, h, True)
    before = edges[edges < xs[0][0]]
    if not len(before):
        raise ValueError("no slave output edge before the load")
    edge = float(before[-1])
    last, last_pin = xs[-1]
    return {"edge": edge, "first": xs[0][0], "last": last, "last_pin": last_pin,
            "settle": last - edge, "one_edge": bool(last - edge < period), "moved": sorted({n for _, n in xs})}


def level_word(t: np.ndarray, pins: dict, vdd: float, when: float) -> list[int | None]:
    """Each pin's level at when: 1 above 90 %, 0 below 10 %, None between."""
    out = []
    for name in PINS:
        x = float(np.interp(when, t, pins[name]))
        out.append(1 if x > 0.9 * vdd else 0 if x < 0.1 * vdd else None)
    return out


# ----------------------------------------------------------------------------- main run
T_RST = (0.5, 2.0)          # rst_n low, clock stopped (ns)
T_CLK = 3.0                 # first rising edge of the source (ns)
SPACING = 4                 # periods between word changes


def load_sequence(lock: tuple[int, int], k: int) -> tuple[list[tuple[int, int]], tuple[int, int]]:
    """The loads of one main run and the word changed without a toggle (see the module text)."""
    hi, lo = add_fine(lock, TRIM, k), add_fine(lock, -TRIM, k)
    return [lock, hi, partner(hi, k), hi, lo, partner(lo, k), lo, lock], add_fine(lock, 7, k)


def main_deck(corner, vdd, loads, quiet, per=PER_NS):
    """Reset from all ones, then the words of loads (with toggles) and quiet (without one); per
    is the source period in ns."""
    events = []                                   # (time, code, toggle)
    t0 = T_CLK + 2.6 * per
    for code in loads:
        events.append((t0, code, True))
        t0 += SPACING * per
    events.append((t0, quiet, False))
    t0 += SPACING * per
    events.append((t0, quiet, True))
    stop = t0 + (SPACING + 3) * per             # settled edges after the last capture
    ld, lvl = [(0.0, 1), (T_RST[0], 0)], 0
    words = [(0.0, [1] * (NC + NF)), (T_RST[0], [0] * (NC + NF))]
    for when, code, toggle in events:
        words.append((when, word(code)))
        if toggle:
            lvl ^= 1
            ld.append((when, lvl))
    lines = ["* retimer bench: reset, loads and a word change without a toggle", spice.header(corner),
             spice.netlist(), ".option method=trap chgtol=1e-15", "Vdd vdd 0 {vdd}", "Vrt vddr 0 {vdd}",
             SOURCE.format(vdd="{vdd}", t0=T_CLK, hi=f"{per * 500 - 60:.1f}", per=f"{per * 1000:.1f}")]
    lines += path_lines(ckc_copy=False)
    lines.append("Xrt cks tap90 ld rst_n " + " ".join(C_IN + T_IN + PINS) + " vddr 0 ametap_retime")
    lines.append(f"Vrst rst_s 0 {pwl([(0.0, 1), (T_RST[0], 0), (T_RST[1], 1)], vdd)}")
    lines.append(f"Rrst rst_s rst_n {LOGIC_R}")
    lines.append(f"Vld ld_s 0 {pwl(ld, vdd)}")
    lines.append(f"Rld ld_s ld {LOGIC_R}")
    for i, name in enumerate(C_IN + T_IN):
        lines.append(f"V{name} {name}_s 0 {pwl([(w, b[i]) for w, b in words], vdd)}")
        lines.append(f"R{name} {name}_s {name} {LOGIC_R}")
    ic = [f"v({p})={vdd:g}" for p in PINS]
    ic += [f"v(xrt.kq{d})=0" for d in [f"c{i}" for i in range(NC)] + [f"t{i}" for i in range(NF)]]
    for k in (1, 2, 3):
        ic += [f"v(xrt.mx{k})={vdd:g}", f"v(xrt.my{k})=0", f"v(xrt.sx{k})=0", f"v(xrt.q{k})={vdd:g}"]
    for j in range(0, len(ic), 8):
        lines.append(".ic " + " ".join(ic[j:j + 8]))
    vecs = ["v(rx_us)", "v(xus.r)", "v(s90)", "v(clk90)", "v(xrt.en_l)", "v(xrt.en_lc)", "v(xrt.ckn)", "i(vrt)"]
    vecs += [f"v(xus.xc.f{e})" for e in range(1, NC)] + [f"v(xus.xc.s{e})" for e in range(NC - 1)]
    vecs += [f"v({p})" for p in PINS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TMAX_PS}p {stop:.4f}n 0 {TMAX_PS}p", "wrdata main.txt " + " ".join(vecs),
              ".endc", ".end", ""]
    return "\n".join(lines), events, stop


def _first_after(x: np.ndarray, when: float, until: float) -> float | None:
    y = x[(x > when) & (x < until)]
    return float(y[0]) if len(y) else None


def judge(t, v, vdd, events, stop, per=PER_NS, lsb=None) -> tuple[dict, list[str]]:
    """The bench's figures and its failures from the main run's waveforms (t and per in ns, lsb
    in ps)."""
    import retime_sweep as sw                   # its edge reading; it imports this module
    pins = {p: v[f"v({p})"] for p in PINS}
    fails = []
    lo = 0.1 * vdd
    h = vdd / 2

    # reset: every pin at 1 before, 0 within 0.8 ns of rst_n falling, 0 until the first load
    pre = [p for p in PINS if float(np.interp(T_RST[0] - 0.1, t, pins[p])) < 0.9 * vdd]
    if pre:
        fails.append(f"reset: {len(pre)} pins were not at 1 before rst_n fell (.ic not taken)")
    when = T_RST[0] + 0.8
    bad = [p for p in PINS if float(np.interp(when, t, pins[p])) > lo]
    if bad:
        fails.append(f"reset: {bad[:4]} not at 0 0.8 ns after rst_n fell")
    m = (t > when) & (t < events[0][0] + 1.5 * per)
    if max(float(pins[p][m].max()) for p in PINS) > lo:
        fails.append("reset: a pin left 0 before the first load")
    reset_ok = int(not fails)

    # loads: each half's capture edge, the source edge it follows, margins
    src = crossings(t, v["v(rx_us)"], h, True)
    src_dn = crossings(t, v["v(rx_us)"], h, False)
    r_up, r_dn = crossings(t, v["v(xus.r)"], h, True), crossings(t, v["v(xus.r)"], h, False)
    rises = crossings(t, v["v(s90)"], h, True)
    settles, cycles, caps, splits, c_margins, f_margins = [], [], [], 0, [], []
    prev = word((0, 0))
    for j, (when, code, toggle) in enumerate(events):
        end = events[j + 1][0] if j + 1 < len(events) else stop
        if not toggle:
            moved = [p for p in PINS if np.any((crossings(t, pins[p], h, None) > when)
                                               & (crossings(t, pins[p], h, None) < end))]
            if moved:
                fails.append(f"word change without a toggle moved {moved[:4]}")
            continue
        new = word(code)
        halves = {}
        for half, names, clock in (("coarse", C_PINS, r_up), ("fine", T_PINS, rises)):
            if all(new[PINS.index(n)] == prev[PINS.index(n)] for n in names):
                continue                        # this half keeps its word
            xs = sorted(float(z) for n in names for z in crossings(t, pins[n], h, None)
                        if when < z < end)
            if not xs:
                fails.append(f"load of {code} at {when:.2f} ns: no {half} pin moved")
                continue
            before = clock[clock < xs[0]]
            if not len(before):
                fails.append(f"load of {code}: no {half} capture edge")
                continue
            edge = float(before[-1])
            if xs[-1] - edge >= per:
                fails.append(f"load of {code}: {half} pins moved over more than one period after its capture")
            halves[half] = (edge, xs[-1], int(np.sum(src < edge)))
        if len(halves) == 2 and halves["coarse"][2] != halves["fine"][2]:
            splits += 1
            fails.append(f"load of {code}: coarse half after source edge {halves['coarse'][2]}, "
                         f"fine half after {halves['fine'][2]} (split across periods)")
        if "coarse" in halves:
            edge = halves["coarse"][0]
            in_fall = _first_after(src_dn, edge, edge + per)
            changed = [e for e in range(NC - 1) if new[e] != prev[e]]
            for e in changed if in_fall is not None else []:
                f_e = v["v(rx_us)"] if e == 0 else v[f"v(xus.xc.f{e})"]
                arrive = _first_after(crossings(t, f_e, h, None), in_fall - 1e-6, in_fall + per / 2)
                if arrive is None:
                    continue                    # the edge does not reach element e in this word
                sx = crossings(t, v[f"v(xus.xc.s{e})"], h, None)
                sx = sx[(sx > when) & (sx < end)]
                if len(sx):
                    c_margins.append(((arrive - float(sx[-1])) * 1e3, j, e))
        if "fine" in halves:
            fall = _first_after(r_dn, halves["fine"][0], halves["fine"][0] + per)
            if fall is not None:
                f_margins.append(((fall - halves["fine"][1]) * 1e3, j))
        cap = halves.get("fine", halves.get("coarse"))
        if cap is None:
            fails.append(f"load of {code}: no pin moved")
            continue
        caps.append((cap[0], when))
        cycles.append(int(np.sum((rises > when) & (rises <= halves["fine"][0] + 1e-6))) if "fine" in halves else 0)
        last = max(x[1] for x in halves.values())
        out_edge = float(rises[rises < last][-1])
        settles.append(((last - out_edge) * 1e3, j, code))
        got = level_word(t, pins, vdd, end - 0.05)
        if got != new:
            fails.append(f"load of {code}: word at the pins is {got}")
        prev = new
    if cycles and max(cycles) > 3:
        fails.append(f"a load took {max(cycles)} slave edges (limit 3)")
    for x, j, e in c_margins:
        if x <= 0:
            fails.append(f"load of {events[j][1]}: select {e} settled {-x:.1f} ps after the falling edge reached it")
    for x, j in f_margins:
        if x <= 0:
            fails.append(f"load of {events[j][1]}: fine pins settled {-x:.1f} ps after the falling edge reached the fine stage")
    load_ok = int(reset_ok and not fails and len(settles) == sum(1 for e in events if e[2]))

    # clk90: edge counts, runts and each edge against the old and the new word's delay
    ev = sw.clock_events(t, v["v(clk90)"], vdd)
    first = src[src < caps[0][0]][-1]                 # the source edge of the first capture
    refs = src[src > first + 1e-6]
    d_nom = float(np.median(sw.edge_delays(ev["rises"], refs, per, per / 4)[:2]))
    use = refs[refs + d_nom + per < stop]
    counts = sw.window_counts(ev["rises"], ev["falls"], use + d_nom - per / 4, per)
    d_fall = float(np.nanmedian(sw.edge_delays(ev["falls"], use, per, d_nom + per / 2)))
    delays = {"rise": sw.edge_delays(ev["rises"], use, per, d_nom),
              "fall": sw.edge_delays(ev["falls"], use, per, d_fall)}
    worst = {"rise": 0.0, "fall": 0.0}
    bounds = [c for c, _ in caps] + [stop]
    for j in range(1, len(caps)):
        span = (bounds[j - 1] + per, bounds[j + 1])
        for edge, d in delays.items():
            try:
                x, _, _ = sw.displacement(d, use + d, bounds[j], bounds[j] + per, span)
            except ValueError as e:
                fails.append(f"clk90 {edge} edges around the load at {caps[j][1]:.2f} ns: {e}")
                continue
            worst[edge] = max(worst[edge], x * 1e3)
    runts = ev["runts"][ev["runts"] > refs[0] + d_nom - per / 4]
    w0 = (first + d_nom - per / 4, refs[0] + d_nom - per / 4)
    first_edges = (int(np.sum((ev["rises"] >= w0[0]) & (ev["rises"] < w0[1]))),
                   int(np.sum((ev["falls"] >= w0[0]) & (ev["falls"] < w0[1]))))
    disp = max(worst.values()) / lsb if lsb else float("nan")
    if counts["extra"] or counts["missing"] or len(runts):
        fails.append(f"clk90: {counts['extra']} extra, {counts['missing']} missing edges, {len(runts)} runts")
    if not disp <= 1.0:
        fails.append(f"clk90 edge displaced by {disp:.2f} LSB (rising {worst['rise']:.1f} ps, falling {worst['fall']:.1f} ps)")

    # power: idle over the word change without a toggle, and one load per eight periods
    i = v["i(vrt)"]

    def energy(a, b):
        mm = (t >= a) & (t <= b)
        return -float(np.trapezoid(i[mm], t[mm])) * vdd      # V x A x ns = nJ... scaled below
    q_when = next(e[0] for e in events if not e[2])
    e_idle = energy(q_when + 0.5 * per, q_when + 3.5 * per) / 3          # per period
    l_when = events[1][0]
    e_load = energy(l_when, l_when + SPACING * per) - SPACING * e_idle
    fig = {"settle_ps": max(x for x, _, _ in settles) if settles else float("nan"),
           "coarse_margin_ps": min(x for x, _, _ in c_margins) if c_margins else float("nan"),
           "fine_margin_ps": min(x for x, _ in f_margins) if f_margins else float("nan"),
           "split_loads": splits, "displacement_lsb": disp,
           "displacement_rise_ps": worst["rise"], "displacement_fall_ps": worst["fall"],
           "extra_edges": counts["extra"], "missing_edges": counts["missing"], "runts": len(runts),
           "load_ok": load_ok, "reset_ok": reset_ok, "load_cycles": max(cycles) if cycles else -1,
           "power_idle_uw": e_idle / per * 1e6, "power_uw": (e_idle / per + e_load / (8 * per)) * 1e6,
           "first_load_edges": first_edges,
           "_settles": settles, "_c_margins": c_margins, "_f_margins": f_margins}
    return fig, fails


FIGURES = ("settle_ps", "coarse_margin_ps", "fine_margin_ps", "split_loads", "displacement_lsb",
           "displacement_rise_ps", "displacement_fall_ps", "extra_edges", "missing_edges", "runts",
           "load_ok", "reset_ok", "load_cycles")


def run_rate(corner, vdd, table, mhz, folder) -> tuple[dict, list[str], list[str]]:
    """One main run at a rate: its figures, failures and notes."""
    per = 1e3 / mhz
    lock, k, lsb = lock_code({key: d[0] for key, d in table.items()}, per * 1e3)
    loads, quiet = load_sequence(lock, k)
    deck, events, stop = main_deck(corner, vdd, loads, quiet, per)
    spice.run(deck, folder, timeout=4 * 3600)
    t, v = read_wrdata(folder / "main.txt")
    fig, fails = judge(t * 1e9, v, vdd, events, stop, per, lsb)
    notes = [f"# {mhz} MHz: lock code {lock}, K = {k}, fine LSB {lsb:.2f} ps; loads {loads}; "
             f"word {quiet} without a toggle",
             f"# {mhz} MHz first load from reset: {fig['first_load_edges'][0]} rising and "
             f"{fig['first_load_edges'][1]} falling clk90 edges in its period (not judged)"]
    for x, j, code in fig["_settles"]:
        cm = [(m, e) for m, i, e in fig["_c_margins"] if i == j]
        fm = [m for m, i in fig["_f_margins"] if i == j]
        notes.append(f"# {mhz} MHz load of {code}: last pin {x:.1f} ps after the slave's edge; coarse margin "
                     + ("%.1f ps (element %d)" % min(cm) if cm else "-") + ", fine margin "
                     + (f"{min(fm):.1f} ps" if fm else "-"))
    return fig, fails, notes


def main() -> int:
    ap = argparse.ArgumentParser(description="code retimer bench")
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    ap.add_argument("--rate", type=int, action="append", choices=RATES_MHZ,
                    help="MHz, repeatable (default 400 and 600)")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = None if os.environ.get("SIGNOFF_HEADER") and not a.corner else (a.corner or spice.corner_name())
    name = corner or spice.corner_name()
    vdd = spice.vdd_of(corner)
    rates = a.rate or list(RATES_MHZ)
    folder = spice.workdir(f"retime_{name}")
    wall, child = time.time(), os.times()
    results = {}
    try:
        table = calibration(corner, folder / "cal")
        with ThreadPoolExecutor(2) as ex:
            jobs = {mhz: ex.submit(run_rate, corner, vdd, table, mhz, folder / f"main_{mhz}") for mhz in rates}
            results = {mhz: j.result() for mhz, j in jobs.items()}
    except (spice.SimError, ValueError, KeyError, OSError) as e:
        print(f"retime bench failed: {e}", file=sys.stderr)
        return 1
    done = os.times()
    cpu = (done.children_user - child.children_user + done.children_system - child.children_system) / 60
    print(f"# retime bench, {spice.view()}, corner {name}, {spice.temp_of(corner):g} C, rates {rates} MHz")
    ok = True
    for mhz, (fig, fails, notes) in results.items():
        for f in fails[:12]:
            print(f"retime check failed at {mhz} MHz: {f}", file=sys.stderr)
        for line in notes:
            print(line)
        keys = FIGURES + (("power_idle_uw", "power_uw") if mhz == 600 else ())
        for key in keys:
            val = fig[key]
            print(f"retime_{mhz}.{key} = {val:.2f}" if isinstance(val, float) else f"retime_{mhz}.{key} = {val}")
        ok = ok and not fails and fig["load_ok"] and fig["reset_ok"]
    print(f"# {cpu:.1f} CPU minutes, {(time.time() - wall) / 60:.1f} minutes wall")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
