# =============================================================================
# slavepath.py  slave path netlist, lock code and edge figures
# =============================================================================
"""The slave path of the analog top, wired as in blocks/ametap_analog.sp: the pad source, the
receiver (its U1 and PD.ck drivers into unit-input loads, ob into the divider), the slave unit,
the clk90 buffer into eight clock pins with its tap on the retimer's clock input, and, where
asked, the clk0 buffer with the same loads.

The lock code of a corner is the model's: the RTL from reset inside the edge model, on the
fitted tables that `ametap/fit.py --corner C --cases` committed for that corner, at the rate's
drop of the supply filter; vdda() is the pin less that drop.

    duty   = (t_fall - t_rise) / T over whole cycles, crossings at vdd/2
    movement = t(clk90 edge k) - t(the same edge of a ripple-free run)
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ametap import fit, model, spice, unitbench
from ametap.loopbench import SOURCE
from ametap.wave import crossings

NC, NF = 16, 16
CPIN_FF = 2.970                  # sg13g2_dfrbp_1 CLK rise_capacitance, typ 1.20 V 25 C Liberty
NPINS = 8
C_PINS = [f"cq{i}" for i in range(NC)]
T_PINS = [f"tq{i}" for i in range(NF)]
PINS = C_PINS + T_PINS
CASES = spice.ROOT / "tests" / "cases"


# ---- codes ---------------------------------------------------------------------------------
def word(code: tuple[int, int]) -> list[int]:
    """Thermometer bits of (c, t): c0..c15, then t0..t15."""
    c, t = code
    if not (0 <= c < NC and 0 <= t <= NF):
        raise ValueError(f"code {code} out of range")
    return [1 if i < c else 0 for i in range(NC)] + [1 if i < t else 0 for i in range(NF)]


def code_sources(code: tuple[int, int], supply: str = "vdd") -> list[str]:
    """The slave word held by the retimer's outputs: a set bit on the path's own supply."""
    return [f"V{p} {p} 0 0" if not b else f"V{p} {p} {supply} 0"
            for p, b in zip(PINS, word(code))]


def lock_code(corner: str, mhz: float, folder: Path) -> tuple[tuple[int, int], str]:
    """(c, t) where the model's search from reset locks at this rate, and the table's origin.

    A crossing corner takes the table of its process. A run that does not lock, or locks with
    the master units on different codes, raises ValueError. The search stops on the cycle that
    raises lock: the code there is the whole search's lock_code, and the walks after it (K and
    the handover trials, about 500 cycles) give nothing this code needs.
    """
    table, params = fit.read_cases(corner, mhz)
    table_path = CASES / f"model_table_{spice.CORNERS[corner]['process']}.csv"
    res = model.lock_search(table, params, 1e6 / mhz, seed=int(mhz), folder=folder, until_lock=True)
    code = res.get("lock_code")
    if not res.get("locked") or res.get("cal_fail"):
        raise ValueError(f"the model does not lock at {mhz:g} MHz on {table_path.name}")
    if not (isinstance(code, (list, tuple)) and len(code) == 2 and all(isinstance(x, int) for x in code)):
        raise ValueError(f"the model locks with the master units apart: {code}")
    return (code[0], code[1]), f"tests/cases/{table_path.name} ({table.source.removeprefix('# ')})"


def vdda(corner: str, mhz: float) -> float:
    """The blocks' supply at a rate: the pin less the filter's drop in the committed model."""
    return spice.vdd_of(corner) - fit.read_cases(corner, mhz)[1].drop_at(mhz) / 1e3


def edge_nodes(code: tuple[int, int]) -> list[tuple[str, str]]:
    """(node, block) in the order the rising clk90 edge passes them, from the receiver's first
    inverter to clk90: the receiver's US path, the coarse elements in use (forward NANDs up to
    element c, its turn-back NAND, the return NANDs down to return NAND 0), the fine stage, the
    unit's output inverter and the clk90 buffer."""
    c, _ = code
    if not 0 <= c < NC:
        raise ValueError(f"coarse code {c} out of range")
    nodes = [(n, "receiver") for n in ("xrx.a", "xrx.b", "xrx.p", "rx_us")]
    nodes += [(f"xus.xc.f{j}", "coarse") for j in range(1, c + 1)]
    nodes += [(f"xus.xc.b{c}", "coarse")] + [(f"xus.xc.r{j}", "coarse") for j in range(c, 0, -1)]
    nodes += [("xus.r", "coarse"), ("xus.y", "fine"), ("s90", "unit_output")]
    nodes += [(n, "buffer") for n in ("tap90", "xob90.o2", "xob90.o3", "clk90")]
    return nodes


