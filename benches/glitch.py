#!/usr/bin/env python3
"""Command bench: the coarse line glitch-free for a +-1 code step while it holds no edge.

The coarse line, fed by a unit-input inverter and loaded by the fine interpolator (t = 0), has
its input held high, then low. With each level the code steps up and down by one through
4, 5, 6, 7, 6, 5, 4 (one step every STEP_NS). The output must hold its level: every crossing
of vdd/2 is a transition. Prints glitch_count (crossings, must be 0) and glitch_peak_mv (the
largest excursion from the static level, for information), and the make-before-break timing of
element 4's select, in forward-NAND delays (en -> f5) of the same run: sel_fall_nand_delays
(select falls after en rises, must be >= 4) and sel_rise_nand_delays (select rises after en falls,
must be <= 1). One transient, schematic.
Exits non-zero when the run fails.  By hand: benches/glitch.py --corner tt [--temp T].
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice  # noqa: E402

SEQ = [4, 5, 6, 7, 6, 5, 4]
STEP_NS = 2.0


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", type=float, default=None)
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = None if os.environ.get("SIGNOFF_HEADER") and not a.corner else (a.corner or spice.corner_name())
    vdd = spice.vdd_of(corner)
    folder = spice.workdir("glitch" + ("" if a.temp is None else f"_{a.temp:g}C"))
    step = STEP_NS * 1e-9
    half = len(SEQ) * step                      # input high for the first half, low for the second
    codes = SEQ + SEQ
    times = [k * step for k in range(len(codes))]
    lines = ["* coarse-line glitch bench", spice.header(corner, a.temp), spice.netlist(parents=False),
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", ".option chgtol=1e-15",
             # input inverter's input: low (line input high), then high (line input low) mid-run
             f"Va a 0 pwl(0 0 {half - 0.5e-9:.4e} 0 {half - 0.45e-9:.4e} {vdd})",
             "XPI i a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
             "XNI i a vss vss sg13_lv_nmos w=1u l=0.13u ng=1"]
    for j in range(24):
        pts = []
        prev = None
        for k, c in enumerate(codes):
            v = vdd if j < c else 0.0
            if prev is None:
                pts.append(f"0 {v}")
            elif v != prev:
                ts = times[k] + 0.2e-9
                pts += [f"{ts:.4e} {prev}", f"{ts + 50e-12:.4e} {v}"]
            prev = v
        lines.append(f"Vc{j} c{j} 0 pwl(" + " ".join(pts) + ")")
    lines.append("XC i o " + " ".join(f"c{j}" for j in range(24)) + " vdd vss ametap_coarse")
    lines.append("XF o y " + " ".join(["vss"] * 16) + " vdd vss ametap_fine")
    tstop = len(codes) * step
    vh = vdd / 2
    # make-before-break of element 4 (first half, line input high, so f4 = 1): en4 = c4 rises at
    # step 4->5 and falls at 5->4; the forward NAND's response (c4 -> f5) is the NAND delay.
    lines += [".control", f"tran 10p {tstop:.4e}", "wrdata out.txt v(o) v(i)",
              "meas tran vo_end find v(o) at=" + f"{tstop - 0.1e-9:.4e}",
              f"meas tran t_en_r when v(c4)={vh} rise=1",
              f"meas tran t_f5_f when v(xc.f5)={vh} fall=1",
              f"meas tran t_s4_f when v(xc.s4)={vh} fall=1",
              f"meas tran t_en_f when v(c4)={vh} fall=1",
              f"meas tran t_f5_r when v(xc.f5)={vh} rise=1 td={times[5]:.4e}",
              f"meas tran t_s4_r when v(xc.s4)={vh} rise=1",
              ".endc", ".end"]
    try:
        v = spice.run("\n".join(lines) + "\n", folder,
                      expect=["vo_end", "t_en_r", "t_f5_f", "t_s4_f", "t_en_f", "t_f5_r", "t_s4_r"])
        data = np.loadtxt(folder / "out.txt")
    except (spice.SimError, OSError, ValueError) as e:
        print(f"glitch bench failed: {e}", file=sys.stderr)
        return 1
    t, vo = data[:, 0], data[:, 1]
    # judge from 0.3 ns after the first code step (DC start settled), excluding the input's own
    # edge (the line passes it, as it must): windows 0.3 ns .. half-0.5 ns and half+3 ns .. end
    w1 = (t > times[1]) & (t < half - 0.5e-9)
    w2 = (t > half + 1.5 * step) & (t <= tstop)
    count, peak = 0, 0.0
    for w, level in ((w1, vdd), (w2, 0.0)):
        seg = vo[w]
        if seg.size < 10:
            print("glitch bench failed: empty window", file=sys.stderr)
            return 1
        above = seg > vdd / 2
        count += int(np.count_nonzero(above[1:] != above[:-1]))
        peak = max(peak, float(np.max(np.abs(seg - level))))
        if abs(seg[0] - level) > vdd / 2:
            count += 1                      # wrong static level at the window start
    print(f"# glitch bench, schematic, corner {spice.corner_name()}, run folder {folder}")
    nand_f = v["t_f5_f"] - v["t_en_r"]          # forward NAND delay, en rising
    nand_r = v["t_f5_r"] - v["t_en_f"]          # forward NAND delay, en falling
    sel_fall = (v["t_s4_f"] - v["t_en_r"]) / nand_f
    sel_rise = (v["t_s4_r"] - v["t_en_f"]) / nand_r
    if not (nand_f > 0 and nand_r > 0):
        print("glitch bench failed: NAND delay not measured", file=sys.stderr)
        return 1
    print(f"glitch_count = {count}")
    print(f"sel_fall_nand_delays = {sel_fall:.2f}")
    print(f"sel_rise_nand_delays = {sel_rise:.2f}")
    print(f"glitch_peak_mv = {peak * 1e3:.1f}")
    return 0 if (count == 0 and sel_fall >= 4 and sel_rise <= 1) else 1


if __name__ == "__main__":
    sys.exit(main())
