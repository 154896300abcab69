Second review of the plan: cases and what became of them
========================================================

Cases from a second reading of the plan and the specification (issue 4). Each entry says, in the
project's terms, what the case is, what was run to show it, and where it stands. The project's own
review table of the first round (findings R1 to R12) is doc/review.md.

1. Slave unit blocked at power-up
---------------------------------

The retimer had no reset: if its code flops woke all ones, a coarse line with no element left to
turn the edge back would stop the slave unit, whose output is the retimer's only clock, so no
valid word could ever load; the master would lock and raise lock regardless.

Fixed twice over. The retimer has an asynchronous active-low ``rst_n`` (from the analog top's
port) that forces every code output to 0 and its toggle flops to ``ld``'s reset value;
``benches/retime.py`` starts with every capture node forced to 1, asserts and releases ``rst_n``,
and checks all outputs 0 (``reset_ok``; 1 at tt, ss and ff, schematic). And the coarse line's last
element turns the edge back whatever its bit, so even an all-ones word passes edges.

2. False pulse on an upward coarse step
---------------------------------------

Stepping the coarse code up by one releases the element's turn-back NAND at once while the next
element's return node still holds its old level, so the return node pulses for two NAND delays
with no input edge; half the codes (by the parity of the line's static level) show it.

Fixed in the coarse line by make-before-break: each element's select comes through a skewed
inverter that rises fast and falls slowly, so on an upward step the forward enable rises and the
next element settles before the turn-back is released, and on a downward step the turn-back
enables first. ``benches/glitch.py`` steps the code up and down by one at codes 4 to 7 with the
line's input held high and held low and counts output transitions: 0 at tt, ss and ff, with the
select falling 5.9, 7.5 and 5.0 NAND delays after the enable (at least 4 needed) and rising within
0.84, 0.81 and 0.86 (at most 1) (schematic; doc/notes/coarse-select-skew.md). Not yet shown: that
the glitch bench catches the fault it guards against (with the select's skew reversed it still
counted 0 at tt, where the race is near balance), so this case is fixed in the circuit but its
bench's power to catch a regression is unproven. The specification's full check (every +-1 step of
the slave at 600 MHz, all corners, trim extremes, counting clk90 edges) is not built yet and
stands in signoff/pending.

3. Preset start locked at two periods
-------------------------------------

A preset from codes stored at 400 MHz, used at 600 MHz on a hotter die, can start the master
between 1.5T and 2T, where the detector reads early; tracking then climbs to 2T and raises lock
with clk90 at 180 degrees.

Still open, and listed. The suggested guard is built: after a preset start, if the filtered
detector does not reverse within four fine steps, the logic abandons the preset and runs the full
coarse search from minimum delay (``rtl/ametap_ctrl.sv``; RTL bench case "preset near 2T", six
codes below 2T, passes). But a run from a preset within about four codes of 2T reverses within
four steps and locks at two periods (doc/notes/rtl-preset-2t-guard.md): the guard narrows the
case and does not close it. A check of the period itself (a harmonic check on a tap of the master
line) is not built.

4. Trim stepping backwards at a carry
-------------------------------------

With K fixed at 13 and a fine range of 1.5 coarse steps at typical, a trim that carries from the
fine code into the coarse code moves the slave's edge earlier instead of later.

Not built yet: trim is not in the logic yet (the next issue builds it). The rule, measure K before
trim may carry and bench trim for monotonic delay, stands in the trim register's description in
``rtl/ametap_ctrl.sv`` and the case in signoff/pending.
