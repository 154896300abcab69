# logic bench: three faults of the harness, found on its first runs

**Failures and fixes.**

- *The cases module was not found.* cocotb's Python runner hands the simulator this process's
  sys.path as PYTHONPATH and drops the one given in extra_env, so tests/logic was not on it and
  Icarus started no case (cocotb wrote no results file). ametap.model.run_cocotb now puts the
  repository and the cases folder on sys.path before it starts the runner; a missing results
  file stays a miss, never a pass.
- *Registers written in the read-only phase.* The bench reads the logic's outputs after each
  clk_div edge in cocotb's ReadOnly phase; a case that then set trim or run failed with cocotb's
  "settings a value during the ReadOnly phase". Bench.write() now schedules the write 1 ps
  later, as an asynchronous action; registers are quasi-static and synchronised by the logic.
- *Cold start judged the search.* The first cold-start case required the line within half a
  period of T in every cycle, which the search breaks by design (it starts at the shortest
  delay, 0.48 T at 600 MHz on the ff table). The case now requires lock within 256 divided
  cycles, the lock within the lock window, the line within T/4 of T for 64 cycles after lock,
  and the search never past 1.5 T.
- *trim_sat judged before K.* Until K is measured the logic does not carry and saturates the
  slave's fine code at 0 or 16 with trim_sat raised, as the architecture says. The trim sweep
  first ran straight after lock, before the K walk (the logic measures K after the first lock),
  and took that for a fault. Every case now waits for the K walk to end (Bench.settle) before it
  judges; the sweep then allows trim_sat only at the combined code's ends. A version that
  allowed it at any fine end let a planted fault through (the slave never carrying), so the
  strict rule stays.

**Run that showed them.** python3 benches/logic.py --no-reset-test on the stand-in tables; 25
misses on the second run, all from the last two faults.
