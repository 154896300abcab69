#!/usr/bin/env python3
# ============================================================================
# fit.py  model parameters from the unit, detector and divider benches
# ============================================================================
"""The edge model's parameters at one corner, each from a bench run here and now.

The filter's drop first (ametap/supply.py), the analog top's current at the search's code:

    drop_mv(f)    = r (i_lk + (i_top - i_lk) f / 500)         r, i_lk: the filter alone;
                                                              i_lk its leakage
    i_top         the analog top's mean current at 500 MHz, every unit at the code the logic's
                  search comes to (nearest_period) on the committed table at its own 500 MHz
                  drop; taken again where the table measured below puts the search on another
                  coarse code. The top's charge per cycle is taken as the same at 400 and
                  600 MHz, where the lock code's coarse elements change it by a few %.

Then the unit, on its own supply v below the pin (unit bench, delay_table on the model's grid):

    d_m(c, t)     = d(c, t; v_m),  v_m = drop_mv(500) of the first current: one table
    s_e(k)        = (d_e(k; v_m + dv_s) - d_m,e(k)) / dv_s,  dv_s = SENS_DV, at each of the five
                    codes k of sens_codes, each a short run on the slot that leads to k in the
                    table's own run (unitbench.delays_as_in_table), so that its edges are timed
                    as the table's
    s_e(c, t)     = s_e(k) + (s_e(k') - s_e(k)) (d - d_m,e(k)) / (d_m,e(k') - d_m,e(k)),
                    d = d_m,e(c, t), k and k' the codes whose delays on edge e bracket d
    d(c, t; v)    = d_m(c, t) + s(c, t) (v - v_m)             the table at a rate's drop v

The committed cases (tests/cases, --cases) hold d(c, t; 0) and d(c, t; dv), dv = SUPPLY_DV: that
line at the pin and 35 mV below it, not measurements there; model.Table.blend between them with
w = v / dv gives d(c, t; v) exactly.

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
(benches/pd.py gives their sigma, 24 seeds). One ngspice process runs at a time.
"""
from __future__ import annotations

import argparse
import json
import math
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
NGSPICE_AT_ONCE = 1
PD_SAMPLES = 0            # the model takes the nominal offset
SUPPLY_DV = 0.035         # the case files' lower level below the pin, V: about the largest drop
SENS_DV = 0.010           # the sensitivity's level below the table's, V: past the 600 MHz drop
                          # (4.3 to 5.7 mV past the 500 MHz one in the committed fits)
TABLE_MHZ = 500           # the rate whose drop the table is measured at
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


def table_parts() -> int:
    """ngspice runs of one table: the unit bench's, no more than NGSPICE_AT_ONCE."""
    return max(1, min(unitbench.PARTS, NGSPICE_AT_ONCE))


def unit_table(folder: Path, n_coarse: int, drop: float = 0.0) -> model.Table:
    """The unit bench's delay table on the model's grid at this corner, drop volts below the pin."""
    parts = unitbench.PARTS
    unitbench.PARTS = table_parts()
    try:
        pts = unitbench.delay_table(model.grid(n_coarse), folder, drop=drop)
    finally:
        unitbench.PARTS = parts
    return model.Table(pts, source=f"unit bench delay_table, corner {spice.corner_name()}, {spice.view()}, "
                                   f"{drop * 1e3:.2f} mV below the pin")


def nearest_period(table: model.Table, period_ps: float) -> tuple[int, int]:
    """The code the logic's search comes to, rising edges: the last coarse code whose line at
    t = 0 is no longer than one period (the one above it when its fine range falls short), at
    the fine code nearest one period there."""
    early = [c for c in range(table.n_coarse) if model.UNITS * table.rise(c, 0) <= period_ps]
    c = early[-1] if early else 0
    if c + 1 < table.n_coarse and model.UNITS * table.rise(c, model.NF) < period_ps:
        c += 1
    return c, min(range(model.NF + 1), key=lambda t: abs(model.UNITS * table.rise(c, t) - period_ps))


# ----------------------------------------------------------------------------
# the filter's drop
# ----------------------------------------------------------------------------
def drop_mv(filt: dict, i_top_ma: float) -> dict:
    """drop_mv(f) by rate (module equations), mV."""
    i_lk = filt["leak_ua"] * 1e-3
    return {str(f): filt["r_ohm"] * (i_lk + (i_top_ma - i_lk) * f / TABLE_MHZ) for f in RATES_MHZ}


def start_code(corner: str) -> tuple[int, int]:
    """The search's code on the committed table at its own 500 MHz drop: where the top's
    current is first taken."""
    table, _ = read_cases(corner, TABLE_MHZ)
    return nearest_period(table, 1e6 / TABLE_MHZ)


