"""Smoke test of the d_cosim path: settle_top under ngspice 45 with the Icarus bridge.

Builds benches/cosim/settle_top.sv with the control logic (benches/cosim/build.py), with the
example tables of tests/cases (rtl_unit_table.vh, rtl_div_table.vh, rtl_loop_params.vh) copied
into the run folder under the names the top includes, and runs benches/cosim/smoke.sp: ideal
pulse clocks at 500 MHz, a D flip-flop as the sign detector, preset start, 1 us. This tests the
cosim path and the behavioural loop, not a signed figure.

Checks: the event table printed (no unknown bit after reset), lock rises and stays, lol and
cal_fail stay 0, the final codes put the example line within two fine codes of one period, and
u4's rising edge lands within that band of the reference edge. A build failure, an ngspice error,
a failed measure or a missing table fails.
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

from ametap import spice  # noqa: E402
import build as cosim_build  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "cosim" / "smoke.sp"
WATCH = ["lock", "lol", "cal_fail"] + [f"cmb{i}" for i in range(4, -1, -1)] \
    + [f"tmb{i}" for i in range(4, -1, -1)]


def table_coeffs(path: Path) -> tuple[float, float, float]:
    """The example table's rising delay d_rise = A + B*c + C*t (ps), read from the file."""
    m = re.search(r"d_rise\s*=\s*([\d.]+)\s*\+\s*([\d.]+)\s*\*\s*c\s*\+\s*([\d.]+)\s*\*\s*t",
                  path.read_text())
    assert m, f"cannot read d_rise from {path}"
    return tuple(float(x) for x in m.groups())


def period_of(deck: str) -> float:
    m = re.search(r"^\.param\s+tper=([\d.]+)n", deck, re.M)
    assert m, "tper not found in the smoke deck"
    return float(m.group(1)) * 1e3    # ps


def event_table(log: str) -> list[tuple[float, dict]]:
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 1 + len(WATCH) and re.match(r"^\d\.\d+e[-+]\d+$", parts[0]):
            rows.append((float(parts[0]), dict(zip(WATCH, parts[1:]))))
    return rows


def value(row: dict, prefix: str, n: int = 5) -> int:
    return int("".join(row[f"{prefix}{i}"][0] for i in range(n - 1, -1, -1)), 2)


def test_cosim_settle_smoke():
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} not found: the cosim smoke test cannot run"
    for lib in ("/usr/local/lib/ngspice/ivlng.so", "/usr/local/lib/ngspice/ivlng.vpi"):
        assert Path(lib).exists(), f"{lib} missing: the cosim smoke test cannot run"
    folder = spice.workdir("cosim_smoke")
    for old in folder.glob("*"):
        if old.is_file():
            old.unlink()
    inc = folder / "inc"
    inc.mkdir(exist_ok=True)
    for src, dst in (("rtl_unit_table.vh", "unit_table.vh"), ("rtl_div_table.vh", "div_table.vh"),
                     ("rtl_loop_params.vh", "loop_params.vh")):
        shutil.copy(CASES / src, inc / dst)
    cosim_build.build("settle_top", folder, inc)
    deck = DECK.read_text()
    vals = spice.run(deck, folder, expect=["t_rx", "t_u4"], timeout=900)
    log = (folder / "ngspice.log").read_text()

    rows = event_table(log)
    assert len(rows) > 5, f"event table not printed:\n{spice.tail(log, 40)}"
    # rst_n is released at 40 ns in the deck; from then on every bit is 0 or 1
    for t, r in rows:
        assert all(v[0] in "01" for v in r.values()), f"unknown bit at {t}: {r}"
    lock_rows = [t for t, r in rows if r["lock"][0] == "1"]
    assert lock_rows, "lock never rose"
    t_lock = lock_rows[0]
    after = [r for t, r in rows if t >= t_lock]
    assert all(r["lock"][0] == "1" for r in after), "lock fell after rising"
    assert all(r["lol"][0] == "0" and r["cal_fail"][0] == "0" for _, r in rows), \
        "lol or cal_fail raised"

    a, b, lsb = table_coeffs(CASES / "rtl_unit_table.vh")
    tper = period_of(deck)
    band = 4 * 2 * lsb    # two fine codes of the four-unit line, ps
    for r in after:
        c, t = value(r, "cmb"), value(r, "tmb")
        line = 4 * (a + b * c + lsb * t)
        assert abs(line - tper) <= band, f"code ({c},{t}) puts the line {line} ps from T {tper}"
    err = (vals["t_u4"] - vals["t_rx"]) * 1e12
    err = (err + tper / 2) % tper - tper / 2
    c, t = value(rows[-1][1], "cmb"), value(rows[-1][1], "tmb")
    print(f"lock at {t_lock * 1e9:.1f} ns; final code ({c},{t}); u4 - reference {err:.2f} ps")
    assert abs(err) <= band, f"u4 edge {err:.2f} ps from the reference edge"


