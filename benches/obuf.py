#!/usr/bin/env python3
# ============================================================================
# obuf.py  output buffer behind a receiver driver, tap on the retimer's input
# ============================================================================
"""Command bench of the output buffer (ametap_obuf), schematic.

The buffer is driven as the clk0 copy is in the analog top: the pad source (rppd 50 ohm, 150 fF
pad, 60 ps edges), the receiver with its other drivers into unit-input loads and ob into the
divider, and its driver o4 into the buffer. The buffer drives eight kit flip-flop clock pins
(sg13g2_dfrbp_1 CLK, 2.970 fF each; its 50 fF of wire is inside the block) and its tap drives
the analog top's copy of the retimer's clock input. Two runs: 600 MHz and 500 MHz.

    delay = t50(out) - t50(in), rising and falling;  tap_delay = t50(tap falls) - t50(in rises)
    duty_shift = |duty(out) - duty(in)|, duty = high time / period, 600 MHz
    power = vdd x the buffer's own supply current, 500 MHz

Prints delay_ps (the worse edge), delay_rise_ps, delay_fall_ps, duty_shift_pct, tap_delay_ps
and power_uw; exits non-zero when a run or a crossing fails.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ametap import spice  # noqa: E402
from ametap.loopbench import SOURCE, read_wrdata  # noqa: E402
from ametap.wave import crossings  # noqa: E402
import retime as rb  # noqa: E402

T0_NS = 1.0
CYCLES = 8
SKIP = 3                      # cycles before the measured ones


def deck(corner, freq: float) -> str:
    per = 1e12 / freq
    stop = T0_NS + CYCLES * per / 1e3
    lines = [f"* output buffer bench, {freq / 1e6:.0f} MHz", spice.header(corner), spice.netlist(),
             ".option method=trap chgtol=1e-15", "Vdd vdd 0 {vdd}", "Vbuf vddb 0 {vdd}",
             SOURCE.format(vdd="{vdd}", t0=T0_NS, hi=f"{per / 2 - 60:.1f}", per=f"{per:.1f}"),
             "Xrx pad rx_u1 rx_us rx_pdck rx_clk0 rx_ckb vdd 0 ametap_rx",
             "* the receiver's other drivers each into one unit-input load (active and blocked NAND2)"]
    for o in ("rx_u1", "rx_us", "rx_pdck"):
        for tag, other in (("a", "vdd"), ("b", "0")):
            lines += [f"XL{o}{tag}p1 y{o}{tag} {o} vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2",
                      f"XL{o}{tag}p2 y{o}{tag} {other} vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2",
                      f"XL{o}{tag}n1 y{o}{tag} {o} z{o}{tag} 0 sg13_lv_nmos w=1.6u l=0.13u ng=2",
                      f"XL{o}{tag}n2 z{o}{tag} {other} 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=2"]
    lines += ["Xdiv rx_ckb clk_div vdd 0 ametap_div8", "Cl_div clk_div 0 3f",
              "Xob rx_clk0 clk0 tap vddb 0 ametap_obuf",
              f"Cl0 clk0 0 {rb.NPINS * rb.CPIN_FF:.2f}f   $ 8 flip-flop clock pins (the wire is in the buffer)",
              "Cwtap tap 0 2f   $ tap to the retimer's clock input (ametap_analog)",
              rb.clock_input_copy("tap"),
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {stop:.4f}n 0 5p",
              f"meas tran ibuf avg i(vbuf) from={T0_NS + SKIP * per / 1e3:.4f}n to={stop:.4f}n",
              "wrdata wave.txt v(rx_clk0) v(clk0) v(tap)", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(t, vin, vout, vtap, vdd: float, per: float, t_from: float) -> dict:
    """Delays, duty shift and tap delay from the waveforms (times in ps) after t_from."""
    h = vdd / 2
    ri, fi = (x[x > t_from] for x in (crossings(t, vin, h, True), crossings(t, vin, h, False)))
    ro, fo = crossings(t, vout, h, True), crossings(t, vout, h, False)
    tf = crossings(t, vtap, h, False)
    n = 3
    if len(ri) < n + 1 or len(fi) < n + 1:
        raise ValueError("too few input edges")

    def after(x, t0):
        k = np.searchsorted(x, t0)
        if k >= len(x) or x[k] - t0 > per:
            raise ValueError("an output edge is missing")
        return x[k]

    d_r = float(np.mean([after(ro, x) - x for x in ri[:n]]))
    d_f = float(np.mean([after(fo, x) - x for x in fi[:n]]))
    d_tap = float(np.mean([after(tf, x) - x for x in ri[:n]]))
    duty_in = float(np.mean([(fi[fi > x][0] - x) / per for x in ri[:n]]))
    duty_out = float(np.mean([(fo[fo > after(ro, x)][0] - after(ro, x)) / per for x in ri[:n]]))
    return {"delay_rise_ps": d_r, "delay_fall_ps": d_f, "delay_ps": max(d_r, d_f),
            "duty_shift_pct": abs(duty_out - duty_in) * 100, "tap_delay_ps": d_tap}


def main() -> int:
    ap = argparse.ArgumentParser(description="output buffer bench")
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = None if os.environ.get("SIGNOFF_HEADER") and not a.corner else (a.corner or spice.corner_name())
    name = corner or spice.corner_name()
    vdd = spice.vdd_of(corner)
    da, db = spice.workdir(f"obuf_{name}_600"), spice.workdir(f"obuf_{name}_500")
    wall, child = time.time(), os.times()
    try:
        with ThreadPoolExecutor(2) as ex:
            ja = ex.submit(spice.run, deck(corner, 600e6), da)
            jb = ex.submit(spice.run, deck(corner, 500e6), db, ["ibuf"])
            ja.result()
            power = -jb.result()["ibuf"] * vdd * 1e6
        t, v = read_wrdata(da / "wave.txt")
        per = 1e12 / 600e6
        fig = figures(t * 1e12, v["v(rx_clk0)"], v["v(clk0)"], v["v(tap)"], vdd, per,
                      T0_NS * 1e3 + SKIP * per)
    except (spice.SimError, ValueError, OSError) as e:
        print(f"obuf bench failed: {e}", file=sys.stderr)
        return 1
    done = os.times()
    cpu = (done.children_user - child.children_user + done.children_system - child.children_system) / 60
    print(f"# obuf bench, {spice.view()}, corner {name}, {spice.temp_of(corner):g} C; driven by the receiver's "
          "driver; load 8 clock pins, tap on the retimer's clock-input copy")
    for key in ("delay_ps", "delay_rise_ps", "delay_fall_ps", "duty_shift_pct", "tap_delay_ps"):
        print(f"{key} = {fig[key]:.3f}" if key == "duty_shift_pct" else f"{key} = {fig[key]:.2f}")
    print(f"power_uw = {power:.1f}")
    print(f"# {cpu:.2f} CPU minutes, {(time.time() - wall) / 60:.2f} minutes wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
