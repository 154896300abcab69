# =============================================================================
# jitter.py  random jitter from impulse sensitivity and device noise
# =============================================================================
"""Random jitter added by the slave path, an estimate from two simulated quantities, after the
impulse-sensitivity treatment of rail-to-rail switching in "Analysis and Design of
Low-Phase-Noise Ring Oscillators" (Dai and Harjani), sections 2 and 3. ngspice has no periodic
noise analysis and its devices are silent in transient, so no run gives the jitter itself.

Impulse sensitivity. A charge q put on node n at instant tau of the cycle (tau from the source's
rising edge) moves the rising clk90 edge that follows; the shift of a full-swing edge passes every
later stage unchanged, so it is read where it has become a pure shift, at the crossing of the
node two stages on (clk90 at most), less the shift two stages back (the pad at least), where the
kick of the node four stages earlier in the same cycle is read:

    h_n(tau) = (D_k(n + 2) - D_k(n - 2)) / q                      s/C
    D_k(m)   = t_k(m) - r(m) - k T                                t_k(m): m's crossing, cycle k
    r(m)     = mean of t_j(m) - j T over the unkicked cycles j

Device noise. At instant tau the devices that drive node n (those joined to n through channels,
and the drivers of their inner static gate lines) are copied and held at the node voltages of that
instant, n itself by a source; the current into that source carries each device's noise. Per
device d, its one-sided density is white (channel thermal, gate and junction shot, terminal
resistances) and flicker:

    S_d(tau, f) = S_w,d(tau) + S_fl,d(tau, f)                    A^2/Hz

Edge jitter of cycle k, i_n the noise current into node n:

    dt_k = sum_n  integral over the cycle of  h_n(tau) i_n(k T + tau) dtau

White part, uncorrelated from cycle to cycle, one-sided over 0 .. f0/2 (f0 = 1/T):

    sigma_w^2  = sum_n sum_(d on n)  integral h_n(tau)^2 S_w,d(tau) / 2 dtau
    S_dt,w(f)  = 2 sigma_w^2 / f0

Flicker part, slow against the cycle, so each device acts with its mean sensitivity (its images
around the clock's harmonics are left out):

    S_dt,fl(f) = sum_n sum_(d on n) ( integral h_n(tau) sqrt(S_fl,d(tau, f)) dtau )^2

Phase noise at f0 and the jitter over the band:

    S_phi(f) = (2 pi f0)^2 (S_dt,w(f) + S_dt,fl(f))               rad^2/Hz
    L(f)     = S_phi(f) / 2                                       dBc/Hz as 10 log10
    rj^2     = integral from f1 to f2 of (S_dt,w(f) + S_dt,fl(f)) df

Integrals over tau are trapezoids around the cycle (the last sample joins the first one period
later); integrals over f follow a power law between the simulated frequencies.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RAILS = ("0", "vdd")


# ---- crossings -------------------------------------------------------------------------------
def crossings_cubic(t: np.ndarray, v: np.ndarray, level: float, rising: bool | None = True) -> np.ndarray:
    """Times where v crosses level, on the cubic through the two samples either side (the
    straight line where the cubic leaves the interval): the straight line between samples
    misplaces a curved edge by a fraction of a step, which differs between runs whose steps
    differ."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 4 or len(t) != len(v):
        raise ValueError("too few samples for crossings")
    a, b = v[:-1], v[1:]
    up = (a < level) & (b >= level)
    down = (a > level) & (b <= level)
    idx = np.nonzero(up if rising else down if rising is False else up | down)[0]
    if len(idx) == 0:
        return np.zeros(0)
    j0 = np.clip(idx - 1, 0, len(t) - 4)
    tt = np.stack([t[j0 + m] for m in range(4)], axis=1)
    vv = np.stack([v[j0 + m] for m in range(4)], axis=1) - level

    def cubic(x):
        out = np.zeros_like(x)
        for m in range(4):
            term = vv[:, m].copy()
            for k in range(4):
                if k != m:
                    term *= (x - tt[:, k]) / (tt[:, m] - tt[:, k])
            out += term
        return out

    lo, hi = t[idx].copy(), t[idx + 1].copy()
    linear = lo + (level - a[idx]) * (hi - lo) / (b[idx] - a[idx])
    f_lo = cubic(lo)
    bracketed = np.sign(f_lo) != np.sign(cubic(hi))
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        f_mid = cubic(mid)
        same = np.sign(f_mid) == np.sign(f_lo)
        lo = np.where(same, mid, lo)
        f_lo = np.where(same, f_mid, f_lo)
        hi = np.where(same, hi, mid)
    return np.where(bracketed, 0.5 * (lo + hi), linear)


