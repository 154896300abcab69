# coarse: the long-channel select settled sixteen NAND delays after its pin

**Runs.** benches/glitch.py, schematic, one unit at t = 0 between a receiver driver and one
unit-input load, the coarse code walked 0 to 15 and back with the input held high, then low.
Elements 0 and 6 are timed with the input high and elements 1 and 7 with it low, in
forward-NAND delays of the same run (c_e to f(e+1) at 50 %). The select must fall late (make
before break), settle within about four NAND delays of its pin, switch as sharply as a NAND's
own output, and rise within one NAND delay.

| select of each element | corner | falls | settles (10 %) | edge / NAND's edge | rises | glitches |
|---|---|---|---|---|---|---|
| long-channel inverter, nmos 0.3u x 1.6u (dc41f53) | ss | 6.72 | 15.87 | 11.41 | 0.77 | 0 |
| NAND(c_j, c_j through four minimum inverters) | ss | 3.87 | - | - | 0.79 | 0 |
| the same | ff | 3.17 | - | - | 0.89 | 0 |
| NAND(c_j, c_j through a 0.26u-long and a 2:1 inverter) (kept) | ss | 3.00 | 3.77 | 0.89 | 0.80 | 0 |
| the same (kept) | ff | 2.41 | 3.45 | 0.93 | 0.91 | 0 |

Figures are the worst of the four elements (least for the fall). The four-inverter rows are
from the bench before it timed the settling and the edge (elements 0 and 6 only). The kept
select's glitch peak on the coarse output is 37.5 mV at ss and 41.3 mV at ff (38 mV with the
long-channel select), against the 600 mV threshold.

**Cause.** The long-channel nmos made the select fall late by being weak, so its fall was a
slow ramp: 50 % at 6.7 NAND delays but 10 % only at 15.9, about 800 ps at ss. A coarse step
captured on the slave's edge was still switching its element when the falling edge arrived,
which moved clk90's falling edge by up to 109 ps (design review E2).

**Fix.** s_j = NAND(c_j, sd_j), with sd_j the code through two inverters: the first 0.26u long
at minimum width (its delay, with the least load on the code pin), the second 2:1 to drive the
select's upper nmos. When c_j falls the select's pmos on c_j raises s_j at once; when c_j
rises, the nmos stack waits for sd_j and then pulls s_j down in about one NAND delay. Two
inverters in place of four keep 90 transistors a unit off every run (the four-inverter form
fell 3.2 to 3.9 NAND delays after the pin, the kept one 2.4 to 3.0, both without a glitch).
The make-before-break needs the fall at least two NAND delays late: the new path, forward
NAND, turn-back NAND and return NAND of the next element, settles in three, and the old path
breaks one NAND delay after the select falls.

**Hazard.** At ff the fall comes 2.41 NAND delays after the pin, the least margin; a cold ss
run (-40 C) was not made with this select.
