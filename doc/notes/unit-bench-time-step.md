# unit bench: the 10 ps step leaves the delays up to 0.6 % long

**Failure.** A wider step between edges was tried to cut the run: a 40 ps maximum step with a
tighter truncation tolerance (trtol 1 or 0.5), so that the edges would still take small steps.
It took 1.8 to 2.2 times the iterations and moved the delays by -2.5 to -6.7 ps. Finer steps
moved them the same way. Three runs of four slots at tt 27 C, schematic, rising / falling (ps):

| code | max step 10 ps (the bench) | 5 ps | 2 ps |
|---|---|---|---|
| (0, 0) | 188.70 / 184.91 | 188.33 / 184.55 | 188.25 / 184.43 |
| (8, 8) | 727.56 / 727.15 | 724.47 / 723.89 | 723.53 / 722.97 |
| (15, 16) | 1207.12 / 1208.87 | 1201.93 / 1202.57 | 1200.30 / 1200.88 |
| iterations, all three runs | 10,786 | 18,080 | 39,796 |

**Cause.** Trapezoidal integration at a 10 ps step makes each gate about 0.1 to 0.2 ps slow.
With the error falling as the square of the step, the 10 ps table reads long by about 0.5 ps at
(0, 0), 4 ps at (8, 8) and 7 ps at (15, 16) at tt, 0.6 % of the long delays. The error depends on
the steps the deck takes around an edge, so other activity in the deck moves a delay: an
unconnected copy of the bench in the same deck, its input 150 to 500 ps later, moved (8, 8) by up
to 0.32 ps and (15, 16) by up to 0.46 ps (falling). Shifting the whole input by 2.5 or 5 ps
moved nothing (under 0.001 ps).

**Fix.** The 10 ps step stays (the ametap interfaces, Simulation). A delay that must agree with
this table to a fraction of a picosecond has to come from a deck that takes the same steps around
the DUT, and a transistor run at another step disagrees by its share of the 0.6 %.
