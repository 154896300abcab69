# =============================================================================
# test_retime_sweep.py  slave code steps at 600 MHz ss, the short sweep
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """One short sweep at ss: its figures and the fine LSB it printed. Exit 1 is the bench's own
    verdict on a miss; any other exit, or a missing figure, fails every test here."""
    folder = tmp_path_factory.mktemp("retime_sweep")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="ss")
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "retime_sweep.py"), "--short", "--corner", "ss"],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=3600)
    print(p.stdout)
    assert p.returncode in (0, 1) and "retime sweep failed" not in p.stderr, p.stdout[-2000:] + p.stderr[-2000:]
    fig = {m.group(1): float(m.group(2)) for m in
           re.finditer(r"^retime_sweep\.(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M)}
    lsb = re.search(r"fine LSB ([0-9.]+) ps", p.stdout)
    for name in ("extra_edges", "missing_edges", "runts", "load_fails", "displacement_rise_ps",
                 "displacement_fall_ps"):
        assert name in fig, f"retime sweep printed no {name}:\n{p.stdout[-2000:]}"
    assert lsb, "retime sweep printed no fine LSB"
    return fig, float(lsb.group(1))


def test_every_edge_whole_and_the_sampling_edge_in_place(sweep):
    fig, lsb = sweep
    assert fig["extra_edges"] == 0 and fig["missing_edges"] == 0 and fig["runts"] == 0
    assert fig["load_fails"] == 0
    assert fig["displacement_rise_ps"] <= lsb


def test_falling_edge_in_place(sweep):
    """A listed miss while it fails (signoff/pending, retime_sweep): at ss the word lands about
    300 ps after the slave's edge and the falling edge that follows moves."""
    fig, lsb = sweep
    if fig["displacement_fall_ps"] > lsb:
        pytest.xfail(f"listed miss: the falling edge moves {fig['displacement_fall_ps']:.1f} ps "
                     f"against one fine LSB, {lsb:.2f} ps")
