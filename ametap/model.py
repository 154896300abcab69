# ============================================================================
# model.py  edge-by-edge model of the line, closed by the real logic
# ============================================================================
"""Edge-by-edge model of the ametap loop; the control logic is the RTL itself, under cocotb.

Reference. The receiver's identical drivers give the reference edges r_n at PD.ck and at the
inputs of U1 and US. The period may move with time, with a 50 % duty cycle:
    r_(n+1) = r_n + T(r_n) / 2,        rising for even n, falling for odd n

Unit. A unit at code (c, t) delays a rising input edge by d_rise(c, t) and a falling one by
d_fall(c, t), from the unit bench's table at the corner. Measured points are used as they are.
Elsewhere, with a < c < b the nearest coarse codes measured at every fine code,
    d(c, t) = d(c, 0) + f(c, t) (d(c, 16) - d(c, 0))
    f(c, t) = (1 - w) f(a, t) + w f(b, t),  w = (c - a) / (b - a)
    f(a, t) = (d(a, t) - d(a, 0)) / (d(a, 16) - d(a, 0))
and f is that of the nearest such code outside them. The units sit on vdda, v below the pin by
the filter's drop at the rate. The unit bench gives the table d_m once, v_m below the pin (the
500 MHz drop), and the supply sensitivity s_e(c, t) = a_e + b_e d_m,e(c, t) fitted to five codes
measured at a second level (ametap/fit.py):
    d(c, t; v) = d_m(c, t) + s(c, t) (v - v_m)
It is held as the tables d_pin at v = 0 and d_low at v = dv, which give it exactly as
    d = d_pin + w (d_low - d_pin),    w = v / dv

Line. Each edge takes the code of unit k in force at the moment it enters unit k:
    x_0 = r_n,    x_k = x_(k-1) + g(x_(k-1)) d_e(c_k(x_(k-1)), t_k(x_(k-1))),    k = 1..4
and reaches PD.d at x_4; the master units' scale g is 1 unless a bench steps it. An edge that would leave a unit no later than the edge ahead of it
cancels that edge, and both are lost (a swallowed pulse).

Detector. It precharges while PD.ck and PD.d are both low and decides on the first rising input
after that. With s = t_d - t_ck the skew of the two inputs' first rising edges, b the span about
the balance in which the pd bench's search with the loop's edges saw no decision, and s0 the
balance skew fitted with those edges, which moves with U4's fine code t4 (the fine stage sets
PD.d's edge, the receiver's driver PD.ck's),
    s0(t4) = s0(8) + (ds0/dt) (t4 - 8)
    up = 1 for s < s0 - b/2,    up = 0 for s > s0 + b/2,    a seeded draw inside the band
and the decision reaches the pin at max(t_d, t_ck) + t_res (at the first edge + t_res when the
other edge is outside the band's window |s| <= |s0| + b/2 + 1 ps); up holds its last decision
until then. Hence up = 1 (line early) for D mod T in (T/2, T), the circuit's half-period and
two-period windows. Where PD.d stays high through all of PD.ck's low half (a line whose falling
edges lag its rising ones) the detector never precharges and holds its last decision.

Divider and logic. The divider counts the inverted reference (its ckb rises on the falling
edges r_n, n odd): clk_div rises cq after every eighth one, from a seeded phase 0..7, and falls
four periods later. The logic is the RTL: its synchroniser takes up asynchronously. A word it
changes at time x reaches the units at x + t_q (the kit flip-flop's clock to output). The
slave's word passes the retimer: it applies to edges entering US from R reference periods after
ld toggles (R = 3, the retime bench's load latency).

Figures.
    D             = sum_k d_rise(c_k, t_k)            master line, codes in force
    e             = D - T                              line phase error
    clk90 - clk0  = d_rise(c_s, t_s) + d_obuf          the buffer pair's difference d_obuf
    K_true(c, t)  = (d_rise(c + 1, t) - d_rise(c, t)) / ((d_rise(c, t) - d_rise(c, t - 4)) / 4)
                    (the fine steps above t when t < 4): coarse step over the fine step there
"""
from __future__ import annotations

import bisect
import json
import math
import os
import random
import sys
import xml.etree.ElementTree as ElementTree
from collections import deque
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ametap_ctrl.sv"
UNITS = 4
NF = 16
LOCK_RUN_LIMIT = 400     # divided cycles a run from reset may take to lock
RISE, FALL = 1, 0


