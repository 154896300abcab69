# =============================================================================
# test_fit_sensitivity.py  the unit's table moved along its supply sensitivity
# =============================================================================
import math

import pytest

from ametap import fit, model, spice
from ametap import unitbench as ub

A_RISE, B_RISE = 0.05, 0.0016          # s = a + b d, ps/mV
A_FALL, B_FALL = 0.07, 0.0015


def line_table(v_mv=0.0):
    """A table linear in its codes whose delays move with the supply as s = a + b d exactly:
    d(v) = (d(0) + a / b) exp(b v) - a / b."""
    pts = {}
    for c, t in model.grid(16):
        r0, f0 = 200.0 + 60.0 * c + 7.0 * t, 198.0 + 61.0 * c + 7.5 * t
        pts[(c, t)] = ((r0 + A_RISE / B_RISE) * math.exp(B_RISE * v_mv) - A_RISE / B_RISE,
                       (f0 + A_FALL / B_FALL) * math.exp(B_FALL * v_mv) - A_FALL / B_FALL)
    return model.Table(pts)


def linear_upper(table, dv, codes=None):
    """Each code's delays dv mV below the table's level, for a sensitivity a + b d held flat."""
    codes = fit.sens_codes(16) if codes is None else codes
    return {k: (table.points[k][0] + (A_RISE + B_RISE * table.points[k][0]) * dv,
                table.points[k][1] + (A_FALL + B_FALL * table.points[k][1]) * dv) for k in codes}


def test_the_five_codes_span_both_ranges_and_lie_on_the_grid():
    codes = fit.sens_codes(16)
    assert codes == ((0, 0), (0, 16), (8, 8), (15, 0), (15, 16))
    assert set(codes) <= set(model.grid(16))


def test_known_answer_a_linear_sensitivity_is_found_and_moves_the_table():
    table = line_table()
    sens = fit.sensitivity(table, linear_upper(table, 10.0), 10.0)
    for k, (dr, df) in table.points.items():
        assert fit.slope(sens, 0, dr) == pytest.approx(A_RISE + B_RISE * dr, rel=1e-9)
        assert fit.slope(sens, 1, df) == pytest.approx(A_FALL + B_FALL * df, rel=1e-9)
    assert sens["codes"][(15, 16)][0] == pytest.approx(A_RISE + B_RISE * table.points[(15, 16)][0])
    moved = fit.moved(table, sens, -12.5)
    for k, (dr, df) in table.points.items():
        assert moved.points[k] == pytest.approx((dr - (A_RISE + B_RISE * dr) * 12.5,
                                                 df - (A_FALL + B_FALL * df) * 12.5), abs=1e-9)


def test_the_pin_and_lower_tables_blend_back_to_the_line_at_any_drop():
    v_m, dv = 24.0, 35.0
    table = line_table(v_m)
    sens = fit.sensitivity(table, linear_upper(table, 10.0), 10.0)
    pin, low = fit.moved(table, sens, -v_m), fit.moved(table, sens, dv - v_m)
    for v in (0.0, 20.0, v_m, 30.0, 35.75):
        at = pin.blend(low, v / dv)
        want = fit.moved(table, sens, v - v_m)
        for k in table.points:
            assert at.points[k] == pytest.approx(want.points[k], abs=1e-9)
    assert pin.blend(low, v_m / dv).points[(4, 0)] == pytest.approx(table.points[(4, 0)], abs=1e-9)


def test_the_table_moved_is_within_the_bend_of_an_exact_supply_law():
    # the table measured 24 mV down and moved 6 mV further along the sensitivity there: the
    # second-order term b^2 (d + a / b) dv^2 / 2 is all that separates it from the law
    table = line_table(24.0)
    sens = fit.sensitivity(table, linear_upper(table, 10.0), 10.0)
    got, want = fit.moved(table, sens, 6.0), line_table(30.0)
    for k in table.points:
        bend = B_RISE ** 2 * (table.points[k][0] + A_RISE / B_RISE) * 36.0 / 2
        assert 0.0 < want.points[k][0] - got.points[k][0] <= bend * 1.01


