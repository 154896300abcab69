#!/usr/bin/env python3
"""Receiver bench (ametap_rx), schematic.

The source reaches the pad node through rppd 50 ohm, with a 150 fF cap_cmim pad to ground and
60 ps edges (interfaces, "Edges and loads"). o1..o4 each drive one unit-input load (nmos 1u,
pmos 2u, l 0.13u); ob drives one unit-input-size inverter standing in for the DIV8 clock input.
Run A: 600 MHz -> delay_ps (pad node to o1..o4, worse of rise and fall), duty_shift_pct (worst
|duty(o_i) - duty(pad)|), skew_ps (largest spread of o1..o4 edges), ob_duty_shift_pct.
Run B: 500 MHz -> power_uw (the receiver's own supply, loads on another supply).
Prints `name = number`; exits non-zero when a run or a crossing fails.
"""
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice  # noqa: E402
from ametap.wave import crossings  # noqa: E402

TEDGE = 60e-12          # source edge, 0 to 100 %
OUTS = ["in", "o1", "o2", "o3", "o4", "ob"]


def deck(freq: float, cycles: int, power: bool) -> str:
    per = 1.0 / freq
    pw = per / 2 - TEDGE   # 50 % duty at the 50 % level
    t0 = 0.2e-9
    stop = t0 + cycles * per
    s = spice.header() + spice.netlist(parents=False) + f"""
* receiver bench at {freq/1e6:.0f} MHz
Vrx vddrx 0 {{vdd}}
Vld vddl 0 {{vdd}}
Vsrc src 0 pulse(0 {{vdd}} {t0} {TEDGE} {TEDGE} {pw} {per})
XRs src in 0 rppd w=4u l=0.5u       ; source impedance, 49.9 ohm at tt (DC run)
XCpad in 0 cap_cmim w=9.95u l=9.95u  ; pad, 150 fF (1.5 fF/um2 + fringe)
Xrx in o1 o2 o3 o4 ob vddrx 0 ametap_rx
"""
    for i, o in enumerate(["o1", "o2", "o3", "o4", "ob"]):
        s += (f"XLP{i} l{i} {o} vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ; unit-input load\n"
              f"XLN{i} l{i} {o} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
              f"CL{i} l{i} 0 5f ; the load inverter's own next gate, estimate\n")
    s += ".option chgtol=1e-15 method=trap\n.control\n"
    s += f"tran 2p {stop:.4e} 0 2p\n"
    if power:
        m0, m1 = t0 + 2 * per, t0 + (cycles - 1) * per
        s += f"meas tran irx avg i(vrx) from={m0:.4e} to={m1:.4e}\n"
        s += "let p_uw = -irx * 1e6 * " + f"{spice.vdd_of()}\n"
        s += "print p_uw\n"
    else:
        s += "wrdata wave.txt " + " ".join(f"v({o})" for o in OUTS) + "\n"
    s += ".endc\n.end\n"
    return s



def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    args = ap.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = args.corner
    vdd = spice.vdd_of()
    fa, fb = 600e6, 500e6
    da, db = spice.workdir("rx_600"), spice.workdir("rx_500")
    try:
        with ThreadPoolExecutor(2) as ex:
            ja = ex.submit(spice.run, deck(fa, 6, False), da)
            jb = ex.submit(spice.run, deck(fb, 6, True), db, ["p_uw"])
            ja.result()
            power = jb.result()["p_uw"]
        raw = np.loadtxt(da / "wave.txt")
    except (spice.SimError, OSError, ValueError) as e:
        print(f"rx bench failed: {e}", file=sys.stderr)
        return 1
    t = raw[:, 0]
    w = {o: raw[:, 2 * k + 1] for k, o in enumerate(OUTS)}
    per = 1 / fa
    tmin = 0.2e-9 + 2 * per     # skip the first two cycles
    edges = {}
    for o in OUTS:
        r = crossings(t, w[o], vdd / 2, True)
        f = crossings(t, w[o], vdd / 2, False)
        edges[o] = (r[r > tmin - 0.3e-9], f[f > tmin - 0.3e-9])
    duty = {}
    try:
        ri, fi = edges["in"]
        n = 3
        if len(ri) < n + 1 or len(fi) < n + 1:
            raise ValueError("too few input edges")

        def after(x, t0):
            k = np.searchsorted(x, t0)
            if k >= len(x):
                raise ValueError("missing output edge")
            return x[k]
        rise_d, fall_d = {}, {}
        for o in ["o1", "o2", "o3", "o4"]:
            ro, fo = edges[o]
            rise_d[o] = np.array([after(ro, x) - x for x in ri[:n]])
            fall_d[o] = np.array([after(fo, x) - x for x in fi[:n]])
        # ob is inverted: its falling edge follows the input's rising edge
        rob, fob = edges["ob"]
        ob_rf = np.array([after(fob, x) - x for x in ri[:n]])
        ob_fr = np.array([after(rob, x) - x for x in fi[:n]])

        def duty_of(r, f):
            # high time over period, from each rising edge to the next falling and rising edge
            vals = []
            for x in r[:-1]:
                nf = f[f > x]
                nr = r[r > x]
                if len(nf) and len(nr):
                    vals.append((nf[0] - x) / (nr[0] - x))
            if not vals:
                raise ValueError("no duty cycle")
            return 100 * float(np.mean(vals[:n]))
        duty_in = duty_of(ri, fi)
        for o in ["o1", "o2", "o3", "o4"]:
            duty[o] = duty_of(*edges[o])
        duty_ob = 100 - duty_of(rob, fob)
    except ValueError as e:
        print(f"rx bench failed: {e}", file=sys.stderr)
        return 1
    delay = max(max(rise_d[o].mean(), fall_d[o].mean()) for o in rise_d)
    skew = max(np.ptp([rise_d[o].mean() for o in rise_d]), np.ptp([fall_d[o].mean() for o in fall_d]))
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"delay_rise_ps = {np.mean([rise_d[o].mean() for o in rise_d]) * 1e12:.2f}")
    print(f"delay_fall_ps = {np.mean([fall_d[o].mean() for o in fall_d]) * 1e12:.2f}")
    print(f"duty_shift_pct = {max(abs(duty[o] - duty_in) for o in duty):.3f}")
    print(f"skew_ps = {skew * 1e12:.3f}")
    print(f"ob_delay_ps = {max(ob_rf.mean(), ob_fr.mean()) * 1e12:.2f}")
    print(f"ob_duty_shift_pct = {abs(duty_ob - duty_in):.3f}")
    print(f"power_uw = {power:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