# ----------------------------------------------------------------------------
# grid and table
# ----------------------------------------------------------------------------
def fine_rows(n_coarse: int) -> tuple[int, ...]:
    """The coarse codes measured at every fine code: both ends and the middle. With the middle row
    alone the shape at ss strayed up to 1.2 ps a unit from the unit, and the loop bench saw the
    model's line 4.4 to 8.6 ps off the transistors' at coarse code 1, where the ss loop holds its
    codes (doc/notes/model-line-ss.md)."""
    return (0, n_coarse // 2, n_coarse - 1)


def grid(n_coarse: int) -> list[tuple[int, int]]:
    """The model's grid: every coarse code at t = 0 and 16, every fine code on the fine rows."""
    pts = {(c, t) for c in range(n_coarse) for t in (0, NF)}
    pts |= {(c, t) for c in fine_rows(n_coarse) for t in range(NF + 1)}
    return sorted(pts)


class Table:
    """One unit's delays at a corner: (c, t) -> (d_rise_ps, d_fall_ps), interpolated as above."""

    def __init__(self, points: dict, source: str = ""):
        self.source = source
        if not points:
            raise ValueError("empty delay table")
        pts = {}
        for key, val in points.items():
            c, t = (int(x) for x in key)
            dr, df = (float(x) for x in val)
            if not (math.isfinite(dr) and math.isfinite(df) and dr > 0 and df > 0):
                raise ValueError(f"delay at code {(c, t)} is not a positive number: {val}")
            if c < 0 or not 0 <= t <= NF:
                raise ValueError(f"code {(c, t)} outside the code range")
            pts[(c, t)] = (dr, df)
        self.points = pts
        self.n_coarse = max(c for c, _ in pts) + 1
        for c in range(self.n_coarse):
            for t in (0, NF):
                if (c, t) not in pts:
                    raise ValueError(f"table lacks code {(c, t)}: every coarse code needs t = 0 and {NF}")
        self.rows = [c for c in range(self.n_coarse) if all((c, t) in pts for t in range(NF + 1))]
        if not self.rows:
            raise ValueError("table has no coarse code measured at every fine code")
        for c in range(self.n_coarse):
            for e in (0, 1):
                if pts[(c, NF)][e] - pts[(c, 0)][e] <= 0:
                    raise ValueError(f"fine range at coarse code {c} is not positive")
        self._d = [[[self._interp(c, t, rising) for t in range(NF + 1)] for c in range(self.n_coarse)]
                   for rising in (RISE, FALL)]

    def _shape(self, a: int, t: int, e: int) -> float:
        d = self.points
        return (d[(a, t)][e] - d[(a, 0)][e]) / (d[(a, NF)][e] - d[(a, 0)][e])

    def _interp(self, c: int, t: int, rising: int) -> float:
        e = 0 if rising else 1
        if (c, t) in self.points:
            return self.points[(c, t)][e]
        below = [a for a in self.rows if a < c]
        above = [b for b in self.rows if b > c]
        if below and above:
            a, b = below[-1], above[0]
            w = (c - a) / (b - a)
            f = (1 - w) * self._shape(a, t, e) + w * self._shape(b, t, e)
        else:
            f = self._shape(below[-1] if below else above[0], t, e)
        lo, hi = self.points[(c, 0)][e], self.points[(c, NF)][e]
        return lo + f * (hi - lo)

    def d(self, c: int, t: int, rising: int) -> float:
        """Delay of one unit at (c, t) for a rising (1) or falling (0) input edge, ps."""
        if not (0 <= c < self.n_coarse and 0 <= t <= NF):
            raise ValueError(f"code {(c, t)} outside the table")
        return self._d[0 if rising else 1][c][t]

    def rise(self, c: int, t: int) -> float:
        return self.d(c, t, RISE)

    def fall(self, c: int, t: int) -> float:
        return self.d(c, t, FALL)

    def line(self, codes) -> float:
        """Master line delay for a rising edge, every unit at its own code, ps."""
        return sum(self.rise(c, t) for c, t in codes)

    def true_k(self, c: int, t: int, span: int = 4) -> float:
        """Coarse step over fine step at (c, t), rising edge: the step from c to c + 1 (c - 1
        to c at the top code) over the mean of the span fine steps below t (above t when t <
        span), the steps a measurement from the lock code walks over."""
        cc = min(c, self.n_coarse - 2)
        step = self.rise(cc + 1, t) - self.rise(cc, t)
        lo, hi = (t - span, t) if t >= span else (t, t + span)
        return step / ((self.rise(c, hi) - self.rise(c, lo)) / span)

    def lock_window(self, code) -> float:
        """Four of the line's largest common fine steps at the code's coarse code, ps: how far
        from one period a lock may sit (the architecture's 4 LSB)."""
        c = code[0]
        return 4 * UNITS * max(self.rise(c, t + 1) - self.rise(c, t) for t in range(NF))

    # ---- files: tests/cases/model_table_<corner>.csv ----
    @classmethod
    def from_csv(cls, path) -> "Table":
        path = Path(path)
        text = path.read_text().splitlines()
        if not text or not text[0].startswith("#"):
            raise ValueError(f"{path}: the first line must name the run that made the table")
        rows = [l for l in text[1:] if l.strip() and not l.startswith("#")]
        if not rows or [x.strip() for x in rows[0].split(",")] != ["c", "t", "d_rise_ps", "d_fall_ps"]:
            raise ValueError(f"{path}: header 'c,t,d_rise_ps,d_fall_ps' missing")
        pts = {}
        for line in rows[1:]:
            f = [x.strip() for x in line.split(",")]
            if len(f) != 4:
                raise ValueError(f"{path}: bad row '{line}'")
            key = (int(f[0]), int(f[1]))
            if key in pts:
                raise ValueError(f"{path}: code {key} twice")
            pts[key] = (float(f[2]), float(f[3]))
        return cls(pts, source=text[0].lstrip("# ").strip())

    def to_csv(self, path, first_line: str) -> None:
        lines = [f"# {first_line}", "c,t,d_rise_ps,d_fall_ps"]
        lines += [f"{c},{t},{dr:.3f},{df:.3f}" for (c, t), (dr, df) in sorted(self.points.items())]
        Path(path).write_text("\n".join(lines) + "\n")

    def blend(self, low: "Table", w: float) -> "Table":
        """The table a fraction w of the way to low, point by point: the unit at a supply w of
        the way from this table's level to low's (vdda = vdd - drop, w = drop / dv)."""
        if set(low.points) != set(self.points):
            raise ValueError("the two supply levels' tables are on different grids")
        pts = {k: tuple(a + w * (b - a) for a, b in zip(self.points[k], low.points[k])) for k in self.points}
        return Table(pts, source=f"{self.source}; at {w:.3f} of the way to the lower supply's table")

    def as_json(self) -> list:
        return [[c, t, dr, df] for (c, t), (dr, df) in sorted(self.points.items())]

    @classmethod
    def from_json(cls, rows, source: str = "") -> "Table":
        return cls({(r[0], r[1]): (r[2], r[3]) for r in rows}, source=source)


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------
# Kit flip-flop sg13g2_dfrbp_1, CLK to Q, mean of rise and fall at 0.0966 ns clock slew and
# 23.4 fF load, from the kit's Liberty: typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C.
# The kit has no Liberty at 1.14 V or 1.26 V, so the nearest is taken.
LOGIC_CQ_PS = {"tt": 274.0, "ss": 414.0, "ff": 189.0}


@dataclass(frozen=True)
class Params:
    offset_ps: float                # detector balance skew s0 at U4's fine code 8 (up = 1 below it)
    band_ps: float                  # detector's undecided span b about s0
    resolve_ps: float               # later edge to a valid decision at the pin
    cq_ps: float                    # divider: ckb edge to clk_div
    logic_cq_ps: float              # logic word: clk_div edge to the unit's code pins
    obuf_pair_ps: float = 0.0       # clk90 buffer less clk0 buffer
    offset_slope_ps: float = 0.0    # ds0/dt: the balance against U4's fine code (its edge at PD.d)
    retime_periods: int = 3         # slave word: ld toggle to the first edge that uses it
    supply_dv_mv: float = 0.0       # the lower table's supply below the pin (0: one table)
    drop_mv: dict = field(default_factory=dict)   # the filter's drop on vdda, by rate in MHz
    filter_r_ohm: float = 0.0       # the filter's series resistance at the corner
    filter_c_pf: float = 0.0        # its decoupling bank
    corner: str = ""
    offset_source: str = "nominal"  # 'nominal' or the seeded draw it came from
    origin: dict = field(default_factory=dict)

    KEYS = ("offset_ps", "band_ps", "resolve_ps", "cq_ps", "logic_cq_ps")

    def __post_init__(self):
        for k in self.KEYS + ("obuf_pair_ps", "offset_slope_ps"):
            v = getattr(self, k)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"parameter {k} is not a finite number: {v!r}")
        for k in ("band_ps", "resolve_ps", "cq_ps", "logic_cq_ps"):
            if getattr(self, k) < 0:
                raise ValueError(f"parameter {k} is negative")

    def drop_at(self, mhz: float) -> float:
        """The filter's drop at a rate, mV: the fitted rate itself, or linear between two."""
        pts = sorted((float(k), float(v)) for k, v in self.drop_mv.items())
        if not pts:
            return 0.0
        if not pts[0][0] <= mhz <= pts[-1][0]:
            raise ValueError(f"no drop fitted at {mhz:g} MHz (rates {[p[0] for p in pts]})")
        for (f0, d0), (f1, d1) in zip(pts, pts[1:] + pts[-1:]):
            if f0 <= mhz <= f1:
                return d0 if f1 == f0 else d0 + (d1 - d0) * (mhz - f0) / (f1 - f0)
        return pts[-1][1]

    def to_json(self) -> dict:
        return asdict(self)

    @classmethod
    def from_json(cls, data: dict) -> "Params":
        missing = [k for k in cls.KEYS if k not in data]
        if missing:
            raise ValueError(f"model parameters lack {missing}")
        known = {k: data[k] for k in cls.__dataclass_fields__ if k in data}
        return cls(**known)

    @classmethod
    def from_file(cls, path) -> "Params":
        return cls.from_json(json.loads(Path(path).read_text()))


