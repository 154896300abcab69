#!/usr/bin/env python3
# ============================================================================
# fit.py  model parameters from the unit, detector and divider benches
# ============================================================================
"""The edge model's parameters at one corner, each from a bench run here and now.

    table         d_rise(c, t), d_fall(c, t) on the model's grid    unit bench (delay_table), the
                  at the pin's supply, and table_low dv below it    units on their own supply
    drop_mv(f)    r i_top(f), the filter's drop on vdda at f:        filter alone (ametap/supply.py),
                  i_top(f) = i_lk + (i_top(500) - i_lk) f / 500      the analog top's current at
                  with i_lk the filter's leakage; the top's          500 MHz with every unit at the
                  charge per cycle is taken as the same at 400       search's code (on the table at
                  and 600 MHz, where the lock code's coarse          that drop, see drops())
                  elements change it by a few %
    offset_ps     s0(8), the detector's balance skew with the loop's   pd bench, loop_offset_t0_ps
                  edges at U4's fine code 8: (s0(0) + s0(16)) / 2            and loop_offset_t16_ps
    offset_slope_ps  (s0(16) - s0(0)) / 16, per fine code of U4
    band_ps       b, the span about the balance in which the       pd bench, loop_band_ps
                  loop-edge search saw no decision (both histories, the
                  wider of U4's fine codes 0 and 16)
    resolve_ps    later edge to up settled                          pd bench, resolve_ps
    cq_ps         ckb edge to clk_div                               div8 bench, cq_ps
    logic_cq_ps   clk_div edge to a code pin                        kit Liberty (model.LOGIC_CQ_PS)
    obuf_pair_ps  clk90 buffer less clk0 buffer                     0: identical buffers, drivers
                                                                    and loads in the schematic

The detector and divider benches run at the pin's supply. The offset is the nominal one, as in the transistor loop the model is compared with, taken with
PD.ck from the receiver's driver and PD.d from a unit at (0, 0) and (0, 16) through U4's wire: the
fine stage sets PD.d's edge, so the balance moves with U4's fine code where the pd bench's own
symmetric drivers give none. The pd bench's seeded mismatch samples are not run here
(benches/pd.py gives their sigma, 24 seeds).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import model, spice, supply, unitbench  # noqa: E402

ROOT = spice.ROOT
NGSPICE_AT_ONCE = 2
PD_SAMPLES = 0            # the model takes the nominal offset
SUPPLY_DV = 0.035         # the lower table's supply below the pin, V: just above the largest drop
RATES_MHZ = (400, 500, 600)


# ----------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(text: str) -> dict:
    """Every 'name = number' line of a bench's output."""
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run_bench(script: str, folder: Path, need: list[str], corner: str,
              args: tuple = ()) -> tuple[dict, str, int]:
    """Run benches/<script> at the corner in a folder of its own; its figures, output and exit.

    Exit 0 or 1 (a budget of the block missed, figures still measured) pass when every needed
    figure is printed and finite; any other exit, or a missing figure, raises SimError."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    p = subprocess.run([sys.executable, str(ROOT / "benches" / script), "--corner", corner, *args],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=4 * 3600)
    (folder / "bench.log").write_text(p.stdout + "\n" + p.stderr)
    fig = figures(p.stdout)
    missing = [n for n in need if n not in fig or fig[n] != fig[n] or abs(fig[n]) == float("inf")]
    if p.returncode not in (0, 1) or missing:
        raise spice.SimError(f"{script} at {corner}: exit {p.returncode}, missing {missing}: "
                             f"{spice.tail(p.stdout + p.stderr)}")
    return fig, p.stdout, p.returncode


def unit_table(folder: Path, n_coarse: int, drop: float = 0.0) -> model.Table:
    """The unit bench's delay table on the model's grid at this corner, drop volts below the pin."""
    parts = unitbench.PARTS
    unitbench.PARTS = min(parts, NGSPICE_AT_ONCE)
    try:
        pts = unitbench.delay_table(model.grid(n_coarse), folder, drop=drop)
    finally:
        unitbench.PARTS = parts
    return model.Table(pts, source=f"unit bench delay_table, corner {spice.corner_name()}, {spice.view()}, "
                                   f"{drop * 1e3:.0f} mV below the pin")


def nearest_period(table: model.Table, period_ps: float) -> tuple[int, int]:
    """The code the logic's search comes to, rising edges: the last coarse code whose line at
    t = 0 is no longer than one period (the one above it when its fine range falls short), at
    the fine code nearest one period there."""
    early = [c for c in range(table.n_coarse) if model.UNITS * table.rise(c, 0) <= period_ps]
    c = early[-1] if early else 0
    if c + 1 < table.n_coarse and model.UNITS * table.rise(c, model.NF) < period_ps:
        c += 1
    return c, min(range(model.NF + 1), key=lambda t: abs(model.UNITS * table.rise(c, t) - period_ps))


def drops(table: model.Table, low: model.Table, folder: Path, corner: str) -> dict:
    """The filter's figures, the top's current at 500 MHz and the drop at each rate (module
    equations). The units sit at the search's code on the table half way to the lower supply's
    (a start only); where the table at the measured drop puts the search on another coarse code,
    whose elements draw more or less, the current is taken again there."""
    filt = supply.filter_figures(folder / "filter", corner)
    code = nearest_period(table.blend(low, 0.5), 2000.0)
    top = supply.top_current(code, 2.0, filt["c_pf"], folder / "top_500")
    again = nearest_period(table.blend(low, filt["r_ohm"] * top["i_top_ma"] / (SUPPLY_DV * 1e3)), 2000.0)
    if again[0] != code[0]:
        code = again
        top = supply.top_current(code, 2.0, filt["c_pf"], folder / "top_500_again")
    i_lk = filt["leak_ua"] * 1e-3
    out = {"r_ohm": filt["r_ohm"], "c_pf": filt["c_pf"], "h10": filt["h10"], "leak_ua": filt["leak_ua"],
           "area_mm2": filt["area_mm2"], "top_code": code, **top}
    out["drop_mv"] = {str(f): filt["r_ohm"] * (i_lk + (top["i_top_ma"] - i_lk) * f / 500.0)
                      for f in RATES_MHZ}
    return out


def at_rate(table: model.Table, low: model.Table, params: model.Params, mhz: float) -> model.Table:
    """The unit's table on vdda at a rate: blended between the two supply levels by its drop."""
    if not params.supply_dv_mv:
        return table
    return table.blend(low, params.drop_at(mhz) / params.supply_dv_mv)


