# unit bench: units in series read their neighbours' codes

**Failure.** To share the driver and the next unit among several codes, four DUTs were put in
series between a driver unit at (0, 0) and a next unit at (0, 0), each on its own code word.
With all four swept over (0, 0) to (0, 8) at tt, DUTs 2 to 4 read (0, 8) 3.3 ps (rising) and
5.3 ps (falling) longer than DUT 1, which the bench's own driver drives.

**Cause.** The driving unit's fine code sets the DUT's input edge. Weak fine legs give a slow
edge at the fine stage's output, the output inverter passes on a slower edge, and a slower input
edge makes the next unit slower. The driver's coarse code hardly matters. Delay of a unit at
(8, 8) against the code of the unit that drives it, codes held, input high 1 ns and low 2 ns,
schematic:

| driver's code | tt 27 C, rising / falling (ps) | ss 125 C, rising / falling (ps) |
|---|---|---|
| (0, 0), as in the bench | 728.4 / 726.9 | 1100.9 / 1095.5 |
| (8, 0) | 728.4 / 727.1 | |
| (15, 0) | 728.0 / - | |
| (0, 16) | 733.9 / 738.8 | 1110.0 / 1112.5 |
| (8, 16) | 734.4 / 738.7 | |
| (15, 16) | 734.9 / - | - / 1112.4 |
| (8, 8), as in the master line | 732.2 / 732.4 | 1106.2 / - |

A dash marks a falling edge that these runs' measures did not separate from the pulse before.

A unit at (0, 0) between the two takes most of it out: a unit at (0, 16) two places before the
DUT still moved its rising delay by 0.36 ps. The extra units move the delay by themselves, though:
with two more units at (0, 0) ahead of its driver, a DUT at (8, 8) read 0.8 ps less (rising)
than in the bench, and an unconnected copy of the bench in the same deck moves a delay by up to
0.46 ps through the shared time steps (doc/notes/unit-bench-time-step.md).

**Fix.** The bench keeps one DUT between a driver unit at (0, 0) and a next unit at (0, 0).

**In the loop.** U2 to U4 are driven by units at their own code, while U1 and the slave are
driven by receiver drivers. At (8, 8) a unit driven by a unit at (8, 8) is 3.7 ps (rising) and
5.5 ps (falling) slower than the table's at tt, and 5.3 ps (rising) at ss, so at that code the
transistor master line is about 11 to 17 ps longer than four table delays. The delay table, and
so the model, does not carry this, and a slave driven like U1 is not driven like the average
master unit.
