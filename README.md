# ametap

ametap is a quarter-cycle digital DLL for the forwarded-clock receiver of a die-to-die link. It
takes a 400 to 600 MHz forwarded clock and delivers a sampling clock 90 degrees behind it (417 to
625 ps), in IHP SG13G2 (sg13_lv devices, rppd, cap_cmim) at 1.2 V +- 5 %, -40 to 125 C. Its fine
line is a coupled strong/weak inverter interpolator summed in digital form: every fine stage sums 16
thermometer-coded legs (an always-on weak inverter and a strong tri-state increment), switches rail
to rail and needs no bias mirror, so no mirror's low-frequency noise moves every stage at once.

## Block diagram

```
 clk_in ─► RX ─┬─ drv ─► U1 ─► U2 ─► U3 ─► U4 ─────────────────────► PD.d ─┐
 (pad: rppd    ├─ drv ─────────────────────────────────────────────► PD.ck │ up
  50 ohm,      ├─ drv ─► US ─► OBUF ─► clk90        US codes ◄─ RETIME ◄─┐ │
  150 fF)      ├─ drv ─────► OBUF ─► clk0 (reference edge, same buffer)  │ │
               └─ drvb ─► DIV8 (TSPC) ─► clk_div (50–75 MHz) ─┐          │ ▼
                          CTRL (rtl/ametap_ctrl.sv, on clk_div): synchroniser on up, preset,
                          coarse search, majority filter, fine tracking, handover, lock flags
                          ─► master codes to U1–U4, slave codes + load toggle to RETIME
```

Each unit (master U1–U4 and slave US, identical) is an input inverter, a 24-element NAND coarse
line, the two-stage fine interpolator and an output inverter; delay rises with every code. The 90
degree edge is clk90 − clk0. Blocks: `blocks/` (one hand-written subcircuit a file); benches:
`benches/`; logic: `rtl/`; the runner and the loop bench: `ametap/`; sizing tables: `sizing/`.

## Results

All figures below are from the schematic, with estimated wire loads; no block is drawn yet. The
loop figures come from the loop bench (`benches/loop.py`, the specification's two-run form:
a settling run with behavioural units fitted at the corner, then sixteen reference cycles on
transistors alone; doc/loop-runtime.md says why); each names its run. Figures are those of the
CI run of 2026-12-21 on a clean clone made after the last change to a circuit or bench (`bash
.ci/run`: `signoff run signoff/ametap.toml`, verdict SIGNOFF OPEN, 7 of 18 rows met, the rest in
signoff/pending); hand runs before it (`make loop CORNER=..`, `python3 benches/unit.py --corner ..
--temp ..`) agreed to within the last fix (doc/notes/loop-obuf-load.md).

| specification row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| lock_tt: loop reaches and holds lock | 1 | 1 | | | loop: settling run locked in 19.2 divided-clock cycles and held; reference run on transistors: every edge counted, correction of the right sign both ways | met |
| lock_corners | 1 | 1 | 1 | 1 | loop, each corner (ss and ff: 22.2 cycles) | met |
| static_error_ss: mean 90 degree error | <= 12 ps | 4.2 | 6.1 | 4.6 | loop, reference run on transistors at the settled dither codes, weighted by the settling run's dither | met (the row binds at ss) |
| power_tt: analog power, 500 MHz | <= 5 mW | 0.93 | 0.80 | 1.32 | loop, reference run on transistors | met |
| delay_min_ss: unit at minimum code | <= 395 ps | | 489 (125 C), 468 (-40 C) | | unit bench | not met |
| delay_max_ff: unit max less one step | >= 625 ps | | | 1550 (-40 C), 1669 (125 C) | unit bench | met |
| (unit at minimum code, for reference) | | 343 | | 248 (-40 C) | unit bench | |
| fine_overlap: fine range beyond one step | >= 20 % | 93.3 | 106.7 | 75.0 | unit bench | met |
| fine_monotonic: smallest signed fine step | >= 0 ps | +1.33 | +3.10 | +0.66 | unit bench | met |
| model_agreement, spread_mismatch, duty_corners, duty_mismatch, supply_ripple, lock_time, logic_bench, flow_* | | | | | | not built yet (signoff/pending) |
| random_jitter (stretch) | <= 1 ps rms | | | | | not built yet |

Other figures (schematic, by bench and corner): unit power 264 uW at tt (unit bench in CI, code (12,8));
detector offset 0.0 ps at every corner, resolve 284 / 432 / 198 ps at tt / ss / ff (pd bench);
divider ratio 8 at 350 to 700 MHz at every corner (div8 bench); receiver delay 66 ps at tt (rx
bench); the four master units within 0.22 ps of each other at code (2,9), tt (match bench);
retimer reset and load correct at every corner, 3 cycles a load (retime bench).

![Loop settling at tt](doc/plots/lock_tt.png)
![Delay unit tuning at ss and ff](doc/plots/tuning.png)

The plots are made by `doc/plots/plot_runs.py` from the runs named in their titles.

The unit's open problems, each in signoff/pending: its minimum delay at ss (489 ps at 125 C) is
over the 395 ps row and over a quarter period at 600 MHz (417 ps), so at ss the line cannot yet
serve 600 MHz; its fine steps are uneven (largest 36.7 ps at tt and 53.1 ps at ss, against an 8
ps LSB budget at ss), which costs static error; its coarse step is about 100 ps at ss (80 ps budget).

Every figure is from the schematic (no block is drawn yet) with estimated wire loads, and names
the bench and corner that made it. Rows not yet met, and everything of the specification not built
yet, stand in `signoff/pending` with their reasons; CI prints that list.

## Set-up and use

The machine needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff` (the project's sign-off tool, see below). Python packages:
`python3 -m pip install -r requirements.txt`.

```
make loop CORNER=tt      # the main job: the closed loop at 500 MHz, typical corner
make test                # the tests: pytest, then signoff run on each configuration in signoff/
```

`bash .ci/run` installs what the project uses and runs `make test`, as CI does.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it: `make test` runs
`signoff run signoff/ametap.toml`, whole. It runs the project's benches at the typical, slow and
fast corners and holds each figure to the specification's locked limits
(`signoff/ametap.limits.toml`). Its last line is the verdict: only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything failing stands in `signoff/pending`; it is not a sign-off.
