# Loop bench at ff: the settling run's input lag, and the model's undecided band

**Failure.** At ff the settling run dithered at (8, 2)/(8, 3) where the model from reset dithers
at (8, 1)/(8, 2) and the transistors read (8, 1) early and (8, 2) late on every reading (-13.9
and +3.7 ps), so lock_corners read 0 there (signoff run --release of 9b1e06e, 2026-12-23, and
the CI run of c649884).

**Cause.** A receiver edge reaches the Verilog up to one analog step late after a rejected step
(doc/notes/loop-cosim-lag.md): 0 to 3.9 ps an edge with 4 ps steps, mean +1.77 ps, taken out of
the table as its mean. Edge by edge the PD.d edges still spread +-2 ps about the table's, and
(8, 2) lies about 1.4 ps past the detector's balance, so some of its readings came early and the
logic stepped up to (8, 3).

**Fix.** The settling run's Verilog (benches/cosim/settle_top.sv) puts each receiver edge back on
the earliest phase of its kind seen from 5 ns on, 10 ps later, before it enters U1; the source is
ideal and periodic and the receiver's supply ideal, so its edges are. The table takes the 10 ps
out. The lag left is the earliest edge's own: +0.20 ps mean, 0.75 ps worst at ff, +0.18 and
1.20 ps at tt (by hand, loop bench at ff and tt, 2026-12-23). The settling run then dithered at
(8, 1)/(8, 2) at ff, the model's pair, and at (4, 8)/(4, 9) at tt as before.

**A second failure on the way.** With the lag gone, model_agreement at ff read 50.9 %: the
settling run turned at (8, 2) after 34.9 ps, as the transistors read, while the model turned at
(8, 3) after 52.7 ps. The model's line at (8, 2) lies 0.38 ps past its balance, inside its 4 ps
band, where the model's detector decides by a seeded draw. That band was twice the pd bench's
resolve-test skew (2 ps), the skew at which the bench proves the decision's settling time, not
the span in which the detector decides nothing.

**Fix.** The model's band is now the span about the balance in which the pd bench's search with
the loop's edges saw no decision, after both histories (pd bench loop_band_ps): 0.52 ps at tt,
0.88 at ss, 0.49 at ff (ametap/fit.py --cases at each corner, 2026-12-23; the tables and offsets
came out unchanged). At ff the model then turned at (8, 2) after 35.0 ps in 10 cycles against
the transistors' 34.9 ps in 10 cycles: model_agreement 0.1 %; at tt 2.3 % as before (loop bench
runs above, read again with the new model).

**A third.** The model fault of signoff/ametap.toml (its detector 20 ps off) made the loop bench
stop with "the model from reset found no dither" at every corner in that release run, so
signoff saw no value and the fault caught nothing. A model whose settled codes all lie on one
side of its fitted balance now gives its lock code and the step above as its pair, and the
bench goes on to judge it. In the release run of bf7a734 the fault failed model_agreement at every
corner (89.4 % tt, 54.0 % ss, 192.1 % ff), and the clean design met it there at 2.3, 1.1 and 0.1 %
with lock_corners met.
