# unit bench: code changes the run must wait for, and first edges that lie

**A coarse jump of more than one glitches the line.** The first unit bench interleaved its codes
and jumped from coarse code 0 to 23: all selects fell together while the forward chain settled,
and a return-node pulse reached the output inside the next slot. The make-before-break select
covers a one-element step only; in the loop and the retimer the coarse code moves by one.
The bench therefore orders its codes so that successive slots differ by one coarse step at
most, and walks a longer way through bridge slots that are not measured.

**An edge can arrive before the select has fallen.** With turn-back NAND 0 as large as the
forward NAND, select s0 was still at 0.19 V when the next edge came 1.1 ns after the code switch
at ss, and code (1, 0) read 317 ps rising against 413 ps falling: the old path through element 0
was still half open. Element 0's select nmos is now twice as wide (0.3u, as every select, since
every turn-back NAND is now that size), and the bench measures the changed element's select at
the earliest time the next edge can reach it and fails the run if it is more than 10 % of vdd
from its rail. The worst select seen over the five corner runs was under 15 mV.

**First edges after a code change.** Measured on the first edge after a change, a slot carries
the change's own transient:

| change (run, schematic) | first edge against steady | seen at |
|---|---|---|
| all 16 legs off at once, (c, 0) to (c, 16) | 4 to 5 ps short, rising | ss 125 C, every (c, 16) after (c, 0) |
| coarse step into a fine sweep, (7, 16) to (8, 16) | 1.8 ps long, rising | ss 125 C |
| one fine step, (8, 7) to (8, 8) | 0.01 to 0.13 ps | every corner |

The first two made coarse steps at ss scatter from 90 to 100 ps and one fine step read 10.8 ps
among steps of 9.0 ps. The codes are now run as a snake: up the coarse codes at t = 0, taking
each full fine sweep on the way, and back down at t = 16, so that successive slots differ by one
coarse step or one fine code. A fine jump of more than one code, and the entry into a fine sweep
after a coarse step, get one bridge slot at the new code before it is measured. The grid takes
82 slots for 77 codes. code_memory_ps (one fine step) and jump_memory_ps (first against steady
edge at each bridge) are printed by every run.
