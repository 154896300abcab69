# 6. Spread under mismatch

The row spread_mismatch holds the sigma of the 90 degree error over 24 mismatch samples at tt,
500 MHz, before trim, to 6.667 ps (3 sigma at most 20 ps). `benches/spread.py` measures one
sample a run, as signoff runs it.

## 6.1 Method

Each sample is one deck: the pad source of ametap/loopbench.py, the receiver, the four master
units in a line with their wires, the detector on the receiver's PD.ck driver and on U4, the
slave unit on its driver into the clk90 buffer, the clk0 buffer on its driver, each buffer into
eight flip-flop clock pins with a copy of the retimer's clock input on its tap, and the divider,
wired as in blocks/ametap_analog.sp. Every block is its own instance, so the kit draws each its
own mismatch, and every figure of the sample comes from those draws: a sample's runs keep the
same instances in the same order and differ only in their sources. The units are cut behind
coarse element c + 2 of the dither's coarse code c; nothing behind element c + 1 moves at
these codes (6.3).

Each source edge carries one code on every unit, the units stepping one fine code at a time,
each in the quiet time between its output's fall and its next input edge. With D(k) the master
sum of code k (U4's rising edge at PD.d less the receiver's PD.ck driver edge of the same source
edge) and s0 the detector's balance skew t(d) - t(ck) at its pins (up = 1 below it, as
benches/pd.py), the sample locks where D(x) = T + s0, x interpolated between adjacent fine codes
of one coarse code. Each edge is also a detector test: the run pauses after each decision and
places the next source edge so that the next test's skew lands where a bisection wants it, and
s0 is the middle of the highest skew read early and the lowest read late (a bracket of 3 ps at
most; about a quarter of it reaches the 90 degree edge). The 90 degree error is clk90 - clk0 - T/4 at
the same source edge, interpolated at x.

One run measures a sample (6.7). It takes the dither of the edge model's lock from reset at
500 MHz on the fitted table (ametap.model.lock_search on tests/cases/model_table_tt.csv and
model_params_tt.json) and one fine code either side of it, and walks from the code above the
dither down to the code below it and back up to the dither's upper code: six measured edges
and seven detector tests. A test reads U4 at the code of its own edge, and the detector's
balance moves with that code (-0.31 ps a fine code at tt, the pd bench's fit in
model_params_tt.json), so the walk ends on the dither's codes, where the last tests, which set
the bracket, fall. Where that run's codes leave the balance outside them, another run takes the
fine codes around the point the model places it at, across the handover to the next coarse code
where the fine range ends; never a clamp. Where its detector bracket is still wider than 3 ps, a
short run at the bracket's codes follows. Neither happened in the 26 samples of 6.7. The bench
fails a sample on a missing, extra or garbled edge, an undecided detector, a code switch within
100 ps of an edge, or a balance not bracketed.

## 6.2 Figures

