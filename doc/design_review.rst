.. ============================================================================
.. design_review.rst  design review findings, their fixes and tests
.. ============================================================================

2. Design review
================

The plan was reviewed before design, after the first built loop, after its revision, after the
second built design, after the third revision, after the fourth built design and after the fourth
revision. Each row below gives the failing case, its severity, the fix and the test or run that
covers it, with its status. Figures are schematic unless a row says otherwise, and each names its run. Severity is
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
     - split capture: the coarse word on the slave's own coarse-line output, the fine word on the clk90 buffer's tap, one synchronised load toggle; the slave's own code register, so that it takes no coarse step in lock
     - tests/test_retime_sweep.py (ss 600 MHz, an odd and the highest element, with the old capture as a planted fault); make retime-sweep (every step of the logic at ss and tt, 400 to 600 MHz)
     - met: make retime-sweep on 0718497 (ametap_fine extracted, 2026-12-24), 30 steps at tt and ss, both edges within 0.35 LSB (falling 3.34 ps at ss 600 MHz), duty 49.69 to 51.13 %, no extra, missing or runt edge; the 12 steps at ff on 3089cf8 within 0.18 LSB (doc/notes/retime-sweep.md)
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

2.6 Review of the second built design
-------------------------------------

Five reviewers read the third landing (unit, logic, model, corner benches, the drawn fine
interpolator and the logic's flow) beside the CI run of its commit, which was SIGNOFF OPEN with
supply_ripple missed, and reran parts of it on benches of their own. The table below gives their
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - E1
     - supply_ripple missed at 39 ps at ss 125 C. The pull-up edges of the clk90 path carry 32 ps of it, and the slave's share stays whatever its sizes
     - high
     - one RC supply filter feeding the whole analog top, so the loop cancels its DC drop; a shorter receiver and a tapered buffer; aim 24 ps at ss
     - bench ripple at every corner, on the pin ahead of the filter; make ripple-sweep at ss from 1 to 100 MHz (doc/supply-filter.md 11.4, doc/plots/ripple_sweep.png)
     - met in CI of da2300a (2026-12-25): 15.35 ps tt, 19.08 ps ss, 12.35 ps ff, 24.16 ps at ss -40 C (S1) and 28.44 ps there with bcs passives (S2), with the filter at its budgets and 300 cap_cmim beside the bank (\|H(10 MHz)\| 0.446 at ss) and the shorter receiver, buffer and return NAND 0; the aim of 24 ps at ss is met there; the buffer's taper is 2.2 to 2.9 a stage, not 3 to 4, which would overshoot its 13x from stage 2 to the load (doc/notes/supply-ripple-path.md)
   * - E2
     - in lock at ss 600 MHz the slave, a plain sum of the dithering master and the trim, crosses a coarse boundary every few divided cycles, and each crossing moves the falling edge of clk90 by 70 to 109 ps
     - high
     - the slave keeps its own code with the master's handover hysteresis; its coarse word is captured from its own coarse line, with a like load on each master unit; a select that switches sharply and still makes before it breaks
     - slave step sweep over every coarse element the slave can cross (trim -15 to +15, both parities, 400, 500 and 600 MHz, ss and tt) with both edges within 1 LSB; logic bench slave_steps_in_lock, which fails on a steady stream of slave coarse steps in lock
     - built: the slave's own code register (doc/notes/slave-own-code.md), holding a twin within one code of its handover; by hand on 2026-12-24 (tables of 4bccd34) the logic bench saw no slave coarse step in lock at any trim from -15 to +15 and back, at 400, 500 and 600 MHz on every corner table, the slave within 0.75 LSB of master plus trim; the same cases miss 9 of 9 on the stateless slave of dc41f53. Split capture and the NAND select built; make retime-sweep on 0718497 met both edges within 0.35 LSB at every step at tt and ss (doc/notes/retime-sweep.md)
   * - E3
     - the code-step sweep builds its pairs around the lock code and the trim ends only, so it never meets the steps the slave takes; make retime-sweep passes an option the bench lacks; its note quotes runs of an older design
     - low
     - pairs from the logic's own step rule at every element the slave crosses; the Makefile target fixed; one run quoted alike by the note, the pending row and this table
     - make retime-sweep at ss and tt, recorded; a test that runs the Makefile's arguments
     - built: the sweep takes every step of tests/cases/slave_steps.json (the logic bench's own, make slave-steps), six phases each, odd and even elements; tests/test_retime_sweep.py runs the make target's arguments through the bench with --list; the note, this table and the datasheet quote the recorded run of 0718497 (doc/records)
   * - E4
     - at ff the model from reset dithers at (8, 1) and (8, 2), but the bench moves its start to (7, 9) because t < 2 and settles at (7, 11) and (7, 12), with nothing comparing the two
     - high
     - the settling run starts on the model's own coarse code or from reset, and fails unless it settles on the pair from reset or its handover twin
     - bench loop at tt, ss, ff: settling run from two fine codes short on the model's own coarse code, or from reset; tests/test_loopcheck.py (a table whose dither from reset has t < 2)
     - met in the signoff run --release of bf7a734: the settling run starts at (4, 6) at tt and (2, 0) at ss and from reset at ff (tracking from (8, 0)), and settles at the model's pair at each, (4, 8)/(4, 9), (2, 2)/(2, 3) and (8, 1)/(8, 2), once the receiver's edge enters U1 without the d_cosim lag (doc/notes/loop-settle-ff.md); lock_corners met
   * - E5
     - a 4 ps sign band let the bench name (4, 9) and (4, 10) at tt where the transistors read (4, 8) early and (4, 9) late every time, so static error read -2.93 ps against +3.86
     - high
     - the majority reading at each held code decides, with no band; where the transistors disagree the neighbour is held and their own pair taken; static error over every code the dither visits, by dwell
     - bench loop, reference run: majority sign at each held code, no band; tests/test_loopcheck.py (lower code +1 ps, read late on every reading)
     - built; signoff run --release of bf7a734: the transistors read every held code on its side of the settling run's pair at each corner (no shift); static error -2.93 ps tt, -4.16 ps ss, -2.77 ps ff, signed; power at the pair 1.11, 0.84 and 1.63 mW
   * - E6
     - model_agreement took the model's correction at the settling run's turning code and counted cycles from reset release, so it printed 9.1 % at ss where each side's own turn gives 24 %; a 20 ps detector offset in the model passed
     - high
     - each side's phase removed to its own first turn, cycles counted from the start of tracking, turning codes compared
     - bench loop: model_agreement from each side's own turn; tests/test_loopcheck.py (model with a 20 ps detector offset against a fixed transistor record); [[fault]] model_detector_offset (release)
     - met in the signoff run --release of bf7a734: 2.3 % tt, 1.1 % ss, 0.1 % ff, each side on its own turn at the same code; at ff only once the model's detector band became the span in which the pd bench saw no decision (doc/notes/loop-settle-ff.md); the 20 ps model offset fails the recorded ss correction in tests/test_loopcheck.py; the [[fault]] runs at a release only and failed model_agreement at every corner in the release run of bf7a734 (89.4 %, 54.0 %, 192.1 %; fault_model_ci). Since G7 the model fault is the tt model's detector 10 ps off (model_detector_offset, release; model_detector_offset_recorded in CI on the recorded tt run), since the 20 ps fault missed nothing at tt on the bench that measures the balance; the 20 ps test at ss and ff stays in tests/test_loopcheck.py
   * - E7
     - handover targets and K are measured once. A 1 % line step during a trial leaves every later up handover 1.95 LSB backwards, and 1 % steps during the balances give K from 4 to 16 against a true 9.05, all accepted
     - high
     - trials averaged over several reversals and bounded by K; K accepted only inside a window; k_valid read back; a handover seen to move the wrong way measures again
     - logic bench: period ramp from mid-walk, +-1 % steps in each part of the walk, 8 ps detector noise, every corner table at 400, 500, 600 MHz
     - built: trials and K averaged over A B A B A walks, K accepted within 7 to 12 with two retries, k_valid and k_retries read back, a wrong-way handover re-measures; missed in 11 of the logic bench's 211 cases after three recorded attempts with the model's old 4 ps detector band (benches/logic.py on 59e5992, doc/notes/rtl-handover-average.md), and in 23 with the band fitted (signoff run --release of bf7a734), so logic_bench stands in signoff/pending
   * - E8
     - the routed logic takes 4.33 mW at 75 MHz, four times the analog top, from a tree of 91 buf_16 and 388 flops under a vectorless estimate; its die is 0.222 mm2 for 0.061 mm2 of cells
     - medium
     - small clock-tree buffers, activity from the logic bench in lock, walk and word registers clock-gated, core sized to its cells
     - flow bench printing clock, flop and gate power from the logic bench's activity, at most 1 mW; die at most 0.15 mm2 (0.12 in the review, raised after the third revision)
     - open, to be built with the logic's power, area and LVS and a datasheet that agrees with its runs
   * - E9
     - the stock make lvs passes arguments the platform's KLayout deck does not read, so flow_lvs blames the tool, while the deck run directly on the routed GDS matches
     - low
     - the deck run directly against the flow's CDL as the project's own check; the tool row names the stock target alone
     - flow bench printing the LVS result as a figure
     - open, to be built with the logic's power, area and LVS and a datasheet that agrees with its runs
   * - E10
     - the datasheet says the logic's flow is not built beside met flow rows and 4.33 mW, names its runs by absolute path and gives no power by block
     - medium
     - text from the run's figures; logic area and power; power by block; runs named by configuration, commit and date
     - tests/test_datasheet.py with a fixture run holding flow figures, failing on stale text or an absolute path
     - open. Runs are named by configuration, commit and date, and an absolute path stops the generator (tests/test_datasheet.py); doc/datasheet.md follows at the next sign-off run. The rest is to be built with the logic's power, area and LVS and a datasheet that agrees with its runs
   * - E11
     - pending rows and notes state what the runs contradict. rx_delay says the receiver enters no row though it carries 9.5 of the 39.8 ps of supply_ripple, the ripple note blames NAND stacking, and retime_sweep and ci_cpu quote older runs
     - low
     - each row and note quotes the run it names, made on the current design
     - each pending row and note read against its run at every review
     - rx_delay now names its share of supply_ripple (5.8 of 27.0 ps at ss, ripple bench by hand, 2026-12-24); doc/notes/supply-ripple.md is marked superseded by doc/notes/supply-ripple-path.md, whose stage-by-stage probe puts the movement on the rising edges; retime_sweep still quotes its older runs and belongs to the slave's own code register
   * - E12
     - u4_fine_word_low, the circuit fault meant to move a model row, runs only at a release and was never run on the current loop bench; its note and the pending list disagree on what it moves
     - low
     - run it once at a release on the current bench and record it, or find a fault within CI's budget that moves lock_time or model_agreement
     - signoff run --release, fault u4_fine_word_low, recorded in its note
     - recorded: the signoff runs --release of 9b1e06e and bf7a734 caught it (lock_tt failed: locked 0, model_agreement 34.7 %), doc/notes/fault-u4-fine-word.md

Below the bar, the review recorded that return NAND 0 drives the fine stage from too small a
device (element 0 at 150 ps at ss against 120), that the output buffer's stage 2 to 3 has a
fan-out near 1, and that the spread's lock point taken at the balance gives a sigma of 5.37 ps
where the dither's midpoint gives 5.67. It also noted that the README's set-up list leaves out
OpenROAD, KLayout and the flow scripts, that two test inputs held absolute paths (now under a
made-up root), and that static error at ss is printed unsigned where the run gives -4.16 ps.

2.7 Review of the third revision
--------------------------------

One reviewer checked the plan's new parts (the supply filter, the slave's own code register, split
capture, bounded handover trials and the logic budget) against the specification and the
committed corner tables, by reading and arithmetic alone. The table below gives its four findings.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - F1
     - the K window of 16/1.8 to 16/1.2 rejects the design's own K, 8.77 at ss 500 MHz at (2, 3). Measured again it stays, so k_valid never rises and trim never carries
     - high
     - a window from the committed tables' local ratios with a code of margin (about 7 to 14); at most two retries, counted and read back
     - logic bench: K within +-1 of the table's local ratio on every corner table at 400, 500, 600 MHz
     - built: the window is 7 to 12, from the tables' local ratios 8.42 to 10.36 with a code of margin; K lands within one code in every case but ff 400 under the ramp (unmeasured after two retries) and ff 600 ka3 (9 against 10.25); missed in 11 of the logic bench's 211 cases after three recorded attempts with the model's old 4 ps detector band (benches/logic.py on 59e5992, doc/notes/rtl-handover-average.md), and in 23 with the band fitted (signoff run --release of bf7a734), so logic_bench stands in signoff/pending
   * - F2
     - the handover bounds assume equal fine steps. With graded steps and K = 9 they force each up handover to +2.21 LSB at ss and each down handover to -1.90 LSB at ff
     - high
     - a trial accepted on its own measured move
     - logic bench: every handover 0.5 to 1.5 LSB the commanded way on the ss and ff tables
     - built: each target corrected by its trial's own measured move; eight handovers at ff still move 0.11 to 0.30 or 1.62 to 1.81 LSB, the targets one code low where the right one lies 0.15 to 0.25 LSB from rounding; missed in 11 of the logic bench's 211 cases after three recorded attempts with the model's old 4 ps detector band (benches/logic.py on 59e5992, doc/notes/rtl-handover-average.md), and in 23 with the band fitted (signoff run --release of bf7a734), so logic_bench stands in signoff/pending
   * - F3
     - the filter's DC drop of 25 to 33 mV at 500 MHz slows each unit by 22 to 24 ps, 2 to 5 fine codes, so the model fitted at the pin voltage starts the bench off the transistors' pair, and a run from the operating point drifts 90 ps
     - high
     - tables at two supply levels; the drop computed by the model bench from the blocks' currents at each corner and rate; the reference run starts with the filtered supply loaded
     - bench loop at tt, ss and ff settling at the model's pair
     - built with the supply filter: the model holds each corner's table at the pin and 35 mV below it and blends them at the
       drop it computes from the filter and the top's current at the rate (ametap/fit.py); the reference run starts with vdda
       loaded. By hand on abb56cb the loop locked at the model's pair at tt, ss and ff with the drop within 0.1 mV; the CI
       run's loop bench quotes tt on the split-capture unit
   * - F4
     - a slave that steps one code a cycle falls behind the master from reset. At ff 400 MHz lock rises at cycle 54 at (10, 9) with the slave near (4, 8) and clk90 270 ps early
     - high
     - the slave loads master plus trim outright wherever the master does; lock rises only with the slave at its target
     - logic bench lock_slave_at_target from reset and from preset at 400 MHz on every corner table, lock only with clk90 within 1 LSB
     - built: the slave loads master plus trim outright wherever the master's code is loaded and at trim 0, and lock rises only with the slave within one code of its target; by hand on 2026-12-24 the slave was +0.00 LSB from its target at lock from reset and preset at tt, ss and ff (doc/notes/slave-own-code.md)

Below the bar, the review found split capture sound once the load toggle is synchronised on ckf
with an enable latch for each capture clock, as the plan now says, and noted that after a trim
excursion back to 0 the slave may rest on the twin code (+9.6 ps at ss); the slave now loads
the master's code at trim 0, which slave_steps_in_lock checks after each excursion. It also found that the
filter's decoupling needs 0.045 to 0.06 mm2, and that a 0.12 mm2 die for the logic needs 51 %
utilisation where 40 % already met congestion, so the die budget is 0.15 mm2.

2.8 Review of the fourth built design
-------------------------------------

The design was read after three more landings (the supply filter, the slave's own register and
split capture, the loop bench at the transistors' pair, the model at two supplies, the routed
logic's LVS) beside the CI run of the same commit on a clean clone with an empty HOME: SIGNOFF
OPEN, 18 of 19 rows met, logic_bench missed in 27 of 226 cases, one of two faults caught, 261.5
CPU core-minutes with other runs beside it and 58.9 minutes wall. Beside that run went held-out
Icarus benches and an undisturbed handover case, the routed netlist's power from an Icarus
activity file in lock, the slave path's stages and an odd-element code step on transistors at ss,
and the model under shifted parameters; each bench's cost was read from the run folders. No
requirement was eased. The table below gives the ten findings; H1 and H4 below change the fixes
of G1 and G7.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - G1
     - even undisturbed, a handover cannot land within 0.5 to 1.5 LSB. One handover each way after the walks, with no line step and the model's own band, misses at 5 of 9 corner-rates: tt 400 MHz (6, 16) to (7, 9) moves 1.67 LSB, tt 600 MHz 1.69, ff 400 to 600 MHz down 0.35 to 0.45. On the ff table at c = 4, 6 and 9 every integer landing moves 0.47 to 0.49 or 1.49 to 1.52 LSB; a trial resolves only 0.25 to 0.5 LSB, the detector's band being 0.5 to 0.9 ps against fine steps of 5 to 10 ps; four decisions after a jump of up to six steps bias K (11 against 12.31)
     - high
     - targets counted in single-unit steps, U1 to U4 in turn at a quarter LSB each, from a landing known to fall short back to balance, there and back, and kept when both counts agree within two quarter steps; the master's units land split (two at t, two at t + 1) where the count's fraction calls for it; the averaged trials go. H1 moves the count to a fine end
     - logic bench: an undisturbed handover case at every corner and rate beside the 1 % step and noise cases; tables with 1.2 and 1.3 coarse steps of fine range
     - open, for later work
   * - G2
     - a trim of -16 from a low fine code carries twice. From a cold start and lock, trims of +5, +15 and then -16 leave the slave 2.0 to 2.6 LSB from master plus trim at ss 500 MHz and ff 400 and 600 MHz with trim_sat low; the slave case sweeps only -15 to +15
     - high
     - the slave's target carried once, from the combined code, or trim_sat raised wherever the slave cannot stand within 1.5 LSB
     - logic bench slave case at trims -16 and +15 from both fine ends on every corner table
     - open, for later work
   * - G3
     - the logic holds three times the flops it needs and takes four to six times its power budget. The routed logic has 442 flops (170 keep the master code three times over, as thermometer, per-unit binary and common binary; 68 synchronise registers; about 86 serve walk and trials) and takes 4.10 mW in lock by an activity file of the routed netlist (a clock tree of 112 buf_16 1.96 mW, flops 1.88 mW), 5.71 mW vectorless, with no clock gating, on a 0.284 mm2 die; no pending row carries the budget
     - medium
     - one code representation; registers taken through one synchronised load strobe; the counted targets of G1 (about 22 flops); small clock-tree buffers; idle registers gated: about 165 flops, 0.65 mW and 0.1 mm2
     - flow bench reading the logic bench's activity in lock and printing clock, flop and gate power and die area; budget rows in signoff/pending while missed
     - open, for later work
   * - G4
     - the logic fault can be caught already: preset_check_at_c_init, applied to a copy, makes the case preset_flip_at_c_init fail at tt, ss and ff within seconds, while its pending row says it cannot be caught as long as logic_bench fails
     - low
     - a command fault aimed at that case alone
     - the fault caught in CI
     - open, for later work
   * - G5
     - make loop on a clean clone simulates the schematic interpolator: with build/extracted absent the leaf falls back to its schematic without a word, and the ff table then reads "schematic". The extracted delays are 4.8 ps shorter on average (10 ps on falling edges), which moves the ff pair by one code
     - medium
     - the loop, fit and model targets depend on the extraction, or stop naming it; the first line prints the view
     - a test on the netlist that fails without the extraction
     - built: by hand, ametap/spice.py stops on a missing extraction with a message naming it and make extract, never falling back to the schematic (tests/test_spice_view.py); loop, loop-two-run, fit, model and pytest depend on the extraction, which takes about a second once the GDS is drawn; each loop, fit and model bench prints the view on its first line
   * - G6
     - make loop CORNER=ss, the specification's own command, cannot start. At ss the model dithers on (2, 1)/(2, 2), and after a 16-minute fit the whole-loop bench stops with "starts from a preset only"; the two-run bench starts from the search's flip code there
     - high
     - both loop benches preset two logic steps below the lower code, across the handover
     - make loop at ss from a preset; a table whose lower code has t = 1
     - built: loopcheck.settle_start gives two logic steps below the lower code, across the handover to (c - 1, 8) before K is measured, in both loop benches (tests/test_loopcheck.py with a table whose lower code has t = 1). make loop CORNER=ss from a fresh clone of eaa94b9 (2026-12-24, doc/records/loop_full_ss.log, 129.5 CPU minutes) started at (1, 8), locked at divided cycle 39 on the model's cycle with the handover twin (1, 10)/(1, 11), err90 -3.39 ps, model_agreement 14.7 %
   * - G7
     - neither lock nor model_agreement sees a wrong detector balance. The settling run's detector decides at the model's fitted balance, taken from its parameters, so its turn is the model's by construction; the transistors' pair shows only in pair_shift, which no row reads. A -10 ps offset in the parameters moves the model's pair at tt and ff while the transistors read both codes late, lock stays 1 and model_agreement near 2 %; the planted +20 ps fault passes at tt
     - high
     - lock only where the transistors' pair is the model's or its twin; the loop's turn the first held code the transistors read late; the unit's balance measured. H4 replaces the pair test
     - a -10 ps fault in the committed tt model parameters failing lock_tt or model_agreement
     - built with H4: the settling run decides at the balance the loop bench measures on a unit's edge on transistors (+0.63 ps at tt against +0.96 fitted), the transistors' turn is the first held code read late, and model_error_pct is withheld unless the model's line is within 4 ps of the transistors' at every held code. On 34c4cc3 by hand (2026-12-25) tt and ff lock and agree (2.54 %, 2.37 %); at ss the model's line is 3.7 to 7.2 ps off on coarse code 1 and the row fails there (signoff/pending, doc/notes/model-line-ss.md). The tt model 10 ps off fails model_agreement at 23.4 % (release fault model_detector_offset; in CI, model_detector_offset_recorded on the recorded tt run)
   * - G8
     - CI takes 242.8 to 261.5 CPU core-minutes and never prints a bench's own minutes. The model bench builds two 47-point unit tables a corner (about 12.5 of its 16 minutes); a spread sample takes 1.0 to 2.3 minutes and 14 of 24 run twice; each of the duty bench's 75 runs repeats the lock search and two trailing periods; the unit bench repeats two runs; benches start ngspice processes of their own beside signoff's eight (the loop 17 to 23 minutes a corner against 14.2 alone); three faults run only at a release; .ci/run reads cpu_minutes where report.json holds none
     - medium
     - one ngspice process a bench process; one unit table at the computed drop with a measured supply sensitivity; one run a spread sample; one lock search a duty corner and one trailing period; no run repeated; each bench's minutes read from its command log, a missing one failing; the filter fault back in CI; benches still share no results and write no cache
     - .ci/run on a clean clone within 150 CPU core-minutes, printing each bench's minutes
     - partly built: every bench runs one ngspice at a time; the model bench takes the unit's table once at the 500 MHz drop with a five-code sensitivity (29.9 CPU minutes for three corners in CI against 42.3), spread one run a sample (25.6 against 38.9), duty one trailing period (15.9 against 21.1), the unit bench's entries only their row's codes (16.4 against about 33); .ci/run prints each bench's minutes from its command logs and fails on a bench run that prints none; the filter fault is back in CI (12.0). CI on a clean clone of f1a2554 (2026-12-25) took 196.1 CPU core-minutes (194.4 on dcc22c4), under 200 but over the aim of 150, so ci_cpu stays in signoff/pending
   * - G9
     - the filter rejects ripple only near 10 MHz. At ss 500 MHz, 20 mV of ripple at 1, 2 and 5 MHz moves the slave path 38.96, 38.25 and 34.52 ps against 27.56 at 10 MHz (the project's ripple sweep). Quasi-static it moves 28.0 ps, 13.2 of it in the receiver and buffer that clk0 shares and 22.7 in pull-ups at 3.2 to 3.6 %/%; the receiver takes 304 ps at ss (178.5 at tt against 90), and the bank is 2.9 times the core
     - medium
     - the sensitivity cut where it arises: the receiver's pre-driver and slow pull-up, return NAND 0 into the fine input, the buffer's last stages; at most 24 ps at 10 MHz and 30 ps from 1 to 10 MHz at ss; the bank shrunk where that allows. H5 takes NAND 0 off the list and sets the buffer's aim
     - ripple at 1 MHz and 10 MHz at every corner
     - open, for later work
   * - G10
     - documents and pending rows state what their runs contradict. The datasheet generator wrote the logic's flow as not built and said no document gives the area, beside a routed logic of 0.283 mm2 and a filter bank of 0.058 mm2; the stock make lvs prints "LVS not supported on this platform" and exits 0, which the flow_lvs pending row calls a failure; the filter fault's comment says the path passes its limit where its record shows the bench stopping on a still-check; configuration and pending disagree on the faults' costs; pending quotes ripple figures of another run
     - medium
     - text from the run's figures; the flow_lvs row saying what the stock target does; each fault's record and cost taken from its own run
     - every document read against its runs at each review; tests/test_datasheet.py with a flow fixture
     - built: the datasheet reads the flow bench's rows, the routed logic's die and cell area (flow bench figures, 0.284 mm2 and 78,718 um2 by hand on 89b5600), the filter bank's area and the logic's power from the sign-off run and says plainly where a figure is not in the run; tests/test_datasheet.py, on a fixture run with the flow bench's output, fails on a sentence that calls the flow not built. The flow_lvs row says what the stock target does; the faults' comments, notes and pending rows give one cost each

Below the bar: at ss 600 MHz the slave sits 10 to 11 fine codes above (0, 0), so trims of -11 to
-15 saturate there, and the datasheet should give the trim range by corner and rate. The
code-step and retime benches run the slave path on the pin rather than on vdda; no verdict
changes, as an odd-element step at ss 600 MHz on vdda gave 3.22 ps falling and 0.85 ps rising.
When the forwarded clock restarts, vdda slews 22 to 30 mV over about 50 ns, up to about 20 ps on
the first edges (an estimate, not run). The loop logs K 13 because its settling run ends before
K is measured; a test names an absolute path of the ngspice code model; and the README's "both
commands below" introduces nine.

2.9 Review of the fourth revision
---------------------------------

The plan's new parts (counted handover targets with split landings, one code representation, the
loop bench's lock and model checks, the model at one drop, the supply aim) were checked against
the specification, the committed corner tables blended to each rate's drop and the CI run's logs,
by reading and arithmetic alone. The table below gives the five findings; H1 moves G1's count
to a fine end, and H4 shows G7's pair test wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - H1
     - a target counted at the lock code is wrong at the ends of the line. With graded steps, even an exact ratio with half-code landings moves every up handover at ss +2.56 to +2.62 LSB and the ff up handover backwards at 400 and 500 MHz (-0.73 to -0.81, -0.31); one unit's count applied to all four turns one step of count error into one LSB; a 1 % step is 1.4 to 1.7 single-unit steps at ss, inside a two-step agreement; and a count taken only at a real handover is never taken by a steady loop, so trim saturates from -2 at ss 500 MHz
     - high
     - the count taken at a fine end after the first lock: one unit walked to its own end while another holds the balance, the coarse step onto a short landing, single-unit steps back counted, there and back within one step; the count in quarter steps is the landing (count mod 4 units one code higher); trim saturates only in a direction not yet counted
     - logic bench on the ss and ff tables at 400, 500 and 600 MHz: handovers each way undisturbed, with 8 ps of noise and with a 1 % step between counts, every one within 0.5 to 1.5 LSB or counted again
     - open, for later work
   * - H2
     - a split master leaves the integer slave half an LSB off. After a split handover at ss the master's mean stands at t + 0.5 and the slave at t or t + 1, 5.8 ps off (fine steps of 11.4 to 11.9 ps at the lock codes) for as long as the split lasts; the transistor loop starts from a preset and never splits, so static_error_ss cannot see it
     - medium
     - a split lasts one tracking step: the next step moves only the units that merge it
     - logic bench at ss 500 MHz after split handovers both ways: the slave's mean over its dwell within 0.1 LSB of the master's
     - open, for later work
   * - H3
     - the flop budget cannot hold five full code words. Five units of 16 + 16 thermometer bits are 160 flops; with registers, strobe, state, filter, counters, flags, trim, targets and walk about 260; at 4.25 uW a flop ungated (G3's measure) the flops alone pass 1 mW
     - medium
     - one common master word with each unit's small offset decoded beside it, and the slave's word: about 185 flops; the code words clock-gated
     - flow bench printing flops and power in lock; a pending row while over 200 flops
     - open, for later work
   * - H4
     - lock by pair equality fails a correct design and passes a wrong model. The tt reference reads (4, 6) -5.9 ps and (4, 7) +22.1 ps; model and transistors differ by 2.3 to 2.4 ps of line and in the output stage's balance by 0.75 to 1.95 ps, so a unit table 1.5 ps off moves the pair and lock fails; at ss the balance sits 22 to 25 ps from both codes, so a -10 ps detector error moves neither pair nor turn
     - high
     - the settling run's balance measured on transistors; the loop's turn taken from the transistors' readings; the model accepted where its line phase is within about 4 ps of line of the transistors' at every held code; lock not judged by pair equality
     - the tt table shifted 1.5 ps a unit passes; a -10 ps detector fault in the model fails a row at tt or ff
     - built with G7: lock no longer asks for the model's pair; the recorded tt run with the table shifted 1.5 ps a unit still locks (tests/test_loopcheck.py). The same shift is 6 ps of line, past the 4 ps within which the model is accepted, so that case fails agreement and stands as a listed miss (xfail); 1.5 ps of line agrees
   * - H5
     - the supply aim rests on a buffer with no budget, and a faster NAND moves duty. At 1 MHz, where \|H\| = 0.994, the path moves receiver 8.2 + unit 20.0 + buffer 9.9 ps; the unit, held at T/4, keeps its 20, so receiver and buffer together may move 10 ps at most: a 150 ps receiver gives 4.1, which asks the buffer to reach about 185 ps at ss from 312. A faster pull-up on return NAND 0 saves 0.02 ps for each ps and moves clk90's duty 0.6 % at 600 MHz for each 10 ps
     - medium
     - the buffer at most 185 ps at ss with each stage's rise and fall matched; NAND 0 off the list; any asymmetry carried in the duty budget
     - ripple at 1, 5 and 10 MHz and duty at 600 MHz at every corner and under mismatch, on one commit
     - open, for later work

Checked and found sound: the unit's table at one drop with a supply sensitivity from five codes
errs at most 0.044 ps/mV a unit, 0.8 ps of line between rates; the counts come after lock, so
lock_time's worst stays 64 of 256 cycles; coarse steps are even within +-1 ps along the line, so
a count at one coarse code holds at the others; and half-code landings would meet the window at
ff if the count were exact.

2.10 Found after the fourth revision
------------------------------------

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
     - supply_ripple 34.14 ps at ss, -40 C; ripple ran only hot
     - high
     - filter at its budgets, MIM over the bank
     - rows supply_ripple_ss_cold, supply_ripple_tt_cold
     - met in CI of da2300a, 24.16 ps since S2 (doc/notes/supply-ripple-cold.md)
   * - S2
     - supply_ripple 32.91 ps at ss, -40 C, bcs passives
     - high
     - 300 cap_cmim beside the bank
     - row supply_ripple_ss_cold_bcs; bcs crossings
     - met in CI of da2300a, 28.44 ps (doc/notes/supply-ripple-bcs.md)
