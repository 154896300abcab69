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

## One trailing period, the search stopped at lock

**Why.** CI on a clean clone of f8a689b still spent 21.1 CPU minutes on the duty bench (G8).
Each run simulated two periods after its measured cycle, and ran the model's whole search from
reset (lock, then the K walk and the handover trials, 560 to 710 cycles) for its lock code.

**Change.** The measured cycle runs from the first rising clk90 crossing after SKIP periods to
the next, so its closing rise comes at most two periods after SKIP at any path delay: one
trailing period holds it, and a run simulates 4 periods after the first source edge instead of
5 (tests/test_duty.py). The search stops on the cycle that raises lock: up to there it is the
same run, and its lock_code is the whole search's (the same code at tt, ss and ff at 400, 500 and
600 MHz; tests/test_slavepath.py compares the two runs cycle by cycle at ss and ff 600 MHz). It
took 0.29 to 0.43 CPU seconds against 0.50 to 0.68 for the whole search, under a twentieth of a
run either way. The runs of --samples go one at a time.

**Check.** By hand at tt (benches/duty.py, schematic with ametap_fine extracted, 2026-12-24),
the bench of commit 0fd9d7a against this one, two runs each: every figure the same to the last
digit (nominal duty 50.048 %, clk0 50.071 %, pad 49.994 %; seed 1 duty 49.809 %, clk0 49.824 %,
pad 49.993 %; lock code (3, 3)), CPU minutes 0.20 and 0.22 against 0.16 nominal, 0.26 and 0.28
against 0.22 for seed 1. The nominal at ss and ff, the same way: duty 49.927 % and 50.126 %, clk0
50.044 % and 49.814 %, identical before and after; 0.26 against 0.19 and 0.28 against 0.25 CPU
minutes.
