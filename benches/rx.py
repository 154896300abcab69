#!/usr/bin/env python3
# ============================================================================
# rx.py  receiver bench: delay, duty shift, skew, edges, power
# ============================================================================
from __future__ import annotations

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice, unitbench  # noqa: E402
from ametap.wave import crossings  # noqa: E402

# ----------------------------------------------------------------------------
# Source, loads, runs
# ----------------------------------------------------------------------------
EDGE      = 60e-12                  # source edge, 0 to 100 %
START     = 0.2e-9                  # first source edge
CYCLES    = 6                       # per run; the first two are dropped
SKIP      = 2
DRIVERS   = ["o1", "o2", "o3", "o4"]
UNIT_OUT  = "uo"                    # the output of the unit on o1
NODES     = ["in"] + DRIVERS + ["ob", UNIT_OUT]
UNIT_CODE = (2, 8)                  # a mid fine code, where the pre-driver copies the fine stage
F_TIMING  = 600e6                   # delay, duty, skew, edges
F_POWER   = 500e6                   # power, the loop's rate
BUDGET    = dict(duty_shift_pct=0.5, power_uw=300.0)
DELAY_BUDGET_PS = 90.0              # the architecture's; missed since the pre-driver, in no row

# rppd 50 ohm (w=4u l=0.5u) and a 150 fF cap_cmim pad (10u x 10u), the loop's source
SOURCE = """Vsrc src 0 pulse(0 {{vdd}} {start:.4e} {edge:.4e} {edge:.4e} {high:.4e} {period:.4e})
Xrsrc src {pad} 0 rppd w=4u l=0.5u b=0
Xpad {pad} 0 cap_cmim w=10u l=10u
"""

# One unit-input load: coarse element 0, an active NAND2 (other input at vdd) and a blocked NAND2
# (other input at vss) of the forward NAND's size, the input on the nmos next to the output.
UNIT_INPUT = """.subckt unit_input in vdd vss
XPa fa  in  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XPb fa  vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNa fa  in  na  vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XNb na  vdd vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPc fb  in  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XPd fb  vss vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNc fb  in  nb  vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XNd nb  vss vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cfa fa  vss 6f   $ the next element's two NAND inputs and wire, estimate
Cfb fb  vss 6f   $ the return NAND's input and wire, estimate
.ends unit_input
"""
LOAD_TEXT = (f"o1 into a unit at {UNIT_CODE} (its input is one unit-input load) whose output drives "
             "one unit-input load over a 4 fF hop; o2..o4 each one unit-input load (active and blocked "
             "NAND2, nmos 1.6u ng=2 stacked, pmos 1.2u ng=2) after the block's 6 fF wire; ob into ametap_div8")


def code_bits(code: tuple[int, int], high: str) -> str:
    """Thermometer pins c0..c15, t0..t15 of a unit at code (c, t)."""
    c, t = code
    return " ".join([high] * c + ["0"] * (16 - c) + [high] * t + ["0"] * (16 - t))


def deck(freq: float, power: bool, temp: float | None = None) -> str:
    period = 1.0 / freq
    stop = START + CYCLES * period
    corner = None if temp is None else spice.corner_name()
    lines = [f"* rx bench {freq / 1e6:.0f} MHz", spice.header(corner, temp), spice.netlist(),
             UNIT_INPUT,
             "Vrx vddrx 0 {vdd}",
             "Vld vddl 0 {vdd}",
             SOURCE.format(start=START, edge=EDGE, high=period / 2 - EDGE, period=period, pad="in"),
             "Xrx in o1 o2 o3 o4 ob vddrx 0 ametap_rx"]
    lines += [f"Xunit o1 {UNIT_OUT} cku {code_bits(UNIT_CODE, 'vddl')} vddl 0 ametap_unit",
              *unitbench.ckc_load("cku", "u", vdd="vddl"),
              f"Cwunit {UNIT_OUT} 0 4f",
              f"Xlunit {UNIT_OUT} vddl 0 unit_input"]
    lines += [f"Xl{o} {o} vddl 0 unit_input" for o in DRIVERS[1:]]
    lines += ["Xdiv ob q vddl 0 ametap_div8",
              ".option chgtol=1e-15 method=trap",
              f".tran 5p {stop:.4e} 0 5p"]
    if power:
        lines.append(f".meas tran irx avg i(vrx) from={START + SKIP * period:.4e} "
                     f"to={START + (CYCLES - 1) * period:.4e}")
    else:
        lines += [".control", "run", "wrdata wave.txt " + " ".join(f"v({n})" for n in NODES),
                  ".endc"]
    return "\n".join(lines) + "\n.end\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def next_after(edges: np.ndarray, when: float) -> float:
    k = np.searchsorted(edges, when)
    if k >= len(edges):
        raise ValueError("an output edge is missing")
    return float(edges[k])