The table below gives each sample's figures in ps: the lock point x, the master sum there, the
detector's balance, the slave unit's delay, the clk90 buffer less the clk0 buffer, the
receiver's US driver less its clk0 driver, the spread of U2 to U4 at the lower bracket code,
and the 90 degree error before trim. Run: `python3 benches/spread.py --samples 24` (seeds 1 to
24 and the nominal, three at a time), commit 3cf61e5, 2026-12-22, tt 27 C 1.2 V, schematic with
ametap_fine extracted (C only), folders build/runs/tt/spread_seed1 to spread_seed24. The model
table in the tree was the refit with the extracted fine stage (its first line: "schematic with
ametap_fine extracted, run of 2026-12-22 in build/runs/tt/fit"), whose dither is (4, 8) and
(4, 9). The nominal's driver pair is not in the run's summary.

| sample | x (c, t) | master sum | s0 | slave | buffer pair | driver pair | U2..U4 spread | phase90 |
|---|---|---|---|---|---|---|---|---|
| nominal | (4, 8.891) | 2000.67 | +0.67 | 500.43 | -0.43 | | 0.36 | -0.016 |
| 1 | (4, 8.072) | 1999.12 | -0.88 | 497.34 | -0.77 | +0.61 | 9.49 | -2.817 |
| 2 | (4, 9.595) | 2002.70 | +2.70 | 502.27 | -1.33 | +1.80 | 0.38 | +2.738 |
| 3 | (4, 9.109) | 2000.55 | +0.55 | 500.10 | +4.96 | -4.21 | 6.68 | +0.853 |
| 4 | (4, 8.707) | 1997.32 | -2.68 | 502.20 | -1.10 | -0.51 | 7.96 | +0.593 |
| 5 | (4, 8.919) | 2000.14 | +0.14 | 500.96 | +0.27 | +1.36 | 1.62 | +2.587 |
| 6 | (4, 8.805) | 1999.20 | -0.80 | 498.93 | -0.72 | +0.41 | 10.12 | -1.378 |
| 7 | (4, 8.904) | 1998.93 | -1.07 | 493.56 | +0.33 | -1.32 | 2.94 | -7.427 |
| 8 | (4, 9.028) | 2002.36 | +2.36 | 495.53 | -0.92 | +1.05 | 5.25 | -4.346 |
| 9 | (4, 8.660) | 2000.50 | +0.50 | 501.78 | -1.76 | -0.89 | 7.29 | -0.871 |
| 10 | (4, 8.448) | 1999.17 | -0.83 | 495.59 | -0.69 | +3.34 | 4.80 | -1.765 |
| 11 | (4, 8.567) | 2001.18 | +1.18 | 500.67 | -2.79 | +1.24 | 8.61 | -0.890 |
| 12 | (4, 9.110) | 2001.02 | +1.02 | 503.82 | -4.28 | -0.88 | 12.86 | -1.350 |
| 13 | (4, 8.366) | 2002.18 | +2.18 | 488.89 | -0.68 | +0.68 | 3.84 | -11.115 |
| 14 | (4, 8.883) | 2002.03 | +2.03 | 505.28 | -3.13 | +0.29 | 5.16 | +2.440 |
| 15 | (4, 8.461) | 2002.11 | +2.11 | 499.64 | -0.40 | +1.72 | 12.21 | +0.947 |
| 16 | (4, 9.288) | 2002.03 | +2.03 | 500.63 | -9.12 | -2.25 | 6.86 | -10.729 |
| 17 | (4, 8.792) | 2002.47 | +2.47 | 506.18 | -4.06 | +1.27 | 5.85 | +3.383 |
| 18 | (4, 8.972) | 2002.47 | +2.47 | 499.42 | +2.43 | -2.37 | 4.42 | -0.512 |
| 19 | (4, 8.969) | 1996.49 | -3.51 | 494.62 | -4.43 | -0.48 | 11.47 | -10.288 |
| 20 | (4, 8.793) | 2001.73 | +1.73 | 495.06 | +2.84 | -0.14 | 3.32 | -2.243 |
| 21 | (4, 8.965) | 2000.11 | +0.11 | 504.20 | -8.56 | +0.85 | 4.38 | -3.511 |
| 22 | (4, 8.904) | 2001.80 | +1.80 | 502.16 | -2.19 | +0.20 | 17.35 | +0.165 |
| 23 | (4, 8.499) | 2002.61 | +2.60 | 500.72 | -0.05 | +0.37 | 6.54 | +1.038 |
| 24 | (4, 9.156) | 1999.85 | -0.15 | 499.22 | +0.58 | +4.59 | 7.64 | +4.392 |

The table below gives the row's figures over the 24 samples, against the specification, with
the run of commit 4a93aea beside it (the same view, the committed schematic-fit table, whose
dither (5, 0) and (5, 1) lies above the balance for 22 of its samples).

| figure | commit 3cf61e5 | commit 4a93aea | limit |
|---|---|---|---|
| phase90 mean | -1.671 ps | -1.253 ps | |
| phase90 sigma (the row) | 4.371 ps | 5.615 ps | at most 6.667 ps: met |
| phase90 3 sigma | 13.11 ps | 16.85 ps | at most 20 ps: met |
| worst sample | -11.12 ps (seed 13) | -16.54 ps (seed 20) | |
| slave delay sigma | 4.07 ps | 4.96 ps | |
| buffer pair sigma | 3.15 ps | 3.97 ps | |
| driver pair sigma | 1.83 ps | 1.81 ps | |
| master sum at lock, sigma | 1.72 ps | 2.53 ps | |
| samples distinct, at the nominal | 24 of 24, 0 | 24 of 24, 0 | |
| runs a sample | 1 (8), 2 (16) | 2 (20), 3 (4) | |
| CPU minutes a sample, mean and worst | 1.08, 1.57 | 1.44, 2.17 | |

The slave unit and the buffer pair carry most of the spread; the master line's and the
detector's errors reach the edge through about a quarter of their size (the slave moves 6 to 7
ps a fine code, the line 26). The two runs draw different samples from the same seeds: the cut
follows the dither's coarse code (behind element 6 for the (4, 8) dither, 7 for (5, 0)), so the
instance list, and with it every draw, differs. The CPU minutes are with other simulations
sharing the machine; a sample of one run took 0.62 to 0.81.

## 6.3 Checks

The table below gives the checks that the draws are the sample's own and that the cut units
stand for whole ones.

