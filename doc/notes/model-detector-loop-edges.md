# Model: the detector's balance taken with the loop's own edges

**Failure.** On the loop bench's honest comparison, each side judged on its own turn, the model
corrected less than the transistors at ss. From the start (2, 0) the model turned at (2, 3)
after 130.1 ps and the transistors at (2, 4) after 172.2 ps, 24 % apart against 20 (loop bench,
ss, commit 4e9a878, schematic with ametap_fine extracted, 2026-12-23). At tt the settling run
visited (4, 8), (4, 9) and (4, 10) where the model dithered at (4, 8)/(4, 9).

**Cause.** The model's detector offset came from the pd bench, whose ck and d inputs are driven
by identical inverters from identical ramps, so its nominal balance is 0.0 ps at every corner.
In the loop the two inputs differ: PD.ck comes from the receiver's driver, whose pre-driver
copies the fine stage at t = 8, and PD.d from U4's fine stage and output inverter at U4's own fine
code. The fine stage is faster at low codes, so the balance moves with U4's code. With the
loop's own drivers (`benches/pd.py`, `loop_offset`, PD.ck from a loaded receiver, PD.d from a
receiver, a unit at the code and U4's 4 fF wire, by hand on 2026-12-23):

| corner | U4 at t = 0 | t = 3 | t = 8 | t = 16 |
|---|---|---|---|---|
| ss (c = 2) | +5.74 ps | +4.33 ps | +1.15 ps | -1.76 ps |
| tt (c = 4) | +3.64 ps | | +0.75 ps | -1.36 ps |
| ff (c = 8) | +2.95 ps | | | -1.20 ps |

At ss the transistors' (2, 3) lies +12.1 ps from one period (reference run), 7.8 ps past a
balance of +4.3 ps, where the model put it 7.6 ps past a balance of 0.

**Fix.** The detector's balance in the model follows U4's fine code,
s0(t4) = s0(8) + (ds0/dt)(t4 - 8), fitted from the two ends of the fine range with the loop's
own edges (`ametap/fit.py`, pd bench `--loop-edges`). Its deck holds the unit at (0, 0) and
(0, 16), cut behind coarse element 1 as the unit bench's neighbours are, which gives the same
balance as a whole unit at coarse code 4 within 0.05 ps at ss (+5.92 and -1.78 ps against +5.90
and -1.73) for 1.3 CPU minutes a deck instead of about 3. The straight line through the ends
misses the middle by 0.8 ps at ss and 0.4 ps at tt, a tenth of a fine step. The committed tables
and parameters were refitted at every corner.

The model's own turn did not move (ss still turns at (2, 3)): the codes there lie 3 ps or more
from its balance. What the fitted balance does settle is the settling run's stand-in for U4, a
ramp into the unit's output inverter, whose edge the detector reads about 2 ps later than a
unit's (doc/notes/loop-lock-point.md). Against the fitted balance at the model's lower code, that
bias is measured in every loop bench run and put into the settling run's rising PD.d edges.
