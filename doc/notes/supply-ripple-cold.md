# Supply ripple at the slow corner's cold end: 34.1 ps against 30

**Failure.** `python3 benches/ripple.py --corner ss --temp -40` (ss transistors, rppd and
cap_cmim wcs, 1.14 V, -40 C, schematic with ametap_fine extracted, 500 MHz, 20 mV pk-pk at
10 MHz on the pin; by hand on 4e1dd19, 2026-12-25) moved clk90's rising edge 34.14 ps pk-pk
against the row's 30: receiver 6.80, slave unit 18.17, clk90 buffer 9.18 ps, with the slave at
(2, 4), the code whose delay is nearest T/4 there. The row ran only at the three sign-off
corners, where ss is at 125 C (27.15 ps). Of the twelve crossings of 1.14 and 1.26 V with -40
and 125 C on tt, ss and ff transistors, tt at -40 C and 1.14 V came next, 27.29 ps (doc/crossings.md
8.6).

**Cause.** Cold and at the low supply the slow transistors have the least gate overdrive of the
range, so each pull-up edge moves most for a mV of supply (2.44 ps of path a mV of vdda ripple,
against 1.92 at ss 125 C), while the filter passed 0.666 of the ripple at 10 MHz. Resizing the
path cannot take it out (design review E1: the slave unit is held at T/4); the filter can, within
its budgets: |H(10 MHz)| <= 0.75 at ss, the top's drop <= 40 mV at ff 600 MHz, the nmos bank
<= 0.06 mm2 of gate.

**Attempts.** `benches/ripple.py` at ss, 1.14 V, -40 C in scratch copies, 2026-12-25, schematic
with ametap_fine extracted, on the model's drop of the committed tables (21.9 mV at 500 MHz).

| attempt | filter | \|H(10 MHz)\| | clk90 pk-pk | receiver / unit / buffer |
|---|---|---|---|---|
| as built | rppd l = 1.5 um, 580 nmos | 0.666 | 34.14 ps | 6.80 / 18.17 / 9.18 ps |
| 1 | and 92 cap_cmim of 25 x 25 um over the bank | 0.619 | 32.12 ps | 6.41 / 17.04 / 8.67 ps |
| 2 | rppd l = 1.66 um, 599 nmos, 95 cap_cmim | 0.573 | 30.05 ps | 6.01 / 15.90 / 8.15 ps |
| 3 | rppd l = 1.70 um, 599 nmos, 115 cap_cmim | about 0.56 | 29.29 ps | 5.87 / 15.49 / 7.94 ps |

Two probes on attempt 2's filter were not kept: the clk90 buffer's stage 2 and 4 pmos at 3.2 and
20 um (29.47 ps) speed its rising edge against its falling one, which the buffer's duty balance
sets (doc/notes/obuf-duty.md); the receiver's US driver pmos at 3 um (29.35 ps) leaves it unlike
the clk0 driver that clk90 - clk0 cancels against.

**Fix.** Attempt 3 with rppd at l = 1.69 um: 23.1 ohm at ff, 39.53 mV of drop at ff 600 MHz in the
model (ametap/fit.py), 35.66 mV measured on the top (benches/filt.py --drop); 599 nmos, 0.0599 mm2
of gate; 115 cap_cmim of 25 x 25 um, 0.072 mm2 of MIM over the bank, inside the footprint that its
fingers' sources and drains give it. 838.7 pF and 27.78 ohm at ss, |H(10 MHz)| 0.564. The model's
tables and drop were fitted again at the three corners (`ametap/fit.py --corner C --cases`).
On that content, by hand, 2026-12-25: 29.54 ps at ss -40 C (slave at (2, 3) on the new drop),
0.46 ps inside the row; 23.46 ps at ss 125 C, under the plan's aim of 24; every crossing's figure
is in doc/crossings.md 8.6.

**Margin.** The row now holds by 1.6 % at its worst crossing. The filter is at all three of its
budgets, so more margin needs the path itself (the two probes above) or a larger budget.

**What else moved.** The larger drop (24.3 mV at ss 500 MHz against 21.9, 39.5 mV at ff 600 MHz)
moved the committed tables by up to 1.8 ps a unit at tt and 3.3 ps at ff at the pin. On them, by
hand: the loop locks at every corner (model_error 4.16 % tt, 1.30 % ff; at ss the model's line
is +3.71, +6.18 and +7.51 ps off at the held codes, against +7.21 worst before, and the row stays
listed); the logic bench misses 32 of 226 cases against 31. The loop bench's new tt record has the
transistors read (4, 5) at -25.6 ps of line and (4, 6) at +2.6 ps, so a model whose detector
balances 10 to 20 ps early still turns at (4, 6): the agreement check no longer sees the planted
-10 ps fault at tt, nor a 20 ps one at ss and ff (10 ps late fails at 38.8 %). Those cases are
listed (signoff/pending).
