# 8. Crossings

A crossing is a corner that pairs the ends of the specification's ranges otherwise than the three
sign-off corners do (slow transistors cold, fast transistors hot at the low supply, passives
against transistors); each block's shortest bench is run once at each, outside CI, to show
whether a block depends on the sign-off corners' own pairing. Every figure below is schematic,
from commit 414d39c.

## 8.1 Crossing corners

The four crossings are those of `spice.CROSSINGS` in ametap/spice.py, listed in the table below.

| crossing | transistors | vdd | temperature | passives (rppd, cap_cmim) |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

ss_cold is the ss corner at the other end of its temperature range, which sign-off already runs
for the unit's delay row; the other three pair the ranges in ways no sign-off run does.

Of the blocks, only the supply filter holds a resistor and capacitors (rppd, cap_cmim); it came
after the block runs of this chapter and enters the ripple runs of 8.6, which cross the passives
with the transistors too: tt and ss transistors with rppd, cap_cmim and hbt at bcs, the filter's
least R and C. Otherwise the passive corners reach the block benches only through
the pad source (rppd 50 ohm and a 150 fF cap_cmim, doc/interfaces.md 1.4) of the receiver,
divider, buffer and retimer benches, and the blocks' estimated wire loads are ideal capacitors
that follow no corner. So ss_bcs and ff_wcs differ from ss 125 C and ff -40 C only at the pad, and
the detector and unit benches, which have no pad, repeat those corners' devices exactly: the
detector resolves in 283.0 ps at ss_bcs as at ss, and the unit's d(0, 0) is 269.1 ps at ss_bcs
and 133.5 ps at ff_wcs as at ss 125 C and ff -40 C (doc/unit.md). A crossing of wires against
transistors needs the extracted layout.

## 8.2 Results

The table below gives, for each block and crossing, the figures that its bench judges or that
feed a row, the limit or budget, and whether it is met. Rows of the specification are named;
budgets are the bench's own or those named in the block's note. The unit is the shortest bench
of the coarse line and the fine interpolator.

| block (bench) | crossing | figures | limit or budget | result |
|---|---|---|---|---|
| receiver (rx.py) | ss_cold | duty shift 0.075 %, power 115.9 uW, delay 285.3 ps | duty shift <= 0.5 %, power <= 300 uW; delay <= 90 ps (architecture) | met; delay missed (listed, rx_delay) |
| receiver (rx.py) | ff_hot_low | duty shift 0.292 %, power 122.6 uW, delay 200.6 ps | the same | met; delay missed (listed) |
| receiver (rx.py) | ss_bcs | duty shift 0.129 %, power 115.6 uW, delay 305.6 ps | the same | met; delay missed (listed) |
| receiver (rx.py) | ff_wcs | duty shift 0.127 %, power 147.8 uW, delay 155.9 ps | the same | met; delay missed (listed) |
| detector (pd.py) | ss_cold | resolve 297.1 ps, offset 0.00 ps, power 75.7 uW, sign and hold 1 | resolve <= 300 ps, offset <= 8 ps, power <= 150 uW | met (resolve by 2.9 ps) |
| detector (pd.py) | ff_hot_low | resolve 172.4 ps, offset 0.00 ps, power 84.5 uW, sign and hold 1 | the same | met |
| detector (pd.py) | ss_bcs | resolve 283.0 ps, offset 0.00 ps, power 76.6 uW, sign and hold 1 | the same | met |
| detector (pd.py) | ff_wcs | resolve 134.5 ps, offset 0.00 ps, power 101.2 uW, sign and hold 1 | the same | met |
| divider (div8.py) | ss_cold | ratio 7.9999 to 8.0002 at 350, 500, 700 MHz; clock to q 570.0 ps; power 9.1 uW | divides by 8 at all three rates, power <= 150 uW | met |
| divider (div8.py) | ff_hot_low | ratio 7.9999 to 8.0002; clock to q 382.6 ps; power 9.6 uW | the same | met |
| divider (div8.py) | ss_bcs | ratio 7.9999 to 8.0002; clock to q 592.8 ps; power 9.2 uW | the same | met |
| divider (div8.py) | ff_wcs | ratio 7.9999 to 8.0002; clock to q 301.3 ps; power 11.6 uW | the same | met |
| output buffer (obuf.py) | ss_cold | duty shift 0.218 %, delay 306.4 ps, tap 63.4 ps, power 86.2 uW | duty shift <= 0.4 % (doc/notes/obuf-duty.md) | met |
| output buffer (obuf.py) | ff_hot_low | duty shift 0.069 %, delay 206.8 ps, tap 43.9 ps, power 88.9 uW | the same | met |
| output buffer (obuf.py) | ss_bcs | duty shift 0.255 %, delay 317.7 ps, tap 65.0 ps, power 85.8 uW | the same | met |
| output buffer (obuf.py) | ff_wcs | duty shift 0.092 %, delay 162.9 ps, tap 34.0 ps, power 108.1 uW | the same | met |
| retimer (retime.py) | all four | no run: the bench stops on its corner tables | settle <= 220 ps at ss, load_ok, reset_ok, at most 3 slave edges | failed: the bench cannot run (doc/notes/crossing-retime-corner-tables.md) |
| retimer, tables by process | ss_cold | no operating point; with a nodeset on the pad: settle 299.8 ps, load_ok, reset_ok 1, 3 edges, 45.0 uW | the same | missed: settle (listed, retime_settle_ss); no operating point without the nodeset (doc/notes/crossing-retime-op-ss-cold.md) |
| retimer, tables by process | ff_hot_low | settle 203.8 ps, load_ok, reset_ok 1, 3 edges, 61.9 uW | the same | met |
| retimer, tables by process | ss_bcs | settle 303.0 ps, load_ok, reset_ok 1, 3 edges, 45.0 uW | the same | missed: settle (listed, retime_settle_ss) |
| retimer, tables by process | ff_wcs | settle 160.4 ps, load_ok, reset_ok 1, 3 edges, 61.8 uW | the same | met |
| unit (unit.py) | ss_cold | d(0, 0) 262.6 ps; overlap 54.6 %; smallest step +6.90 ps; largest step 11.14 ps; element 0 136.6 ps | delay_min_ss <= 395 ps, fine_overlap >= 20 %, fine_monotonic >= 0; LSB <= 10 ps and element 0 <= 120 ps at ss | rows met; both budgets missed (listed, fine_lsb_ss, element0_ss) |
| unit (unit.py) | ff_hot_low | d(15, 16) less one step 1107.5 ps; overlap 69.8 %; smallest step +5.92 ps; d(0, 0) 171.8 ps | delay_max_ff >= 625 ps, fine_overlap, fine_monotonic | met |
| unit (unit.py) | ss_bcs | d(0, 0) 269.1 ps; overlap 52.0 %; smallest step +8.11 ps; largest step 10.80 ps; element 0 141.8 ps | as at ss_cold | rows met; both budgets missed (listed) |
| unit (unit.py) | ff_wcs | d(15, 16) less one step 834.4 ps; overlap 69.3 %; smallest step +3.46 ps; d(0, 0) 133.5 ps | as at ff_hot_low | met |