def detector(folder: Path, corner: str) -> dict:
    fig, out, rc = run_bench("pd.py", folder, ["loop_offset_t0_ps", "loop_offset_t16_ps", "loop_band_ps",
                                               "resolve_ps"],
                             corner, args=("--samples", str(PD_SAMPLES), "--loop-edges"))
    s0, s16 = fig["loop_offset_t0_ps"], fig["loop_offset_t16_ps"]
    return dict(offset_ps=(s0 + s16) / 2, offset_slope_ps=(s16 - s0) / 16,
                resolve_ps=fig["resolve_ps"], band_ps=fig["loop_band_ps"],
                offset_sigma_ps=fig.get("offset_sigma_ps"), exit=rc,
                budget_ok=fig.get("budget_ok"))


def divider(folder: Path, corner: str) -> dict:
    # the corner's own temperature and 500 MHz only: the model runs there, and takes clock to q
    fig, out, rc = run_bench("div8.py", folder, ["cq_ps"], corner,
                             args=("--temp", f"{spice.temp_of(corner):g}", "--rate", "500"))
    return dict(cq_ps=fig["cq_ps"], exit=rc)


def fit(corner: str, folder: Path) -> tuple[model.Table, model.Table, model.Params, dict]:
    """Run the benches at the corner (signoff's header and cells when it runs us): the unit's
    tables at the pin and SUPPLY_DV below it, the parameters, and the filter's figures."""
    if corner not in model.LOGIC_CQ_PS:
        raise ValueError(f"corner {corner!r} has no logic clock-to-output figure")
    folder.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    table = unit_table(folder / "unit", unitbench.N_C)
    low = unit_table(folder / "unit_low", unitbench.N_C, drop=SUPPLY_DV)
    t1 = time.time()
    pd = detector(folder / "pd", corner)
    t2 = time.time()
    dv = divider(folder / "div8", corner)
    t3 = time.time()
    sup = drops(table, low, folder / "supply", corner)
    t4 = time.time()
    params = model.Params(
        offset_ps=pd["offset_ps"], offset_slope_ps=pd["offset_slope_ps"],
        band_ps=pd["band_ps"], resolve_ps=pd["resolve_ps"],
        cq_ps=dv["cq_ps"], logic_cq_ps=model.LOGIC_CQ_PS[corner], obuf_pair_ps=0.0,
        supply_dv_mv=SUPPLY_DV * 1e3, drop_mv=sup["drop_mv"], filter_r_ohm=sup["r_ohm"],
        filter_c_pf=sup["c_pf"],
        corner=corner, offset_source="nominal",
        origin=dict(table="unit bench delay_table on the model's grid, at the pin and "
                          f"{SUPPLY_DV * 1e3:.0f} mV below it",
                    detector=f"pd bench (exit {pd['exit']}, budget_ok {pd['budget_ok']}), "
                             f"nominal, the loop's edges at U4's fine codes 0 and 16, no mismatch samples",
                    divider=f"div8 bench (exit {dv['exit']})",
                    logic_cq="kit Liberty, sg13g2_dfrbp_1 CLK to Q",
                    obuf_pair="identical buffers, drivers and loads in the schematic",
                    drop=f"filter r {sup['r_ohm']:.2f} ohm, leakage {sup['leak_ua']:.1f} uA; the analog "
                         f"top's current {sup['i_top_ma']:.4f} mA at 500 MHz, every unit at "
                         f"{tuple(sup['top_code'])}"))
    minutes = dict(unit_wall_min=(t1 - t0) / 60, pd_wall_min=(t2 - t1) / 60,
                   div8_wall_min=(t3 - t2) / 60, supply_wall_min=(t4 - t3) / 60)
    (folder / "params.json").write_text(json.dumps(params.to_json(), indent=1) + "\n")
    (folder / "supply.json").write_text(json.dumps(sup, indent=1) + "\n")
    for t, name in ((table, "table.csv"), (low, "table_low.csv")):
        t.to_csv(folder / name, f"{t.source}, run folder {folder / 'unit'}")
    return table, low, params, {**minutes, "_supply": sup}


