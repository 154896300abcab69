# rtl: a measured K one code high steps a handover back

**Failure.** K taken as the measured count rounded down is within a code of the line's K, but
can sit above it. A handover (t = 0 with down to c - 1, t = K) then lands on a later delay than
it left. The fine steps of a unit are not equal either (the largest may be 1.6 times the mean),
and the count is made where the walk runs, near the lock code, so the count at the handover's
own fine codes can be lower still.

**Run that showed it.** The cocotb logic bench around the edge model (benches/logic.py
--no-reset-test, run in a folder of its own), case handovers at the ff stand-in table, whose
fine steps fall from 5.2 to 3.9 ps across the range: K = 11 measured, and each down handover,
(8,0) to (7,11) and three more, moved the line 1.5 to 1.6 ps later.

**Fix.** K is the measured count less half a code, rounded down, so it stays under the line's
K: a handover steps back by half a fine code at most, and on average moves one code the way it
was commanded, as an ordinary step does. The same bench then passed its handover case at every
corner table. Cost: a trim that carries is long by up to two fine codes a carry (the Icarus
bench's trim case: +15 gives 15.67 LSB with K = 10 against 10.67).

**Superseded.** K no longer sets a handover: each handover's target comes from a trial on U1
(note 'rtl-handover-trial'), and K is the count rounded to the nearest code (note
'rtl-k-count-high').
