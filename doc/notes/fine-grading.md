# fine: uneven steps, long-L legs, and the grading that stays monotonic

**First failures (two-stage interpolator).** The earlier interpolator sized its strong legs from a
1/drive-linear target and clamped them at 0.15u: monotonic, but the last steps were 4 to 8 times
the first (36.7 ps against a mean of about 13 at tt). Lengthening the smallest legs instead
(l up to 0.56u) made the last two steps negative (-2.1, -5.0 ps at tt). Both legs had the input
device at the rail and the enable device at the output, so an enabled leg put its middle node
and the enable's channel on the output. A long-L leg carries little current and much charge, so
enabling it slowed the stage.

**Structure kept.** The increment is turned round: enable device at the rail, input device at
the output. A disabled leg's middle node is charged to its rail through the input device every
cycle and then floats there, so the output sees the same input-device drain whether the leg is
on or off, and enabling a leg only adds current. The weakening by length goes into the enable
device, whose gate sits on the static code line, not into the input device, whose gate would
load the coarse line's return NAND.

**Grading.** A first cut from D(t) = D0 / (1 + b t) and the leg currents of sizing/leg_lv.csv
(tt) gave equal steps within 25 % at once. The kept sizes come from a scratch loop (kept in
build/, not in the repository): fit d(t) = a + K / D(t) to a 17-code sweep of the unit at c = 0,
scale each leg's target current by the ratio of the wanted to the measured drive step, resize
from the table, repeat. Three to five rounds bring every step within 3 % of the mean at the
calibration corner.

| round | corner of the loop | longest nmos enable | result |
|---|---|---|---|
| 1 | tt 27 C | 6.24u | steps within 6 % at tt, but a 15 ps first-edge error after a code change (below) |
| 2 | ss 125 C, nmos ratio 4.5 | 2.81u | within 3 % at ss 125; at ss -40 the last steps 1.75 x the first, lsb 11.95 ps |
| 3 (kept) | ss 40 C, nmos ratio 4.3, weak nmos 0.59u | 1.83u | within 3 % at ss 40; 125 C and -40 C tilt opposite ways |

**Long enables remember.** With enables up to 6.24u the first edge after a code change was
wrong: (5,16) read 772.7 ps on the first edge after (5,0) and 787.8 ps steady, and (5,15) read
788.1 ps first and 773.8 ps steady (tt). The long channel's charge is dumped on the middle node
when the enable turns off, and its own channel is a reservoir that needs more than one cycle to
settle. Kept under 2u, the same test gives 0.3 ps, and the unit bench prints code_memory_ps and
jump_memory_ps (first edge after one fine step, and after a coarse step or a fine jump).

**Temperature tilts the steps.** A long enable gains more current than a short device when cold
(mobility), so the smallest legs are relatively stronger at -40 C: calibrated at 125 C, the last
steps at ss -40 C were 1.75 times the first. Calibrating at 40 C splits the tilt between the two
ends. With the kept sizes the unit bench gives lsb_max_ps 9.65 at ss 125 C and 9.99 at ss -40 C,
inside the architecture's 10 ps with no margin at the cold end, and fine_step_ratio_max 1.09 to
1.25 over the five corner runs. The steps of each run stand in its fine_steps.csv.

**Open.** A leg whose enable and weak devices share one length would not tilt; that costs a
second device in the weak inverter and longer enables in the first legs, and was not tried.
