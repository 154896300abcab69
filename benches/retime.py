#!/usr/bin/env python3
# ============================================================================
# retime.py  code retimer in the slave path, at its real clock and loads
# ============================================================================
"""Command bench of the code retimer (ametap_retime), schematic, at 600 MHz.

The slave path is wired as in the analog top: the pad source, the receiver (its other drivers
into unit-input loads, ob into the divider), the slave unit, the clk90 buffer into eight clock
pins, its tap into the retimer, and the retimer's outputs on the slave unit's code pins. The
logic's outputs (ld, rst_n and the slave word) are PWL sources through 1 kohm.

A calibration run first takes the slave unit's rising delay d(c, t) at t = 0 and 16 for the
coarse codes that reach past a quarter period, with its code pins held by sources. The lock code
at 600 MHz is the logic's: c_L is one below the first coarse code at which 4 d(c, 0) >= T, and

    t_L = round(16 (T/4 - d(c_L, 0)) / (d(c_L, 16) - d(c_L, 0))),   K = round(step / lsb)

with step = d(c_L + 1, 0) - d(c_L, 0) and lsb = (d(c_L, 16) - d(c_L, 0)) / 16. A code plus n fine
codes carries into the coarse code by K, as the logic's trim does.

The main run starts with every pin and flop at 1 and the clock stopped; rst_n falls, then the
clock starts and the logic loads the lock code, lock + 15, lock - 15 and the lock code again,
each with a toggle of ld four periods apart, then changes the word without a toggle, then
toggles. For each load:

    settle = t(last code pin crosses vdd/2) - t(slave output rises through vdd/2, capture edge)

Figures: settle_ps (worst load), load_ok, reset_ok, load_cycles (worst count of slave rising
edges from the toggle to the capture edge, capture included), power_idle_uw (the retimer's own
supply, clock running, no load) and power_uw (the same with one load every eight periods, the
fastest the logic loads). Exits non-zero when a run, a measure or a check fails.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ametap import spice  # noqa: E402
from ametap.loopbench import SOURCE, read_wrdata  # noqa: E402
from ametap.wave import crossings  # noqa: E402
from ametap.slavepath import (CPIN_FF, NPINS, C_PINS, T_PINS, PINS, word,  # noqa: E402,F401
                              clock_input_copy, path_lines)

# ----------------------------------------------------------------------------- constants
FREQ = 600e6
PER_NS = 1e9 / FREQ
NC, NF = 16, 16
TRIM = 15
LOGIC_R = "1k"                   # standard-cell output stand-in for the logic's outputs
LOGIC_EDGE_NS = 0.08
TMAX_PS = 10                     # largest time step

# calibration: coarse codes swept and the slot length per corner (checked by the run)
CAL_CMAX = {"ss": 4, "tt": 6, "ff": 10}
CAL_SLOT_NS = {"ss": 3.6, "tt": 2.7, "ff": 2.8}  # the receiver with its pre-driver: 306 ps at ss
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
    """code + n fine codes with the logic's carry by K into the coarse code; saturates at (0, 0)."""
    c, t = code[0], code[1] + n
    while t > NF:
        c, t = c + 1, t - k
    while t < 0 and c > 0:
        c, t = c - 1, t + k
    if t < 0:
        return (0, 0)
    if c >= NC - 1:
        raise ValueError(f"{code} + {n} fine codes runs off the coarse line")
    return (c, t)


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
def calibration(corner: str | None, folder: Path, cmax: int | None = None) -> dict:
    """d_rise, d_fall of the slave unit (rx_us to s90) at (c, 0) and (c, 16), c = 0..CAL_CMAX, or
    0..cmax where given."""
    name = corner or spice.corner_name()
    vdd = spice.vdd_of(corner)
    process = spice.CORNERS[name]["process"]          # a crossing takes its process's slots
    slot, lead = CAL_SLOT_NS[process], CAL_LEAD_NS[process]
    top = CAL_CMAX[process] if cmax is None else cmax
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


