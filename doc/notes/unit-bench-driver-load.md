# Unit bench: the driver's output was lighter than any unit output in the loop

**Failure.** The first loop run at tt (`make loop CORNER=tt`) settled, on the unit bench's table,
at codes (2,11)/(2,12); the reference run on transistors then found the master line 15.7 ps
late already at (2,9), where the table put it 60 ps early: the transistor line was 76 ps (19 ps
a unit) longer than four times the table. A direct run of the master line at (2,9) gave U1
496 ps and U2 to U4 506.5 ps, against 485 ps in the table.

**Cause.** The bench's driver unit drove only the DUT's input, without the unit-to-unit wire and
the load every unit output carried in the analog top, so the DUT saw a sharper edge than any in
the loop, and a sharper input edge makes the unit faster. The DUT itself ended in a 5 fF
capacitor instead of the next unit.

**Fix.** The bench is built as the line is: a source inverter of the unit's output-inverter size,
a driver unit at (0, 0), the DUT, and a next unit at (0, 0) whose own output drives one
unit-input load (an active and a blocked NAND2 of the forward NAND's size). Each hop carries the
analog top's 4 fF of wire besides the 2 fF inside the unit. Since every unit output now carries
one unit-input load and nothing else (the retimer takes its clock from the output buffer), the
dummy of the retimer's clock input is gone from the bench as from the top.
