#!/usr/bin/env python3
# =============================================================================
# loop.py  bench loop: the closed loop at 500 MHz, two runs
# =============================================================================
"""Bench `loop` at one corner: model from reset, settling run, reference run, comparison.

The model is the committed one (tests/cases, written by ametap/fit.py --cases); the model bench of
the same sign-off run fits it again from the block benches at the corner and fails when the two
part by more than 0.5 ps.

    start           two steps of the logic below the lower dither code the model reaches from
                    reset: two fine codes short on its coarse code, or across the handover where
                    that code's fine code is under 2 (G6)
    pair            the transistors' dither: the settling run's, or one step of the logic off it
                    where the reference run's majority readings put the balance there
    balance         the detector's balance on a whole unit's edge at the model's lower code,
                    searched on transistors; the settling run decides there (the fitted one is
                    printed beside it)
    locked          settling run locked and held; reference run counts every edge; the start
                    reads early, the turn late, and the transistors' pair brackets their balance;
                    the master is within 4 LSB of one period there; the two runs' lines agree at
                    the settling run's codes. The settled pair is printed beside the model's and
                    not judged (review H4)
    static_error    sum_i s_i (clk90 - clk0 - T/4)_i over every code the dither visits, each
                    moved to the transistors' pair, s_i its share of the dither   (reference run)
    power           w P_lower + (1 - w) P_upper at the transistors' pair, w the lower code's share
                    of the pair's divided cycles, each over a whole divided cycle (reference run)
    model_error     worse of |x_model - x_loop| / |x_loop| over the phase removed from the start to
                    each side's own first turn and the divided cycles from the start of tracking
                    to that turn, percent; the model on its table, the loop's turn the first held
                    code along the settling run's walk that the transistors read late, its phase
                    from the reference run and its cycles from the settling run; given only
                    where the model's line phase lies within 4 ps of the transistors' at every
                    held code, and withheld (the row fails) where it does not
"""
from __future__ import annotations

import argparse
import json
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


