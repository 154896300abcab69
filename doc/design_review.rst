.. ============================================================================
.. design_review.rst  design review findings, their fixes and tests
.. ============================================================================

2. Design review
================

The plan was reviewed before design, after the first built loop and after its revision. Each row
below gives the failing case, its severity, the fix and the test or run that covers it, with its
status. Figures are schematic unless a row says otherwise, and each names its run. Severity is
high where a row of the specification or lock itself fails, medium where a budget or a margin
fails, low where only a bench's power to see a fault is at stake.

2.1 Review of the plan
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - leg strong when t_i = 1: delay fell with t, positive feedback
     - high
     - leg strong when t_i = 0, delay rises with every code
     - bench unit: signed fine steps (row fine_monotonic)
     - met: smallest step +3.8 ps (ff -40 C) to +8.1 ps (ss 125 C) at seven corner-temperatures (doc/unit.md)
   * - R2
     - search at t = 8 locked to two periods at ss 600 MHz
     - high
     - search at t = 0 from c = 0; 4 d(0,0) < 1/600 MHz at ss
     - row delay_min_ss at both temperatures; logic bench cold starts at 600 MHz
     - met: d(0,0) 269 ps ss 125 C, 263 ps ss -40 C; logic bench 0 failures
   * - R3
     - the model could not show a harmonic lock
     - high
     - the model builds the line from rising and falling edges and takes the first
     - tests/test_model.py: model against a transistor deck at 0.40, 0.75, 1.75, 2.25 T
     - passing
   * - R4
     - the unit inverted
     - high
     - 2c + 2 + 1 + 1 inversions
     - bench unit: polarity_ok
     - met at every corner
   * - R5
     - detector aperture offset against a mid-rail reference
     - high
     - symmetric arbiter, no reference
     - benches/pd.py, 24 seeded mismatch samples a corner
     - offset sigma 2.02 ps tt, 2.79 ss, 1.44 ff (budget 8 ps)
   * - R6
     - buffers inside the 90 degree edge
     - high
     - clk0 through an identical driver and buffer; the edge is clk90 - clk0
     - bench loop, reference run
     - built; static error in the CI run's table
   * - R7
     - code changes hit edges in flight
     - high
     - retimer clocked from the clk90 buffer's tap, on the slave's rising edge
     - tests/test_retime_sweep.py (ss, short); make retime-sweep (ss and ff)
     - rising edge within 0.86 ps; falling edge moved up to 104 ps at ss: listed miss (retime_sweep)
   * - R8
     - trim could jump clk90
     - high
     - two equal synchronised samples; one code a cycle with carry
     - logic bench trim cases
     - passing
   * - R9
     - the transistor loop could not start near lock
     - medium
     - preset two fine codes short of lock
     - bench loop, settling run
     - built
   * - R10
     - fine stage too slow for delay_min_ss
     - high
     - one fine stage: weak inverter plus strong increments
     - row delay_min_ss
     - met (R2)
   * - R11
     - units driven by unequal edges
     - medium
     - receiver drivers copy the unit's output inverter behind one pre-driver copying the fine stage
     - benches/match.py at tt and ss
     - 0.43 ps tt, 0.66 ps ss at mid code; 5.7 to 8.6 ps at the fine ends (listed, r11_fine_ends)
   * - R12
     - detector read raced the divider
     - high
     - two-flop synchroniser on up
     - reset test and logic bench
     - passing

2.2 Cases from a second reading of the plan
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - slave unit blocked at power-up by an all-ones word
     - high
     - retimer rst_n clears every code; the last coarse element always turns back
     - benches/retime.py reset_ok from an all-ones start
     - passing at tt, ss, ff
   * - S2
     - false pulse on an upward coarse step
     - high
     - make-before-break select
     - benches/glitch.py; tests/test_retime_sweep.py
     - 0 glitches at five corner-temperatures; no extra edge in the sweep
   * - S3
     - preset start locked at two periods
     - high
     - period check: a preset is kept only when the short search first flips at c_init + 1 or + 2
     - logic bench preset cases, fault preset_check_at_c_init
     - passing; the fault fails 3 cases
   * - S4
     - trim stepping backwards at a carry
     - high
     - K measured; carry to the handover targets
     - logic bench trim cases
     - passing

