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

## Where the implementation departs from the architecture, and why

- **Detector hold stage.** The architecture names a NAND SR latch after the regenerative latch.
  Fed straight from the latch nodes it gave a 2.5 ps history-dependent offset at tt; the detector
  now has isolation inverters and a set/reset hold stage with a weak keeper (0.12 ps;
  docs/notes/pd-sr-latch-memory.md).
- **Retimer ports and clock.** The retimer has an `rst_n` port (issue 4, case 1), and it is
  clocked from the slave unit's own output, not after the output buffer, with an equal dummy on
  every other unit output and receiver driver (docs/notes/analog-retime-tap.md).
- **Receiver drivers.** Each of the four drivers is the unit's output inverter exactly, into the
  same wire as a unit's output hop, so U1 and the slave see the edge that U2 to U4 see (R11;
  docs/notes/rx-driver-match.md).
- **Synchroniser.** Its first flop takes `up` on the falling edge of clk_div, so a code is seen two
  edges after it is set and the search steps every 2 cycles as the architecture plans; the line and
  detector then settle within half a divided-clock cycle (docs/notes/rtl-sync-latency.md).
- **Coarse line.** N = 24; the last element always turns the edge back, and each element's select
  comes through a skewed inverter (make-before-break, issue 4 case 2).
- **Lock flag.** The logic cannot measure the period, so "the master within 4 LSB of one period"
  is not part of lock; the model must check it (not built yet).
