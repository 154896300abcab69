# ============================================================================
# test_rtl_reset.py  Icarus reset test and loop cases of the control logic
# ============================================================================
"""rtl/ametap_ctrl.sv with the bench tests/cases/rtl_ctrl_tb.sv under iverilog -g2012 and vvp.
Every input is unknown while rst_n is low, the release comes at a different phase of clk_div in
each case, and any unknown output bit from 1 ps after rst_n falls, or at any clk_div edge after,
is a failure; the bench then closes the logic around its behavioural line in each case. The test
passes only if every case ran, the output checks were made, and no failure was printed; a
missing tool, a compile error, a crash or a timeout fails."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ametap_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "rtl_ctrl_tb.sv"
CASES = ["search_600MHz", "late_start_400MHz", "search_500MHz", "no_flip",
         "preset_below", "preset_above", "preset_400MHz_at_600MHz", "preset_2T", "hold",
         "trim", "trim_ends", "end_push", "handover_ramp"]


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
    fails = [line for line in out.splitlines() if line.startswith("FAIL ")]
    m_f = re.search(r"^FAILURES (\d+)$", out, re.M)
    m_c = re.search(r"^CASES_RUN (\d+)$", out, re.M)
    m_k = re.search(r"^KNOWN_CHECKS (\d+)$", out, re.M)
    assert m_f and m_c and m_k, f"bench did not finish:\n{out[-3000:]}"
    ran = re.findall(r"^CASE (\w+)", out, re.M)
    print("\n".join(line for line in out.splitlines() if line.startswith(("CASE ", "FAIL ", "MOVE "))))
    assert list(dict.fromkeys(ran)) == CASES, f"cases run {ran}, expected {CASES}"
    assert int(m_c.group(1)) == len(CASES)
    # two checks in each reset, one at every clk_div edge after: far more than the cases
    assert int(m_k.group(1)) > 100 * len(CASES)
    assert not fails and int(m_f.group(1)) == 0, "\n".join(fails)
