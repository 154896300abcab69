# =============================================================================
# loopbench.py  the closed loop at 500 MHz, in two runs
# =============================================================================
"""The closed loop at one corner, in the specification's two-run form.

Settling run. Receiver, detector and the loads of the receiver's drivers on transistors; the four
master units and the divider behavioural (Verilog transport delays in the d_cosim top), each unit
on its own code word, its rising and falling delays from the unit bench at this corner; the control
logic itself in the same top. The detector's d input comes through a real unit output stage (the
fine interpolator and the output inverter of blocks/ametap_unit.sp), so its edge is a unit's:

    t(PD.d) = t(rx) + sum_k d_e(c_k, t_k) - shift + d_stage + lag

shift = bridges + d_regen + d_stage + lag_0 - b is taken out of the table (a quarter from each
unit), d_regen the Verilog's fixed delay on the receiver's edge (it puts each edge back on the
earliest phase seen, settle_top.sv), d_stage from a short run of that stage alone at this corner,
lag_0 the lag's expected mean (none once the edge is regenerated), and b the
detector's balance with the stage's edge less its balance with a whole unit's at the code, both
searched on transistors in the run (so that the detector decides where it does on a unit's edge,
never at the model's fitted balance: a ramp into the output inverter gives the unit's 20-80 % time
but not its shape near the latch's threshold); the lag itself
(d_cosim events that reach the Verilog late after a rejected time step) is measured edge by edge
and printed, and the settling run's line is the table's plus lag - lag_0.

Reference run. The whole analog top on transistors, codes held from sources: the master and the
slave at the start code, at each code the settling run's dither visits, and at the code where its
correction turned back when that is no dither code; the slave's word enters through the retimer
after a toggle of ld. Where the transistors put the dither a code off the settling run's, a second
run holds that neighbour. It shows the count of every edge, the detector's majority reading at
each code beside the measured master phase
    phi = t(U4) - t(ref) - T,
the 90 degree edge clk90 - clk0 - T/4 at each code, and the power over a whole divided cycle at
each code the dither can visit, and the power over a whole divided cycle at each code of its pair.
"""
from __future__ import annotations

import importlib.util
import re
import time
from pathlib import Path

import numpy as np

from ametap import loopcheck, spice, unitbench
from ametap.wave import crossings, level_at

ROOT = spice.ROOT
COSIM = ROOT / "benches" / "cosim"
NC, NF = 16, 16
UNITS = 4

# ---- source and loads ------------------------------------------------------------------------
# rppd 50 ohm (w=4u l=0.5u: 49.9 ohm tt, 52.3 ss, 47.5 ff, doc/notes/loop-source.md) and a
# 150 fF cap_cmim pad (10u x 10u).
# The nodeset starts the operating point where the source is: at ss -40 C the kit's rppd found
# none without it (doc/notes/crossing-retime-op-ss-cold.md).
SOURCE = """Vsrc src 0 pulse(0 {vdd} {t0}n 60p 60p {hi}p {per}p)
Xrsrc src pad 0 rppd w=4u l=0.5u b=0
Xpad pad 0 cap_cmim w=10u l=10u
.nodeset v(pad)=0 v(xrsrc.dt)=0
"""
# Each output buffer drives 8 kit flip-flop clock pins (sg13g2_dfrbp_1 CLK, 2.970 fF); its 50 fF
# of clock wire is inside ametap_obuf.
OBUF_LOAD_FF = 8 * 2.970

# ---- reference run ---------------------------------------------------------------------------
REF_T0_NS = 1.0                 # first rising edge of the source
REF_STARTUP = 3                 # reference cycles before the first held code is judged
# reference cycles each held code is kept: the dither's pair and a neighbour that may join it
# carry a whole divided cycle for the power, a visited code its 90 degree edges, and the start
# and the turn only their readings
REF_HOLD = {"start": 5, "lower": 8, "upper": 8, "turn": 6, "visit": 6, "neighbour": 8}
EDGE_HELD = ("lower", "upper", "visit", "neighbour")
POWER_HELD = ("lower", "upper", "neighbour")

