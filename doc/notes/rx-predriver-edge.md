# Receiver: its drivers gave U1, PD.ck and both buffers a sharper edge than a unit output

**Failure.** `python3 benches/match.py --corner tt` (schematic, every unit at (2, 8), 500 MHz,
the line wired as in the analog top) found U1 5.6 ps faster than U2 to U4 at tt and 8.5 ps at ss,
against the 1 ps of R11 (doc/notes/analog-master-match.md). The driver's output edge was 35.7 ps
rising and 36.7 ps falling (20-80 %, tt) against 51.4 and 56.1 ps from a unit output, and 48.6 and
53.1 ps against 73.5 and 81.9 ps at ss.

**Cause.** Each driver copied the unit's output inverter, but its input came from the receiver's
large first inverter (an 18 ps edge), while a unit's output inverter is driven by the fine
interpolator, whose output node carries the drains of its 16 legs (76 ps rising and 69 ps falling
at t = 8, tt). The driver's output edge follows its input edge.

**Runs.** A scratch deck (kept in build/, not in the repository): the pad source, the candidate
receiver and a unit at (2, 8) on o1 driving one unit-input load, schematic, 500 MHz. Edges are
o1's, rising/falling, against the unit output's 51.4/56.1 ps (tt) and 73.5/81.9 ps (ss);
"rise - fall" is the receiver's rising minus falling delay at tt.

| pre-driver | o1 edge tt | o1 edge ss | rise - fall | power tt |
|---|---|---|---|---|
| none (first inverter into the drivers) | 35.7/36.7 | 48.6/53.1 | +0.9 ps | 105 uW |
| one full copy of the fine stage at t = 8 a driver, disabled legs as stacks on the input | 50.7/55.5 | 72.2/80.6 (first inverter 13u/5u) | +20 ps | 257 uW (294 at ff) |
| the same copies straight on the pad, no input inverters | 47.6/53.9 | 67.9/78.0 | -9 ps | 136 uW |
| a quarter slice a driver, drain dummies for the disabled legs | 50.7/55.4 | 73.2/81.7 | -0.9 ps | 132 uW |
| one slice x4 for all four drivers (kept) | 51.1/55.8 | 72.9/81.6 | +1.6 ps | 130 uW |

The full copy drew the four copies' input gates (56 um) from one inverter, close to the 0.3 mW
budget at ff, and its delays could not be balanced. On the pad the copies took the source's fixed
edge, so their output did not slow with the corner as the fine stage's does (U1 1.8 ps fast at
ss). A slice sized down needs no more than a part of the fine stage's drain load, because the
driver's gate, a large part of the fine stage's load, stays whole. The pre-driver's input edge
matters little: b's edge from 57 to 35 ps moved o1's edge by under 1 ps.

Mismatch decided between the last two. A scratch run of the receiver alone with unit-input loads
(tt, the kit's mismatch library, seeds 1 to 16) gave the spread of what the drivers put into
clk90 - clk0, (o2 - o4) - (o1 - o3)/4: 0.88 ps sigma rising with no pre-driver, 4.33 ps with a
slice a driver, and 1.92 ps with one slice for all four (falling: 1.17, 4.15, 2.34 ps). With one
pre-driver its own mismatch is common to every path; what is left is the drivers' offsets on a
slow input edge, as in every unit's output inverter. The spread budget had no receiver term
(4.8 ps sigma); with 1.9 ps more it is 5.2 ps sigma, 15.5 ps at 3 sigma against the
specification's 20 ps. The spread bench is not built yet, so this is an estimate from 16 samples.

**Fix.** Two input inverters (4u/1.7u, then 1.7u/1.8u, which also balance the duty) drive one
pre-driver: the fine stage's weak pair (pmos 1u, nmos 0.8u), its enabled legs as one stack each
(1.8u in 0.15u fingers, enable lengths 0.2u and 0.91u, the legs' own averaged by 1/L), and off
devices of 11u and 5.5u in place of the disabled legs' drains. All four drivers hang on it.

`python3 benches/match.py` (tt and ss, schematic, every unit at the code, 500 MHz), largest
difference of a master unit from U2 to U4's mean, and what drive and load match add to
clk90 - clk0 at that code (quarter, rising/falling):

| code | mismatch tt | quarter tt | mismatch ss | quarter ss |
|---|---|---|---|---|
| (2, 8) | 0.43 ps | -0.01/-0.10 ps | 0.66 ps | -0.07/-0.16 ps |
| (2, 0) | 5.66 ps | -0.92/-1.42 ps | 8.64 ps | -1.48/-2.25 ps |
| (2, 16) | 6.00 ps | +0.74/+1.61 ps | 8.32 ps | +1.01/+2.24 ps |

R11 holds at the mid code. At the ends of the fine range it cannot hold with any fixed
pre-driver, because a unit's own output edge moves with its fine code (38.0 to 63.0 ps rising at
tt). The clk90 - clk0 error stays small there because the slave unit and the clk0 buffer take the
same driver edge into the same unit-input stage: a sharper unit edge makes U2 to U4 faster and
the slave relatively slow (3/4 of U1's offset), and makes the clk90 buffer faster than the clk0
buffer by about U1's offset, so about a quarter of it remains.

`python3 benches/rx.py --corner C [--temp T]` (schematic, 600 MHz timing, 500 MHz power):

| corner | drivers' edge | unit's edge at (2, 8) | duty shift | power | delay |
|---|---|---|---|---|---|
| tt 27 C | 51.2/55.9 ps | 51.6/56.2 ps | 0.094 % | 130.6 uW | 214.4 ps |
| ss 125 C | 73.0/81.7 ps | 73.6/82.0 ps | 0.134 % | 115.6 uW | 306.4 ps |
| ff -40 C | 37.1/41.2 ps | 37.0/41.5 ps | 0.114 % | 147.8 uW | 155.3 ps |
| ss -40 C | 59.2/67.9 ps | 59.8/68.5 ps | 0.075 % | 115.9 uW | 285.3 ps |
| ff 125 C | 46.7/51.7 ps | 46.4/52.0 ps | 0.290 % | 151.3 uW | 173.3 ps |
| tt -40 C | 46.4/51.9 ps | 46.8/52.4 ps | 0.120 % | 130.9 uW | 206.7 ps |
| tt 125 C | 58.2/63.7 ps | 58.4/64.1 ps | 0.179 % | 131.7 uW | 225.6 ps |

The duty shift (0.5 %) and power (0.3 mW) budgets hold. The receiver's delay now misses the
architecture's 90 ps budget (214 ps at tt). It is common to the master line, the detector's
reference and both buffers, so it enters no row directly; the supply-ripple row sees it in the
slave path's length.
