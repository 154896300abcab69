"""The Icarus reset test of the control logic, and its behavioural closed-loop cases.

Compiles rtl/ametap_ctrl.sv with the bench tests/cases/rtl_ctrl_tb.sv (iverilog -g2012) and runs
it with vvp. The bench holds rst_n low and fails on any unknown output bit, from 1 ps after rst_n
falls and at every clk_div edge after; it then closes the logic around a behavioural line and
edge-first detector and checks each case (see the bench's header). This test passes only if the
bench ran every case, made its output checks, and printed no failure; a missing tool, a compile
error, a crash or a timeout fails.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ametap_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "rtl_ctrl_tb.sv"
CASES = ["search_600MHz", "late_start_400MHz", "search_500MHz", "no_flip",
         "preset_below", "preset_above", "preset_2T", "hold"]


def run_bench(tmp: Path) -> str:
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found: the reset test cannot run"
    vvp = tmp / "rtl_ctrl_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "rtl_ctrl_tb",
                           str(RTL), str(BENCH)], capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}\n{comp.stderr}"
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    out = sim.stdout + sim.stderr
    (tmp / "vvp.log").write_text(out)
    assert sim.returncode == 0, f"vvp exited {sim.returncode}:\n{out[-3000:]}"
    return out


def test_rtl_reset_and_loop(tmp_path):
    out = run_bench(tmp_path)
    fails = [l for l in out.splitlines() if l.startswith("FAIL ")]
    m_f = re.search(r"^FAILURES (\d+)$", out, re.M)
    m_c = re.search(r"^CASES_RUN (\d+)$", out, re.M)
    m_k = re.search(r"^KNOWN_CHECKS (\d+)$", out, re.M)
    assert m_f and m_c and m_k, f"bench did not finish:\n{out[-3000:]}"
    ran = re.findall(r"^CASE (\w+)", out, re.M)
    print("\n".join(l for l in out.splitlines() if l.startswith(("CASE ", "FAIL "))))
    assert ran == CASES, f"cases run {ran}, expected {CASES}"
    assert int(m_c.group(1)) == len(CASES)
    # the reset check ran in every case (twice in reset) and at every edge out of reset
    assert int(m_k.group(1)) > 2 * len(CASES)
    assert not fails and int(m_f.group(1)) == 0, "\n".join(fails)