# ---- settling run ----------------------------------------------------------------------------
SETTLE_T0_NS = 1.0
SETTLE_RELEASE_NS = 20.0
SETTLE_TMAX_PS = 4              # largest analog step: bounds how far a rejected step reaches back
SETTLE_HELD = 8                 # divided cycles lock must be held
BRIDGE_PS = 1.0 + 1.0           # adc_bridge and d_cosim output delays
DAC_RISE_PS = 60.0
# A rejected step's lag lies between none and one step, and the residual of the output stage's
# ramp adds a few tenths: with 5 ps steps the worst edge came to 5.03 ps against this bound.
COSIM_LAG_MAX_PS = 5.0
# The receiver's edge into U1 is regenerated in the Verilog on the earliest phase seen from
# SETTLE_LEARN_NS on (settle_top.sv), REGEN_PS after it: the table takes REGEN_PS out, and the
# lag left is the earliest edge's own, a few tenths of a ps.
SETTLE_LEARN_NS = 5.0
REGEN_PS = 10.0
COSIM_LAG_TABLE_PS = 0.0
COSIM_REVERSAL = r"Error: time reversal \([^)]*\) in Icarus Shim VPI!"


def supply_param(vdda: float) -> str:
    """The deck's vdd at the blocks' own supply: every source and block of a settling-run deck
    then sits on vdda, the filter's drop (the model's) below the pin."""
    return f".param vdd={vdda:.5f}"


def thermo(code: int, n: int) -> list[int]:
    return [1 if i < code else 0 for i in range(n)]


def _bench_module(name: str):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _cosim_build():
    spec = importlib.util.spec_from_file_location("cosim_build", COSIM / "build.py")
    build = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(build)
    return build


def subckt_ports(name: str) -> list[str]:
    """The port list of a block's .subckt line, continuation lines included."""
    text = (spice.BLOCKS / f"{name}.sp").read_text()
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not m:
        raise spice.SimError(f"no .subckt {name} in blocks/{name}.sp")
    return m.group(1).replace("\n+", " ").split()


def unit_output_stage(prefix: str, node_in: str, node_out: str) -> str:
    """The unit's output inverter and its wire (every device of ametap_unit on node out), renamed."""
    lines = []
    text = (spice.BLOCKS / "ametap_unit.sp").read_text()
    for line in text.splitlines():
        f = line.split("$")[0].split()
        if len(f) >= 3 and f[0][0] in "XC" and f[1] == "out" and not f[0].upper().startswith("XF"):
            nodes = [{"out": node_out, "y": node_in, "vss": "0"}.get(n, n) for n in f[1:5 if f[0][0] == "X" else 3]]
            rest = f[5:] if f[0][0] == "X" else f[3:]
            lines.append(" ".join([f[0] + prefix] + nodes + rest))
    if not any(x.upper().startswith("XP") for x in lines) or not any(x.upper().startswith("XN") for x in lines):
        raise spice.SimError("no output inverter found on node out in blocks/ametap_unit.sp")
    return "\n".join(lines)


def top_wire(name: str, node: str) -> str:
    """A wire estimate of the analog top (blocks/ametap_analog.sp), on node."""
    text = (spice.BLOCKS / "ametap_analog.sp").read_text()
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not m:
        raise spice.SimError(f"ametap_analog: no wire {name}")
    return f"{name} {node} 0 {m.group(1)}"


def write_unit_table(delay, path: Path, shift_rise_ps: float = 0.0, shift_fall_ps: float = 0.0) -> None:
    """Verilog functions d_rise(c, t), d_fall(c, t) in ps for every code, from delay(c, t) ->
    (d_rise_ps, d_fall_ps) (the model's table of this corner), less the shifts."""
    lines = ["// generated by ametap/loopbench.py from the unit bench of this run; do not edit",
             "function automatic real d_rise(input integer c, input integer t);",
             "  case (c * 32 + t)"]
    fall = ["function automatic real d_fall(input integer c, input integer t);", "  case (c * 32 + t)"]
    for c in range(NC):
        for t in range(NF + 1):
            dr, df = delay(c, t)
            if not (dr > shift_rise_ps and df > shift_fall_ps):
                raise spice.SimError(f"unit table: code ({c}, {t}) is shorter than the bridges' shift")
            lines.append(f"    {c * 32 + t}: d_rise = {dr - shift_rise_ps:.3f};")
            fall.append(f"    {c * 32 + t}: d_fall = {df - shift_fall_ps:.3f};")
    lines += ["    default: d_rise = 1.0e6;", "  endcase", "endfunction"]
    fall += ["    default: d_fall = 1.0e6;", "  endcase", "endfunction"]
    path.write_text("\n".join(lines + fall) + "\n")


