# Supply ripple: the slave path's rising edges carry it, and the receiver's front end

**Failure.** `python3 benches/ripple.py --corner ss` (schematic, 500 MHz, 20 mV pk-pk at 10 MHz,
slave code (2, 2) from the committed ss table, worktree of 86ab501, 2026-12-24) moved clk90's
rising edge by 38.5 ps pk-pk against the row's 30: receiver 9.5 ps, slave unit 18.9, clk90 buffer
10.1.

**Cause.** A scratch probe (not in the repository) ran the ripple bench's slave path
at vdd - 10 mV and vdd + 10 mV and took each node's crossing on the way to clk90's rising edge:
39.7 ps against the bench's 38.5. Nearly all of it is in the stages whose output rises. A falling
output starts 10 mV higher and is pulled down harder, and the two cancel; a rising output gains
both. At ss 125 C:

| stage (rising clk90 edge) | output | delay | moves |
|---|---|---|---|
| receiver: pad to a, a to b, b to p, p to US driver | falls, rises, falls, rises | 46, 62, 107, 92 ps | -0.7, 2.7, 1.5, 6.1 ps |
| return NAND 0 (r1 to the fine input) | rises | 94 ps | 5.4 ps |
| unit output inverter | rises | 69 ps | 4.2 ps |
| buffer: tap, stage 2, stage 3, stage 4 | falls, rises, falls, rises | 71, 53, 60, 86 ps | 1.2, 3.5, 0.8, 4.8 ps |

The receiver's driver and the unit's output inverter take a slow edge by design (the match of
doc/notes/rx-predriver-edge.md), so their share stays. What can go is rising-edge delay that no
match needs: the receiver's second inverter, return NAND 0's rise, the buffer's last stage.

**Attempts.** Each in a scratch copy of the worktree of 86ab501, 2026-12-24, schematic. "Probe" is
the scratch probe at ss, code (2, 2), total against 38.8 ps for the unedited path.

Return NAND 0 (`benches/unit.py --corner ss`; 141.9 ps element 0 before, against a 120 ps budget):

| attempt | pmos / nmos | element 0 | delay_min | fine_overlap | fine_step_min | lsb_max | probe |
|---|---|---|---|---|---|---|---|
| as built | 1.8u / 2.4u | 141.9 ps | 267.0 ps | 47.0 % | 7.88 ps | 10.41 ps | 38.8 ps |
| 1 (kept) | 2.4u / 3.2u | 140.0 ps | 257.3 ps | 47.8 % | 7.76 ps | 10.43 ps | 38.2 ps |
| 2 | 3.2u / 3.2u | 149.1 ps | 267.3 ps | 51.3 % | 7.68 ps | 10.53 ps | 37.4 ps |

