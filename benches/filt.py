#!/usr/bin/env python3
# =============================================================================
# filt.py  supply filter: kit capacitance, leakage, response, drop
# =============================================================================
"""Bench of the supply filter (blocks/ametap_filt.sp) and the kit figures it is sized from.

    cap_ff_um2(corner)  = c_pf / gate area of the bank (the MOS gates and all the filter's MIM, over
                          the bank and beside it), each corner at its own supply and temperature
    leak_na_um2(corner) = the bank's gate leakage / area at 125 C, each corner's supply
    r_ohm, h_f          = the filter alone (ametap/supply.py), each corner
    drop_ff_600_mv      = r i_top at ff, 600 MHz: the analog top's current with every unit at the
                          committed model's 600 MHz lock code (by --drop; about 2 CPU minutes)

Budgets (architecture, supply filter): |H(10 MHz)| <= 0.75 at ss, drop <= 40 mV at ff 600 MHz,
bank <= 0.06 mm2.
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import slavepath, spice, supply  # noqa: E402

CORNERS = ("tt", "ss", "ff")
H_MAX_SS = 0.75
DROP_MAX_MV = 40.0
AREA_MAX_MM2 = 0.06


def main() -> int:
    ap = argparse.ArgumentParser(description="supply filter and the kit figures it is sized from")
    ap.add_argument("--drop", action="store_true", help="also the top's drop at ff, 600 MHz")
    a = ap.parse_args()
    base = spice.workdir("filt")
    fig = {}
    for c in CORNERS:
        f = supply.filter_figures(base / c, c)
        hot = supply.filter_figures(base / f"{c}_125C", c, temp=125)
        fig[c] = f
        print(f"# {c}: {spice.vdd_of(c):g} V, {spice.temp_of(c):g} C; r {f['r_ohm']:.2f} ohm, bank "
              f"{f['c_pf']:.1f} pF on {f['area_mm2']:.4f} mm2, leakage {hot['leak_ua']:.1f} uA at 125 C")
        print(f"cap_ff_um2_{c} = {f['c_pf'] / (f['area_mm2'] * 1e6) * 1e3:.3f}")
        print(f"leak_na_um2_{c} = {hot['leak_ua'] / (f['area_mm2'] * 1e6) * 1e3:.4f}")
        print(f"r_ohm_{c} = {f['r_ohm']:.3f}")
        for mhz in supply.SWEEP_MHZ:
            print(f"h{mhz}_{c} = {f[f'h{mhz}']:.4f}")
    print(f"area_mm2 = {fig['ss']['area_mm2']:.4f}")
    print(f"mim_mm2 = {fig['ss']['mim_mm2']:.4f}")
    ok = fig["ss"]["h10"] <= H_MAX_SS and fig["ss"]["area_mm2"] <= AREA_MAX_MM2
    if a.drop:
        os.environ["SIGNOFF_CORNER"] = "ff"
        code, origin = slavepath.lock_code("ff", 600.0, base / "ff_lock_600")
        top = supply.top_current(code, 1e3 / 600.0, fig["ff"]["c_pf"], base / "ff_top_600")
        drop = fig["ff"]["r_ohm"] * top["i_top_ma"]
        print(f"# ff 600 MHz: every unit at {code} ({origin}); the top draws {top['i_top_ma']:.3f} mA")
        print(f"i_top_ff_600_ma = {top['i_top_ma']:.4f}")
        print(f"drop_ff_600_mv = {drop:.2f}")
        ok = ok and drop <= DROP_MAX_MV
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"budget_ok = {int(ok)}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, OSError, ValueError) as e:
        print(f"filter bench failed: {e}", file=sys.stderr)
        sys.exit(2)
