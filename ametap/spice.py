"""Run ngspice on the kit, the same way by hand and under signoff.

Under signoff a command bench gets SIGNOFF_HEADER (corner .lib lines, .temp, .param vdd) and
SIGNOFF_NETLIST (the leaf blocks listed in signoff/ametap.toml). By hand, header() writes the same
lines for a corner of signoff/ametap.limits.toml, and netlist() includes every leaf block of
blocks/, each drawn leaf as extracted (a missing extraction stops the bench, never falls back to
the schematic: G5). Parents (ametap_unit, ametap_analog) are always included from blocks/, as the
toolkit says.

Every run is one ngspice process with one thread, in a folder of its own, with the kit's OSDI
models in a .spiceinit. A run that ngspice fails, or whose expected measures are missing or
failed, raises SimError: a check that can't run never passes.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# Leaf blocks (one .subckt each); parents are included after them.
LEAVES = ["ametap_rx", "ametap_coarse", "ametap_fine", "ametap_pd", "ametap_div8",
          "ametap_obuf", "ametap_retime", "ametap_filt"]
PARENTS = ["ametap_unit", "ametap_analog"]

# The corners of the locked limits (signoff/ametap.limits.toml). Passives follow the process.
CORNERS = {
    "tt": dict(process="tt", vdd=1.20, temp=27, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

# Crossings of the same ranges, run by hand once (doc/crossings.md), never by signoff.
CROSSINGS = {
    "ss_cold":    dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ss_bcs":     dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ff_wcs":     dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}
CORNERS.update(CROSSINGS)


class SimError(RuntimeError):
    """ngspice failed, or a measure the bench needs is missing."""


def corner_name() -> str:
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd_of(corner: str | None = None) -> float:
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner or corner_name()]["vdd"]


def temp_of(corner: str | None = None) -> float:
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return CORNERS[corner or corner_name()]["temp"]


def header(corner: str | None = None, temp: float | None = None, mismatch: bool = False) -> str:
    """Model lines for a corner: signoff's own header when it runs us, else the same lines.

    mismatch: the kit's mismatch library with mm_ok = 1, for a bench's own seeded samples; the
    sample's seed goes to run(seed=...).
    """
    own = corner is None
    if os.environ.get("SIGNOFF_HEADER") and own and os.environ.get("SIGNOFF_PASSIVES") and not mismatch:
        return passives_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), passives_of(), temp)
    if os.environ.get("SIGNOFF_HEADER") and own and temp is None and not mismatch:
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    c = dict(CORNERS[corner or corner_name()])
    if own and os.environ.get("SIGNOFF_PASSIVES"):
        c.update(res=passives_of(), cap=passives_of(), hbt=passives_of())
    # by hand, SIGNOFF_TEMP and SIGNOFF_VDD move the run's own corner as signoff's 'at' does
    t = (temp_of() if corner is None else c["temp"]) if temp is None else temp
    v = vdd_of() if corner is None else c["vdd"]
    mos = f"mos_{c['process']}" + ("_mismatch" if mismatch else "")
    lines = [
        f"* corner {corner or corner_name()}" + (" with mismatch" if mismatch else "")
        + (f", passives {c['res']}" if own and os.environ.get("SIGNOFF_PASSIVES") else ""),
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {t}",
        f".param vdd={v}",
    ]
    if mismatch:
        lines.append(".param mm_ok=1")
    if os.environ.get("SIGNOFF_HEADER") and temp is not None and not mismatch:
        # signoff's own corner, at the other end of the temperature range (rows with 'at').
        lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".temp {t}"]
    return "\n".join(lines) + "\n"


def passives_of() -> str:
    """The passives corner of signoff's 'at' parameter passives (bcs or wcs), by hand too."""
    p = os.environ["SIGNOFF_PASSIVES"]
    if p not in ("bcs", "wcs", "typ"):
        raise ValueError(f"passives {p!r}: bcs, wcs or typ")
    return p


def passives_header(text: str, passives: str, temp: float | None = None) -> str:
    """signoff's header with rppd, cap_cmim and hbt at another corner than the process's own
    (the 'at' parameter passives): its res, cap and hbt sections moved, and the parameter's own
    .param line, which ngspice cannot read as a number, left out."""
    out, moved = [], 0
    for line in text.splitlines():
        if re.match(r"\s*\.param\s+passives\s*=", line, re.I):
            continue
        m = re.match(r"(\s*\.lib\s+\S*corner(RES|CAP|HBT)\.lib\s+)(res|cap|hbt)_\w+\s*$", line, re.I)
        if m:
            line, moved = f"{m.group(1)}{m.group(3)}_{passives}", moved + 1
        if temp is not None and re.match(r"\s*\.temp\b", line, re.I):
            line = f".temp {temp}"
        out.append(line)
    if moved != 3:
        raise SimError(f"signoff's header has {moved} of the res, cap and hbt sections: passives not set")
    return "\n".join(out) + "\n"