Attempt 2's heavier pmos moved clk90's duty at 600 MHz (`benches/duty.py`, with the other two
changes in place; clk0's moved under 0.13 %) from 50.43 to 51.43 % at tt and from 50.33 to
51.99 % at ss, and its 6.4u of input slowed turn-back NAND 0, the unit's
input. Element 0 cannot reach 120 ps through return NAND 0 alone: 4.2u to 5.6u of input is near
the best split with turn-back NAND 0, whose size the interfaces fix.

Buffer (stage 2 kept for the spread, doc/spread.md 6.6; `benches/obuf.py`, tt/ss/ff):

| attempt | stage 3, stage 4 | probe (buffer) | delay | duty shift | power |
|---|---|---|---|---|---|
| as built | 3u/1.3u, 7u/4u | 10.3 ps | 204.3/286.6/146.9 ps | 0.545/0.716/0.246 % | 102/91/115 uW |
| 1 (kept) | 7.5u/3.3u, 15u/8.5u | 9.6 ps | 199.8/278.9/144.4 ps | 0.507/0.740/0.227 % | 135/119/153 uW |
| 2 | 4.5u/2u, 14u/8u | 9.7 ps | | | |
| 3 | 6u/2.6u, 17.5u/10u | 9.8 ps | | | |

From stage 2's gates to the 74 fF load is 13 times over three stages, about 2.4 a stage; a taper
of 3 to 4 would overshoot it. Stage 2 is a rising stage too, so every gain at stage 4 is partly
paid there. Two heavier stage-4 pmos (17u and 20u) gave 9.3 and 9.2 ps on the probe and were not
run further.

Receiver (`benches/rx.py --corner tt`, the probe at ss for its share):

| attempt | change | delay | duty shift | drivers' edges against the unit's | probe (receiver) |
|---|---|---|---|---|---|
| as built | | 214.4 ps | 0.094 % | 51.2/55.9 against 51.0/55.7 ps | 9.5 ps |
| 1 | pre-driver on the pad, second inverter removed | 155.6 ps | 1.842 % | 50.4/55.8 against 51.1/55.7 ps | 2.8 ps |
| 2 | first inverter 8u/2.4u, second 4u/3.6u | 196.0 ps | 0.271 % | | 8.2 ps |
| 3 (kept) | attempt 2 and the pre-driver's weak pmos 1.1u | 191.9 ps | 0.011 % | 50.8/54.7 against 50.6/55.1 ps | 8.3 ps |

Attempt 1 takes the pre-driver's gate drive from the clean source, so its output moves against
the supply and the receiver's share falls to a third; but the pre-driver and drivers fall 30 ps
slower than they rise at tt, which the two inverters used to cancel, and its 1.8 % duty shift
is over the receiver's 0.5 %. No single stage can cancel it without inverting the clock. Five other sizings of
the two inverters, on the rx bench alone, lay between attempts 2 and 3. Attempt 3
keeps both inverters, shortens the rising one (b) and lets the falling one (a) carry the balance.
Its weak pmos follows the unit's output edge, which attempt 1 of return NAND 0 sharpened by
0.7 ps: with 1u, `benches/match.py` gave 0.76 ps (tt) and 1.19 ps (ss) at the mid code.

**Result.** The three kept changes together (worktree of 86ab501 plus edits, 2026-12-24; the
figures before at tt and ff and for R11 from an unedited copy of that worktree):

| figure | before | after |
|---|---|---|
| ripple ss, code (2, 2): clk90 / receiver / unit / buffer | 38.5 / 9.5 / 18.9 / 10.1 ps | 36.1 / 8.2 / 18.2 / 9.6 ps |
| ripple tt, code (4, 8) | 28.6 / 5.9 / 16.0 / 6.7 ps | 27.3 / 5.0 / 15.9 / 6.4 ps |
| ripple ff, code (8, 1) | 21.3 / 3.5 / 13.2 / 4.5 ps | 20.5 / 3.1 / 13.3 / 4.1 ps |
| R11 at (2, 8), tt / ss | 0.59 / 0.91 ps | 0.41 / 0.61 ps |
| R11 at t = 0 and 16, tt / ss | 5.64, 5.69 / 8.66, 7.86 ps | 5.39, 5.85 / 8.27, 8.15 ps |
| clk90 duty at 600 MHz, tt / ss / ff | 50.43 / 50.33 / 50.28 % | 50.49 / 50.54 / 50.20 % |
| receiver at tt: delay, duty shift, power | 214.4 ps, 0.094 %, 131 uW | 191.9 ps, 0.011 %, 142 uW |

Unfiltered, the row (30 ps at ss) is still missed by these changes alone. The ripple bench took
the slave code from the committed model tables, which predate the change to return NAND 0. The
divider tap's duty shift rose from 0.39 to 0.85 % (rx bench; no budget names it), the buffer's
power by a third. The buffer's fault patch (tests/faults/obuf_stage3_narrow.patch) was drawn
again on the new stage 3.

**Status.** The three changes are kept, with the supply filter in front of the analog top
(doc/supply-filter.md); the row's figures with both stand in doc/slave-path.md, 7.5.

**Receiver on the extracted unit.** With the extracted fine interpolator (the view every bench
simulates), the kept sizes failed R11 at the mid code, `benches/match.py` on 25d3746: 1.98 ps at
tt and 3.04 ps at ss against 1 ps, the drivers' falling edge 4 to 6 ps slower than a unit
output's (54.7 against 50.5 ps at tt). The old receiver with the new return NAND 0 gave 2.39 ps at
tt, so the unit's sharper edge set it. In scratch copies, 2026-12-24: the pre-driver's weak pmos
at 1.5u gave 0.84 ps tt and 1.31 ps ss (the rising edge then slow), 1.7u 0.85 and 1.33, and 1.7u
with its weak nmos at 1u 0.39 and 0.51 ps (ends 4.6 and 6.4 ps, against 5.7 and 8.6 before), which
is kept. It moved the receiver's duty shift to 0.684 % at tt against 0.5; the first inverter's
nmos at 2.0u, 2.2u, 2.6u, 2.8u and 3u gave 1.105, 0.876, 0.520, 0.379 and 0.255 %, and 3u is kept
(0.467 % ss, 0.265 % ff; the receiver then takes 178.5 ps at tt, `benches/rx.py`).
