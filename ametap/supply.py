# =============================================================================
# supply.py  supply filter alone, and the analog top's drop on it
# =============================================================================
"""The filter of blocks/ametap_filt.sp alone, and the DC drop that the analog top's current puts
on it (architecture, the model: F3).

    r_ohm      = (v(vdda) at 0 mA - v(vdda) at 1 mA drawn) / 1 mA         DC operating points
    leak_ua    = the pin's current with nothing drawn: the bank's gate leakage
    h(f)       = |v(vdda) / v(vdd)|, small signal, vdda loaded by the bank alone
    c_pf       = sqrt(1 / h(10 MHz)^2 - 1) / (2 pi 10 MHz r)
    area_mm2   = sum over the bank's devices of W L m
    mim_mm2    = sum over the filter's cap_cmim of W L m, over the bank and beside it

    i_top      = i_pin - C (v2 - v1) / (t2 - t1)
                 the analog top with its codes held, mean over whole cycles t1..t2: the pin's
                 current less the bank's charging current (the run starts with vdda at the pin)
    drop       = r i_top
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from ametap import spice

FILTER = spice.BLOCKS / "ametap_filt.sp"
H_MHZ = 10.0
SWEEP_MHZ = (1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100)

# ---- the top's current run --------------------------------------------------------------------
TOP_T0_NS = 1.0          # first source edge
TOP_SKIP = 4             # cycles before the measured ones: with 2, the slave word's load and the
                         # first cycles put 5 % (tt) to 9 % (ff) on the current
TOP_CYCLES = 4           # measured cycles
TOP_TMAX_PS = 10


# ---- filter alone ------------------------------------------------------------------------------
def bank_area_mm2(text: str | None = None) -> float:
    """Sum of W L m over the MOS devices of the filter whose gate is on vdda (0 when none is)."""
    return device_area_mm2(text, lambda f: len(f) >= 6 and f[5] == "sg13_lv_nmos" and f[2] == "vdda", 6)


def mim_area_mm2(text: str | None = None) -> float:
    """Sum of W L m over the filter's cap_cmim devices."""
    return device_area_mm2(text, lambda f: len(f) >= 4 and f[3] == "cap_cmim", 4)


def device_area_mm2(text: str | None, chosen, first_param: int) -> float:
    """Sum of W L m over the filter's subcircuit instances that chosen(fields) picks; their
    parameters start at field first_param."""
    text = FILTER.read_text() if text is None else text
    total = 0.0
    for line in text.splitlines():
        f = line.split("$")[0].split()
        if not f or not f[0].upper().startswith("X") or not chosen(f):
            continue
        p = dict(x.split("=", 1) for x in f[first_param:] if "=" in x)
        w, l = (spice_value(p[k]) for k in ("w", "l"))
        total += w * l * float(p.get("m", "1"))
    return total * 1e6


