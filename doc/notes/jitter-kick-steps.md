# Jitter bench: the kicked edges carried 0.2 to 0.5 ps of time-step noise

**Failure.** `python3 benches/jitter.py --corner tt` with ngspice's default truncation tolerance
(trtol 7, trap, 10 ps largest step, kicks of 50 mV, 2026-12-23) failed its linearity check: at
the turn-back node b4 the sensitivity moved by 45.4 % from the charge to twice it, and by 23 to
39 % at r3 and r1. A kick of no charge at f2 moved clk90 by -0.33 ps.

**Cause.** The truncation-error control picks other steps in a kicked cycle than in an unkicked
one, and the coarse line's 20 ps edges carry the difference: 0.2 to 0.5 ps on a shift of 1 ps.

**Attempts.** The same bench and kicks at tt, each run whole; the figure is rj_ps.

| trtol | worst linearity | rj | CPU minutes |
|---|---|---|---|
| 7 (default) | 45.4 % (b4) | 0.360 ps | 3.3 (reference and noise runs not repeated) |
| 3 | 21.4 % | 0.353 ps | 4.19 |
| 2 | 13.3 % (b4) | 0.346 ps | 4.77 |
| 1 | 9.7 % (o3) | 0.341 ps | 6.06 |

With reltol 1e-4 instead, the kick of no charge moved clk90 by +0.017 ps, at the cost of trtol 1.

**Fix.** The bench's decks carry `.option trtol=1`. The estimate itself moved by 5 % over the
table; the checks need the tighter steps. Each reading still carries about 0.05 ps of step noise,
3 to 5 % of the 1.5 ps shift of the sized kicks (doc/notes/jitter-kick-size.md), and the checks
of b4 at tt moved between 1 and 10 % from run to run as kicks moved: the linearity bound is 15 %.
