# Phase detector: resolve time above 300 ps at the slow corner

Block: ametap_pd (schematic). Bench: pd bench (benches/pd.py), corners tt, ss, ff.
Status: open. The limit (2 ps resolved within 300 ps) is met at tt and ff, not at ss; it is not
eased, and the pd bench exits non-zero at ss.

## What was seen

resolve_ps is the time from the later edge (pin, vdd/2) to up at 90 % (rising) or 10 %
(falling) of vdd, for d early and d late by 2 ps about the measured balance point, each after a
cycle of the opposite decision; up drives a kit flip-flop D pin and 10 fF of wire. Drivers are
unit-like inverters into 10 fF (pin edges 69 ps tt, 94 ps ss, 10-90 %).

| corner | resolve_ps | run |
|---|---|---|
| tt (1.20 V, 27 C) | 283.5 | pd bench, tt, schematic |
| ss (1.14 V, 125 C) | 431.7 | pd bench, ss, schematic |
| ff (1.26 V, -40 C) | 198.2 | pd bench, ff, schematic |

## Cause (node waveforms of the 2 ps case, `pd_dbg` runs)

- ~70 ps (tt) to ~110 ps (ss) from the pin edge to the switch gate: the unit-input-load inverter
  and the restoring inverter, on the slow pin edge.
- The two latch nodes fall together to ~0.6 V, where the cross-coupled nmos and pmos both sit
  near threshold. The switch above the cross-coupled nmos lets the middle node rise to ~0.45 V,
  so that nmos is almost off and regeneration rests on the pmos: the difference grows with a time
  constant of ~35 ps at tt and ~50-60 ps at ss. From the ~0.05 V a 2 ps head start leaves, this
  costs 120 ps (tt) to 180 ps (ss).
- ~60-80 ps through the hold stage and the output inverter into the flop pin and wire.

## Tried at ss on the 2 ps pair (`pd_var_*` runs, up settle to 90 % / 10 %)

| variant | ss settle (rise / fall) | result |
|---|---|---|
| final form | 433 / 433 ps | kept |
| regenerative core 2u -> 3u | wrong decision after the opposite history | history offset > 2 ps; rejected |
| lighter hold stage and output inverter | 463 / 483 ps | slower |
| up driven straight from a, b and an, bn (no output inverter) | 403 / 393 ps | small gain |
| switch below the cross-coupled nmos (classic StrongARM order), with that output | 382 / 382 ps | full bench: hysteresis 0.9 ps tt, 0.8 ps ss, and a runt on up in a repeated-decision cycle at ss (hold_ok 0); rejected |
| same, with pmos precharge of the middle nodes | 412 / 402 ps | small gain |
| switch below, middle nodes precharged, final hold stage and output inverter | 440 / 442 ps (switch 2u); 484 / 499 ps (switch 1u) | no gain |
| pmos-released dual latch fed straight from the unit-input-load inverter (no restoring inverter) | 433 / 403 ps; 423 / 393 ps (4u) | pmos regeneration is slower; no gain |

## Next steps (not run)

- A latch whose regeneration happens while the common mode is still high: limit the common-mode
  fall (a current-limited release) so the cross-coupled nmos regenerate with their gates near vdd.
- Move the 10 fF wire and the flop pin behind a larger output inverter, with a glitch-free hold.
- Ask the lead at which corners the 300 ps figure binds: the architecture's blocks table gives
  no corner for it, and the two-flop synchroniser gives the detector a whole clk_div period.
