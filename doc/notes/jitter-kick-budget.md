# Jitter bench: one kicked node a cycle takes 400 to 560 cycles

**Failure.** The impulse sensitivity asks for 20 kicks at each node, each in its own cycle. The
slave path (427 transistors, the clk90 buffer at its load) takes 1.6 to 2.7 CPU seconds a cycle
at 500 MHz with a 10 ps largest step (benches/jitter.py decks, tt, 2026-12-23), and a kicked cycle
takes 284 time points against 223 for an unkicked one. With one node a cycle, the 20 nodes at tt
(code (4, 9)) need 400 cycles, about 15 CPU minutes, and the 28 at ff (code (8, 2)) need 560.

**Cause.** Each cycle gives one clk90 edge, so a kick read at clk90 alone needs a cycle to itself.

**Measurements.** Single kicks of 1 fC at tt, code (4, 9), reltol 1e-4, read at every node:

| kick | read one stage on | read two stages on | read at clk90 | one stage back | two stages back |
|---|---|---|---|---|---|
| f2, 40 ps before its crossing | -1.70 ps | -1.69 ps | -1.67 ps | +0.58 ps | +0.00 ps |
| f2, 30 ps after its crossing | +0.33 ps | -0.88 ps | -0.88 ps | +0.02 ps | +0.01 ps |
| y, 60 ps after its crossing | -0.16 ps | +1.28 ps | +1.30 ps | +0.06 ps | +0.07 ps |

A kick moves the node one stage back while that node still swings, by 30 % of its own shift, and
never the node two stages back. A kick late in its window shows only two stages on.

**Fix.** Every cycle kicks the nodes four stages apart, and each kick's own shift is read at the
crossing two stages on, less the shift there two stages back, where the kick of the node four
stages earlier is read. The kicks then take 4 x 20 cycles whatever the code, 89 cycles with the
second size, the settling and two unkicked cycles.

**Status.** The bench takes 5.75 CPU minutes at tt, 4.41 at ss and 9.39 at ff (ngspice one thread,
2026-12-23), against the target of about 3 a corner: 300 to 500 time points a cycle, as the
time-step tolerance it needs (doc/notes/jitter-kick-steps.md) and the kicks' own breakpoints
add to the 200 of the largest step. The target is not met.
