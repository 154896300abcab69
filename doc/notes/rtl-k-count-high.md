# rtl: K counted about one code high

**Failure.** The logic bench's k_measured cases printed K = 11 at tt against the table's 10.13
to 10.53, and 11 to 12 at ff against 10.65 to 11.63: seven of nine above the table, by up to
0.9 code. The handovers and the slave's carry took that K (note 'logic-handover-back').

**Runs that showed it.** python3 benches/logic.py, cases k_measured at every corner table; and
138 runs of the walk in the model around rtl/ametap_ctrl.sv (the three corner tables of
tests/cases, 23 periods from 1667 to 2481 ps, two seeds a period, every run a seed of its own),
with the two balances read from the logic and set against the line's own crossing, interpolated
from the table at the positions the walk visited (runs where both crossings lie among them):

| table | runs | count - line's K, mean (sd) | K - line's K, mean (range) |
|---|---|---|---|
| tt | 35 | +0.07 (0.46) | +0.35 (-0.58 to +1.10) |
| ss | 41 | -0.00 (0.26) | +0.13 (-0.22 to +0.55) |
| ff | 39 | +0.15 (0.41) | +0.34 (-0.72 to +1.28) |

**Cause.** Not the synchroniser's latency, nor the direction a balance is approached from: the
count itself sits within 0.15 code of the line's K. Two things raise K. The rounding,
(twice the count + 1) / 2 rounded down, takes every half count up: a quarter code on average.
And the count spreads: a balance was the middle of its first two reversals, and a position
within the detector's 4 ps band reads at random, so with fine steps of 3.4 to 9.6 ps one run
lands up to 1.3 codes off. The fixed seeds of the cases drew high at tt.

A first sweep, with one seed for every period, showed a false +0.2 code bias in the count: the
model draws the band's readings from its seed alone, so such runs share one draw sequence.

**Fix.** A balance is the mean of the positions of its first eight reversals (a shift by 3), and
K is the count rounded to the nearest code, a half to the even one. Between the balances the
four units jump two fine codes each towards the new balance (8 single-unit steps, under the K
of any fine range below two coarse steps), which pays for most of the longer dither. The same
138 runs:

| table | runs | count - line's K, mean (sd) | K - line's K, mean (range) | K - table K at the lock code, mean (range) |
|---|---|---|---|---|
| tt | 46 | +0.01 (0.37) | -0.02 (-0.97 to +0.90) | -0.01 (-0.96 to +0.85) |
| ss | 46 | +0.05 (0.19) | +0.04 (-0.82 to +0.55) | +0.03 (-0.80 to +0.56) |
| ff | 46 | -0.01 (0.32) | +0.08 (-0.77 to +0.80) | +0.03 (-0.89 to +0.95) |

The cases' own seeds (python3 benches/logic.py, k_measured; count from the same runs):

| table | 400 MHz | 500 MHz | 600 MHz |
|---|---|---|---|
| tt | count 10.63, K 11, table 10.53 at (7,1) | 10.75, 11, 10.40 at (5,1) | 11.00, 11, 10.13 at (3,8) |
| ss | 9.75, 10, 10.24 at (3,8) | 10.00, 10, 9.86 at (2,5) | 10.00, 10, 9.86 at (1,6) |
| ff | 12.25, 12, 11.60 at (11,1) | 11.13, 11, 10.65 at (8,3) | 12.38, 12, 11.63 at (6,5) |

At tt 600 MHz the first balance's nearest position, 1.6 ps late and so inside the band, read
early in all eight readings its four decisions took, which puts that balance 0.8 code high. K no longer sets a handover (note
'rtl-handover-trial'); it is the readback k_bin and the guess the trials start from.
