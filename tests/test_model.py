# ============================================================================
# test_model.py  edge model: known answers, windows, inputs, jobs
# ============================================================================
import importlib.util
import json
import math
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np
import pytest

from ametap import fit, loopcheck, model, spice, unitbench
from ametap.model import NF, Loop, Params, Table
from ametap.wave import crossings

T = 2000.0


def linear(d0=250.0, step=50.0, lsb=4.0, n=16, fall_extra=0.0, rows=None):
    """d(c, t) = d0 + step c + lsb t on the model's grid; fall adds fall_extra."""
    keep = set(model.grid(n)) if rows is None else rows
    return Table({(c, t): (d0 + step * c + lsb * t, d0 + step * c + lsb * t + fall_extra)
                  for c in range(n) for t in range(NF + 1) if (c, t) in keep})


def flat(unit_ps, fall_ps=None, n=2):
    """Every code nearly unit_ps (0.01 ps a fine code), so four units give 4 unit_ps."""
    f = unit_ps if fall_ps is None else fall_ps
    return Table({(c, t): (unit_ps + 0.01 * t, f + 0.01 * t) for c in range(n) for t in range(NF + 1)})


def params(**kw):
    base = dict(offset_ps=0.0, band_ps=0.0, resolve_ps=200.0, cq_ps=150.0, logic_cq_ps=250.0)
    base.update(kw)
    return Params(**base)


def reading(table, p, code=(0, 0), period=T):
    reads = model.steady_up(table, p, code, period)
    assert len(set(reads)) == 1, f"unsteady decisions {reads}"
    return reads[0]


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------
def test_table_uses_measured_points_as_they_are():
    tb = linear()
    assert tb.rise(3, 0) == 250 + 150
    assert tb.fall(0, 7) == 250 + 28
    assert tb.rise(15, 16) == 250 + 750 + 64


def test_table_interpolates_the_fine_shape_between_measured_rows():
    # rows 0 and 8 measured at every t: row 0 linear, row 8 with all its range in the top half
    pts = {}
    for c in range(16):
        for t in (0, NF):
            pts[(c, t)] = (100.0 + 10 * c + 2 * t, 100.0 + 10 * c + 2 * t)
    for t in range(NF + 1):
        pts[(0, t)] = (100.0 + 2 * t,) * 2
        pts[(8, t)] = (180.0 + (0 if t <= 8 else 4 * (t - 8)),) * 2
    tb = Table(pts)
    assert tb.rows == [0, 8]
    # c = 4 halfway: shape at t = 8 is (0.5 + 0)/2 = 0.25 of the range 32 ps
    assert tb.rise(4, 8) == pytest.approx(140 + 0.25 * 32)
    # beyond the last row the nearest row's shape holds: c = 12, t = 8 -> shape 0
    assert tb.rise(12, 8) == pytest.approx(220.0)


@pytest.mark.parametrize("bad", ["missing", "nan", "negative", "flat", "range"])
def test_table_rejects_garbled_points(bad):
    pts = dict(linear().points)
    if bad == "missing":
        del pts[(5, NF)]
    elif bad == "nan":
        pts[(2, 0)] = (math.nan, 300.0)
    elif bad == "negative":
        pts[(2, 0)] = (-1.0, 300.0)
    elif bad == "flat":
        pts[(0, NF)] = pts[(0, 0)]
    elif bad == "range":
        pts[(3, NF + 1)] = (500.0, 500.0)
    with pytest.raises(ValueError):
        Table(pts)


def test_table_csv_round_trip_and_garbled_files(tmp_path):
    tb = linear(fall_extra=3.0)
    f = tmp_path / "t.csv"
    tb.to_csv(f, "made here for the test")
    back = Table.from_csv(f)
    assert back.rise(7, 16) == tb.rise(7, 16)
    assert back.fall(7, 16) == tb.fall(7, 16)
    assert back.source == "made here for the test"
    text = f.read_text().splitlines()
    for broken in (text[1:], text[:2] + ["1,2,three,4"] + text[2:], text + [text[-1]],
                   [text[0], "c,t,rise,fall"] + text[2:]):
        g = tmp_path / "g.csv"
        g.write_text("\n".join(broken) + "\n")
        with pytest.raises(ValueError):
            Table.from_csv(g)
    with pytest.raises(FileNotFoundError):
        Table.from_csv(tmp_path / "none.csv")


