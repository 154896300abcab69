# ============================================================================
# build.py  compile a d_cosim top and write its instance lines
# ============================================================================
"""build(top, folder, include_dir) compiles benches/cosim/<top>.sv with rtl/ametap_ctrl.sv
(iverilog -g2012, include_dir on the include path for the run's loop_params.vh, and for
settle_top unit_table.vh and div_table.vh) into folder/<top>.vvp and returns that path; any
compiler error raises BuildError.

dcosim_lines(top, vvp) returns the XSPICE instance and model lines: one input vector and one
output vector, in the top's port order, each port most significant bit first (as ngspice's
Icarus bridge maps them), with node names from PORTS.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = [ROOT / "rtl" / "ametap_ctrl.sv"]
TOPS = ("ref_top", "settle_top")

# Node names of each top's vector, in the bridge's order; a port [msb:0] is name<msb> .. name0.
def _bits(name: str, width: int) -> list[str]:
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


PORTS = {
    "ref_top": {
        "in": ["clk_div", "up", "rst_n", "preset"],
        "out": [n for u in range(1, 5) for n in _bits(f"c_m{u}_", 16) + _bits(f"t_m{u}_", 16)]
        + _bits("c_s", 16) + _bits("t_s", 16)
        + ["ld", "lock", "lol", "cal_fail", "trim_sat"] + _bits("kb", 5) + ["kv"] + _bits("kr", 2),
    },
    "settle_top": {
        "in": ["clk_rx", "clk_rxb", "up", "rst_n", "preset"],
        "out": ["u4", "clk_div", "lock", "lol", "cal_fail", "trim_sat", "ld", "held"]
        + _bits("cmb", 5) + _bits("tmb", 5) + _bits("kb", 5) + ["kv"] + _bits("kr", 2)
        + [n for u in range(1, 5) for n in _bits(f"cm{u}b", 5) + _bits(f"tm{u}b", 5)]
        + _bits("csb", 5) + _bits("tsb", 5) + _bits("c_s", 16) + _bits("t_s", 16),
    },
}


class BuildError(RuntimeError):
    """iverilog is missing or failed."""


def build(top: str, folder, include_dir) -> Path:
    if top not in TOPS:
        raise BuildError(f"unknown top {top}; tops are {TOPS}")
    if not shutil.which("iverilog"):
        raise BuildError("iverilog not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    include_dir = Path(include_dir).resolve()
    out = folder.resolve() / f"{top}.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(include_dir), "-s", top, "-o", str(out),
           str(HERE / f"{top}.sv"), *map(str, RTL)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    if p.returncode != 0 or not out.exists():
        raise BuildError(f"iverilog failed ({p.returncode}): {' '.join(cmd)}\n{p.stdout}{p.stderr}")
    return out


def dcosim_lines(top: str, vvp, inst: str = "adig", model: str = "ametap_dig",
                 prefix: str = "d_", delay: float = 1e-12) -> str:
    """Instance and model lines; digital node names are prefix + PORTS name.

    delay is d_cosim's output delay (the model's minimum is 1 ps; it adds to every output).
    """
    ins = " ".join(prefix + n for n in PORTS[top]["in"])
    outs = " ".join(prefix + n for n in PORTS[top]["out"])
    return (f"{inst} [ {ins} ] [ {outs} ] {model}\n"
            f".model {model} d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).resolve()}\"]"
            f" delay={delay:g}\n")
