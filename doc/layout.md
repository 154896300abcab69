# 5. Layout

The fine interpolator `ametap_fine` is the one block drawn. `layout/ametap_fine.py` (gdstk) draws
it from the device sizes of `blocks/ametap_fine.sp` on the kit's layers, and `make layout` draws
it, runs its sign-off (`signoff/ametap_fine.toml`) and writes the extracted netlist
`build/extracted/ametap_fine.spice`, whose ports are the schematic's. The drawn block is judged
alone by that configuration, and every delay unit of every bench in `signoff/ametap.toml` simulates
its extraction in place of the schematic (the cell's layout key there); by hand, the benches include
`build/extracted/ametap_fine.spice`, which `make extract` writes in seconds (so do `make layout` and
every loop, fit, model and pytest target), stop naming it where it is missing, and print which view
they ran (G5).

## 5.1 What is drawn

All 98 transistors are drawn at the schematic's w, l and ng = 1, each leg as one column. The
table below lists the rows from top to bottom.

| row | content |
|---|---|
| vdd rail | Metal1 over an n-tap strip; ties the pmos legs' NWell |
| enable contacts | pmos enable gates (t_i), each on a Via1-Via2 stack to its Metal3 code line |
| pmos legs | a stack each: vdd contact, enable gate, middle node, input gate, output contact; the weak pmos first |
| channel, 0.64 um | the input poly of each leg, one Metal1 strap joining the drains of a pair, the Metal2 output bus |
| nmos legs | as the pmos legs, mirrored about the channel |
| input contacts | the input polys continued under the nmos legs, one contact a pair, the Metal2 input bus |
| enable contacts | nmos enable gates (tb_i), each on Metal2 from its code inverter |
| vss rail | Metal1 over a p-tap strip; ties the substrate |
| code inverters | one under each leg, within its column: nmos, gate contact on the t_i line, pmos |
| vdd rail | Metal1 over an n-tap strip; joined to the upper rail on Metal2 at both ends |

The 17 columns (the weak pair, then legs 0 to 15) go in mirrored pairs, weak and 0, 1 and 2, up
to 13 and 14, with leg 15 alone: the two columns of a pair share one output contact, whose
diffusion takes the wider device's width and contacts, and one input contact under it. The
output node is thus 9 drain straps on one straight Metal2 bus, and the input bus lies under the
nmos legs, 1.3 um from the output bus edge to edge (doc/notes/layout-fine-input-bus.md). The
code lines reach only the enable gates, on the rail side of each stack; t_i runs on Metal3 from
its code inverter up to the pmos enable and crosses the channel once, at right angles to the
output bus. Devices under 0.3 um wide carry 0.3 um contact pads, as the kit's PCells draw them.

The table below gives the block's size and ports.

| figure | value |
|---|---|
| size | 30.10 x 9.66 um (290.8 um2, signoff figure ametap_fine.area_um2) |
| width set by | the nmos enables of legs 9 to 15, l = 0.63 to 1.83 um in series with the input device |
| ports on Metal1 | vdd (upper rail), vss |
| ports on Metal2 | in (input bus), out (output bus) |
| ports on Metal3 | t0 to t15, at the code inverters' inputs |

![Drawn fine interpolator](plots/layout_fine.png)

`layout/ametap_fine.py --png doc/plots/layout_fine.png` draws the plot from the same shapes.

## 5.2 Extracted capacitance

The table below gives the wiring capacitance of the two timing nodes in
`build/extracted/ametap_fine.spice` (Magic, C only, `signoff extract signoff/ametap_fine.toml
ametap_fine`, commit 581535b, 2026-12-22), in fF, by the node at the other end. The schematic's
estimate was 1 fF on out (Cwo), now removed.

| node | vdd | vss | in or out | t lines | tb lines | middle nodes | total |
|---|---|---|---|---|---|---|---|
| out | 1.39 | 1.00 | 1.29 | 0.72 | 0.25 | 0.08 | 4.73 |
| in | 0.82 | 3.16 | 1.29 | 1.14 | 2.84 | 0.00 | 9.25 |

The extracted devices also carry their drawn diffusion (as, ad, ps, pd). On out it adds up to
3.83 um2 and 34.7 um of edge (5.92 um2 and 58.2 um with a drain of its own for every column):
a shared 0.15 um drain's 0.3 um pad gives each of its two devices ad = 0.056 um2, near the
0.051 um2 that the model assumes for a schematic device, where leg 15's drain alone has 0.1005.

## 5.3 Fine bench

`benches/fine.sp` drives 17 copies of the block, one at each code t = 0..16, each through copies
of element 0's turn-back and return NANDs with their wires, and loads each with the unit's output
inverter, its wire, the 4 fF hop and a unit-input load. It measures the delay from r to y at
vdd/2: rising when r rises (y falls), falling when r falls. The table below gives its figures on
the extracted netlist from the sign-off run of 5.4, in ps.

| figure | tt | ss | ff |
|---|---|---|---|
| rising delay, t = 0 / t = 16 | 45.0 / 130.2 | 67.5 / 190.7 | 30.2 / 92.4 |
| rising step, least / mean / largest | 4.91 / 5.33 / 6.27 | 7.03 / 7.70 / 8.88 | 3.30 / 3.88 / 5.13 |
| falling delay, t = 0 / t = 16 | 40.1 / 113.1 | 59.0 / 159.7 | 27.3 / 81.0 |
| falling step, least / mean / largest | 4.20 / 4.57 / 4.93 | 5.72 / 6.29 / 7.33 | 3.02 / 3.36 / 3.74 |
| step_min_ps | 4.20 | 5.72 | 3.02 |

On the schematic at tt (`signoff sim signoff/ametap_fine.toml fine --corner tt --schematic`, no
wire load) the same bench gives 43.5 / 121.5 ps rising and 37.9 / 89.8 ps falling at t = 0 /
t = 16, and step_min_ps = 2.93. The drawn block is 3 % (rising) and 6 % (falling) slower at
t = 0, and its fine range is 9 % wider rising and 41 % wider falling, from the wiring and drawn
diffusion of 5.2.

## 5.4 Sign-off

`signoff run -j 2 signoff/ametap_fine.toml`, the run that `make layout` makes, on commit
581535b (2026-12-22, kit ihp-sg13g2, corners tt 1.20 V 27 C, ss 1.14 V 125 C, ff 1.26 V -40 C)
gave the verdict **SIGNOFF PASS**. The table below gives each check.

| check | result |
|---|---|
| lock | 2 of 2: the limits file equals the locked copy |
| drc | zero errors in the kit's KLayout decks, ihp-sg13g2.drc and sg13g2_maximal.drc (density and antenna rules not run) |
| lvs | match, Magic extraction and netgen: ports, wiring, device kinds and sizes |
| pex | extracted netlist, C only |
| spec | fine_monotonic_drawn, step_min_ps >= 0: 4.20 tt, 5.72 ss, 3.02 ff, met |
| faults | code_lines_reversed (tests/faults/code_lines_reversed.patch) fails lvs |
| lef, rebuilt, goals | not applicable: no LEF handed over, no rebuilt view, no goal |

The run takes 1.5 minutes wall and 2.6 CPU minutes on two cores, the fine bench 89 s of it.
