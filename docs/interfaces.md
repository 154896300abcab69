# ametap interfaces: the rules every block, bench and the logic keep

The architecture (blocks, ports, budgets) is the plan; this page fixes what it leaves to the
implementation, so that blocks written apart fit together.

## Nets, supplies and files

- One leaf block a file: `blocks/ametap_NAME.sp`, one `.subckt`, no `.include`, no models. Parents
  (`ametap_unit`, `ametap_analog`) instantiate leaves by name and include nothing.
- Supplies are the ports `vdd` and `vss`, always last. Benches feed vdd from `{vdd}` (the header's
  `.param vdd`).
- Devices: `sg13_lv_nmos` / `sg13_lv_pmos` with `w`, `l`, `ng` (junction areas from the kit's
  wrapper); resistors `rppd` (`w`, `l`, `b`), capacitors `cap_cmim` (`w`, `l`). Each device carries
  its reason in a comment beside it, citing the sizing table row (sizing/) where one serves.
- Estimated wire loads are `Cw...` capacitors inside the block, each with its estimate in a comment.

## Codes (R1: delay rises with every code)

- Coarse: N = 24 elements, bits `c0..c23`, thermometer from bit 0: code c sets bits 0..c-1.
  Legal codes are 0..23; the last element always turns the edge back, so even an all-ones word
  (issue 4, case 1) leaves a path.
- Fine: 16 legs, bits `t0..t15`, thermometer from bit 0: code t (0..16) sets bits 0..t-1.
  Leg i is strong when `t_i = 0`, weak when `t_i = 1`, so delay rises with t.
- A delay unit's code is written (c, t); the combined code is c*K + t with K fine codes a coarse step.

## Edges and loads

- Unit input load (UIL): the unit's input inverter, nmos w=1u l=0.13u, pmos w=2u l=0.13u. Every
  unit output, PD.ck, PD.d and each OBUF input presents exactly this inverter as its input stage.
- Units are non-inverting (R4): rising in gives rising out.
- `up` = 1 when the line's edge (PD.d, from U4) came before the reference edge (PD.ck): the line
  is early and delay must rise.
- Benches feed a clock through rppd 50 ohm and a 150 fF cap_cmim pad with 60 ps edges (the receiver
  bench), or from a copy of the block that drives it in the loop (every other bench).

## Simulation

- `ametap/spice.py` writes and runs every deck: `header()`, `netlist()`, `run()`; one ngspice
  process, one thread (`set num_threads=1`), one folder a run. A failed measure raises an error.
- trap integration; delay benches use a maximum step of 2 ps around the measured edges.