def clean_edges(t: np.ndarray, v: np.ndarray, level: float, gap: float, glitch: float) -> np.ndarray:
    """Every crossing of v, rising and falling. A kick on a node in the middle of its swing may
    carry it back over the level and on again within glitch: such a bump counts as its first
    crossing. Crossings must then alternate and lie at least gap apart, or the run fails (a
    runt or a stray edge)."""
    up = crossings_cubic(t, v, level, True)
    down = crossings_cubic(t, v, level, False)
    both = np.sort(np.concatenate([up, down]))
    kind = np.isin(both, up)
    kept: list[tuple[float, bool]] = []
    for x, k in zip(both, kind):
        if len(kept) >= 2 and kept[-2][1] == k and kept[-1][1] != k and x - kept[-2][0] < glitch:
            kept.pop()
            continue
        kept.append((float(x), bool(k)))
    if len(kept) < 2:
        raise ValueError("fewer than two crossings")
    times = np.array([x for x, _ in kept])
    kinds = np.array([k for _, k in kept])
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("two crossings of one direction in a row")
    if np.any(np.diff(times) < gap):
        raise ValueError(f"two crossings {np.min(np.diff(times)):.3g} apart, a runt or a stray edge")
    return times


def edge_chain(edges: list[np.ndarray], start: float, limit: float) -> np.ndarray:
    """The times at which one edge passes each node in order: node 0's first crossing after start,
    then each node's first crossing after the one before, each within limit of it."""
    out, prev = [], start
    for k, e in enumerate(edges):
        later = e[e > prev]
        if len(later) == 0 or later[0] - prev > limit:
            raise ValueError(f"the edge does not reach node {k} within {limit:g} after {prev:g}")
        prev = later[0]
        out.append(prev)
    return np.array(out)


# ---- netlist -----------------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    """One kit transistor of the flattened netlist: hierarchical name, terminals, model, sizes."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: str


def logical_lines(text: str) -> list[list[str]]:
    """Netlist lines as lowercase fields: comments dropped, continuations joined."""
    out: list[list[str]] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("a continuation line opens the netlist")
            out[-1] += line[1:].lower().split()
        else:
            out.append(line.lower().split())
    return out


