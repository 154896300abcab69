# ametap

ametap is a quarter-cycle digital DLL for the forwarded-clock receiver of a die-to-die link. It
takes a 400 to 600 MHz forwarded clock and delivers a sampling clock 90 degrees behind it (417 to
625 ps), in IHP SG13G2 (sg13_lv devices, rppd, cap_cmim) at 1.2 V +- 5 %, -40 to 125 C. Its fine
line is a coupled strong/weak inverter interpolator in digital form: one inverting stage sums 16
thermometer-coded legs, each an always-on weak inverter and a strong tri-state increment graded
so that every step is equal. It switches rail to rail and needs no bias mirror, so no mirror's
low-frequency noise moves every stage at once.

## 1. Design

A master line of four identical delay units is locked to one period of the forwarded clock, and a
fifth unit, the slave, follows the master's code plus the trim in a code register of its own,
to place clk90 a quarter period behind clk0 without a coarse step while locked.

```
 vdd ─► FILT (rppd 23 to 28 ohm, 0.06 mm2 of nmos and MIM decoupling) ─► vdda: every analog block below
 clk_in ─► RX ─┬─ drv ─► U1 ─► U2 ─► U3 ─► U4 ─────────────────────► PD.d ─┐
 (pad: rppd    ├─ drv ─────────────────────────────────────────────► PD.ck │ up
  50 ohm,      ├─ drv ─► US ─► OBUF ─► clk90     US codes ◄─ RETIME ◄──┐   │
  150 fF)      ├─ drv ─────► OBUF ─► clk0 (reference edge, same buffer)│   │
               └─ drvb ─► DIV8 (TSPC) ─► clk_div (50–75 MHz) ─┐        │   ▼
                          CTRL (rtl/ametap_ctrl.sv, on clk_div): synchroniser, preset with a
                          period check, coarse search, majority filter, fine tracking, handover,
                          K measurement, trim, lock/lol/cal_fail ─► a code word per master unit,
                          the slave word and its load toggle
```

The logic stays on vdd; its words enter vdda's blocks as gates only. One filter feeds the master
line and the slave alike, so the loop takes out its DC drop, which the model carries
(doc/supply-filter.md). Each unit is a 16-element NAND coarse line, whose element 0 is the unit's input, the fine stage and
an output inverter (322 transistors, non-inverting); the delay rises with every code. The 90
degree edge is clk90 - clk0. The logic measures K, the fine codes in one coarse step, after lock
and hands over between the fine ends and the coarse code by it. Blocks are in `blocks/` (one
hand-written subcircuit a file), benches in `benches/`, the logic in `rtl/`, the edge model, its
fit and the bench helpers in `ametap/`, sizing tables in `sizing/`, the logic's flow configuration in `flow/`, and documents in `doc/`
(interfaces, design review, loop run time, notes on each design failure).

## 2. Results

