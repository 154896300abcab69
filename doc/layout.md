# 5. Layout

The fine interpolator `ametap_fine` is the one block drawn. `layout/ametap_fine.py` (gdstk) draws
it from the device sizes of `blocks/ametap_fine.sp` on the kit's layers, and `make layout` draws
it, runs its sign-off (`signoff/ametap_fine.toml`) and writes the extracted netlist
`build/extracted/ametap_fine.spice`, whose ports are the schematic's. The drawn block is judged
alone; the units of the loop still use the schematic until the extracted netlist is wired in.

## 5.1 What is drawn

All 98 transistors are drawn at the schematic's w, l and ng = 1, each leg as one column. The
table below lists the rows from top to bottom.

| row | content |
|---|---|
| vdd rail | Metal1 over an n-tap strip; ties the pmos legs' NWell |
| enable contacts | pmos enable gates (t_i), each on a Via1-Via2 stack to its Metal3 code line |
| pmos legs | a stack each: vdd contact, enable gate, middle node, input gate, output contact; the weak pmos first |
| channel, 0.64 um | the input poly of each leg, one Metal1 strap joining its two drains, the Metal2 output bus |
| nmos legs | as the pmos legs, mirrored about the channel |
| input contacts | the input poly continued under the nmos legs, its contact and the Metal2 input bus |
| enable contacts | nmos enable gates (tb_i), each on Metal2 from its code inverter |
| vss rail | Metal1 over a p-tap strip; ties the substrate |
| code inverters | one under each leg: nmos, gate contact on the t_i line, pmos |
| vdd rail | Metal1 over an n-tap strip; joined to the upper rail on Metal2 at both ends |

The code lines reach only the enable gates, on the rail side of each stack; t_i runs on Metal3
from its code inverter up to the pmos enable and crosses the channel once, at right angles to
the output bus. The output node is one straight Metal2 bus over the 17 drain straps, with the
input bus under the nmos legs, 1.3 um from it edge to edge (doc/notes/layout-fine-input-bus.md).
Devices under 0.3 um wide carry 0.3 um contact pads, as the kit's PCells draw them.

The table below gives the block's size and ports.

| figure | value |
|---|---|
| size | 34.18 x 9.66 um (330.2 um2, signoff figure ametap_fine.area_um2) |
| width set by | the nmos enables of legs 9 to 15, l = 0.63 to 1.83 um in series with the input device |
| ports on Metal1 | vdd (upper rail), vss |
| ports on Metal2 | in (input bus), out (output bus) |
| ports on Metal3 | t0 to t15, at the code inverters' inputs |

![Drawn fine interpolator](plots/layout_fine.png)

`layout/ametap_fine.py --png doc/plots/layout_fine.png` draws the plot from the same shapes.

## 5.2 Extracted capacitance

The table below gives the wiring capacitance of the two timing nodes in
`build/extracted/ametap_fine.spice` (Magic, C only, `signoff extract signoff/ametap_fine.toml
ametap_fine`, commit 18ac88b, 2026-12-22), in fF, by the node at the other end. The schematic's
estimate was 1 fF on out (Cwo), now removed.

| node | vdd | vss | in or out | t lines | tb lines | middle nodes | total |
|---|---|---|---|---|---|---|---|
| out | 2.22 | 1.77 | 1.43 | 0.80 | 0.28 | 0.08 | 6.57 |
| in | 1.00 | 4.26 | 1.43 | 1.22 | 3.05 | 0.00 | 10.96 |

The extracted devices also carry their drawn diffusion (as, ad, ps, pd): a 0.15 um device's
0.3 um output pad gives ad = 0.1005 um2, against 0.051 um2 that the model assumes for the
schematic's devices.

## 5.3 Fine bench

`benches/fine.sp` drives 17 copies of the block, one at each code t = 0..16, each through copies
of element 0's turn-back and return NANDs with their wires, and loads each with the unit's output
inverter, its wire, the 4 fF hop and a unit-input load. It measures the delay from r to y at
vdd/2: rising when r rises (y falls), falling when r falls. The table below gives its figures on
the extracted netlist from the sign-off run of 5.4, in ps.

| figure | tt | ss | ff |
|---|---|---|---|
| rising delay, t = 0 / t = 16 | 50.5 / 146.1 | 76.3 / 215.9 | 33.8 / 103.1 |
| rising step, least / mean / largest | 5.57 / 5.97 / 6.88 | 8.04 / 8.73 / 10.01 | 3.71 / 4.33 / 5.61 |
| falling delay, t = 0 / t = 16 | 45.0 / 129.2 | 66.7 / 183.8 | 30.6 / 91.7 |
| falling step, least / mean / largest | 4.88 / 5.26 / 5.63 | 6.66 / 7.32 / 8.32 | 3.43 / 3.82 / 4.26 |
| step_min_ps | 4.88 | 6.66 | 3.43 |

On the schematic at tt (`signoff sim signoff/ametap_fine.toml fine --corner tt --schematic`,
same commit, no wire load) the same bench gives 43.5 / 121.5 ps rising and 37.9 / 89.8 ps
falling at t = 0 / t = 16, and step_min_ps = 2.93. The drawn block is 16 % (rising) and 19 %
(falling) slower at t = 0, and its fine range is 23 % wider rising and 62 % wider falling, from
the wiring and drawn diffusion of 5.2; at ss the largest rising step of the stage alone is 10.0 ps.

## 5.4 Sign-off

`make layout` ran `signoff run signoff/ametap_fine.toml` on commit 18ac88b (2026-12-22, kit
ihp-sg13g2, corners tt 1.20 V 27 C, ss 1.14 V 125 C, ff 1.26 V -40 C) with the verdict
**SIGNOFF PASS**. The table below gives each check.

| check | result |
|---|---|
| lock | 2 of 2: the limits file equals the locked copy |
| drc | zero errors in the kit's KLayout decks, ihp-sg13g2.drc and sg13g2_maximal.drc (density and antenna rules not run) |
| lvs | match, Magic extraction and netgen: ports, wiring, device kinds and sizes |
| pex | extracted netlist, C only |
| spec | fine_monotonic_drawn, step_min_ps >= 0: 4.88 tt, 6.66 ss, 3.43 ff, met |
| faults | code_lines_reversed (tests/faults/code_lines_reversed.patch) fails lvs |
| lef, rebuilt, goals | not applicable: no LEF handed over, no rebuilt view, no goal |

The whole run takes about 45 s wall and 2.2 CPU minutes, the fine bench 41 s of it.
