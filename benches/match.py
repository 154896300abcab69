#!/usr/bin/env python3
"""Bench `match` (R11): do all four master units see the same edge and give the same delay?

The master line as in the analog top (receiver on the pad source, U1 to U4 with the top's wire and
retimer-dummy loads, the detector on U4) at one code, 500 MHz; U1 is driven by the receiver and U2
to U4 by units. Prints each unit's rising delay, the largest difference from U1 (R11 asks 1 ps),
and the 20-80 % edge at U1's and U2's inputs. Schematic, at the corner given or signoff's.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import loopbench, spice  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--code", default="2,9", help="coarse,fine code of all four units")
    a = ap.parse_args()
    os.environ.setdefault("SIGNOFF_CORNER", a.corner)
    c, t = (int(x) for x in a.code.split(","))
    vdd = spice.vdd_of(a.corner)
    cm = " ".join("vdd" if i < c else "0" for i in range(loopbench.NC))
    tm = " ".join("vdd" if i < t else "0" for i in range(loopbench.NF))
    dummy = ("Xdn{n} 0 {n} 0 0 sg13_lv_nmos w=6.8u l=0.13u ng=4\n"
             "Xdp{n} vdd {n} vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=2")
    lines = ["* R11: the master units' delays in the loop's own wiring", spice.header(), spice.netlist(),
             ".option method=trap chgtol=1e-15", "Vdd vdd 0 {vdd}",
             loopbench.SOURCE.format(vdd="{vdd}", t0=1.0, hi=940, per=2000),
             "Xrx pad rx_u1 rx_us rx_pdck rx_clk0 rx_ckb vdd 0 ametap_rx",
             f"Xu1 rx_u1 m1 {cm} {tm} vdd 0 ametap_unit", f"Xu2 m1 m2 {cm} {tm} vdd 0 ametap_unit",
             f"Xu3 m2 m3 {cm} {tm} vdd 0 ametap_unit", f"Xu4 m3 m4 {cm} {tm} vdd 0 ametap_unit",
             "Xpd rx_pdck m4 up vdd 0 ametap_pd",
             "Xob1 rx_us n1 vdd 0 ametap_obuf   $ the slave's input load stands in",
             "Xob2 rx_clk0 n2 vdd 0 ametap_obuf", "Xdv rx_ckb n3 vdd 0 ametap_div8"]
    lines += [dummy.format(n=n) + f"\nCw{n} {n} 0 4f" for n in ("m1", "m2", "m3", "m4")]
    lines += [dummy.format(n=n) for n in ("rx_u1", "rx_us", "rx_pdck", "rx_clk0")]
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines += [".control", "tran 10p 8n",
              f"meas tran d1 trig v(rx_u1) val={h} rise=3 targ v(m1) val={h} rise=3",
              f"meas tran d2 trig v(m1) val={h} rise=3 targ v(m2) val={h} rise=3",
              f"meas tran d3 trig v(m2) val={h} rise=3 targ v(m3) val={h} rise=3",
              f"meas tran d4 trig v(m3) val={h} rise=2 targ v(m4) val={h} rise=2",
              f"meas tran s1 trig v(rx_u1) val={lo} rise=3 targ v(rx_u1) val={hi} rise=3",
              f"meas tran s2 trig v(m1) val={lo} rise=3 targ v(m1) val={hi} rise=3",
              ".endc", ".end", ""]
    r = spice.run("\n".join(lines), spice.workdir(f"match_{c}_{t}"), expect=["d1", "d2", "d3", "d4", "s1", "s2"])
    d = [r[f"d{i}"] * 1e12 for i in range(1, 5)]
    print(f"# match bench, corner {spice.corner_name()}, code ({c},{t}), schematic")
    for i, x in enumerate(d, 1):
        print(f"u{i}_delay_ps = {x:.2f}")
    print(f"mismatch_max_ps = {max(abs(x - d[0]) for x in d[1:]):.3f}")
    print(f"edge_u1_in_ps = {r['s1'] * 1e12:.1f}")
    print(f"edge_u2_in_ps = {r['s2'] * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"match bench failed: {e}", file=sys.stderr)
        sys.exit(1)
