"""Delay-unit bench: per-code rising and falling delays of one unit, and the unit's figures.

The unit under test (DUT) is driven by a copy of a unit at code (0, 0), so its input edge is a
real unit-output edge, and loaded as a unit output is in the analog top: the next unit's input
inverter, the unit-to-unit wire and the dummy of the retimer's clock input. Many codes run in
one transient: each code has a slot; the DUT's input rises 0.1 ns into the slot, stays high for
half the period and falls; the code bits (PWL sources) switch near the slot end, when the DUT
holds no edge. The slot is long enough for the slowest edge guessed for that code, and the run
checks it: an output edge after the code switch, a missing edge or a failed measure raises
spice.SimError. Delays are DUT input to DUT output at 50 % vdd.

    d_rise(c, t) = t(out rises) - t(in rises),  d_fall(c, t) = t(out falls) - t(in falls)

Figures (measure()), over the model's grid: every coarse code at t = 0 and t = 16, every fine
code at coarse codes 0, 12, 23:
    delay_min      = max(d_rise, d_fall) at (0, 0)
    delay_max      = min(d_rise, d_fall) at (23, 16)
    step(c)        = d(c+1, t) - d(c, t), t in {0, 16}, rising and falling
    delay_max_less_step = delay_max - max over edges of step(22) at t = 16
    fine range(c)  = d(c, 16) - d(c, 0), min over edges; overlap = 100 (range(c)/step(c) - 1),
                     step(c) = step at t = 0 from c (from 22 at c = 23), same edge, worst case
    fine step      = d(c, t+1) - d(c, t) at c in {0, 12, 23}, signed, rising and falling
    power          = vdd * charge drawn by the DUT over the slot of code (12, 8) * 500 MHz
All figures are schematic figures of the corner's run.
"""
from __future__ import annotations

import concurrent.futures as cf
import math
from pathlib import Path

from ametap import spice

N_C, N_T = 24, 16
SLOW = {"tt": 1.0, "ss": 1.6, "ff": 0.9}      # slot-length guess per corner (checked by the run)
POWER_CODE = (12, 8)
TMAX_PS = 10     # largest time step (the print step); see doc/notes/unit-bench-speed.md
OPTIONS = ".option chgtol=1e-15"


def grid() -> list[tuple[int, int]]:
    pts = {(c, t) for c in range(N_C) for t in (0, N_T)}
    pts |= {(c, t) for c in (0, 12, 23) for t in range(N_T + 1)}
    return sorted(pts)


def _bits(c: int, t: int) -> tuple[list[int], list[int]]:
    return [1 if j < c else 0 for j in range(N_C)], [1 if i < t else 0 for i in range(N_T)]