def cpu_minutes() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


# ----------------------------------------------------------------------------
# committed tables (tests/cases)
# ----------------------------------------------------------------------------
# The duty, ripple, spread and logic benches read the committed tables; a fit of this run
# that moved further than this from them fails the model bench.
CASES_TOL_PS = 0.5
PARAMS_PS = ("offset_ps", "offset_slope_ps", "band_ps", "resolve_ps", "cq_ps", "logic_cq_ps", "obuf_pair_ps")


DROP_TOL_MV = 1.0


def read_tables(corner: str) -> tuple[model.Table, model.Table, model.Params]:
    """The committed tables (the pin's and the lower supply's) and parameters of the corner's
    process."""
    process = spice.CORNERS[corner]["process"]
    cases = ROOT / "tests" / "cases"
    paths = [cases / f"model_table_{process}.csv", cases / f"model_table_{process}_low.csv",
             cases / f"model_params_{process}.json"]
    for p in paths:
        if not p.is_file():
            raise ValueError(f"no committed {p.name} for corner {corner}")
    return (model.Table.from_csv(paths[0]), model.Table.from_csv(paths[1]),
            model.Params.from_json(json.loads(paths[2].read_text())))


def read_cases(corner: str, mhz: float = 500.0) -> tuple[model.Table, model.Params]:
    """The committed table on vdda at a rate, and the parameters, of the corner's process."""
    table, low, params = read_tables(corner)
    return at_rate(table, low, params, mhz), params


