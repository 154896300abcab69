# Loop bench: the settling run decided at the model's balance, and lock asked for its pair

**Failure.** Two findings of the design review. G7: the settling run's detector decided at the
model's fitted balance. A model whose detector offset sat 10 ps early moved the model's pair at
tt and ff, and lock and model_agreement (about 2 %) still passed. H4: lock asked the settling
run's pair to be the model's or its twin. At tt the transistors' (4, 6) lies 5.9 ps of line
below one period (the runs below), so a correct design whose model table is 1.5 ps a unit off
would fail lock.

**Cause.** The settling run's rising PD.d edges carried the detector's balance on the output
stage's edge less the fitted balance at the model's lower code,
`offset_ps + offset_slope_ps (t - 8)`. The run therefore decided where the model did, and its turn
was the model's by construction. The loop side of model_agreement was the settling run's turn,
so the comparison set the model against itself.

**Fix.** `benches/loop.py`, `ametap/loopbench.py`, `ametap/loopcheck.py`.
- The bench searches the detector's balance on transistors twice. PD.ck comes from the loaded
  receiver's driver each time; PD.d comes either from a receiver, a whole unit at the model's
  lower code and U4's 4 fF wire, or from the output stage (the pd bench's loop deck, six
  bisection steps of 0.25 ps). The settling run's rising PD.d edges carry the second balance
  less the first, so the run decides at the balance measured on a unit's edge. The fitted
  balance is printed beside it and used for nothing.
- The transistors' turn is the first held code along the settling run's walk that the
  reference run reads late. Its phase comes from the reference run. Its cycles run to the
  settling run's first step off that code.
- The model is accepted only where its line phase, line(c) - T, lies within 4 ps of the
  transistors' at every held code; otherwise model_error_pct is withheld and the row fails.
- Lock keeps its other conditions: the edge count, the start read early and the turn late, the
  master within 4 LSB of a period, the two runs agreeing at the settling run's codes. The
  settled pair is printed beside the model's and not judged.
- The bench records its two runs' facts in correction.json, and `loopcheck.judge`, the bench's
  own verdict code, replays them in tests/test_loopcheck.py on tests/cases/loop_correction_tt.json.

**Runs.** Both by hand with `benches/loop.py --corner tt` on the content of commit 9c2e6c5, run on
2026-12-24, schematic with ametap_fine extracted. The second ran on a copy with
tests/faults/model_offset_tt.patch applied, which sets the committed tt model's detector offset
to -9.6715 ps against the fitted 0.3285.

| figure | clean | model offset 10 ps early |
|---|---|---|
| model from reset: pair, start | (4, 6)/(4, 7), (4, 4) | (4, 5)/(4, 6), (4, 3) |
| balance at the model's lower code, measured / fitted | +0.63 / +0.96 ps at (4, 6) | +1.06 / -8.73 ps at (4, 5) |
| settling run's dither | (4, 6)/(4, 7) | (4, 6)/(4, 7) |
| transistors: (4, 6), (4, 7) | -5.91 ps early, +22.11 ps late | -5.91 ps early, +22.10 ps late |
| model's line against the transistors', worst held code | +2.20 ps at (4, 7) | +2.21 ps at (4, 7) |
| turn: model, transistors | (4, 7), (4, 7) | (4, 6), (4, 7) |
| phase removed: model, transistors | 85.5, 83.8 ps | 85.0, 111.0 ps |
| cycles: model, transistors | 13, 13 | 13, 16 |
| loop.locked | 1 | 1 |
| static error, power | 2.84 ps, 1.32 mW | 2.84 ps, 1.32 mW |
| loop.model_error_pct | 1.98 % | **23.4 %** (model_agreement fails) |
| CPU minutes | 15.7 | 15.7 |

With the fault the settling run no longer follows the model: it settles at the transistors'
pair, and the model's one-code-early turn fails model_agreement.

**Replays of the recorded tt run** (tests/test_loopcheck.py: the model run from the record's start
(4, 4), then `loopcheck.judge`):
- The committed model agrees (1.98 %). With its offset 10 ps early it turns at (4, 6) and misses
  by 33.2 %. The record's start is (4, 4), not the faulty model's own (4, 3).
- With the edge model's detector 20 ps late (the former model fault) the model turns at (4, 7)
  from (4, 4), as the transistors do (1.98 %). At tt that fault changes nothing the bench
  compares.
- With the table shifted 1.5 ps a unit either way, lock stands. The model's line then lies +6.55
  to +8.20 ps or -5.45 to -3.80 ps from the transistors' at the held codes, past 4 ps, so the
  model is not accepted (a listed miss in the tests). With the table shifted 1.5 ps of line
  (0.375 ps a unit) either way it is accepted, at 1.98 %.

**The other corners** (`benches/loop.py` by hand, schematic with ametap_fine extracted,
2026-12-24): ff on the content of 107804b, ss on the merge db4254a (its start across the
handover, G6).

| figure | ff | ss |
|---|---|---|
| balance at the model's lower code, measured / fitted | +0.29 / +0.46 ps at (7, 7) | +4.03 / +3.87 ps at (2, 1) |
| start, settled pair (the transistors' too) | (7, 5), (7, 7)/(7, 8) | (1, 8), (1, 10)/(1, 11), twin of the model's (2, 1)/(2, 2) |
| model's line against the transistors', held codes | +1.94 to +2.57 ps | +4.39 to +8.63 ps |
| turn, model and transistors | (7, 8), (7, 8) | (1, 11), (1, 11) |
| phase and cycles apart | 0.7 %, 0 % | 3.6 %, 0 % |
| loop.locked, static error, power | 1, 1.61 ps, 1.80 mW | 1, -2.30 ps, 0.96 mW |
| loop.model_error_pct | 0.72 % | withheld: the model is not accepted (note "Model: the line at ss on coarse code 1") |
| CPU minutes | 17.5 | 14.4 |
