#!/usr/bin/env python3
"""ngspice speed on the kit: cost of one transistor at one time point, from an inverter chain.

The loop's run time scales with transistors x time points; this bench measures the factor on this
machine, for doc/loop-runtime.md. 200 inverters (400 sg13_lv transistors) at the corner, a 500 MHz
edge train for 10 ns, trap, chgtol=1e-15, a 10 ps print step (the settings of the loop's reference run).
Prints us_per_device_point, points, seconds.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice  # noqa: E402

N = 200


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    a = ap.parse_args()
    os.environ.setdefault("SIGNOFF_CORNER", a.corner)
    lines = ["* ngspice speed: inverter chain", spice.header(a.corner),
             ".option method=trap chgtol=1e-15", "Vdd vdd 0 {vdd}",
             "Vin n0 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)"]
    for i in range(N):
        lines.append(f"Xp{i} n{i+1} n{i} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1")
        lines.append(f"Xn{i} n{i+1} n{i} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1")
    lines.append(".control\ntran 10p 10n\nlet npts = length(time)\nprint npts\n"
                 "meas tran tpd trig v(n0) val=0.6 rise=2 targ v(n100) val=0.6 rise=2\n.endc\n.end\n")
    t0 = time.time()
    r = spice.run("\n".join(lines), spice.workdir("speed"), expect=["npts", "tpd"])
    sec = time.time() - t0
    us = sec / (r["npts"] * 2 * N) * 1e6
    print(f"us_per_device_point = {us:.2f}")
    print(f"points = {int(r['npts'])}")
    print(f"seconds = {sec:.1f}")
    print(f"chain_delay_per_stage_ps = {r['tpd'] / 100 * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
