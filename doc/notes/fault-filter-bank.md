# fault: the filter's decoupling bank on vdd

**Symptom.** With tests/faults/filt_bank_on_vdd.patch (a deliberate test bug) applied to a copy
of 25d3746, `benches/ripple.py --corner ss` stopped with no figure (2026-12-24): the ripple-free
run's rising edges spread 2.2 ps against a periodic train, past the bench's 0.5 ps check, so
supply_ripple got no figure (the pending list's record of that run). A stop is no catch, and
the fault ran only at a release.

**Cause.** The bench took each edge of the ripple run against the mean of a six-cycle
ripple-free run, which it required to be periodic. With no bank on vdda the path's own current
(its divider's eight-cycle pattern) moves vdda cycle by cycle, so the ripple-free run need not be
periodic. That pattern is in both runs alike and is no part of what the ripple does.

**Fix.** The ripple-free run is as long as the ripple run, the same deck but for the pin's
source, and edge k of the ripple run is taken against edge k of the ripple-free run, so the
path's own pattern and vdda's slow settling cancel edge by edge. The periodicity check is gone;
still_pkpk_ps is printed and not judged. The two runs go one after the other, one ngspice at a
time. The figure is still the row's: pk-pk over one ripple period (50 cycles at 500 MHz) of the
clk90 rising edge's movement for 20 mV pk-pk at 10 MHz on the pin.

**Runs.** `benches/ripple.py` by hand on the content of 687c252, 2026-12-24, schematic with
ametap_fine extracted; the fault on a copy with the patch applied. "Old way" is the former
measure read from the same two runs (against the mean of the ripple-free run's first six
measured edges).

| figure | tt | ss | ff | ss, with the fault |
|---|---|---|---|---|
| delay_pkpk_ps (supply_ripple, at most 30) | 21.30 | 27.15 | 16.05 | **39.27** |
| the same, old way | 21.26 | 27.09 | 16.02 | 39.23 |
| CI run of f8a689b (old way) | 21.3 | 27.1 | 16.0 | |
| fall_pkpk_ps | 22.18 | 27.98 | 16.71 | 41.27 |
| rx / slave unit / buffer, ps | 3.74 / 12.79 / 4.79 | 5.84 / 14.27 / 7.05 | 2.39 / 10.60 / 3.14 | 8.70 / 19.91 / 10.66 |
| still_pkpk_ps (not judged) | 0.17 | 0.19 | 0.26 | 0.27 |
| vdda_pkpk_mv | 14.33 | 14.13 | 14.59 | 56.22 |
| cpu_minutes | 3.79 | 3.76 | 4.42 | 3.76 |

On the design the change moves the figure by 0.03 to 0.06 ps. With the fault, |H(10 MHz)| is
1.000 and the figure passes supply_ripple's 30 ps by 9.3 ps at ss. On this content the faulty copy's ripple-free run
spreads only 0.27 ps over its 52 edges after the start, so the old check would not have stopped
it here; the difference edge by edge needs no such check either way.

**Cost.** The fault came back to CI with this fix: it reran the ripple bench at every corner,
about 12 CPU minutes (the design's three corners above), until the change below. The longer ripple-free run costs the bench itself
about 80 s a corner: at ss it ran 100 s wall in the run above against 114 s for the ripple run,
where its former 11 cycles of 55 would take about a fifth (estimate, not run).

**With the filter at its budgets.** The filter now has a MIM bank over the nmos bank
(doc/notes/supply-ripple-cold.md), and the patch moves only the nmos bank's gates, so vdda keeps
the MIM: |H(10 MHz)| 0.979 at ss. By hand on a copy of 6da02b9 with the patch applied
(`benches/ripple.py --corner ss`, 2026-12-25) clk90 moved 38.11 ps (receiver 8.24, slave unit
20.02, buffer 9.85; 20.39 mV pk-pk on vdda), past the row's 30. The two cold ripple rows added
about 16 CPU minutes to CI, so the fault no longer reruns the ripple bench: it names the filter's
own test (tests/test_supply.py, the filter alone on the kit at ss, |H(10 MHz)| at most 0.75),
which fails on it in seconds.
