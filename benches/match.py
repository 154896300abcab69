#!/usr/bin/env python3
# ============================================================================
# match.py  master line in the top's wiring: four units, one delay (R11)
# ============================================================================
"""Command bench of the master line's match (design review R11), schematic, 500 MHz.

The line is wired as in the analog top: the pad source, the receiver, U1 on the receiver's
driver and U2 to U4 each on the unit before, the unit-to-unit wires, the detector on U4 and
the receiver's own driver; the receiver's other drivers carry their loads (a unit-input load for
the slave unit, the clk0 buffer with its pins and its tap's load, the divider). Every unit holds
the same code. Unit k's delay is taken from its input to its output at vdd/2:

    d_k = t50(out_k) - t50(in_k), rising and falling;   mismatch = max over k of |d_k - d_1|

R11 asks for every unit within 1 ps of U1. Prints u1..u4_rise_ps, u1..u4_fall_ps,
mismatch_max_ps and the 20-80 % edge at U1's and U2's inputs; exits non-zero when a run or a
measure fails.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ametap import spice  # noqa: E402
from ametap.loopbench import SOURCE  # noqa: E402
import retime as rb  # noqa: E402

PER_PS = 2000.0
T0_NS = 1.0


def deck(corner, code: tuple[int, int]) -> str:
    bits = " ".join("vdd" if b else "0" for b in rb.word(code))
    lines = ["* master line match (R11)", spice.header(corner), spice.netlist(),
             ".option method=trap chgtol=1e-15", "Vdd vdd 0 {vdd}",
             SOURCE.format(vdd="{vdd}", t0=T0_NS, hi=f"{PER_PS / 2 - 60:.1f}", per=f"{PER_PS:.1f}"),
             "Xrx pad rx_u1 rx_us rx_pdck rx_clk0 rx_ckb vdd 0 ametap_rx"]
    prev = "rx_u1"
    for k in range(1, 5):
        lines.append(f"Xu{k} {prev} m{k} {bits} vdd 0 ametap_unit")
        lines.append(f"Cwm{k} m{k} 0 4f   $ unit-to-unit hop (ametap_analog)")
        prev = f"m{k}"
    lines += ["Xpd rx_pdck m4 up vdd 0 ametap_pd", "Cl_up up 0 3f",
              "* the slave unit's input: one unit-input load (active and blocked NAND2)"]
    for tag, other in (("a", "vdd"), ("b", "0")):
        lines += [f"XLus{tag}p1 yus{tag} rx_us vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2",
                  f"XLus{tag}p2 yus{tag} {other} vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2",
                  f"XLus{tag}n1 yus{tag} rx_us zus{tag} 0 sg13_lv_nmos w=1.6u l=0.13u ng=2",
                  f"XLus{tag}n2 zus{tag} {other} 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=2"]
    lines += ["Xob0 rx_clk0 clk0 tap0 vdd 0 ametap_obuf",
              f"Cl0 clk0 0 {rb.NPINS * rb.CPIN_FF:.2f}f", "Cwtap0 tap0 0 2f", rb.clock_input_copy("tap0"),
              "Xdiv rx_ckb clk_div vdd 0 ametap_div8", "Cl_div clk_div 0 3f"]
    stop = T0_NS + 4 * PER_PS / 1e3
    nodes = ["rx_u1", "m1", "m2", "m3", "m4"]
    lines += [".control", f"tran 5p {stop:.3f}n 0 5p"]
    vdd = spice.vdd_of(corner)
    hv, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for k in range(1, 5):
        a, b = nodes[k - 1], nodes[k]
        lines.append(f"meas tran r{k} trig v({a}) val={hv} rise=3 targ v({b}) val={hv} rise=3")
        lines.append(f"meas tran f{k} trig v({a}) val={hv} fall=3 targ v({b}) val={hv} fall=3")
    lines.append(f"meas tran s1 trig v(rx_u1) val={lo} rise=3 targ v(rx_u1) val={hi} rise=3")
    lines.append(f"meas tran s2 trig v(m1) val={lo} rise=3 targ v(m1) val={hi} rise=3")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main() -> int:
    ap = argparse.ArgumentParser(description="master line match bench")
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    ap.add_argument("--code", default="2,8", help="coarse,fine code of all four units")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = None if os.environ.get("SIGNOFF_HEADER") and not a.corner else (a.corner or spice.corner_name())
    name = corner or spice.corner_name()
    code = tuple(int(x) for x in a.code.split(","))
    names = [f"{e}{k}" for k in range(1, 5) for e in "rf"] + ["s1", "s2"]
    wall, child = time.time(), os.times()
    try:
        r = spice.run(deck(corner, code), spice.workdir(f"match_{name}_{code[0]}_{code[1]}"), expect=names)
    except (spice.SimError, ValueError) as e:
        print(f"match bench failed: {e}", file=sys.stderr)
        return 1
    done = os.times()
    cpu = (done.children_user - child.children_user + done.children_system - child.children_system) / 60
    rise = [r[f"r{k}"] * 1e12 for k in range(1, 5)]
    fall = [r[f"f{k}"] * 1e12 for k in range(1, 5)]
    print(f"# match bench, schematic, corner {name}, {spice.temp_of(corner):g} C, code {code}, 500 MHz")
    for k in range(4):
        print(f"u{k + 1}_rise_ps = {rise[k]:.2f}")
        print(f"u{k + 1}_fall_ps = {fall[k]:.2f}")
    mis = max(max(abs(x - rise[0]) for x in rise[1:]), max(abs(x - fall[0]) for x in fall[1:]))
    print(f"mismatch_max_ps = {mis:.3f}")
    print(f"edge_u1_in_ps = {r['s1'] * 1e12:.1f}")
    print(f"edge_u2_in_ps = {r['s2'] * 1e12:.1f}")
    print(f"# {cpu:.2f} CPU minutes, {(time.time() - wall) / 60:.2f} minutes wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
