# retime bench: no operating point at ss -40 C

**Seen.** With its calibration tables taken from the process corner
(doc/notes/crossing-retime-corner-tables.md), the retimer bench at ss_cold (ss, 1.14 V, -40 C,
passives wcs; commit 414d39c, schematic) passed its calibration run but stopped in the main run:
"Timestep too small; initial timepoint: trouble with node pad". Dynamic and true gmin stepping
and source stepping all failed, every node ended at NaN (vdd included), and the kit's rppd model
(r3_cmc) warned that V(i1,c) and V(i2,c) of the source resistor exceeded its vmax. The same deck
converges at ss 125 C and at ss_bcs (ss, 125 C, passives bcs), and the receiver, divider and
buffer benches, with the same pad source, converged at ss_cold. The retimer bench has no --temp,
so it had not run at ss -40 C before.

**Short runs** (the failed main deck, stopped at 1.5 ns, in build/crossings/diag/):

| change to the main deck | operating point |
|---|---|
| none | fails, node pad |
| `.option rshunt=1e15` (the unit bench's fix, doc/notes/unit-bench-op-ss-cold.md) | fails, node xrx.ab |
| without the `.ic` lines (pins, capture latches and flops at 1) | fails, node pad |
| itl1 and itl6 1000, 20 gmin and source steps | fails |
| `.temp -39` | fails |
| `.temp 27` (ss transistors) | converges |
| kit cap_cmim pad replaced by an ideal 150 fF | fails |
| kit rppd replaced by an ideal 50 ohm | converges |
| `tran ... uic` (no operating point) | converges |
| `.nodeset v(pad)=0 v(xrsrc.dt)=0` | converges; pad at 0.6 nV, cq0 at its .ic value |

**Cause, as far as known.** The operating point of the main deck, with the retimer, the slave
unit and the 32 code pins on it, does not converge at ss -40 C while the pad source is the kit's
rppd; the model's vmax warnings are the first lines of the failure, so the iteration appears to
drive the source resistor out of its model's range, and the NaN then spreads to every node. The
blocks show no fault of their own: the same blocks converge with an ideal resistor, and no block
holds an rppd (the resistor is the bench's pad source, required by doc/interfaces.md 1.4). The
calibration deck, with sources on the pins in place of the retimer, converges at the same corner.
The model's inner cause was not traced.

**Proposed fix.** In the SOURCE text of ametap/loopbench.py, which the retimer's main deck shares
with the loop, obuf, duty, ripple, spread, match and retime-sweep decks, start the pad at the
source's own level with `.nodeset v(pad)=0 v(xrsrc.dt)=0` (the source is at 0 V at t = 0). It
changes no figure where the operating point already converged: at ss_bcs the bench gave the same
figures with and without it (settle 303.0 ps, power 45.0 uW). With it, ss_cold gives settle_ps
299.8, load_ok 1, reset_ok 1, load_cycles 3 and power 45.0 uW (build/crossings/retime_nodeset.py,
which adds that line to each deck with the pad source and runs the bench's main()). The other decks
that share SOURCE may meet the same failure wherever they run at ss -40 C.
