# rtl: the reset test's unknown-bit check on one wide concatenation

**Failure.** The reset test first checked the outputs with one call,
`$isunknown({c_m, t_m, c_s, t_s, ld, lock, lol, cal_fail, c_m_bin, t_m_bin})` (106 bits). In
Icarus 13 it reported an unknown bit 1 ps after rst_n fell in the case after the cal_fail case,
while every output printed 0 and `$isunknown` of each output on its own was 0.

**Run that showed it.** tests/cases/rtl_ctrl_tb.sv with both checks side by side (copy in /tmp):
"concatenation says unknown, each output known", at 13577004000 fs, case preset_below.

**Fix.** The bench checks each output on its own and names the unknown ones. That it still fails
on a real unknown was shown by a copy of the control logic with the reset of `ld` removed: the
bench failed with "unknown bits in ld" from 1 ps after rst_n fell.
