# =============================================================================
# test_fit_cases.py  a fit against the committed model tables
# =============================================================================
import dataclasses

import pytest

from ametap import fit, model


def committed(corner="tt"):
    return fit.read_tables(corner)


def committed_at(drop_mv, corner="tt"):
    """The committed tables blended to a drop, and their sensitivity at the five codes."""
    table, low, params = committed(corner)
    sens = {k: tuple((low.points[k][e] - table.points[k][e]) / params.supply_dv_mv for e in (0, 1))
            for k in fit.sens_codes(table.n_coarse)}
    return table.blend(low, drop_mv / params.supply_dv_mv), sens, params


def test_the_committed_tables_do_not_drift_from_themselves():
    at, sens, params = committed_at(24.0)
    assert fit.cases_drift(at, 24.0, sens, params, "tt") == pytest.approx(
        {"table_ps": 0.0, "sens_ps": 0.0, "params_ps": 0.0, "drop_mv": 0.0}, abs=1e-9)


def test_the_table_is_compared_at_its_own_drop():
    at, sens, params = committed_at(24.0)
    drift = fit.cases_drift(at, 20.0, sens, params, "tt")
    table, low, _ = committed()
    want = max(abs(low.points[k][e] - table.points[k][e]) * 4.0 / params.supply_dv_mv
               for k in table.points for e in (0, 1))
    assert drift["table_ps"] == pytest.approx(want, abs=1e-9)
    assert not fit.drift_ok(drift)


def test_one_moved_point_sensitivity_parameter_and_drop_show():
    at, sens, params = committed_at(24.0)
    points = dict(at.points)
    rise, fall = points[(3, 0)]
    points[(3, 0)] = (rise, fall + 0.8)
    sens = dict(sens)
    rise, fall = sens[(8, 8)]
    sens[(8, 8)] = (rise + 0.6 / params.supply_dv_mv, fall)
    drops = dict(params.drop_mv)
    drops["600"] += 1.7
    drift = fit.cases_drift(model.Table(points), 24.0, sens,
                            dataclasses.replace(params, cq_ps=params.cq_ps - 1.5, drop_mv=drops), "tt")
    assert drift["table_ps"] == pytest.approx(0.8, abs=1e-9)
    assert drift["sens_ps"] == pytest.approx(0.6, abs=1e-9)
    assert drift["params_ps"] == pytest.approx(1.5, abs=1e-9)
    assert drift["drop_mv"] == pytest.approx(1.7, abs=1e-9)
    assert not fit.drift_ok(drift)


@pytest.mark.parametrize("which", ["table_ps", "sens_ps", "params_ps", "drop_mv"])
def test_each_drift_alone_fails_past_its_tolerance(which):
    drift = {"table_ps": 0.1, "sens_ps": 0.1, "params_ps": 0.1, "drop_mv": 0.1}
    assert fit.drift_ok(drift)
    drift[which] = 1.01 if which == "drop_mv" else 0.51
    assert not fit.drift_ok(drift)


def test_a_table_on_another_grid_fails():
    at, sens, params = committed_at(24.0)
    points = {k: v for k, v in at.points.items() if k != (at.rows[0], 5)}
    with pytest.raises(ValueError):
        fit.cases_drift(model.Table(points), 24.0, sens, params, "tt")


def test_a_sensitivity_off_the_grid_or_missing_fails():
    at, sens, params = committed_at(24.0)
    with pytest.raises(ValueError):
        fit.cases_drift(at, 24.0, {(3, 5): (1.0, 1.0)}, params, "tt")
    with pytest.raises(ValueError):
        fit.cases_drift(at, 24.0, {}, params, "tt")


def test_a_corner_with_no_committed_table_fails():
    at, sens, params = committed_at(24.0)
    with pytest.raises(KeyError):
        fit.cases_drift(at, 24.0, sens, params, "nocorner")


def test_the_table_at_a_rate_lies_between_the_two_supply_levels_by_its_drop():
    table, low, params = committed()
    for mhz in fit.RATES_MHZ:
        at, _ = fit.read_cases("tt", mhz)
        w = params.drop_at(mhz) / params.supply_dv_mv
        assert 0.0 < w < 1.0
        for k in ((0, 0), (8, 16)):
            for e in (0, 1):
                want = table.points[k][e] + w * (low.points[k][e] - table.points[k][e])
                assert at.points[k][e] == pytest.approx(want, abs=1e-9)
        # a lower supply is slower: the table at the rate lies above the pin's
        assert at.rise(0, 0) > table.rise(0, 0)


def test_the_drop_between_fitted_rates_is_linear_and_none_outside_them():
    _, _, params = committed()
    mid = params.drop_at(450)
    assert mid == pytest.approx((params.drop_at(400) + params.drop_at(500)) / 2)
    with pytest.raises(ValueError):
        params.drop_at(700)


def test_the_drop_by_rate_is_the_leakage_and_the_top_s_charge_per_cycle():
    filt = {"r_ohm": 20.0, "leak_ua": 50.0}
    d = fit.drop_mv(filt, 1.05)
    assert d["500"] == pytest.approx(21.0)
    assert d["400"] == pytest.approx(20.0 * (0.05 + 1.0 * 0.8))
    assert d["600"] == pytest.approx(20.0 * (0.05 + 1.0 * 1.2))


def test_the_first_current_is_taken_at_the_committed_table_s_search_code():
    at, params = fit.read_cases("tt", fit.TABLE_MHZ)
    c, t = fit.start_code("tt")
    assert 0 <= c < at.n_coarse and 0 <= t <= model.NF
    assert abs(model.UNITS * at.rise(c, t) - 2000.0) <= model.UNITS * max(
        at.rise(c, u + 1) - at.rise(c, u) for u in range(model.NF))
