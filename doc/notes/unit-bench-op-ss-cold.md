# unit bench: no operating point at (15, 16), ss -40 C

**Symptom.** In the CI run of commit 2dab7b5 the unit bench at ss -40 C, which runs only the delay
rows' codes there and so starts at (15, 16), stopped with "Timestep too small; initial timepoint:
trouble with node s" (the source inverter's output). delay_min_ss had no value at -40 C.

**Cause.** The operating point with every coarse element on at the cold slow corner did not
converge once the neighbours were cut behind element 1 (doc/notes/unit-bench-neighbours-cut.md);
the same deck with whole neighbours converged. gmin and source stepping, more iterations and gear
did not help.

**Fix.** `rshunt=1e15` on the unit bench's decks: 1 fA a volt on every node, far under the
devices' own leakage. The same deck then converges, and the ten codes of the neighbour check at tt
(0, 0) to (15, 16) keep every delay to 0.01 ps. `benches/unit.py --corner ss --temp -40 --ends`
gives d(0, 0) = 262.6 ps, as the whole grid at -40 C does.
