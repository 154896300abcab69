# unit bench: the rising delay remembers how long the input was low

**Failure.** Slots cut to the measured delays (the code switch right after the DUT's falling
output edge, the next rise right after the settling time) would have saved a sixth of the
simulated time, but they shorten the time the input stays low before each rise, and the rising
delay depends on it. Rising delay at tt 27 C, codes held, input high 1 ns, schematic:

| low time (ns) | 0.5 | 0.75 | 1.0 | 1.25 | 1.5 | 2.0 | 3.0 |
|---|---|---|---|---|---|---|---|
| (0, 1) | 194.40 | 194.40 | 194.40 | 194.41 | 194.41 | 194.42 | 194.43 |
| (0, 16) | 283.73 | 285.81 | 286.22 | 286.49 | 286.71 | 287.06 | 287.53 |
| (8, 8) | 726.77 | 727.55 | 727.72 | 727.98 | 728.16 | 728.50 | 728.90 |
| (15, 16) | | | 1206.11 | 1206.90 | 1207.35 | 1208.05 | 1209.08 |

The falling delay, half a period after the rise, moves less directly: it stayed within 0.04 ps
at (0, 16), and at (8, 8) for low times of 1.25 ns and more, but at (15, 16) it moved by up to
1.6 ps with the low times of the pulses before. Around 1 ns the rising delay gains 1 ps per ns
of low time at (0, 16) and (8, 8), and 3 ps per ns at (15, 16), and it still rises between 2 and
3 ns: the memory is longer than a period.

**Cause.** Nodes that rest between edges relax for as long as the input stays low, and the next
rise starts from where they are. The memory is absent with one disabled leg at c = 0 and grows
with both codes, which points at the middle nodes of disabled fine legs and the inner nodes of
the coarse line's NANDs; the nodes were not traced.

**Fix.** The slots are not cut. The bench's low time comes from its slot guesses, so it is not
the clock's half period: at tt it is 1.0 ns for the short codes, where the period sets the slot,
and up to 1.9 ns at the long ones, where (15, 16) reads 1207.7 ps against 1206.1 ps after a
1 ns low time. The table's long codes therefore sit up to 1.6 ps above a 500 MHz clock's at tt,
and a unit's rising delay moves with the clock rate (low time 1.25 ns at 400 MHz, 0.83 ns at
600 MHz).