def test_the_sensitivity_passes_each_code_and_is_linear_in_delay_between_them():
    table = line_table()
    upper = linear_upper(table, 10.0)
    r, f = upper[(8, 8)]
    upper[(8, 8)] = (r + 0.3, f)                       # 0.03 ps/mV more at one code, rising
    sens = fit.sensitivity(table, upper, 10.0)
    d = {k: table.points[k][0] for k in fit.sens_codes(16)}
    for k in fit.sens_codes(16):
        assert fit.slope(sens, 0, d[k]) == pytest.approx(sens["codes"][k][0], abs=1e-12)
    assert sens["codes"][(8, 8)][0] == pytest.approx(A_RISE + B_RISE * d[(8, 8)] + 0.03)
    mid = (d[(0, 16)] + d[(8, 8)]) / 2                 # half way between two codes' delays
    assert fit.slope(sens, 0, mid) == pytest.approx((sens["codes"][(0, 16)][0] + sens["codes"][(8, 8)][0]) / 2)
    # beyond the last code the end segment's line, below the first the first's
    lo, hi = sens["knots"][0][0], sens["knots"][0][-1]
    assert fit.slope(sens, 0, lo[0] - 50.0) == pytest.approx(A_RISE + B_RISE * (lo[0] - 50.0))
    assert fit.slope(sens, 0, hi[0] + 50.0) == pytest.approx(A_RISE + B_RISE * (hi[0] + 50.0))
    # the falling edge is untouched by the rising code's change
    assert fit.slope(sens, 1, table.points[(8, 8)][1]) == pytest.approx(A_FALL + B_FALL * table.points[(8, 8)][1])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1.0, 0.0, "x"])
def test_a_garbled_delay_at_the_second_level_fails(bad):
    table = line_table()
    upper = linear_upper(table, 10.0)
    upper[(0, 16)] = (upper[(0, 16)][0], bad)
    with pytest.raises(ValueError):
        fit.sensitivity(table, upper, 10.0)


def test_a_missing_edge_or_an_off_grid_code_fails():
    table = line_table()
    upper = linear_upper(table, 10.0)
    upper[(8, 8)] = (upper[(8, 8)][0],)
    with pytest.raises(ValueError):
        fit.sensitivity(table, upper, 10.0)
    upper = linear_upper(table, 10.0)
    upper[(3, 5)] = (500.0, 500.0)
    with pytest.raises(ValueError):
        fit.sensitivity(table, upper, 10.0)


def test_too_few_codes_or_codes_of_one_delay_fail():
    table = line_table()
    with pytest.raises(ValueError):
        fit.sensitivity(table, linear_upper(table, 10.0, codes=[(8, 8)]), 10.0)
    with pytest.raises(ValueError):
        fit.sensitivity(table, {}, 10.0)
    points = dict(table.points)
    points[(0, 16)] = (points[(8, 8)][0], points[(0, 16)][1])   # two codes of one rising delay
    same = model.Table(points)
    with pytest.raises(ValueError):
        fit.sensitivity(same, linear_upper(same, 10.0), 10.0)


def test_a_supply_that_does_not_slow_the_unit_fails():
    table = line_table()
    upper = linear_upper(table, 10.0)
    upper[(15, 0)] = table.points[(15, 0)]
    with pytest.raises(ValueError):
        fit.sensitivity(table, upper, 10.0)


@pytest.mark.parametrize("dv", [0.0, -10.0, float("nan")])
def test_a_second_level_not_below_the_table_s_fails(dv):
    table = line_table()
    with pytest.raises(ValueError):
        fit.sensitivity(table, linear_upper(table, 10.0), dv)


# ---- each code's short run ----------------------------------------------------------------------
def test_each_code_runs_on_the_slots_that_lead_to_it_in_the_table():
    lead = ub.leads(model.grid(16), fit.sens_codes(16), history=2, parts=1)
    assert ub.leads(model.grid(16), [(0, 16)], parts=1)[(0, 16)] == [((0, 15), "p"), ((0, 16), "m")]
    assert lead[(0, 0)] == [((0, 0), "p"), ((0, 0), "m")]
    assert lead[(0, 16)] == [((0, 14), "p"), ((0, 15), "b"), ((0, 16), "m")]
    assert lead[(8, 8)] == [((8, 10), "p"), ((8, 9), "b"), ((8, 8), "m")]
    assert lead[(15, 0)] == [((14, 0), "p"), ((15, 0), "b"), ((15, 0), "m")]
    seq = ub.order(model.grid(16))
    for code, slots in lead.items():
        j = seq.index((code, "m"))
        assert slots[-1] == (code, "m")
        if j:
            assert slots[-2][0] == seq[j - 1][0]


