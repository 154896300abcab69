#!/usr/bin/env python3
# =============================================================================
# ripple_sweep.py  slave-path movement against supply-ripple frequency
# =============================================================================
"""The ripple bench (benches/ripple.py) over ripple frequencies, one corner (ss by default).

Each frequency runs one whole ripple period after the ripple bench's start-up, 20 mV pk-pk on
the pin ahead of the supply filter, against one ripple-free run:

    delay_pkpk_ps(f)  = max - min over that period of t(clk90 rises) - t(the same edge, no ripple)
    vdda_pkpk_mv(f)   = the ripple that reaches vdda

Below the filter's corner the path sees the ripple whole.
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ametap import slavepath, spice, supply  # noqa: E402
import ripple  # noqa: E402

SWEEP_MHZ = (1, 2, 5, 10, 20, 50, 100)
AT_ONCE = 4


def one(code, mhz: float, vdda: float, i_rest: float, vdda_ic: float, still: dict) -> dict:
    cycles = max(2, int(round(ripple.FREQ_MHZ / mhz)))
    folder = spice.workdir(f"ripple_sweep_{mhz:g}")
    text = ripple.deck(code, True, vdda, i_rest, ripple_mhz=mhz, measured=cycles, vdda_ic=vdda_ic)
    spice.run(text, folder)
    got = ripple.edges(folder, vdda)
    per = 1e6 / ripple.FREQ_MHZ
    start = ripple.T0_NS * 1e3 + ripple.SKIP * per
    m = slavepath.movement(got["rise"], still["rise"], per, start, cycles, ripple.PERIODIC_PS)
    return {"delay_pkpk_ps": float(np.ptp(m)), "vdda_pkpk_mv": got["vdda_pkpk"] * 1e3,
            "pin_pkpk_mv": got["supply_pkpk"] * 1e3}


def plot(rows: dict, corner: str, view: str, out: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = sorted(rows)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.semilogx(f, [rows[x]["delay_pkpk_ps"] for x in f], "o-", label="clk90 rising edge, pk-pk")
    ax.axhline(30, color="r", ls="--", lw=1, label="limit at 10 MHz, 30 ps")
    ax.set_xlabel("ripple frequency on the pin, MHz (20 mV pk-pk)")
    ax.set_ylabel("slave-path movement, ps pk-pk")
    ax.set_title(f"ametap slave path under supply ripple, {corner}, 500 MHz\n{view}", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out)


def main() -> int:
    ap = argparse.ArgumentParser(description="slave-path movement against ripple frequency")
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--png", type=Path, default=None, help="write the plot here")
    a = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = a.corner
    corner, vdd = a.corner, spice.vdd_of(a.corner)
    code, origin = slavepath.lock_code(corner, ripple.FREQ_MHZ, spice.workdir("ripple_sweep_lock"))
    vdda = slavepath.vdda(corner, ripple.FREQ_MHZ)
    filt = supply.filter_figures(spice.workdir("ripple_sweep_filter"))
    i_top = (vdd - vdda) / filt["r_ohm"]
    i_path = ripple.path_current(code, vdda, spice.workdir("ripple_sweep_path"))
    i_rest = i_top - i_path - filt["leak_ua"] * 1e-6
    c = filt["c_pf"] * 1e-12
    vdda_ic = vdda - i_path * ripple.T0_NS * 1e-9 / c if c > 0 else vdda
    off = spice.workdir("ripple_sweep_off")
    spice.run(ripple.deck(code, False, vdda, i_rest, vdda_ic=vdda_ic), off)
    still = ripple.edges(off, vdda)
    with ThreadPoolExecutor(AT_ONCE) as ex:
        jobs = {f: ex.submit(one, code, f, vdda, i_rest, vdda_ic, still) for f in SWEEP_MHZ}
        rows = {f: j.result() for f, j in jobs.items()}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ripple sweep, corner {corner}, {spice.temp_of(corner):g} C, {vdd:g} V at the pin, vdda "
          f"{vdda:.4f} V, {spice.view()}, 500 MHz; slave code {code} ({origin})")
    for f in SWEEP_MHZ:
        r = rows[f]
        print(f"# {f:5g} MHz  clk90 {r['delay_pkpk_ps']:6.2f} ps pk-pk  vdda {r['vdda_pkpk_mv']:6.2f} mV pk-pk")
        print(f"delay_pkpk_ps_{f:g}mhz = {r['delay_pkpk_ps']:.3f}")
        print(f"vdda_pkpk_mv_{f:g}mhz = {r['vdda_pkpk_mv']:.3f}")
    if a.png:
        plot(rows, corner, spice.view(), a.png)
        print(f"# plot: {a.png}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, OSError, ValueError, RuntimeError) as e:
        print(f"ripple sweep failed: {e}", file=sys.stderr)
        sys.exit(2)
