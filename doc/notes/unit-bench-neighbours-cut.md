# unit bench: the neighbours cut behind coarse element 1

**Why.** The unit bench and every fit simulate three units: the driver at (0, t), the unit under
test and the next unit at (0, 0). The two neighbours hold coarse code 0, where elements 2 to 15
never move (f2 and r2 rest high), yet each carried all 322 transistors, two thirds of the deck.
The delay tables were most of CI's CPU time.

**Change.** `unitbench.neighbour_text` cuts ametap_coarse, as read from the netlist in use, behind
element 1: element 0 and element 1 stay whole (element 1's forward and turn-back NANDs are f1's
load), r2 is tied high, the rest goes. The cut unit (ametap_unit_c0, 130 transistors) keeps the
fine stage and the output inverter. The bench refuses a coarse netlist whose cut does not keep
exactly the 32 devices of elements 0 and 1 with their wires.

**Check.** The same ten codes, (0, 0) to (15, 16), one ngspice process each way, tt (schematic,
runs of 2026-12-22 by /tmp scripts outside the repository): every rising and falling delay equal to 0.01 ps with
whole and with cut neighbours; wall time 169 s against 312 s.
