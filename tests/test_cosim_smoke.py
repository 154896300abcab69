# ============================================================================
# test_cosim_smoke.py  ref_top under ngspice with the Icarus bridge
# ============================================================================
"""ref_top shows its output vector's order through a preset and its first steps
(benches/cosim/ref_smoke.sp): a test of the cosim path and the top, not a signed figure. A build
failure, an ngspice error or a missing table fails. settle_top runs in the loop bench's settling
run at every corner of sign-off, which judges its lock."""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

from ametap import spice  # noqa: E402
import build as cosim_build  # noqa: E402

CASES = ROOT / "tests" / "cases"
REF_DECK = ROOT / "benches" / "cosim" / "ref_smoke.sp"
IVLNG = ("/usr/local/lib/ngspice/ivlng.so", "/usr/local/lib/ngspice/ivlng.vpi")


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def need_tools():
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} not found: the cosim smoke test cannot run"
    for lib in IVLNG:
        assert Path(lib).exists(), f"{lib} missing: the cosim smoke test cannot run"


def fresh_folder(name: str) -> Path:
    folder = spice.workdir(name)
    for old in folder.glob("*"):
        if old.is_file():
            old.unlink()
    return folder


def loop_params(path: Path) -> tuple[int, int]:
    text = path.read_text()
    return (int(re.search(r"C_INIT\s*=\s*(\d+)", text).group(1)),
            int(re.search(r"T_INIT\s*=\s*(\d+)", text).group(1)))


def event_table(deck: str, log: str) -> list[tuple[float, dict]]:
    """Rows of the deck's eprint, each {name without d_: first character of the state}."""
    names = [n[2:] for n in re.search(r"^eprint (.*)$", deck, re.M).group(1).split()]
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 1 + len(names) and re.match(r"^\d\.\d+e[-+]\d+$", parts[0]):
            rows.append((float(parts[0]), {n: p[0] for n, p in zip(names, parts[1:])}))
    return rows


def binary(row: dict, prefix: str, n: int = 5) -> int:
    return int("".join(row[f"{prefix}{i}"] for i in range(n - 1, -1, -1)), 2)


def thermometer(row: dict, prefix: str, n: int = 16) -> int:
    bits = [row[f"{prefix}{i}"] == "1" for i in range(n)]
    v = sum(bits)
    assert bits == [i < v for i in range(n)], f"{prefix} is not a thermometer word: {bits}"
    return v


def instance_ports(deck: str) -> tuple[list[str], list[str]]:
    inst = next(line for line in deck.splitlines() if line.startswith("adig"))
    ins = inst.split("[")[1].split("]")[0].split()
    outs = inst.split("[")[2].split("]")[0].split()
    return ins, outs


# ----------------------------------------------------------------------------
# ref_top
# ----------------------------------------------------------------------------
def test_cosim_ref_top_order():
    """The period check's search codes, then the preset code, then one fine code up a decision,
    on the right bits of U1 and U4 (fine word); the slave takes each code one divided cycle later,
    with ld toggling at each change of the slave's word."""
    need_tools()
    deck = REF_DECK.read_text()
    ins, outs = instance_ports(deck)
    assert ins == ["d_" + n for n in cosim_build.PORTS["ref_top"]["in"]]
    assert outs == ["d_" + n for n in cosim_build.PORTS["ref_top"]["out"]]
    c0, t0 = loop_params(CASES / "rtl_loop_params.vh")
    fb = re.search(r"^aup d_c_m1_(\d+) d_up", deck, re.M)
    assert fb and int(fb.group(1)) == c0, "the deck's feedback bit is not C_INIT"

    folder = fresh_folder("cosim_ref_smoke")
    inc = folder / "inc"
    inc.mkdir(exist_ok=True)
    shutil.copy(CASES / "rtl_loop_params.vh", inc / "loop_params.vh")
    cosim_build.build("ref_top", folder, inc)
    spice.run(deck, folder, timeout=600)
    log = (folder / "ngspice.log").read_text()
    rows = event_table(deck, log)
    assert len(rows) >= 4, f"event table not printed:\n{spice.tail(log, 40)}"

    codes, slaves, prev = [], [], None
    for t, r in rows:
        assert all(v in "01" for v in r.values()), f"unknown bit at {t}: {r}"
        m1 = (thermometer(r, "c_m1_"), thermometer(r, "t_m1_"))
        t4 = thermometer(r, "t_m4_")
        s = (thermometer(r, "c_s"), thermometer(r, "t_s"))
        assert m1[1] == t4, f"U1 {m1} and U4 fine {t4} differ at {t}"
        assert r["cal_fail"] == "0" and r["lock"] == "0" and r["trim_sat"] == "0"
        # the row at time 0 holds the bridge's initial zeros
        assert t == 0 or binary(r, "kb") == 13, "K readback is not its reset value"
        if prev is not None and m1 != prev[0]:
            codes.append(m1)
        if prev is not None and s != prev[1]:
            assert r["ld"] != prev[2], f"ld did not toggle with the slave's word at {t}"
            slaves.append(s)
        if prev is not None and s == prev[1]:
            assert r["ld"] == prev[2], f"ld toggled with the slave's word still at {t}"
        prev = (m1, s, r["ld"])
    # the slave follows the master's codes in order, at most one change behind
    assert slaves == codes[:len(slaves)] and len(slaves) >= len(codes) - 1, \
        f"slave codes {slaves} against the master's {codes}"
    search = list(range(1, c0 + 2))
    assert [c for c, t in codes[:len(search)]] == search, f"check codes {codes[:len(search)]}"
    assert all(t == 0 for c, t in codes[:len(search)])
    climb = codes[len(search):]
    assert len(climb) >= 4, f"too few steps after the preset: {climb}"
    assert climb == [(c0, t0 + i) for i in range(len(climb))], f"steps after the preset {climb}"