The unit's other figures hold at every crossing: its fine range is at least 1.52 coarse steps
(ss_bcs, target 1.3), its largest fine step at most 1.25 times the mean (ff_wcs, target 1.6), its
polarity is right, and d(15, 16) less one step is 1594.5 ps at ss_cold and 1743.8 ps at ss_bcs.
No specification row is missed at any crossing of this table, and no budget is missed that is not
already listed in signoff/pending at the sign-off corners. supply_ripple, which these block benches
do not judge, holds at every crossing run, with the passives by process and at bcs (8.6).

## 8.3 What the crossings show

The slowest crossing is ss_cold. The detector resolves 2 ps in 297.1 ps there, its slowest
anywhere and 2.9 ps inside its 300 ps budget, against 283.0 ps at ss 125 C; the same figure is in
doc/notes/pd-resolve-ss.md. The retimer's word lands in 299.8 ps, as at ss 125 C
(303.0 ps at ss_bcs), so the listed settle miss is no worse cold. ff_hot_low, the fast
transistors at the low supply and 125 C, lies between tt and ff in the detector, retimer and unit
figures of README.md; its retimer settles in 203.8 ps, under the 220 ps budget that is set at
ss.

The retimer bench could not run at any crossing as committed: its calibration tables are keyed by
the names tt, ss and ff (doc/notes/crossing-retime-corner-tables.md). Its figures above are from
a wrapper that gives each crossing the tables of its process corner and then runs the bench's own
main() unchanged. At ss_cold that run found no operating point for the main deck; a nodeset of
the pad at 0 V, which left the ss_bcs figures exactly as they were, let it run
(doc/notes/crossing-retime-op-ss-cold.md).

The unit bench took its slot lengths from the ss guesses at every crossing, since its guesses are
keyed by tt, ss and ff and fall back to ss; the run checks each slot, and all passed. At ff_wcs,
whose transistors are those of ff -40 C, its longer low times move the rising delay of the long
codes, so the smallest fine step reads +3.46 ps at (15, 3) against +3.82 ps in the ff -40 C run of
doc/unit.md, and the overlap 69.3 % against 72.3 %
(doc/notes/unit-bench-low-time.md); the delay rows agree to 0.1 ps.

## 8.4 Runs

Every run was made on 2026-12-22 between 21:37 and 22:21 UTC in a clean export of commit 414d39c
(`git archive 414d39c`), schematic with estimated wire loads, one bench at a time, with at most
two ngspice processes at once (a gate on PATH held the unit bench's third part until one of the
first two ended). Each crossing C ran

```
python3 benches/rx.py --corner C
python3 benches/pd.py --corner C --samples 0
python3 benches/div8.py --corner C
python3 benches/obuf.py --corner C
python3 benches/retime.py --corner C
python3 benches/unit.py --corner C
```

