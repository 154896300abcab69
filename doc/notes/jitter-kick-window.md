# Jitter bench: the fine stage's output is sensitive before its window

**Failure.** After the kicks alternated in sign (doc/notes/jitter-kick-drift.md),
`python3 benches/jitter.py` failed its window check at the fine stage's output y: |h| at the
window's start was 27.5 % of its peak at tt and 28.8 % at ff (2026-12-23).

**Cause.** The window ran from two stages before the node's crossing to two after. The two
stages before y are the coarse line's last return NANDs, 30 to 70 ps each, but y rests high on
its weak legs, so a charge put on it earlier still moves its edge. Single kicks of +-0.4 fC on y
alone (tt, code (4, 9), reltol 1e-4, trtol 1) gave +0.55 ps/fC at the window's start, 17 % of
its peak, for either sign, +0.10 ps/fC 75 ps earlier and +0.03 ps/fC 150 ps earlier.

**Fix.** A node's window reaches three of its own stage delays (from the node before it) before
its crossing and three of the next stage's after it: 267 ps before y's crossing at tt, against
197 ps before.