def dither_window(history, units, k, track):
    """The reversal that begins the dither (index in divided cycles from the reset release, as the
    model counts them) and the tracking codes from it, leaving out the K walk (a unit off the
    common code)."""
    first = track + loopcheck.dither_start(history[track:], k)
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
    reread = {name: args.reread and (base / name / f"{name.split('_')[0]}.txt").is_file()
              for name in ("settle", "ref", "ref_neighbour")}
    table, params = fit.read_cases(corner, 1e3 / PERIOD_NS)
    rise = lambda x: table.rise(*x)  # noqa: E731
    # the analog blocks sit on vdda, the filter's drop below the pin: the model's drop at this rate
    vdda = vdd - params.drop_at(1e3 / PERIOD_NS) / 1e3
    # The reference run's blocks draw nothing before its first source edge, so the bank charges
    # through the resistor until then: vdda starts that much lower, to stand at its loaded value
    # when the clock comes.
    vdda_ic = vdda - (vdd - vdda) * loopbench.REF_T0_NS / (params.filter_r_ohm * params.filter_c_pf * 1e-3)
    print(f"# corner {corner}, {spice.view()}; model: {table.source.removeprefix('# ')}; vdda "
          f"{vdda:.4f} V, {params.drop_at(1e3 / PERIOD_NS):.1f} mV below the pin")
    reset = model.lock_from_reset(table, params, PERIOD_NS)
    if reset.get("dither"):
        m_lower, m_upper = (tuple(x) for x in reset["dither"])
    elif reset.get("locked") and not isinstance(reset["lock_code"][0], list):
        # Every code the model settles on lies on one side of its fitted balance (a model whose
        # detector decides elsewhere): its pair is the lock code and the step above.
        m_lower = tuple(reset["lock_code"])
        m_upper = loopcheck.step_code(m_lower, +1, rise, table.n_coarse)
        print(f"# the model's settled codes all lie on one side of its fitted balance: its pair is "
              f"its lock code {m_lower} and {m_upper}")
    else:
        raise spice.SimError(f"the model from reset did not lock on the common code at {corner}: {reset}")
    start = loopcheck.settle_start(m_lower, rise)
    step = model.lock_search(table, params, per_ps, preset=start)
    if step.get("turn_code") is None or step.get("track_cycle") is None:
        raise spice.SimError(f"the model's correction never turned back: {step}")
    model_side = {"turn": tuple(step["turn_code"]), "removed_ps": step["turn_removed_ps"],
                  "cycles": step["dither_cycle"] - step["track_cycle"]}
    cycles = int(step["lock_cycles"] or reset["lock_cycles"]) + loopbench.SETTLE_HELD + SETTLE_MARGIN
    print(f"# corner {corner}: model from reset locks in {reset['lock_cycles']} divided cycles, "
          f"dither {m_lower}/{m_upper}; start {start}, {step['start_error_ps']:+.1f} ps in the model; "
          f"settling run of {cycles} divided cycles")

    # ---- settling run ---------------------------------------------------------------------
    # the output stage's edge is a unit's at the model's lower dither code, and the detector
    # decides at its balance on a whole unit's edge there, searched on transistors in this run;
    # the model's fitted balance there is printed beside it and used for nothing
    delay = lambda c, t: (table.rise(c, t), table.fall(c, t))  # noqa: E731
    fitted = params.offset_ps + params.offset_slope_ps * (m_lower[1] - model.NF / 2)
    if reread["settle"]:
        stage = loopbench.stage_delay(corner, vdda, base / "settle" / "stage", m_lower)
        s = loopbench.settle_figures(base / "settle", delay, vdda, PERIOD_NS, stage["balance_bias_ps"])
        s.update(settle_minutes=float("nan"), **{f"stage_{k}": x for k, x in stage.items()})
    else:
        s = loopbench.settle_run(delay, start, params.cq_ps, PERIOD_NS, vdda, corner, base / "settle", cycles,
                                 m_lower)
    history = s["history"]
    track = loopcheck.track_start(history, rise, start)
    d_start, window = dither_window(history, s["units"], s["k"], track)
    dither = loopcheck.dither_pair(window, s["k"], rise)
    lower, upper = dither["lower"], dither["upper"]
    shares = loopcheck.dwell_shares(window)
    same = loopcheck.same_pair((lower, upper), (m_lower, m_upper), rise)
    turn, first = history[d_start - 1], history[track]
    print(f"# detector balance on a whole unit's edge at {m_lower}: {s['stage_balance_unit_ps']:+.2f} ps "
          f"measured (transistors), {fitted:+.2f} ps fitted (model); {s['stage_balance_stage_ps']:+.2f} ps "
          f"on the output stage's edge, {s['stage_balance_bias_ps']:+.2f} ps put into the settling line")
    print(f"# settling run: locked {s['locked']} at {s['lock_cycles']:.1f} cycles, K {s['k']}, "
          f"tracking from {first} at cycle {track}, turn at {turn}, dither {dither['histogram']} "
          f"({'the model pair or its twin' if same else 'not the model pair or its twin'} {m_lower}/{m_upper}, "
          f"which lock does not judge), lag {s['lag_mean_ps']:+.2f} ps mean, "
          f"{s['lag_max_ps']:.2f} ps worst over {s['lag_edges']} edges, {s['cosim_reversals']} reversals; "
          f"output stage {s['stage_rise_ps']:.1f}/{s['stage_fall_ps']:.1f} ps on ramps of "
          f"{s['stage_ramp_rise_ps']:.0f}/{s['stage_ramp_fall_ps']:.0f} ps, PD.d edge "
          f"{s['stage_edge_rise_ps']:.1f}/{s['stage_edge_fall_ps']:.1f} ps against a unit's "
          f"{s['stage_unit_rise_ps']:.1f}/{s['stage_unit_fall_ps']:.1f} at {m_lower}")

    # ---- reference run on transistors -----------------------------------------------------
    # The start, each code the dither visits and the correction's turn, each judged on the side
    # of the balance the settling run put it.
    visits = [c for c in shares if c not in (lower, upper)]
    held = [("start", first), ("lower", lower), ("upper", upper)]
    held += [(f"visit{i + 1}", c) for i, c in enumerate(visits)]
    if turn not in (lower, upper, *visits):
        held.append(("turn", turn))
    early = {n: rise(c) < rise(upper) for n, c in held}
    early.update(start=True, lower=True, upper=False)
    if "turn" in early:
        early["turn"] = False
    if reread["ref"]:
        r = loopbench.ref_figures(base / "ref", PERIOD_NS, vdd, [n for n, _ in held], early, vdda=vdda)
        r["ref_minutes"] = float("nan")
    else:
        r = loopbench.ref_run(held, PERIOD_NS, vdd, base / "ref", early, vdda=vdda, vdda_ic=vdda_ic)
    reads = {c: r[f"sign_{n}"] for n, c in held}
    phase = {c: r[f"phase_{n}_ps"] for n, c in held}
    err90 = {c: r[f"err90_{n}_ps"] for n, c in held if f"err90_{n}_ps" in r}
    power = {c: r[f"power_{n}_mw"] for n, c in held if f"power_{n}_mw" in r}

    # The transistors decide the pair. Where both dither codes read on one side, the neighbour
    # beyond them is held in a second run, and every visited code moves by the same step.
    shift = loopcheck.pair_shift(reads[lower]["early"], reads[upper]["early"])
    moved = {c: loopcheck.step_code(c, shift, rise, table.n_coarse) if shift else c for c in shares}
    t_lower, t_upper = sorted({moved[lower], moved[upper]}, key=rise)
    r2 = None
    if shift:
        neighbour = moved[lower] if shift < 0 else moved[upper]
        held2 = [("neighbour", neighbour)]
        held2 += [(f"visit{i + 1}", c) for i, c in enumerate(x for x in moved.values()
                                                            if x not in err90 and x != neighbour)]
        early2 = {n: rise(c) <= rise(t_lower) for n, c in held2}
        if reread["ref_neighbour"]:
            r2 = loopbench.ref_figures(base / "ref_neighbour", PERIOD_NS, vdd, [n for n, _ in held2], early2,
                                       divided=False, vdda=vdda)
            r2["ref_minutes"] = float("nan")
        else:
            # one or two divided cycles: the divider is counted in the first run
            r2 = loopbench.ref_run(held2, PERIOD_NS, vdd, base / "ref_neighbour", early2, divided=False,
                                   vdda=vdda, vdda_ic=vdda_ic)
        for n, c in held2:
            reads[c], phase[c], err90[c] = r2[f"sign_{n}"], r2[f"phase_{n}_ps"], r2[f"err90_{n}_ps"]
            if f"power_{n}_mw" in r2:
                power[c] = r2[f"power_{n}_mw"]
    lsb = (table.rise(t_lower[0], 16) - table.rise(t_lower[0], 0)) / 16.0
    # the settling run's line is the table's plus the measured d_cosim lag, less its expected part,
    # compared with the transistors at its own two codes
    w = shares[lower] / (shares[lower] + shares[upper])
    settle_phase = (w * table.line([lower] * 4) + (1 - w) * table.line([upper] * 4)
                    - per_ps + s["lag_mean_ps"] - loopbench.COSIM_LAG_TABLE_PS)
    # The lag is bounded edge by edge (a rejected time step reaches back at most one step), and its
    # mean is compensated above, in the settling run's phase.
    lag_ok = s["lag_max_ps"] <= loopbench.COSIM_LAG_MAX_PS and s["lag_edges"] >= 20
    count_ok = r["count"]["ok"] == 1 and (r2 is None or r2["count"]["ok"] == 1)
    static = sum(x * err90[moved[c]] for c, x in shares.items())
    watts = w * power[t_lower] + (1 - w) * power[t_upper]

    # ---- verdicts: lock, the model's line and its correction against the transistors --------
    run = {"settle": {"locked": s["locked"], "walk": [list(c) for c in history[track:]],
                      "shares": [[*c, x] for c, x in shares.items()], "pair": [list(lower), list(upper)],
                      "phase_ps": settle_phase, "lag_ok": int(lag_ok)},
           "ref": {"count_ok": int(count_ok),
                   "held": [{"code": list(c), "early": int(reads[c]["early"]), "valid": reads[c]["valid"],
                             "up": int(sum(reads[c]["up"])), "reads": len(reads[c]["up"]),
                             "phase_ps": phase[c], "err90_ps": err90.get(c)} for c in sorted(phase, key=rise)]},
           "pair": [list(t_lower), list(t_upper)], "lsb_ps": lsb}
    verdict = loopcheck.judge(run, model_side, lambda c: table.line([c] * 4) - per_ps, rise)
    loop_side, agreement, line = verdict["loop_side"], verdict["agreement"], verdict["model_line"]
    locked = verdict["locked"]
    (base / "correction.json").write_text(json.dumps(
        {"generated_by": f"benches/loop.py --corner {corner} (its run folder's correction.json)",
         "corner": corner, "view": spice.view(), "start": start, "first": first,
         "model": model_side, "loop": loop_side,
         "balance_ps": {"measured": s["stage_balance_unit_ps"], "fitted": fitted, "code": list(m_lower)},
         "model_pair": [list(m_lower), list(m_upper)], "run": run}, indent=1) + "\n")

    print(f"# reference run (transistors): count {r['count']['ok']} {r['count']['reasons']}"
          + (f", neighbour run {r2['count']['ok']} {r2['count']['reasons']}" if r2 else "") + "; "
          + "; ".join(f"{c} {phase[c]:+.1f} ps, {sum(reads[c]['up'])} of {len(reads[c]['up'])} early"
                      + (f", clk90-clk0-T/4 {err90[c]:+.2f} ps" if c in err90 else "")
                      for c in sorted(phase, key=rise)))
    print(f"# transistors' pair {t_lower}/{t_upper} (shift {shift:+d} from the settling run's), "
          f"shares {', '.join(f'{c} {x:.2f}' for c, x in shares.items())}; "
          + (f"read on the wrong side of that pair or undecided: {verdict['wrong']}" if verdict["wrong"]
             else "every held code reads on its side of that pair"))
    print(f"# settling run's line at the dither {settle_phase:+.2f} ps, reference run's {verdict['ref_phase_ps']:+.2f} ps")
    print("# line phase at each held code, model (table) against transistors (reference run): "
          + "; ".join(f"{c} {m:+.2f} against {t:+.2f} ps, {d:+.2f}"
                      for c, (m, t, d) in sorted(line["rows"].items(), key=lambda x: rise(x[0])))
          + f" (within {loopcheck.MODEL_LINE_PS:.1f} ps: {'yes' if line['ok'] else 'no'})")
    print(f"# model: turns at {model_side['turn']}, {model_side['removed_ps']:.1f} ps removed in "
          f"{model_side['cycles']} cycles from tracking; transistors: turn at {loop_side['turn']} (the first held "
          f"code along the walk read late; the settling run turned at {turn}), "
          f"{loop_side['removed_ps']:.1f} ps removed (reference run) in {loop_side['cycles']} cycles "
          f"(settling run); phase {agreement['phase_pct']:.1f} %, cycles {agreement['cycles_pct']:.1f} %")
    print("# lock: " + ("every condition met" if locked else "; ".join(verdict["reasons"])))
    if not verdict["model_ok"]:
        print("# model_error_pct withheld, the model is not accepted: " + "; ".join(line["reasons"]))
    figures = {
        "locked": locked,
        "settle_locked": s["locked"],
        "settle_lock_cycles": s["lock_cycles"],
        "settled_at_model_pair": int(same),
        "k": s["k"],
        "ref_count_ok": int(count_ok),
        "ref_sign_ok": int(not verdict["wrong"]),
        "pair_shift": shift,
        "master_within_4lsb": verdict["near"],
        "runs_agree": verdict["agree"],
        "model_line_ok": line["ok"],
        "model_line_worst_ps": max((d for _, _, d in line["rows"].values()), key=abs),
        "settle_phase_ps": settle_phase,
        "ref_phase_ps": verdict["ref_phase_ps"],
        "cosim_lag_mean_ps": s["lag_mean_ps"],
        "cosim_lag_max_ps": s["lag_max_ps"],
        "balance_measured_ps": s["stage_balance_unit_ps"],
        "balance_fitted_ps": fitted,
        "stage_balance_bias_ps": s["stage_balance_bias_ps"],
        "vdda_drop_model_mv": (vdd - vdda) * 1e3,
        "vdda_drop_ref_mv": r["vdda_drop_mv"],
        "static_error_ps": abs(static),
        "static_error_signed_ps": static,
        "power_mw": watts,
        "model_error_pct": agreement["pct"] if verdict["model_ok"] else None,
        "model_phase_removed_ps": model_side["removed_ps"],
        "loop_phase_removed_ps": loop_side["removed_ps"],
        "model_turn_cycles": model_side["cycles"],
        "loop_turn_cycles": loop_side["cycles"],
        "model_turns_alike": agreement["turns_alike"],
        "settle_minutes": s["settle_minutes"],
        "ref_minutes": r["ref_minutes"] + (r2["ref_minutes"] if r2 else 0.0),
        "cpu_minutes": cpu_minutes(),
    }
    if any(reread.values()):
        # minutes of runs read back are those of no run here
        print(f"# reread from {base}: " + ", ".join(k for k, v in reread.items() if v))
        figures = {k: v for k, v in figures.items() if not k.endswith("minutes")}
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, loopcheck.CheckError, RuntimeError, ValueError, KeyError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4f}")
        sys.exit(1)