REF_DECK = ROOT / "benches" / "cosim" / "ref_smoke.sp"


def test_cosim_ref_top_order():
    """ref_top under d_cosim: the preset code appears on the right bits of the output vector,
    and with up held at 1 the fine word climbs one leg at a time, ld toggling with each change."""
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} not found: the cosim smoke test cannot run"
    deck = REF_DECK.read_text()
    inst = next(l for l in deck.splitlines() if l.startswith("adig"))
    outs = inst.split("[")[2].split("]")[0].split()
    ins = inst.split("[")[1].split("]")[0].split()
    assert ins == ["d_" + n for n in cosim_build.PORTS["ref_top"]["in"]]
    assert outs == ["d_" + n for n in cosim_build.PORTS["ref_top"]["out"]]

    params = (CASES / "rtl_loop_params.vh").read_text()
    c0 = int(re.search(r"C_INIT\s*=\s*(\d+)", params).group(1))
    t0 = int(re.search(r"T_INIT\s*=\s*(\d+)", params).group(1))
    folder = spice.workdir("cosim_ref_smoke")
    inc = folder / "inc"
    inc.mkdir(exist_ok=True)
    shutil.copy(CASES / "rtl_loop_params.vh", inc / "loop_params.vh")
    cosim_build.build("ref_top", folder, inc)
    spice.run(deck, folder, timeout=600)
    log = (folder / "ngspice.log").read_text()
    names = re.search(r"^eprint (.*)$", deck, re.M).group(1).split()
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 1 + len(names) and re.match(r"^\d\.\d+e[-+]\d+$", parts[0]):
            rows.append((float(parts[0]), {n[2:]: p[0] for n, p in zip(names, parts[1:])}))
    assert len(rows) >= 4, f"event table not printed:\n{spice.tail(log, 40)}"
    # first row after reset: the preset code, thermometer from bit 0, master = slave
    _, r = rows[1]
    assert all(v in "01" for v in r.values()), r
    exp_c = {f"cm{i}": "1" if i < c0 else "0" for i in (0, c0 - 1, c0, 23)}
    for k, v in exp_c.items():
        if k in r:
            assert r[k] == v, f"{k}={r[k]} with C_INIT={c0}"
    for i in (0, t0 - 1, t0, t0 + 1, 15):
        if f"tm{i}" in r:
            assert r[f"tm{i}"] == ("1" if i < t0 else "0"), f"tm{i}={r[f'tm{i}']} with T_INIT={t0}"
    # each later change: one more fine leg on (up = 1), slave equal, ld toggled
    prev = r
    for k, (_, r) in enumerate(rows[2:], start=1):
        t_now = t0 + k
        if f"tm{t_now - 1}" in r:
            assert r[f"tm{t_now - 1}"] == "1", f"step {k}: tm{t_now - 1} not set"
        if f"tm{t_now}" in r:
            assert r[f"tm{t_now}"] == "0", f"step {k}: tm{t_now} set early"
        for i in (6, 7):
            assert r[f"cm{i}"] == r[f"cs{i}"], f"slave coarse differs at bit {i}"
        for i in range(16):
            if f"tm{i}" in r and f"ts{i}" in r:
                assert r[f"tm{i}"] == r[f"ts{i}"], f"slave differs at bit {i}"
        assert r["ld"] != prev["ld"], f"ld did not toggle at step {k}"
        assert r["cal_fail"] == "0" and r["lock"] == "0"
        prev = r