def test_true_k_is_coarse_step_over_fine_step():
    assert linear(step=50, lsb=4).true_k(3, 8) == pytest.approx(12.5)
    assert linear(step=50, lsb=2).true_k(3, 8) == pytest.approx(25.0)
    # fine steps of 2 ps below t = 8 and 6 ps above: the four below count, above under t = 4
    pts = {(c, t): (100.0 + 50 * c + (2 * t if t <= 8 else 16 + 6 * (t - 8)),) * 2
           for c in range(16) for t in range(NF + 1)}
    tb = Table(pts)
    assert tb.true_k(3, 8) == pytest.approx(25.0)
    assert tb.true_k(3, 12) == pytest.approx(50 / 6)
    assert tb.true_k(3, 2) == pytest.approx(25.0)
    # four units a common step: the window is 4 x 4 x the largest fine step
    assert linear(lsb=4).lock_window((3, 8)) == pytest.approx(64.0)


def test_params_reject_missing_or_garbled(tmp_path):
    good = params().to_json()
    assert Params.from_json(good) == params()
    for key in Params.KEYS:
        d = dict(good)
        del d[key]
        with pytest.raises(ValueError):
            Params.from_json(d)
    with pytest.raises(ValueError):
        Params.from_json(dict(good, resolve_ps=float("nan")))
    with pytest.raises(ValueError):
        Params.from_json(dict(good, cq_ps=-5.0))
    with pytest.raises(ValueError):
        Params.from_json(dict(good, offset_ps="1.0"))
    f = tmp_path / "p.json"
    f.write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        Params.from_file(f)


# ----------------------------------------------------------------------------
# detector windows (R3)
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("x, want", [(0.20, 0), (0.45, 0), (0.55, 1), (0.95, 1), (1.05, 0),
                                     (1.45, 0), (1.55, 1), (1.95, 1), (2.05, 0), (2.40, 0)])
def test_windows_over_two_and_a_half_periods(x, want):
    """Line delay D = x T: up = 1 (early) for D mod T in (T/2, T), late elsewhere."""
    assert reading(flat(x * T / 4), params()) == want


def test_rising_edges_decide_not_falling():
    """Rising delay 20 ps short of T/4 a unit, falling 20 ps long: the rising edges reach PD.d
    80 ps early. A model taking the falling delay would read late."""
    assert reading(flat(T / 4 - 20, T / 4 + 20), params()) == 1
    assert reading(flat(T / 4 + 20, T / 4 - 20), params()) == 0


def test_offset_moves_the_balance_its_own_way():
    """s0 > 0: up = 1 while the line's edge is less than s0 behind the reference."""
    line_late = flat((T + 3) / 4)
    assert reading(line_late, params(offset_ps=5.0)) == 1
    assert reading(line_late, params(offset_ps=0.0)) == 0
    line_early = flat((T - 3) / 4)
    assert reading(line_early, params(offset_ps=-5.0)) == 0
    assert reading(line_early, params(offset_ps=0.0)) == 1


def test_offset_follows_u4_fine_code():
    """s0(t4) = s0(8) + slope (t4 - 8): with s0(8) = 0 and -0.5 ps a code, a line 3 ps late
    reads early with U4 at t = 0 (s0 = +4 ps) and late at t = 16 (s0 = -4 ps)."""
    line_late = flat((T + 3) / 4)
    p = params(offset_ps=0.0, offset_slope_ps=-0.5)
    assert reading(line_late, p, code=(0, 0)) == 1
    assert reading(line_late, p, code=(0, 16)) == 0
    assert reading(line_late, params(offset_ps=0.0, offset_slope_ps=0.5), code=(0, 0)) == 0


def test_band_draws_both_ways_and_only_inside():
    tb = flat((T + 1) / 4)
    reads = model.steady_up(tb, params(band_ps=4.0), (0, 0), T, periods=60, seed=3)
    assert 0 < sum(reads) < len(reads)
    assert reading(flat((T + 3) / 4), params(band_ps=4.0)) == 0


def test_decision_reaches_the_pin_after_the_resolve_time():
    """Line 100 ps early: up rises resolve_ps after the line's edge (the first of the two)."""
    tb = flat((T - 100) / 4)
    loop = Loop(tb, params(resolve_ps=230.0), T, start_ps=0.0)
    loop.set_codes(-1000.0, [(0, 0)] * 4)
    changes = loop.advance(3 * T + T)
    first = changes[0]
    assert first[1] == 1
    # reference rises at 0, T, 2T; the line's first rising edge reaches PD.d at T - 100
    assert first[0] == pytest.approx(T - 100 + 230.0)


