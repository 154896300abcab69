# 7. Slave path: duty cycle and supply ripple

## 7.1 The path

The slave path carries the forwarded clock from the pad through the receiver's US driver, the
slave unit and the clk90 buffer; clk0 leaves the receiver's fourth driver through an identical
buffer. Both benches wire it as the analog top does (ametap/slavepath.py): the pad source (rppd
50 ohm, 150 fF cap_cmim, 60 ps edges), the receiver with its U1 and PD.ck drivers each into one
unit-input load and its divider tap into the divider, the slave unit's word held by sources on
the path's own supply, each buffer into eight flip-flop clock pins with its tap on a copy of the
retimer's clock input. The slave code is the model's lock code from reset at the bench's rate, on
the fitted table of the corner committed in tests/cases/. Figures are schematic.

## 7.2 Duty cycle at 600 MHz

The duty cycle is taken at vdd/2 over three whole cycles after three cycles of start-up, with a
50 % source (`benches/duty.py`, 10 ps largest step; 5 ps moved it by 0.02 %). The table below
gives the nominal figure at each corner and the 24 mismatch samples of seeds 1 to 24 by hand
(`benches/duty.py --corner C --samples 24`, commit 85ff73a, 2026-12-22). The row is 50 +- 3 %
at every corner and for every sample. Under signoff the samples are signoff's own seeds.

| corner | slave code | clk90 nominal | clk90 mean, sigma | clk90 worst | clk0 nominal | clk0 mean, sigma | clk0 worst |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C  | (3, 7) | 49.93 % | 49.81, 0.43 % | 48.91 % | 49.90 % | 50.03, 0.24 % | 50.53 % |
| ss, 1.14 V, 125 C | (1, 6) | 49.87 % | 49.80, 0.64 % | 48.31 % | 50.12 % | 50.34, 0.35 % | 51.03 % |
| ff, 1.26 V, -40 C | (6, 4) | 49.95 % | 49.91, 0.33 % | 49.24 % | 49.78 % | 49.86, 0.17 % | 49.56 % |

Most of the spread is the slave unit's: clk0's path (receiver and buffer) spreads by half as much.
The source's duty cycle at the pad is 49.996 %.

## 7.3 Supply ripple at 500 MHz

