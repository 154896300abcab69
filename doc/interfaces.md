# 1. Interfaces

The rules below fix what the architecture leaves open, so that blocks, benches and the logic
written apart fit together.

## 1.1 Nets, supplies and files

- One leaf block a file, `blocks/ametap_NAME.sp`, with one `.subckt`, no `.include` and no models.
  Parents (`ametap_unit`, `ametap_analog`) instantiate leaves by name and include nothing.
- Supplies are the ports `vdd` and `vss`, last in every leaf block and the unit, first in the
  analog top: ngspice takes a port past the hundredth that is named like a parameter (`vdd`) for
  that parameter, which left the 169-port top unpowered with no error
  (doc/notes/analog-port-order.md). Benches feed vdd from `{vdd}`.
- Devices are `sg13_lv_nmos` and `sg13_lv_pmos` with `w`, `l` and `ng`, resistors `rppd` and
  capacitors `cap_cmim`. Each device carries its reason beside it, citing a row of sizing/ where
  one serves.
- Estimated wire loads are `Cw...` capacitors inside the block, each with its estimate.
- No `m=` on a subcircuit of the project's own: repeat the instance.

## 1.2 Codes

Delay rises with every code, in every block, bench, model and the logic.

| word | bits | code | rule |
|---|---|---|---|
| coarse | `c0..c15` | c = 0..15 | thermometer from bit 0 (code c sets bits 0..c-1); element 15 always turns the edge back, so `c15` has no load |
| fine | `t0..t15` | t = 0..16 | thermometer from bit 0; leg i is strong when `t_i = 0` |

A unit's code is written (c, t). The combined code is c·K + t, where K is the number of fine codes
in one coarse step, measured by the logic.

## 1.3 Blocks and ports

| block | ports |
|---|---|
| receiver | `ametap_rx in o1 o2 o3 o4 ob vdd vss` |
| coarse line | `ametap_coarse in out c0..c15 vdd vss` |
| fine interpolator | `ametap_fine in out t0..t15 vdd vss` |
| delay unit | `ametap_unit in out ckc c0..c15 t0..t15 vdd vss` |
| phase detector | `ametap_pd ck d up vdd vss` |
| divider | `ametap_div8 ckb q vdd vss` |
| output buffer | `ametap_obuf in out tap vdd vss` |
| code retimer | `ametap_retime ckc ckf ld rst_n c0..c15 t0..t15 cq0..cq15 tq0..tq15 vdd vss` |
| analog top | `ametap_analog vdd vss clk_in clk90 clk0 clk_div up c_m1_0..15 t_m1_0..15 c_m2_… t_m2_… c_m3_… t_m3_… c_m4_… t_m4_… c_s0..15 t_s0..15 ld rst_n` |

Each master unit takes its own code word (`c_mK_*`, `t_mK_*` for unit K), so that the logic can
step one unit alone when it measures K.

## 1.4 Edges and loads

- A unit is non-inverting: coarse line (2c + 2 NAND inversions), fine interpolator (one inverting
  stage), output inverter.
- The unit's input is coarse element 0: its forward NAND and its turn-back NAND, both of the
  forward NAND's size, with the input on the nmos next to the output. At any code one of the two
  is active and the other is blocked by its other input. This pair is the **unit-input load**.
- Every unit output, PD.ck, PD.d and each OBUF input presents exactly the unit-input load: an
  active NAND2 (other input at vdd) and a blocked NAND2 (other input at vss) of the forward NAND's
  size. No unit output carries anything else but its wire.
- The receiver's four drivers are copies of the unit's output inverter into the same wire, fed by
  one shared pre-driver that copies the fine stage at t = 8, so that their edge is a unit's output
  edge at mid code.
- `tap` is the OBUF's first-stage output. It falls when the buffer's input rises. In the clk90
  copy it is the retimer's fine clock `ckf`; in the clk0 copy it drives an identical copy of the
  retimer's fine clock input, so both buffers see the same load.
- `ckc` is a unit's coarse-line output (the fine stage's input) through a small clock inverter
  inside the unit: it falls when the coarse line's output rises. The slave's clocks the
  retimer's coarse word; each master unit's drives a copy of the retimer's coarse clock input
  (held as between loads), so all five units carry the same load.