def test_wide_line_pulse_never_arms_and_holds():
    """Rising 10 ps before T/2 but falling 30 ps after: PD.d is high through PD.ck's low half, so
    the detector never precharges again and holds its first decision."""
    tb = flat((T / 2 - 10) / 4, (T / 2 + 30) / 4)
    loop = Loop(tb, params(), T, start_ps=0.0)
    loop.set_codes(-1000.0, [(0, 0)] * 4)
    loop.advance(12 * T)
    assert loop.decisions <= 2


# ----------------------------------------------------------------------------
# line and divider
# ----------------------------------------------------------------------------
def test_each_unit_takes_the_code_in_force_when_the_edge_enters():
    tb = linear(d0=100.0, step=100.0, lsb=1.0)
    loop = Loop(tb, params(logic_cq_ps=0.0), 4000.0, start_ps=0.0)
    loop.set_codes(-10.0, [(0, 0)] * 4)
    # the first rising edge enters U1 at 0, U2 at 100, U3 at 200; U3 and U4 change at 150
    loop.set_codes(150.0, [(0, 0), (0, 0), (2, 0), (2, 0)])
    loop.advance(1000.0)
    assert loop.d_log[0] == (pytest.approx(100 + 100 + 300 + 300), model.RISE)


def test_an_overtaking_edge_swallows_the_pulse():
    tb = linear(d0=100.0, step=60.0, lsb=1.0)
    loop = Loop(tb, params(logic_cq_ps=0.0), 1000.0, start_ps=0.0)
    loop.set_codes(-10.0, [(15, 16)] * 4)              # 1016 ps a unit
    loop.set_codes(400.0, [(0, 0)] * 4)                # the fall at 500 leaves U1 at 600, first
    loop.advance(3000.0)
    assert loop.swallowed == 1
    edges = list(loop.d_log)
    assert all(a[1] != b[1] for a, b in zip(edges, edges[1:])), "PD.d edges must alternate"
    assert edges[0] == (pytest.approx(1000.0 + 400.0), model.RISE)


def test_divider_rises_every_eight_periods_cq_after_a_falling_edge():
    loop = Loop(flat(400.0), params(cq_ps=123.0), T, start_ps=0.0, div_phase=3)
    edges = [loop.pop_clk_edge() for _ in range(6)]
    rises = [t for t, lv in edges if lv == 1]
    falls = [t for t, lv in edges if lv == 0]
    assert [b - a for a, b in zip(rises, rises[1:])] == pytest.approx([8 * T, 8 * T])
    assert falls[0] - rises[0] == pytest.approx(4 * T)
    # the fourth falling reference edge (phase 3) is at 3.5 T
    assert rises[0] == pytest.approx(3.5 * T + 123.0)


def test_slave_word_applies_three_periods_after_its_load_toggle():
    tb = linear()
    p = params(logic_cq_ps=100.0, obuf_pair_ps=1.5)
    loop = Loop(tb, p, T, start_ps=0.0)
    loop.set_codes(0.0, [(0, 0)] * 4, (0, 0), 0)
    loop.set_codes(1000.0, [(0, 0)] * 4, (3, 5), 1)
    assert loop.clk90_at(1100.0 + 3 * T - 1) == pytest.approx(tb.rise(0, 0) + 1.5)
    assert loop.clk90_at(1100.0 + 3 * T + 1) == pytest.approx(tb.rise(3, 5) + 1.5)
    loop.set_codes(9000.0, [(0, 0)] * 4, (3, 6), 1)          # no toggle: the retimer keeps its word
    assert loop.clk90_at(20000.0) == pytest.approx(tb.rise(3, 5) + 1.5)


def test_codes_cannot_move_behind_the_horizon():
    loop = Loop(flat(400.0), params(), T, start_ps=0.0)
    loop.advance(5000.0)
    with pytest.raises(ValueError):
        loop.set_codes(1000.0, [(0, 1)] * 4)


def test_thermometer_words():
    assert model.thermometer("0000000000000111", 16, "c") == 3
    assert model.thermometer("0" * 16, 16, "c") == 0
    for bad in ("0000000000000101", "00000000000001x1", "0111", "1000000000000000"):
        with pytest.raises(ValueError):
            model.thermometer(bad, 16, "c")


