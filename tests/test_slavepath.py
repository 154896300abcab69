# =============================================================================
# test_slavepath.py  duty and edge movement on known waveforms
# =============================================================================
import json

import numpy as np
import pytest

from ametap import fit, model, slavepath

PER = 1000.0


def square(high: float, n: int = 12, start: float = 100.0, step: float = 1.0):
    """A clock of period PER whose high time is `high`, sampled every `step`, 1 V swing."""
    t = np.arange(0.0, start + n * PER, step)
    phase = np.mod(t - start, PER)
    v = np.where((t >= start) & (phase < high), 1.0, 0.0)
    return t, v


# ---- duty ----
@pytest.mark.parametrize("high", [300.0, 500.0, 620.0])
def test_duty_reads_the_high_time(high):
    t, v = square(high)
    assert slavepath.duty(t, v, 0.5, 1000.0, 5) == pytest.approx(100 * high / PER, abs=0.2)


def test_duty_is_not_its_complement():
    t, v = square(300.0)
    assert slavepath.duty(t, v, 0.5, 1000.0, 5) < 40.0
    assert slavepath.duty(t, 1.0 - v, 0.5, 1000.0, 5) > 60.0


def test_duty_with_too_few_cycles_fails():
    t, v = square(500.0, n=4)
    with pytest.raises(ValueError):
        slavepath.duty(t, v, 0.5, 1000.0, 5)


def test_duty_with_a_flat_line_fails():
    t = np.arange(0.0, 10000.0)
    with pytest.raises(ValueError):
        slavepath.duty(t, np.zeros_like(t), 0.5, 0.0, 3)


def test_duty_with_a_runt_in_a_cycle_fails():
    t, v = square(500.0)
    v[(t > 3700) & (t < 3750)] = 1.0            # an extra pulse inside a low time
    with pytest.raises(ValueError):
        slavepath.duty(t, v, 0.5, 1000.0, 5)


# ---- movement ----
def test_movement_against_the_reference_edge_by_edge():
    k = np.arange(60)
    reference = 300.0 + PER * k
    wobble = 7.0 * np.sin(2 * np.pi * k / 50)
    edges = reference + 2.0 + wobble
    m = slavepath.movement(edges, reference[:10], PER, 2500.0, 50, 0.5)
    assert len(m) == 50
    assert np.ptp(m) == pytest.approx(14.0, abs=0.2)
    assert np.mean(m) == pytest.approx(2.0, abs=0.3)


def test_movement_sees_a_slow_run_as_late():
    k = np.arange(20)
    reference = 300.0 + PER * k
    m = slavepath.movement(reference + 40.0, reference, PER, 1000.0, 10, 0.5)
    assert np.all(m > 39.0)
    m = slavepath.movement(reference - 40.0, reference, PER, 1000.0, 10, 0.5)
    assert np.all(m < -39.0)


def test_movement_with_a_missing_edge_fails():
    k = np.arange(20)
    reference = 300.0 + PER * k
    edges = np.delete(reference, 7)
    with pytest.raises(ValueError):
        slavepath.movement(edges, reference, PER, 1000.0, 10, 0.5)


def test_movement_with_the_runs_a_period_apart_fails():
    k = np.arange(20)
    reference = 300.0 + PER * k
    with pytest.raises(ValueError):
        slavepath.movement(reference[1:], reference, PER, 1000.0, 10, 0.5)


def test_movement_on_a_reference_that_is_not_periodic_fails():
    k = np.arange(20)
    reference = 300.0 + PER * k + 3.0 * (k % 2)
    with pytest.raises(ValueError):
        slavepath.movement(reference, reference, PER, 1000.0, 10, 0.5)


def test_movement_with_too_few_edges_fails():
    k = np.arange(8)
    reference = 300.0 + PER * k
    with pytest.raises(ValueError):
        slavepath.movement(reference, reference, PER, 1000.0, 10, 0.5)


# ---- codes ----
def test_code_sources_set_the_thermometer_bits_on_the_supply():
    lines = slavepath.code_sources((2, 3))
    tied = [line.split()[0] for line in lines if line.split()[2] == "vdd"]
    assert tied == ["Vcq0", "Vcq1", "Vtq0", "Vtq1", "Vtq2"]


def test_a_code_off_the_line_fails():
    with pytest.raises(ValueError):
        slavepath.word((16, 0))
    with pytest.raises(ValueError):
        slavepath.word((3, 17))


# ---- lock code ----
@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_the_search_stopped_at_lock_is_the_whole_search_up_to_lock(tmp_path, corner):
    table, params = fit.read_cases(corner, 600.0)
    whole = model.lock_search(table, params, 1e6 / 600.0, seed=600, folder=tmp_path / "whole")
    code, _ = slavepath.lock_code(corner, 600.0, tmp_path / "short")
    short = json.loads((tmp_path / "short" / "result.json").read_text())
    assert whole["locked"] and short["locked"]
    assert list(code) == whole["lock_code"]
    assert short["lock_cycles"] == whole["lock_cycles"]
    # the same run, cycle for cycle, ending where lock rises, short of the walks after it
    assert short["trace"] == whole["trace"][:len(short["trace"])]
    assert short["trace"][-1][4] == 1 and not any(row[4] for row in short["trace"][:-1])
    assert len(short["trace"]) < len(whole["trace"]) / 4
