#!/usr/bin/env python3
# =============================================================================
# ripple.py  slave-path edge movement under supply ripple
# =============================================================================
"""Command bench of the slave path under supply ripple, schematic, at 500 MHz.

The slave path of ametap/slavepath.py with both buffers, the slave unit held at the corner's
500 MHz lock code from the model's search (at a temperature or supply other than the process
corner's own, at the code whose delay is nearest T/4 on transistors), the code lines on the
path's own supply. The path sits on vdda behind the supply filter (blocks/ametap_filt.sp); a DC
sink on vdda draws the rest of the analog top's current, the model's top current less the path's
own (a short run of the path on vdda), so that vdda sits at the model's drop below the pin (away
from the corner's own temperature and supply, the drop of its table, not one measured there).
With signoff's 'at' parameter passives (--passives by hand), rppd, cap_cmim and hbt take that
corner and the transistors their process's; vdda stays at the process table's drop.
The pin carries 20 mV pk-pk at 10 MHz in one run and none in the other; the source is clean.
The two runs are the same deck but for the pin's source, equally long, one after the other, so
the path's own pattern on vdda (its divider's eight cycles) is in both and cancels edge by edge.

    m_k             = t(clk90 rises, edge k) - t(the same edge k, ripple-free run)
    delay_pkpk_ps   = max m_k - min m_k over one whole ripple period (50 clock cycles)
    fall_pkpk_ps    = the same of clk90's falling edges
    clk0_pkpk_ps    = the same of clk0's rising edges
    edge90_pkpk_ps  = the same of clk90 - clk0
    rx_pkpk_ps, slave_unit_pkpk_ps, clk90_buffer_pkpk_ps
                    = the same across the receiver's US driver, the slave unit and the buffer
    still_pkpk_ps   = the ripple-free run's own rising edges against a periodic edge train
                      (printed, not judged: the path's own pattern)
    vdda_pkpk_mv    = the ripple that passes the filter, on vdda
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ametap import slavepath, spice, supply  # noqa: E402
from ametap.loopbench import read_wrdata  # noqa: E402
from ametap.wave import crossings  # noqa: E402

NC, NF = slavepath.NC, slavepath.NF

# ---- run -------------------------------------------------------------------------------------
FREQ_MHZ    = 500.0
RIPPLE_MHZ  = 10.0
RIPPLE_V    = 0.020     # pk-pk
T0_NS       = 1.0       # first source edge
SKIP        = 3         # cycles before the measured ones
STILL       = 6         # measured cycles of the ripple sweep's ripple-free run
TMAX_PS     = 10        # largest time step
PERIODIC_PS = 0.5       # the ripple sweep's ripple-free run against a periodic train


def measured_cycles() -> int:
    return int(round(FREQ_MHZ / RIPPLE_MHZ))


PATH_CYCLES = 4        # the path's own runs: cycles run, the last two measured


def path_run(code: tuple[int, int], vdda: float, folder: Path) -> tuple[float, float]:
    """The slave path on an ideal vdda at a code: its mean current (A) and the slave unit's rising
    delay, rx_us rising to s90 rising (ps), both over the last two cycles.

    SPARSE with rshunt, 1 Tohm on every node (1 pA at the rail): KLU failed this deck's first time
    point at ss 1.14 V -40 C, tt 1.14 V -40 C and ff 1.26 V 125 C, with rshunt or without; SPARSE
    alone failed it at tt 1.14 V -40 C and ff 1.26 V 125 C."""
    per = 1e6 / FREQ_MHZ
    stop = T0_NS + PATH_CYCLES * per / 1e3
    text = slavepath.deck("ripple bench, the path's own current", f"Vdd vdd 0 {vdda:.6f}", per, T0_NS,
                          stop, code, TMAX_PS, "v(rx_us) v(s90) i(vdd)", extra=(".option rshunt=1e12",))
    spice.run(text, folder, solver="sparse")
    t, v = read_wrdata(folder / "wave.txt")
    t_from = T0_NS * 1e3 + (PATH_CYCLES - 2) * per
    m = t * 1e12 >= t_from
    i = -np.trapezoid(v["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0])
    if not i > 0:
        raise spice.SimError(f"the path's current is {i:.3e} A in {folder}")
    rx = crossings(t * 1e12, v["v(rx_us)"], vdda / 2, True)
    out = crossings(t * 1e12, v["v(s90)"], vdda / 2, True)
    d = []
    for o in out[out > t_from]:
        before = rx[rx < o]
        if len(before) and o - before[-1] < per:
            d.append(o - before[-1])
    if len(d) < 2:
        raise spice.SimError(f"fewer than two slave edges after {t_from:g} ps in {folder}")
    return float(i), float(np.mean(d))


def quarter_code(vdda: float, name: str, start: tuple[int, int]) -> tuple[tuple[int, int], dict]:
    """The code whose slave delay is nearest a quarter period, on transistors at this run's own
    corner: from start's coarse code, the largest coarse code c whose d(c, 0) is at most T/4; on
    it, from the fine code where the line through d(c, 0) and d(c, 16) meets T/4, the fine codes
    either side of T/4, the nearer taken. The fine range overlaps a coarse step, so T/4 lies in
    it. Each d is one run of the path (path_run)."""
    target = 1e6 / FREQ_MHZ / 4
    runs = {}

    def d(code):
        if code not in runs:
            runs[code] = path_run(code, vdda, spice.workdir(f"{name}_{code[0]}_{code[1]}"))
        return runs[code][1]

    c = start[0]
    while c > 0 and d((c, 0)) > target:
        c -= 1
    if d((c, 0)) > target:
        return (0, 0), runs
    while c + 1 < NC and d((c + 1, 0)) <= target:
        c += 1
    lo, hi = d((c, 0)), d((c, NF))
    if hi <= target:
        return (c, NF), runs
    t = min(NF - 1, max(0, int((target - lo) / (hi - lo) * NF)))
    while t > 0 and d((c, t)) > target:
        t -= 1
    while t + 1 < NF and d((c, t + 1)) <= target:
        t += 1
    t = t if abs(d((c, t)) - target) <= abs(d((c, t + 1)) - target) else t + 1
    return (c, t), runs


def deck(code: tuple[int, int], ripple: bool, vdda: float, i_rest: float, ripple_mhz: float = RIPPLE_MHZ,
         measured: int | None = None, vdda_ic: float | None = None) -> str:
    per = 1e6 / FREQ_MHZ
    cycles = SKIP + (measured or (measured_cycles() if ripple else STILL)) + 2
    stop = T0_NS + cycles * per / 1e3
    supply = "\n".join([
        f"Vdd vpin 0 sin({{vdd}} {RIPPLE_V / 2:g} {ripple_mhz:g}meg)" if ripple else "Vdd vpin 0 {vdd}",
        "* the supply filter: the path's supply node vdd is the top's vdda",
        "Xfilt vpin vdd 0 ametap_filt",
        f"Irest vdd 0 dc {i_rest:.6e}",
        f".ic v(vdd)={vdda if vdda_ic is None else vdda_ic:.6f}"])
    title = f"ripple bench, {f'20 mV pk-pk at {ripple_mhz:g} MHz' if ripple else 'no ripple'} on the pin"
    # rshunt as in path_run: with the MIM bank on vdda, KLU failed the first time point on vdda
    # at tt 1.14 V -40 C without it
    return slavepath.deck(title, supply, per, T0_NS, stop, code, TMAX_PS,
                          "v(vpin) v(vdd) v(rx_us) v(s90) v(clk90) v(clk0)", extra=(".option rshunt=1e12",))


def edges(folder: Path, vdda: float) -> dict:
    t, v = read_wrdata(folder / "wave.txt")
    t = t * 1e12
    late = t > T0_NS * 1e3
    return {"rise": crossings(t, v["v(clk90)"], vdda / 2, True),
            "fall": crossings(t, v["v(clk90)"], vdda / 2, False),
            "clk0": crossings(t, v["v(clk0)"], vdda / 2, True),
            "rx": crossings(t, v["v(rx_us)"], vdda / 2, True),
            "unit": crossings(t, v["v(s90)"], vdda / 2, True),
            "supply_pkpk": float(np.ptp(v["v(vpin)"][late])),
            "vdda_pkpk": float(np.ptp(v["v(vdd)"][late]))}


def cpu_minutes() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def difference(edges: np.ndarray, reference: np.ndarray, period: float, t_from: float,
               count: int) -> np.ndarray:
    """Edge k of the ripple run less edge k of the ripple-free run, for the count edges of the
    latter after t_from. Both runs start alike, so edge k of one is edge k of the other: their
    first edges must lie within T/2, and every gap between edges within T/2 and 3T/2."""
    for name, x in (("ripple run", edges), ("ripple-free run", reference)):
        gaps = np.diff(x)
        if len(x) < 3 or np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
            raise ValueError(f"an edge of the {name} is missing or extra")
    if abs(edges[0] - reference[0]) >= 0.5 * period:
        raise ValueError("the two runs' first edges are not the same edge")
    k = np.nonzero(reference > t_from)[0][:count]
    if len(k) < count or k[-1] >= len(edges):
        raise ValueError(f"fewer than {count} edges of both runs after {t_from:g}")
    return edges[k] - reference[k]


def figures(rippled: dict, still: dict) -> dict:
    per = 1e6 / FREQ_MHZ
    start = T0_NS * 1e3 + SKIP * per
    n = measured_cycles()
    m = {name: difference(rippled[name], still[name], per, start, n)
         for name in ("rise", "fall", "clk0", "rx", "unit")}
    k = np.nonzero(still["rise"] > start)[0][:n]
    residual = still["rise"][k] - k * per
    return {"delay_pkpk_ps": float(np.ptp(m["rise"])), "fall_pkpk_ps": float(np.ptp(m["fall"])),
            "clk0_pkpk_ps": float(np.ptp(m["clk0"])),
            "edge90_pkpk_ps": float(np.ptp(m["rise"] - m["clk0"])),
            "rx_pkpk_ps": float(np.ptp(m["rx"])),
            "slave_unit_pkpk_ps": float(np.ptp(m["unit"] - m["rx"])),
            "clk90_buffer_pkpk_ps": float(np.ptp(m["rise"] - m["unit"])),
            "still_pkpk_ps": float(np.ptp(residual)),
            "ripple_pkpk_mv": rippled["supply_pkpk"] * 1e3,
            "vdda_pkpk_mv": rippled["vdda_pkpk"] * 1e3}


def main() -> int:
    ap = argparse.ArgumentParser(description="slave-path edge movement under supply ripple")
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    ap.add_argument("--temp", type=float, default=None, help="by hand: the corner at this temperature")
    ap.add_argument("--vdd", type=float, default=None, help="by hand: the corner at this supply")
    ap.add_argument("--passives", choices=("bcs", "wcs", "typ"), default=None,
                    help="by hand: rppd, cap_cmim and hbt at this corner, not the process's own")
    a = ap.parse_args()
    if not os.environ.get("SIGNOFF_HEADER"):
        for key, value in (("SIGNOFF_CORNER", a.corner), ("SIGNOFF_TEMP", a.temp), ("SIGNOFF_VDD", a.vdd),
                           ("SIGNOFF_PASSIVES", a.passives)):
            if value is not None:
                os.environ[key] = str(value)
    corner = spice.corner_name()
    vdd = spice.vdd_of()
    process = spice.CORNERS[corner]["process"]
    own = spice.CORNERS[process]
    vdda = slavepath.vdda(corner, FREQ_MHZ)
    if (spice.temp_of(), vdd) == (own["temp"], own["vdd"]):
        code, table = slavepath.lock_code(corner, FREQ_MHZ, spice.workdir("ripple_lock"))
        i_path = path_run(code, vdda, spice.workdir("ripple_path"))[0]
        origin = f"the model's lock from reset at {FREQ_MHZ:g} MHz on {table}"
    else:
        # the model's tables are measured at the process corner's own temperature and supply:
        # its lock code there is where the search starts
        start, _ = slavepath.lock_code(corner, FREQ_MHZ, spice.workdir("ripple_lock"))
        code, runs = quarter_code(vdda, "ripple_quarter", start)
        i_path = runs[code][0]
        origin = (f"transistors: the slave delay nearest T/4, {runs[code][1]:.1f} ps, in "
                  f"{len(runs)} runs of the path")
    filt = supply.filter_figures(spice.workdir("ripple_filter"))
    i_top = (vdd - vdda) / filt["r_ohm"]
    i_rest = i_top - i_path - filt["leak_ua"] * 1e-6
    # the path draws nothing before the first source edge: the bank charges, so vdda starts that
    # much lower (no bank on vdda, nothing to charge)
    c = filt["c_pf"] * 1e-12
    vdda_ic = vdda - i_path * T0_NS * 1e-9 / c if c > 0 else vdda
    if i_rest < 0:
        raise ValueError(f"the path alone draws {i_path * 1e3:.3f} mA, more than the top's "
                         f"{i_top * 1e3:.3f} mA in the model")
    # one run at a time, the ripple-free run as long as the other
    folders = {r: spice.workdir(f"ripple_{'on' if r else 'off'}") for r in (True, False)}
    for r in (True, False):
        spice.run(deck(code, r, vdda, i_rest, measured=measured_cycles(), vdda_ic=vdda_ic), folders[r])
    fig = figures(edges(folders[True], vdda), edges(folders[False], vdda))

    passives = os.environ.get("SIGNOFF_PASSIVES") or own["res"]
    print(f"# ripple bench, corner {corner}, {spice.temp_of():g} C, {vdd:g} V, passives {passives}, {spice.view()}, "
          f"{FREQ_MHZ:g} MHz, {RIPPLE_V * 1e3:g} mV pk-pk at {RIPPLE_MHZ:g} MHz on the pin ahead of the "
          f"supply filter, {measured_cycles()} cycles measured")
    print(f"# vdda {vdda:.4f} V (the model's drop, {(vdd - vdda) * 1e3:.1f} mV): the top draws "
          f"{i_top * 1e3:.3f} mA through {filt['r_ohm']:.2f} ohm, the path {i_path * 1e3:.3f} mA of it, "
          f"the sink {i_rest * 1e3:.3f} mA; filter |H(10 MHz)| {filt['h10']:.3f} alone")
    print(f"# slave code ({code[0]}, {code[1]}): {origin}")
    print(f"lock_c = {code[0]}")
    print(f"lock_t = {code[1]}")
    for name, value in fig.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, OSError, ValueError, RuntimeError) as e:
        print(f"ripple bench failed: {e}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        sys.exit(2)