def spice_value(text: str) -> float:
    """A SPICE number with a unit suffix (u, n, p, f, m, k), in SI."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(m.group(1)) * scale[m.group(2)]


def filter_deck(corner: str | None = None, temp: float | None = None) -> str:
    lines = ["* supply filter alone", spice.header(corner, temp).rstrip(),
             spice.netlist(parents=False, leaves=["ametap_filt"]).rstrip(),
             "Vdd   vdd   0  dc {vdd} ac 1",
             "Iload vdda  0  dc 0",
             "Xf    vdd   vdda 0 ametap_filt",
             ".control",
             "op",
             "let leak_ua = -i(vdd) * 1e6",
             "print leak_ua",
             "dc Iload 0 1m 1m",
             "let r_ohm = (v(vdda)[0] - v(vdda)[1]) / 1m",
             "print r_ohm",
             "ac dec 20 0.5meg 200meg"]
    lines += [f"meas ac h{f} find vm(vdda) at={f}meg" for f in SWEEP_MHZ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def filter_figures(folder: Path, corner: str | None = None, temp: float | None = None) -> dict:
    """r_ohm, leak_ua, c_pf, area_mm2, mim_mm2 and h at each frequency of SWEEP_MHZ (h10 at 10 MHz)."""
    need = ["leak_ua", "r_ohm"] + [f"h{f}" for f in SWEEP_MHZ]
    v = spice.run(filter_deck(corner, temp), folder, expect=need)
    h = v[f"h{H_MHZ:g}"]
    if not (0 < h <= 1.0001 and v["r_ohm"] > 0):
        raise spice.SimError(f"filter: h(10 MHz) = {h}, r = {v['r_ohm']} in {folder}")
    out = {"r_ohm": v["r_ohm"], "leak_ua": v["leak_ua"], "area_mm2": bank_area_mm2(),
           "mim_mm2": mim_area_mm2(),
           "c_pf": math.sqrt(max(1 / h ** 2 - 1, 0.0)) / (2 * math.pi * H_MHZ * 1e6 * v["r_ohm"]) * 1e12}
    out.update({f"h{f}": v[f"h{f}"] for f in SWEEP_MHZ})
    return out


# ---- the analog top's current --------------------------------------------------------------------
def top_deck(code: tuple[int, int], period_ns: float) -> str:
    """The analog top on transistors, every unit at code, the slave's word loaded once; vdda
    starts at the pin."""
    from ametap import loopbench as lb
    per = period_ns * 1000.0
    t1 = TOP_T0_NS + TOP_SKIP * period_ns
    t2 = t1 + TOP_CYCLES * period_ns
    ports = lb.subckt_ports("ametap_analog")
    lines = ["* the analog top's current, codes held", spice.header().rstrip(), spice.netlist().rstrip(),
             ".option method=trap chgtol=1e-15",
             "Vdd vdd 0 {vdd}",
             lb.SOURCE.format(vdd="{vdd}", t0=TOP_T0_NS, hi=per / 2 - 60, per=per).rstrip(),
             "Xtop " + " ".join("pad" if p == "clk_in" else "0" if p == "vss" else p for p in ports)
             + " ametap_analog",
             f"Cl90 clk90 0 {lb.OBUF_LOAD_FF:.2f}f  $ 8 flip-flop clock pins",
             f"Cl0  clk0  0 {lb.OBUF_LOAD_FF:.2f}f",
             "Cl_up up 0 3f",
             "Cl_div clk_div 0 5f"]
    for u in range(1, lb.UNITS + 1):
        lines += lb._word_sources(f"m{u}_", [code], [0.0])
    lines += lb._word_sources("s", [code], [0.0])
    lines += ["Vld ld 0 pwl(0 0 0.6n 0 0.65n {vdd})",
              "Vrst rst_n 0 pwl(0 0 0.3n 0 0.35n {vdd})",
              ".ic v(xtop.vdda)={vdd}",
              ".control",
              f"tran {TOP_TMAX_PS}p {t2 + 0.05:.4f}n 0 {TOP_TMAX_PS}p",
              f"meas tran q_pin integ i(vdd) from={t1:.4f}n to={t2:.4f}n",
              f"meas tran v1 find v(xtop.vdda) at={t1:.4f}n",
              f"meas tran v2 find v(xtop.vdda) at={t2:.4f}n",
              ".endc", ".end", ""]
    return "\n".join(lines)


def top_current(code: tuple[int, int], period_ns: float, c_pf: float, folder: Path) -> dict:
    """i_top_ma, the analog top's mean current with every unit at code (module equations), and
    the pin's own mean current i_pin_ma and vdda's fall dv_mv over the measured cycles."""
    v = spice.run(top_deck(code, period_ns), folder, expect=["q_pin", "v1", "v2"], timeout=3600)
    span = TOP_CYCLES * period_ns * 1e-9
    i_pin = -v["q_pin"] / span
    i_top = i_pin - c_pf * 1e-12 * (v["v2"] - v["v1"]) / span
    if not (i_pin > 0 and i_top > 0):
        raise spice.SimError(f"top current: pin {i_pin:.3e} A, top {i_top:.3e} A in {folder}")
    return {"i_top_ma": i_top * 1e3, "i_pin_ma": i_pin * 1e3, "dv_mv": (v["v1"] - v["v2"]) * 1e3}
