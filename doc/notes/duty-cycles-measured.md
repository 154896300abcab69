# Duty bench: one settled cycle measured, not three

**Why.** CI's CPU time rose past its ceiling with this issue's loop, model and logic work, and
the duty bench (75 runs a sign-off) simulated more cycles than its rows read. Each run skipped 3
clk90 cycles and averaged 3.

**Evidence.** In the 75 duty runs of the release run of commit 8c40258 (2026-12-23, schematic
with ametap_fine extracted, every corner and mismatch sample), the duty of each of the three
measured cycles agreed within 0.008 % of the period, and every cycle from the second on lay
within 0.0075 % of the fourth. The first cycle lay up to 0.10 % off.

**Change.** `benches/duty.py` skips 2 cycles and measures 1, so a run simulates 5 periods after
the first source edge instead of 8. By hand at ss (nominal, 2026-12-23) duty_pct read 50.330 %
against 50.329 % with three cycles, clk0 50.576 % in both.
