# 11. Supply filter

## 11.1 The block

`blocks/ametap_filt.sp` puts one rppd series resistor between the pin's vdd and vdda, and on
vdda one bank of sg13_lv_nmos decoupling capacitors (gates on vdda, channels and bulk on vss)
with a cap_cmim bank over it and a second beside it. Every analog block of the top sits on vdda behind it: the
receiver, the five units, the detector, the divider, both buffers and the retimer, master and
slave alike, so the loop takes out the filter's DC drop. The logic stays on vdd; its code words
enter vdda's blocks as gates only. Resistor and bank both sit at their budgets, which
supply_ripple at ss, -40 C needs (doc/notes/supply-ripple-cold.md); the MIM beside the bank is
what supply_ripple at ss, -40 C with the passives at bcs needs, where rppd and cap_cmim are least
(doc/notes/supply-ripple-bcs.md).

| device | size | reason |
|---|---|---|
| rppd | w = 20 um, l = 1.69 um | 23.1 ohm at ff (bcs, -40 C): the DC drop stays under 40 mV at ff 600 MHz |
| nmos bank | 599 x (w = 20 um, l = 5 um, ng = 4) | 0.0599 mm2 of gate, of the 0.06 allowed; 5 um fingers keep each device's channel time constant under 0.1 ns |
| cap_cmim bank | 115 x (w = 25 um, l = 25 um) | 0.072 mm2 of MIM between Metal5 and TopMetal1 over the nmos bank, inside its footprint: a finger's source and drain add about a fifth to its gate area |
| cap_cmim beside the bank | 300 x (w = 25 um, l = 25 um) | 0.1875 mm2 of MIM: 28.43 ps of supply_ripple at ss, -40 C with bcs passives; no leakage and no DC current, so the drop stays as it is |

## 11.2 The kit's figures it is sized from

`python3 benches/filt.py --drop` (the filter alone, each corner at its own supply and
temperature; the leakage at 125 C at each corner's supply), schematic, by hand on 153bf80 (the filter of
03a7cce, the cases fitted again on it), 2026-12-25. The capacitance per area is the bank's and all the
MIM's, over and beside the bank, over the bank's gate area.

| figure | tt | ss | ff |
|---|---|---|---|
| capacitance over the gate area | 19.25 fF/um2 | 19.19 fF/um2 | 19.35 fF/um2 |
| gate leakage at 125 C | 0.79 nA/um2 | 0.16 nA/um2 | 3.80 nA/um2 |
| series resistance | 25.38 ohm | 27.78 ohm | 23.13 ohm |
| bank and MIM | 1153.1 pF | 1149.6 pF | 1159.2 pF |
| \|H(10 MHz)\| | 0.478 | 0.446 | 0.511 |

At ss the plan's |H(10 MHz)| <= 0.75 is met with 0.446. The bank leaks 47 uA at tt 125 C and
228 uA at ff's 1.26 V and 125 C, 9 uA at ss; the MIM does not leak. The same run measured the
top's drop at ff 600 MHz, every unit at the committed model's 600 MHz code: 35.74 mV (1.545 mA), against the
40 mV budget.

## 11.3 The drop and the model

The model bench measures the analog top's current itself (ametap/supply.py): the whole top on
transistors for eight cycles at 500 MHz with every unit at the code the logic's search comes to
on the pin's table, vdda starting at the pin, and

    i_top = i_pin - C (v2 - v1) / (t2 - t1)