def parse_subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Subcircuit name -> (ports, element lines)."""
    subs: dict[str, tuple[list[str], list[list[str]]]] = {}
    current = None
    for f in logical_lines(text):
        if f[0] == ".subckt":
            ports = [x for x in f[2:] if "=" not in x]
            current = f[1]
            subs[current] = (ports, [])
        elif f[0] == ".ends":
            current = None
        elif current is not None and not f[0].startswith("."):
            subs[current][1].append(f)
    return subs


def flatten(top: list[str], subs: dict) -> list[Device]:
    """The kit transistors under the top-level element lines, with nets named as ngspice names
    them (instance path, a dot, the net; ports take the net they are joined to)."""
    devices: list[Device] = []

    def walk(lines, prefix: str, nets: dict, depth: int):
        if depth > 8:
            raise ValueError("subcircuits nest deeper than 8")
        for f in lines:
            if not f[0].startswith("x"):
                continue
            pos = [x for x in f[1:] if "=" not in x]
            params = " ".join(x for x in f[1:] if "=" in x)
            if not pos:
                raise ValueError(f"element {f[0]} has no nodes")
            cell, pins = pos[-1], pos[:-1]
            name = prefix + f[0]

            def net(x):
                if x in ("0", "gnd"):
                    return "0"
                return nets.get(x, (prefix + x) if prefix else x)

            if cell in MOS_MODELS:
                if len(pins) != 4:
                    raise ValueError(f"transistor {name} has {len(pins)} terminals")
                devices.append(Device(name, *(net(x) for x in pins), cell, params))
            elif cell in subs:
                ports, body = subs[cell]
                if len(ports) != len(pins):
                    raise ValueError(f"{name}: {len(pins)} nodes for the {len(ports)} ports of {cell}")
                inner = {p: net(x) for p, x in zip(ports, pins)}
                walk(body, name + ".", inner, depth + 1)

    walk([line.lower().split("$")[0].split() for line in top if line.strip()
          and not line.lstrip().startswith(("*", "."))], "", {}, 0)
    return devices


def stage(devices: list[Device], node: str, fixed: set[str]) -> tuple[list[Device], list[Device], set[str]]:
    """The devices that drive node: those joined to it through channels across inner nets (nets
    neither in fixed nor rails), and, one level back, the drivers of their inner gate lines (code
    and select lines inside a block). Returns (channel devices, gate-line drivers, the inner nets
    a copy of them solves for itself)."""
    def channel_group(start: str) -> tuple[list[Device], set[str]]:
        group, seen, todo = [], {start}, [start]
        while todo:
            x = todo.pop()
            for dev in devices:
                if dev in group or x not in (dev.d, dev.s):
                    continue
                group.append(dev)
                for other in (dev.d, dev.s):
                    if other not in seen and other not in fixed and other not in RAILS:
                        seen.add(other)
                        todo.append(other)
        return group, seen

    main, free = channel_group(node)
    if not main:
        raise ValueError(f"no device drives node {node}")
    free.discard(node)
    lines = sorted({dev.g for dev in main} - fixed - set(RAILS) - free - {node})
    drivers: list[Device] = []
    for line in lines:
        group, nets = channel_group(line)
        drivers += [dev for dev in group if dev not in main and dev not in drivers]
        free |= nets
    free.discard(node)
    return main, drivers, free


def copy_lines(tag: str, node: str, group: list[Device], free: set[str], bias: dict) -> list[str]:
    """One stage held at one instant: node on source Vh<tag> at bias[node], every net of the
    group that is neither free nor a rail on its own source at its bias. Devices are named
    x<tag>d<i>, i their place in group."""
    def name(x: str) -> str:
        return x if x in RAILS else f"{tag}_" + re.sub(r"[^a-z0-9_]", "_", x)

    held = sorted({x for dev in group for x in (dev.d, dev.g, dev.s, dev.b)}
                  - free - set(RAILS) - {node})
    for x in [node] + held:
        if x not in bias:
            raise ValueError(f"no bias for net {x} of the stage on {node}")
    lines = [f"Vh{tag} {name(node)} 0 dc {bias[node]:.6f}"]
    lines += [f"Vb{tag}_{i} {name(x)} 0 dc {bias[x]:.6f}" for i, x in enumerate(held)]
    lines += [f"x{tag}d{i} {name(dev.d)} {name(dev.g)} {name(dev.s)} {name(dev.b)} {dev.model} "
              f"{dev.params}".rstrip() for i, dev in enumerate(group)]
    return lines


def held_nets(node: str, group: list[Device], free: set[str]) -> set[str]:
    """The nets a copy of the stage on node holds on sources: every net of its devices that is
    neither free nor a rail, node itself among them."""
    return ({x for dev in group for x in (dev.d, dev.g, dev.s, dev.b)} - free - set(RAILS)) | {node}


# ---- kicks -------------------------------------------------------------------------------------
def windows(c: np.ndarray, reach: float) -> list[tuple[float, float]]:
    """The span of each node's sensitivity, from the chain's crossings c (c[0] the pad, c[1..N]
    the kicked nodes): reach times the node's own stage delay before its crossing, and reach times
    the next stage's delay after it (the node's own again for the last). A node held by a weak
    stage stays sensitive long before it switches, and its own delay is then long too."""
    c = np.asarray(c, float)
    if len(c) < 3 or np.any(np.diff(c) <= 0):
        raise ValueError("the chain's crossings are not in order")
    out = []
    for i in range(1, len(c)):
        before = c[i] - c[i - 1]
        after = c[i + 1] - c[i] if i + 1 < len(c) else before
        out.append((c[i] - reach * before, c[i] + reach * after))
    return out


def kick_offsets(window: tuple[float, float], period: float, inside: int, outside: int) -> np.ndarray:
    """Instants of the kicks at one node: inside spread evenly over its window, ends included,
    and outside spread over the rest of the cycle, at the middles of equal parts."""
    w0, w1 = window
    if not (0 < w1 - w0 < period) or inside < 2 or outside < 0:
        raise ValueError(f"window {window} does not fit a cycle of {period:g}")
    gap = period - (w1 - w0)
    rest = w1 + gap * (np.arange(outside) + 0.5) / max(outside, 1)
    return np.concatenate([np.linspace(w0, w1, inside), rest[:outside]])


def kick_pwl(times: list[float], charges: list[float], half_width: float) -> str:
    """The points of a PWL current (A, ps) whose triangles of base 2 half_width at times carry
    charges (C)."""
    if len(times) != len(charges):
        raise ValueError("one charge a kick")
    order = np.argsort(times)
    ts = np.asarray(times, float)[order]
    if len(ts) > 1 and np.min(np.diff(ts)) <= 2 * half_width:
        raise ValueError("two kicks on one node overlap")
    pts = ["0 0"]
    for k in order:
        t, peak = times[k], charges[k] / (half_width * 1e-12)
        pts += [f"{t - half_width:.3f}p 0", f"{t:.3f}p {peak:.6g}", f"{t + half_width:.3f}p 0"]
    return " ".join(pts)


def capacitance(current: np.ndarray, slope: np.ndarray) -> float:
    """A node's capacitance from its stage's current and its own slope at instants of its swing,
    C = |I| / |dV/dt|, the median over the instants whose slope is at least half the steepest."""
    i, s = np.abs(np.asarray(current, float)), np.abs(np.asarray(slope, float))
    if len(i) != len(s) or len(s) == 0 or np.max(s) <= 0:
        raise ValueError("no swing to size a kick by")
    steep = s >= 0.5 * np.max(s)
    return float(np.median(i[steep] / s[steep]))


def own_shift(d: np.ndarray, c: int, ahead: int) -> float:
    """The shift that the kick on chain node c alone adds (chain index: the pad 0, clk90 last),
    from the shifts d of one kicked cycle: d read ahead stages on (clk90 at most) less d read as
    many stages back (the pad at least), where the kick of the node that many stages back is
    read."""
    d = np.asarray(d, float)
    if not 0 < c < len(d) or ahead < 1:
        raise ValueError(f"chain node {c} is no kicked node of a chain of {len(d)}")
    return float(d[min(c + ahead, len(d) - 1)] - d[max(c - ahead, 0)])


def worst(values: dict) -> tuple[str, float]:
    """The name and value of the largest of values (name -> number)."""
    if not values:
        raise ValueError("nothing to pick the worst of")
    name = max(values, key=lambda k: values[k])
    return name, float(values[name])


# ---- ngspice output ----------------------------------------------------------------------------
def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """An ngspice rawfile of real vectors, binary or ASCII: (names, data[point, vector])."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no rawfile written")
    blob = path.read_bytes()
    head_end = max(blob.find(b"Binary:\n"), blob.find(b"Values:\n"))
    if head_end < 0:
        raise ValueError(f"{path}: no data section")
    header = blob[:head_end].decode("latin-1").splitlines()
    fields = {}
    for line in header:
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        nvars, npoints = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as e:
        raise ValueError(f"{path}: header without variable and point counts") from e
    if "complex" in fields.get("flags", "").lower():
        raise ValueError(f"{path}: complex data, real expected")
    start = next((i for i, line in enumerate(header) if line.lower().startswith("variables:")), None)
    if start is None:
        raise ValueError(f"{path}: no variable list")
    names = []
    for line in header[start + 1:start + 1 + nvars]:
        parts = line.split()
        if len(parts) < 3:
            raise ValueError(f"{path}: garbled variable line '{line}'")
        names.append(parts[1].lower())
    if len(names) != nvars:
        raise ValueError(f"{path}: {len(names)} variables listed, {nvars} announced")
    body = blob[head_end + 8:]
    if blob[head_end:head_end + 8] == b"Binary:\n":
        need = nvars * npoints * 8
        if len(body) < need:
            raise ValueError(f"{path}: {len(body)} bytes of data, {need} expected")
        data = np.frombuffer(body[:need], dtype="<f8").reshape(npoints, nvars)
    else:
        values = body.decode("latin-1").split()
        try:
            nums = [float(x) for k, x in enumerate(values) if k % (nvars + 1) != 0]
        except ValueError as e:
            raise ValueError(f"{path}: garbled value") from e
        if len(nums) != nvars * npoints:
            raise ValueError(f"{path}: {len(nums)} values, {nvars * npoints} expected")
        data = np.array(nums).reshape(npoints, nvars)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return names, data