# ---- netlist -------------------------------------------------------------------------------
def unit_input(node: str) -> list[str]:
    """One unit-input load on node: coarse element 0's active and blocked NAND2."""
    lines = []
    for tag, other in (("a", "vdd"), ("b", "0")):
        lines += [f"XL{node}{tag}p1 y{node}{tag} {node} vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2",
                  f"XL{node}{tag}p2 y{node}{tag} {other} vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2",
                  f"XL{node}{tag}n1 y{node}{tag} {node} z{node}{tag} 0 sg13_lv_nmos w=1.6u l=0.13u ng=2",
                  f"XL{node}{tag}n2 z{node}{tag} {other} 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=2"]
    return lines


def clock_input_copy(node: str, tag: str = "") -> str:
    """The analog top's copy of the retimer's clock input (its XPD*, XND* devices on tap0), on
    node; tag keeps the inner nets of a second copy apart."""
    text = (spice.BLOCKS / "ametap_analog.sp").read_text()
    inner = {"dckn", "dcf", "dcfb", "dng1", "dnh1"}
    out = []
    for line in text.splitlines():
        f = line.split("$")[0].split()
        if len(f) >= 5 and f[0][:3] in ("XPD", "XND"):
            nodes = [{"tap0": node, "vss": "0"}.get(n, n + tag if n in inner else n) for n in f[1:5]]
            out.append(" ".join(["XB" + f[0][1:] + tag] + nodes + f[5:]))
    if not any(x.startswith("XBPD") for x in out) or not any(x.startswith("XBND") for x in out):
        raise spice.SimError("ametap_analog: no copy of the retimer's clock input on tap0")
    return "\n".join(out)


def path_lines(clk0_buffer: bool = False, ckc_copy: bool = True) -> list[str]:
    """Receiver with its loads, slave unit, clk90 buffer and its load (top-level nodes); with
    clk0_buffer, the clk0 buffer and its loads on the receiver's fourth driver. The slave's
    coarse clock is node cks: with ckc_copy it drives a copy of the retimer's coarse clock
    input, as where the retimer itself is not in the deck."""
    lines = ["Xrx pad rx_u1 rx_us rx_pdck rx_clk0 rx_ckb vdd 0 ametap_rx",
             "* the receiver's first nodes start where a low pad puts them: at ss -40 C the",
             "* operating point failed on them without this (doc/notes/crossing-retime-op-ss-cold.md)",
             ".nodeset v(xrx.a)={vdd} v(xrx.ab)=0 v(xrx.b)=0",
             "* the receiver's U1 and PD.ck drivers each into one unit-input load"]
    for o in ("rx_u1", "rx_pdck") + (() if clk0_buffer else ("rx_clk0",)):
        lines += unit_input(o)
    lines += ["Xdiv rx_ckb clk_div vdd 0 ametap_div8",
              "Cl_div clk_div 0 3f          $ the logic's clock pin",
              "Xus rx_us s90 cks " + " ".join(PINS) + " vdd 0 ametap_unit",
              "Cws90 s90 0 4f               $ US to its buffer (ametap_analog)",
              "Xob90 s90 clk90 tap90 vdd 0 ametap_obuf",
              f"Cl90 clk90 0 {NPINS * CPIN_FF:.2f}f        $ 8 flip-flop clock pins (the wire is in the buffer)",
              "Cwtap90 tap90 0 2f           $ tap to the retimer's clock input (ametap_analog)"]
    if ckc_copy:
        lines += unitbench.ckc_load("cks", "s")
    if clk0_buffer:
        lines += ["Xob0 rx_clk0 clk0 tap0 vdd 0 ametap_obuf",
                  f"Cl0 clk0 0 {NPINS * CPIN_FF:.2f}f         $ 8 flip-flop clock pins",
                  "Cwtap0 tap0 0 2f             $ tap to the copy of the retimer's clock input",
                  clock_input_copy("tap0", "_0")]
    return lines


