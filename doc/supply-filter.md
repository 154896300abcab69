# 11. Supply filter

## 11.1 The block

`blocks/ametap_filt.sp` puts one rppd series resistor between the pin's vdd and vdda, and one
bank of sg13_lv_nmos decoupling capacitors (gates on vdda, channels and bulk on vss) on vdda.
Every analog block of the top sits on vdda behind it: the receiver, the five units, the
detector, the divider, both buffers and the retimer, master and slave alike, so the loop takes
out the filter's DC drop. The logic stays on vdd; its code words enter vdda's blocks as gates
only.

| device | size | reason |
|---|---|---|
| rppd | w = 20 um, l = 1.5 um | 21.0 ohm at ff (bcs, -40 C): the DC drop stays under 40 mV at ff 600 MHz |
| nmos bank | 580 x (w = 20 um, l = 5 um, ng = 4) | 0.058 mm2 of the 0.06 allowed; 5 um fingers keep each device's channel time constant under 0.1 ns |

## 11.2 The kit's figures it is sized from

`python3 benches/filt.py` (the filter alone, each corner at its own supply and temperature; the
leakage at 125 C at each corner's supply), schematic, 2026-12-24:

| figure | tt | ss | ff |
|---|---|---|---|
| gate capacitance | 12.72 fF/um2 | 12.01 fF/um2 | 13.46 fF/um2 |
| gate leakage at 125 C | 0.79 nA/um2 | 0.16 nA/um2 | 3.81 nA/um2 |
| series resistance | 22.93 ohm | 25.02 ohm | 20.96 ohm |
| bank | 737.5 pF | 696.6 pF | 780.5 pF |
| \|H(10 MHz)\| | 0.685 | 0.674 | 0.697 |

At ss the plan's |H(10 MHz)| <= 0.75 is met with 0.674. The bank leaks 46 uA at tt 125 C, 221 uA
at ff's 1.26 V and 125 C (4.6 mV more drop), and 9 uA at ss.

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
coarse elements change it by a few %). The unit's tables are taken at the pin and 50 mV below
it, and the model blends them at each rate's drop (ametap/fit.py). Fit of 2026-12-24
(`ametap/fit.py --corner C --cases`, schematic with ametap_fine extracted):

| figure | tt | ss | ff |
|---|---|---|---|
| top current, 500 MHz | 0.975 mA | 0.711 mA | 1.384 mA |
| drop at 400, 500, 600 MHz | 18.0, 22.4, 26.7 mV | 14.3, 17.8, 21.3 mV | 23.5, 29.0, 34.5 mV |
| model's lock from reset, 500 MHz | (4, 6)/(4, 7) | (2, 1)/(2, 2) | (7, 7)/(7, 8) |

Without the drop the model's pairs were (4, 8)/(4, 9), (2, 2)/(2, 3) and (8, 1)/(8, 2): the drop
moves the lock 1 to 5 fine codes, as the plan's review found (F3). The drop at ff 600 MHz, 34.5
mV, is the model's estimate by that scaling; `make filter` measures it on the top at the model's
600 MHz code.
