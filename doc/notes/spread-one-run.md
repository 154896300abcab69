# spread: a second run for most samples

**Symptom.** The spread bench ran most samples twice (G8): on signoff's 24 samples by hand with
0fd9d7a's bench (`signoff sim ... spread --corner tt -j 1`, 2026-12-24, the CI run's sigma to the
last digit) 17 of 24, and seed 1 and the nominal by hand (1.45 and 1.31 CPU minutes). Each
second run measured codes the first had measured already.

**Cause.** Two things. The first run placed its second detector test 12 ps off (-8.8 ps for a
target of +3): its prediction took the first edge after the supply ramp as 3 ps short of a
steady one, as it was with the first source edge at 0.8 ns (spread-bench-start note), but since
that edge moved to 2.0 ns (spread-power-up-pulse note) it is 8.4 ps (nominal) and 8.8 ps (seed 1)
long, so five tests left a 3.6 ps bracket and a short run followed. And the nominal's lock lies
at (4, 6.10), at the lower of the dither's codes (4, 6) and (4, 7): with the lock's spread of
0.31 code over samples, one sample in three falls below both codes, and a run across the codes
below followed.

**Fix.** The bench's prediction takes the first edge 8.5 ps long and the line 3.5 ps over four
table units (the nominal's), and one run holds one code more each side of the dither, walking
from the code above it down to the code below and back to its upper code, seven tests. Seed 1,
the nominal and signoff's 24 samples each ran once (doc/spread.md, 6.7).

**Tried.** A walk upwards over six codes, each once, from two below the dither to two above:
seed 1's last two tests read U4 at (4, 8) and (4, 9), three codes above its lock, and the
detector's balance moves by -0.31 ps a fine code of U4 at tt (the pd bench's fit), so its
balance came out 1.3 ps below the run with the tests at the dither and its phase90 0.30 ps
lower. The kept walk ends on the dither's codes.
