#!/usr/bin/env python3
# ============================================================================
# fit.py  model parameters from the unit, detector and divider benches
# ============================================================================
"""The edge model's parameters at one corner, each from a bench run here and now.

    table         d_rise(c, t), d_fall(c, t) on the model's grid    unit bench (delay_table)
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

The offset is the nominal one, as in the transistor loop the model is compared with, taken with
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
from ametap import model, spice, unitbench  # noqa: E402

ROOT = spice.ROOT
NGSPICE_AT_ONCE = 2
PD_SAMPLES = 0            # the model takes the nominal offset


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


def unit_table(folder: Path, n_coarse: int) -> model.Table:
    """The unit bench's delay table on the model's grid at this corner."""
    parts = unitbench.PARTS
    unitbench.PARTS = min(parts, NGSPICE_AT_ONCE)
    try:
        pts = unitbench.delay_table(model.grid(n_coarse), folder)
    finally:
        unitbench.PARTS = parts
    return model.Table(pts, source=f"unit bench delay_table, corner {spice.corner_name()}, {spice.view()}")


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


def fit(corner: str, folder: Path) -> tuple[model.Table, model.Params, dict]:
    """Run the three benches at the corner (signoff's header and cells when it runs us)."""
    if corner not in model.LOGIC_CQ_PS:
        raise ValueError(f"corner {corner!r} has no logic clock-to-output figure")
    folder.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    table = unit_table(folder / "unit", unitbench.N_C)
    t1 = time.time()
    pd = detector(folder / "pd", corner)
    t2 = time.time()
    dv = divider(folder / "div8", corner)
    t3 = time.time()
    params = model.Params(
        offset_ps=pd["offset_ps"], offset_slope_ps=pd["offset_slope_ps"],
        band_ps=pd["band_ps"], resolve_ps=pd["resolve_ps"],
        cq_ps=dv["cq_ps"], logic_cq_ps=model.LOGIC_CQ_PS[corner], obuf_pair_ps=0.0,
        corner=corner, offset_source="nominal",
        origin=dict(table="unit bench delay_table on the model's grid",
                    detector=f"pd bench (exit {pd['exit']}, budget_ok {pd['budget_ok']}), "
                             f"nominal, the loop's edges at U4's fine codes 0 and 16, no mismatch samples",
                    divider=f"div8 bench (exit {dv['exit']})",
                    logic_cq="kit Liberty, sg13g2_dfrbp_1 CLK to Q",
                    obuf_pair="identical buffers, drivers and loads in the schematic"))
    minutes = dict(unit_wall_min=(t1 - t0) / 60, pd_wall_min=(t2 - t1) / 60,
                   div8_wall_min=(t3 - t2) / 60)
    (folder / "params.json").write_text(json.dumps(params.to_json(), indent=1) + "\n")
    table.to_csv(folder / "table.csv", f"unit bench delay_table, corner {corner}, {spice.view()}, "
                                         f"run folder {folder / 'unit'}")
    return table, params, minutes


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


def read_cases(corner: str) -> tuple[model.Table, model.Params]:
    """The committed table and parameters of the corner's process."""
    process = spice.CORNERS[corner]["process"]
    cases = ROOT / "tests" / "cases"
    table_path, params_path = cases / f"model_table_{process}.csv", cases / f"model_params_{process}.json"
    for p in (table_path, params_path):
        if not p.is_file():
            raise ValueError(f"no committed {p.name} for corner {corner}")
    return model.Table.from_csv(table_path), model.Params.from_json(json.loads(params_path.read_text()))


def cases_drift(table: model.Table, params: model.Params, corner: str) -> dict:
    """Largest difference, ps, of this run's table and parameters from the committed ones."""
    ct, cp = read_cases(corner)
    if set(ct.points) != set(table.points):
        raise ValueError(f"the committed table of {corner} is on another grid")
    d_table = max(max(abs(ct.points[k][0] - x[0]), abs(ct.points[k][1] - x[1])) for k, x in table.points.items())
    d_params = max(abs(getattr(cp, k) - getattr(params, k)) for k in PARAMS_PS)
    return {"table_ps": d_table, "params_ps": d_params}


def write_cases(table: model.Table, params: model.Params, corner: str, run: str) -> None:
    """The logic bench's inputs: tests/cases/model_table_<corner>.csv and model_params_<corner>.json."""
    cases = ROOT / "tests" / "cases"
    table.to_csv(cases / f"model_table_{corner}.csv",
                 f"generated by ametap/fit.py --corner {corner} --cases: unit bench delay_table, "
                 f"{spice.view()}, {run}")
    data = {"generated_by": f"ametap/fit.py --corner {corner} --cases: {run}"}
    data.update(params.to_json())
    (cases / f"model_params_{corner}.json").write_text(json.dumps(data, indent=1) + "\n")


def main() -> int:
    ap = argparse.ArgumentParser(description="model parameters from the unit, pd and div8 benches")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--cases", action="store_true",
                    help="also write the logic bench's table and parameters into tests/cases")
    a = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = a.corner
    folder = spice.workdir("fit")
    try:
        table, params, minutes = fit(a.corner, folder)
    except (spice.SimError, ValueError) as e:
        print(f"fit failed: {e}", file=sys.stderr)
        return 2
    print(f"# model fit, corner {a.corner}, {spice.view()}, run folder {folder}")
    for k, v in params.to_json().items():
        if isinstance(v, (int, float)):
            print(f"{k} = {v:g}")
    print(f"# offset source: {params.offset_source}; {params.origin['detector']}")
    rows = table.rows
    print(f"# table: {table.n_coarse} coarse codes, every fine code at c = {rows}")
    print(f"d_min_ps = {max(table.rise(0, 0), table.fall(0, 0)):.1f}")
    print(f"d_max_ps = {min(table.rise(table.n_coarse - 1, 16), table.fall(table.n_coarse - 1, 16)):.1f}")
    for k, v in minutes.items():
        print(f"{k} = {v:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if a.cases:
        where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        write_cases(table, params, a.corner, f"run of {time.strftime('%Y-%m-%d')} in {where}")
        print(f"# wrote tests/cases/model_table_{a.corner}.csv and model_params_{a.corner}.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