- The retimer captures the coarse word on the falling edge of `ckc` and the fine word on the
  falling edge of `ckf` (the slave's rising output edge), both after one load toggle
  synchronised on `ckf`, so both halves of a word load at the same slave edge. The coarse
  selects must have settled before the falling edge reaches each element whose select changed,
  and the fine word before the falling edge reaches the fine stage (benches/retime.py, 400 and
  600 MHz).
- `up` = 1 when the line's edge (PD.d, from U4) came before the reference edge (PD.ck): the line
  is early and delay must rise.
- The reference source reaches `clk_in` through rppd 50 Ω and a 150 fF cap_cmim pad, with 60 ps
  edges. Every other bench drives a block from a copy of the block that drives it in the loop and
  loads it with its real next stage.

## 1.5 Logic

`rtl/ametap_ctrl.sv`, on `clk` = clk_div, with NC = 16 and NF = 16.

| port | dir | width | meaning |
|---|---|---|---|
| `clk` | in | 1 | clk_div |
| `rst_n` | in | 1 | asserts asynchronously; released through two clk flops |
| `up` | in | 1 | the detector's output, asynchronous |
| `run` | in | 1 | 1 track, 0 hold |
| `preset` | in | 1 | start from `c_init`, `t_init` after the period check |
| `c_init`, `t_init` | in | 5 each | stored codes |
| `trim` | in | 5 | signed fine codes (−16..+15) added to the slave's combined code |
| `c_m1`..`c_m4` | out | NC each | master coarse words, thermometer |
| `t_m1`..`t_m4` | out | NF each | master fine words, thermometer |
| `c_s`, `t_s` | out | NC, NF | slave words, to the retimer |
| `ld` | out | 1 | toggles once each time the slave word changes |
| `lock`, `lol`, `cal_fail`, `trim_sat` | out | 1 each | flags |
| `c_m_bin`, `t_m_bin`, `c_s_bin`, `t_s_bin`, `k_bin` | out | 5 each | readback |
| `k_valid` | out | 1 | K measured inside its window (7 to 12); 0 until then, and after three tries out of it |
| `k_retries` | out | 2 | measurements of K taken again (0..2) |

Registers (`run`, `trim`, `preset`, `c_init`, `t_init`) are taken only when two successive
synchronised samples agree.

## 1.6 Simulation

- `ametap/spice.py` writes and runs every deck: `header()`, `netlist()`, `run()`, with one ngspice
  process and one thread a run, in a folder of its own. A failed or missing measure raises an error.
- Mismatch samples of a bench's own use `header(mismatch=True)` and `run(seed=N)` with fixed seeds.
- trap integration. Delay benches use a maximum step of 10 ps or less and say so.

## 1.7 Departures from the architecture

- **Detector hold stage.** A NAND SR latch fed straight from the latch nodes gave a 2.5 ps
  history-dependent offset at tt, so the detector holds its decision in isolation inverters and a
  set/reset stage with a weak keeper (doc/notes/pd-sr-latch-memory.md).
- **Synchroniser.** Its first flop takes `up` on the falling edge of clk_div, so a code is read
  two edges after it is set and the search steps every 2 cycles as planned. Each reading carries
  the mode and whether the words changed since it was taken (doc/notes/rtl-sync-latency.md).
- **Handover.** The planned handover to (c + 1, 16 − K) and (c − 1, K) is a zero step, so an
  error in K, or graded fine steps, move the line the wrong way. K and each handover target are
  measured by walks of their own, each started from a balance of tracking: five balances A B A B A
  of single-unit steps (eight decisions summed after four to reach the balance), which give two
  estimates of the move from state A to state B free of a linear drift; a measurement whose two
  estimates differ by more than one step is taken again. K: A is the common code, B has U1 one
  coarse code away. Up trial: A has U1 at (c, 16), B at (c + 1, t_up); the target becomes
  t_up + round(1 − move), down t_dn + round(−1 − move), from first guesses 17 − K and K − 1
  (8 before K). K is accepted within 7 to 12 and measured again at most twice (`k_valid`,
  `k_retries`). A handover taken within two steps of a reversal and followed by three more
  decisions its way re-measures its target. Where t < 5 the K walk lowers U1 (the architecture
  says 4). The slave's trim carries to the same targets (doc/notes/rtl-handover-average.md).
- **Lock before the K walk.** lock rises at the first balance, and the K walk follows with lock
  held: the walk moves master units alone, and the slave keeps the common code.
- **The slave's own code.** The slave keeps its own code register. Its target is the master's
  code plus the applied trim, carried by the handovers' targets; a target in the slave's coarse
  code it takes, and one in a neighbouring coarse code within one fine code of the handover it
  crossed it holds on the slave's side, so a master that dithers at a fine end moves the slave
  by fine codes and never by a coarse step. It loads the target outright through the wait,
  search and period check, before K is measured and at trim 0, and lock rises only with the
  slave within one code of its target (doc/notes/slave-own-code.md).