# ----------------------------------------------------------------------------
# the line, the detector and the divider, edge by edge
# ----------------------------------------------------------------------------
class Loop:
    """The analog side of the loop as events. Codes come in with set_codes(); advance(h) returns
    the detector's output changes that no later code can move (see the module's equations)."""

    def __init__(self, table: Table, params: Params, period_ps, seed: int = 1,
                 start_ps: float = 1000.0, div_phase: int | None = None):
        self.table, self.p = table, params
        self.rng = random.Random(seed)
        self.set_period(period_ps)
        self.set_scale(1.0)
        self.div_phase = self.rng.randrange(8) if div_phase is None else int(div_phase) % 8
        self._ref_next, self._ref_pol, self._falls = float(start_ps), RISE, 0
        self.clk_edges: deque = deque()                  # (time, level) of clk_div
        self.queues = [deque() for _ in range(UNITS)]    # input edges of each unit
        self.last_out = [[] for _ in range(UNITS)]       # recent output edges of each unit
        self.d_events: deque = deque()                   # PD.d (U4 output), for the detector
        self.d_log: deque = deque(maxlen=256)            # PD.d, recent edges (figures)
        self.ck_events: deque = deque()                  # PD.ck (reference)
        self.codes = [([-math.inf], [(0, 0)]) for _ in range(UNITS)]
        self.slave = ([-math.inf], [(0, 0)])
        self._ld = None
        self.ck, self.dd, self.armed = 0, 0, True
        self.up = 0
        self.horizon = -math.inf
        self.window = max(abs(self.offset_at(t)) for t in (0, NF)) + params.band_ps / 2 + 1.0
        self.d_offset: dict = {}                         # PD.d rising edge time -> s0 of its code
        self.decisions = 0
        self.swallowed = 0

    def offset_at(self, t: int) -> float:
        """The detector's balance skew for an edge through U4 at fine code t."""
        return self.p.offset_ps + self.p.offset_slope_ps * (t - NF / 2)

    # ---- reference ----
    def set_period(self, period_ps) -> None:
        """A period in ps, or a function of time (ps) giving it; applies to edges not yet made."""
        self.period = period_ps if callable(period_ps) else (lambda _t, p=float(period_ps): p)

    def period_at(self, time_ps: float) -> float:
        return float(self.period(time_ps))

    # ---- master line ----
    def set_scale(self, scale) -> None:
        """Master units' delay scale g, a number or a function of time (ps); applies to edges
        entering a unit from then on."""
        self.scale = scale if callable(scale) else (lambda _t, g=float(scale): g)

    def _make_reference(self, until: float) -> None:
        while self._ref_next < until:
            t, pol = self._ref_next, self._ref_pol
            self.queues[0].append((t, pol))
            self.ck_events.append((t, pol))
            if pol == FALL:
                k = self._falls - self.div_phase
                if k >= 0 and k % 4 == 0:
                    self.clk_edges.append((t + self.p.cq_ps, 1 if (k // 4) % 2 == 0 else 0))
                self._falls += 1
            per = self.period_at(t)
            if not (per > 0 and math.isfinite(per)):
                raise ValueError(f"period {per} ps at {t} ps")
            self._ref_next, self._ref_pol = t + per / 2, 1 - pol

    def next_clk_edge(self) -> tuple[float, int]:
        """The next clk_div edge (time, level); the reference is made as far as it needs."""
        while not self.clk_edges:
            self._make_reference(self._ref_next + 1.0)
        return self.clk_edges[0]

    def pop_clk_edge(self) -> tuple[float, int]:
        e = self.next_clk_edge()
        self.clk_edges.popleft()
        return e

    # ---- codes ----
    def set_codes(self, time_ps: float, masters, slave=None, ld=None) -> None:
        """Words the logic set at time_ps; they reach the units logic_cq_ps later."""
        if len(masters) != UNITS:
            raise ValueError(f"{len(masters)} master words, expected {UNITS}")
        x = time_ps + self.p.logic_cq_ps
        if x < self.horizon:
            raise ValueError(f"code change at {x} ps is behind the model's horizon {self.horizon} ps")
        for k, code in enumerate(masters):
            times, vals = self.codes[k]
            code = (int(code[0]), int(code[1]))
            self.table.d(*code, RISE)
            if vals[-1] != code:
                times.append(x)
                vals.append(code)
        if slave is not None:
            slave = (int(slave[0]), int(slave[1]))
            self.table.d(*slave, RISE)
            toggled = ld is not None and self._ld is not None and ld != self._ld
            if ld is not None:
                self._ld = ld
            if toggled or ld is None:
                when = x + (self.p.retime_periods * self.period_at(x) if toggled else 0.0)
                times, vals = self.slave
                if vals[-1] != slave:
                    times.append(max(when, times[-1]))
                    vals.append(slave)

    def code_at(self, k: int, time_ps: float) -> tuple[int, int]:
        times, vals = self.codes[k]
        return vals[bisect.bisect_right(times, time_ps) - 1]

    def slave_at(self, time_ps: float) -> tuple[int, int]:
        times, vals = self.slave
        return vals[bisect.bisect_right(times, time_ps) - 1]

    # ---- propagation ----
    def _unit(self, k: int, h: float) -> None:
        q = self.queues[k]
        nxt = self.queues[k + 1] if k + 1 < UNITS else self.d_events
        last = self.last_out[k]
        while q and q[0][0] < h:
            x, pol = q.popleft()
            c, t = self.code_at(k, x)
            y = x + self.scale(x) * self.table.d(c, t, pol)
            if last and y <= last[-1][0]:
                prev = last.pop()
                if not nxt or nxt[-1] != prev:
                    raise RuntimeError("swallowed edge already taken by the next stage")
                nxt.pop()
                if k + 1 == UNITS:
                    self.d_log.pop()
                    self.d_offset.pop(prev[0], None)
                self.swallowed += 1
                continue
            last.append((y, pol))
            if len(last) > 8:
                del last[0]
            nxt.append((y, pol))
            if k + 1 == UNITS:
                self.d_log.append((y, pol))
                if pol == RISE:
                    self.d_offset[y] = self.offset_at(t)

    def _detector(self, limit: float, changes: list) -> None:
        ck, dd = self.ck_events, self.d_events
        p = self.p
        while True:
            tc = ck[0][0] if ck else math.inf
            td = dd[0][0] if dd else math.inf
            if min(tc, td) >= limit:
                return
            from_ck = tc <= td
            t, pol = (ck if from_ck else dd).popleft()
            s0_d = p.offset_ps if from_ck else self.d_offset.pop(t, p.offset_ps)
            if pol == FALL:
                if from_ck:
                    self.ck = 0
                else:
                    self.dd = 0
                if self.ck == 0 and self.dd == 0:
                    self.armed = True
                continue
            if self.armed:
                other = dd if from_ck else ck
                t2 = other[0][0] if other and other[0][1] == RISE else math.inf
                s = (t2 - t) if from_ck else (t - t2)
                s0 = self.d_offset.get(t2, p.offset_ps) if from_ck else s0_d
                lo, hi = s0 - p.band_ps / 2, s0 + p.band_ps / 2
                if s < lo:
                    up = 1
                elif s > hi:
                    up = 0
                else:
                    up = 1 if self.rng.random() < 0.5 else 0
                later = max(t, t2) if abs(s) <= self.window else t
                self.armed = False
                self.decisions += 1
                if up != self.up:
                    self.up = up
                    changes.append((later + p.resolve_ps, up))
            if from_ck:
                self.ck = 1
            else:
                self.dd = 1

    def advance(self, h: float) -> list[tuple[float, int]]:
        """Propagate every edge that enters a unit before h; return the detector's output changes
        (time, up) decided before h - window, in time order. Codes must be known up to h."""
        if h < self.horizon:
            raise ValueError("the model's horizon moves forward only")
        self._make_reference(h)
        for k in range(UNITS):
            self._unit(k, h)
        changes: list = []
        self._detector(h - self.window, changes)
        self.horizon = h
        return changes

    # ---- figures at a time ----
    def clk90_at(self, time_ps: float) -> float:
        return self.table.rise(*self.slave_at(time_ps)) + self.p.obuf_pair_ps


def steady_up(table: Table, params: Params, codes, period_ps: float, periods: int = 12,
              seed: int = 1) -> list[int]:
    """Detector readings, one a reference period, with the master units held at codes (four
    (c, t) pairs, or one for all) once the line has filled: the model's open-loop reading."""
    if isinstance(codes, tuple):
        codes = [codes] * UNITS
    loop = Loop(table, params, period_ps, seed=seed, start_ps=0.0)
    loop.set_codes(-params.logic_cq_ps - 1.0, codes)
    fill = loop.table.line(codes) + 2 * period_ps
    changes = loop.advance(fill + (periods + 2) * period_ps)
    reads, level, i = [], 0, 0
    for n in range(periods):
        when = fill + n * period_ps
        while i < len(changes) and changes[i][0] <= when:
            level = changes[i][1]
            i += 1
        reads.append(level)
    return reads


# ----------------------------------------------------------------------------
# the loop closed around the RTL (cocotb, Icarus)
# ----------------------------------------------------------------------------
def thermometer(value, width: int, name: str) -> int:
    """Code of a thermometer word from bit 0; anything else (X, Z, a gap) is an error."""
    text = str(value)
    if len(text) != width or any(ch not in "01" for ch in text):
        raise ValueError(f"{name} = {text}: not a resolved {width}-bit word")
    n = text.count("1")
    if text != "0" * (width - n) + "1" * n:
        raise ValueError(f"{name} = {text}: not a thermometer word")
    return n


def resolved(value, name: str) -> int:
    text = str(value)
    if any(ch not in "01" for ch in text):
        raise ValueError(f"{name} = {text}: not resolved")
    return int(text, 2)


FLAGS = ("lock", "lol", "cal_fail", "trim_sat")
READBACK = ("c_m_bin", "t_m_bin", "c_s_bin", "t_s_bin", "k_bin", "k_valid", "k_retries")


class Bench:
    """Drives the RTL's clk, up and registers from a Loop, and records one row a clk_div cycle."""

    def __init__(self, dut, loop: Loop, n_coarse: int, now: int = 0):
        self.dut, self.loop, self.nc = dut, loop, n_coarse
        self.now = now
        self.pending: list = []          # detector changes not yet driven
        self.actions: list = []          # (time, order, function of the dut)
        self.rows: list = []             # one a clk_div rising edge
        self.cycle = 0                   # clk_div rising edges so far
        self.release_cycle = None        # rising edges before rst_n was released
        self.out = None
        self.after_actions: list = []    # (time, outputs) read right after each action

    # ---- pins ----
    def read(self) -> dict:
        d = self.dut
        out = {"masters": [(thermometer(getattr(d, f"c_m{k}").value, self.nc, f"c_m{k}"),
                            thermometer(getattr(d, f"t_m{k}").value, NF, f"t_m{k}"))
                           for k in range(1, UNITS + 1)],
               "slave": (thermometer(d.c_s.value, self.nc, "c_s"), thermometer(d.t_s.value, NF, "t_s")),
               "ld": resolved(d.ld.value, "ld")}
        for name in FLAGS + READBACK:
            out[name] = resolved(getattr(d, name).value, name)
        return out

    def _apply(self, time_ps: float) -> None:
        self.out = self.read()
        self.loop.set_codes(time_ps, self.out["masters"], self.out["slave"], self.out["ld"])

    async def _to(self, time_ps: float) -> None:
        from cocotb.triggers import Timer
        target = max(int(round(time_ps)), self.now + 1)
        await Timer(target - self.now, unit="ps")
        self.now = target

    async def _settle(self) -> None:
        from cocotb.triggers import ReadOnly
        await ReadOnly()

    async def start(self, **registers) -> None:
        """Pins at time 0: clock low, reset asserted, registers at their given or idle values."""
        values = dict(run=1, preset=0, c_init=0, t_init=0, trim=0)
        values.update(registers)
        await self._to(self.now + 1)
        self.dut.clk.value = 0
        self.dut.up.value = 0
        self.dut.rst_n.value = 0
        for k, v in values.items():
            getattr(self.dut, k).value = v
        await self._to(self.now + 1)
        await self._settle()
        self._apply(self.now)

    def at(self, time_ps: float, action) -> None:
        """Run action(dut) at time_ps (an asynchronous pin change: reset, a register)."""
        self.actions.append((float(time_ps), len(self.actions), action))
        self.actions.sort()

    def write(self, **values) -> None:
        """Set registers 1 ps from now (quasi-static inputs, synchronised by the logic)."""
        def action(dut):
            for k, v in values.items():
                getattr(dut, k).value = v
        self.at(self.now + 1, action)

    def time_of_cycle(self, cycles_ahead: float = 0.0) -> float:
        """Time of a point cycles_ahead clk_div cycles past the next rising edge (estimate)."""
        t, level = self.loop.next_clk_edge()
        per = 8 * self.loop.period_at(t)
        return t + (per / 2 if level == 0 else 0.0) + cycles_ahead * per

    async def _event(self) -> float:
        """Run up to and through the next clk_div edge or action; return its time."""
        tc, level = self.loop.next_clk_edge()
        ta = self.actions[0][0] if self.actions else math.inf
        te = min(tc, ta)
        self.pending.extend(self.loop.advance(te + self.loop.p.logic_cq_ps))
        self.pending.sort()
        while self.pending and self.pending[0][0] < te:
            when, up = self.pending.pop(0)
            await self._to(when)
            self.dut.up.value = up
        await self._to(te)
        if ta < tc:
            _, _, action = self.actions.pop(0)
            action(self.dut)
        else:
            self.loop.pop_clk_edge()
            self.dut.clk.value = level
        await self._settle()
        self._apply(te)
        if ta < tc:
            self.after_actions.append((te, self.out))
        if ta >= tc and level == 1:
            self.cycle += 1
            self._record(te)
        return te

    def _record(self, time_ps: float) -> None:
        o, lp = self.out, self.loop
        per = lp.period_at(time_ps)
        masters = o["masters"]
        line = lp.table.line(masters)
        self.rows.append(dict(cycle=self.cycle, time=time_ps, period=per, masters=masters,
                              slave=o["slave"], line=line, error=line - per,
                              clk90=lp.clk90_at(time_ps),
                              up=lp.up, **{k: o[k] for k in FLAGS + READBACK}))

    async def cycles(self, n: int) -> None:
        """Run n clk_div cycles (rising edges)."""
        end = self.cycle + n
        while self.cycle < end:
            await self._event()

    async def until(self, condition, limit: int) -> bool:
        """Run until condition(row) holds at a rising edge, at most limit cycles; True if it did."""
        for _ in range(limit):
            await self.cycles(1)
            if condition(self.rows[-1]):
                return True
        return False

    async def reset(self, low_cycles: float = 3.0, phase: float = 0.37) -> None:
        """Assert rst_n now and release it low_cycles later, at a phase of the clk_div cycle."""
        def assert_(dut):
            dut.rst_n.value = 0
        def release(dut):
            dut.rst_n.value = 1
            self.release_cycle = self.cycle
        t0 = self.time_of_cycle(-1.0 + phase) if self.cycle else self.now + 1
        self.at(max(t0, self.now + 1), assert_)
        self.at(self.time_of_cycle(low_cycles + phase), release)
        while self.actions:
            await self._event()

    async def settle(self, quiet: int = 64, wait: int = 40, limit: int = 900) -> bool:
        """Run through the walks after lock (K, then the two handover trials, each from a
        balance of its own; master units on codes of their own): True once the units have shared
        one code for quiet cycles after a walk; False when no walk began within wait cycles, or
        none ended within limit."""
        walked, run = False, 0
        for n in range(limit):
            await self.cycles(1)
            m = self.rows[-1]["masters"]
            if any(x != m[0] for x in m):
                walked, run = True, 0
            else:
                run += 1
            if walked and run >= quiet:
                return True
            if not walked and n + 1 >= wait:
                return False
        return False

    def cycles_since_release(self, row) -> int:
        return row["cycle"] - self.release_cycle


async def open_bench(dut, table: Table, params: Params, period_ps, seed: int = 1,
                     **registers) -> Bench:
    """A Loop whose reference starts 1 ns from now, and its Bench with the pins at rest."""
    from cocotb.utils import get_sim_time
    now = int(get_sim_time(unit="ps"))
    loop = Loop(table, params, period_ps, seed=seed, start_ps=now + 1000.0)
    bench = Bench(dut, loop, table.n_coarse, now=now)
    await bench.start(**registers)
    return bench


# ----------------------------------------------------------------------------
# jobs: one cocotb run of the RTL inside the model
# ----------------------------------------------------------------------------
JOB_ENV = "AMETAP_MODEL_JOB"


def rtl_parameters(n_coarse: int) -> dict:
    return {"NC": n_coarse, "NF": NF}


def run_cocotb(module: str, folder, job: dict | None = None, testcase=None,
               n_coarse: int = 16, paths=(), env_extra=None, test_filter=None) -> list[dict]:
    """Build the RTL with Icarus and run cocotb test module on it in folder; returns one
    {name, passed, message} a test from cocotb's results file (a missing file is an error)."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # cocotb's runner hands this process's sys.path to the simulator as PYTHONPATH.
    for p in [ROOT, *paths]:
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    env = dict(env_extra or {})
    if job is not None:
        (folder / "job.json").write_text(json.dumps(job))
        env[JOB_ENV] = str(folder / "job.json")
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="ametap_ctrl", build_dir=folder / "build",
                 parameters=rtl_parameters(n_coarse), timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=module, hdl_toplevel="ametap_ctrl", build_dir=folder / "build",
                test_dir=folder, extra_env=env, testcase=testcase, test_filter=test_filter, seed=1,
                results_xml=str(results), log_file=folder / "sim.log")
    return read_results(results)


def read_results(path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"cocotb wrote no results ({path}): the simulation did not finish")
    out = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        out.append(dict(name=case.get("name"), passed=bad is None,
                        message="" if bad is None else (bad.get("message") or bad.text or "")))
    return out


def _job_folder(name: str) -> Path:
    from ametap import spice
    return spice.workdir(f"model_{name}")


def lock_search(table: Table, params: Params, period_ps: float, seed: int = 1,
                preset=None, folder=None, settle_cycles: int = 48, until_lock: bool = False) -> dict:
    """The RTL from reset inside the model at one period; the job's result (see model_job).

    until_lock: the run ends on the cycle that raises lock (or cal_fail), before the walks after
    lock and the settle cycles; up to there it is the same run, so lock_code and lock_cycles are
    the whole run's, while dither, removed_ps and the K figures stay unset."""
    job = dict(kind="lock", table=table.as_json(), params=params.to_json(), period_ps=period_ps,
               seed=seed, preset=preset, settle_cycles=settle_cycles, until_lock=bool(until_lock))
    tag = "lock" if preset is None else "step"
    folder = Path(folder) if folder else _job_folder(f"{tag}_{period_ps:.0f}")
    res = run_cocotb("ametap.model", folder, job, testcase="model_job", n_coarse=table.n_coarse)
    out = folder / "result.json"
    if not res or not res[0]["passed"] or not out.exists():
        raise RuntimeError(f"model job failed in {folder}: {res}")
    return json.loads(out.read_text())


def lock_from_reset(table: Table, params: Params, period_ns: float, seed: int = 1) -> dict:
    """Lock code from reset: the codes the logic's own search settles at and the dither pair.

    Returns lock_cycles (rising clk_div edges from reset release to lock), lock_code (the master
    code at lock), dither (the two codes the line dithers between after lock, lower first), and
    the trace's figures at lock."""
    return lock_search(table, params, period_ns * 1000.0, seed=seed)


def phase_step(table: Table, params: Params, period_ns: float, start_code, seed: int = 1) -> dict:
    """The correction from a preset start_code (two fine codes short of lock): removed_ps, the
    phase error removed (mean master line delay after lock less the line at the start), and
    cycles, the divided cycles from reset release until the dither begins; track_cycle is the
    cycle at which tracking starts from the preset (after the period check); turn_code and
    turn_removed_ps, the code at which the line first turns back and the phase removed up to it."""
    r = lock_search(table, params, period_ns * 1000.0, seed=seed, preset=tuple(start_code))
    return dict(removed_ps=r["removed_ps"], cycles=r["dither_cycle"], track_cycle=r["track_cycle"],
                turn_code=r["turn_code"], turn_removed_ps=r["turn_removed_ps"],
                start=r["start"], start_error_ps=r.get("start_error_ps"), dither=r["dither"],
                lock_cycles=r["lock_cycles"], preset_kept=r["preset_kept"])


def _code_of(masters):
    """One (c, t) when every master unit has the same code, else the tuple of the four."""
    return tuple(masters[0]) if all(m == masters[0] for m in masters) else tuple(map(tuple, masters))


def summarise(bench: Bench, preset=None) -> dict:
    """Lock, dither and correction figures of a run from a reset release.

    track start  the first row of tracking: the search's flip (its first step down), or the
                 return to the preset codes from above after the period check (a preset at
                 t = 0 lies on the check's own path up, which is not the return)
    dither       the two codes after lock whose line delays straddle the detector's balance
                 T + s0, lower first
    removed_ps   mean line delay once settled (after lock and the K walk), less the line
                 delay at the track start
    dither_cycle the first reversal of the line's steps after the track start
    turn_code    the code held just before that reversal, where the line first turns back
    turn_removed_ps  the line delay at turn_code less the line delay at the track start"""
    rows = [r for r in bench.rows if r["cycle"] > bench.release_cycle]
    out = dict(locked=False, lock_cycles=None, lock_code=None, search_code=None, start=None,
               track_cycle=None, dither=None, dither_cycle=None, removed_ps=None,
               turn_code=None, turn_removed_ps=None,
               worst_error_ps=None, cal_fail=any(r["cal_fail"] for r in rows))
    start = None
    for i in range(1, len(rows)):
        a, b = rows[i - 1], rows[i]
        if preset is not None:
            if (all(m == tuple(preset) for m in b["masters"]) and a["masters"] != b["masters"]
                    and a["masters"][0][0] > preset[0]):
                start = i
                break
        elif b["line"] < a["line"]:
            start = i
            break
    if start is not None:
        out["start"] = _code_of(rows[start]["masters"])
        out["start_line_ps"] = rows[start]["line"]
        out["start_error_ps"] = rows[start]["error"]
        out["track_cycle"] = bench.cycles_since_release(rows[start])
        if preset is None:
            out["search_code"] = out["start"]
        last = 0
        for a, b in zip(rows[start:], rows[start + 1:]):
            step = (b["line"] > a["line"]) - (b["line"] < a["line"])
            if step and last and step != last:
                out["dither_cycle"] = bench.cycles_since_release(b)
                out["turn_code"] = _code_of(a["masters"])
                out["turn_removed_ps"] = a["line"] - rows[start]["line"]
                break
            last = step or last
    locked = [r for r in rows if r["lock"]]
    if not locked:
        return out
    lk = locked[0]
    after = [r for r in rows if r["cycle"] >= lk["cycle"]]
    walk = [i for i, r in enumerate(after) if any(m != r["masters"][0] for m in r["masters"])]
    settled = after[walk[-1] + 1:] if walk else after
    if not settled:
        settled = after[-1:]
    out.update(locked=True, lock_cycles=bench.cycles_since_release(lk),
               lock_code=_code_of(lk["masters"]), lock_error_ps=lk["error"],
               worst_error_ps=max(abs(r["error"]) for r in after),
               mean_line_ps=sum(r["line"] for r in settled) / len(settled),
               k_walk_cycles=(after[walk[-1]]["cycle"] - after[walk[0]]["cycle"] + 1) if walk else 0,
               k=settled[-1]["k_bin"])
    seen = {tuple(map(tuple, r["masters"])): r["line"] for r in settled}
    balance = {k: lk["period"] + bench.loop.offset_at(k[-1][1]) for k in seen}
    below = [k for k, v in seen.items() if v < balance[k]]
    above = [k for k, v in seen.items() if v >= balance[k]]
    if below and above:
        lo = max(below, key=lambda k: seen[k])
        hi = min(above, key=lambda k: seen[k])
        out["dither"] = [_code_of(lo), _code_of(hi)]
        out["dither_lines_ps"] = [seen[lo], seen[hi]]
    if start is not None:
        out["removed_ps"] = out["mean_line_ps"] - out["start_line_ps"]
    return out


def preset_outcome(bench: Bench, preset) -> str:
    """'kept' or 'rejected': where the period check's search went after a reset release. The
    check counts the coarse code up at t = 0 from (0, 0); it ends by loading the preset (kept)
    or by starting the full search at (0, 0) (rejected)."""
    rows = [r for r in bench.rows if r["cycle"] > bench.release_cycle]
    prev = (0, 0)
    for r in rows:
        code = _code_of(r["masters"])
        if code == prev or code == (prev[0] + 1, 0):
            prev = code
            continue
        if code == tuple(preset):
            return "kept"
        return "rejected" if code == (0, 0) else f"left the check at {code}"
    return "still in the check"


try:
    import cocotb as _cocotb
except ImportError:          # the pure model needs no cocotb; the jobs do
    _cocotb = None

if _cocotb is not None:
    @_cocotb.test()
    async def model_job(dut):
        """One job of the model around the RTL, from the file named in AMETAP_MODEL_JOB."""
        path = os.environ.get(JOB_ENV)
        if not path:
            raise RuntimeError(f"{JOB_ENV} is not set")
        job = json.loads(Path(path).read_text())
        table = Table.from_json(job["table"])
        params = Params.from_json(job["params"])
        preset = job.get("preset")
        regs = dict(preset=1, c_init=int(preset[0]), t_init=int(preset[1])) if preset else {}
        bench = await open_bench(dut, table, params, job["period_ps"], seed=job["seed"], **regs)
        await bench.reset()
        await bench.until(lambda r: r["lock"] or r["cal_fail"], LOCK_RUN_LIMIT)
        if not job.get("until_lock"):
            await bench.settle()
            await bench.cycles(job.get("settle_cycles", 48))
        res = summarise(bench, preset)
        res["period_ps"] = job["period_ps"]
        res["preset"] = preset
        res["trace"] = [[r["cycle"] - bench.release_cycle, r["masters"], r["slave"], round(r["line"], 2),
                         r["lock"], r["lol"], r["cal_fail"], r["k_bin"], r["k_valid"], r["k_retries"]]
                        for r in bench.rows]
        res["preset_kept"] = None
        if preset:
            res["preset_kept"] = preset_outcome(bench, preset) == "kept"
        Path(path).with_name("result.json").write_text(json.dumps(res, indent=1))