over the last four cycles, the pin's mean current less the bank's charging current. Measured
over cycles 3 to 6 instead, the slave word's load and the first cycles put 5 % (tt) to 9 % (ff)
on the current. Where the table at that drop puts the search on another coarse code, the current
is taken again there: a coarse element more or less moves it by about 6 %. The drop is
r i_top, and at 400 and 600 MHz the charge per cycle is taken as at 500 MHz (the lock code's
coarse elements change it by a few %). The unit's tables were taken at the pin and 35 mV below
it, just past the largest drop of that fit (33.7 mV), and the model blended them linearly at each rate's drop
(ametap/fit.py before the change of doc/notes/model-supply-bend.md). With 50 mV the blended table lay 0.70 ps a unit above a unit measured at ff's
own drop at (7, 8) (the chord across the bend of delay against supply, and the table's fine
shape taken from coarse code 8, together), and the settling run's line 5.4 ps above the
transistors' at ff, past its 5.2 ps LSB; the chord's part goes with the square of the span, and
with 35 mV the table lies 0.31 ps a unit above that measured unit, about 0.07 ps of it from
this fit's drop, 0.1 mV more than the one the unit was measured at. Fit of 2026-12-24 on the
receiver sizes of this revision (`ametap/fit.py --corner C --cases`, schematic with ametap_fine
extracted), and the loop bench's reference run on transistors (`benches/loop.py --corner C`, the
same content), which starts vdda at the model's value and reads its mean after three cycles:

| figure | tt | ss | ff |
|---|---|---|---|
| top current, 500 MHz | 1.009 mA | 0.798 mA | 1.349 mA |
| drop at 400, 500, 600 MHz, model | 18.6, 23.1, 27.6 mV | 16.0, 20.0, 23.9 mV | 22.9, 28.3, 33.7 mV |
| drop at 500 MHz, reference run | 23.2 mV | 20.1 mV | 28.2 mV |
| model's pair from reset, 500 MHz, on vdda | (4, 7)/(4, 8) | (2, 2)/(2, 3) | (7, 8)/(7, 9) |
| the same on the pin's table alone | (5, 0)/(5, 1) | (2, 4)/(2, 5) | (8, 2)/(8, 3) |

The drop moves the lock 2 to 10 fine codes (F3 of the plan's review); the loop settles at the
pair on vdda at every corner (doc/slave-path.md 7.5 and the loop bench). The drop at ff 600 MHz is
the budget's corner (40 mV): `make filter` measured 29.96 mV on the top at the model's 600 MHz
code (1.429 mA, 25d3746), under the model's 33.7 mV, which takes the charge per cycle of 500 MHz.

The split capture's clock inverter on each unit's coarse output (doc/notes/retime-sweep.md) draws
more: the refits on it (`ametap/fit.py --corner C --cases`, commits f7ee1e5 and 4bccd34) give
drops at 500 MHz of 24.98 mV at tt, 21.86 at ss (0.874 mA) and 30.02 at ff (1.432 mA), and at ff
600 MHz 35.75 mV, 0.75 mV past the lower table: there the blend runs to 1.021 of the way, an
extrapolation of 2 % of the span. The table above and its pairs are of the fit before it; the
loop bench of the CI run quotes tt on the new tables.

The fit now takes the top's current first, at the search's code on the committed table at its
500 MHz drop, then the unit's table once at that drop and its supply sensitivity from five
codes 10 mV lower, and moves the table along it to each rate's drop (ametap/fit.py). Measured so
(benches/model.py by hand on 70974a3, 2026-12-24), the unit at the 500 MHz drop lies up to
1.13 ps (tt), 2.49 ps (ss) and 0.74 ps (ff) a unit below the committed chord there: delay bends
with supply most between the pin and 15 mV (doc/notes/model-supply-bend.md). The committed
cases are still the chord's.

## 11.4 Ripple against frequency

`make ripple-sweep` (`benches/ripple_sweep.py --corner ss`, commit 25d3746, 25.1 CPU minutes; the
filter of 11.1 before it was put at its budgets, and not run again since):
20 mV pk-pk on the pin, one whole ripple period at each frequency, the slave path at the model's
500 MHz code on vdda. Below the filter's corner (about 9 MHz at ss) the path sees the ripple
whole; the plot (doc/plots/ripple_sweep.png) is drawn from these figures.

| ripple | 1 | 2 | 5 | 10 | 20 | 50 | 100 MHz |
|---|---|---|---|---|---|---|---|
| clk90, ps pk-pk | 38.96 | 38.25 | 34.52 | 27.56 | 17.97 | 7.96 | 2.96 |
| on vdda, mV pk-pk | 19.90 | 19.54 | 17.68 | 14.14 | 9.34 | 4.25 | 2.41 |
