# Loop bench: the lock point is the logic's own, and the transistors name the pair

**Failure.** Three of the loop bench's figures rested on its own choices rather than on the
circuit (CI of commit 4e9a878, schematic with ametap_fine extracted, 2026-12-23).
- At ff the model from reset dithers at (8, 1)/(8, 2). The bench's start, two fine codes short
  of (8, 1), fell off the fine range, so it moved to the coarse code below, (7, 9), and the
  settling run locked at (7, 11)/(7, 12). Nothing compared that pair with the model's.
- At tt the transistors read (4, 8) early and (4, 9) late on every reading (-23.3 and +3.7 ps),
  but the settling run dithered at (4, 9)/(4, 10). A reading within 4 ps of balance was not
  judged, so (4, 9) passed as the lower code and the static error was taken there.
- The static error weighed two codes only, by their mean dwell, and printed its magnitude.

**Fix.** `benches/loop.py` and `ametap/loopcheck.py`.
- The settling run starts two fine codes short of the model's lower code on its own coarse
  code, or from reset where that code's fine code is under 2. It fails unless it settles at the
  model's pair or its handover twin, the pair on the next coarse code whose middle lies within
  half the model pair's step of the model pair's middle.
- The reference run holds the start, every code the dither visits and the correction's turn.
  At each, the majority of the detector's readings decides the side, with no band and a tie
  deciding nothing. Where both dither codes read on one side, a second run holds the neighbour
  beyond them and the pair moves by one step of the logic. Every held code must then read on its
  side of that pair.
- The static error is the mean over every visited code, each weighted by its share of the
  dither's divided cycles and moved to the transistors' pair, printed with its sign. The power is
  taken at the pair.

**A second failure on the way.** With those rules (commit 5e94d43, logic of 6d2b728, by hand on
2026-12-23) the settling run at ss turned one code later than the model, at (2, 4) after 172.2 ps
against (2, 3) after 130.1 ps, and model_agreement read 24.4 %; at tt it visited (4, 10) a third
of the time. Read edge by edge, the settling run's detector at ss took PD.d at +5.5 to +6.9 ps as
early and at +7.2 ps and later as late: a balance near +7 ps, where a unit's own edge gives +4.9 ps
(doc/notes/model-detector-loop-edges.md). The settling run's PD.d comes from a ramp into the
unit's output inverter, matched to a unit's 20-80 % time but not to its shape near the latch's
threshold, and the d_cosim lag (up to 4 ps an edge) then decided codes that lay within 1 ps of
that wrong balance.

**Fix.** Each loop bench run measures the detector's balance on the stage's own edge (the pd
bench's loop deck with the stage as its d path) and takes from it the fitted balance on a unit's
edge at the model's lower code; the difference (+2.1 ps at ss, +1.2 at tt, +0.8 at ff in the
runs of commit 6c0a6cf) delays the settling run's rising PD.d edges. The line the bench compares
with the transistors is the table's, without it. With it the settling run turned where the model
did at every corner, and model_agreement read 1.1 % at ss, 2.3 % at tt and 1.5 % at ff.
