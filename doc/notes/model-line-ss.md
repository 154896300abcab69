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

**Fix.** None yet: model_agreement fails at ss until the model holds coarse code 1 within 4 ps.
