# Loop reference run: the edge count compared misaligned windows

**Failure.** The first reference run at tt (master and slave at (3,8) then (3,9), 2026-12-21)
reported count_ok = 0 although every edge was present: U4's edges followed their reference edges
by about one period, and the bench counted U4 edges and reference edges in the same window, one
period shifted, so the two counts differed by one at the window's ends.

**Fix.** The count now matches edge by edge: each reference edge must have exactly one U4 edge
within half a period of one period later, and each clk0 edge exactly one clk90 edge within the
next period. Re-reading the same run's waveforms with the new count gave count_ok = 1.

The same run showed why the master is held two fine codes either side of the settled dither for
the sign check: the settling run's behavioural units use the unit bench's delays, in which U1 is
driven by a unit while in the loop it is driven by the receiver; a few ps between the two is more
than a fine step at low codes (2 to 3 ps at tt), so at the dither codes themselves the transistor
detector's sign may legitimately go either way. Two codes either side leaves no doubt about the
sign expected, and the master line's own phase error at both codes is printed.

**Second failure, the sign window (ss, 2026-12-21).** The reference run at ss reported the lower
sign wrong although the master line was 29.8 ps early at every steady edge. The read before the
third reference edge is the detector's decision on the second pair of edges, whose U4 edge was the
line's first, leaving the DC operating point 9.3 ps late; the detector rightly said late. The reads
now start at the fourth reference edge; re-reading the same run's waveforms gave the right sign at
both codes.