| check | run | result |
|---|---|---|
| units of one sample differ | the run of 6.2 | U2 to U4 at one code spread 0.38 to 17.35 ps (median 6.6) in the samples; the nominal's 0.36 ps is the edge-to-edge noise below, and seed 2's three units fell that close by chance |
| the runs of a sample share its draws | seed 2, code (5, 1) in two runs, first version of the bench (schematic) | master sum 1995.6 and 1996.0 ps in one run, 1996.2 and 1996.9 in the other; U1 493.3 to 493.9 in both |
| the same, under signoff | `signoff sim` of 6.4 | a code measured in two runs of one sample: mean master sums within 0.023 ps |
| cut units against whole units | `--nominal` and `--nominal --whole`, commit 0701628, extracted fine | master sums within 0.04 ps at (4, 8) to (4, 10), phase90 +0.522 against +0.541 ps; 1.24 against 2.05 CPU minutes |
| the same code, edge to edge | every sample | master sum within 1.5 ps, 90 degree edge within 0.5 ps (the 10 ps step, doc/notes/unit-bench-time-step.md) |
| the detector's balance, run to run | the nominal at commits 4a93aea and 3cf61e5 | +3.73 and +0.67 ps: single tests scatter by about 1.5 ps about the balance, which moves phase90 by about 0.4 ps |

By hand, spice.header(mismatch=True) loads the kit's MOS mismatch section alone, while signoff's
header also loads the resistor and capacitor mismatch sections; the draws of one seed therefore
differ between the two, and the statistics are comparable, not the samples.

## 6.4 Under signoff

`signoff sim signoff/ametap.toml spread --corner tt --samples 3 -j 3` (bench commit 3cf61e5, the
same tree and table as 6.2, 2026-12-22) ran the bench once a sample with signoff's header and
cells, the fine stage extracted, and printed:

```
spread tt mismatch: phase90_ps=-2.644..4.927(sigma 4.35), master_sum_ps=1998.2..2001.8(sigma 1.81),
  offset_ps=-1.822..1.769(sigma 1.81), slave_ps=497.61..500.42(sigma 1.42),
  buffer_pair_ps=-1.77..3.567(sigma 2.75), driver_pair_ps=-0.01..0.946(sigma 0.486), lock_c=4,
  lock_t=8.037..9.174(sigma 0.605), rerun_ps=0..0.023(sigma 0.0133), cpu_minutes=0.72..1.19
row spread_mismatch, met on the schematic: 4.34963 ps (at most 6.667) at tt, sigma of 3 samples
```

The run's notes (operating point, first edge, switch windows, a run across a view change) are in
doc/notes/spread-bench-start.md.

## 6.5 In CI

The CI run on a clean clone of commit 840cbbd (`bash .ci/run`, 2026-12-22, schematic with
ametap_fine extracted) ran the bench on signoff's own 24 samples, whose draws differ from seeds 1
to 24 by hand. It missed the row: the table below gives its figures beside the hand run of 6.2.

| figure | CI, signoff's samples | by hand, seeds 1 to 24 | limit |
|---|---|---|---|
| phase90 mean | -1.16 ps | -1.67 ps | |
| phase90 sigma (the row) | 7.20 ps | 4.37 ps | at most 6.667 ps |
| phase90 3 sigma | 21.6 ps | 13.1 ps | at most 20 ps |
| worst sample | +13.12 ps | -11.12 ps | |
| slave delay sigma | 4.55 ps | 4.07 ps | |
| buffer pair sigma | 5.51 ps | 3.15 ps | |
| CPU minutes, mean and worst | 1.05, 1.55 | 1.08, 1.57 | |

Three sets of 24 samples gave sigmas of 4.37, 5.62 and 7.20 ps, so the row sits at its limit
with no margin: the sigma of a 24-sample sigma is about 15 %. The slave unit and the buffer pair
carry it, against the architecture's 4.5 and 1.5 ps. The row stands in signoff/pending until
the unit and the buffers are sized for it.

## 6.6 Buffer stage 2 widened

The buffer pair's sigma of 5.5 ps in CI came mostly from the second stage of each buffer, an
inverter of 0.8u and 0.5u kept light because its input, the tap, also clocks the retimer. Three
times that width (2.4u in two fingers, 1.5u) gave the figures below on the same 24 samples of
signoff (`signoff sim signoff/ametap.toml spread --corner tt -j 2` in a scratch copy of commit
faa3f2c, 2026-12-22, schematic with ametap_fine extracted; the instance list is unchanged, so
the draws are those of CI), and the change was kept.