# ----------------------------------------------------------------------------
# run summaries
# ----------------------------------------------------------------------------
def fake_bench(codes, lock_from, period=T, table=None):
    table = table or linear()
    rows = []
    for i, code in enumerate(codes):
        line = table.line([code] * 4)
        rows.append(dict(cycle=i + 1, masters=[code] * 4, line=line, error=line - period,
                         period=period, lock=int(lock_from is not None and i >= lock_from),
                         cal_fail=0, k_bin=13))
    p = params()
    loop = SimpleNamespace(p=p, offset_at=lambda t: p.offset_ps + p.offset_slope_ps * (t - NF / 2))
    return SimpleNamespace(rows=rows, release_cycle=0, loop=loop,
                           cycles_since_release=lambda r: r["cycle"])


def test_preset_outcome_kept_and_rejected():
    check = [(0, 0), (0, 0), (1, 0), (1, 0), (2, 0), (2, 0), (3, 0)]
    assert model.preset_outcome(fake_bench(check + [(1, 14), (1, 15)], None), (1, 14)) == "kept"
    assert model.preset_outcome(fake_bench(check + [(0, 0), (1, 0)], None), (1, 14)) == "rejected"
    assert model.preset_outcome(fake_bench(check, None), (1, 14)) == "still in the check"


def test_summary_dither_straddles_the_balance_and_correction():
    tb = linear(d0=250.0, step=50.0, lsb=4.0)    # line 1800 + 16 t at c = 4: T at t = 12.5
    codes = [(4, 9), (4, 10), (4, 11), (4, 12), (4, 13), (4, 14), (4, 13), (4, 12), (4, 13)]
    check = [(3, 0), (4, 0), (5, 0)]                 # the period check's path, then the return
    b = fake_bench(check + codes, lock_from=8, table=tb)
    s = model.summarise(b, preset=(4, 9))
    assert s["start"] == (4, 9)
    assert s["dither"] == [(4, 12), (4, 13)]         # 1992 ps and 2008 ps about 2000
    assert s["lock_cycles"] == 9
    assert s["dither_cycle"] == 10                   # (4, 14) -> (4, 13): the first step down
    assert s["turn_code"] == (4, 14)
    assert s["turn_removed_ps"] == pytest.approx(tb.line([(4, 14)] * 4) - tb.line([(4, 9)] * 4))
    after = [tb.line([c] * 4) for c in codes[5:]]
    assert s["removed_ps"] == pytest.approx(sum(after) / len(after) - tb.line([(4, 9)] * 4))


def test_summary_start_at_fine_code_0_is_the_return_from_above():
    tb = linear(d0=250.0, step=50.0, lsb=4.0)
    check = [(3, 0), (4, 0), (5, 0), (5, 0)]         # (4, 0) on the way up is not the return
    codes = [(4, 0), (4, 1), (4, 2), (4, 1)]
    s = model.summarise(fake_bench(check + codes, lock_from=None, table=tb), preset=(4, 0))
    assert s["track_cycle"] == len(check) + 1
    assert s["turn_code"] == (4, 2)
    assert s["dither_cycle"] == len(check) + 4


# ----------------------------------------------------------------------------
# fit and bench helpers
# ----------------------------------------------------------------------------
def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", model.ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_figures_parse_only_name_equals_number():
    text = "# offset_ps = 9\noffset_ps = -1.25\nresolve_ps = 2.5e2\nbad = 3 ps\ncq_ps=170"
    assert fit.figures(text) == {"offset_ps": -1.25, "resolve_ps": 250.0, "cq_ps": 170.0}


def test_a_missing_bench_fails_the_fit(tmp_path):
    with pytest.raises(spice.SimError):
        fit.run_bench("no_such_bench.py", tmp_path, ["cq_ps"], "tt")


def test_lock_count_worst_in_both_orders_and_missing():
    bench = load_bench("model")
    assert bench.worst({400: 120, 500: 140, 600: 90}) == (500, 140)
    assert bench.worst({600: 90, 500: 140, 400: 120}) == (500, 140)
    with pytest.raises(ValueError):
        bench.worst({400: 120, 500: None})
    with pytest.raises(ValueError):
        bench.worst({})


