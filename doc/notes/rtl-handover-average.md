# rtl: K and handover targets from averaged A B A B A walks

**Design.** K and each handover target are measured by a walk of their own, started from a
balance of tracking (K first, then the up trial, then the down trial). A walk is five balances
A B A B A of single-unit steps; a balance sums the positions of eight decisions after four that
reach it. Equal lengths put the balances evenly in time, so each of the two estimates
(A1 + A2) / 2 - B1 and (A2 + A3) / 2 - B2 of the move from A to B is free of a linear drift,
and a step of the line shows as their disagreement (more than one single-unit step: the walk is
taken again, at most twice; the third is taken as it is). K is the move of U1's coarse step,
accepted within 7 to 12 (the tables' local ratios at the lock codes of 400 to 600 MHz, 8.42 to
10.36, and a code each side). A trial's target is its guess corrected by its own measured move
to one LSB: up t_up + round(1 - move), down t_dn + round(-1 - move), from 17 - K and K - 1. A
handover taken within two steps of a reversal and followed by three more decisions its way
re-measures its target.

**Failure 1 (closed).** Balances of eight decisions from their first reversal last as long as
the walk takes to turn: under the 1 ps a divided cycle ramp at ff 500 MHz the five balances
took 8, 10, 8, 17 and 9 decisions, the A B A weighting no longer cancelled the drift, and the
two estimates of K differed by 3.25 steps (rejected every time; K stayed unmeasured). Fix: a
balance is a fixed count of decisions from its state's words (four to reach it, eight summed).

**Failure 2 (closed).** A trial started from the balance decision that had just handed over to
the top coarse code put U1 at (16, 8), outside the table: trim_ends at every corner. Fix: a
trial starts only where it fits at the code the decision set, and its first cycle checks again.

**Left open (listed misses).** python3 benches/logic.py, 2026-12-23: cases = 211, failures =
39, cpu_minutes = 3.51 (0.48 before the new cases): ramp_mid_walk 9 of 9 (K unmeasured after two
retries at tt 400 to 600 and ff 400, 500; K 10 against 8.76 at ss 500; a handover -0.15 LSB at
ss 400 and 600, 0.11 and 1.66 LSB at ff 600), line_step 27 of 135 (K one code or more off in 7,
a handover outside 0.5 to 1.5 LSB in 20, worst -0.40 and 2.14 LSB), detector_band 3 of 9 (ss
400 and 600 up 1.79 LSB, ff 600 down 1.73 LSB). Every other case passes, the earlier 57 among
them. Two causes.

- A trial resolves the move only to about half a step. With the detector's 4 ps band against
  fine steps of 4.5 to 10 ps the walk dithers between two codes and the sums read their middle
  whatever the balance's place between them; the criterion needs the move's fraction to within
  0.05 to 0.3 LSB (on the committed tables the one target that serves every coarse code leaves
  that margin: ff down 0.05 to 0.25). At 8 ps the band dithers the walk but 12 positions a state
  leave about 0.3 LSB of noise: detector_band missed ss 400, ss 600 (up 1.79 LSB) and ff 600
  (down 1.73 LSB).
- Under the ramp, 1 ps a divided cycle is a single-unit step every 1.5 to 3 decisions: a walk of
  60 decisions carries the walking units 20 to 40 steps, more than the fine codes they hold, and
  K ran out of range three times at tt 400 to 600 and ff 400, 500. A +-1 % step (1.7 to 5.5
  single-unit steps) inside a balance moves its estimate by up to half of it; the disagreement
  test takes it again, but a third try is kept as it is.

A sturdier trial would move two or three units at once and read the move with the others (its
quantisation falls by that factor), and a walk would hand the drift back to the common code
between balances.
