# unit: minimum delay above the specification at ss

**Failure.** The unit of the first loop measured delay_min_ps = 489.10 at ss 125 C and 468.13 at
ss -40 C (benches/unit.py, schematic) against the specification's 395 ps: an input inverter
(65 ps), element 0's turn-back and return NANDs (169 ps), two fine stages (153 ps) and an output
inverter into the retimer-clock dummy on every unit output (102 ps). At ss the line could not
reach a quarter period at 600 MHz, and the search's guard against two periods (4 d(0, 0) < T at
600 MHz) did not hold.

**Fix.** The unit's input is element 0's forward and turn-back NANDs (no input inverter);
turn-back NAND 0 has the forward NAND's size and drives the fast input of return NAND 0, whose
eight fingers drive the fine stage; one fine stage instead of two; the retimer takes its clock
from the output buffer, so every unit output carries one unit-input load and its wire.

**Result.** benches/unit.py, schematic, between real units:

| corner | delay_min_ps | element 0 (in to fine input) | fine stage at t = 0 |
|---|---|---|---|
| ss 125 C | 269.1 | 141.8 | 65.8 |
| ss -40 C | 262.6 | 136.6 | 67.4 |
| tt 27 C | 188.7 | 100.7 | 44.5 |

The architecture's 355 ps is met with 86 ps to spare at ss 125 C. The architecture's budget
for element 0 (120 ps at ss) is not: return NAND 0 drives the fine stage's 14 um of input gate,
and that share of the minimum path moved from the fine stage (66 ps against its 100 ps budget)
into element 0. The total is what the row and the search guard see.