_NOISE = re.compile(r"^onoise_n\.x(\w+?)d(\d+)\.n(sg13_lv_[np]mos)(?:_(\w+))?$")


def device_noise(names: list[str], data: np.ndarray) -> tuple[np.ndarray, dict]:
    """Per copied device, its white and flicker current densities from a noise run whose output
    is the sum of the held sources' currents through 1 ohm each (the densities in the rawfile are
    amplitudes, V/sqrt(Hz)): (frequency, {(tag, i): (white[f], flicker[f])}) in A^2/Hz. The sum
    of a device's generators must give its own total."""
    if "frequency" not in names:
        raise ValueError("no frequency vector in the noise output")
    freq = data[:, names.index("frequency")]
    parts: dict = {}
    total: dict = {}
    for k, name in enumerate(names):
        m = _NOISE.match(name)
        if not m:
            continue
        key = (m.group(1), int(m.group(2)))
        power = data[:, k] ** 2
        gen = m.group(4)
        if gen is None:
            total[key] = power
        else:
            white, flicker = parts.setdefault(key, [np.zeros_like(freq), np.zeros_like(freq)])
            if gen == "flicker":
                flicker += power
            else:
                white += power
    if not parts:
        raise ValueError("no device noise in the noise output")
    out = {}
    for key, (white, flicker) in parts.items():
        if key not in total:
            raise ValueError(f"device {key} has generators but no total")
        whole = white + flicker
        if np.any(np.abs(whole - total[key]) > 0.02 * total[key] + 1e-40):
            raise ValueError(f"device {key}: its generators do not add up to its total")
        out[key] = (white, flicker)
    if set(total) - set(out):
        raise ValueError("a device has a total but no generators")
    return freq, out


