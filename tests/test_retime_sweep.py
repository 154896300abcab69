# =============================================================================
# test_retime_sweep.py  the short code-step sweep and the make target's arguments
# =============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from retime_sweep import DUTY  # noqa: E402  the duty row's own limits
from ametap import spice  # noqa: E402


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """One short sweep at ss: its figures and the fine LSB it printed. Exit 1 is the bench's own
    verdict on a miss; any other exit, or a missing figure, fails every test here."""
    folder = tmp_path_factory.mktemp("retime_sweep")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="ss")
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "retime_sweep.py"), "--short"],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=3600)
    print(p.stdout)
    assert p.returncode in (0, 1) and "retime sweep failed" not in p.stderr, p.stdout[-2000:] + p.stderr[-2000:]
    fig = {m.group(1): float(m.group(2)) for m in
           re.finditer(r"^retime_sweep\.(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M)}
    lsb = re.search(r"^# fine LSB ([0-9.]+) ps", p.stdout, re.M)
    assert re.search(r"^# case ss 600 MHz .* element [13579]", p.stdout, re.M), \
        "the short sweep holds no step of an odd element"
    for name in ("extra_edges", "missing_edges", "runts", "load_fails", "displacement_rise_ps",
                 "displacement_fall_ps", "duty_min_pct", "duty_max_pct"):
        assert name in fig, f"retime sweep printed no {name}:\n{p.stdout[-2000:]}"
    assert lsb, "retime sweep printed no fine LSB"
    return fig, float(lsb.group(1))


def test_every_edge_whole_and_the_sampling_edge_in_place(sweep):
    fig, lsb = sweep
    assert fig["extra_edges"] == 0 and fig["missing_edges"] == 0 and fig["runts"] == 0
    assert fig["load_fails"] == 0
    assert fig["displacement_rise_ps"] <= lsb


def test_falling_edge_in_place_and_duty(sweep):
    """The falling edge too: a lane that samples on both clk90 edges sees a step nowhere."""
    fig, lsb = sweep
    assert fig["displacement_fall_ps"] <= lsb, \
        f"the falling edge moves {fig['displacement_fall_ps']:.1f} ps against one fine LSB, {lsb:.2f} ps"
    assert DUTY[0] <= fig["duty_min_pct"] and fig["duty_max_pct"] <= DUTY[1], \
        f"duty {fig['duty_min_pct']:.2f} to {fig['duty_max_pct']:.2f} % across a step"


def make_arguments(target: str) -> list[str]:
    """The arguments the Makefile's recipe of target passes to its bench, as make prints them."""
    p = subprocess.run(["make", "-n", "-C", str(ROOT), target], capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 0, p.stderr
    lines = [ln for ln in p.stdout.splitlines() if "benches/retime_sweep.py" in ln]
    assert len(lines) == 1, f"make -n {target} runs the sweep {len(lines)} times:\n{p.stdout}"
    return lines[0].split("benches/retime_sweep.py", 1)[1].split()


def test_make_target_arguments_run_through_the_bench():
    """The make target's own arguments, with --list: the bench takes them and plans every step of
    the logic at ss and tt, at 400, 500 and 600 MHz, with an odd and an even element at each."""
    args = make_arguments("retime-sweep")
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "retime_sweep.py"), *args, "--list"],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    cases = re.findall(r"^# case (\w+) (\d+) MHz .* element (\d+) ", p.stdout, re.M)
    for corner in ("ss", "tt"):
        for mhz in ("400", "500", "600"):
            el = [int(e) for c, m, e in cases if c == corner and m == mhz]
            assert el, f"no step planned at {corner} {mhz} MHz"
        parities = {int(e) % 2 for c, m, e in cases if c == corner}
        assert parities == {0, 1}, f"{corner}: the steps move elements of one parity only"


# ---- fault: the coarse word captured on the buffer's tap ---------------------
FAULT = ROOT / "tests" / "faults" / "retime_coarse_on_tap.patch"


def test_short_sweep_catches_the_coarse_word_on_the_tap(tmp_path):
    """The patch in a copy of the project; the short sweep there must see the falling edge move
    past one fine LSB or a cycle's duty leave its row, and say so by its exit."""
    copy = tmp_path / "ametap"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    # the patch leaves the drawn fine interpolator alone: its extraction serves the copy too
    shutil.copytree(spice.leaf_file("ametap_fine").parent, copy / "build" / "extracted")
    p = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "runs"), SIGNOFF_CORNER="ss")
    p = subprocess.run([sys.executable, str(copy / "benches" / "retime_sweep.py"), "--short"],
                       cwd=copy, env=env, capture_output=True, text=True, timeout=3600)
    print(p.stdout)
    assert "retime sweep failed" not in p.stderr, p.stderr[-2000:]
    fig = {m.group(1): float(m.group(2)) for m in
           re.finditer(r"^retime_sweep\.(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M)}
    lsb = re.search(r"^# fine LSB ([0-9.]+) ps", p.stdout, re.M)
    assert lsb and "displacement_fall_ps" in fig and "duty_min_pct" in fig, p.stdout[-2000:]
    moved = fig["displacement_fall_ps"] > float(lsb.group(1))
    duty = not (DUTY[0] <= fig["duty_min_pct"] and fig["duty_max_pct"] <= DUTY[1])
    assert p.returncode == 1 and (moved or duty), \
        f"the short sweep passed the coarse word on the tap (exit {p.returncode}):\n{p.stdout[-2000:]}"
