# Loop settling run at ss: the preset guard fired

**Failure.** The first settling run at ss (2026-12-21, `make loop CORNER=ss`) preset the master to
(0,4), two codes below the code whose four-unit delay was nearest the period, (0,6). The line read
early at (0,4) to (0,7) and first read late at (0,8): four steps up with no reversal, so the logic's
preset guard (design review S3 as first built: no reversal within four fine steps abandons the preset) restarted
the coarse search from minimum delay, as it must, and the run ended before lock was raised again.

**Cause.** The bench's lock estimate could sit a code below the behavioural line's real flip (the
transistor detector, fed a bridge's linear edge against the receiver's real one, adds a few ps; at
ss a low fine code moves the four-unit line by 12 to 20 ps), and "nearest" picks the early side
of the flip half the time. Two codes below that left three to four steps to the reversal, at the
guard's limit.

**Fix.** The lock code is now the first code at which the four-unit line reads late; the preset is
two fine codes below it, so the reversal comes within three steps even when the estimate is a code
off. The guard itself is unchanged.
