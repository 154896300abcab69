#!/usr/bin/env python3
# =============================================================================
# loop.py  bench loop: the closed loop at 500 MHz, two runs
# =============================================================================
"""Bench `loop` at one corner: model from reset, settling run, reference run, comparison.

The model is the committed one (tests/cases, written by ametap/fit.py --cases); the model bench of
the same sign-off run fits it again from the block benches at the corner and fails when the two
part by more than 0.5 ps.

    start           two fine codes short of the lower dither code the model reaches from reset
    locked          settling run locked and held; reference run counts every edge; the detector's
                    sign agrees with the measured phase at the start and both dither codes; the
                    master is within 4 LSB of one period there; the two runs' phases agree
    static_error    |sum_i w_i (clk90 - clk0 - T/4)_i| over the dither codes, weights from the
                    settling run's dither                                   (reference run)
    power           sum_i w_i P_i, each over a whole divided cycle             (reference run)
    model_error     worst of |x_model - x_loop| / |x_loop| over the correction's phase removed
                    (reference run) and its divided cycles to the dither (settling run), percent;
                    the phase removed runs from the start to the code where the settling run first
                    turns back, in the model on the fitted table, in the loop on transistors
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import fit, loopbench, loopcheck, model, spice  # noqa: E402

PERIOD_NS = 2.0                 # 500 MHz
# The loop's lock can rise well after the model's where the balance lies near a code: at tt the
# settling run wandered over three codes and raised lock at cycle 54 against the model's 43. The
# run ends once lock has been held, so the margin costs nothing on a run that locks in time.
SETTLE_MARGIN = 24              # divided cycles past the model's lock and the held cycles


def cpu_minutes() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60.0


def preset_of(table: model.Table, lower: tuple[int, int]) -> tuple[int, int]:
    """Two fine codes short of the lower dither code: (c, t - 2), or the code of the coarse code
    below whose delay is nearest two fine steps short of it."""
    c, t = lower
    if t >= 2:
        return (c, t - 2)
    if c == 0:
        raise spice.SimError(f"no code two fine steps short of {lower}")
    lsb = (table.rise(c, 16) - table.rise(c, 0)) / 16.0
    want = table.rise(c, t) - 2 * lsb
    return min(((c - 1, k) for k in range(17)), key=lambda x: abs(table.rise(*x) - want))


def dither_window(history, units, k, start):
    """The tracking codes from the first reversal after the return to the start code (the period
    check's search comes first), leaving out the K walk (a unit off the common code). The reversal's
    index is in divided cycles from the reset release, as the model counts them."""
    # the return from above: a start at t = 0 also lies on the period check's own path up
    track = [i for i in range(1, len(history))
             if history[i] == start and history[i - 1] != start and history[i - 1][0] > start[0]]
    if not track:
        raise loopcheck.CheckError(f"the settling run never took its start code {start}")
    first = track[0] + loopcheck.dither_start(history[track[0]:], k)
    walk = [i for i, u in enumerate(units) if any(x != history[i] for x in u)]
    end = next((i for i in walk if i > first), len(history))
    return first, history[first:end]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--reread", action="store_true",
                    help="by hand: read the settling and reference runs already in the run "
                         "folder instead of simulating them (a stage missing there is simulated)")
    args = ap.parse_args()
    corner = args.corner
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    vdd = spice.vdd_of(corner)
    base = spice.workdir("loop")
    per_ps = PERIOD_NS * 1000.0

    # ---- the model from reset --------------------------------------------------------------
    reread = {"settle": args.reread and (base / "settle" / "settle.txt").is_file(),
              "ref": args.reread and (base / "ref" / "ref.txt").is_file()}
    table, params = fit.read_cases(corner)
    print(f"# corner {corner}, {spice.view()}; model: {table.source.removeprefix('# ')}")
    reset = model.lock_from_reset(table, params, PERIOD_NS)
    if not reset.get("dither"):
        raise spice.SimError(f"the model from reset found no dither at {corner}: {reset}")
    m_lower, m_upper = (tuple(x) for x in reset["dither"])
    start = preset_of(table, m_lower)
    # the settling run's codes lie on the start's coarse code: the output stage's edge is a unit's there
    near_code = (start[0], min(start[1] + 2, model.NF))
    step = model.phase_step(table, params, PERIOD_NS, start)
    cycles = int(step["lock_cycles"] or reset["lock_cycles"]) + loopbench.SETTLE_HELD + SETTLE_MARGIN
    print(f"# corner {corner}: model from reset locks in {reset['lock_cycles']} divided cycles, "
          f"dither {m_lower}/{m_upper}; start {start}; settling run of {cycles} divided cycles")

    # ---- settling run ---------------------------------------------------------------------
    delay = lambda c, t: (table.rise(c, t), table.fall(c, t))  # noqa: E731
    if reread["settle"]:
        s = loopbench.settle_figures(base / "settle", delay, vdd, PERIOD_NS)
        stage = loopbench.stage_delay(corner, vdd, base / "settle" / "stage", near_code)
        s.update(settle_minutes=float("nan"), **{f"stage_{k}": x for k, x in stage.items()})
    else:
        s = loopbench.settle_run(delay, start, params.cq_ps, PERIOD_NS, vdd, corner, base / "settle", cycles,
                                 near_code)
    d_start, window = dither_window(s["history"], s["units"], s["k"], start)
    dither = loopcheck.dither_pair(window, s["k"], lambda x: table.rise(*x))
    lower, upper = dither["lower"], dither["upper"]
    w_lower = loopcheck.dwell_weight(window, lower, upper)
    print(f"# settling run: locked {s['locked']} at {s['lock_cycles']:.1f} cycles, K {s['k']}, "
          f"dither {dither['histogram']}, lag {s['lag_mean_ps']:+.2f} ps mean, "
          f"{s['lag_max_ps']:.2f} ps worst over {s['lag_edges']} edges, {s['cosim_reversals']} reversals; "
          f"output stage {s['stage_rise_ps']:.1f}/{s['stage_fall_ps']:.1f} ps on ramps of "
          f"{s['stage_ramp_rise_ps']:.0f}/{s['stage_ramp_fall_ps']:.0f} ps, PD.d edge "
          f"{s['stage_edge_rise_ps']:.1f}/{s['stage_edge_fall_ps']:.1f} ps against a unit's "
          f"{s['stage_unit_rise_ps']:.1f}/{s['stage_unit_fall_ps']:.1f} at {near_code}")

    # ---- reference run on transistors -----------------------------------------------------
    # The correction runs from the start code to the code at which the line first turns back; the
    # reference run holds that code too when it is no dither code.
    turn = s["history"][d_start - 1]
    held_turn = None if turn in (lower, upper) else turn
    if reread["ref"]:
        r = loopbench.ref_figures(base / "ref", PERIOD_NS, vdd, held_turn is not None)
        r["ref_minutes"] = float("nan")
    else:
        r = loopbench.ref_run(start, lower, upper, PERIOD_NS, vdd, base / "ref", held_turn)
    lsb = (table.rise(lower[0], 16) - table.rise(lower[0], 0)) / 16.0
    near = (-4 * lsb - loopbench.SIGN_BAND_PS <= r["phase_lower_ps"] <= loopbench.SIGN_BAND_PS
            and -loopbench.SIGN_BAND_PS <= r["phase_upper_ps"] <= 4 * lsb + loopbench.SIGN_BAND_PS)
    # the settling run's line is the table's plus the measured d_cosim lag, less its expected part
    settle_phase = (w_lower * table.line([lower] * 4) + (1 - w_lower) * table.line([upper] * 4)
                    - per_ps + s["lag_mean_ps"] - loopbench.COSIM_LAG_TABLE_PS)
    ref_phase = w_lower * r["phase_lower_ps"] + (1 - w_lower) * r["phase_upper_ps"]
    # within a quarter of the master's step, so that the settling run's dither codes are the
    # transistors' own
    agree = abs(settle_phase - ref_phase) <= lsb
    # The lag is bounded edge by edge (a rejected time step reaches back at most one step), and its
    # mean is compensated above, in the settling run's phase.
    lag_ok = s["lag_max_ps"] <= loopbench.COSIM_LAG_MAX_PS and s["lag_edges"] >= 20
    signs = all(r[f"sign_{n}"]["ok"] for n in ("start", "lower", "upper", "turn") if f"sign_{n}" in r)
    locked = int(s["locked"] == 1 and r["count"]["ok"] == 1 and signs and near and agree and lag_ok)
    static = w_lower * r["err90_lower_ps"] + (1 - w_lower) * r["err90_upper_ps"]
    power = w_lower * r["power_lower_mw"] + (1 - w_lower) * r["power_upper_mw"]

    # ---- model against the transistors on the phase step -----------------------------------
    # The correction's phase error removed and the divided cycles until the dither begins. The
    # model's phase removed is taken to the settling run's turning code: where the model turns one
    # code earlier or later (its detector decides the code next to the balance the other way), that
    # shows in its cycles.
    model_turn = tuple(step["turn_code"]) if step["turn_code"] is not None else None
    if model_turn is None:
        raise spice.SimError("the model's correction never turned back")
    model_removed = table.line([turn] * 4) - table.line([start] * 4)
    removed = r["phase_" + {lower: "lower", upper: "upper"}.get(turn, "turn") + "_ps"] - r["phase_start_ps"]
    loop_cycles = d_start
    err_phase = abs(model_removed - removed) / abs(removed) * 100.0
    err_cycles = abs(step["cycles"] - loop_cycles) / loop_cycles * 100.0

    print(f"# reference run (transistors): count {r['count']['ok']} {r['count']['reasons']}; "
          f"master phase {r['phase_start_ps']:+.1f} ps at {start}, {r['phase_lower_ps']:+.1f} at {lower}, "
          f"{r['phase_upper_ps']:+.1f} at {upper}"
          + (f", {r['phase_turn_ps']:+.1f} at {turn}" if held_turn else "") + "; signs "
          + ", ".join(f"{n} {r['sign_' + n]['ok']} {r['sign_' + n]['reasons']}"
                      for n in ("start", "lower", "upper", "turn") if f"sign_{n}" in r)
          + f"; clk90-clk0-T/4 {r['err90_lower_ps']:+.2f} / {r['err90_upper_ps']:+.2f} ps")
    print(f"# settling run's line at the dither {settle_phase:+.2f} ps, reference run's {ref_phase:+.2f} ps")
    print(f"# model: turns at {model_turn}; phase removed {model_removed:.1f} ps to {turn}, dither from "
          f"cycle {step['cycles']}; "
          f"transistors: {removed:.1f} ps (reference run) in {loop_cycles} cycles (settling run)")
    figures = {
        "locked": locked,
        "settle_locked": s["locked"],
        "settle_lock_cycles": s["lock_cycles"],
        "k": s["k"],
        "ref_count_ok": r["count"]["ok"],
        "ref_sign_ok": int(signs),
        "master_within_4lsb": int(near),
        "runs_agree": int(agree),
        "settle_phase_ps": settle_phase,
        "ref_phase_ps": ref_phase,
        "cosim_lag_mean_ps": s["lag_mean_ps"],
        "cosim_lag_max_ps": s["lag_max_ps"],
        "static_error_ps": abs(static),
        "static_error_signed_ps": static,
        "power_mw": power,
        "model_error_pct": max(err_phase, err_cycles),
        "model_phase_removed_ps": model_removed,
        "model_turns_alike": int(model_turn == turn),
        "loop_phase_removed_ps": removed,
        "model_dither_cycles": step["cycles"],
        "loop_dither_cycles": loop_cycles,
        "settle_minutes": s["settle_minutes"],
        "ref_minutes": r["ref_minutes"],
        "cpu_minutes": cpu_minutes(),
    }
    if any(reread.values()):
        # minutes of runs read back are those of no run here
        print(f"# reread from {base}: " + ", ".join(k for k, v in reread.items() if v))
        figures = {k: v for k, v in figures.items() if not k.endswith("minutes")}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, loopcheck.CheckError, RuntimeError, ValueError, KeyError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
