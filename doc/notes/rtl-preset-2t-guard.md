# rtl: the preset guard does not see a preset within four steps of 2T

**Failure.** The guard after a preset start (design review S3 as first built:
abandon the preset when the filtered detector does not reverse within four fine steps) catches a
preset near 2T only when it lies more than about four fine codes from the 2T balance. The
detector takes which edge came first, so 2T is a balance point like T with the same sign on
either side: a preset within two or three codes of 2T reverses within four steps, stays, and
raises lock at two periods.

**Run that showed it.** tests/cases/rtl_ctrl_tb.sv with case preset_2T moved to two fine codes
below the 2T balance (copy in /tmp): lock at cycle 29 with the line at 3333.0 ps against
T = 1666.7 ps. The bench's own case preset_2T, six codes below, abandons the preset and locks
at one period (line 1663.0 ps).

**Status (closed).** The guard was replaced by the period check: a preset is kept only when a
short search from (0, 0) first flips at c_init + 1 or c_init + 2, which places it between T/2 and
1.5 T. A preset near 2T, or codes stored at 400 MHz and applied at 600 MHz, flip at or below
c_init and start the full search. tests/cases/rtl_ctrl_tb.sv keeps both as cases (preset_2T,
two fine codes below the 2T balance, and preset_400MHz_at_600MHz); both lock at one period.
