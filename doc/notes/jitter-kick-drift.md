# Jitter bench: the kicks of one cycle moved the edge under the later ones

**Failure.** `python3 benches/jitter.py --corner ff` (slave code (8, 2), 28 nodes, 2026-12-23)
failed its linearity check at clk90, 81.7 % between the charge and twice it, and at b8, r3 and
r5 by 23 to 31 %; tt and ss had passed.

**Cause.** The nodes kicked in one cycle lie four stages apart and so switch the same way, and
their charges had one sign: every kick moved the edge the same way, and the shifts added along
the path. In the cycle of the second size the edge reached o2 15.7 ps early, so clk90's check
kick, placed 15 ps before its unkicked crossing, found the crossing already passed (-0.10
against -0.56 ps/fC). In the ordinary cycles the last kicked nodes met the edge up to about 10 ps
early at ff and 6 ps at tt, so their sensitivity was sampled that much off its instants.

**Fix.** The charges of successive nodes in a cycle alternate in sign, so that their shifts
cancel along the path. The bench prints the largest shift that the edge carries as it reaches a
kicked node (kicked_edge_moved_ps, read two stages before it) and fails above 4 ps.
