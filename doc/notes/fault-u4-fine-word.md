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

**Cost.** The fault reruns the loop bench at tt, about 30 CPU minutes, so signoff/ametap.toml runs
it only with --release (pending: fault_circuit_ci).
