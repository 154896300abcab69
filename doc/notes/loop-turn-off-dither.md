# Loop bench at tt: the settling run turns at a code that the reference run does not hold

**Failure.** The CI run on a clean clone of commit c32481e (`bash .ci/run`, 2026-12-22, the fine
interpolator extracted in every unit, the buffers' stage 2 widened) stopped the loop bench at tt
with "the correction turns at (4, 10) in the settling run, not at a dither code (4, 8) or (4, 9)
that the reference run holds". The settling run itself locked at divided cycle 48.2 and dithered
at (4, 8)/(4, 9), as the model from reset does; lock_tt, lock_corners (tt), power_tt and
model_agreement (tt) gave no value. ss and ff passed, static_error_ss 4.16 ps.

**Cause.** The line's balance at tt now lies about 3 ps below (4, 9) (reference phases of the
run before: +3.5 ps at (4, 9), +30.7 at (4, 10)), so the first correction from the start (4, 6)
overshoots by one code before the majority filter turns it. The bench measures the phase removed
on transistors at the turning code, and the reference run holds only the start code and the two
dither codes.

**Fix, not yet made.** The reference run should also hold the settling run's turning code when it
is not a dither code (a fourth segment of REF_SEGMENTS, about 8 reference cycles more at that
corner). It was found at the end of the session and neither made nor run; CI stays red on it.

**Also at ff.** The same CI run gave locked = 0 at ff: the settling run's line at its dither was
+9.72 ps and the reference run's +4.41 ps, 5.3 ps apart, where the bench allows 5 (runs_agree =
0); every other check at ff passed (lock at cycle 50.9, signs, count, static error 0.36 ps). The
CI runs of 840cbbd and faa3f2c gave 4.97 and 5.08 ps there, so the two runs' agreement at ff has
had no margin since the fine interpolator's extraction went in. The cause of the 5 ps between the
behavioural line and the transistors at ff was not traced.