# Drawn leaves: by hand, `make extract` (or `make layout`) leaves their capacitance extraction here.
EXTRACTED = ROOT / "build" / "extracted"
DRAWN = ["ametap_fine"]
EXTRACT_TARGET = "make extract"


def leaf_file(leaf: str) -> Path:
    """The netlist of a leaf by hand: its extraction where it is drawn, else its schematic. A drawn
    leaf whose extraction is missing raises SimError, naming the file and the target that builds it."""
    if leaf not in DRAWN:
        return BLOCKS / f"{leaf}.sp"
    drawn = EXTRACTED / f"{leaf}.spice"
    if not drawn.is_file():
        shown = drawn.relative_to(ROOT) if drawn.is_relative_to(ROOT) else drawn
        raise SimError(f"{shown} is missing: the benches simulate the drawn {leaf} as extracted, never "
                       f"its schematic in its place; `{EXTRACT_TARGET}` builds it (the GDS, then "
                       f"signoff extract)")
    return drawn


def is_extracted(text: str, leaf: str) -> bool:
    """Whether a netlist's subcircuit `leaf` is an extraction: its devices carry drain areas."""
    m = re.search(rf"^\.subckt\s+{leaf}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    return bool(m) and re.search(r"\sad=", m.group(1)) is not None


def view() -> str:
    """What the benches simulate: the schematic, with each drawn leaf's extraction where used (by
    hand every drawn leaf's, or SimError where one is missing)."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        drawn = [leaf for leaf in DRAWN if is_extracted(text, leaf)]
    else:
        drawn = [leaf for leaf in DRAWN if leaf_file(leaf).parent == EXTRACTED]
    if not drawn:
        return "schematic"
    return "schematic with " + ", ".join(drawn) + " extracted"


def netlist(parents: bool = True, leaves: list[str] | None = None) -> str:
    """Include lines for the blocks: signoff's cells when it runs us, else blocks/*.sp with the
    extraction of each drawn leaf (SimError where one is missing); leaves: by hand, only these."""
    lines = []
    if os.environ.get("SIGNOFF_NETLIST"):
        lines.append(f".include {os.environ['SIGNOFF_NETLIST']}")
    else:
        for leaf in leaves or LEAVES:
            p = leaf_file(leaf)
            if p.exists():
                lines.append(f".include {p}")
    if parents:
        for par in PARENTS:
            p = BLOCKS / f"{par}.sp"
            if p.exists():
                lines.append(f".include {p}")
    return "\n".join(lines) + "\n"


def workdir(name: str) -> Path:
    """A run folder of its own: under $SIGNOFF_DIR when signoff runs us, else build/runs/."""
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / corner_name()))
    d = base / name
    d.mkdir(parents=True, exist_ok=True)
    return d


# KLU in place of SPARSE 1.3, ngspice's default here, on every deck but the duty bench's: the
# loop bench at tt took 14.2 CPU minutes against 17.6, edges within 0.1 ps of SPARSE's; the duty
# deck at ff stopped on its first time step with KLU and gains nothing by it
# (doc/notes/ci-budget-klu.md).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
option {solver}
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\b")


def run(deck: str, folder: Path, expect: list[str] | None = None, timeout: int = 3600,
        known: list[str] | None = None, seed: int | None = None, solver: str = "klu") -> dict:
    """Write deck.sp in folder, run ngspice there, return every 'name = number' it printed.

    expect: names that must be present with a finite value (a failed .meas prints 'failed').
    known: regular expressions of error lines that the caller measures and bounds itself (the
    d_cosim time-reversal report); any other error line fails the run.
    seed: the seed of a mismatch sample (header(mismatch=True)). It goes in as '.option seed',
    because ngspice ignores rndseed from .spiceinit when it draws agauss at parse time.
    solver: ngspice's linear solver, klu or sparse.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if seed is not None:
        title, _, rest = deck.partition("\n")
        deck = f"{title}\n.option seed={int(seed)}\n{rest}"
    if solver not in ("klu", "sparse"):
        raise ValueError(f"solver {solver!r} is neither klu nor sparse")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI, solver=solver))
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"ngspice timed out after {timeout} s in {folder}") from e
    log = p.stdout + "\n" + p.stderr
    (folder / "ngspice.log").write_text(log)
    if p.returncode != 0:
        raise SimError(f"ngspice exited {p.returncode} in {folder}: {tail(log)}")
    checked = log
    for pattern in known or []:
        checked = re.sub(pattern, "", checked)
    for bad in ("Error:", "ERROR", "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted"):
        if bad in checked:
            raise SimError(f"ngspice reported '{bad}' in {folder}: {tail(checked)}")
    values = {}
    for line in log.splitlines():
        m = _VALUE.match(line)
        if m:
            try:
                values[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    for name in expect or []:
        if name.lower() not in values:
            raise SimError(f"measure '{name}' missing or failed in {folder}: {tail(log)}")
    return values


def tail(text: str, n: int = 12) -> str:
    return "\n".join(text.strip().splitlines()[-n:])
