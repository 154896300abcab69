# 10. Random jitter (estimate)

## 10.1 Method

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter that the slave path adds to clk90 is an estimate from two simulated quantities, after the
impulse-sensitivity treatment of rail-to-rail switching in "Analysis and Design of
Low-Phase-Noise Ring Oscillators" (Dai and Harjani), sections 2 and 3. No run here has noise in
it, and no jitter of a noiseless run is given as random jitter. The equations stand in
ametap/jitter.py and the bench is `benches/jitter.py`.

The path is the one of section 7.1 with the clk90 buffer alone: the pad source, the receiver with
its loads, the slave unit at the model's 500 MHz lock code, and the clk90 buffer into eight clock
pins and its retimer tap. Its nodes are those the rising clk90 edge passes: the receiver's
inverters, pre-driver and US driver, the coarse elements in use, the fine stage's output, the
unit's output inverter and the buffer's four stages, 12 + 2c nodes at coarse code c.

The impulse sensitivity h_n(tau) is the shift of the clk90 edge per charge put on node n at
instant tau of the cycle. Each node takes 20 kicks, 16 over its window (three stage delays either
side of its crossing) and 4 over the rest of the cycle, each a 4 ps triangle of current sized to
shift the node's edge by about 1.5 ps. All kicks share one transient at 500 MHz (trap, 10 ps
largest step, trtol 1). The nodes kicked in one cycle lie four stages apart, with charges of
alternating sign, and each kick's shift is read at the crossing two stages on, less the shift
two stages back (doc/notes/jitter-kick-budget.md). A last cycle for each group kicks each node
again with twice the charge, to check that the shift is linear.

The device noise comes from .noise, at the instant of every kick of every node. The devices that
drive the node, those joined to it through channels and the drivers of their static gate lines,
are copied and held at the node voltages of that instant from an unkicked run, the node itself on
a source whose current carries the noise. Each device's flicker generators are kept apart from its
white ones (channel thermal, gate and junction shot, terminal resistances). The white part adds
over the cycle weighted by h_n(tau)^2, the flicker part by h_n(tau) itself, and the timing density
is integrated from 1 to 250 MHz offset.

## 10.2 Figures

The table below gives the estimate at each corner from `python3 benches/jitter.py --corner C`,
run by hand on 2026-12-23 on commit 55e183b with this bench added, schematic with the extracted
fine interpolator. The row random_jitter is at most 1 ps rms (stretch), and the estimate is
within it at every corner.

| figure | tt, 1.20 V, 27 C | ss, 1.14 V, 125 C | ff, 1.26 V, -40 C |
|---|---|---|---|
| slave code, nodes | (4, 9), 20 | (2, 3), 16 | (8, 2), 28 |
| rj, 1 to 250 MHz | 0.342 ps | 0.545 ps | 0.219 ps |
| white, all blocks | 0.324 ps | 0.516 ps | 0.206 ps |
| flicker, all blocks | 0.111 ps | 0.174 ps | 0.074 ps |
| receiver, white / flicker | 0.161 / 0.056 ps | 0.287 / 0.093 ps | 0.093 / 0.033 ps |
| coarse line, white / flicker | 0.215 / 0.084 ps | 0.326 / 0.129 ps | 0.157 / 0.061 ps |
| fine stage, white / flicker | 0.092 / 0.017 ps | 0.104 / 0.014 ps | 0.035 / 0.003 ps |
| unit output inverter, white / flicker | 0.098 / 0.034 ps | 0.148 / 0.054 ps | 0.045 / 0.018 ps |
| clk90 buffer, white / flicker | 0.122 / 0.029 ps | 0.211 / 0.046 ps | 0.076 / 0.018 ps |
| L(f) at 1, 10, 100 MHz | -138.8, -145.0, -146.6 dBc/Hz | -134.9, -141.0, -142.6 dBc/Hz | -142.4, -148.8, -150.5 dBc/Hz |
| worst linearity at twice the charge | 10.2 % (b4) | 8.9 % | 5.9 % |
| worst window end, of the node's peak | 19.1 % (r4) | 17.5 % | 15.4 % |
| CPU minutes | 5.75 | 4.41 | 9.39 |

The white part is most of the jitter, and its floor is flat to 250 MHz because each cycle's
shift is independent of the next. The flicker corners of the switching devices lie at hundreds of
megahertz at the instants of their swing, yet from 1 MHz up the flicker part stays about a third
of the white one. The coarse line and the receiver carry most of it, as they hold most of the path's nodes,
and ss is the largest, with the slowest edges. The plot below gives the phase noise by source at
tt from the same run.

![Slave-path phase noise by source at tt, an estimate](plots/phase_noise.png)

`python3 benches/jitter.py --corner tt --png doc/plots/phase_noise.png` draws the plot.

## 10.3 Checks and accuracy

Every run fails when a kick's shift at twice the charge differs from its shift at the charge by
more than 15 %, when |h| at a window's end exceeds 25 % of its peak, when the two unkicked cycles
differ by more than 0.2 ps, or when the edge reaches a kicked node moved by more than 4 ps by the
kicks before it. The linearity bound holds room for the readings' own step noise, about 0.05 ps
each against a 1.5 ps shift. The same bench with ngspice's default truncation tolerance gave
0.360 ps at tt against 0.341 ps with trtol 1 (kicks of 50 mV, an earlier form of the bench), but
its sensitivities carried 0.2 to 0.5 ps of step noise and its linearity check failed
(doc/notes/jitter-kick-steps.md). The other failures on the way and their fixes are in
doc/notes/jitter-kick-size.md, jitter-kick-bump.md, jitter-kick-drift.md and
jitter-kick-window.md.

The bench takes 4.4 to 9.4 CPU minutes a corner, about 20 for the three, against a target of
about 3 a corner: 89 cycles of the whole path at 300 to 500 time points each.

## 10.4 What the estimate leaves out

The source's own noise (rppd and the pad) and the supply's are not the slave path's and are left
out, as are the clk0 buffer and the correlation of clk90 with clk0 through the common receiver,
which would take the receiver's share out of clk90 - clk0. Each device's noise counts only on
the node it drives; what reaches other nodes through gate and Miller capacitance, the noise of
gate-line drivers more than one stage back, and the code lines held by ideal sources are left
out. The bias of each instant is quasi-static: the stage's current at that instant's terminal
voltages. The flicker part is taken at baseband, without its images around the clock's
harmonics, and the flicker of a device keeps its spectral shape through the cycle. A kick's shift
that appears only after the stage two on from the kicked node is not read. The devices are
nominal, with no mismatch sample, and the loop's own noise and dither are not in the path.
