# Jitter bench: fixed kicks were not linear, and one check fell where h is zero

**Failure.** Kicks of 1 fC at every node (tt, code (4, 9), reltol 1e-4, 2026-12-23) moved r4's
sensitivity from -2.99 to -2.50 ps/fC (16 %) at twice the charge. In the first whole run the
check kick of clk90, the kick nearest its crossing, came 0.5 ps after it, where a charge no
longer moves that edge (+0.012 ps/fC): 105 % between the sizes. Kicks of 50 mV (a node's capacitance times 50 mV)
still left the slow nodes at 9.0 % (y) and 9.7 % (o3): 50 mV shifts y's edge by 3.4 ps.

**Cause.** The path's nodes range from 7 fF (the coarse line) to 80 fF (clk90), and their edges
from the coarse line's fast ones to the fine stage's slow one; the shift that stays linear is a
fraction of the edge's time, not of the swing.

**Fix.** Each node's kick is sized for a 1.5 ps shift at its steepest instant: its capacitance
(its stage's held current over its slope, at the instants of its swing) times that slope times
1.5 ps, 0.34 to 1.77 fC at tt. The check kick is the one nearest the middle between the previous
node's crossing and the node's own. The worst checks of the final runs are 10.2 % (b4) at tt,
8.9 % at ss and 5.9 % at ff.