The fine interpolator is drawn (doc/layout.md), and every delay unit of every bench simulates its
capacitance extraction; every other block is schematic with estimated wire loads. The table below
gives each specification row at each corner from CI (`bash .ci/run` with an empty HOME and
CI=true) on a clean clone of commit da2300a (2026-12-25, this 8-core machine). It ended
**SIGNOFF OPEN** for ametap: every row was met but logic_bench (32 of 226 cases) and
model_agreement at ss (its figure withheld), both listed in pending; the filter and buffer faults
were caught, the model fault's recorded form was not (listed), and the logic fault can't be caught
while logic_bench fails (pending). signoff/ametap_fine.toml ended **SIGNOFF PASS**. The run took
275.6 CPU core-minutes and 54.7 wall minutes, over the ceiling of 200 (ci_cpu, pending), and
.ci/run exited 0. The unit's figures are at each corner's own temperature unless a temperature is
named; the loop's figures come from its two runs (doc/loop-runtime.md), with the detector balance
measured on transistors.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| delay_min_ss: unit at (0, 0) | <= 395 ps | | 288.27 (125 C), 288.12 (-40 C) | | met |
| delay_max_ff: unit at (15, 16) less one step | >= 625 ps | | | 868.72 (-40 C), 980.64 (125 C) | met |
| fine_overlap: fine range beyond one step | >= 20 % | 78.62 | 68.02 | 81.01 | met |
| fine_monotonic: smallest fine step | >= 0 ps | +6.72 | +9.44 | +4.40 | met |
| lock_tt, lock_corners: loop locks and holds at the transistors' pair | 1 | 1 | 1 | 1 | met |
| static_error_ss: mean clk90 - clk0 - T/4 | <= 12 ps | 2.11 | 0.18 | 3.82 | met |
| power_tt: analog power at 500 MHz | <= 5 mW | 1.31 | 0.97 | 1.80 | met |
| model_agreement: model against transistors, each on its own turn | <= 20 % | 4.23 | withheld: the model's line 3.3 to 7.1 ps off | 1.98 | missed at ss, pending |
| spread_mismatch: sigma of 24 samples, tt | <= 6.667 ps | 5.47 | | | met |
| duty_corners: clk90 duty, 600 MHz | 47 to 53 % | 50.00 | 49.93 | 50.16 | met |
| duty_mismatch: 24 samples a corner | 47 to 53 % | 48.91 to 50.76 over all 72 | | | met |
| supply_ripple: clk90 pk-pk, 20 mV at 10 MHz | <= 30 ps | 15.35 | 19.08 | 12.35 | met |
| supply_ripple_ss_cold, supply_ripple_tt_cold: the same at -40 C | <= 30 ps | 19.99 (1.14 V) | 24.16 | | met |
| supply_ripple_ss_cold_bcs: the same at -40 C, rppd, cap_cmim and hbt at bcs | <= 30 ps | | 28.44 | | met |
| lock_time: worst of 400, 500, 600 MHz from reset | <= 256 cycles | 59 | 47 | 64 | met |
| logic_bench: failures | 0 | 32 of 226 cases | | | missed, pending |
| flow_setup, flow_hold: routed logic, slow and fast Liberty, 5 % derate | >= 0 ns | setup +0.707, hold +0.053 | | | met |
| flow_violations: routing and DRC | 0 | 0 | | | met |
| flow_lvs: the platform's KLayout LVS deck on the routed logic | 0 mismatches | 0 | | | met (stands in for the stock make lvs, pending flow_lvs) |
| logic_power (stretch): logic at 75 MHz | reported | 5.71 mW | | | reported |
| random_jitter (stretch): slave path, 1 to 250 MHz, estimate | <= 1 ps rms | 0.336 | 0.520 | 0.220 | estimate by hand on 25d3746 (doc/jitter.md), stale since; out of CI, not measured in this run |

supply_ripple at every crossing of 1.14 and 1.26 V with -40 and 125 C on tt, ss and ff
transistors, and on tt and ss with the passives at bcs, is in doc/crossings.md 8.6 and the
datasheet; the worst is ss at -40 C with bcs passives.

The drawn block's own configuration (signoff/ametap_fine.toml: DRC zero errors, LVS match,
capacitance extraction and the smallest fine step of the extracted interpolator at tt, ss and ff)
passed. The transistors' pair is (4, 5)/(4, 6) at tt, (1, 10)/(1, 11) at ss (the handover twin of the
model's (2, 1)/(2, 2), reached from a preset across the handover) and (7, 7)/(7, 8) at ff, where
the settling run settled (doc/notes/loop-lock-point.md, doc/notes/loop-start-handover.md).
The duty-cycle and supply-ripple benches are described in doc/slave-path.md, the jitter estimate in doc/jitter.md, the logic's flow in doc/flow.md, the spread bench in doc/spread.md and the crossings in doc/crossings.md.

