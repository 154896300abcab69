#!/usr/bin/env python3
# ============================================================================
# model.py  lock-time bench: fitted edge model with the RTL from reset
# ============================================================================
"""    lock_cycles_f = rising clk_div edges from the reset release to lock, at f MHz
    lock_cycles   = max over f in 400, 500 and 600 MHz of lock_cycles_f
    lock_c_500, lock_t_500 = the master code at lock, 500 MHz
    drop_f_mv     = the filter's drop on vdda at f MHz, from the analog top's current
    filter_area_mm2 = the filter's decoupling bank, the sum of its devices' W L m (schematic)
    filter_mim_mm2  = the filter's cap_cmim, the sum of its devices' W L m (schematic)
    d(c, t; v)    = d_m(c, t) + s(c, t) (v - v_m), the unit's table at a rate's drop v
Measured in this run (ametap/fit.py): the filter and the top's current, the unit's table d_m once
at the 500 MHz drop v_m and its supply sensitivity s from five codes at a second level, the
detector and the divider. A rate that does not lock, raises cal_fail, or locks away from one
period prints no figure and fails the bench, and so does a fit more than 0.5 ps (1 mV for the
drops) from the committed cases (tests/cases), compared where this run measured: the table at
v_m against the committed tables blended to v_m, and s dv at the five codes against the
committed tables' difference over their dv (fit.cases_drift).
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import fit, model, spice  # noqa: E402

RATES_MHZ = fit.RATES_MHZ


def worst(counts: dict) -> tuple[int, int]:
    """(rate, cycles) of the largest lock count; a rate with no count is an error."""
    missing = [r for r, n in counts.items() if n is None]
    if missing or not counts:
        raise ValueError(f"no lock count at {missing or 'any rate'} MHz")
    rate = max(counts, key=lambda r: counts[r])
    return rate, counts[rate]


def problems(table: model.Table, res: dict, period_ps: float) -> list[str]:
    """What is wrong with one rate's run from reset."""
    out = []
    if res["cal_fail"]:
        out.append("cal_fail raised")
    if not res["locked"]:
        return out + ["no lock"]
    code = res["lock_code"]
    if isinstance(code[0], list):
        out.append(f"lock inside the K walk at {code}")
        return out
    tol = table.lock_window(code)
    if abs(res["lock_error_ps"]) > tol:
        out.append(f"lock {res['lock_error_ps']:+.0f} ps from one period (window {tol:.0f} ps)")
    if res["worst_error_ps"] > period_ps / 4:
        out.append(f"line {res['worst_error_ps']:.0f} ps from one period after lock")
    return out


def rates(table: model.Table, low: model.Table, params: model.Params, folder: Path) -> tuple[dict, list]:
    """The RTL from reset at each rate on the table at its drop: each rate's lock count (None
    where it failed) and what went wrong, its figures printed."""
    counts, bad = {}, []
    for mhz in RATES_MHZ:
        period = 1e6 / mhz
        at = fit.at_rate(table, low, params, mhz)
        try:
            res = model.lock_search(at, params, period, seed=mhz, folder=folder / f"lock_{mhz}")
        except RuntimeError as e:
            raise RuntimeError(f"{mhz} MHz run failed: {e}") from e
        issues = problems(at, res, period)
        counts[mhz] = res["lock_cycles"] if not issues else None
        if not res["locked"] and all(x in ("no lock", "cal_fail raised") for x in issues):
            # Never locked (cal_fail holds the codes for good): the run's length is a lower bound
            # on the lock time, and the figure fails the row as the design does.
            counts[mhz] = model.LOCK_RUN_LIMIT
            print(f"# {mhz} MHz: no lock within the model's {model.LOCK_RUN_LIMIT} cycles ({', '.join(issues)})")
            print(f"lock_cycles_{mhz} = {model.LOCK_RUN_LIMIT}")
            continue
        bad += [f"{mhz} MHz: {x}" for x in issues]
        if res["locked"]:
            print(f"# {mhz} MHz: lock after {res['lock_cycles']} cycles at {res['lock_code']}, "
                  f"search code {res['search_code']}, dither {res['dither']}, "
                  f"K {res['trace'][-1][7]}")
        if not issues:
            print(f"lock_cycles_{mhz} = {res['lock_cycles']}")
        if mhz == 500 and res["locked"] and not issues:
            print(f"lock_c_500 = {res['lock_code'][0]}")
            print(f"lock_t_500 = {res['lock_code'][1]}")
    return counts, bad


def main() -> int:
    ap = argparse.ArgumentParser(description="lock time from reset, fitted edge model and RTL")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    a = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = a.corner
    wall = time.time()
    folder = spice.workdir("model")
    try:
        print(f"# model bench, corner {a.corner}, blocks {spice.view()}; RTL rtl/ametap_ctrl.sv on Icarus "
              f"inside the fitted edge model; run folder {folder}", flush=True)
        table, low, params, minutes = fit.fit(a.corner, folder / "fit")
    except (spice.SimError, ValueError) as e:
        print(f"model bench: block benches failed: {e}", file=sys.stderr)
        return 2
    got = minutes["_measured"]
    try:
        drift = fit.cases_drift(got["table"], got["drop_mv"], got["sens"]["codes"], params, a.corner)
    except ValueError as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 2
    print(f"table_drop_mv = {got['drop_mv']:.2f}")
    fit.print_sensitivity(got["sens"])
    print(f"cases_table_drift_ps = {drift['table_ps']:.3f}")
    print(f"cases_sens_drift_ps = {drift['sens_ps']:.3f}")
    print(f"cases_params_drift_ps = {drift['params_ps']:.3f}")
    print(f"cases_drop_drift_mv = {drift['drop_mv']:.3f}")
    sup = minutes["_supply"]
    for f in RATES_MHZ:
        print(f"drop_{f}_mv = {params.drop_at(f):.2f}")
    print(f"filter_area_mm2 = {sup['area_mm2']:.4g}")
    print(f"filter_mim_mm2 = {sup['mim_mm2']:.4g}")
    print(f"# filter {sup['r_ohm']:.2f} ohm, {sup['c_pf']:.0f} pF, |H(10 MHz)| {sup['h10']:.3f}; the top "
          f"draws {sup['i_top_ma']:.3f} mA at 500 MHz")
    if not fit.drift_ok(drift):
        print(f"model bench: this run's fit is off the committed tables under tests/cases (tolerance "
              f"{fit.CASES_TOL_PS} ps, {fit.DROP_TOL_MV} mV), which the duty, ripple, spread, loop and logic "
              f"benches read: write them again (python3 ametap/fit.py --corner {a.corner} --cases)",
              file=sys.stderr)
        print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")
        return 1
    print(f"# detector offset {params.offset_ps:+.2f} ps ({params.offset_source}), band "
          f"{params.band_ps:.1f} ps, resolve {params.resolve_ps:.0f} ps; divider cq "
          f"{params.cq_ps:.0f} ps; logic clock to output {params.logic_cq_ps:.0f} ps")
    try:
        counts, bad = rates(table, low, params, folder)
    except RuntimeError as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 2
    for line in bad:
        print(f"# fail {line}")
    if not bad:
        rate, n = worst(counts)
        print(f"lock_cycles = {n}")
        print(f"# worst rate {rate} MHz")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")
    return 1 if bad else 0


if __name__ == "__main__":
    code = main()
    print(f"cpu_minutes = {fit.cpu_minutes():.2f}")      # on every return, a failed one too
    sys.exit(code)