def cases_drift(table: model.Table, low: model.Table, params: model.Params, corner: str) -> dict:
    """Largest difference of this run's tables (ps), parameters (ps) and drops (mV) from the
    committed ones."""
    ct, cl, cp = read_tables(corner)
    out = {}
    for name, mine, theirs in (("table_ps", table, ct), ("table_low_ps", low, cl)):
        if set(theirs.points) != set(mine.points):
            raise ValueError(f"the committed table of {corner} is on another grid")
        out[name] = max(max(abs(theirs.points[k][0] - x[0]), abs(theirs.points[k][1] - x[1]))
                        for k, x in mine.points.items())
    out["params_ps"] = max(abs(getattr(cp, k) - getattr(params, k)) for k in PARAMS_PS)
    if set(cp.drop_mv) != set(params.drop_mv):
        raise ValueError(f"the committed parameters of {corner} have drops at {sorted(cp.drop_mv)}")
    out["drop_mv"] = max(abs(cp.drop_mv[k] - params.drop_mv[k]) for k in params.drop_mv)
    return out


def drift_ok(drift: dict) -> bool:
    return max(drift["table_ps"], drift["table_low_ps"], drift["params_ps"]) <= CASES_TOL_PS \
        and drift["drop_mv"] <= DROP_TOL_MV


def write_cases(table: model.Table, low: model.Table, params: model.Params, corner: str, run: str) -> None:
    """The logic bench's inputs: tests/cases/model_table_<corner>.csv, model_table_<corner>_low.csv
    and model_params_<corner>.json."""
    cases = ROOT / "tests" / "cases"
    for t, name, level in ((table, f"model_table_{corner}.csv", "at the pin"),
                           (low, f"model_table_{corner}_low.csv", f"{params.supply_dv_mv:.0f} mV below the pin")):
        t.to_csv(cases / name, f"generated by ametap/fit.py --corner {corner} --cases: unit bench delay_table "
                               f"{level}, {spice.view()}, {run}")
    data = {"generated_by": f"ametap/fit.py --corner {corner} --cases: {run}"}
    data.update(params.to_json())
    (cases / f"model_params_{corner}.json").write_text(json.dumps(data, indent=1) + "\n")


def main() -> int:
    ap = argparse.ArgumentParser(description="model parameters from the unit, pd, div8 and filter benches")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--cases", action="store_true",
                    help="also write the logic bench's tables and parameters into tests/cases")
    a = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = a.corner
    folder = spice.workdir("fit")
    try:
        print(f"# model fit, corner {a.corner}, {spice.view()}, run folder {folder}", flush=True)
        table, low, params, minutes = fit(a.corner, folder)
    except (spice.SimError, ValueError) as e:
        print(f"fit failed: {e}", file=sys.stderr)
        return 2
    sup = minutes.pop("_supply")
    for k, v in params.to_json().items():
        if isinstance(v, (int, float)):
            print(f"{k} = {v:g}")
    for f, d in params.drop_mv.items():
        print(f"drop_{f}_mv = {d:.2f}")
    for k in ("r_ohm", "c_pf", "h10", "leak_ua", "area_mm2", "i_top_ma", "i_pin_ma", "dv_mv"):
        print(f"filter_{k} = {sup[k]:.4g}")
    print(f"# offset source: {params.offset_source}; {params.origin['detector']}")
    rows = table.rows
    print(f"# table: {table.n_coarse} coarse codes, every fine code at c = {rows}")
    print(f"d_min_ps = {max(table.rise(0, 0), table.fall(0, 0)):.1f}")
    print(f"d_max_ps = {min(table.rise(table.n_coarse - 1, 16), table.fall(table.n_coarse - 1, 16)):.1f}")
    for k, v in minutes.items():
        print(f"{k} = {v:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if a.cases:
        where = f" in {folder.relative_to(ROOT)}" if folder.is_relative_to(ROOT) else ""
        write_cases(table, low, params, a.corner, f"run of {time.strftime('%Y-%m-%d')}{where}")
        print(f"# wrote tests/cases/model_table_{a.corner}.csv, model_table_{a.corner}_low.csv and "
              f"model_params_{a.corner}.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