def test_lock_problems_catch_two_periods_and_cal_fail():
    bench = load_bench("model")
    tb = linear()
    good = dict(cal_fail=False, locked=True, lock_code=(5, 0), lock_error_ps=4.0, worst_error_ps=20.0)
    assert bench.problems(tb, good, T) == []
    assert bench.problems(tb, dict(good, lock_error_ps=T), T)
    assert bench.problems(tb, dict(good, cal_fail=True), T)
    assert bench.problems(tb, dict(good, locked=False), T)


# ----------------------------------------------------------------------------
# the RTL inside the model (cocotb, Icarus)
# ----------------------------------------------------------------------------
def test_lock_from_reset_and_phase_step(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tb = linear(d0=250.0, step=55.0, lsb=4.6)
    p = params(offset_ps=0.5, band_ps=4.0, resolve_ps=250.0)
    r = model.lock_from_reset(tb, p, 2.0)
    assert r["locked"] and not r["cal_fail"]
    assert r["lock_cycles"] <= 256
    assert abs(r["lock_error_ps"]) <= tb.lock_window(r["lock_code"])
    lo, hi = r["dither"]
    assert tb.line([lo] * 4) < T + 0.5 <= tb.line([hi] * 4)
    start = loopcheck.settle_start(lo, lambda x: tb.rise(*x))
    s = model.phase_step(tb, p, 2.0, start)
    assert s["preset_kept"]
    assert 0 < s["removed_ps"] < 4 * 4 * 4.6
    assert s["cycles"] is not None and s["cycles"] > 0


# ----------------------------------------------------------------------------
# windows against the transistors (R3): four-unit line and detector, extracted fine, tt
# ----------------------------------------------------------------------------
STDCELL = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
WINDOW_POINTS = (0.40, 0.75, 1.75, 2.25)           # either side of T/2 and of 2T
PREFERRED_PS = 1700.0


def window_point(table, x):
    """A code of all four units and a period that put the line at x periods."""
    codes = sorted(table.points)
    want = x * PREFERRED_PS
    code = min(codes, key=lambda k: abs(table.line([k] * 4) - want))
    return code, table.line([code] * 4) / x


UNIT_INPUT_LOAD = """XP{n}a {n}f {n} vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XP{n}b {n}f vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XN{n}a {n}f {n} {n}m 0 sg13_lv_nmos w=1.6u l=0.13u ng=2
XN{n}b {n}m vdd 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=2
XQ{n}a {n}g {n} vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XQ{n}b {n}g 0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XM{n}a {n}g {n} {n}h 0 sg13_lv_nmos w=1.6u l=0.13u ng=2
XM{n}b {n}h 0 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=2"""


def window_deck(code, period_ps, line_ps):
    """Source, pad and receiver; four units at code into the detector; run for the line to fill
    and five more periods."""
    per, t0 = period_ps * 1e-12, 0.5e-9
    stop = t0 + line_ps * 1e-12 + 5 * per
    word = ["vdd"] * code[0] + ["0"] * (16 - code[0]) + ["vdd"] * code[1] + ["0"] * (16 - code[1])
    bits = " ".join(word)
    return "\n".join([
        f"* four-unit line and detector at code {code}, period {period_ps:.0f} ps",
        spice.header("tt").rstrip(), spice.netlist(parents=False).rstrip(),
        f".include {spice.BLOCKS / 'ametap_unit.sp'}", f".include {STDCELL}",
        ".option chgtol=1e-15 method=trap",
        "Vdd vdd 0 {vdd}",
        f"Vsrc src 0 pulse(0 {{vdd}} {t0:.4e} 60p 60p {per / 2 - 60e-12:.5e} {per:.5e})",
        "Xrsrc src pad 0 rppd w=4u l=0.5u b=0",
        "Xpad pad 0 cap_cmim w=10u l=10u",
        "Xrx pad o1 o2 o3 o4 ob vdd 0 ametap_rx",
        f"Xu1 o1 m1 ck1 {bits} vdd 0 ametap_unit", "Cw1 m1 0 4f", *unitbench.ckc_load("ck1", "1"),
        f"Xu2 m1 m2 ck2 {bits} vdd 0 ametap_unit", "Cw2 m2 0 4f", *unitbench.ckc_load("ck2", "2"),
        f"Xu3 m2 m3 ck3 {bits} vdd 0 ametap_unit", "Cw3 m3 0 4f", *unitbench.ckc_load("ck3", "3"),
        f"Xu4 m3 m4 ck4 {bits} vdd 0 ametap_unit", "Cw4 m4 0 4f", *unitbench.ckc_load("ck4", "4"),
        "Xpd o3 m4 up vdd 0 ametap_pd",
        "Xff q qn 0 up vdd vdd 0 sg13g2_dfrbp_1",
        "Xdiv ob clk_div vdd 0 ametap_div8",
        UNIT_INPUT_LOAD.format(n="o2"), UNIT_INPUT_LOAD.format(n="o4"),
        ".control", "set wr_singlescale", f"tran 10p {stop:.5e} 0 10p",
        "wrdata wave.txt v(o3) v(m4) v(up)", ".endc", ".end", ""])


def transistor_reads(code, period_ps, line_ps, folder):
    """up just before each of the last three rising PD.ck edges."""
    spice.run(window_deck(code, period_ps, line_ps), folder)
    data = np.loadtxt(folder / "wave.txt")
    t, ck, up = data[:, 0], data[:, 1], data[:, 3]
    vdd = spice.vdd_of("tt")
    rises = crossings(t, ck, vdd / 2, True)
    rises = rises[rises > 0.5e-9 + line_ps * 1e-12 + 1.5 * period_ps * 1e-12]
    assert len(rises) >= 3, f"{len(rises)} reference edges after the line filled in {folder}"
    return [int(np.interp(r - 30e-12, t, up) > vdd / 2) for r in rises[-3:]]


def test_windows_match_the_transistors(tmp_path):
    """The model's reading either side of the half-period and two-period window edges equals the
    detector's on a transistor deck (tt; the schematic with ametap_fine extracted, the view the
    tables of tests/cases were fitted on: `make pytest` extracts it first)."""
    table = Table.from_csv(model.ROOT / "tests" / "cases" / "model_table_tt.csv")
    p = Params.from_file(model.ROOT / "tests" / "cases" / "model_params_tt.json")
    points = [window_point(table, x) for x in WINDOW_POINTS]
    with ThreadPoolExecutor(2) as ex:
        runs = [ex.submit(transistor_reads, code, per, table.line([code] * 4), tmp_path / f"w{i}")
                for i, (code, per) in enumerate(points)]
        reads = [r.result() for r in runs]
    for x, (code, per), got in zip(WINDOW_POINTS, points, reads):
        want = reading(table, p, code, per)
        assert want == (1 if x % 1 > 0.5 else 0), f"model at {x} T reads {want}"
        assert got == [want] * 3, f"{x} T, code {code}, {per:.0f} ps: transistors {got}, model {want}"


def test_results_file_counts_failures_and_errors(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text("""<testsuites><testsuite name="all" tests="3">
<testcase name="cold_start/corner=tt/mhz=400" classname="logic_cases"/>
<testcase name="handovers/corner=ff" classname="logic_cases"><failure message="delay moved against the command"/></testcase>
<testcase name="trim_sweep/corner=ss" classname="logic_cases"><error message="Timeout"/></testcase>
</testsuite></testsuites>""")
    res = model.read_results(xml)
    assert [r["name"] for r in res] == ["cold_start/corner=tt/mhz=400", "handovers/corner=ff",
                                        "trim_sweep/corner=ss"]
    assert [r["passed"] for r in res] == [True, False, False]
    assert res[1]["message"] == "delay moved against the command"
    with pytest.raises(RuntimeError):
        model.read_results(tmp_path / "none.xml")
    (tmp_path / "bad.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(Exception):
        model.read_results(tmp_path / "bad.xml")


def test_logic_bench_counts_a_reset_test_that_cannot_run(tmp_path, monkeypatch):
    bench = load_bench("logic")
    monkeypatch.setattr(bench, "RESET_TEST", tmp_path / "no_such_test.py")
    res = bench.reset_test(tmp_path)
    assert res and not all(r["passed"] for r in res)


def test_loop_dither_window_opens_after_the_return_from_above():
    loop = load_bench("loop")
    history = [(0, 0), (7, 0), (8, 0), (9, 0), (9, 0), (8, 0), (8, 1), (8, 2), (8, 3), (8, 2), (8, 3)]
    units = [[h] * 4 for h in history]
    track = loopcheck.track_start(history, lambda x: x[0] * 12 + x[1], (8, 0))
    assert track == 5
    first, window = loop.dither_window(history, units, 13, track)
    assert first == 9                                # (8, 3) -> (8, 2), after the return at 5
    assert window == [(8, 2), (8, 3)]
