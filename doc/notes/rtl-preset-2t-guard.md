# rtl: the preset guard does not see a preset within four steps of 2T

**Failure (open, for the architecture).** The guard after a preset start (issue 4 case 3:
abandon the preset when the filtered detector does not reverse within four fine steps) catches a
preset near 2T only when it lies more than about four fine codes from the 2T balance. The
detector takes which edge came first, so 2T is a balance point like T with the same sign on
either side: a preset within two or three codes of 2T reverses within four steps, stays, and
raises lock at two periods.

**Run that showed it.** tests/cases/rtl_ctrl_tb.sv with case preset_2T moved to two fine codes
below the 2T balance (copy in /tmp): lock at cycle 29 with the line at 3333.0 ps against
T = 1666.7 ps. The bench's own case preset_2T, six codes below, abandons the preset and locks
at one period (line 1663.0 ps).

**Status.** The control logic implements the guard as the architecture states it; it has no
measure of T, so it cannot tell T from 2T near a balance. Stored codes for a preset must come
from a lock at one period (the lock rule's 'master within 4 LSB of one period' is checked by the
model, not by the logic). Recorded for the lead.