# ---- combination -------------------------------------------------------------------------------
def cyclic_integral(tau: np.ndarray, y: np.ndarray, period: float) -> np.ndarray:
    """Trapezoid integral of y over one cycle sampled at instants tau (any order, within one
    period of each other); the last sample joins the first one period later. y may carry more
    axes after the first."""
    tau = np.asarray(tau, float)
    y = np.asarray(y, float)
    if len(tau) < 2 or y.shape[0] != len(tau):
        raise ValueError("one value an instant, two instants at least")
    if np.ptp(tau) >= period:
        raise ValueError("the instants span more than a cycle")
    order = np.argsort(tau)
    t = np.append(tau[order], tau[order][0] + period)
    v = np.concatenate([y[order], y[order][:1]], axis=0)
    dt = np.diff(t).reshape((-1,) + (1,) * (y.ndim - 1))
    return np.sum(0.5 * (v[1:] + v[:-1]) * dt, axis=0)


def white_variance(tau: np.ndarray, h: np.ndarray, s_white: np.ndarray, period: float) -> float:
    """sigma_w^2 of one node, s^2: h in s/C at the instants tau (s), s_white the one-sided white
    density there (A^2/Hz, summed over the node's devices)."""
    if np.any(np.asarray(s_white) < 0):
        raise ValueError("a negative noise density")
    return float(cyclic_integral(tau, np.asarray(h) ** 2 * np.asarray(s_white) / 2.0, period))


def flicker_psd(tau: np.ndarray, h: np.ndarray, s_flicker: np.ndarray, period: float) -> np.ndarray:
    """S_dt,fl(f) of one device, s^2/Hz: s_flicker[instant, frequency] its one-sided flicker
    density (A^2/Hz) at each instant."""
    s = np.asarray(s_flicker, float)
    if np.any(s < 0):
        raise ValueError("a negative noise density")
    mean = cyclic_integral(tau, np.asarray(h, float)[:, None] * np.sqrt(s), period)
    return mean ** 2


def band_integral(f: np.ndarray, s: np.ndarray, f1: float, f2: float) -> float:
    """Integral of s(f) from f1 to f2, s a power law between neighbouring samples (positive)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    if f1 < f[0] * (1 - 1e-9) or f2 > f[-1] * (1 + 1e-9) or f2 <= f1:
        raise ValueError(f"band {f1:g} to {f2:g} outside the samples {f[0]:g} to {f[-1]:g}")
    if np.any(s <= 0):
        raise ValueError("a density that is not positive")
    total = 0.0
    for a, b, sa, sb in zip(f[:-1], f[1:], s[:-1], s[1:]):
        lo, hi = max(a, f1), min(b, f2)
        if hi <= lo:
            continue
        p = math.log(sb / sa) / math.log(b / a)
        s_lo = sa * (lo / a) ** p
        if abs(p + 1) < 1e-9:
            total += s_lo * lo * math.log(hi / lo)
        else:
            total += s_lo * lo / (p + 1) * ((hi / lo) ** (p + 1) - 1)
    return total


def phase_noise_dbc(f0: float, s_dt: np.ndarray) -> np.ndarray:
    """L(f) in dBc/Hz from the edge's timing density S_dt (s^2/Hz) at carrier f0."""
    return 10.0 * np.log10((2 * math.pi * f0) ** 2 * np.asarray(s_dt, float) / 2.0)
