# Loop bench: a turning code off the dither, and the two runs 5 ps apart at ff

**Failure.** The CI run on a clean clone of commit c32481e (`bash .ci/run`, 2026-12-22, the fine
interpolator extracted in every unit, the buffers' stage 2 widened) stopped the loop bench at tt
with "the correction turns at (4, 10) in the settling run, not at a dither code (4, 8) or (4, 9)
that the reference run holds". The settling run itself locked at divided cycle 48.2 and dithered
at (4, 8)/(4, 9), as the model from reset does; lock_tt, lock_corners (tt), power_tt and
model_agreement (tt) gave no value. At ff the same run gave locked = 0: the settling run's line at
its dither was +9.72 ps and the reference run's +4.41 ps, 5.3 ps apart where the bench allows one
fine step (5 ps there); the CI runs of 840cbbd and faa3f2c gave 4.97 and 5.08 ps.

**Cause at tt.** The line's balance lies 3.7 ps below (4, 9) (reference run: -23.3 ps at (4, 8),
+3.7 at (4, 9), +30.7 at (4, 10)), so the first correction from the start (4, 6) overshoots by one
code before the majority filter turns it. The bench measures the phase removed on transistors at
the turning code, and the reference run held only the start code and the two dither codes.

**Cause at ff.** Read from that run's folders edge by edge, at each code the settling run held
with all four units alike: the settling line was the table's plus the d_cosim lag, 2.3 ps at the
dither codes, and the table itself lies 1.6 ps (at (7, 11)) and 3.4 ps (at (7, 12)) above the
transistors. The lag, events reaching the Verilog up to one rejected time step late, is a
property of the bench, not of the design, and it was left in the settling run's line.

**Fix.**
- The reference run holds the settling run's turning code in a fourth segment (6 reference
  cycles) when it is no dither code, judges the detector's sign there, and the phase removed is
  read at it (ametap/loopbench.py, REF_TURN).
- The lag's mean, half a time step, is taken out of the unit table with the bridges' shift; the
  lag itself is still measured edge by edge and enters the settling run's line less that part.
- The largest time step of the settling run is 4 ps, not 5: with 5 ps steps the worst edge's lag
  came to 5.03 ps (tt) and 5.01 ps (ff) against the bench's bound of 5 ps, which is one step and
  was not moved.

By hand (`python3 benches/loop.py --corner tt` and `--corner ff`, schematic with ametap_fine
extracted, 2026-12-23), first with 5 ps steps: tt held (4, 10) at +30.7 ps with every sign right
and the runs 0.7 ps apart, ff 2.9 ps apart, and both still locked = 0 on the lag's bound alone.
With 4 ps steps both locked (locked = 1), the lag at most 4.00 ps (tt) and 3.96 ps (ff):

| corner | dither | runs apart (ps) | static error (ps) | model error (%) | bench CPU (min) |
|---|---|---|---|---|---|
| tt | (4, 9)/(4, 10) | 0.5 | 3.86 | 8.1 | 16.5 |
| ff | (7, 11)/(7, 12) | 2.4 | 0.36 | 3.4 | 19.5 |

Without the lag in its line the settling run at tt dithers one code higher, at (4, 9)/(4, 10).
Its line at (4, 9) is +3.2 ps on average, and the lag spreads the single edges over 1.6 to 5.6 ps,
partly inside the detector's band of 2 ps either side of its balance; the reference run's six
readings at (4, 9) (+3.7 ps) all read late, and the model from reset, with the pd bench's
nominal offset of 0 ps, dithers at (4, 8)/(4, 9). (4, 9) lies inside the bench's 4 ps band around
the balance, where a reading is not judged, so both dithers stand. The upper code (4, 10) lies
+30.8 ps from one period, 0.5 ps inside the bench's window of 4 LSB and the band (31.3 ps). Those
two runs read the committed tables; they are the fit's to the last digit at every corner.

The table itself sits against the transistors by -0.1 to +1.1 ps at tt, +1.6 to +3.4 ps at ff
and about -5 ps at ss (CI run of c32481e); with the lag taken out, the runs at ss are expected
about 5 ps apart against a bound of 10 ps there (one fine step at ss), where they were 3 ps apart.