2.3 Review of the first built loop
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - B1
     - unit 489 ps at ss 125 C
     - high
     - no input inverter, one fine stage, no dummy on unit outputs, turn-back NAND 0 at the forward size
     - row delay_min_ss
     - met: 269 ps (125 C), 263 ps (-40 C)
   * - B2
     - fine steps up to 53 ps at ss
     - high
     - legs graded to 1/(a + b t), smallest weakened by length
     - bench unit: fine_step_ratio_max, lsb_max_ps
     - largest step 1.11 to 1.29 x the mean; largest step 10.8 ps ss 125 C, 11.2 ps ss -40 C against 10 ps (listed, fine_lsb_ss)
   * - B3
     - retimer may miss its window at 600 MHz ss
     - high
     - retimer clocked from the buffer's tap; word settled 220 ps after the slave's edge
     - benches/retime.py, retime sweep
     - 304 ps at ss, 219 tt, 161 ff: listed miss (retime_settle_ss)
   * - B4
     - benches dropped loads and a temperature end
     - medium
     - real next stages; div8 at ff 125 C; detector offset from seeds
     - rx, pd, div8 and unit benches
     - built; each prints its load and temperature
   * - B5
     - the loop settled where the logic would not
     - high
     - lock code from the model run from reset; preset two fine codes short; handover pairs named
     - bench loop; tests/test_loopcheck.py
     - built
   * - B6
     - the reference run did not test the sign near lock
     - high
     - hold start and both dither codes, judge the sign against the measured phase
     - bench loop; doc/notes/loop-detector-offset.md
     - a planted offset fails the sign at two codes; U4's fine word tied low fails lock_tt and model_agreement (doc/notes/fault-u4-fine-word.md)
   * - B7
     - the edge count could not see a wrong line length
     - high
     - first line edge within T/2 of one period; two whole divided cycles
     - tests/test_loopcheck.py (two-period line, early clk90)
     - passing
   * - B8
     - bridges biased the settling run
     - medium
     - detector's d through the unit's output inverter; lag measured per edge, compensated, bounded
     - bench loop: cosim_lag_mean_ps, runs_agree
     - lag +2.25 ps mean, 4.91 ps worst at tt; the runs agree within one fine LSB at every corner
   * - B9
     - handover went backwards
     - high
     - K measured; handover targets found by a trial
     - logic bench handovers
     - passing on every corner table
   * - B10
     - lock accepted two periods after a preset
     - high
     - period check (S3)
     - logic bench
     - passing
   * - B11
     - reset release asynchronous
     - high
     - asynchronous assert, release through two flops
     - reset test at several release phases
     - passing
   * - B12
     - trim, trim_sat, slave readback missing
     - medium
     - built
     - logic bench trim cases
     - passing
   * - B13
     - CI near its limit on a small machine
     - medium
     - CPU minutes of each bench and of CI printed
     - .ci/run
     - 113.7 CPU minutes, 31.7 wall, on 8 cores (CI run of commit d68f92a; doc/loop-runtime.md)

2.4 Review of the revision
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - C1
     - K counted at the end of the search is only the lock code
     - high
     - single-unit walk between two balances, eight reversals each
     - logic bench k_measured against the table's K
     - passing, within 1.5 codes on every table
   * - C2
     - one stage at drive ratio 3 spans under a coarse step
     - high
     - drive ratio 4.3 (nmos) and 5.1 (pmos)
     - bench unit: fine_range_steps_min
     - 1.52 to 1.72 steps at seven corner-temperatures (doc/unit.md)
   * - C3
     - the retimer's window shrinks with positive trim
     - high
     - fire on the rising output edge; 220 ps target
     - retime sweep with trim at both ends
     - listed miss (B3)
   * - C4
     - the period check accepted a 400 MHz preset at 600 MHz
     - high
     - accept only c_init + 1 or c_init + 2
     - logic bench preset_400_at_600 and preset_flip_at_c_init
     - passing
   * - C5
     - the preset check lengthened the loop run
     - medium
     - settling run sized from the model's lock; lock before the K walk
     - .ci/run CPU line
     - settling runs of 50 to 65 divided cycles, 6.4 to 8.8 minutes (CI run of commit d68f92a; doc/loop-runtime.md)

2.5 Found while building this revision
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - D1
     - a handover to 16 - K is a zero step: the logic bench saw -33 ps steps at tt
     - high
     - handover targets by a trial on one unit (doc/notes/rtl-handover-trial.md)
     - logic bench handovers
     - passing
   * - D2
     - ngspice reads a port past the hundredth named like a parameter as that parameter
     - high
     - the analog top lists vdd and vss first (doc/notes/analog-port-order.md)
     - every loop run powers the top
     - fixed
   * - D3
     - the unit table drove each unit from a unit at (0, 0): master line 11 to 17 ps long
     - high
     - the driver takes the unit's fine code (doc/notes/unit-bench-neighbours.md)
     - bench loop: runs_agree
     - built
   * - D4
     - the falling edge of clk90 moves when a code step lands at ss 600 MHz
     - medium
     - none yet: the word lands about 300 ps after the edge and the select ripples after it
     - tests/test_retime_sweep.py (listed miss)
     - open (retime_sweep)
   * - D5
     - a start at fine code 0 lies on the period check's own path, so the dither window opened early at ff
     - high
     - the start is the return to it from a higher coarse code, in the bench and in the model (doc/notes/loop-start-on-search-path.md)
     - tests/test_model.py, the return from above; bench loop at ff
     - passing; ff locks with its dither at (8, 2) and (8, 3)
   * - D6
     - the loop bench read a turning code that the model did not give, so every loop row had no value in CI
     - high
     - the model names its turning code and the phase removed to it (doc/notes/loop-turn-code.md)
     - tests/test_model.py, the summary's turning code; bench loop at every corner
     - fixed
   * - D7
     - CI took 284 CPU minutes, over the 200 allowed
     - high
     - the unit bench's neighbours cut behind element 1 (equal to 0.01 ps), one fine row in the model's grid, the fit's divider at one rate (doc/notes/unit-bench-neighbours-cut.md)
     - .ci/run CPU line
     - 284 to 113.7 CPU minutes (doc/loop-runtime.md)
   * - D8
     - the whole loop at tt missed the model by 63 %, counted three reversals and failed its edge count
     - medium
     - the bench's windows: start code alone, the model over the same cycles, lock's own edge, the count from the preset with paired edges (doc/notes/whole-loop-tt.md)
     - make loop CORNER=tt; tests/test_loop_full.py
     - passing; 6.0 % from the model, second run of 2026-12-22
