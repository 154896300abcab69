# Phase detector: resolve time above 300 ps at the slow corner

Block: ametap_pd (schematic). Bench: `python3 benches/pd.py --corner ss` (125 C, 1.14 V, 500 MHz).
Status: met. The detector resolves 2 ps in 283.0 ps at ss 125 C and 297.1 ps at ss -40 C.

## What was seen

resolve_ps runs from the later pin edge (vdd/2) to up at 90 % (rising) or 10 % (falling) of vdd,
for d early and d late by 2 ps about the balance point, each after a cycle of the opposite
decision, with up into a kit flip-flop D pin and 10 fF of wire. The landed detector took
431.7 ps at ss (283.5 tt, 198.2 ff). With its input stage changed to the unit-input load (an
active and a blocked NAND2 on each input) and the loop's drivers (the unit's output inverter into
6 fF) it took 430.5 ps at ss.

## Cause

Node waveforms of the 2 ps case at ss split the 430 ps as follows: 88 ps from the pin to the
release switch (NAND2, restoring inverter), 210 ps in the latch until the two nodes are 0.6 V
apart, and 130 ps through the isolation inverter, the set/reset stage and the output inverter.
In the latch both nodes fall together to about 0.56 V before they part. There the cross-coupled
devices sit near threshold (a 2u nmos at 0.6 V carries 35 uA at ss 125 C, a 2u pmos 12 uA), and
the difference grows with a time constant of about 60 ps, against 35 ps for a bare pair of
cross-coupled inverters at the same corner. The extra load was the switch's drain and the middle
node on each latch node (switch above the cross-coupled nmos), a 2u cross-coupled pmos, and the
hold stage's gates.

## Tried (ss 125 C, 2 ps, resolve rising / falling)

| variant | result |
|---|---|
| landed detector with the new input stage | 427 / 431 ps |
| larger output inverter and set/reset devices | 404 to 440 ps; a larger isolation inverter broke the decision after the opposite history |
| switch below the cross-coupled nmos | 414 ps |
| cross-coupled pmos 1u, switch below | 395 / 399 ps |
| up taken from the set/reset node itself (no output inverter), mirror node loaded alike | 350 to 366 ps |
| switch 4u to 8u below the pair | 333 to 342 ps |
| restoring inverter skewed (nmos 0.5u, pmos 3.5u), switch 8u | 298 / 300 ps |
| cross-coupled pmos 0.5u | 282 / 289 ps, but a 5.4 ps memory of the last decision (doc/notes/pd-precharge-memory.md) |
| the same with the precharge stack at 1u | 314 ps, memory 1 ps |
| pmos-released latch fed from the NAND (no restoring inverter) | 372 to 411 ps |
| switch above the pair with the new sizes and a full precharge | 344 to 383 ps |
| every device of 1u or more in fingers of about 1u (less junction capacitance) | 287 ps |
| coordinate search over the ten sizes at ss (restoring inverter, switch, pair, set/reset, isolation, precharge) | 273 / 268 ps |

## Fix

The latch has the release switch (8u, eight fingers) below the cross-coupled nmos (2.7u), so the
latch node carries only the pair's drains; a 0.5u cross-coupled pmos only restores the loser; a
skewed restoring inverter (pmos 6u, nmos 0.35u) times the switch's rising edge alone; the
precharge stack is 2u in two fingers so that the nodes are full before every decision
(doc/notes/pd-precharge-memory.md). up is the hold stage's set node, driven in one stage from the
latch node b (2.4u pmos) and in two from a (isolation inverter, 2u nmos); the mirror node r carries
a copy of the flop's D pin and the same 10 fF route, so both latch nodes see the same load.

Figures of `python3 benches/pd.py --corner X` (schematic, 24 mismatch seeds):

| corner | resolve_ps | hysteresis_ps | offset_sigma_ps | offset_worst_ps | power_uw |
|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 191.2 | -0.34 | 2.02 | -3.35 | 87.8 |
| ss (1.14 V, 125 C) | 283.0 | -0.32 | 2.79 | 4.59 | 76.6 |
| ff (1.26 V, -40 C) | 134.5 | -0.31 | 1.44 | -2.33 | 101.2 |

Run once outside CI, nominal only: ss at -40 C resolves in 297.1 ps (hysteresis -0.31 ps), the
slowest case; ss at 600 MHz in 277.9 ps with a memory of -0.98 ps. The hysteresis is resolved to
0.31 ps, the step of the bench's search.

The offset spread comes mostly from the input stage. With mismatch on one group of devices only
(kit mismatch library, the others at mm_ok = 0, seeds 1 to 12, tt), the sigma was 1.66 ps with the
unit-input NANDs and release drivers, 0.64 ps with the latch, and 0.53 ps with the isolation
inverters and hold stage. The NANDs are the interface's unit-input load, so most of the 2.0 ps at
tt is set by that load, not by the latch.