def _deck(points, corner, temp, period_ns):
    vdd = spice.vdd_of(corner)
    vh = vdd / 2
    k = SLOW.get(corner or spice.corner_name(), 1.6)
    if temp is not None and temp < 0:
        k = max(k, 1.0)
    half = period_ns * 1e-9 / 2
    drv = k * 300e-12                         # the driver unit's own delay at (0, 0)
    settle = k * 0.4e-9                       # the slow select fall settles before the next edge
    seq = [points[0]] + list(points)          # slot 0: a preamble edge at the first code
    # Slot j: source edge at s+0.1 ns; the DUT's input rises about drv later and falls half a
    # period after; the code switch sw sits after the DUT's slowest guessed output fall, and the
    # next DUT input edge comes a settling time after sw. The run checks every slot.
    starts, sws, t0 = [], [], 0.0
    for (c, t) in seq:
        guess = k * (300 + 80 * c + 9 * t) * 1e-12
        sw = t0 + 0.1e-9 + drv + half + 1.15 * guess + 0.05e-9
        starts.append(t0); sws.append(sw)
        t0 = max(t0 + 2 * half, sw + settle - 0.1e-9 - drv)
    ends = starts[1:] + [sws[-1] + 0.1e-9]
    edge = 40e-12
    pw = ["0 0"]
    for s in starts:
        pw += [f"{s+0.1e-9:.5e} 0", f"{s+0.1e-9+edge:.5e} {vdd}",
               f"{s+0.1e-9+half:.5e} {vdd}", f"{s+0.1e-9+half+edge:.5e} 0"]
    lines = [f"* unit delay table, {len(points)} codes", spice.header(corner, temp), spice.netlist(),
             "Vdd vdd 0 {vdd}", "Vdut vddu 0 {vdd}", "Vss vss 0 0", OPTIONS,
             "Va a 0 pwl(" + " ".join(pw) + ")"]
    zeros = " ".join(["vss"] * (N_C + N_T))
    lines.append(f"XD a i {zeros} vdd vss ametap_unit")          # driver: a copy of a unit
    # The driver's output carries what every unit output carries in the analog top (the wire and
    # the retimer clock-input dummy), so the DUT's input edge is a loop edge
    # (doc/notes/unit-bench-driver-load.md).
    lines.append("Cwi i vss 4f  $ unit-to-unit wire, as Cw_m1 in the analog top")
    lines.append("XDin vss i vss vss sg13_lv_nmos w=6.8u l=0.13u ng=4  $ retimer clock-input dummy")
    lines.append("XDip vdd i vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=2")
    # code bits: value of slot j holds from the switch time at the end of slot j-1
    names = [f"c{j}" for j in range(N_C)] + [f"t{i}" for i in range(N_T)]
    sw = sws
    for n_idx, name in enumerate(names):
        vals = [(_bits(*p)[0] + _bits(*p)[1])[n_idx] for p in seq]
        pts = [f"0 {vals[0]*vdd}"]
        for j in range(1, len(seq)):
            if vals[j] != vals[j - 1]:
                pts += [f"{sw[j-1]:.5e} {vals[j-1]*vdd}", f"{sw[j-1]+50e-12:.5e} {vals[j]*vdd}"]
        lines.append(f"Vb{name} b{name} 0 pwl(" + " ".join(pts) + ")")
    lines.append("XU i o " + " ".join(f"b{n}" for n in names) + " vddu vss ametap_unit")
    # Load: what a unit output drives in the analog top (blocks/ametap_analog.sp): the next
    # unit's input inverter (the unit-input load, nmos 1u / pmos 2u), the 4 fF unit-to-unit wire,
    # and the dummy of the retimer's clock input that every unit output carries. The rest of a
    # load unit does not reach the DUT's output, so it is not simulated.
    lines.append("XPl z o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ next unit's input inverter")
    lines.append("XNl z o vss vss sg13_lv_nmos w=1u l=0.13u ng=1")
    lines.append("Cz z vss 5f   $ its output's own load inside the next unit (estimate)")
    lines.append("Cwo o vss 4f  $ unit-to-unit wire, as Cw_m1 in the analog top")
    lines.append("XDn vss o vss vss sg13_lv_nmos w=6.8u l=0.13u ng=4  $ retimer clock-input dummy")
    lines.append("XDp vdd o vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=2")
    ctl = [".control", f"tran 10p {ends[-1]:.5e} 0 {TMAX_PS}p"]
    for j in range(1, len(seq)):
        s, sw_j = starts[j], sw[j - 1] if j - 1 < len(sw) else None
        ctl += [f"meas tran ir{j} when v(i)={vh} rise=1 td={s:.5e}",
                f"meas tran if{j} when v(i)={vh} fall=1 td={s:.5e}",
                f"meas tran or{j} when v(o)={vh} rise=1 td={s:.5e}",
                f"meas tran of{j} when v(o)={vh} fall=1 td={s:.5e}"]
        if seq[j] == POWER_CODE:
            ctl += [f"meas tran q{j} integ i(Vdut) from={s:.5e} to={ends[j]:.5e}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", seq, starts, ends, sw


def _run_part(points, folder, corner, temp, period_ns):
    deck, seq, starts, ends, sw = _deck(points, corner, temp, period_ns)
    expect = []
    for j in range(1, len(seq)):
        expect += [f"ir{j}", f"if{j}", f"or{j}", f"of{j}"]
    v = spice.run(deck, folder, expect=expect)
    out, extra = {}, {}
    for j in range(1, len(seq)):
        ir, if_, or_, of = (v[f"{x}{j}"] for x in ("ir", "if", "or", "of"))
        sw_j = sw[j] if j < len(sw) else ends[j]
        if not (starts[j] < ir < or_ and ir < if_ < of < sw_j):
            raise spice.SimError(f"code {seq[j]}: edges out of their slot in {folder} "
                                 f"(in {ir:.3e}/{if_:.3e}, out {or_:.3e}/{of:.3e}, switch {sw_j:.3e})")
        out[seq[j]] = ((or_ - ir) * 1e12, (of - if_) * 1e12)
        if f"q{j}" in v:
            extra["charge"] = -v[f"q{j}"]
        # polarity: the DUT output's first crossing after the input rises must be a rise
        extra.setdefault("polarity_ok", 1)
        if not or_ < of:
            extra["polarity_ok"] = 0
    return out, extra


def _table(points, folder, corner, temp, period_ns):
    # Sorted and split into two contiguous runs, so that successive codes differ by one coarse
    # step at most: a coarse step is glitch-free only by one (make-before-break).
    points = sorted(dict.fromkeys(points))
    if not points:
        raise spice.SimError("no codes to simulate")
    folder = Path(folder)
    h = (len(points) + 1) // 2
    parts = [points[:h], points[h:]]
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        futs = [ex.submit(_run_part, p, folder / f"part{n}", corner, temp, period_ns)
                for n, p in enumerate(parts) if p]
        res = [f.result() for f in futs]
    table, extra = {}, {"polarity_ok": 1}
    for t, e in res:
        table.update(t)
        if "charge" in e:
            extra["charge"] = e["charge"]
        extra["polarity_ok"] = min(extra["polarity_ok"], e.get("polarity_ok", 1))
    for p in points:
        d = table.get(p)
        if d is None or not all(math.isfinite(x) and x > 0 for x in d):
            raise spice.SimError(f"no valid delay for code {p} in {folder}")
    return table, extra


def delay_table(points, folder, corner=None, temp=None, period_ns=2.0) -> dict:
    """(c, t) -> (d_rise_ps, d_fall_ps) for the DUT between copies of a unit (schematic)."""
    return _table(points, folder, corner, temp, period_ns)[0]


def fine_steps(table: dict) -> list[tuple[int, int, float, float]]:
    """Signed fine steps (c, t, rise, fall) = d(c, t+1) - d(c, t) at c in 0, 12, 23."""
    rows = []
    for c in (0, 12, 23):
        for t in range(N_T):
            a, b = table[(c, t)], table[(c, t + 1)]
            rows.append((c, t, b[0] - a[0], b[1] - a[1]))
    return rows


def measure(corner=None, temp=None, folder=None) -> dict:
    """The unit's figures at a corner from one delay table over the model's grid (schematic)."""
    tag = f"unit_{corner or spice.corner_name()}" + ("" if temp is None else f"_{temp:g}C")
    folder = Path(folder) if folder else spice.workdir(tag)
    table, extra = _table(grid(), folder, corner, temp, 2.0)
    d = table
    step = {}
    for c in range(N_C - 1):
        for t in (0, N_T):
            for e in (0, 1):
                step[(c, t, e)] = d[(c + 1, t)][e] - d[(c, t)][e]
    steps = list(step.values())
    top = max(step[(22, N_T, e)] for e in (0, 1))
    dmax = min(d[(23, N_T)])
    ranges, overlaps = [], []
    for c in (0, 12, 23):
        cs = c if c < N_C - 1 else N_C - 2
        for e in (0, 1):
            r = d[(c, N_T)][e] - d[(c, 0)][e]
            ranges.append(r)
            overlaps.append(100 * (r / step[(cs, 0, e)] - 1))
    fs = fine_steps(d)
    fvals = [x for row in fs for x in row[2:]]
    if "charge" not in extra:
        raise spice.SimError("power measure missing")
    vdd = spice.vdd_of(corner)
    return {
        "unit.polarity_ok": extra["polarity_ok"],
        "unit.delay_min_ps": max(d[(0, 0)]),
        "unit.delay_max_ps": dmax,
        "unit.delay_max_less_step_ps": dmax - top,
        "unit.coarse_step_min_ps": min(steps),
        "unit.coarse_step_max_ps": max(steps),
        "unit.fine_range_min_ps": min(ranges),
        "unit.fine_overlap_pct": min(overlaps),
        "unit.fine_step_min_ps": min(fvals),
        "unit.lsb_max_ps": max(fvals),
        "unit.power_uw": extra["charge"] * vdd * 500e6 * 1e6,
        "_table": d,
        "_fine_steps": fs,
    }