The block figures below are each from their own bench (schematic, before the fine interpolator
was drawn and before the buffers' stage 2 was widened; runs named in the notes).

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| unit | power at (8, 8), 500 MHz | 190 uW | 166 uW | 218 uW |
| unit | coarse step | 60 to 63 ps | 93 to 98 ps | 44 to 46 ps |
| unit | largest fine step | 7.9 ps | 10.8 ps | 6.3 ps |
| detector | resolve time | 191 ps | 283 ps | 134 ps |
| detector | offset sigma, 24 seeds | 2.02 ps | 2.79 ps | 1.44 ps |

![Delay unit tuning at every corner](doc/plots/tuning.png)
![Lock transient of the whole loop at tt](doc/plots/lock_tt.png)

`doc/plots/plot_runs.py` draws both plots from the run folders named in their titles.

## 3. Open items

Everything not yet met or not yet built stands in `signoff/pending` with its reason, and CI
prints that list. The larger ones are these. model_agreement is met at tt and ff, but at ss the
model's line on coarse code 1, where the loop now holds its codes, lies 3.7 to 7.5 ps from the
transistors', past the 4 ps within which the loop bench accepts the model, so the figure is
withheld there (doc/notes/model-line-ss.md). supply_ripple holds at every crossing run, with
the passives by process and at bcs, by 1.56 ps at its worst, ss at -40 C with bcs passives, which
0.19 mm2 of MIM beside the filter's bank brings inside it (doc/notes/supply-ripple-bcs.md). The logic's averaged handover trials and K walk miss 32 of the
logic bench's 226 cases, most of them handover targets one code off
(doc/notes/rtl-handover-average.md), and the logic fault can't be caught while they do. On the
loop bench's records of the current tables the agreement check no longer sees the planted 10 ps
error of the tt model's detector, which moves no turn code there (pending). CI took 275.6 CPU
core-minutes, over the ceiling of 200 (ci_cpu). The jitter estimate stands out of CI for its cost
and is stale (doc/jitter.md). The filter fault is caught in CI by the filter's own test; the
circuit fault and the model fault on the whole loop bench run only at a release.

## 4. Set-up, use and sign-off

The machine needs these tools on PATH, which `.ci/run` checks by name before its tests,
stopping on the first one missing: ngspice 45 with the kit's OSDI models (built with KLU),
Icarus Verilog 13 (iverilog, vvp), Yosys with read_slang built in, OpenROAD, KLayout, and
`signoff`, the project's sign-off tool; OpenROAD-flow-scripts under `$FLOW_HOME`; the IHP SG13G2
kit under `$PDK_ROOT`; GNU make and patch, which `.ci/run` installs from Debian when missing; and
Python 3.11 with the packages of requirements.txt (cocotb among them), which both commands below
install on their first run. doc/README.md indexes the documents and the design-failure notes.

```
make loop CORNER=ss      # the whole analog top on transistors, logic through d_cosim, from a preset two logic steps short of lock
make layout              # draw the fine interpolator, DRC, LVS, extraction; the units then use it
make extract             # the drawn interpolator's extraction alone, which loop, fit, model and pytest need
make datasheet           # doc/datasheet.md from the last sign-off run (RUN_DIR=build/signoff)
make flow                # the control logic through the stock OpenROAD flow, routed, about 35 CPU minutes
make filter              # the supply filter: kit capacitance and leakage, response, the drop at ff 600 MHz
make ripple-sweep        # slave-path movement against ripple frequency at ss and its plot, about 25 CPU minutes
make ripple-crossings    # supply_ripple at every crossing of supply, temperature, process and passives, its record, about 140 CPU minutes
make slave-steps         # the slave's coarse steps from the logic bench, tests/cases/slave_steps.json
make retime-sweep        # every one of those steps on transistors at ss and tt, records in doc/records, about 125 CPU minutes
make test                # pytest, then signoff run on each configuration, as CI runs it
```

The whole loop takes about two hours a corner on one core. `make loop CORNER=ss` from a fresh
clone of eaa94b9 (2026-12-24, schematic with ametap_fine extracted, 129.5 CPU minutes) started at
(1, 8), two logic steps below the model's lower code (2, 1) across the handover, locked at divided
cycle 39 with its dither at (1, 10) and (1, 11), code for code with the model on the same start,
removed 80.8 ps of phase against the model's 94.7 (14.7 %) and held clk90 - clk0 - T/4 at -3.39 ps
(doc/records/loop_full_ss.log, doc/loop-runtime.md, 4.4). The Makefile's other targets
(the loop bench's two-run form, the fit, the model against the transistors on a phase step, the
logic bench and the slave code-step sweep) are listed by its help target.

`signoff` is the project's sign-off, and `make test` runs `signoff run signoff/ametap.toml` whole.
It runs the benches at the typical, slow and fast corners and holds every figure to the
specification's locked limits (`signoff/ametap.limits.toml`). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything failing stands in
`signoff/pending`, which is not a sign-off. CI runs `.ci/run`, which installs what the project
uses, runs `make test` and prints its CPU and wall minutes.