def read_wrdata(path: Path) -> tuple[np.ndarray, dict]:
    """ngspice wrdata with wr_singlescale and wr_vecnames: time, then one column a vector."""
    if not Path(path).exists():
        raise spice.SimError(f"{path}: no waveform written")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise spice.SimError(f"{path}: too few rows or garbled columns")
    return data[:, 0], {n.lower(): data[:, i] for i, n in enumerate(names)}


def _word_sources(word: str, codes: list[tuple[int, int]], times_ns: list[float]) -> list[str]:
    """PWL sources for one code word (c bits then t bits), stepping to codes[i] at times_ns[i]."""
    out = []
    for bits, index, n in (("c", 0, NC), ("t", 1, NF)):
        for i in range(n):
            levels = [thermo(code[index], n)[i] for code in codes]
            name = f"{bits}_{word}{i}"
            if all(x == levels[0] for x in levels):
                out.append(f"V{name} {name} 0 {'{vdd}' if levels[0] else '0'}")
                continue
            pts = [f"0 {'{vdd}' if levels[0] else 0}"]
            for j in range(1, len(codes)):
                if levels[j] != levels[j - 1]:
                    a, b = ("{vdd}" if levels[j - 1] else "0"), ("{vdd}" if levels[j] else "0")
                    pts += [f"{times_ns[j]:.4f}n {a}", f"{times_ns[j] + 0.05:.4f}n {b}"]
            out.append(f"V{name} {name} 0 pwl({' '.join(pts)})")
    return out


# =============================================================================
# reference run
# =============================================================================
def hold_kind(name: str) -> str:
    return name.rstrip("0123456789")


def ref_times(period_ns: float, names: list[str]) -> dict:
    """Times at which each held code steps in, ns (codes step while the reference is low), and
    the run's stop; the first code is also held through the start-up."""
    cycles = [REF_STARTUP] + [REF_HOLD[hold_kind(n)] for n in names]
    edges = np.cumsum([0] + cycles)
    out = {n: REF_T0_NS + (e + 0.55) * period_ns for n, e in zip(names, edges[1:])}
    out["stop"] = REF_T0_NS + edges[-1] * period_ns + 0.6 * period_ns
    return out


def ref_deck(held: list[tuple[str, tuple[int, int]]], period_ns: float, vdda: float) -> str:
    """The whole top, codes held; vdda starts at vdda."""
    per = period_ns * 1000.0
    names = [n for n, _ in held]
    tm = ref_times(period_ns, names)
    codes = [held[0][1]] + [code for _, code in held]
    times = [0.0] + [tm[n] for n in names]
    ports = subckt_ports("ametap_analog")
    lines = ["* ametap loop, reference run: the analog top on transistors, codes held",
             spice.header(), spice.netlist(),
             # At ff -40 C the operating point needs source stepping, which failed without a
             # shunt; ngspice then went on from an operating point without the .ic, vdda at the
             # pin (doc/notes/loop-ref-ic-ff.md). 0.1 pA a volt on every node lets it complete.
             ".option method=trap chgtol=1e-15 rshunt=1e13",
             "Vdd vdd 0 {vdd}",
             SOURCE.format(vdd="{vdd}", t0=REF_T0_NS, hi=per / 2 - 60, per=per),
             "Xtop " + " ".join("pad" if p == "clk_in" else "0" if p == "vss" else p for p in ports)
             + " ametap_analog",
             f".ic v(xtop.vdda)={vdda:.5f}",
             f"Cl90 clk90 0 {OBUF_LOAD_FF:.2f}f  $ 8 flip-flop clock pins",
             f"Cl0  clk0  0 {OBUF_LOAD_FF:.2f}f  $ the same on the reference edge",
             "Cl_up up 0 3f       $ the logic's synchroniser input",
             "Cl_div clk_div 0 5f $ the logic's clock pin"]
    for u in range(1, UNITS + 1):
        lines += _word_sources(f"m{u}_", codes, times)
    lines += _word_sources("s", codes, times)
    # rst_n clears the retimer; each ld toggle loads the slave word that stands at that moment.
    toggles = [0.6] + [x + 0.1 for x in times[1:]]
    pts, level = ["0 0"], 0
    for x in toggles:
        a, b = ("{vdd}" if level else "0"), ("0" if level else "{vdd}")
        pts += [f"{x:.4f}n {a}", f"{x + 0.05:.4f}n {b}"]
        level ^= 1
    lines.append(f"Vld ld 0 pwl({' '.join(pts)})")
    lines.append("Vrst rst_n 0 pwl(0 0 0.3n 0 0.35n {vdd})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {tm['stop']:.4f}n",
              "wrdata ref.txt v(pad) v(clk90) v(clk0) v(clk_div) v(up) v(xtop.m4) v(xtop.rx_pdck) i(vdd) "
              "v(xtop.vdda)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def ref_run(held: list[tuple[str, tuple[int, int]]], period_ns: float, vdd: float, folder: Path,
            early: dict, divided: bool = True, vdda: float | None = None,
            vdda_ic: float | None = None) -> dict:
    """The reference run at its held codes (name, code) in order; early[name] is the side the
    code must read on; divided = False leaves the divider's count to another run. Its figures:
    see the module's equations."""
    wall = time.time()
    vdda = vdd if vdda is None else vdda
    spice.run(ref_deck(held, period_ns, vdda if vdda_ic is None else vdda_ic), folder, timeout=3 * 3600)
    res = ref_figures(folder, period_ns, vdd, [n for n, _ in held], early, divided, vdda)
    res["ref_minutes"] = (time.time() - wall) / 60.0
    return res


