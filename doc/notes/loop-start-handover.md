# loop: no preset where the model's lower dither code has t < 2

**Symptom.** `make loop CORNER=ss`, the specification's own command, could not start (design
review G6). At ss the edge model from reset dithers at (2, 1)/(2, 2); the whole-loop bench
(benches/loop_full.py) raised "starts from a preset only" after its 16-minute fit, and the
two-run bench (benches/loop.py) started from reset, with tracking from the search's flip code
instead of a preset's phase step.

**Cause.** The start was two fine codes short of the lower code on its own coarse code, which
does not exist below t = 2; the rule returned no preset there.

**Fix.** The start is two steps of the logic below the lower code, as rtl/ametap_ctrl.sv takes
them before K is measured: a fine step, and from (c, 0) the handover to (c - 1, t_dn), where t_dn
holds T_HAND = 8 from reset. (c, 1) gives (c - 1, 8) and (c, 0) gives (c - 1, 7); t >= 2 keeps
(c, t - 2). The preset must lie below the lower code in the table's delay, or the bench stops.
The period check keeps such a preset: its search flips at c + 1, which is c_init + 2. Both
benches and the model count tracking from the return to the preset from a higher coarse code
(ametap/loopcheck.py, settle_start, step_down, track_start).

**Model (committed ss table on vdda, 500 MHz, RTL inside the edge model).** From (1, 8), 106.6 ps
of line short of one period, the model keeps the preset, tracks up (1, 9), (1, 10), (1, 11) and
dithers at (1, 10)/(1, 11), the handover twin of (2, 1)/(2, 2), with lock at divided cycle 39
against 36 from reset. The tests in tests/test_loopcheck.py check the rule on a linear table
whose lower code has t = 1, on the committed tt table at the pin ((5, 0) gives (4, 7)) and on
the ss table.

**Transistors.** `make loop CORNER=ss` from a fresh clone of eaa94b9 (2026-12-24, schematic with
ametap_fine extracted, 126.5 wall minutes) kept the preset (1, 8), dithered at (1, 10)/(1, 11)
from divided cycle 30 and raised lock at 39, as the model did, with err90_ps -3.39 and
model_agreement_pct 14.7; it exited 0 (doc/loop-runtime.md, section 4.4).