def top_at(code: tuple[int, int], filt: dict, folder: Path) -> dict:
    """The analog top's current at 500 MHz, every unit at code."""
    return {"top_code": list(code), **supply.top_current(code, 1e3 / TABLE_MHZ, filt["c_pf"], folder)}


# ----------------------------------------------------------------------------
# the unit's supply sensitivity
# ----------------------------------------------------------------------------
def sens_codes(n_coarse: int) -> tuple[tuple[int, int], ...]:
    """Both ends of the fine range at both ends of the coarse range, and the middle of the
    fine row: five codes spread over the table's delays."""
    mid = n_coarse // 2
    return ((0, 0), (0, model.NF), (mid, model.NF // 2), (n_coarse - 1, 0), (n_coarse - 1, model.NF))


def sensitivity(table: model.Table, upper: dict, dv_mv: float) -> dict:
    """s_e(k) at each code k of upper, its delays dv_mv below the table's level (module
    equations): codes (k -> (s_rise, s_fall), ps/mV), and for each edge the knots (d_m,e(k),
    s_e(k)) in order of delay. A code off the table's grid, a delay that is not a positive
    number, a lower supply that does not slow the unit, or fewer than two codes of distinct
    delay on an edge is an error."""
    if not (isinstance(dv_mv, (int, float)) and math.isfinite(dv_mv) and dv_mv > 0):
        raise ValueError(f"the sensitivity's second level must lie below the table's, not {dv_mv!r} mV")
    codes = {}
    for k, d in upper.items():
        k = tuple(k)
        if k not in table.points:
            raise ValueError(f"code {k} of the second level is not on the table's grid")
        if len(d) != 2 or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in d):
            raise ValueError(f"code {k}: not a pair of positive delays at the second level: {d!r}")
        s = tuple((d[e] - table.points[k][e]) / dv_mv for e in (0, 1))
        if not all(x > 0 for x in s):
            raise ValueError(f"code {k}: the lower supply did not slow the unit ({s[0]:+.4f}, "
                             f"{s[1]:+.4f} ps/mV)")
        codes[k] = s
    knots = []
    for e in (0, 1):
        pts = sorted((table.points[k][e], codes[k][e]) for k in codes)
        if len(pts) < 2 or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
            raise ValueError(f"the sensitivity needs codes of distinct delay, got {sorted(codes)}")
        knots.append(tuple(pts))
    return {"codes": codes, "knots": tuple(knots)}


def slope(sens: dict, e: int, d: float) -> float:
    """s_e at a delay d: linear in d between the two knots about it (the end segment's line
    beyond the first or last)."""
    pts = sens["knots"][e]
    j = next((j for j in range(1, len(pts) - 1) if d < pts[j][0]), len(pts) - 1)
    (d0, s0), (d1, s1) = pts[j - 1], pts[j]
    return s0 + (s1 - s0) * (d - d0) / (d1 - d0)


def moved(table: model.Table, sens: dict, dv_mv: float, source: str = "") -> model.Table:
    """The table dv_mv further below the pin: d_e + s_e(d_e) dv at every point."""
    pts = {k: tuple(d[e] + slope(sens, e, d[e]) * dv_mv for e in (0, 1)) for k, d in table.points.items()}
    return model.Table(pts, source=source)


def at_rate(table: model.Table, low: model.Table, params: model.Params, mhz: float) -> model.Table:
    """The unit's table on vdda at a rate: blended between the two supply levels by its drop."""
    if not params.supply_dv_mv:
        return table
    return table.blend(low, params.drop_at(mhz) / params.supply_dv_mv)


# ----------------------------------------------------------------------------
# detector and divider
# ----------------------------------------------------------------------------
def detector(folder: Path, corner: str) -> dict:
    fig, out, rc = run_bench("pd.py", folder, ["loop_offset_t0_ps", "loop_offset_t16_ps", "loop_band_ps",
                                               "resolve_ps"],
                             corner, args=("--samples", str(PD_SAMPLES), "--loop-edges",
                                           "--jobs", str(NGSPICE_AT_ONCE)))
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


# ----------------------------------------------------------------------------
# the fit
# ----------------------------------------------------------------------------
def fit(corner: str, folder: Path) -> tuple[model.Table, model.Table, model.Params, dict]:
    """Run the benches at the corner (signoff's header and cells when it runs us): the unit's
    line at the pin and SUPPLY_DV below it, the parameters, and what was measured (the filter's
    figures under '_supply'; the table at its drop, that drop and the sensitivity under
    '_measured')."""
    if corner not in model.LOGIC_CQ_PS:
        raise ValueError(f"corner {corner!r} has no logic clock-to-output figure")
    folder.mkdir(parents=True, exist_ok=True)
    n_coarse = unitbench.N_C
    t0 = time.time()
    filt = supply.filter_figures(folder / "supply" / "filter", corner)
    top = top_at(start_code(corner), filt, folder / "supply" / "top_500")
    v_m = drop_mv(filt, top["i_top_ma"])[str(TABLE_MHZ)]
    t1 = time.time()
    table = unit_table(folder / "unit", n_coarse, drop=v_m / 1e3)
    upper = unitbench.delays_as_in_table(model.grid(n_coarse), sens_codes(n_coarse), folder / "unit_sens",
                                         drop=v_m / 1e3 + SENS_DV, parts=table_parts())
    sens = sensitivity(table, upper, SENS_DV * 1e3)
    t2 = time.time()
    again = nearest_period(table, 1e6 / TABLE_MHZ)
    if again[0] != top["top_code"][0]:
        top = top_at(again, filt, folder / "supply" / "top_500_again")
    drops = drop_mv(filt, top["i_top_ma"])
    t3 = time.time()
    pd = detector(folder / "pd", corner)
    t4 = time.time()
    dv = divider(folder / "div8", corner)
    t5 = time.time()
    sup = {k: filt[k] for k in ("r_ohm", "c_pf", "h10", "leak_ua", "area_mm2", "mim_mm2")}
    sup.update(top, drop_mv=drops)
    how = (f"the unit bench's delay_table {v_m:.2f} mV below the pin, moved along the supply sensitivity "
           f"of codes {', '.join(f'({c}, {t})' for c, t in sens_codes(n_coarse))} measured "
           f"{SENS_DV * 1e3:g} mV lower")
    pin = moved(table, sens, -v_m, f"{table.source}; at the pin: {how}")
    low = moved(table, sens, SUPPLY_DV * 1e3 - v_m, f"{table.source}; {SUPPLY_DV * 1e3:.0f} mV below the pin: {how}")
    params = model.Params(
        offset_ps=pd["offset_ps"], offset_slope_ps=pd["offset_slope_ps"],
        band_ps=pd["band_ps"], resolve_ps=pd["resolve_ps"],
        cq_ps=dv["cq_ps"], logic_cq_ps=model.LOGIC_CQ_PS[corner], obuf_pair_ps=0.0,
        supply_dv_mv=SUPPLY_DV * 1e3, drop_mv=drops, filter_r_ohm=sup["r_ohm"],
        filter_c_pf=sup["c_pf"],
        corner=corner, offset_source="nominal",
        origin=dict(table=f"at the pin and {SUPPLY_DV * 1e3:.0f} mV below it: {how}",
                    detector=f"pd bench (exit {pd['exit']}, budget_ok {pd['budget_ok']}), "
                             f"nominal, the loop's edges at U4's fine codes 0 and 16, no mismatch samples",
                    divider=f"div8 bench (exit {dv['exit']})",
                    logic_cq="kit Liberty, sg13g2_dfrbp_1 CLK to Q",
                    obuf_pair="identical buffers, drivers and loads in the schematic",
                    drop=f"filter r {sup['r_ohm']:.2f} ohm, leakage {sup['leak_ua']:.1f} uA; the analog "
                         f"top's current {sup['i_top_ma']:.4f} mA at 500 MHz, every unit at "
                         f"{tuple(sup['top_code'])}"))
    minutes = dict(supply_wall_min=(t1 - t0 + t3 - t2) / 60, unit_wall_min=(t2 - t1) / 60,
                   pd_wall_min=(t4 - t3) / 60, div8_wall_min=(t5 - t4) / 60)
    (folder / "params.json").write_text(json.dumps(params.to_json(), indent=1) + "\n")
    (folder / "supply.json").write_text(json.dumps(sup, indent=1) + "\n")
    (folder / "sensitivity.json").write_text(json.dumps(
        {"table_drop_mv": v_m, "dv_mv": SENS_DV * 1e3, "knots": sens["knots"],
         "codes": [[c, t, *s] for (c, t), s in sorted(sens["codes"].items())],
         "upper": [[c, t, *d] for (c, t), d in sorted(upper.items())]}, indent=1) + "\n")
    for t, name in ((table, "table_at_drop.csv"), (pin, "table.csv"), (low, "table_low.csv")):
        t.to_csv(folder / name, f"{t.source}, run folder {folder}")
    measured = dict(table=table, drop_mv=v_m, sens=sens, how=how)
    return pin, low, params, {**minutes, "_supply": sup, "_measured": measured}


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


def cases_drift(table: model.Table, drop: float, sens: dict, params: model.Params, corner: str) -> dict:
    """This run against the committed cases of the corner, where this run measured:

        table_ps  = max over the grid's points and both edges of |d_m - d_c(v_m)|: the table
                    measured drop mV below the pin against the committed pin's and lower
                    tables blended to that drop
        sens_ps   = max over the sensitivity's codes k and both edges of
                    |s(k) dv - (d_low(k) - d_pin(k))|: this run's s measured at k (sens, k ->
                    (s_rise, s_fall), ps/mV) over the committed tables' dv
        params_ps = largest difference of the detector, divider and logic parameters, ps
        drop_mv   = largest difference of the drops by rate, mV
    """
    ct, cl, cp = read_tables(corner)
    if set(ct.points) != set(table.points):
        raise ValueError(f"the committed table of {corner} is on another grid")
    if not cp.supply_dv_mv:
        raise ValueError(f"the committed parameters of {corner} have no lower supply level")
    if not sens:
        raise ValueError("no sensitivity to compare")
    at = ct.blend(cl, drop / cp.supply_dv_mv)
    out = {"table_ps": max(abs(at.points[k][e] - x[e]) for k, x in table.points.items() for e in (0, 1))}
    for k in sens:
        if tuple(k) not in ct.points:
            raise ValueError(f"sensitivity code {k} is not on the committed grid of {corner}")
    out["sens_ps"] = max(abs(s[e] * cp.supply_dv_mv - (cl.points[tuple(k)][e] - ct.points[tuple(k)][e]))
                         for k, s in sens.items() for e in (0, 1))
    out["params_ps"] = max(abs(getattr(cp, k) - getattr(params, k)) for k in PARAMS_PS)
    if set(cp.drop_mv) != set(params.drop_mv):
        raise ValueError(f"the committed parameters of {corner} have drops at {sorted(cp.drop_mv)}")
    out["drop_mv"] = max(abs(cp.drop_mv[k] - params.drop_mv[k]) for k in params.drop_mv)
    return out


def drift_ok(drift: dict) -> bool:
    return max(drift["table_ps"], drift["sens_ps"], drift["params_ps"]) <= CASES_TOL_PS \
        and drift["drop_mv"] <= DROP_TOL_MV


def write_cases(table: model.Table, low: model.Table, params: model.Params, corner: str, run: str,
                how: str) -> None:
    """The logic bench's inputs: tests/cases/model_table_<corner>.csv, model_table_<corner>_low.csv
    and model_params_<corner>.json; how: how the tables were made."""
    cases = ROOT / "tests" / "cases"
    for t, name, level in ((table, f"model_table_{corner}.csv", "at the pin"),
                           (low, f"model_table_{corner}_low.csv", f"{params.supply_dv_mv:.0f} mV below the pin")):
        t.to_csv(cases / name, f"generated by ametap/fit.py --corner {corner} --cases: {level}, {how}, "
                               f"{spice.view()}, {run}")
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
    got = minutes.pop("_measured")
    for k, v in params.to_json().items():
        if isinstance(v, (int, float)):
            print(f"{k} = {v:g}")
    for f, d in params.drop_mv.items():
        print(f"drop_{f}_mv = {d:.2f}")
    for k in ("r_ohm", "c_pf", "h10", "leak_ua", "area_mm2", "mim_mm2", "i_top_ma", "i_pin_ma", "dv_mv"):
        print(f"filter_{k} = {sup[k]:.4g}")
    print(f"# offset source: {params.offset_source}; {params.origin['detector']}")
    print(f"table_drop_mv = {got['drop_mv']:.2f}")
    print_sensitivity(got["sens"])
    m = got["table"]
    print(f"# table: {m.n_coarse} coarse codes, every fine code at c = {m.rows}, {got['drop_mv']:.2f} mV below the pin")
    print(f"d_min_ps = {max(m.rise(0, 0), m.fall(0, 0)):.1f}")
    print(f"d_max_ps = {min(m.rise(m.n_coarse - 1, 16), m.fall(m.n_coarse - 1, 16)):.1f}")
    for k, v in minutes.items():
        print(f"{k} = {v:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if a.cases:
        where = f" in {folder.relative_to(ROOT)}" if folder.is_relative_to(ROOT) else ""
        write_cases(table, low, params, a.corner, f"run of {time.strftime('%Y-%m-%d')}{where}",
                    got["how"])
        print(f"# wrote tests/cases/model_table_{a.corner}.csv, model_table_{a.corner}_low.csv and "
              f"model_params_{a.corner}.json")
    return 0


def print_sensitivity(sens: dict) -> None:
    """The sensitivity at each measured code, as a comment line."""
    print("# supply sensitivity, ps/mV (rise, fall): "
          + "; ".join(f"({c}, {t}) {s[0]:.4f} {s[1]:.4f}" for (c, t), s in sorted(sens["codes"].items())))


if __name__ == "__main__":
    sys.exit(main())
