# Unit bench: the driver's output was lighter than any unit output in the loop

**Failure.** The first loop run at tt (2026-12-21, `make loop CORNER=tt`) settled, on the unit
bench's table, at codes (2,11)/(2,12); the reference run on transistors then found the master line
15.7 ps late already at (2,9), where the table put it 60 ps early: the transistor line was 76 ps
(19 ps a unit) longer than four times the table. A direct run of the master line at (2,9) (U1 to U4
with the receiver and the analog top's loads, tt, schematic) gave U1 496 ps and U2 to U4 506.5 ps,
against 485 ps in the table.

**Cause.** The bench's driver unit drove only the DUT's input: no unit-to-unit wire and no dummy of
the retimer's clock input, which every unit output carries in the analog top. The DUT's input edge
was therefore sharper than any in the loop (a unit output edge there is 69 ps, 20 to 80 %), and a
sharper input edge makes the unit faster.

**Fix.** The driver's output carries the same 4 fF wire and dummy as every unit output in the top
(ametap/unitbench.py). U1's 10 ps difference had a second cause, in the receiver
(doc/notes/rx-driver-match.md).
