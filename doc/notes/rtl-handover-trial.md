# rtl: handover targets from a trial on U1

**Failure.** A handover to (c + 1, 17 - K) or (c - 1, K - 1) with one counted K stepped the
line back at tt and ff: the fine steps differ along the range and from corner to corner, and
no margin under the count fits every corner table (note 'logic-handover-back').

**Fix.** After K, the walk tries each handover on U1 (rtl/ametap_ctrl.sv, parts P_UP_ANCHOR
to P_DN_WALK) and keeps the target it finds:

- up: U1 goes to (c, 16) and U2, U3 give up half of its gain each (into c - 1, by K, where
  their fine code would pass 0). U2..U4 walk by single-unit steps to their first reversal and
  hold its early side. U1 then goes to (c + 1, 17 - K) and walks alone to its first reversal;
  of the two codes beside it, the one that read late is u_late, and t_up = u_late + 1.
- down, the mirror: U1 at (c, 0), U2..U4 hold the late side, U1 walks from (c - 1, K - 1);
  of the two codes, the one that read early is u_early, and t_dn = u_early - 1.

Each decision beside a crossing holds at least one reading of its own code, so that code lies
within the detector's band (2 ps) of the balance, and the trial's two codes may disagree by
4 ps in the line against the order it reports. The extra code clears that wherever the fine
step at the target is over 4 ps (4.5 ps and more where the targets fall on the ff table).

The handovers go to (c + 1, t_up) and (c - 1, t_dn), and the slave carries by the same rule
(17 to (c + 1, t_up), -1 to (c - 1, t_dn)) once the walk has ended, so trim stays monotonic
across a carry. Before the trials, and where a trial does not fit (U1 at an end coarse code,
U2 and U3 unable to take up the change) or finds no reversal in 31 steps, a target stays at 8,
which moves forward for any K of 9 or more (a fine range under 1.78 coarse steps).

Lock before the walk stays. lock rises at the first balance of tracking; the walk follows with
lock held, and moves only master units: the slave keeps the common code and clk90 does not move
while the master line leaves its balance by up to a coarse step. Measuring first would put the
walk, now up to 178 divided cycles, inside the 256 allowed from reset to lock, beside a search
and first balance of up to 56 cycles in the logic bench.

**Runs.** python3 benches/logic.py: cases = 55, failures = 0 (handovers, trim_across_handover
and trim_sweep at every corner table); the same cases with every seed moved by 100, 200, ...
1200 (a copy of tests/logic/logic_cases.py outside the repository): 648 cases, no miss, K
within -0.53 to +1.35 codes of the table's in the 108 k_measured runs. In 138 walks in the model (the three corner tables, 23 periods from 1667
to 2481 ps, two seeds a period), the forward step of one unit at the lock's coarse code, in
fine steps there (the line moves four times as far):

| table | up, mean (least) | down, mean (least) | one unit, worst over every coarse code, up / down |
|---|---|---|---|
| tt | 1.93 (0.66) | 1.77 (1.10) | +3.7 / +6.8 ps |
| ss | 1.81 (1.13) | 1.71 (1.18) | +8.5 / +9.7 ps |
| ff | 2.16 (0.79) | 1.72 (0.51) | +3.0 / +2.0 ps |

About one fine step of that is the anchor: U2..U4 hold a line up to one of their own steps from
the balance. The trial cannot resolve finer than one step of each side.

**Cost.** The walk, lock to the units back on the common code, went from 53 to 60 divided
cycles mean (74 at most) to 124 to 143 (178 at most) in the same 138 runs; the logic bench
waits 240. Yosys (read_slang, synth) counts 3528 cells against 2440, and the longest path of
two-input gates grew from 110 to 127.

**Bench.** tests/cases/rtl_ctrl_tb.sv follows: steps and reversals after lock, and the dither's
span, count only while the four units share one code; a slave move with the master still is one
fine code or one carry between a fine end and the neighbouring coarse code (a planted fault,
trim applied two codes a cycle, fails it); K is held within 1.5 codes of the line's, as in the
logic bench, since K no longer sets a handover; the two preset cases run 220 cycles, as the
others, so that tracking follows the longer walk.
