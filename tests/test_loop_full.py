# =============================================================================
# test_loop_full.py  the whole loop's edge pairing on known edge lists
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_full  # noqa: E402
from ametap import loopcheck  # noqa: E402
from ametap.loopcheck import CheckError  # noqa: E402

T = 2.0


def search_run(final, n=60, grow=0.2):
    """A line that starts at 0.4 T, as at minimum delay, and grows by `grow` ns an edge to `final`."""
    ref = 1.0 + T * np.arange(n)
    flight = np.minimum(0.4 * T + grow * np.arange(n), final)
    line = ref + flight
    clk0 = ref + 0.3
    clk90 = clk0 + T / 4
    div = 1.5 + 8 * T * np.arange(n // 8)
    return ref, line, clk0, clk90, div


def counted(final, start=41.0):
    ref, line, clk0, clk90, div = search_run(final)
    paired = loop_full.line_of_each_edge(ref, line, T)
    n0 = int(np.searchsorted(ref, start))
    return loopcheck.count_check(ref[n0:], paired[n0:], clk0[clk0 >= start], clk90[clk90 >= start],
                                 div[div >= start], T, start, ref[-1])


# ---- pairing ----
def test_a_line_of_one_period_after_the_search_passes():
    r = counted(T)
    assert r["ok"] == 1, r["reasons"]


def test_a_line_grown_to_two_periods_fails_the_first_edge():
    r = counted(2 * T)
    assert r["ok"] == 0
    assert "first line edge" in r["reasons"][0]


def test_a_lost_line_edge_breaks_the_pairing():
    ref, line, *_ = search_run(T)
    with pytest.raises(CheckError):
        loop_full.line_of_each_edge(ref, np.delete(line, 30), T)
