#!/usr/bin/env python3
# =============================================================================
# jitter.py  random jitter of the slave path, an estimate
# =============================================================================
"""Command bench of the random jitter that the slave path adds to clk90 at 500 MHz: an estimate
from impulse sensitivity and .noise, by the method and equations of ametap/jitter.py. No run here
has noise in it, and the jitter of a noiseless run is never taken for random jitter.

The slave path of ametap/slavepath.py with the clk90 buffer, the slave unit held at the corner's
500 MHz lock code from the model's search. The kicks share one transient, trap, T/200 largest
step: the nodes kicked in one cycle lie four stages apart, and each is read two stages on.

    h_n(tau)           = clk90 edge shift per charge on node n at tau, s/C
    rj_ps              = rms jitter from 1 to 250 MHz offset, every source
    rj_BLOCK_KIND_ps   = the same from one block's devices, white or flicker noise
    rj_white_ps, rj_flicker_ps
                       = the same from every block, one kind of noise
    pn_Fmhz_dbc        = L(f) at F MHz offset, every source
    isf_linearity_pct  = largest change of h from the charge to twice it, at each node's check kick
    isf_window_end_pct = largest |h| at the ends of a node's window, % of its peak
    kicked_edge_moved_ps = largest shift of the edge, from the kicks before, as it reaches a
                       kicked node (read two stages before it)
"""
from __future__ import annotations

import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ametap import jitter, slavepath, spice  # noqa: E402
from ametap.loopbench import read_wrdata  # noqa: E402

# ---- run -------------------------------------------------------------------------------------
FREQ_MHZ     = 500.0
T0_NS        = 1.0        # first source edge
SETTLE       = 3          # cycles before the reference cycle
TMAX_PS      = 10         # largest time step, T/200
INSIDE       = 16         # kicks in a node's window
OUTSIDE      = 4          # kicks over the rest of the cycle
SPACING      = 4          # stages between nodes kicked in one cycle
READ_AHEAD   = 2          # stages from a kicked node to its readout
KICK_PS      = 1.5        # a kick's charge: this shift at its node's steepest instant
STEPS        = ".option trtol=1"   # the default, 7, left 0.2 to 0.5 ps of step noise on kicked edges
CHECK_TIMES  = 2          # the second size, a multiple of the first
HALF_WIDTH   = 2.0        # ps, half the base of a kick's triangle
REACH        = 3.0        # a window: this many stage delays either side of the crossing
BAND_HZ      = (1e6, 250e6)
NOISE_SWEEP  = "dec 4 1e6 3.2e8"
PN_MHZ       = (1, 10, 100)

# ---- checks ------------------------------------------------------------------------------------
PERIODIC_PS  = 0.2        # the two unkicked cycles of the kick run against each other
GLITCH_PS    = 20.0       # a kicked node carried back over vdd/2 and on again
LINEAR_PCT   = 15.0       # h at twice the charge against h at the charge; each reading carries
                          # about 0.05 ps of step noise, 3 to 5 % of a 1.5 ps shift
WINDOW_PCT   = 25.0       # |h| at a window's end against the node's peak
MOVED_PS     = 4.0        # the edge's shift from earlier kicks as it reaches a kicked node
WHITE_FLAT   = 0.10       # a white density's spread over the sweep
BLOCKS       = ("receiver", "coarse", "fine", "unit_output", "buffer")


# ---- decks -------------------------------------------------------------------------------------
def cycles_of() -> int:
    """Cycles of the kick run: settling, reference, each group's kicks, the second size, reference."""
    return SETTLE + 1 + SPACING * (INSIDE + OUTSIDE) + SPACING + 1


def reference_deck(code, probes: list[str], vdda: float) -> str:
    per = 1e6 / FREQ_MHZ
    stop = T0_NS + (SETTLE + 1) * per / 1e3 + 0.1
    return slavepath.deck("jitter bench, reference", "Vdd vdd 0 {vdd}", per, T0_NS, stop, code,
                          TMAX_PS, " ".join(f"v({x})" for x in probes), clk0_buffer=False,
                          extra=(STEPS,), vdda=vdda)


