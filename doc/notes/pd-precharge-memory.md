# Phase detector: memory of the last decision from an incomplete precharge

Block: ametap_pd (schematic). Bench: pd bench (benches/pd.py) at ss, 125 C, 500 MHz, nominal run,
which finds the balance point after a history of up = 1 and after one of up = 0 separately.

## What was seen

A faster latch (switch 8u below the cross-coupled nmos, cross-coupled pmos 0.5u, skewed
restoring inverter) with the landed precharge stack (two 0.6u pmos in series) gave balance points
2.7 ps apart on either side of zero: hysteresis_ps = -5.39 at ss. After a decision for d the next
one leaned towards ck, and the reverse. Its 2 ps resolve probe read 282 / 289 ps only because each
test followed the opposite decision, which this memory favours.

## Cause

The winning node and its middle node end the cycle at vss and must be charged back during the
time that ck and d are both low, about 0.8 ns at 600 MHz. The 8u switch's drain and the pair's
source hang on the middle node, which charges from the latch node through the cross-coupled nmos.
Through a 0.6u stack at ss the winner had not reached its rail by the next release, and started
the race at a different level from the loser. A larger cross-coupled pmos made it worse (0.8u:
-1.56 ps against -0.97 ps at 0.5u, precharge 1u), because it holds the loser at vdd longer and
makes the two sides more unequal at the start of the precharge.

## Fix

The precharge stack is 2u in two fingers on each side. Same bench, ss: hysteresis -0.32 ps at
500 MHz (1u stack: -0.97 ps) and -0.98 ps at 600 MHz (1u: -2.22 ps), for 10 ps of resolve time
(283.0 ps against 273.2 ps). tt and ff: -0.34 and -0.31 ps. The bench keeps both histories, and
its resolve test takes each skew after the opposite decision, so a return of this memory shows
in hysteresis_ps.
