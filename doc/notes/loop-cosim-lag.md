# Loop settling run: d_cosim reports time reversals

**Failure.** The first settling run at tt (a stand-in linear unit table, 20 ps largest step,
2026-12-21) printed 1,235 lines `Error: time reversal (...) in Icarus Shim VPI!`. The run finished,
but an input event then reaches the Verilog late: the reversals reached back up to 15.5 ps
(median 1.9 ps), larger than the first fine steps (2 to 3 ps at tt).

**Cause.** When ngspice rejects an analog time step and retries from an earlier time, the Icarus
side of d_cosim has already advanced and cannot go back; an adc_bridge event found in the retried
step lands at the Verilog's later time. The lag is bounded by how far a rejected step reaches,
which the largest step sets.

**Fix.** The settling run's largest step is 5 ps, and the bench reads every reversal from the log,
prints the count and the largest lag (`cosim_lag_max_ps`), and refuses the run above 5 ps. The
runner (ametap/spice.py) accepts this one error line only where the caller measures it; any other
error line still fails a run. At tt the settling run then took 4 minutes with 703 reversals, all
within 5 ps.