def main_deck(corner, vdd, loads, quiet):
    """Reset from all ones, then the words of loads (with toggles) and quiet (without one)."""
    per = PER_NS
    events = []                                   # (time, code, toggle)
    t0 = T_CLK + 2.6 * per
    for code in loads:
        events.append((t0, code, True))
        t0 += SPACING * per
    events.append((t0, quiet, False))
    t0 += SPACING * per
    events.append((t0, quiet, True))
    stop = t0 + SPACING * per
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
    lines += path_lines()
    lines.append("Xrt tap90 ld rst_n " + " ".join(C_IN + T_IN + PINS) + " vddr 0 ametap_retime")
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
    vecs = ["v(s90)", "v(tap90)", "v(xrt.q1)", "v(xrt.q2)", "v(xrt.q3)", "v(xrt.en_l)", "v(xrt.ckn)", "i(vrt)"] + [f"v({p})" for p in PINS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TMAX_PS}p {stop:.4f}n 0 {TMAX_PS}p", "wrdata main.txt " + " ".join(vecs),
              ".endc", ".end", ""]
    return "\n".join(lines), events, stop


def judge(t, v, vdd, events, stop) -> tuple[dict, list[str]]:
    """The bench's figures and its failures from the main run's waveforms (t in ns)."""
    per = PER_NS
    pins = {p: v[f"v({p})"] for p in PINS}
    fails = []
    lo = 0.1 * vdd

    # reset: every pin and flop at 1 before, 0 within 0.8 ns of rst_n falling, 0 until the first load
    pre = [p for p in PINS if float(np.interp(T_RST[0] - 0.1, t, pins[p])) < 0.9 * vdd]
    if pre:
        fails.append(f"reset: {len(pre)} pins were not at 1 before rst_n fell (.ic not taken)")
    when = T_RST[0] + 0.8
    bad = [p for p in PINS if float(np.interp(when, t, pins[p])) > lo]
    bad += [q for q in ("q1", "q2", "q3") if float(np.interp(when, t, v[f"v(xrt.{q})"])) > lo]
    if bad:
        fails.append(f"reset: {bad[:4]} not at 0 0.8 ns after rst_n fell")
    m = (t > when) & (t < events[0][0] + 1.5 * per)
    if max(float(pins[p][m].max()) for p in PINS) > lo:
        fails.append("reset: a pin left 0 before the first load")
    reset_ok = int(not fails)

    # loads
    s90 = v["v(s90)"]
    rises = crossings(t, s90, vdd / 2, True)
    settles, cycles, setups = [], [], []
    for j, (when, code, toggle) in enumerate(events):
        end = events[j + 1][0] if j + 1 < len(events) else stop
        if not toggle:
            moved = [p for p in PINS if np.any((crossings(t, pins[p], vdd / 2, None) > when)
                                               & (crossings(t, pins[p], vdd / 2, None) < end))]
            if moved:
                fails.append(f"word change without a toggle moved {moved[:4]}")
            continue
        try:
            s = settle_of(t, s90, pins, vdd, when, end, per)
        except ValueError as e:
            fails.append(f"load of {code} at {when:.2f} ns: {e}")
            continue
        if not s["one_edge"]:
            fails.append(f"load of {code}: pins moved over more than one period after the capture edge")
        n = int(np.sum((rises > when) & (rises <= s["edge"] + 1e-6)))
        en_up = crossings(t, v["v(xrt.en_l)"], vdd / 2, True)
        ckn_up = crossings(t, v["v(xrt.ckn)"], vdd / 2, True)
        e_up, k_up = en_up[en_up < s["first"]], ckn_up[(ckn_up > s["edge"]) & (ckn_up < s["first"])]
        if len(e_up) and len(k_up):
            setups.append((k_up[0] - e_up[-1]) * 1e3)
        else:
            fails.append(f"load of {code}: en or ckn not found before the pins moved")
        cycles.append(n)
        settles.append((s["settle"] * 1e3, code, s["last_pin"]))
        got = level_word(t, pins, vdd, end - 0.05)
        if got != word(code):
            fails.append(f"load of {code}: word at the pins is {got}")
    if cycles and max(cycles) > 3:
        fails.append(f"a load took {max(cycles)} slave edges (limit 3)")
    load_ok = int(reset_ok and not fails and len(settles) == sum(1 for e in events if e[2]))

    # power: idle over the word change without a toggle, and one load per eight periods
    i = v["i(vrt)"]

    def energy(a, b):
        mm = (t >= a) & (t <= b)
        return -float(np.trapezoid(i[mm], t[mm])) * vdd      # V x A x ns = nJ... scaled below
    q_when = next(e[0] for e in events if not e[2])
    e_idle = energy(q_when + 0.5 * per, q_when + 3.5 * per) / 3          # per period
    l_when = events[1][0]
    e_load = energy(l_when, l_when + SPACING * per) - SPACING * e_idle
    p_idle = e_idle / per * 1e6                                          # uW
    p_load = p_idle + e_load / (8 * per) * 1e6
    fig = {"settle_ps": max(s[0] for s in settles) if settles else float("nan"),
           "load_ok": load_ok, "reset_ok": reset_ok,
           "load_cycles": max(cycles) if cycles else -1,
           "en_setup_ps": min(setups) if setups else float("nan"),
           "power_idle_uw": p_idle, "power_uw": p_load, "_settles": settles}
    return fig, fails


