# layout: code inverters of neighbouring pairs collided

**Failure.** The fine interpolator's columns were first drawn one after the other, each with a
drain of its own: 17 output straps, 5.92 um2 of drain on out, 6.57 fF of wiring on out (commit
6e8d314, doc/notes/layout-fine-input-bus.md). Drawing them in mirrored pairs that share the
output contact, with each code inverter still placed with its drain under its nmos enable
contact, failed `signoff run -j 2 signoff/ametap_fine.toml --only drc,lvs` (2026-12-22, drawing
not committed): t0 shorted to t1, t2 to t3, t4 to t5 and t6 to t7, and Act.b, Gat.b, Cnt.b,
M1.b to M3.b, V1.b and V2.b errors at y = -3.77 um. A code inverter reached 0.165 um left of
its column; mirrored, the second column's reached as far right, into the next pair's first
column, whose inverter reached left.

**Fix.** Each code inverter starts at its column's edge and stays within it; Metal2 jogs from
its drain to the nmos enable contact above. The jogs on Metal2 and on Metal3 (t_i) are drawn as
tall as the via pads they join, which cleared the notch errors (M2.b, M3.b) of the next run.

**Result.** Commit 581535b: zero drc errors, LVS match; 9 output straps, 3.83 um2 of drain and
4.73 fF of wiring on out, 30.10 um wide instead of 34.18 (doc/layout.md, 5.2).
