#!/usr/bin/env python3
# ============================================================================
# glitch.py  coarse line holds its level through every +-1 code step
# ============================================================================
"""Command bench: the coarse line glitch-free for a +-1 step applied while it holds no edge.

One delay unit at t = 0, driven by a receiver driver (the unit's output inverter) and loaded by
one unit-input load, has its input held high, then low. At each level the coarse code walks
0, 1, .., 15, .., 1, 0, one step every STEP_NS. Every crossing of vdd/2 at the coarse output
(the fine stage's input) or at the unit's output is a glitch. Printed: glitch_count (must be 0),
glitch_peak_mv (the largest excursion of the coarse output from its level, for information),
and the make-before-break timing of elements 0 and 6 in forward-NAND delays of the same run:
sel_fall_nand_delays (select falls after the enable rises, worst of the two, must be >= 4) and
sel_rise_nand_delays (select rises after the enable falls, worst, must be <= 1). One transient,
schematic. By hand: benches/glitch.py --corner tt [--temp T].
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice  # noqa: E402

N_C, N_T = 16, 16
SEQ = list(range(N_C)) + list(range(N_C - 2, -1, -1))
STEP_NS = 1.5
ELEMENTS = (0, 6)          # even elements: with the input high, f(e+1) falls when c_e rises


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
    lines += ["XU       i     o     " + " ".join(f"c{j}" for j in range(N_C)) + " "
              + " ".join(["vss"] * N_T) + " vdd vss ametap_unit",
              "Cwo      o     vss   4f",
              "XPLa     zf    o     vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XPLb     zf    vdd   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XNLa     zf    o     zn    vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XNLb     zn    vdd   vss   vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XPMa     zb    o     vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XPMb     zb    vss   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XNMa     zb    o     zm    vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XNMb     zm    vss   vss   vss  sg13_lv_nmos w=1.6u l=0.13u ng=2"]
    # make-before-break of element e (first half, unit input high): c_e rises at step e -> e+1
    # and falls at step e+1 -> e; the forward NAND's response c_e -> f(e+1) is the NAND delay.
    meas = []
    for e in ELEMENTS:
        up = times[SEQ.index(e + 1)]
        down = times[len(SEQ) - 1 - SEQ[::-1].index(e)]
        meas += [f"meas tran en_r{e} when v(c{e})={vh} rise=1 td={up:.4e}",
                 f"meas tran f_f{e} when v(xu.xc.f{e + 1})={vh} fall=1 td={up:.4e}",
                 f"meas tran s_f{e} when v(xu.xc.s{e})={vh} fall=1 td={up:.4e}",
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
    sel_fall, sel_rise = [], []
    for e in ELEMENTS:
        nand_f = v[f"f_f{e}"] - v[f"en_r{e}"]
        nand_r = v[f"f_r{e}"] - v[f"en_f{e}"]
        if not (nand_f > 0 and nand_r > 0):
            print(f"glitch bench failed: element {e} NAND delay not measured", file=sys.stderr)
            return 1
        sel_fall.append((v[f"s_f{e}"] - v[f"en_r{e}"]) / nand_f)
        sel_rise.append((v[f"s_r{e}"] - v[f"en_f{e}"]) / nand_r)
    print(f"# glitch bench, {spice.view()}, corner {spice.corner_name()}, {temp:g} C, run folder {folder}")
    print("# load: one unit at t = 0 driven by a receiver driver, into one unit-input load")
    print(f"glitch_count = {count}")
    print(f"sel_fall_nand_delays = {min(sel_fall):.2f}")
    print(f"sel_rise_nand_delays = {max(sel_rise):.2f}")
    print(f"glitch_peak_mv = {peak * 1e3:.1f}")
    for e, f_, r_ in zip(ELEMENTS, sel_fall, sel_rise):
        print(f"# element {e}: select falls {f_:.2f}, rises {r_:.2f} NAND delays after the enable")
    return 0 if (count == 0 and min(sel_fall) >= 4 and max(sel_rise) <= 1) else 1


if __name__ == "__main__":
    sys.exit(main())
