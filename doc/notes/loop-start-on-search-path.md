# loop: a start at fine code 0 lies on the period check's own path

**Symptom.** The loop bench at ff (schematic, run of 2026-12-22) stopped with "code (8, 0) (x4) is
not part of the dither (8, 3)/(8, 2)". The start, two fine codes short of the model's lower dither
code (8, 2), is (8, 0).

**Cause.** After a preset the period check searches up from (0, 0) at t = 0, then returns to the
preset. The bench took the first arrival at the start code as the return; with t = 0 that arrival
is the check's own step from (7, 0) to (8, 0) on its way up to (9, 0), so the dither window opened
at the check's turn and took in the whole correction. The model's summary had the same rule and
would have counted the correction from the same wrong row.

**Fix.** The return is the arrival at the start code from a higher coarse code, in the settling
run's history (benches/loop.py, dither_window) and in the model (ametap/model.py, summarise).
At tt (4, 8) and ss (2, 2) the two rules agree.