def ref_figures(folder: Path, period_ns: float, vdd: float, names: list[str], early: dict,
                divided: bool = True, vdda: float | None = None) -> dict:
    """The reference run's figures, read from its folder: edges at half of vdda (where the blocks
    sit), power at the pin."""
    t, v = read_wrdata(folder / "ref.txt")
    t = t * 1e9
    vdda = vdd if vdda is None else vdda
    per, half = period_ns, vdda / 2
    tm = ref_times(period_ns, names)
    for name in ("v(xtop.rx_pdck)", "v(xtop.m4)", "v(clk0)", "v(clk90)", "v(clk_div)", "v(up)", "i(vdd)"):
        if name not in v:
            raise spice.SimError(f"reference run: {name} not written")
    ref = crossings(t, v["v(xtop.rx_pdck)"], half)
    u4 = crossings(t, v["v(xtop.m4)"], half)
    c0 = crossings(t, v["v(clk0)"], half)
    c90 = crossings(t, v["v(clk90)"], half)
    div = crossings(t, v["v(clk_div)"], half)
    res = {}
    if "v(xtop.vdda)" not in v:
        raise spice.SimError("reference run: v(xtop.vdda) not written")
    late = t > REF_T0_NS + REF_STARTUP * per
    res["vdda_drop_mv"] = float(vdd - np.mean(v["v(xtop.vdda)"][late])) * 1e3
    res["count"] = loopcheck.count_check(ref, u4, c0, c90, div, per, REF_T0_NS + REF_STARTUP * per, t[-1],
                                         divided)

    # phase and sign at each held code: the read before reference edge k is the decision on edge
    # k - 1; the first two decisions after a step may see a disturbed edge and are not judged.
    ends = [tm[n] - per for n in names[1:]] + [t[-1] - 1.6 * per]
    windows = {n: (tm[n] + 1.5 * per, b) for n, b in zip(names, ends)}
    for name, (a, b) in windows.items():
        phase = loopcheck.master_phase(ref, u4, per, a, b)
        reads = [level_at(t, v["v(up)"], r - 0.05) for r in ref if a + per < r < b + per]
        res[f"phase_{name}_ps"] = float(np.mean(phase))
        res[f"sign_{name}"] = loopcheck.sign_check(reads, phase, vdda, early[name])
    # the 90 degree edge once the slave's word has loaded (three slave edges after its toggle) at
    # each code the dither can visit, and the analog supply's power over a whole divided cycle
    for name in names:
        if hold_kind(name) not in EDGE_HELD:
            continue
        a, b = windows[name]
        e = [(c90[(c90 > z)][0] - z) * 1000.0 - per * 250.0 for z in c0
             if a + 1.5 * per < z < b and np.any(c90 > z)]
        if len(e) < 2:
            raise spice.SimError(f"reference run: too few settled 90 degree edges at the {name} code")
        res[f"err90_{name}_ps"] = float(np.mean(e))
        res[f"err90_{name}_spread_ps"] = float(np.ptp(e))
        if hold_kind(name) not in POWER_HELD:
            continue
        a = tm[name] - 0.55 * per
        m = (t >= a) & (t <= a + 8 * per)
        if t[m][-1] - t[m][0] < 7.99 * per:
            raise spice.SimError(f"reference run: no whole divided cycle at the {name} code")
        res[f"power_{name}_mw"] = float(np.trapezoid(-v["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd * 1e3)
    return res


# =============================================================================
# settling run
# =============================================================================
RAMP_GRID_PS = (40, 60, 90, 130, 180, 240, 320, 420, 550)   # bridge ramps tried into the stage


def stage_delay(corner, vdd: float, folder: Path, code: tuple[int, int]) -> dict:
    """The unit output stage that carries the behavioural line's edge to PD.d, on vdd (vdda).

    A whole unit at the code, fed by a 60 ps ramp and loaded by the top's U4 wire and the
    detector, gives the 20-80 % times of PD.d's rising and falling edges. The bridge's ramp into
    the unit's output inverter is then as long as gives PD.d those same times, found on a grid of
    ramps, so that the detector sees a unit's edge and not a faster one. That ramp into the
    output inverter gives the stage's delay from the ramp's mid-point to PD.d at vdd/2, ps. The
    detector's balance is searched on transistors twice, PD.ck from the loaded receiver's driver:
    with PD.d from a whole unit at the code through U4's wire (the balance the settling run must
    decide at), and with PD.d from that stage; the second less the first is the stage's balance
    bias."""
    head = [spice.header(), supply_param(vdd), spice.netlist(), ".option method=trap chgtol=1e-15",
            "Vdd vdd 0 {vdd}", "Vck ck 0 0"]
    lo, hi = 0.2 * vdd, 0.8 * vdd

    def slopes(node: str, name: str) -> list[str]:
        return [f"meas tran {name}r1 when v({node})={lo} rise=1", f"meas tran {name}r2 when v({node})={hi} rise=1",
                f"meas tran {name}f1 when v({node})={hi} fall=1", f"meas tran {name}f2 when v({node})={lo} fall=1"]

    # a whole unit's edge at PD.d
    c, t = code
    bits = thermo(c, NC) + thermo(t, NF)
    pins = [f"c{i}" for i in range(NC)] + [f"t{i}" for i in range(NF)]
    deck = "\n".join(["* a whole unit's edge at PD.d"] + head + [
        "Va a 0 pwl(0 0 1n 0 1.06n {vdd} 4n {vdd} 4.06n 0)",
        "Xu a d ck " + " ".join(pins) + " vdd 0 ametap_unit", *unitbench.ckc_load("ck", "u"),
        *[f"V{q} {q} 0 {'{vdd}' if b else 0}" for q, b in zip(pins, bits)],
        top_wire("Cwm4", "d"), "Xpd ck d up vdd 0 ametap_pd",
        ".control", "tran 2p 8n 0 2p", *slopes("d", "u"), ".endc", ".end", ""])
    v = spice.run(deck, folder / "unit", expect=["ur1", "ur2", "uf1", "uf2"])
    want = {"rise": (v["ur2"] - v["ur1"]) * 1e12, "fall": (v["uf2"] - v["uf1"]) * 1e12}

    # PD.d's edge against the bridge ramp's length
    lines = []
    for k, ramp in enumerate(RAMP_GRID_PS):
        a = f"a{k}"
        lines += [f"Va{k} {a} 0 pwl(0 {{vdd}} 1n {{vdd}} {1 + ramp / 1000:.4f}n 0 4n 0 {4 + ramp / 1000:.4f}n {{vdd}})",
                  unit_output_stage(f"s{k}", a, f"d{k}"), top_wire("Cwm4", f"d{k}").replace("Cwm4", f"Cwm4_{k}", 1),
                  f"Xpd{k} ck d{k} up{k} vdd 0 ametap_pd"]
    meas = [m for k in range(len(RAMP_GRID_PS)) for m in slopes(f"d{k}", f"g{k}")]
    deck = "\n".join(["* bridge ramps into the unit's output inverter"] + head + lines + [
        ".control", "tran 2p 7n 0 2p", *meas, ".endc", ".end", ""])
    v = spice.run(deck, folder / "grid", expect=[m.split()[2] for m in meas])
    ramp = {}
    for edge, (a, b) in (("rise", ("r1", "r2")), ("fall", ("f1", "f2"))):
        got = [(v[f"g{k}{b}"] - v[f"g{k}{a}"]) * 1e12 for k in range(len(RAMP_GRID_PS))]
        # short ramps all give the inverter's own edge: the crossing lies where the curve rises
        below = [k for k in range(len(got) - 1) if got[k] <= want[edge] < got[k + 1]]
        if not below:
            raise spice.SimError(f"stage: PD.d's {edge} time {want[edge]:.1f} ps lies off the ramp grid's "
                                 f"{min(got):.1f} to {max(got):.1f} ps")
        k = below[-1]
        w = (want[edge] - got[k]) / (got[k + 1] - got[k])
        ramp[edge] = RAMP_GRID_PS[k] + w * (RAMP_GRID_PS[k + 1] - RAMP_GRID_PS[k])

    # the stage's delay on those ramps (PD.d rises on the ramp's fall)
    deck = "\n".join(["* bridge ramp into the unit's output inverter"] + head + [
        f"Va a 0 pwl(0 {{vdd}} 1n {{vdd}} {1 + ramp['rise'] / 1000:.4f}n 0 3n 0 {3 + ramp['fall'] / 1000:.4f}n {{vdd}})",
        unit_output_stage("s", "a", "d"), top_wire("Cwm4", "d"), "Xpd ck d up vdd 0 ametap_pd",
        ".control", "tran 2p 5n 0 2p", *slopes("d", "s"),
        f"meas tran tr when v(d)={vdd / 2} rise=1", f"meas tran tf when v(d)={vdd / 2} fall=1",
        ".endc", ".end", ""])
    v = spice.run(deck, folder / "stage", expect=["tr", "tf", "sr1", "sr2", "sf1", "sf2"])

    # the detector's balance on a whole unit's edge at the code and on the stage's, the receiver
    # on PD.ck; at the pin's supply, as the fit's balance, the two decks alike but for PD.d's path
    pd = _bench_module("pd")
    pin = spice.vdd_of(corner)
    deck = pd.loop_deck(pin, f"a whole unit at {code}", pd.whole_unit_path(code))
    on_unit = pd.search_balance(deck, folder / "balance_unit", pin) * 1e12
    deck = pd.loop_deck(pin, "the settling run's output stage", [unit_output_stage("s", "srcd", "m4")],
                        lead=ramp["rise"] * 1e-12, trail=ramp["fall"] * 1e-12, invert=True)
    on_stage = pd.search_balance(deck, folder / "balance_stage", pin) * 1e12
    return {"ramp_rise_ps": ramp["rise"], "ramp_fall_ps": ramp["fall"],
            "balance_bias_ps": on_stage - on_unit, "balance_unit_ps": on_unit, "balance_stage_ps": on_stage,
            "edge_rise_ps": (v["sr2"] - v["sr1"]) * 1e12, "edge_fall_ps": (v["sf2"] - v["sf1"]) * 1e12,
            "unit_rise_ps": want["rise"], "unit_fall_ps": want["fall"],
            "rise_ps": v["tr"] * 1e12 - 1000 - ramp["rise"] / 2,
            "fall_ps": v["tf"] * 1e12 - 3000 - ramp["fall"] / 2}


def settle_deck(vvp: Path, period_ns: float, vdd: float, cycles: int, stage: dict,
                preset: bool = True) -> str:
    build = _cosim_build()
    per = period_ns * 1000.0
    stop = SETTLE_RELEASE_NS + cycles * 8 * period_ns
    outs = build.PORTS["settle_top"]["out"]
    shown = [n for n in outs if not n.startswith(("c_s", "t_s"))]
    lines = ["* ametap loop, settling run: behavioural master units and divider, fitted at this corner",
             spice.header(), supply_param(vdd), spice.netlist(parents=False),
             f".option method=trap chgtol=1e-15",
             "Vdd vdd 0 {vdd}",
             SOURCE.format(vdd="{vdd}", t0=SETTLE_T0_NS, hi=per / 2 - 60, per=per),
             "Xrx pad rx_u1 rx_us rx_pdck rx_clk0 rx_ckb vdd 0 ametap_rx",
             "* each receiver driver sees its loop load: a unit input, a detector input, a buffer",
             "Xld_u1 rx_u1 nc_u1 tap_u1 vdd 0 ametap_obuf  $ input stage as U1's (one unit-input load)",
             "Xld_us rx_us nc_us tap_us vdd 0 ametap_obuf  $ as the slave unit's input",
             "Xob0 rx_clk0 clk0 tap0 vdd 0 ametap_obuf",
             f"Cl0 clk0 0 {OBUF_LOAD_FF:.2f}f",
             "Xdivl rx_ckb nc_div vdd 0 ametap_div8  $ the divider as the receiver's load",
             "Xpd rx_pdck pd_d up vdd 0 ametap_pd",
             "* U4's edge reaches PD.d through the unit's output inverter, from a bridge edge as",
             "* long as the fine interpolator's (u4n is U4's edge inverted, as the fine stage's)",
             unit_output_stage("s", "u4n", "pd_d"),
             top_wire("Cwm4", "pd_d") + "   $ U4 to PD.d, as in the analog top",
             "Cl_up up 0 3f",
             f"Vrst rst_a 0 pwl(0 0 {SETTLE_RELEASE_NS}n 0 {SETTLE_RELEASE_NS + 0.05}n {{vdd}})",
             f"Vpre pre_a 0 {'{vdd}' if preset else 0}",
             "aadc [rx_u1 rx_ckb up rst_a pre_a] [d_clk_rx d_clk_rxb d_up d_rst_n d_preset] abr",
             f".model abr adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
             build.dcosim_lines("settle_top", vvp),
             "adac [{}] [{}] dbr".format(" ".join("d_" + n for n in shown), " ".join(shown)),
             f".model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15"
             f" t_rise={DAC_RISE_PS}p t_fall={DAC_RISE_PS}p)",
             "ainv d_u4 d_u4n dinv",
             ".model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
             "astage [d_u4n] [u4n] sbr",
             f".model sbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15"
             f" t_rise={stage['ramp_fall_ps']:.1f}p t_fall={stage['ramp_rise_ps']:.1f}p)",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "* the run ends once lock has been held (the Verilog's held flag), or at its length",
             f"stop when v(held) > {vdd / 2}",
             f"tran {SETTLE_TMAX_PS}p {stop}n",
             "wrdata settle.txt " + " ".join(f"v({n})" for n in shown + ["up", "rx_pdck", "rx_u1", "pd_d"]),
             ".endc", ".end", ""]
    return "\n".join(lines)


def settle_run(delay, preset, div_cq_ps: float, period_ns: float,
               vdd: float, corner, folder: Path, cycles: int, code: tuple[int, int]) -> dict:
    """The settling run from a preset (c, t), or from reset (None); lock, the code history and the
    measured lags. The output stage's edge is a unit's at code, one near the dither, and the
    detector decides at its balance on a whole unit's edge there, measured on transistors."""
    build = _cosim_build()
    folder.mkdir(parents=True, exist_ok=True)
    stage = stage_delay(corner, vdd, folder / "stage", code)
    # a rising U4 event: d_inverter, then the bridge's falling ramp (its mid-point), then the stage
    shift = {"rise": BRIDGE_PS + 1.0 + stage["ramp_rise_ps"] / 2 + stage["rise_ps"],
             "fall": BRIDGE_PS + 1.0 + stage["ramp_fall_ps"] / 2 + stage["fall_ps"]}
    shift = {k: x + REGEN_PS + COSIM_LAG_TABLE_PS for k, x in shift.items()}
    shift["rise"] -= stage["balance_bias_ps"]
    # a quarter of the shift from each unit: the sum over the line is what reaches PD.d
    write_unit_table(delay, folder / "unit_table.vh", shift["rise"] / UNITS, shift["fall"] / UNITS)
    (folder / "div_table.vh").write_text(
        "// generated by ametap/loopbench.py from the divider bench of this run; do not edit\n"
        f"localparam real DIV_CQ_PS = {div_cq_ps:.3f};\n")
    (folder / "loop_params.vh").write_text(
        "// generated by ametap/loopbench.py: the settling run's preset\n"
        f"localparam int C_INIT = {preset[0] if preset else 0};\n"
        f"localparam int T_INIT = {preset[1] if preset else 0};\n"
        f"localparam int HELD = {SETTLE_HELD + 1};\n"
        f"localparam real PERIOD_PS = {period_ns * 1000.0:.3f};\n"
        f"localparam real LEARN_PS = {SETTLE_LEARN_NS * 1000.0:.1f};\n"
        f"localparam real REGEN_PS = {REGEN_PS:.1f};\n")
    vvp = build.build("settle_top", folder, folder)
    wall = time.time()
    spice.run(settle_deck(vvp, period_ns, vdd, cycles, stage, preset is not None), folder, timeout=3 * 3600, known=[COSIM_REVERSAL])
    res = settle_figures(folder, delay, vdd, period_ns, stage["balance_bias_ps"])
    res.update({"settle_minutes": (time.time() - wall) / 60.0},
               **{f"stage_{k}": x for k, x in stage.items()})
    return res


def settle_figures(folder: Path, delay, vdd: float, period_ns: float, bias_ps: float) -> dict:
    """The settling run's lock, code history and lags, read from its folder; bias_ps is the
    balance bias the run's rising PD.d edges carry on purpose (see the module's equations)."""
    t, v = read_wrdata(folder / "settle.txt")
    t = t * 1e9
    half, per = vdd / 2, period_ns
    res = {}
    rev = [(float(a) - float(b)) * 1e12 for a, b in
           re.findall(r"time reversal \(([-+0-9.e]+)->([-+0-9.e]+)\)", (folder / "ngspice.log").read_text())]
    res["cosim_reversals"] = len(rev)

    def word(prefix, when):
        return int(sum((level_at(t, v[f"v({prefix}{i})"], when) > half) << i for i in range(5)))

    div_up = crossings(t, v["v(clk_div)"], half)
    div_up = div_up[div_up > SETTLE_RELEASE_NS]
    if len(div_up) < 10:
        raise spice.SimError("settling run: the divided clock did not run")
    tdiv = float(np.median(np.diff(div_up)))
    # the codes in force at each divided-clock edge (read just before it)
    history, units = [], []
    for e in div_up:
        units.append(tuple((word(f"cm{u}b", e - 0.5), word(f"tm{u}b", e - 0.5)) for u in range(1, UNITS + 1)))
        history.append((word("cmb", e - 0.5), word("tmb", e - 0.5)))
    res["history"], res["units"] = history, units
    res["k"] = word("kb", t[-1] - 0.5)
    lock_up = crossings(t, v["v(lock)"], half)
    lock_dn = crossings(t, v["v(lock)"], half, rising=False)
    res["cal_fail"] = int(np.max(v["v(cal_fail)"][t > SETTLE_RELEASE_NS]) > half)
    res["locked"], res["lock_cycles"] = 0, float("nan")
    if len(lock_up):
        t_lock = float(lock_up[0])
        res["lock_cycles"] = (t_lock - SETTLE_RELEASE_NS) / tdiv
        held = (t[-1] - t_lock) / tdiv
        res["locked"] = int(not np.any(lock_dn > t_lock) and held >= SETTLE_HELD and not res["cal_fail"])
        res["lock_index"] = int(np.searchsorted(div_up, t_lock))

    # the line's lag: PD.d against the receiver's edge into U1, less the table's sum (the lag's
    # expected part taken out, the balance bias put in), on edges whose four codes held still
    # through the edge's flight
    rx = crossings(t, v["v(rx_u1)"], half)
    pdd = crossings(t, v["v(pd_d)"], half)
    lags = []
    for r in rx[rx > SETTLE_RELEASE_NS + 2 * per]:
        i = int(np.searchsorted(div_up, r))
        if i == 0 or i >= len(div_up) or r - div_up[i - 1] < 0.2 * per or div_up[i] - r < 1.3 * per:
            continue
        want = r + (sum(delay(*code)[0] for code in units[i]) - COSIM_LAG_TABLE_PS + bias_ps) / 1000.0
        hit = pdd[(pdd > want - per / 4) & (pdd < want + per / 4)]
        if len(hit) == 1:
            lags.append((hit[0] - want) * 1000.0)
    res["lag_edges"] = len(lags)
    res["lag_mean_ps"] = float(np.mean(lags)) if lags else float("nan")
    res["lag_max_ps"] = float(np.max(np.abs(lags))) if lags else float("nan")
    return res
