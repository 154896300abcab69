# spread bench: operating point, first edge, switch windows and a run across a view change

**Operating point.** The sample's deck (receiver, five units, detector, both buffers with their
loads, the divider; 1,760 transistors with whole units) spent 33 s of a 67 s run in its
operating point (3,362 iterations, dynamic gmin stepping); without the divider it did not
converge in 35,706 iterations (tt, schematic, scripts under /tmp, 2026-12-22). Fix: the supply
ramps from 0 in 0.2 ns under uic and the first source edge comes at 0.8 ns.

**First edge.** The first edge after the ramp reads the master sum 3 ps short of a steady edge
(1994.9 against 1997.9 ps, seed 1, schematic). The bench measures no code on it; it holds the
first code for a second edge, and its prediction for the first placed test adds the 3 ps (later
runs of the sample take their own measured difference). With the first source edge at 2.0 ns the
first edge is 8.4 to 8.8 ps long instead (spread-one-run note).

**Switch windows.** Each unit's code switches in the quiet time between its output's fall and
its next input edge. The tests move the source's edges by the master sum less the target skew,
so with the line 25 to 75 ps over a period the edges drifted 150 ps off a 2 ns grid, and a
switch of seed 9 fell within 100 ps of U4's edge; the bench failed the sample (commit 0701628).
Fix (commit 4a93aea): every edge is planned at the predicted master sum after the one before,
and the switches are set from that plan; each run still fails on a switch within 100 ps of an
edge.

**A run across a view change.** The first 24-sample run (commit 9526493) straddled commit
b443a02, which puts the extracted fine interpolator into every unit by hand: 14 of its decks
simulated the schematic and 21 the extraction. Its figures were dropped. The bench prints its
view in each sample's header, and doc/spread.md gives a run whose every deck includes
build/extracted/ametap_fine.spice.
