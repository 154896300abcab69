# =============================================================================
# test_fit_cases.py  a fit against the committed model tables
# =============================================================================
import dataclasses

import pytest

from ametap import fit, model


def committed(corner="tt"):
    return fit.read_cases(corner)


def test_the_committed_tables_do_not_drift_from_themselves():
    table, params = committed()
    assert fit.cases_drift(table, params, "tt") == {"table_ps": 0.0, "params_ps": 0.0}


def test_one_moved_point_and_one_moved_parameter_show_in_ps():
    table, params = committed()
    points = dict(table.points)
    rise, fall = points[(3, 0)]
    points[(3, 0)] = (rise, fall + 0.8)
    moved = model.Table(points)
    drift = fit.cases_drift(moved, dataclasses.replace(params, cq_ps=params.cq_ps - 1.5), "tt")
    assert drift["table_ps"] == pytest.approx(0.8, abs=1e-9)
    assert drift["params_ps"] == pytest.approx(1.5, abs=1e-9)


def test_a_table_on_another_grid_fails():
    table, params = committed()
    points = {k: v for k, v in table.points.items() if k != (table.rows[0], 5)}
    with pytest.raises(ValueError):
        fit.cases_drift(model.Table(points), params, "tt")


def test_a_corner_with_no_committed_table_fails():
    table, params = committed()
    with pytest.raises(KeyError):
        fit.cases_drift(table, params, "nocorner")