def deck(title: str, supply: str, period_ps: float, t0_ns: float, stop_ns: float,
         code: tuple[int, int], tmax_ps: float, probes: str, mismatch: bool = False,
         clk0_buffer: bool = True, extra: tuple[str, ...] = (), vdda: float | None = None) -> str:
    """A transient of the slave path with both buffers (the clk90 buffer alone without
    clk0_buffer), the slave word held at code, from the pad source's first edge at t0_ns; supply
    is the analog supply's source line, extra any further element lines; vdda, where given, is
    the deck's vdd (every block and source on it)."""
    lines = [f"* {title}", spice.header(mismatch=mismatch)]
    if vdda is not None:
        lines.append(f".param vdd={vdda:.5f}")
    lines += [spice.netlist(),
              ".option method=trap chgtol=1e-15", supply,
              SOURCE.format(vdd="{vdd}", t0=t0_ns, hi=f"{period_ps / 2 - 60:.1f}", per=f"{period_ps:.1f}")]
    lines += path_lines(clk0_buffer=clk0_buffer)
    lines.append(clock_input_copy("tap90"))
    lines += code_sources(code)
    lines += list(extra)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tmax_ps}p {stop_ns:.4f}n 0 {tmax_ps}p",
              f"wrdata wave.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


# ---- figures -------------------------------------------------------------------------------
def duty(t: np.ndarray, v: np.ndarray, level: float, t_from: float, cycles: int) -> float:
    """Mean high time over period of the first `cycles` whole cycles that start after t_from, in
    %; each cycle runs from a rising crossing to the next, holds one falling crossing, and lasts
    within a quarter of the others."""
    rise, fall = crossings(t, v, level, True), crossings(t, v, level, False)
    rise = rise[rise > t_from]
    if len(rise) < cycles + 1:
        raise ValueError(f"{len(rise)} rising edges after {t_from:g}, {cycles + 1} needed")
    lengths = np.diff(rise[:cycles + 1])
    if np.any(np.abs(lengths / np.median(lengths) - 1.0) > 0.25):
        raise ValueError("a cycle is a quarter off the others: a runt or a missing edge")
    out = []
    for k in range(cycles):
        a, b = rise[k], rise[k + 1]
        f = fall[(fall > a) & (fall < b)]
        if len(f) != 1:
            raise ValueError(f"{len(f)} falling edges in the cycle from {a:g}")
        out.append((f[0] - a) / (b - a))
    return 100.0 * float(np.mean(out))


def movement(edges: np.ndarray, reference: np.ndarray, period: float, t_from: float,
             count: int, periodic_tol: float) -> np.ndarray:
    """Edge k of a run against edge k of a ripple-free run, for count edges after t_from:

        m_k = edges[k] - (r + k T),   r = mean over the reference's edges j after t_from of
                                           (reference[j] - j T)

    Both runs start alike, so edge k of one is edge k of the other: their first edges must lie
    within T/2, and every gap between edges within T/2 and 3T/2. The reference's edges after
    t_from must be periodic within periodic_tol."""
    if len(reference) < 3 or len(edges) < 3:
        raise ValueError("too few edges")
    for name, x in (("run", edges), ("ripple-free run", reference)):
        gaps = np.diff(x)
        if np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
            raise ValueError(f"an edge of the {name} is missing or extra")
    if abs(edges[0] - reference[0]) >= 0.5 * period:
        raise ValueError("the two runs' first edges are not the same edge")
    j = np.nonzero(reference > t_from)[0]
    if len(j) < 2:
        raise ValueError("too few steady edges in the ripple-free run")
    steady = reference[j] - j * period
    if np.ptp(steady) > periodic_tol:
        raise ValueError(f"the ripple-free run is not periodic: {np.ptp(steady):.3g} pk-pk")
    k = np.nonzero(edges > t_from)[0][:count]
    if len(k) < count:
        raise ValueError(f"{len(k)} edges after {t_from:g}, {count} needed")
    return edges[k] - (steady.mean() + k * period)
