# Jitter bench: a kick carried a falling node back over vdd/2

**Failure.** The first whole run at tt (2026-12-23) stopped on "two crossings 0.735 apart": a
1 fC kick on f1 in the middle of its fall carried it back over vdd/2 for 0.7 ps.

**Cause.** A kick near a node's crossing is meant to move that crossing; it may bring the node
back over the level and on again. The kicked node's own crossing is never a readout (each kick
is read two stages on and two stages back), only a step of the edge's chain.

**Fix.** A crossing, its return and the next crossing within 20 ps count as the first crossing.
Any other short pair of crossings, a runt or a stray edge, still fails the run.