def test_a_code_the_table_does_not_measure_fails():
    with pytest.raises(spice.SimError):
        ub.leads(model.grid(16), [(3, 5)], parts=1)


def test_short_runs_take_their_leads_one_at_a_time(monkeypatch, tmp_path):
    calls = []

    def run(slots, folder, corner, temp, period_ns, drop=0.0):
        calls.append((slots, drop))
        return {slots[-1][0]: (100.0 + len(calls), 101.0)}, {}

    monkeypatch.setattr(ub, "_run_part", run)
    got = ub.delays_as_in_table(model.grid(16), fit.sens_codes(16), tmp_path, drop=0.034, parts=1)
    assert list(got) == list(fit.sens_codes(16))
    assert got[(8, 8)] == (103.0, 101.0)
    assert all(d == 0.034 for _, d in calls)
    assert [s[-1] for s, _ in calls] == [(k, "m") for k in fit.sens_codes(16)]


@pytest.mark.parametrize("answer", [{}, {(8, 8): (float("nan"), 100.0)}, {(8, 8): (0.0, 100.0)}])
def test_a_short_run_without_its_code_s_delays_fails(monkeypatch, tmp_path, answer):
    monkeypatch.setattr(ub, "_run_part", lambda *a, **k: (answer, {}))
    with pytest.raises(spice.SimError):
        ub.delays_as_in_table(model.grid(16), [(8, 8)], tmp_path, parts=1)


# ---- make fit --cases ---------------------------------------------------------------------------
def fake_fit(v_m=24.0):
    table = line_table(v_m)
    sens = fit.sensitivity(table, linear_upper(table, 10.0), 10.0)
    _, _, params = fit.read_tables("tt")
    how = "a linear test table"
    pin, low = fit.moved(table, sens, -v_m, how), fit.moved(table, sens, 35.0 - v_m, how)
    sup = {"r_ohm": 22.9, "c_pf": 737.0, "h10": 0.685, "leak_ua": 24.3, "area_mm2": 0.058, "mim_mm2": 0.26,
           "i_top_ma": 1.09, "i_pin_ma": 0.55, "dv_mv": 5.8}
    info = {"unit_wall_min": 1.0, "_supply": sup,
            "_measured": {"table": table, "drop_mv": v_m, "sens": sens, "how": how}}
    return pin, low, params, info


def test_make_fit_cases_writes_the_committed_format(monkeypatch, tmp_path, capsys):
    pin, low, params, info = fake_fit()
    monkeypatch.setattr(fit, "fit", lambda corner, folder: (pin, low, params, dict(info)))
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    monkeypatch.setattr("sys.argv", ["fit.py", "--corner", "tt", "--cases"])
    assert fit.main() == 0
    out = capsys.readouterr().out
    assert "table_drop_mv = 24.00" in out and "# supply sensitivity" in out
    got_pin, got_low, got_params = fit.read_tables("tt")
    assert got_params.drop_mv == params.drop_mv and got_params.supply_dv_mv == 35.0
    for k in pin.points:
        assert got_pin.points[k] == pytest.approx(pin.points[k], abs=1e-3)
        assert got_low.points[k] == pytest.approx(low.points[k], abs=1e-3)
    first = (tmp_path / "tests" / "cases" / "model_table_tt.csv").read_text().splitlines()[0]
    assert first.startswith("# generated by ametap/fit.py --corner tt --cases: at the pin, a linear test table")
    assert str(tmp_path) not in first
    # the run's own drift against the cases it wrote is nil
    drift = fit.cases_drift(info["_measured"]["table"], 24.0, info["_measured"]["sens"]["codes"], params, "tt")
    assert drift["table_ps"] < 2e-3 and drift["sens_ps"] < 2e-3 and fit.drift_ok(drift)


def test_a_failed_fit_fails_make_fit(monkeypatch, tmp_path):
    def broken(corner, folder):
        raise spice.SimError("ngspice exited 1")
    monkeypatch.setattr(fit, "fit", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr("sys.argv", ["fit.py", "--corner", "tt", "--cases"])
    assert fit.main() == 2