def kick_deck(code, nodes: list[str], plan: dict, vdda: float) -> str:
    per = 1e6 / FREQ_MHZ
    stop = T0_NS + cycles_of() * per / 1e3
    extra = [STEPS]
    for i, node in enumerate(nodes):
        kicks = plan.get(node, [])
        if kicks:
            times, charges = zip(*kicks)
            extra.append(f"Ik{i} 0 {node} pwl({jitter.kick_pwl(list(times), list(charges), HALF_WIDTH)})")
    probes = " ".join(f"v({x})" for x in ["pad"] + nodes)
    return slavepath.deck("jitter bench, charge kicks", "Vdd vdd 0 {vdd}", per, T0_NS, stop, code,
                          TMAX_PS, probes, clk0_buffer=False, extra=tuple(extra), vdda=vdda)


def noise_deck(copies: list[str], count: int, vdda: float) -> str:
    lines = ["* jitter bench, noise of each stage held at each instant", spice.header(),
             f".param vdd={vdda:.5f}", "Vdd vdd 0 {vdd}", "Vin nin 0 dc 0 ac 1", "Rin nin 0 1k"]
    lines += copies
    lines += [".control", "set filetype=binary",
              "op", "write op.raw",
              f"noise v(s{count - 1}) Vin {NOISE_SWEEP} 1", "setplot noise1", "write noise.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ---- reading -----------------------------------------------------------------------------------
def chains(folder: Path, nodes: list[str], vdd: float, cycles: list[int]) -> tuple[dict, dict]:
    """Crossing times (ps) of the edge at pad and every node in each listed cycle, and the
    waveforms."""
    t, v = read_wrdata(folder / "wave.txt")
    t = t * 1e12
    per = 1e6 / FREQ_MHZ
    edges = []
    for x in ["pad"] + nodes:
        if f"v({x})" not in v:
            raise spice.SimError(f"{folder}: no waveform of {x}")
        edges.append(jitter.clean_edges(t, v[f"v({x})"], vdd / 2, per / 4, GLITCH_PS))
    out = {k: jitter.edge_chain(edges, T0_NS * 1e3 + k * per - per / 4, per / 2) for k in cycles}
    return out, {"t": t, **v}


def main() -> int:
    ap = argparse.ArgumentParser(description="random jitter of the slave path, an estimate")
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    ap.add_argument("--png", default=None, help="draw the phase noise by source into this file")
    a = ap.parse_args()
    if a.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = spice.corner_name()
    # every block and source on vdda, the pin less the model's drop of the supply filter
    vdd = slavepath.vdda(corner, FREQ_MHZ)
    per = 1e6 / FREQ_MHZ
    code, origin = slavepath.lock_code(corner, FREQ_MHZ, spice.workdir("jitter_lock"))
    path = slavepath.edge_nodes(code)
    nodes = [n for n, _ in path]
    block = dict(path)

    # ---- stages and the nets they hold
    text = ""
    for line in spice.netlist().splitlines():
        if line.startswith(".include"):
            text += Path(line.split(None, 1)[1].strip()).read_text() + "\n"
    top = slavepath.path_lines(clk0_buffer=False) + slavepath.clock_input_copy("tap90").splitlines()
    devices = jitter.flatten(top, jitter.parse_subckts(text))
    fixed = set(nodes) | set(slavepath.PINS) | {"pad", "src"}
    stages, held = {}, set()
    for n in nodes:
        main_group, drivers, free = jitter.stage(devices, n, fixed)
        stages[n] = (main_group + drivers, free)
        held |= jitter.held_nets(n, main_group + drivers, free)

    # ---- reference run: crossings, windows, kick instants
    ref_dir = spice.workdir("jitter_reference")
    probes = ["pad"] + nodes + sorted(held - set(nodes) - {"pad"})
    spice.run(reference_deck(code, probes, vdd), ref_dir)
    ref, wave = chains(ref_dir, nodes, vdd, [SETTLE])
    start = T0_NS * 1e3 + SETTLE * per
    cross = ref[SETTLE] - start                 # ps from the cycle's start, pad first
    if cross[-1] >= per:
        raise ValueError(f"the path takes {cross[-1]:.0f} ps, more than a cycle")
    spans = jitter.windows(cross, REACH)
    offsets = {n: jitter.kick_offsets(w, per, INSIDE, OUTSIDE) for n, w in zip(nodes, spans)}
    check = {n: int(np.argmin(np.abs(offsets[n][:INSIDE] - 0.5 * (cross[i] + cross[i + 1]))))
             for i, n in enumerate(nodes)}

    # ---- every stage held at every kick's instant: its current and its noise
    t_ref = wave["t"]
    copies, owner, bias_of = [], [], []
    for n in nodes:
        group, free = stages[n]
        for j, off in enumerate(offsets[n]):
            when = start + math.fmod(off, per)
            bias = {x: float(np.interp(when, t_ref, wave[f"v({x})"]))
                    for x in jitter.held_nets(n, group, free)}
            count = len(owner)
            copies += jitter.copy_lines(f"k{count}", n, group, free, bias)
            copies.append(f"Hs{count} s{count} {'0' if count == 0 else f's{count - 1}'} Vhk{count} 1")
            owner.append((n, j))
            bias_of.append(when)
    noise_dir = spice.workdir("jitter_noise")
    spice.run(noise_deck(copies, len(owner), vdd), noise_dir)
    op_names, op_data = jitter.read_raw(noise_dir / "op.raw")
    freq, dev = jitter.device_noise(*jitter.read_raw(noise_dir / "noise.raw"))

    # ---- kick charges: each shifts its node's edge by about KICK_PS
    charge = {}
    for n in nodes:
        mine = [c for c, (m, j) in enumerate(owner) if m == n and j < INSIDE]
        current = []
        for c in mine:
            name = f"i(vhk{c})"
            if name not in op_names:
                raise ValueError(f"no operating point current {name}")
            current.append(op_data[0, op_names.index(name)])
        when = np.array([bias_of[c] for c in mine])
        v = wave[f"v({n})"]
        slope = (np.interp(when + 1.0, t_ref, v) - np.interp(when - 1.0, t_ref, v)) / 2e-12
        size = jitter.capacitance(np.array(current), slope) * np.max(np.abs(slope)) * KICK_PS * 1e-12
        # Nodes four stages apart switch the same way: their kicks alternate in sign, so that
        # their shifts cancel along the path and no kick finds the edge moved by those before it.
        charge[n] = size if (nodes.index(n) // SPACING) % 2 == 0 else -size

    # ---- kick plan: group g holds the nodes i = g (mod SPACING); cycle of (g, j) kicks each
    plan: dict = {}
    cycle_of, check_cycle = {}, {}
    k = SETTLE + 1
    for g in range(SPACING):
        for j in range(INSIDE + OUTSIDE):
            for i, n in enumerate(nodes):
                if i % SPACING == g:
                    plan.setdefault(n, []).append((T0_NS * 1e3 + k * per + offsets[n][j], charge[n]))
            cycle_of[(g, j)] = k
            k += 1
    for g in range(SPACING):
        for i, n in enumerate(nodes):
            if i % SPACING == g:
                plan[n].append((T0_NS * 1e3 + k * per + offsets[n][check[n]], CHECK_TIMES * charge[n]))
        check_cycle[g] = k
        k += 1
    last_ref = k
    if last_ref + 1 != cycles_of():
        raise RuntimeError("the kick plan and the run's length disagree")

    kick_dir = spice.workdir("jitter_kicks")
    spice.run(kick_deck(code, nodes, plan, vdd), kick_dir)
    wanted = [SETTLE, last_ref] + list(cycle_of.values()) + list(check_cycle.values())
    run, _ = chains(kick_dir, nodes, vdd, wanted)
    r_a, r_b = run[SETTLE] - SETTLE * per, run[last_ref] - last_ref * per
    drift = float(np.max(np.abs(r_a - r_b)))
    base = 0.5 * (r_a + r_b)

    def shift(cycle: int) -> np.ndarray:
        return run[cycle] - (base + cycle * per)

    isf = {n: np.zeros(INSIDE + OUTSIDE) for n in nodes}
    moved = 0.0                                 # the edge's shift as it reaches a kicked node
    for (g, j), cyc in cycle_of.items():
        d = shift(cyc)
        for i, n in enumerate(nodes):
            if i % SPACING == g:
                isf[n][j] = jitter.own_shift(d, i + 1, READ_AHEAD) * 1e-12 / charge[n]
                moved = max(moved, abs(d[max(i + 1 - READ_AHEAD, 0)]))
    linear, ends = {}, {}
    for g, cyc in check_cycle.items():
        d = shift(cyc)
        for i, n in enumerate(nodes):
            if i % SPACING == g:
                moved = max(moved, abs(d[max(i + 1 - READ_AHEAD, 0)]))
                h2 = jitter.own_shift(d, i + 1, READ_AHEAD) * 1e-12 / (CHECK_TIMES * charge[n])
                h1 = isf[n][check[n]]
                if h1 == 0:
                    raise ValueError(f"no edge shift at the check kick of {n}")
                linear[n] = abs(h2 / h1 - 1) * 100
    for n in nodes:
        peak = np.max(np.abs(isf[n][:INSIDE]))
        if peak <= 0:
            raise ValueError(f"node {n}: no edge shift anywhere in its window")
        ends[n] = 100 * max(abs(isf[n][0]), abs(isf[n][INSIDE - 1])) / peak
    worst_linear, worst_end = jitter.worst(linear), jitter.worst(ends)

    # ---- noise through the sensitivity
    f0 = FREQ_MHZ * 1e6
    period_s = per * 1e-12
    white_var = {b: 0.0 for b in BLOCKS}
    flicker = {b: np.zeros_like(freq) for b in BLOCKS}
    for n in nodes:
        group, _ = stages[n]
        mine = [c for c, (m, _) in enumerate(owner) if m == n]
        tau = offsets[n] * 1e-12
        white = np.zeros(len(mine))
        fl = np.zeros((len(group), len(mine), len(freq)))
        for j, c in enumerate(mine):
            for d in range(len(group)):
                if (f"k{c}", d) not in dev:
                    raise ValueError(f"no noise of device {group[d].name} in copy k{c}")
                w, f_ = dev[(f"k{c}", d)]
                white[j] += float(np.mean(w))
                fl[d, j] = f_
            spread = np.ptp(sum(dev[(f"k{c}", d)][0] for d in range(len(group))))
            if spread > WHITE_FLAT * white[j]:
                raise ValueError(f"the white noise at {n}, copy k{c}, is not flat over the sweep")
        white_var[block[n]] += jitter.white_variance(tau, isf[n], white, period_s)
        for d in range(len(group)):
            flicker[block[n]] += jitter.flicker_psd(tau, isf[n], fl[d], period_s)

    # ---- jitter and phase noise
    f1, f2 = BAND_HZ
    figures = {}
    total_w, total_fl = 0.0, np.zeros_like(freq)
    for b in BLOCKS:
        s_w = 2 * white_var[b] / f0
        figures[f"rj_{b}_white_ps"] = math.sqrt(s_w * (f2 - f1)) * 1e12
        figures[f"rj_{b}_flicker_ps"] = math.sqrt(jitter.band_integral(freq, flicker[b], f1, f2)) * 1e12
        total_w += s_w
        total_fl += flicker[b]
    rj_w2 = total_w * (f2 - f1)
    rj_fl2 = jitter.band_integral(freq, total_fl, f1, f2)
    figures["rj_white_ps"] = math.sqrt(rj_w2) * 1e12
    figures["rj_flicker_ps"] = math.sqrt(rj_fl2) * 1e12
    figures["rj_ps"] = math.sqrt(rj_w2 + rj_fl2) * 1e12
    pn = jitter.phase_noise_dbc(f0, total_w + total_fl)
    for mhz in PN_MHZ:
        figures[f"pn_{mhz}mhz_dbc"] = float(np.interp(math.log(mhz * 1e6), np.log(freq), pn))

    spectrum = noise_dir / "phase_noise.csv"
    with open(spectrum, "w") as out:
        out.write("# L(f) dBc/Hz by source, an estimate from impulse sensitivity and .noise "
                  f"(benches/jitter.py, corner {corner}, {spice.view()})\n")
        out.write("f_hz," + ",".join(f"{b}_white,{b}_flicker" for b in BLOCKS) + ",total\n")
        for k_f, f in enumerate(freq):
            cells = []
            for b in BLOCKS:
                cells += [jitter.phase_noise_dbc(f0, np.array([2 * white_var[b] / f0]))[0],
                          jitter.phase_noise_dbc(f0, np.array([flicker[b][k_f]]))[0]]
            out.write(f"{f:.6g}," + ",".join(f"{float(x):.3f}" for x in cells) + f",{pn[k_f]:.3f}\n")

    # ---- report, then the checks
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# jitter bench, corner {corner}, {spice.temp_of():g} C, {spice.vdd_of():g} V at the pin, "
          f"{vdd:.4f} V on vdda, {spice.view()}, "
          f"{FREQ_MHZ:g} MHz: an ESTIMATE from impulse sensitivity and .noise; no run has noise in it")
    print(f"# slave code ({code[0]}, {code[1]}): the model's lock from reset at {FREQ_MHZ:g} MHz "
          f"on {origin}")
    print(f"# {len(nodes)} nodes, {INSIDE + OUTSIDE} kicks a node sized for {KICK_PS:g} ps each, "
          f"{SPACING} stages apart in a cycle, read {READ_AHEAD} stages on; {len(owner)} held "
          f"stages in .noise; band {f1 / 1e6:g} to {f2 / 1e6:g} MHz")
    for i, n in enumerate(nodes):
        j = int(np.argmax(np.abs(isf[n])))
        print(f"# {n:12s} {block[n]:11s} kick {charge[n] * 1e15:+5.2f} fC  h peak "
              f"{isf[n][j] * 1e-3:+7.3f} ps/fC at {offsets[n][j]:7.1f} ps, crossing "
              f"{cross[i + 1]:7.1f} ps, linearity {linear[n]:5.1f} %, window end {ends[n]:5.1f} %")
    print(f"lock_c = {code[0]}")
    print(f"lock_t = {code[1]}")
    print(f"nodes = {len(nodes)}")
    print(f"isf_linearity_pct = {worst_linear[1]:.2f}")
    print(f"isf_window_end_pct = {worst_end[1]:.2f}")
    print(f"unkicked_drift_ps = {drift:.4f}")
    print(f"kicked_edge_moved_ps = {moved:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.startswith("rj") else f"{name} = {value:.2f}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    if a.png:
        draw(spectrum, Path(a.png), corner, code, figures["rj_ps"])
    if drift > PERIODIC_PS:
        raise ValueError(f"the unkicked cycles of the kick run differ by {drift:.3f} ps")
    if moved > MOVED_PS:
        raise ValueError(f"a kick found the edge moved by {moved:.2f} ps by the kicks before it")
    if worst_linear[1] > LINEAR_PCT:
        raise ValueError(f"node {worst_linear[0]}: h moves {worst_linear[1]:.1f} % between the "
                         f"charge and {CHECK_TIMES} times it")
    if worst_end[1] > WINDOW_PCT:
        raise ValueError(f"node {worst_end[0]}: |h| at its window's end is {worst_end[1]:.1f} % "
                         "of its peak")
    return 0


def draw(spectrum: Path, out: Path, corner: str, code, rj: float) -> None:
    """L(f) by block, white dashed and flicker dotted, and all sources, from the bench's table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = np.genfromtxt(spectrum, delimiter=",", names=True, skip_header=1)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, b in enumerate(BLOCKS):
        color = f"C{k}"
        ax.semilogx(figures["f_hz"], figures[f"{b}_white"], "--", color=color, lw=1,
                    label=f"{b.replace('_', ' ')}, white")
        ax.semilogx(figures["f_hz"], figures[f"{b}_flicker"], ":", color=color, lw=1.2,
                    label=f"{b.replace('_', ' ')}, flicker")
    ax.semilogx(figures["f_hz"], figures["total"], "k-", lw=2, label="all sources")
    ax.set_xlabel("offset from 500 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Slave-path phase noise at {corner}: an ESTIMATE from impulse sensitivity and "
                 f".noise\n{spice.view()}, slave code {code}, rj {rj:.3f} ps rms from 1 to 250 "
                 f"MHz\ndrawn by benches/jitter.py --corner {corner} --png, "
                 f"{time.strftime('%Y-%m-%d', time.gmtime())}", fontsize=7.5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, OSError, ValueError, RuntimeError) as e:
        print(f"jitter bench failed: {e}", file=sys.stderr)
        sys.exit(2)
