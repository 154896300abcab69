# =============================================================================
# test_duty.py  duty bench: the run's length against its measured cycle
# =============================================================================
import importlib.util
import re

import numpy as np
import pytest

from ametap import spice

_spec = importlib.util.spec_from_file_location("duty", spice.ROOT / "benches" / "duty.py")
duty = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(duty)

PER_PS = 1e6 / duty.FREQ_MHZ
VDD = 1.17


def stop_ps() -> float:
    text = duty.deck((3, 3), False, "test", VDD)
    m = re.search(r"(?m)^tran \S+ ([\d.]+)n ", text)
    assert m, "the deck has no transient"
    return float(m.group(1)) * 1e3


def write_wave(folder, delay_ps: float, high: float, end_ps: float) -> None:
    """wrdata columns of a 50 % pad and clk90 and clk0 with the given high time (share of the
    period), each delay_ps behind the source's edges, 1 ps a sample up to end_ps."""
    t = np.arange(0.0, end_ps, 1.0)
    cols = []
    for d, h in ((0.0, 0.5), (delay_ps, high), (delay_ps, high)):
        x = t - duty.T0_NS * 1e3 - d
        cols.append(np.where((x >= 0) & (np.mod(x, PER_PS) < h * PER_PS), VDD, 0.0))
    data = np.column_stack([t * 1e-12] + cols)
    np.savetxt(folder / "wave.txt", data, header="time v(pad) v(clk90) v(clk0)", comments="")


def test_the_run_ends_one_period_after_the_measured_cycle():
    want = (duty.T0_NS * 1e3 + (duty.SKIP + duty.MEASURE + duty.TRAIL) * PER_PS)
    assert stop_ps() == pytest.approx(want, abs=0.1)
    assert duty.TRAIL == 1


@pytest.mark.parametrize("delay_ps", [150.0, 1040.0, 1600.0, 2400.0])
def test_the_measured_cycle_lies_inside_the_run_at_any_path_delay(tmp_path, delay_ps):
    write_wave(tmp_path, delay_ps, 0.48, stop_ps())
    fig = duty.figures(tmp_path, VDD)
    assert fig["duty_pct"] == pytest.approx(48.0, abs=0.1)
    assert fig["duty_clk0_pct"] == pytest.approx(48.0, abs=0.1)
    assert fig["duty_pad_pct"] == pytest.approx(50.0, abs=0.1)


def test_a_run_cut_short_of_the_measured_cycle_fails(tmp_path):
    write_wave(tmp_path, 1040.0, 0.48, duty.T0_NS * 1e3 + (duty.SKIP + 1) * PER_PS + 900.0)
    with pytest.raises(ValueError):
        duty.figures(tmp_path, VDD)
