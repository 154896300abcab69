# 9. Logic implementation

The control logic, rtl/ametap_ctrl.sv, is taken through the stock OpenROAD-flow-scripts flow for
ihp-sg13g2 to a routed block, with a design configuration of the project's own in
flow/ametap_ctrl/. The flow bench (`benches/flow.py`) runs the whole flow in a fresh folder, runs
the flow's KLayout DRC target on the result, and then times the routed block on the flow's own
extraction with the project's constraints, one Liberty corner at a time
(flow/ametap_ctrl/figures.tcl). Every figure below is from the extracted layout of its run
(OpenRCX on the routed block), not from a schematic or a model.

## 9.1 Flow settings

The flow is used as installed; the table below lists every setting that differs from the
platform's defaults, with its reason.

| setting | value | reason |
|---|---|---|
| Liberty | the kit's own views under PDK_ROOT (revision 0.1.4) | the platform carries an older copy (0.1.3) with other tables |
| CORNERS | slow, fast | the flow repairs both corners, not the typical one alone |
| front end | slang | SystemVerilog as written |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.50 | at 40 % global routing stopped on congestion (doc/notes/flow-grt-congestion.md) |
| tracks | 0.48 um across, 0.42 um along, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| global routing adjustment | 0.30 | fewer full tiles for the detailed router |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | repair past zero, not to it |
| TNS_END_PERCENT | 5 | the worst path first, then 5 % of the rest, for run time |
| fill | fill cells only, no decaps, placed before detailed routing | the flow's own fill step runs after routing and places decaps |
| NUM_CORES | 1 | at 2 the timing repair ran on 2.5 cores and took a fifth more CPU time |

## 9.2 Constraints

The clock on `clk` has the highest divided rate, 75 MHz (13.333 ns), with 0.10 ns of setup and
0.05 ns of hold uncertainty for the forwarded clock's jitter through the divider. A 5 % derate is
set in the constraints themselves (set_timing_derate, early 0.95 and late 1.05, on every cell and
net, data and clock), so the flow's repairs and the bench's timing both carry it. The ports are
constrained as in the table below.

| ports | constraint | reason |
|---|---|---|
| `up`, `rst_n` | at most 2 ns to the first flop, no hold check | asynchronous: the detector's output on the reference clock, and the reset, whose release two flops synchronise |
| `run`, `preset`, `c_init`, `t_init`, `trim` | the same | quasi-static registers, taken when two synchronised samples agree |
| master and slave code words, `ld` | at the pins within 2.5 ns of `clk` | the line and detector need 2T + 0.6 ns (3.9 ns at 600 MHz) of the half cycle before the falling edge, and the retimer takes the slave word two slave edges after `ld` |
| flags and readback | within one period | a register interface synchronises them |

Every input is driven by sg13g2_buf_4 and every output carries 20 fF. Recovery and removal of the
reset flops are timed with the rest.

## 9.3 Floorplan and cells

The table below describes the routed block of the run named in 9.4.

| figure | value |
|---|---|
| die | 532 x 532 um (0.283 mm2), core 0.246 mm2 |
| utilisation | 31.9 % routed |
| cells | 5,873 after synthesis, 442 of them flip-flops (0.074 mm2); 5,939 standard cells routed, fill cells apart |
| clock tree | setup skew 0.31 ns in the flow's final report |

The slave's own code register (doc/notes/slave-own-code.md) added 54 flip-flops and about 1,400
cells to the block of 40522e1 (388 flip-flops, 4,452 routed cells, 0.222 mm2).

## 9.4 Figures

The bench's last full run, `python3 benches/flow.py` on commit ad225c6 (the slave's own code
register with its target registered, 2026-12-24, a run folder of its own, 24.5 CPU minutes, one
thread), gave the figures below. The slow and fast corners are the kit's Liberty views at 1.08 V
125 C and 1.32 V -40 C, wider than the specification's 1.14 to 1.26 V; the kit has no view at
1.14 V.

| figure | slow | fast | typical | row |
|---|---|---|---|---|
| setup_slack_ns: worst setup, recovery or max-delay slack | +0.5645 | +1.6097 | +1.2235 | >= 0 at slow and fast: met |
| hold_slack_ns: worst hold or removal slack | +0.1806 | +0.0474 | +0.0972 | >= 0 at slow and fast: met |
| route_violations | 0 | | | 0: met |
| logic_power_mw at 75 MHz | | | 5.39 | reported, no limit |

route_violations is the sum of the detailed router's DRC errors, the antenna-violating nets of
its last check, the final report's max-slew, max-capacitance and max-fanout violations, and the
items of the platform's KLayout minimal DRC deck (`make drc`) outside the global density rules;
every one was 0. That deck also reports one item under each global density rule (active area,
Metal1 to Metal5 and their fill coverage, TopMetal1 and TopMetal2): these are windows over the
whole die, which the die's own fill meets around the block, so the bench prints them and does
not count them.

lvs_mismatches (row flow_lvs, at most 0) stands in for the flow's `make lvs`, which fails as
installed (9.5). The bench runs the platform's own KLayout LVS deck
(platforms/ihp-sg13g2/lvs/sg13g2.lvs, batch mode, deep, one thread) on 6_final.gds against
6_final_concat.cdl, the CDL that make builds for that target (write_cdl of 6_final.odb, then the
platform's sg13g2_stdcell.cdl), and counts the circuits, nets, pins, devices and instances that
the deck's report does not match; the deck's own verdict must agree. A later run of the bench, by
hand on the content that added it (2026-12-24, 20.6 CPU minutes), gave 0: the netlists match, with
6,009 instances, 6,372 nets and 45 circuits compared, in 86 CPU seconds.

die_area_um2 and cell_area_um2, which no row reads, are the final report's
finish__design__die__area and finish__design__instance__area__stdcell (6_report.json), each
present and above zero or the bench fails; the datasheet gives them from the sign-off run. By
hand on the content of 89b5600 (benches/flow.py, 2026-12-24, 16.3 CPU minutes): die 283,961 um2
(0.284 mm2), standard cells 78,717.7 um2 (6,009 instances, utilisation 0.32); setup +0.707 ns,
hold +0.0525 ns, no violation, lvs_mismatches 0, logic power 5.71 mW vectorless.

The slave word and `ld` were first computed from the master's next code in the same cycle, and
setup missed by 1.28 ns at the slow corner there; they follow the registered master code, one
divided cycle later (doc/notes/flow-setup-slave-word.md). The slave's own rule then took its
target from that code's carry in the same cycle and missed setup by 1.09 ns at the flow's repair;
the target is now registered, so the slave runs two divided cycles behind the master
(doc/notes/slave-own-code.md). The worst hold path is at the fast corner.

The power takes `up` at 0.5 transitions a cycle, as in a dither, and every other input held; the
activity spreads from those inputs and from the clock. The run of 40522e1 split its 4.33 mW into
1.56 for the clock tree, 1.68 for the flip-flops and 1.10 for the gates; this run's 5.39 mW was
not split.

## 9.5 Not run

The flow's `make lvs` fails as installed and is not run; the platform's configuration leaves its
KLayout LVS deck unset. The bench runs that platform's deck directly in its stead (9.4). The flow's metal density fill (USE_FILL) was
not used, since the block is not a die. The run takes about 25 CPU minutes, most of it in
detailed routing.