def main() -> int:
    ap = argparse.ArgumentParser(description="code retimer bench")
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = None if os.environ.get("SIGNOFF_HEADER") and not a.corner else (a.corner or spice.corner_name())
    name = corner or spice.corner_name()
    vdd = spice.vdd_of(corner)
    folder = spice.workdir(f"retime_{name}")
    wall, child = time.time(), os.times()
    try:
        table = calibration(corner, folder / "cal")
        lock, k, lsb = lock_code({key: d[0] for key, d in table.items()}, PER_NS * 1e3)
        hi, lo = add_fine(lock, TRIM, k), add_fine(lock, -TRIM, k)
        loads = [lock, hi, lo, lock]
        quiet = add_fine(lock, 7, k)
        deck, events, stop = main_deck(corner, vdd, loads, quiet)
        spice.run(deck, folder / "main", timeout=3 * 3600)
        t, v = read_wrdata(folder / "main" / "main.txt")
        fig, fails = judge(t * 1e9, v, vdd, events, stop)
    except (spice.SimError, ValueError, KeyError, OSError) as e:
        print(f"retime bench failed: {e}", file=sys.stderr)
        return 1
    done = os.times()
    cpu = (done.children_user - child.children_user + done.children_system - child.children_system) / 60
    for f in fails[:12]:
        print(f"retime check failed: {f}", file=sys.stderr)
    print(f"# retime bench, {spice.view()}, corner {name}, {spice.temp_of(corner):g} C, 600 MHz, run folder {folder}")
    print(f"# lock code {lock}, K = {k}, fine LSB {lsb:.2f} ps; loads {loads}; word {quiet} without a toggle")
    for s, code, pin in fig["_settles"]:
        print(f"# load of {code}: settled {s:.1f} ps after the slave's edge (last pin {pin})")
    for key in ("settle_ps", "load_ok", "reset_ok", "load_cycles", "en_setup_ps", "power_idle_uw", "power_uw"):
        val = fig[key]
        print(f"{key} = {val:.1f}" if isinstance(val, float) else f"{key} = {val}")
    print(f"# {cpu:.1f} CPU minutes, {(time.time() - wall) / 60:.1f} minutes wall")
    return 0 if (fig["load_ok"] and fig["reset_ok"] and not fails) else 1


if __name__ == "__main__":
    sys.exit(main())
