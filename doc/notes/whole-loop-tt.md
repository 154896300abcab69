# whole loop at tt: locked, but the model and the edge count disagree

**Run.** `make loop CORNER=tt` (benches/loop_full.py, schematic, run of 2026-12-22, 852 ns, 181
wall minutes). Figures in doc/loop-runtime.md, section 4.3.

**Failure.** The bench exits 1. The loop locked at (4,10)/(4,11) with clk90 - clk0 - T/4 = -0.48
ps and the dither began at divided cycle 36, as in the model; but 24.0 ps were removed against the
model's 65.0 ps (the model's dither is (5,0)/(5,1), a handover further), lock came after three
counted reversals against four, and the edge count failed its first-edge test at 185 ns.

**Cause.** Not analysed yet. The edge count is taken from the release, while the logic still
searches up from minimum delay, where the line is shorter than a period; that is the likely cause
of the count's miss, not the circuit. The two-run loop bench at tt also settles at (4,10)/(4,11)
(doc/notes/fault-u4-fine-word.md, clean column), so the model's lock code at tt is the one to check
against the fitted table.

**Fix.** Open: start the edge count after the preset's search, and find why the model from reset
names (5,0) at tt. Listed as whole_loop_tt in signoff/pending.
