# =============================================================================
# test_fit_cases.py  a fit against the committed model tables
# =============================================================================
import dataclasses

import pytest

from ametap import fit, model


def committed(corner="tt"):
    return fit.read_tables(corner)


def test_the_committed_tables_do_not_drift_from_themselves():
    table, low, params = committed()
    assert fit.cases_drift(table, low, params, "tt") == {"table_ps": 0.0, "table_low_ps": 0.0,
                                                         "params_ps": 0.0, "drop_mv": 0.0}


def test_one_moved_point_one_moved_parameter_and_one_moved_drop_show():
    table, low, params = committed()
    points = dict(table.points)
    rise, fall = points[(3, 0)]
    points[(3, 0)] = (rise, fall + 0.8)
    moved = model.Table(points)
    drops = dict(params.drop_mv)
    drops["600"] += 1.7
    drift = fit.cases_drift(moved, low, dataclasses.replace(params, cq_ps=params.cq_ps - 1.5, drop_mv=drops),
                            "tt")
    assert drift["table_ps"] == pytest.approx(0.8, abs=1e-9)
    assert drift["params_ps"] == pytest.approx(1.5, abs=1e-9)
    assert drift["drop_mv"] == pytest.approx(1.7, abs=1e-9)
    assert not fit.drift_ok(drift)


def test_a_table_on_another_grid_fails():
    table, low, params = committed()
    points = {k: v for k, v in table.points.items() if k != (table.rows[0], 5)}
    with pytest.raises(ValueError):
        fit.cases_drift(model.Table(points), low, params, "tt")


def test_a_corner_with_no_committed_table_fails():
    table, low, params = committed()
    with pytest.raises(KeyError):
        fit.cases_drift(table, low, params, "nocorner")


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
