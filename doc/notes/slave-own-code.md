# logic: the stateless slave crossed a coarse boundary every few cycles in lock

**Failure (closed in the logic).** The slave's word was a plain sum of the registered master
code and the applied trim, carried by the handovers' rule. The master dithers between two fine
codes in lock, so wherever master plus trim lands on a fine end the slave's word alternates
between (c, 16) and (c + 1, t_up − 1), or (c, t_dn) and (c + 1, 0): a coarse step every few
divided cycles, each one moving clk90's falling edge 70 to 109 ps at ss (design review E2).

**Run that showed it.** The cases slave_steps_in_lock (every trim −15 to +15 in order, 40
cycles to settle and 200 cycles of lock watched at each, 400, 500 and 600 MHz) and
lock_slave_at_target (400 MHz, trim +9, from reset and from a kept preset) on the logic of
dc41f53 with this commit's tests/logic/logic_cases.py, `python3 benches/logic.py --no-reset-test
--only "slave_steps_in_lock|lock_slave_at_target"`: cases = 15, failures = 9. Every
slave_steps_in_lock case missed, each with 67 slave coarse steps in 200 cycles and none of the
master's, at trims

| corner | 400 MHz | 500 MHz | 600 MHz |
|---|---|---|---|
| tt | −8, +9 | −8, +9 | −13, −4, +13 |
| ss | −15, −6, +11 | −12, −3, +14 | −4, +13 |
| ff | −7, +10 | −9, +8 | −10, +7, +15 |

lock_slave_at_target passed there: a stateless slave is always at its target. It guards the
register against a slave that reaches its target by steps (review F4).

**Cause.** No state: the slave had no memory of the side of a boundary it stood on, so it
inherited every dither of the master that the trim placed on a fine end.

**Attempts.**

| slave rule | result on the logic bench (corner tables) |
|---|---|
| own register stepping one fine code a cycle toward the target, carrying at its fine ends by the handovers' direction rules | ff 600: the slave lagged its target by −1.98 LSB after a trim step |
| own register stepping, holding across a boundary while the target lies within its span of the handover | ff: +1.77 LSB; trim_sweep not monotonic at ff |
| own register loading the nearest of the target and its twin across the boundary | trim_sweep at ff fell 5.6 ps from trim −6 to −5 (the twin's graded steps) |
| the same, holding while the target lies within two fine codes of the handover it crossed (S_HOLD = 2) | on the split-capture tables of 4bccd34: trim_sweep at ff fell 0.24 ps from trim −6, held at (6, 12), to −5, (7, 3): the twin two codes from its handover lay 1.05 LSB off |
| the same within one fine code (S_HOLD = 1) | kept; figures below |

**Fix.** rtl/ametap_ctrl.sv, the slave word: the slave keeps (c_s, t_s). A target in its own
coarse code it takes outright (the target moves one step a cycle while tracking). A target in a
neighbouring coarse code it holds in its own coarse code through the handover by which the
target crossed that boundary (the up trial's at or above the master's coarse code, the down
trial's below it, as the carry itself), while the target lies within S_HOLD = 1 fine code of
that handover and the held fine code exists; beyond, it takes the target, which is the one
coarse step a drift makes. The hold is short because the fine steps are graded: the farther
the held code lies from its handover, the farther its delay from the target's. The slave loads
the target outright wherever the master's code is loaded outright (start-up wait, search,
period check and the cycle after they hand over), before K is measured, and at trim 0, so that
after a trim excursion it is the master's code and not its twin (the review's closing remarks,
+9.6 ps at ss). lock rises only with the slave within one code of its target in its coarse
code (review F4).

**Timing.** With the carry of the target and the slave's rule in one cycle, the flow
(`python3 benches/flow.py`, by hand) ended its repair with −1.09 ns of setup slack at its own
corner, on lock and ld. The target is now registered, with the master's coarse code and a flag
of trim 0 beside it, before the slave's rule takes it: the slave follows the master two divided
cycles behind, not one. The flow on that form (commit ad225c6) met setup by +0.56 ns at the
slow corner and hold by +0.047 ns at the fast one (doc/flow.md 9.4). The figures below are of the registered form (the cases compare the
slave with the master and trim two cycles earlier); they equal the first form's.

The same command with S_HOLD = 1 on the refitted tables of 4bccd34, with the trim cases (`--only
"slave_steps_in_lock|lock_slave_at_target|trim"`): cases = 27, failures = 0 (with S_HOLD = 2:
1 failure, trim_sweep at ff). The case sweeps every trim up from −15 to +15 and back down;
`python3 benches/slave_steps.py` ran it again at every corner and rate (9 cases, 0 failures) and
wrote the steps. No slave coarse step in lock at any trim, the slave equal to the master at trim 0
after −1 and after +1, 4 to 6 slave coarse steps on trim changes at each corner and rate (the
steps of the code-step sweep), and the worst error against the master plus trim, in the slave's
own mean fine step,

| corner | 400 MHz | 500 MHz | 600 MHz | lock from reset, preset (400 MHz, trim +9) |
|---|---|---|---|---|
| tt | +0.72 | −0.31 | +0.71 | 59, 41 cycles, slave +0.00 LSB from its target |
| ss | −0.32 | −0.32 | −0.32 | 47, 35 cycles, +0.00 LSB |
| ff | +0.69 | +0.73 | +0.75 | 64, 49 cycles, +0.00 LSB |

The whole logic bench (`python3 benches/logic.py` on this content, S_HOLD = 1, tables of 4bccd34)
missed 27 of 226 cases, every one a handover or K case of the master (signoff/pending,
logic_bench); none of the slave's cases misses, and the Icarus reset test passes.

The steps the slave still takes (a drift across a boundary, a trim change, a load) are made
clean by the split capture (design review E2, the code retimer) and swept by the code-step sweep.
