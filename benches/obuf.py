#!/usr/bin/env python3
"""Output buffer bench (ametap_obuf), schematic.

Drive: a 60 ps source into a unit-input-size inverter, then a unit-like output inverter
(nmos 2u, pmos 4.4u, as the receiver's drivers) with 15 fF of wire, into the buffer's input.
Load: the buffer's own 50 fF wire (inside the block) + 8 kit flip-flop clock pins, 8 x 2.970 fF
(sg13g2_dfrbp_1 CLK rise_capacitance, sg13g2_stdcell typ 1.20 V 25 C Liberty), placed here.
Run A: 600 MHz -> delay_ps (in to out at vdd/2, worse of rise and fall), duty_shift_pct
(|duty(out) - duty(in)|). Run B: 500 MHz -> power_uw (the buffer's own supply).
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

TEDGE = 60e-12
CPIN = 2.970e-15          # sg13g2_dfrbp_1 CLK rise_capacitance, typ 1.20 V 25 C Liberty
NPINS = 8


def deck(freq: float, cycles: int, power: bool) -> str:
    per = 1.0 / freq
    pw = per / 2 - TEDGE
    t0 = 0.2e-9
    stop = t0 + cycles * per
    s = spice.header() + spice.netlist(parents=False) + f"""
* output buffer bench at {freq/1e6:.0f} MHz
Vbuf vddb 0 {{vdd}}
Vdr vddd 0 {{vdd}}
Vsrc src 0 pulse(0 {{vdd}} {t0} {TEDGE} {TEDGE} {pw} {per})
XD1P d1 src vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1   ; unit-input-size inverter
XD1N d1 src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XD2P in d1 vddd vddd sg13_lv_pmos w=4.4u l=0.13u ng=2  ; unit-like output inverter
XD2N in d1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Cwin in 0 15f                                          ; its wire, as the receiver's Cw
Xb in out vddb 0 ametap_obuf
Cpins out 0 {NPINS * CPIN:.4e}                          ; 8 flip-flop clock pins (Liberty)
.option chgtol=1e-15 method=trap
.control
tran 2p {stop:.4e} 0 2p
"""
    if power:
        m0, m1 = t0 + 2 * per, t0 + (cycles - 1) * per
        s += f"meas tran ib avg i(vbuf) from={m0:.4e} to={m1:.4e}\n"
        s += f"let p_uw = -ib * 1e6 * {spice.vdd_of()}\nprint p_uw\n"
    else:
        s += "wrdata wave.txt v(in) v(out)\n"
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
    da, db = spice.workdir("obuf_600"), spice.workdir("obuf_500")
    try:
        with ThreadPoolExecutor(2) as ex:
            ja = ex.submit(spice.run, deck(fa, 6, False), da)
            jb = ex.submit(spice.run, deck(fb, 6, True), db, ["p_uw"])
            ja.result()
            power = jb.result()["p_uw"]
        raw = np.loadtxt(da / "wave.txt")
        t, vin, vout = raw[:, 0], raw[:, 1], raw[:, 3]
        tmin = 0.2e-9 + 2 / fa
        ri, fi = (x[x > tmin] for x in (crossings(t, vin, vdd / 2, True),
                                        crossings(t, vin, vdd / 2, False)))
        ro, fo = crossings(t, vout, vdd / 2, True), crossings(t, vout, vdd / 2, False)
        n = 3
        if len(ri) < n + 1 or len(fi) < n + 1:
            raise ValueError("too few input edges")

        def after(x, t0):
            k = np.searchsorted(x, t0)
            if k >= len(x):
                raise ValueError("missing output edge")
            return x[k]

        def duty_of(r, f):
            vals = [(f[f > x][0] - x) / (r[r > x][0] - x) for x in r[:-1]
                    if len(f[f > x]) and len(r[r > x])]
            if len(vals) < n:
                raise ValueError("no duty cycle")
            return 100 * float(np.mean(vals[:n]))
        d_r = np.mean([after(ro, x) - x for x in ri[:n]])
        d_f = np.mean([after(fo, x) - x for x in fi[:n]])
        duty_in = duty_of(ri, fi)
        duty_out = duty_of(ro[ro > ri[0]], fo[fo > ri[0]])
    except (spice.SimError, OSError, ValueError, IndexError) as e:
        print(f"obuf bench failed: {e}", file=sys.stderr)
        return 1
    print(f"delay_ps = {max(d_r, d_f) * 1e12:.2f}")
    print(f"delay_rise_ps = {d_r * 1e12:.2f}")
    print(f"delay_fall_ps = {d_f * 1e12:.2f}")
    print(f"duty_shift_pct = {abs(duty_out - duty_in):.3f}")
    print(f"power_uw = {power:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
