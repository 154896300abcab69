# rtl: K and handover targets from averaged A B A B A walks

## Attempt 1 (6d2b728, 9342407)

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

Before the next attempt the model changed under the bench (the detector's balance follows U4's
fine code, 5e94d43): on it the same logic missed 35 of the 210 cocotb cases (ramp_mid_walk 8,
line_step 24, detector_band 3; python3 benches/logic.py --no-reset-test, 2026-12-23).

## Attempt 2 (41b5982)

**Design.** Two units take each step of a measurement, so that a move is twice one unit's and
its quantisation half. K: U1 and U2 take the coarse step (2K single-unit steps; K is the move
over two), and the four units jump 4 and 5 codes in turn (18 steps) towards the other state, each
as far as its codes allow. A trial: U1 and U2 go to the handover's codes, (b, 16) and
(b + 1, t_up), or (b, 0) and (b - 1, t_dn), and U3 and U4 walk, each taking up the whole
change; the base b is the common code or its neighbour, whichever leaves U3 and U4 nearer the
middle of their range. A target is its guess corrected by round(1 - move / 2) (up) or
round(-1 - move / 2) (down). Balances are four decisions to reach and four summed (the bench's
line step, at the fifth decision of a balance, lands in its middle); a walk is 40 decisions,
about 120 divided cycles (60 and 180 before).

**Result.** python3 benches/logic.py, 2026-12-23, on 41b5982: cases = 211, failures = 17,
cpu_minutes = 2.33. Misses:

- ramp_mid_walk: ss 600 K 10 against 8.82 at (1, 7); ff 400 K unmeasured after two retries;
  ff 500 handovers +0.28 and +1.84 LSB; ff 600 K 9 against 10.25 at (6, 4).
- line_step: ss 400 kb1, ka2 and ka3, K 10 against 8.67 at (3, 6); ff 400 upb1 +0.11, dna1,
  dnb1 and dnb2 +1.73 LSB; ff 600 kb1 K 9 against 10.15, ka2 K 9 against 10.25; ff 600 upa2
  and upb2, the up trial never reached its third balance (not traced; at t = 4 the base rule
  leaves U3 and U4 at fine code 1, too near the end for the trial's own move).
- detector_band: tt 600 K 8 against 9.32 at (3, 6); ff 600 up -0.78 LSB.

Every line_step case at tt passes, and the reset test. The detector's parameters were refitted
in e6a7990 (offsets moved by under 0.02 ps) before attempt 3 was run; on them the logic of
attempt 2 gives cases = 211, failures = 19, cpu_minutes = 2.25 (2026-12-23): the same misses
but ramp_mid_walk ff 500 (handovers +0.25 and +1.73 LSB) and ff 600 (K unmeasured after two
retries), and detector_band ff 400 (down +1.66 LSB) besides.

## Attempt 3 (59e5992)

**Design.** Three changes to attempt 2, each for a miss of it.

- K's direction. The table's local ratio is taken over the four fine steps under the lock code;
  attempt 2 lowered K's step wherever t < 8 and so walked the steps above it (K 10 against
  8.67 at ss (3, 6), where the steps shrink with t). The step is now raised wherever the four
  units hold K steps below t (t >= 4): by U1 alone at t = 4 and 5 (jumps of 2 codes a unit),
  by U1 and U2 from t = 6; below t = 4 it is lowered by U1 and U2.
- Walker placement. U3 and U4 move a coarse code (by K fine codes) wherever their fine code
  would sit within a quarter of either end and fits there.
- Agreement of the two estimates: half a step (one before). A line step inside A1 or A3 moves
  one estimate by a quarter of it and their mean by an eighth (0.4 to 0.7 steps at 1 %), under
  the old bound; such a walk is now taken again.

A bench bug, fixed: the Icarus bench compared the slave word with the master's code of the same
cycle at trim 0, while the word follows the registered master code one divided cycle late (the
design since 7a20ede). The check failed whenever the master had stepped on the last edge: with
the old check this attempt printed "preset_400MHz_at_600MHz: slave (2,11) master (2,10), master
the cycle before (2,11)", and the same at preset_2T. It now compares the word with the master's
code of the cycle before.

Tried on the way and not kept (the cocotb cases alone, same date, before the refit, misses of
210): the median of
three estimates (e3 = A2 - (B1 + B2) / 2; with the walk's lag behind a step it is no better
than the mean): 16; K's walk started from a fine code in the middle half (a coarse code and 8
fine codes away where the balance lies outside): 10; walks that go on to A4 when two estimates
disagree, instead of starting again: 14 and 15; the same with the walkers' aim and K's start
moved away from a drift the last walk saw: 15, and 12 starting again; balances of eight summed
decisions: 14; U3 and U4 placed with their mean fine code at the middle: 11, other cases.

**Result.** python3 benches/logic.py, 2026-12-23, on 59e5992 (refitted parameters): cases =
211, failures = 11, cpu_minutes = 2.78. From lock, the walks end after 410 divided cycles at
six of the nine corner tables and rates, 428 and 552 where a walk was taken again (about 585
in attempt 1); lock rises before them, 39 to 61 cycles from the reset release. Misses:

- ramp_mid_walk: tt 500 up +1.88 LSB; ss 500 up +1.79; ff 400 K unmeasured after two retries;
  ff 500 up +0.11 and down +1.62; ff 600 up +0.30 and down +1.81.
- line_step: ff 400 upb1 and upa2 up +0.11, dna1 and dnb2 down +1.73; ff 600 ka3 K 9 against
  10.25 at (6, 4).
- detector_band: ff 400 down +1.66.

**Left open.** Eight of the eleven are the ff targets one code low (t_up 8 and t_dn 8 for 9).
At ff the one target that serves every coarse code lies 0.15 to 0.25 LSB from the rounding
boundary (its exact value near 8.7 both ways), and the trial reads the move in the walkers'
steps, graded at ff from 4.2 to 6.3 ps along the fine code: U3 and U4 at fine codes 10 to 12
read a down move of 1.73 LSB as about 1.55 of theirs. Undisturbed at ff 400 MHz the down trial
read 1.50, the boundary itself, and the up trial 0.38 for 0.11 to 0.27. With two units the
quantisation is still up to half an LSB; a 1 % step or the 8 ps band then tips the rounding.
Under the 1 ps a cycle ramp the line drifts about 0.2 single-unit steps a divided cycle at ff:
a walk of 120 cycles carries 24 steps, against the two walkers' 16 each way. K at ff 400 was not
traced; a traced run of ff 500 on an intermediate design disagreed on the ramp's start, then ran
out of range in its later tries. What would close them: all four units in a trial (a quarter
of the quantisation, four times the walkers' range), with the walkers at the landing codes so
that their steps are the landing LSB.

**With the model's band fitted.** The three attempts above ran with the model's old 4 ps
detector band, inside which its detector decided by a seeded draw. Since the band is the span in
which the pd bench saw no decision, 0.49 to 0.88 ps (doc/notes/loop-settle-ff.md), the same
logic misses 23 of the 211 cases (signoff run --release of bf7a734, 2026-12-23): 20 with a
handover outside 0.5 to 1.5 LSB, 17 of them line_step parts at tt 600, ss 400 to 600 and ff 600,
most one code high (1.79 to 1.88 LSB), and 3 with K off or unmeasured under the ramp. The draws
had dithered the averaged trials across the rounding boundary; a detector that decides the same
way every time leaves the trials' quantisation whole. The logic was not changed after this.