| figure | stage 2 at 0.8u/0.5u (CI of 840cbbd) | stage 2 at 2.4u/1.5u | limit |
|---|---|---|---|
| phase90 sigma (the row) | 7.20 ps | 5.37 ps | at most 6.667 ps |
| buffer pair sigma | 5.51 ps | 3.48 ps | |
| slave delay sigma | 4.55 ps | 4.49 ps | |

The heavier tap slows the retimer's clock: its word now settles 324.1 ps after the slave's edge
at ss against 304 ps (`benches/retime.py --corner ss`), and the slave code-step sweep at ss still
keeps the rising edge within 0.85 ps while a falling edge moves by 99.8 ps
(`benches/retime_sweep.py --corner ss --short`), the listed misses retime_settle_ss and
retime_sweep, of that time; both have since been met by the split capture
(doc/notes/retime-sweep.md). The duty cycle at 600 MHz stays within 50.3 to 50.6 % nominal at tt, ss and ff,
and the planted third-stage fault still drops it to 44.5 % at ff.

## 6.7 One run a sample

The design review's G8 counts 14 of 24 samples run twice in CI; on signoff's own draws, by hand
with the bench of commit 0fd9d7a, 17 of 24 ran twice (the second table below). Seed 1 and the
nominal, by hand on that commit's content, ran twice as well: the first run's five tests left
the detector's bracket 3.6 and 3.2 ps wide, because the second test landed 11 to 12 ps from
where it was placed, and the nominal's lock lay at (4, 6.10), at the dither's lower code, so a
sample's lock fell below the dither's two codes about one time in three
(doc/notes/spread-one-run.md). Now the run holds one more code each side of the dither and
places seven tests. The table below gives
the figures by hand (`python3 benches/spread.py --corner tt --seed 1` and `--nominal`, schematic
with ametap_fine extracted, 2026-12-24), before on commit 0fd9d7a and after on this change.

| figure | seed 1 before | seed 1 after | nominal before | nominal after |
|---|---|---|---|---|
| runs, detector tests | 2, 8 | 1, 7 | 2, 8 | 1, 7 |
| simulated time | 22.2 ns | 17.2 ns | 22.2 ns | 17.2 ns |
| CPU minutes | 1.45 | 1.17 | 1.31 | 1.19 |
| lock point x | (4, 6.079) | (4, 6.072) | (4, 6.100) | (4, 6.105) |
| detector balance s0, bracket | -0.203, 0.545 ps | -0.668, 0.150 ps | +1.122, 0.544 ps | +0.822, 1.217 ps |
| master sum at x | 1999.80 ps | 1999.33 ps | 2001.12 ps | 2000.82 ps |
| slave | 502.10 ps | 502.13 ps | 500.77 ps | 500.62 ps |
| phase90 | -0.049 ps | +0.001 ps | +0.025 ps | -0.114 ps |

Under sign-off, `signoff sim signoff/ametap.toml spread --corner tt -j 1` (2026-12-24, schematic
with ametap_fine extracted, signoff's own 24 samples, the draws of CI), one sample at a time, ran
the bench of commit 0fd9d7a in a scratch copy and this change in the tree. The table below gives
the row and the runs.

| figure | 0fd9d7a | this change |
|---|---|---|
| phase90 sigma (the row, at most 6.667 ps) | 5.448 ps | 5.478 ps |
| samples run twice | 17 of 24 | none |
| CPU minutes, all 24 | 31.69 | 23.98 |
| CPU minutes a sample, mean and worst | 1.32, 1.81 | 1.00, 1.12 |
| lock points x | (4, 5.15) to (4, 6.59) | (4, 5.21) to (4, 6.58), mean 6.07, sigma 0.31 code |
| detector bracket, widest | 2.82 ps | 1.88 ps |

The 0fd9d7a run gave the CI run of f8a689b's sigma to the last digit (5.4482 ps). Sample by
sample, phase90 moved by -0.11 ps on average (sd 0.15, at most 0.35 ps), the slave's delay at the
lock point by as much, the lock point by 0.06 code at most and the detector's balance by 1.4 ps at
most (its tests scatter by about 1.5 ps, 6.3). The held codes (4, 5) to (4, 8) kept 0.21 to 1.42
codes to spare; the lowest lock sits 2.8 sigmas below the mean. A lock below the held codes
would take the second run of 6.1, not a failure; one code more each side would cost every sample
an edge (about 12 %).

A walk upwards over six codes, each once, two either side of the dither (seed 1 and the
nominal, by hand the same day), also ran once, in 17.1 ns, but its last tests read U4 two and
three codes above the lock: seed 1's balance came out 1.3 ps below the before run's and its
phase90 0.30 ps lower, the size of the balance's slope over those codes.
