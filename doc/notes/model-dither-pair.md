# model: the loop visits three codes about its balance, not two

**Failure.** lock_from_reset first took the dither pair as the two codes seen most often after
lock. The majority of three readings behind each step holds one reading of the code before the
last step, so the line moves one code past its balance before it turns: at 500 MHz on a linear
stand-in table it ran (4,4), (4,5), (4,6), (4,5), (4,4) with the balance between (4,4) and
(4,5). (4,5) was seen twice as often as the other two, and the pair taken was (4,5) and either
neighbour, by the order of a tie.

**Run that showed it.** The model around rtl/ametap_ctrl.sv (cocotb, Icarus) from reset at 2000
ps on the linear stand-in table d = 250 + 55 c + 4.6 t ps, run folder of its own; trace of the
master code a divided cycle.

**Fix.** The dither pair is the two codes seen after lock whose line delays straddle the
detector's balance, T + s0: the highest below it and the lowest at or above it. The correction
of a phase step is measured on the mean line delay over the cycles after lock, not on either
code. tests/test_model.py holds a known trace for both.
