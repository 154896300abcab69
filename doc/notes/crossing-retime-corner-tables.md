# retime bench: its calibration tables know only tt, ss and ff

**Seen.** `python3 benches/retime.py --corner C` (commit 414d39c, schematic) stopped at once at
each crossing corner of ametap/spice.py (ss_cold, ff_hot_low, ss_bcs, ff_wcs) with exit code 1
and the single line `retime bench failed: 'ss_cold'` (and likewise for the other three). No
ngspice run started, so the bench gave no figure of the retimer at any crossing.

**Cause.** The calibration of the slave unit's delay reads three tables by the corner's name:
`CAL_CMAX` (the coarse codes swept), `CAL_SLOT_NS` (the slot length) and `CAL_LEAD_NS` (how far
the code steps ahead of its edge), each keyed by "tt", "ss" and "ff" alone. A crossing's name is
in none of them, and the KeyError is caught as a failed run. The tables of commit 9526493, after
the path netlist moved to ametap/slavepath.py, are the same.

**Run with the tables by process.** A wrapper outside the repository (build/crossings/
retime_by_process.py) gave each crossing the entries of its process corner (ss_cold and ss_bcs
those of ss, ff_hot_low and ff_wcs those of ff) and then ran the bench's own main() unchanged.
The calibration's own checks (each output edge inside its slot, the lock code inside the swept
codes) passed at all four, and the bench's figures are in doc/crossings.md: settle 303.0 ps at
ss_bcs, 203.8 ps at ff_hot_low and 160.4 ps at ff_wcs, each with load_ok, reset_ok and three
slave edges a load. At ss_cold the main run then had no operating point
(doc/notes/crossing-retime-op-ss-cold.md).

**Proposed fix.** Look the three tables up by the corner's process,
`spice.CORNERS[name]["process"]`, as the wrapper does, so that any corner of spice.CORNERS runs;
the ff entries served ff_hot_low (1.14 V, 125 C) as well, as its run showed.