for C = ss_cold, ff_hot_low, ss_bcs and ff_wcs, each in its folders under the export's
build/runs/C/ (rx_600, rx_500, pd_nominal, div8_350, div8_500, div8_700, obuf_C_600, obuf_C_500,
retime_C, unit_C). rx, pd, div8, obuf and unit exited 0 at all four crossings; retime exited 1
at all four before any ngspice run. The detector ran without mismatch samples, so its spread
figures were not taken; the spread belongs to the spread bench. The retimer's figures come from
build/crossings/retime_by_process.py (tables by process, folders retime_C) and, at ss_cold and
ss_bcs, build/crossings/retime_nodeset.py (the same with `.nodeset v(pad)=0 v(xrsrc.dt)=0` on
every deck with the pad source, folders retime_C_nodeset); the short diagnosis decks of the
ss_cold failure are in build/crossings/diag/. Since 414d39c, commit 18ac88b has dropped the fine
stage's 1 fF wire estimate (its extraction replaces it); the unit figures here carry it.

## 8.5 Retimer after the mend

Commit 2f13014 mends both of the retimer bench's faults: it takes its calibration slots by the
crossing's process, and the pad source and the receiver's first nodes get a nodeset where a low
pad puts them. With the fine interpolator's extraction in place of its schematic, the pad nodeset
alone no longer reached an operating point at ss_cold (the failing node was the receiver's
divider tap); the receiver's nodes brought it back. The committed bench then ran at every
crossing (`python3 benches/retime.py --corner C`, commit 2f13014, 2026-12-22, schematic with
ametap_fine extracted), with the figures in the table below. Every load was taken whole
(load_ok), reset cleared every code, and three slave edges passed from each toggle to its capture.

| crossing | settle | power | result |
|---|---|---|---|
| ss_cold | 298.0 ps | 46.5 uW | missed: settle (listed, retime_settle_ss) |
| ff_hot_low | 202.4 ps | 63.3 uW | met |
| ss_bcs | 302.2 ps | 46.4 uW | missed: settle (listed, retime_settle_ss) |
| ff_wcs | 160.0 ps | 64.0 uW | met |

These runs predate the split capture. The 220 ps settle budget they were judged against has left
the architecture, which now gives the capture windows instead, and retime_settle_ss has left
signoff/pending (doc/notes/retime-sweep.md); the crossings were not run again on the split
capture.

## 8.6 Supply ripple at the crossings

The ripple bench (`python3 benches/ripple.py --corner P --temp T --vdd V [--passives bcs]`,
schematic with ametap_fine extracted, 500 MHz, 20 mV pk-pk at 10 MHz on the pin ahead of the
filter) ran once at each crossing of 1.14 and 1.26 V with -40 and 125 C on tt, ss and ff
transistors with the passives of their process, again on tt and ss transistors with rppd, cap_cmim
and hbt at bcs, and at tt itself: `make ripple-crossings` on 153bf80 (its slave step list, which
the bench does not read, written again beside it), 2026-12-25, whose record
(doc/records/ripple_crossings.json) the datasheet reads. Where the temperature or supply is not
the process corner's own, the slave sits at the code whose delay is nearest T/4 on transistors
(the model's tables are measured at the corner's own); at ss 1.14 V 125 C, tt 1.2 V 27 C and ff
1.26 V -40 C it sits at the model's lock code. vdda stands at the process table's drop whatever
the passives. The figure is clk90's rising edge, pk-pk over one ripple period; the row's limit is
30 ps at every one.

| transistors | passives | supply | -40 C | 125 C |
|---|---|---|---|---|
| ss | wcs | 1.14 V | 24.16 ps, (2, 3) | 19.08 ps, (2, 1), the ss corner |
| ss | wcs | 1.26 V | 16.39 ps, (4, 1) | 13.73 ps, (3, 3) |
| ss | bcs | 1.14 V | 28.44 ps, (2, 3) | 22.49 ps, (2, 1) |
| ss | bcs | 1.26 V | 19.03 ps, (4, 1) | 16.27 ps, (3, 3) |
| tt | typ | 1.14 V | 19.99 ps, (3, 9) | 16.20 ps, (3, 4) |
| tt | typ | 1.26 V | 14.20 ps, (5, 8) | 12.10 ps, (4, 7) |
| tt | bcs | 1.14 V | 21.92 ps, (3, 9) | 17.57 ps, (3, 4) |
| tt | bcs | 1.26 V | 15.39 ps, (5, 8) | 13.20 ps, (4, 7) |
| ff | bcs | 1.14 V | 17.13 ps, (5, 7) | 13.82 ps, (5, 1) |
| ff | bcs | 1.26 V | 12.35 ps, (7, 7), the ff corner | 10.22 ps, (6, 4) |

At tt, 1.2 V, 27 C it is 15.35 ps at (4, 5). Every crossing holds the row. The worst is ss at
-40 C and 1.14 V with bcs passives, 28.44 ps, 1.56 ps inside it: the least gate overdrive of the
range behind the filter's least R and C. It is a row of its own (supply_ripple_ss_cold_bcs), as
are ss and tt at -40 C and 1.14 V on their own passives (supply_ripple_ss_cold,
supply_ripple_tt_cold). The filter's MIM beside its bank is sized for the first
(doc/notes/supply-ripple-bcs.md).
