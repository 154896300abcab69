# fault: U4's fine word tied low in the analog top

**Run.** tests/faults/u4_fine_word_low.patch (a deliberate test bug) applied to a copy of the
project; there `benches/loop.py --corner tt` (schematic, run of 2026-12-22). The fit, settling and
reference runs were simulated on the copy; their comparison was read back from the same folders
(`--reread`) after the model's turning-code fix (doc/notes/loop-turn-code.md).

| figure | clean (same day, tt) | with the fault | row |
|---|---|---|---|
| master phase at start (4, 8) | -56.6 ps | -104.0 ps | |
| master phase at (4, 10) / (4, 11) | -5.4 / +20.4 ps | -64.9 / -45.2 ps | |
| sign at the upper dither code | 1 | 0 (the line is 45 ps early, up reads 0) | |
| master within 4 LSB of one period | 1 | 0 | |
| settling and reference runs agree | 1 (12.4 / 7.5 ps) | 0 (12.4 / -55.1 ps) | |
| loop.locked | 1 | **0** | lock_tt, lock_corners fail |
| loop.model_error_pct | 1.9 | **33.4** | model_agreement fails |

The settling run, with behavioural units fitted to ametap_unit alone, is the same in both: the
fault sits in the analog top, which only the reference run simulates, so the two runs disagree
and the reference run's own phase and sign checks fail. Static error and power barely move (the
slave unit is not touched).

**Run on the current loop bench.** The same patch on a clean copy of commit c649884 (logic
59e5992), there `signoff sim signoff/ametap.toml loop --corner tt`, 2026-12-23, schematic with
ametap_fine extracted. This is the fault's row bench by hand, not `signoff run --release`: the
release run of 8c40258 was stopped before its faults for lack of time. The settling run, which
does not hold the top, settles at the model's pair (4, 8)/(4, 9) as on the clean design. On
transistors the master line runs 50 ps short: (4, 8) at -73.9 ps, (4, 9) at -53.3 and (4, 10) at
-32.6, every reading early. The bench moves the pair up one step, holds (4, 10) in a second run,
finds it early too, and fails the signs; the two runs' lines part by 54 ps.

| figure | clean (CI of c649884, tt) | with the fault | row |
|---|---|---|---|
| loop.locked | 1 | **0** | lock_tt, lock_corners missed |
| loop.model_error_pct | 2.3 | **34.7** (60.4 against 81.4 ps removed) | model_agreement missed |
| loop.static_error_ps | 2.93 | 3.92 | met |

So the fault moves a row of the model, model_agreement, on the current bench.

**Release run.** `signoff run signoff/ametap.toml --release` on a clean clone of 9b1e06e
(2026-12-23, this machine, 48.3 wall minutes and 160.2 CPU core-minutes for the configuration with
its four faults) caught the fault: lock_tt went from pass to fail (locked 0, model_agreement
34.7 %). The loop bench's settling run changed after that commit (doc/notes/loop-settle-ff.md);
the release run of bf7a734, on the changed bench (58.5 wall minutes, 208.6 CPU core-minutes with
the four faults), caught it alike: locked 0, model_agreement 34.7 %.

**On the current bench.** The loop bench now decides at the detector balance it measures on
transistors and takes its turn from the transistors' readings. `benches/loop.py --corner tt` on a
patched copy of 34c4cc3 (by hand, 2026-12-25, 18.6 CPU minutes) settled as on the design (locked
at 42.2 cycles, dither (4, 6)/(4, 7)), then stopped with exit 1: "no held code along the walk
reads late: [(4, 4), (4, 5), (4, 6), (4, 7), (4, 8)]". The short U4 keeps the transistors' line
under one period at every held code, so no lock figure is printed and lock_tt fails for want of
it. Whether signoff's release run counts a bench that stops this way as a catch was not run; a
bench that printed locked = 0 there would leave no doubt.

**Cost.** The fault reruns the loop bench at tt, about 16 CPU minutes (15.9 for the design by hand
on 34c4cc3), so signoff/ametap.toml runs it only with --release (pending: fault_circuit_ci).
