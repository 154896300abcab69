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

RESULTS_TABLE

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