The analog supply carries 20 mV pk-pk at 10 MHz while the source stays clean. Each clk90 edge is
compared with the same edge of a ripple-free run, over one whole ripple period (50 cycles), and
the pk-pk movement is the figure (`benches/ripple.py`). The ripple-free run's own edges lie on a
periodic train within 0.04 ps; the same bench with fewer probed nodes gave 41.2 ps at ss, a
difference of time steps. The table below splits the movement by block (rising edges; the
receiver's US driver, the slave unit, the buffer), from the runs of commit 85ff73a, 2026-12-22.
The row is 30 ps at every corner.

| corner | slave code | clk90 rising | falling | receiver | slave unit | buffer | clk0 | clk90 - clk0 |
|---|---|---|---|---|---|---|---|---|
| tt | (5, 1) | 30.6 ps | 30.9 ps | 5.9 | 16.9 | 7.8 | 13.6 | 17.1 |
| ss | (2, 5) | 41.0 ps | 41.9 ps | 9.5 | 19.8 | 11.8 | 21.2 | 19.8 |
| ff | (8, 3) | 22.0 ps | 22.1 ps | 3.6 | 13.5 | 4.9 | 8.5 | 13.5 |

The row is missed at ss and tt. Every block moves by 3 to 4 % of its own delay at ss, and the
path is 1139 ps long there, so no single block can be trimmed to meet it. Three attempts on the
receiver and buffers reached 31.6 ps at ss (doc/notes/supply-ripple.md). The edge that the lane
samples against, clk90 - clk0, moves by 20 ps at most, because the receiver and buffer are common
to both clocks.

## 7.4 After the buffer change

The tables above are from commit 85ff73a. Since then the buffers' second stage was made three
times wider for the spread (doc/spread.md, 6.6) and the corner tables were refitted with the
extracted fine interpolator, which moved the lock codes. The CI run of commit c32481e
(2026-12-22, signoff's own samples) gave the figures in the table below.

| figure | tt | ss | ff |
|---|---|---|---|
| clk90 duty, nominal | 50.53 % | 50.33 % | 50.38 % |
| clk90 duty, 72 samples over the three corners | 48.62 to 51.53 % | | |
| clk90 movement under ripple | 29.4 ps | 39.8 ps | 21.6 ps |

## 7.5 Behind the supply filter

The path now sits on vdda behind the supply filter (doc/supply-filter.md), with the shorter
receiver, the tapered buffer and the larger return NAND 0 of doc/notes/supply-ripple-path.md. The
ripple bench puts its 20 mV pk-pk at 10 MHz on the pin, ahead of the filter; a DC sink on vdda
draws the rest of the top's current, so that vdda stands at the model's drop (`benches/ripple.py`,
2026-12-24, schematic with ametap_fine extracted, on the receiver sizes of this revision). The
ripple-free runs' edges lie on a periodic train within 0.1 ps.

| corner | slave code | vdda | clk90 rising | receiver | slave unit | buffer | clk90 - clk0 | on vdda |
|---|---|---|---|---|---|---|---|---|
| tt | (4, 7) | 1.1769 V | 21.12 ps | 3.72 | 12.66 | 4.75 | 12.73 | 14.34 mV |
| ss | (2, 2) | 1.1200 V | 26.96 ps | 5.79 | 14.25 | 6.93 | 14.14 | 14.13 mV |
| ff | (7, 8) | 1.2318 V | 15.77 ps | 2.37 | 10.25 | 3.16 | 10.26 | 14.59 mV |

With that filter the row (30 ps) was met at every corner, by 3.0 ps at ss, and the plan's aim
of 24 ps at ss was not: the filter alone gave 29.3 ps (commit 003ac0c), the filter with the three block changes 27.6 ps
(25d3746; 27.0 ps with the receiver's final sizes, above),
and the filter at the edge of its budgets (28.6 ohm at ss, 0.060 mm2, a drop near 38 mV at ff 600
MHz; a scratch copy whose vdda stood at the committed model's 20.0 mV, not kept) 25.3 ps. The vdda column is pk-pk on vdda over the ripple run,
the 500 MHz switching included.

## 7.6 Edge by edge

The ripple bench now takes each clk90 edge against the same edge of a ripple-free run of the same
length, the same deck but for the pin's source, so the path's own pattern on vdda cancels (with
the filter's bank on vdd, the fault filt_bank_on_vdd, that pattern had stopped the bench's
periodicity check: doc/notes/fault-filter-bank.md). By hand on the content of 687c252,
2026-12-24, schematic with ametap_fine extracted: 21.30 ps at tt, 27.15 at ss and 16.05 at ff,
0.03 to 0.06 ps above the former measure read from the same runs; the faulty copy gives 39.27 ps
at ss, past the row's 30.

## 7.7 The filter as built

The filter sits at all three of its plan's budgets (rppd l = 1.69 um, 0.0599 mm2 of nmos and a MIM
bank over it) with 300 more cap_cmim beside the bank, |H(10 MHz)| 0.446 at ss and 0.532 at ss,
-40 C with bcs passives (doc/supply-filter.md, doc/notes/supply-ripple-cold.md,
doc/notes/supply-ripple-bcs.md). `make ripple-crossings` on 153bf80, 2026-12-25, schematic with
ametap_fine extracted (doc/crossings.md 8.6), at the rows' points:

| corner | slave code | clk90 rising | receiver | slave unit | buffer | on vdda |
|---|---|---|---|---|---|---|
| tt | (4, 5) | 15.35 ps | 2.78 | 8.97 | 3.63 | 10.51 mV |
| ss | (2, 1) | 19.08 ps | 4.07 | 10.03 | 4.99 | 9.89 mV |
| ff | (7, 7) | 12.35 ps | 1.84 | 8.15 | 2.40 | 11.15 mV |
| ss, -40 C | (2, 3) | 24.16 ps | 4.89 | 12.63 | 6.65 | 9.78 mV |
| tt, -40 C, 1.14 V | (3, 9) | 19.99 ps | 3.55 | 11.38 | 5.06 | 10.43 mV |
| ss, -40 C, bcs passives | (2, 3) | 28.44 ps | 5.76 | 14.96 | 7.73 | 11.49 mV |

The plan's aim of 24 ps at ss is met; the row holds at every crossing run, by 1.56 ps at its
worst, ss at -40 C with bcs passives.
