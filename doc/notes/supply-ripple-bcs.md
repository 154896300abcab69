# Supply ripple with the filter's passives at bcs: 32.9 ps against 30

**Failure.** `python3 benches/ripple.py --corner ss --temp -40 --passives bcs` (ss transistors;
rppd, cap_cmim and hbt at bcs; 1.14 V, -40 C; schematic with ametap_fine extracted; by hand on
475743d, whose circuit is b16884f's, 2026-12-25) moved clk90's rising edge 32.91 ps pk-pk
against the row's 30: receiver 6.51, slave unit 17.43, clk90 buffer 8.96 ps, 13.37 mV pk-pk on
vdda, the slave at (2, 3). With wcs passives the same crossing read 29.54 ps. The ripple
crossings had run with the passives of each process corner only, and the crossings of passives
against transistors (ss_bcs, ff_wcs) only on the block benches, before the filter held passives.

**Cause.** The supply filter holds the analog top's only passives. At bcs rppd and cap_cmim have
less resistance and capacitance while the nmos bank follows the transistors, so at ss -40 C the
filter alone passed 0.633 of the ripple at 10 MHz against 0.558 with wcs; cold slow transistors at
1.14 V move the path most for a mV, about 2.46 ps a mV of vdda ripple. The resistor already sits
at the plan's drop budget at ff 600 MHz, where it is the same bcs rppd at -40 C, and the nmos bank
at the plan's 0.06 mm2 of gate.

**Attempts.** `benches/ripple.py --corner ss --temp -40 --passives bcs` in scratch copies of
475743d, 2026-12-25, the slave at (2, 3) in each (496.4 ps, nearest T/4 on transistors).

| attempt | filter | \|H(10 MHz)\| at ss -40 C bcs | clk90 pk-pk | receiver / unit / buffer | on vdda |
|---|---|---|---|---|---|
| as built | 599 nmos, 115 MIM over the bank | 0.633 | 32.91 ps | 6.51 / 17.43 / 8.96 ps | 13.37 mV |
| 1 | and 200 MIM of 25 x 25 um beside the bank | 0.563 | 29.80 ps | 6.02 / 15.68 / 8.11 ps | 12.09 mV |
| 2 | 250 MIM beside | 0.547 | 29.11 ps | 5.89 / 15.32 / 7.92 ps | 11.79 mV |
| 3 | 300 MIM beside | 0.532 | 28.43 ps | 5.75 / 14.95 / 7.73 ps | 11.49 mV |
| probe | 780 nmos, 150 MIM over them, none beside | 0.532 | 28.47 ps | 5.76 / 14.97 / 7.74 ps | 11.51 mV |

The pk-pk falls less than |H|: the bench measures the first ripple period from 7 ns, inside the
filter's time constant (19 ns as built, 25 ns with attempt 3, at this crossing), so each figure
carries the ripple's start-up, which a larger C makes last longer.

**Fix.** Attempt 3: 300 cap_cmim of 25 x 25 um beside the bank, 0.1875 mm2 of MIM; with the 115
over it the filter has 0.2594 mm2 of MIM. The MIM carries no DC current and does not leak, so the
drop at every rate, the model's tables and the plan's three budgets stand as they were (|H(10
MHz)| at ss, DC drop at ff 600 MHz, 0.06 mm2 of nmos gate). The probe's nmos bank gives the same
ripple on 0.018 mm2 more gate and 0.022 mm2 more MIM over it, an eighth of the area, but it passes
the plan's decoupling budget by 30 % and adds 30 % to the bank's leakage (228 uA now at ff's
1.26 V and 125 C); it was not kept. The MIM beside the bank is die area that no other block of this design
costs: it is given in the datasheet's section 7.

**After.** The top's current is measured less the bank's charging current, which goes with C,
so the drop moved by 0.05 to 0.10 mV and the model bench by hand on 03a7cce found the ff cases
1.04 ps off its fit (tolerance 0.5): the cases were fitted again at the three corners (153bf80;
ff 600 MHz drop 39.63 mV in the model, 35.74 mV measured on the top, budget 40). On 153bf80, by
hand, 2026-12-25: `make ripple-crossings` gives 28.44 ps at ss -40 C with bcs passives, 24.16 ps
there with wcs, 19.08 / 15.35 / 12.35 ps at ss / tt / ff and every crossing under 30
(doc/crossings.md 8.6); the loop bench locks at every corner (static error 2.11 / 0.18 / 3.82 ps,
model_error 4.23 % tt and 1.98 % ff; at ss the model's line +3.34 to +7.14 ps off, withheld as
before, against +3.71 to +7.51); the logic bench misses 32 of 226 cases, as before.
