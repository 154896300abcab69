#!/usr/bin/env python3
# ============================================================================
# glitch.py  coarse line holds its level through every +-1 code step
# ============================================================================
"""Command bench: the coarse line glitch-free for a +-1 step applied while it holds no edge.

One delay unit at t = 0, driven by a receiver driver (the unit's output inverter) and loaded by
one unit-input load, has its input held high, then low. At each level the coarse code walks
0, 1, .., 15, .., 1, 0, one step every STEP_NS. Every crossing of vdd/2 at the coarse output
(the fine stage's input) or at the unit's output is a glitch. The select s_e of element e is
NAND(c_e, c_e delayed): it falls late and sharply when c_e rises (make before break) and rises
at once when c_e falls. Timed in forward-NAND delays of the same run (c_e to f(e+1), 50 %):

    sel_fall_nand_delays    c_e rises (50 %) to s_e falling through 50 %, least of the elements
    sel_settle_nand_delays  c_e rises (50 %) to s_e under 10 % of vdd, largest (must be <= 4)
    sel_edge_nand_delays    s_e from 90 % to 10 % of vdd, largest
    sel_edge_ratio          that edge over the forward NAND's own output edge f(e+1), 90 % to
                            10 % (or 10 % to 90 %), largest (must be <= 1: as sharp as a NAND)
    sel_rise_nand_delays    c_e falls (50 %) to s_e rising through 50 %, largest (must be <= 1)

Even elements are timed with the input high, where f(e+1) follows c_e, odd ones with it low.
Printed: glitch_count (must be 0), glitch_peak_mv (the largest excursion of the coarse output
from its level, for information) and the four timings. One transient, schematic. By hand:
benches/glitch.py --corner tt [--temp T].
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice, unitbench  # noqa: E402

N_C, N_T = 16, 16
SEQ = list(range(N_C)) + list(range(N_C - 2, -1, -1))
STEP_NS = 1.5
ELEMENTS = (0, 1, 6, 7)    # even ones timed with the input high, odd ones with it low


def main() -> int:
    ap = argparse.ArgumentParser(description="coarse-line glitch bench")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", type=float, default=None)
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = None if os.environ.get("SIGNOFF_HEADER") and not a.corner else (a.corner or spice.corner_name())
    vdd = spice.vdd_of(corner)
    temp = a.temp if a.temp is not None else spice.temp_of(corner)
    folder = spice.workdir("glitch" + ("" if a.temp is None else f"_{a.temp:g}C"))
    step = STEP_NS * 1e-9
    half = len(SEQ) * step                      # input high for the first half, low for the second
    codes = SEQ + SEQ
    times = [k * step for k in range(len(codes))]
    tstop = len(codes) * step
    vh = vdd / 2

    # ---- deck
    lines = ["* coarse-line glitch bench", spice.header(corner, a.temp).rstrip(),
             spice.netlist(parents=False).rstrip(), f".include {spice.BLOCKS / 'ametap_unit.sp'}",
             "Vdd      vdd   0     {vdd}", "Vss      vss   0     0",
             ".option chgtol=1e-15 method=trap",
             # the driver's input: low (unit input high), then high (unit input low) mid-run
             f"Va       a     0     pwl(0 0 {half - 0.5e-9:.4e} 0 {half - 0.46e-9:.4e} {vdd})",
             "XPD      i     a     vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=2",
             "XND      i     a     vss   vss  sg13_lv_nmos w=1u l=0.13u ng=2",
             "Cwi      i     vss   4f"]
    for j in range(N_C):
        pts, prev = [], None
        for k, c in enumerate(codes):
            v = vdd if j < c else 0.0
            if prev is None:
                pts.append(f"0 {v}")
            elif v != prev:
                ts = times[k] + 0.2e-9
                pts += [f"{ts:.4e} {prev}", f"{ts + 50e-12:.4e} {v}"]
            prev = v
        lines.append(f"Vc{j:<6} c{j:<4} 0     pwl(" + " ".join(pts) + ")")
    lines += ["XU       i     o     cku   " + " ".join(f"c{j}" for j in range(N_C)) + " "
              + " ".join(["vss"] * N_T) + " vdd vss ametap_unit",
              *unitbench.ckc_load("cku", "u", vss="vss"),
              "Cwo      o     vss   4f",
              "XPLa     zf    o     vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XPLb     zf    vdd   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XNLa     zf    o     zn    vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XNLb     zn    vdd   vss   vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XPMa     zb    o     vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XPMb     zb    vss   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XNMa     zb    o     zm    vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XNMb     zm    vss   vss   vss  sg13_lv_nmos w=1.6u l=0.13u ng=2"]
    # make-before-break of element e: c_e rises at step e -> e+1 and falls at step e+1 -> e, in
    # the half where f(e) is high (even e: input high); c_e -> f(e+1) is the NAND delay.
    meas = []
    lo, hi = 0.1 * vdd, 0.9 * vdd
    for e in ELEMENTS:
        base = 0.0 if e % 2 == 0 else half
        up = base + times[SEQ.index(e + 1)]
        down = base + times[len(SEQ) - 1 - SEQ[::-1].index(e)]
        meas += [f"meas tran en_r{e} when v(c{e})={vh} rise=1 td={up:.4e}",
                 f"meas tran f_f{e} when v(xu.xc.f{e + 1})={vh} fall=1 td={up:.4e}",
                 f"meas tran f_h{e} when v(xu.xc.f{e + 1})={hi} fall=1 td={up:.4e}",
                 f"meas tran f_l{e} when v(xu.xc.f{e + 1})={lo} fall=1 td={up:.4e}",
                 f"meas tran s_h{e} when v(xu.xc.s{e})={hi} fall=1 td={up:.4e}",
                 f"meas tran s_f{e} when v(xu.xc.s{e})={vh} fall=1 td={up:.4e}",
                 f"meas tran s_l{e} when v(xu.xc.s{e})={lo} fall=1 td={up:.4e}",
                 f"meas tran en_f{e} when v(c{e})={vh} fall=1 td={down:.4e}",
                 f"meas tran f_r{e} when v(xu.xc.f{e + 1})={vh} rise=1 td={down:.4e}",
                 f"meas tran s_r{e} when v(xu.xc.s{e})={vh} rise=1 td={down:.4e}"]
    lines += [".control", f"tran 10p {tstop:.4e} 0 10p", "wrdata out.txt v(xu.r) v(o)",
              f"meas tran vo_end find v(xu.r) at={tstop - 0.1e-9:.4e}"] + meas + [".endc", ".end"]
    names = ["vo_end"] + [m.split()[2] for m in meas]
    try:
        v = spice.run("\n".join(lines) + "\n", folder, expect=names)
        data = np.loadtxt(folder / "out.txt")
    except (spice.SimError, OSError, ValueError) as e:
        print(f"glitch bench failed: {e}", file=sys.stderr)
        return 1

    # ---- judge: from the first code step on, excluding the input's own edge mid-run
    t, vr, vo = data[:, 0], data[:, 1], data[:, 3]
    w1 = (t > times[1]) & (t < half - 0.5e-9)
    w2 = (t > half + 3e-9) & (t <= tstop)
    count, peak = 0, 0.0
    for w, level in ((w1, vdd), (w2, 0.0)):
        for trace in (vr, vo):
            seg = trace[w]
            if seg.size < 10:
                print("glitch bench failed: empty window", file=sys.stderr)
                return 1
            above = seg > vh
            count += int(np.count_nonzero(above[1:] != above[:-1]))
            if abs(seg[0] - level) > vh:
                count += 1                      # wrong static level at the window start
        peak = max(peak, float(np.max(np.abs(vr[w] - level))))
    fig = {"fall": [], "settle": [], "edge": [], "ratio": [], "rise": []}
    for e in ELEMENTS:
        nand_f = v[f"f_f{e}"] - v[f"en_r{e}"]
        nand_r = v[f"f_r{e}"] - v[f"en_f{e}"]
        if not (nand_f > 0 and nand_r > 0):
            print(f"glitch bench failed: element {e} NAND delay not measured", file=sys.stderr)
            return 1
        fig["fall"].append((v[f"s_f{e}"] - v[f"en_r{e}"]) / nand_f)
        fig["settle"].append((v[f"s_l{e}"] - v[f"en_r{e}"]) / nand_f)
        fig["edge"].append((v[f"s_l{e}"] - v[f"s_h{e}"]) / nand_f)
        fig["ratio"].append((v[f"s_l{e}"] - v[f"s_h{e}"]) / (v[f"f_l{e}"] - v[f"f_h{e}"]))
        fig["rise"].append((v[f"s_r{e}"] - v[f"en_f{e}"]) / nand_r)
    out = {"sel_fall_nand_delays": min(fig["fall"]), "sel_settle_nand_delays": max(fig["settle"]),
           "sel_edge_nand_delays": max(fig["edge"]), "sel_edge_ratio": max(fig["ratio"]),
           "sel_rise_nand_delays": max(fig["rise"])}
    print(f"# glitch bench, {spice.view()}, corner {spice.corner_name()}, {temp:g} C")
    print("# load: one unit at t = 0 driven by a receiver driver, into one unit-input load")
    print(f"glitch_count = {count}")
    for k, x in out.items():
        print(f"{k} = {x:.2f}")
    print(f"glitch_peak_mv = {peak * 1e3:.1f}")
    for i, e in enumerate(ELEMENTS):
        nand = v[f"f_f{e}"] - v[f"en_r{e}"]
        print(f"# element {e}: NAND delay {nand * 1e12:.1f} ps; select falls {fig['fall'][i]:.2f}, settles "
              f"{fig['settle'][i]:.2f} (edge {fig['edge'][i]:.2f}, {fig['ratio'][i]:.2f} of the NAND's), "
              f"rises {fig['rise'][i]:.2f} NAND delays")
    ok = (count == 0 and out["sel_settle_nand_delays"] <= 4 and out["sel_edge_ratio"] <= 1
          and out["sel_rise_nand_delays"] <= 1)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
