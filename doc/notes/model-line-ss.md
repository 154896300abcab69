# Model: the line at ss on coarse code 1

**Symptom.** With the model accepted only within 4 ps of line of the transistors at every held
code, the loop bench at ss withholds model_error_pct, and model_agreement fails there. The
model's line lies +4.39, +6.97 and +8.63 ps from the transistors' at (1, 8), (1, 10) and (1, 11).
The turn and cycles agree (3.6 % and 0 %) (`benches/loop.py --corner ss` by hand on the merge
db4254a, schematic with ametap_fine extracted, 2026-12-24).

| code | model, line(c) - T | transistors, phi (reference run) | apart |
|---|---|---|---|
| (1, 8) | -106.63 ps | -111.02 ps | +4.39 ps |
| (1, 10) | -25.10 ps | -32.06 ps | +6.97 ps |
| (1, 11) | +14.44 ps | +5.81 ps | +8.63 ps |

At tt and ff the model lies +0.55 to +2.57 ps from the transistors at every held code (note
"Loop bench: the settling run decided at the model's balance, and lock asked for its pair").

**What is known of the cause.** The settling run now starts across the handover, at (1, 8), so
the held codes lie on coarse code 1. The committed ss table measures coarse code 8 alone at
every fine code and takes each other coarse code's fine steps from that shape, between its own
ends at t = 0 and 16. The gap grows by 4.2 ps from t = 8 to t = 11. The model's fine steps on
coarse code 1 are 1.3 to 1.7 ps of line wider than the transistors' (39.5 ps against 37.9 from
(1, 10) to (1, 11)). No unit bench has yet been run on coarse code 1's fine codes to confirm
this.

**Second attempt.** The committed tables were rewritten by the model bench's new fit, the unit's
table taken at the 500 MHz drop itself rather than blended between the pin and 35 mV below it,
and with every fine code measured at coarse codes 0, 8 and 15 again (ametap/model.py fine_rows).
The loop bench at ss on that content (34c4cc3, 2026-12-25) still withholds the figure:

| code | model, line(c) - T | transistors, phi (reference run) | apart |
|---|---|---|---|
| (1, 8) | -107.30 ps | -111.02 ps | +3.72 ps |
| (1, 10) | -26.09 ps | -32.06 ps | +5.97 ps |
| (1, 11) | +13.02 ps | +5.81 ps | +7.21 ps |

The gap shrank by about 0.7 ps at (1, 8) and 1.0 to 1.4 ps at the dither, so neither the drop's
bend nor the fine shape's interpolation from coarse code 8 carries most of it. Its growth with
the fine code (1.6 ps of line a fine step from t = 8 to t = 11) points at the fine steps on
coarse code 1 in the loop's own context, which the unit bench, with its neighbours cut behind
coarse element 1, does not reproduce there; that is not yet measured.

**Fix.** None yet: model_agreement fails at ss and stands in signoff/pending with both attempts.
