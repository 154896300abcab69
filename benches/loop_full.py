#!/usr/bin/env python3
# =============================================================================
# loop_full.py  the whole analog top on transistors, logic through d_cosim
# =============================================================================
"""`make loop CORNER=x`: the master-slave loop at 500 MHz with every analog block on transistors
and the control logic itself (benches/cosim/ref_top.sv) through d_cosim, started by preset two
steps of the logic below the lower dither code that the model reaches from reset at this corner
(across the handover where that code's fine code is under 2, G6), run until the correction is
done and the dither has reversed four times. The codes, lock and the wall minutes are printed
once a divided cycle while it runs.

    phase   phi = t(U4) - t(ref) - T at every reference edge        (master line)
    err90   clk90 - clk0 - T/4 at every clk0 edge                     (90 degree edge)
    model   the same start in the edge model with this corner's fitted tables
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import fit, loopbench, loopcheck, model, spice  # noqa: E402
from ametap.wave import crossings  # noqa: E402

PERIOD_NS = 2.0
REVERSALS = 4
MARGIN_CYCLES = 4
RELEASE_NS = 20.0


def deck(vvp: Path, stop_ns: float) -> str:
    build = loopbench._cosim_build()
    per = PERIOD_NS * 1000.0
    ports = loopbench.subckt_ports("ametap_analog")
    outs = build.PORTS["ref_top"]["out"]
    codes = [n for n in outs if n.startswith(("c_m", "t_m", "c_s", "t_s"))]
    missing = [n for n in codes + ["ld"] if n not in ports]
    if missing:
        raise spice.SimError(f"ref_top outputs with no analog top port: {missing[:6]}")
    shown = ["lock", "cal_fail"]
    return "\n".join([
        "* ametap loop, whole analog top on transistors, logic through d_cosim",
        spice.header(), spice.netlist(),
        ".option method=trap chgtol=1e-15",
        "Vdd vdd 0 {vdd}",
        loopbench.SOURCE.format(vdd="{vdd}", t0=1.0, hi=per / 2 - 60, per=per),
        "Xtop " + " ".join("pad" if p == "clk_in" else "0" if p == "vss" else p for p in ports) + " ametap_analog",
        f"Cl90 clk90 0 {loopbench.OBUF_LOAD_FF:.2f}f",
        f"Cl0  clk0  0 {loopbench.OBUF_LOAD_FF:.2f}f",
        f"Vrst rst_a 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.05}n {{vdd}})",
        "Vpre pre_a 0 {vdd}",
        "aadc [clk_div up rst_a pre_a] [d_clk_div d_up d_rst_n d_preset] abr",
        ".model abr adc_bridge(in_low={0} in_high={0} rise_delay=1e-12 fall_delay=1e-12)".format("{vdd/2}"),
        build.dcosim_lines("ref_top", vvp),
        "* the logic's outputs drive the code pins with standard-cell-like edges",
        "adac [{}] [{}] dbr".format(" ".join("d_" + n for n in codes + ["ld"] + shown), " ".join(codes + ["ld"] + shown)),
        ".model dbr dac_bridge(out_low=0 out_high={0} out_undef={0} input_load=1e-15 t_rise=80p t_fall=80p)".format("{vdd}"),
        "Vrn rst_n 0 pwl(0 0 0.3n 0 0.35n {vdd})",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {stop_ns:.3f}n",
        "wrdata full.txt v(xtop.rx_pdck) v(xtop.m4) v(clk0) v(clk90) v(clk_div) v(up) v(lock) i(vdd)",
        ".endc", ".end", ""])


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--analyse", type=Path, metavar="RUN", help="read a finished run folder again")
    a = ap.parse_args()
    if a.analyse:
        return analyse(a.analyse)
    os.environ["SIGNOFF_CORNER"] = a.corner
    vdd = spice.vdd_of(a.corner)
    base = spice.workdir("loop_full")
    wall = time.time()
    try:
        print(f"# whole loop, corner {a.corner}, {spice.view()}; the model's fit first", flush=True)
    except spice.SimError as e:
        print(f"loop_full: {e}", file=sys.stderr)
        return 2

    pin, low, params, _ = fit.fit(a.corner, base / "fit")
    table = fit.at_rate(pin, low, params, 1e3 / PERIOD_NS)
    reset = model.lock_from_reset(table, params, PERIOD_NS)
    lower = tuple(reset["dither"][0])
    start = loopcheck.settle_start(lower, lambda x: table.rise(*x))
    step = model.lock_search(table, params, PERIOD_NS * 1000.0, preset=start, folder=base / "model")
    if not step["preset_kept"] or step.get("start_error_ps") is None:
        raise loopcheck.CheckError(f"the model does not keep the preset {start}: {step}")
    # until lock (which comes with the fourth reversal) and a few cycles more; the K walk begins there
    stop = RELEASE_NS + (max(step["lock_cycles"], step["dither_cycle"] + 3 * REVERSALS) + MARGIN_CYCLES) * 8 * PERIOD_NS
    print(f"# corner {a.corner}: model dither from reset {reset['dither']}, start {start} "
          f"({step['start_error_ps']:+.1f} ps in the model); on that start the model dithers at "
          f"{step['dither']} from cycle {step['dither_cycle']}; run to {stop:.0f} ns "
          f"(fit took {(time.time() - wall) / 60:.1f} min)", flush=True)

    build = loopbench._cosim_build()
    folder = base / "run"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_step.json").write_text(json.dumps(dict(start=start, vdd=vdd, step=step), indent=1))
    (folder / "loop_params.vh").write_text(
        "// generated by benches/loop_full.py: preset two steps of the logic below the model's lock\n"
        f"localparam int C_INIT = {start[0]};\nlocalparam int T_INIT = {start[1]};\n")
    vvp = build.build("ref_top", folder, folder)
    (folder / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=spice.OSDI, solver="klu"))
    (folder / "deck.sp").write_text(deck(vvp, stop))
    env = dict(os.environ, PDK_ROOT=str(spice.PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run_wall = time.time()
    with open(folder / "ngspice.log", "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        for line in p.stdout:
            log.write(line)
            log.flush()
            m = PROGRESS.match(line)
            if m:
                when = int(m.group(1)) / 1e6
                print(f"{when:8.1f} ns  code ({m.group(2)},{m.group(3)})  lock {m.group(4)}  "
                      f"K {m.group(5)}  {(time.time() - run_wall) / 60:6.1f} min", flush=True)
        rc = p.wait()
    if rc != 0:
        print(f"loop_full: ngspice exited {rc}", file=sys.stderr)
        return 1
    print(f"run_minutes = {(time.time() - run_wall) / 60:.1f}")
    return analyse(folder)


PROGRESS = re.compile(r"progress (\d+) [pf]s code (\d+) (\d+) lock (\d) K (\d+)")


def divided_cycles(folder: Path) -> list[tuple[float, tuple[int, int], int]]:
    """(time ns, master code, lock) at each divided-clock edge after the release, from ngspice.log."""
    steps = []
    for line in (folder / "ngspice.log").read_text().splitlines():
        m = PROGRESS.match(line)
        if m and int(m.group(1)) / 1e6 > RELEASE_NS:      # %0t prints femtoseconds
            steps.append((int(m.group(1)) / 1e6, (int(m.group(2)), int(m.group(3))), int(m.group(4))))
    return steps


def analyse(folder: Path) -> int:
    """The whole loop's figures from its run folder (ngspice.log, full.txt, model_step.json)."""
    saved = json.loads((folder / "model_step.json").read_text())
    start, vdd, step = tuple(saved["start"]), saved["vdd"], saved["step"]
    steps = divided_cycles(folder)
    t, v = loopbench.read_wrdata(folder / "full.txt")
    t = t * 1e9
    half, per = vdd / 2, PERIOD_NS
    ref = crossings(t, v["v(xtop.rx_pdck)"], half)
    u4 = crossings(t, v["v(xtop.m4)"], half)
    c0 = crossings(t, v["v(clk0)"], half)
    c90 = crossings(t, v["v(clk90)"], half)
    div = crossings(t, v["v(clk_div)"], half)
    history = [code for _, code, _ in steps]
    locked = [i for i, (_, _, lk) in enumerate(steps) if lk]
    end = locked[0] if locked else len(steps) - 1
    # the return to the start from above, after the period check (doc/notes/loop-start-on-search-path.md)
    track = loopcheck.track_start(history, None, start)
    left = next(i for i in range(track, len(history)) if history[i] != start)
    d_start = track + loopcheck.dither_start(history[track:], 13)
    # reversals up to the lock, the move at lock's own divided-clock edge included
    moves = [i for i in range(d_start, end + 1) if history[i] != history[i - 1]]
    reversals = 1 + sum(1 for a, b in zip(moves, moves[1:])
                        if (history[a] > history[a - 1]) != (history[b] > history[b - 1]))

    def window(first, last):
        """Reference edges whose line flight [r, r + T] lies inside divided cycles first..last
        (a code needs a nanosecond to reach the units after its divided-clock edge)."""
        lo = steps[first][0] + 1.0
        hi = steps[last + 1][0] if last + 1 < len(steps) else t[-1] - 2 * per
        return lo, hi - per

    # the edge count from the preset on: each reference edge paired with its own line edge
    lo = window(track, track)[0]
    n0 = int(np.searchsorted(ref, lo))
    paired = line_of_each_edge(ref, u4, per)
    count = loopcheck.count_check(ref[n0:], paired[n0:], c0[c0 >= lo], c90[c90 >= lo], div[div >= lo], per, lo, t[-1])

    a, b = window(track, left - 1)
    start_phase = float(np.mean(loopcheck.master_phase(ref, u4, per, a, b)))
    a, b = window(d_start, end - 1)
    final = float(np.mean(loopcheck.master_phase(ref, u4, per, a, b)))
    e90 = [(c90[c90 > z][0] - z) * 1000 - per * 250 for z in c0 if a < z < b and np.any(c90 > z)]
    # the model over the same divided cycles: the line held at the start, the mean line in the dither
    lines = {row[0]: row[3] for row in step["trace"]}
    m_start = lines[track]
    m_final = float(np.mean([lines[i] for i in range(d_start, end)]))
    removed, m_removed = final - start_phase, m_final - m_start
    print(f"# whole loop on transistors, {spice.view()}: count {count['ok']} {count['reasons']}; "
          f"start held over divided cycles {track} to {left - 1}, dither from {d_start}, lock at {end}, "
          f"{reversals} reversals; codes {history}")
    model_codes = [tuple(row[1][0]) for row in step["trace"] if 0 <= row[0] < len(history)]
    print(f"# model on the same start, unit 1's code: {model_codes}")
    print(f"start_phase_ps = {start_phase:.2f}")
    print(f"model_start_phase_ps = {m_start - PERIOD_NS * 1000.0:.2f}")
    print(f"final_phase_ps = {final:.2f}")
    print(f"phase_removed_ps = {removed:.2f}")
    print(f"model_phase_removed_ps = {m_removed:.2f}")
    print(f"model_agreement_pct = {100.0 * abs(removed - m_removed) / abs(m_removed):.1f}")
    print(f"dither_cycle = {d_start}")
    print(f"model_dither_cycle = {step['dither_cycle']}")
    print(f"lock_cycle = {end}")
    print(f"model_lock_cycle = {step['lock_cycles']}")
    print(f"err90_ps = {float(np.mean(e90)):.2f}")
    print(f"reversals = {reversals}")
    print(f"count_ok = {count['ok']}")
    agree = abs(removed - m_removed) <= 0.2 * abs(m_removed)
    return 0 if count["ok"] and reversals >= REVERSALS and agree and locked else 1


def line_of_each_edge(ref, line, period: float) -> np.ndarray:
    """The line edge of each reference edge, in order: the line keeps its edges in order and holds
    none at the first reference edge, so the n-th line edge belongs to the n-th reference edge. The
    pairing stands only where every flight lies in (0, 2.5 T) and changes by under T/4 an edge."""
    ref, line = np.asarray(ref, float), np.asarray(line, float)
    if len(ref) == 0:
        raise loopcheck.CheckError("no reference edge")
    line = line[line > ref[0]]          # an edge before the first reference edge is the start-up
    n = min(len(ref), len(line))
    flight = line[:n] - ref[:n]
    bad = np.flatnonzero((flight <= 0) | (flight >= 2.5 * period))
    jump = np.flatnonzero(np.abs(np.diff(flight)) >= period / 4)
    if len(bad) or len(jump):
        k = int(bad[0] if len(bad) else jump[0] + 1)
        raise loopcheck.CheckError(f"line edges do not pair with reference edges at {ref[k]:.3f} ns "
                                   f"(flight {flight[k]:.3f} ns)")
    return line[:n]


if __name__ == "__main__":
    sys.exit(main())
