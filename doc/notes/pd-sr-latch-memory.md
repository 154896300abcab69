# Phase detector: decision memory from the SR latch load

Block: ametap_pd (schematic). Bench: pd bench (benches/pd.py), corner tt.

## What was seen

The first cut held the decision in a NAND SR latch driven straight from the latch nodes a and b
(the form named in the architecture's blocks table). The pd bench decides every skew twice, once
after a cycle that left up = 1 and once after one that left up = 0. The two 50/50 points differed:
+1.27 ps after up = 1 and -1.27 ps after up = 0 (hysteresis 2.5 ps, run `pd_g0..g2`, tt). With
a 2 ps test skew the detector then saw only ~0.7 ps of effective overdrive after the opposite
history, and up settled 455 ps after the later edge.

## Cause

A NAND input's gate capacitance depends on the other input's state: with the feedback input high
the series nmos below conducts and the input device sees its channel and Miller charge; with it
low the series node floats. So node a carried more capacitance when the latch held one state than
the other, and the race between a and b was biased toward repeating the last decision.

## Fix

a and b now drive only an isolation inverter and one pmos gate each, whose load does not depend on
the held state; a set/reset stage (r, s) with a weak cross-coupled keeper holds the result, and
up = not r with a dummy inverter on s. Same pd bench, tt: hysteresis 0.03 ps with an isolation
inverter and NOR latch, 0.12 ps in the final form (the pmos set devices on a and b keep a small
residue); ss 0.72 ps, ff 0.25 ps. The bench keeps the two-history test so any return shows.

The hold stage was later made faster: up is now the set node itself (the former s), and r carries
a copy of the flop's D pin and the same route in place of the dummy inverter, so a and b still see
the same gates (doc/notes/pd-resolve-ss.md). Measured with the pd bench at tt, ss and ff:
hysteresis -0.34, -0.32 and -0.31 ps, within the bench's 0.31 ps search step.