def duty(rise: np.ndarray, fall: np.ndarray, count: int) -> float:
    """High time over period, percent, from each rising edge to the next falling and rising edge."""
    vals = []
    for x in rise[:-1]:
        nf, nr = fall[fall > x], rise[rise > x]
        if len(nf) and len(nr):
            vals.append((nf[0] - x) / (nr[0] - x))
    if len(vals) < count:
        raise ValueError(f"{len(vals)} whole cycles, {count} needed")
    return 100.0 * float(np.mean(vals[:count]))


def edge_times(t: np.ndarray, v: np.ndarray, vdd: float, begin: float, count: int) -> tuple[float, float]:
    """Mean 20-80 % rise and 80-20 % fall times of the first count edges after begin."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    r20, r80 = crossings(t, v, lo, True), crossings(t, v, hi, True)
    f80, f20 = crossings(t, v, hi, False), crossings(t, v, lo, False)
    rise = [x - r20[r20 < x][-1] for x in r80[r80 > begin] if np.any(r20 < x)]
    fall = [x - f80[f80 < x][-1] for x in f20[f20 > begin] if np.any(f80 < x)]
    if len(rise) < count or len(fall) < count:
        raise ValueError(f"{len(rise)} rising and {len(fall)} falling edges, {count} needed")
    return float(np.mean(rise[:count])), float(np.mean(fall[:count]))


def measure(t: np.ndarray, waves: dict, vdd: float, period: float, count: int = 3) -> dict:
    """Delays from the pad node to each driver (same polarity) and to ob (inverted), duty shift,
    skew and 20-80 % edges of the drivers and of the unit's output, over count whole cycles after
    the first SKIP."""
    begin = t[0] + START + SKIP * period - 0.3e-9
    edges = {}
    for n in NODES:
        if n not in waves:
            raise ValueError(f"no waveform of {n}")
        r = crossings(t, waves[n], vdd / 2, True)
        f = crossings(t, waves[n], vdd / 2, False)
        edges[n] = (r[r > begin], f[f > begin])
    ri, fi = edges["in"]
    if len(ri) < count + 1 or len(fi) < count + 1:
        raise ValueError("too few edges at the pad node")
    rise = {o: np.array([next_after(edges[o][0], x) - x for x in ri[:count]]) for o in DRIVERS}
    fall = {o: np.array([next_after(edges[o][1], x) - x for x in fi[:count]]) for o in DRIVERS}
    ob_fall = np.array([next_after(edges["ob"][1], x) - x for x in ri[:count]])
    ob_rise = np.array([next_after(edges["ob"][0], x) - x for x in fi[:count]])
    duty_in = duty(ri, fi, count)
    shift = {o: duty(*edges[o], count) - duty_in for o in DRIVERS}
    ob_shift = (100.0 - duty(*edges["ob"], count)) - duty_in
    mean_r = np.array([rise[o].mean() for o in DRIVERS])
    mean_f = np.array([fall[o].mean() for o in DRIVERS])
    driver_edges = np.array([edge_times(t, waves[o], vdd, begin, count) for o in DRIVERS])
    unit_edges = edge_times(t, waves[UNIT_OUT], vdd, begin, count)
    return dict(delay=float(max(mean_r.max(), mean_f.max())),
                delay_rise=float(mean_r.mean()), delay_fall=float(mean_f.mean()),
                duty_shift=float(max(shift.values(), key=abs)),
                skew=float(max(np.ptp(mean_r), np.ptp(mean_f))),
                ob_delay=float(max(ob_fall.mean(), ob_rise.mean())),
                ob_duty_shift=float(ob_shift),
                edge_rise=float(driver_edges[:, 0].mean()), edge_fall=float(driver_edges[:, 1].mean()),
                unit_edge_rise=unit_edges[0], unit_edge_fall=unit_edges[1],
                edge_difference=float(np.max(np.abs(driver_edges - np.array(unit_edges)))))


def read_waves(path: Path) -> tuple[np.ndarray, dict]:
    if not path.exists():
        raise ValueError(f"no waveform written: {path}")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(NODES):
        raise ValueError(f"garbled waveform file {path}")
    return raw[:, 0], {n: raw[:, 2 * k + 1] for k, n in enumerate(NODES)}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", type=float, default=None, help="junction temperature, C (default: the corner's)")
    a = ap.parse_args()
    if a.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = spice.corner_name()
    vdd = spice.vdd_of()
    temp = spice.temp_of() if a.temp is None else a.temp
    tag = "" if a.temp is None else f"_{a.temp:g}C"
    timing, power = spice.workdir(f"rx_600{tag}"), spice.workdir(f"rx_500{tag}")
    with ThreadPoolExecutor(2) as ex:
        jt = ex.submit(spice.run, deck(F_TIMING, False, a.temp), timing)
        jp = ex.submit(spice.run, deck(F_POWER, True, a.temp), power, ["irx"])
        jt.result()
        p_uw = -jp.result()["irx"] * vdd * 1e6
    m = measure(*read_waves(timing / "wave.txt"), vdd, 1.0 / F_TIMING)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# rx bench, corner {corner}, {temp:g} C, {vdd:g} V, {spice.view()}")
    print(f"# load: {LOAD_TEXT}")
    print("# source: rppd 50 ohm, 150 fF cap_cmim pad, 60 ps edges; 600 MHz timing, 500 MHz power")
    print(f"delay_ps = {m['delay'] * 1e12:.2f}")
    print(f"# over the architecture's {DELAY_BUDGET_PS:.0f} ps receiver budget since the pre-driver; "
          "common to every path, in no row" if m["delay"] * 1e12 > DELAY_BUDGET_PS else
          f"# within the architecture's {DELAY_BUDGET_PS:.0f} ps receiver budget")
    print(f"delay_rise_ps = {m['delay_rise'] * 1e12:.2f}")
    print(f"delay_fall_ps = {m['delay_fall'] * 1e12:.2f}")
    print(f"duty_shift_pct = {abs(m['duty_shift']):.3f}")
    print(f"skew_ps = {m['skew'] * 1e12:.3f}")
    print(f"ob_delay_ps = {m['ob_delay'] * 1e12:.2f}")
    print(f"ob_duty_shift_pct = {abs(m['ob_duty_shift']):.3f}")
    print(f"# 20-80 % edges at 600 MHz: the four drivers (mean) and the unit at {UNIT_CODE} on o1")
    print(f"edge_rise_ps = {m['edge_rise'] * 1e12:.2f}")
    print(f"edge_fall_ps = {m['edge_fall'] * 1e12:.2f}")
    print(f"unit_edge_rise_ps = {m['unit_edge_rise'] * 1e12:.2f}")
    print(f"unit_edge_fall_ps = {m['unit_edge_fall'] * 1e12:.2f}")
    print(f"edge_difference_ps = {m['edge_difference'] * 1e12:.2f}")
    print(f"power_uw = {p_uw:.1f}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    ok = abs(m["duty_shift"]) <= BUDGET["duty_shift_pct"] and p_uw <= BUDGET["power_uw"]
    print(f"budget_ok = {int(ok)}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, OSError, ValueError) as e:
        print(f"rx bench failed: {e}", file=sys.stderr)
        sys.exit(2)
