# flow: global routing stopped on congestion at 40 % utilisation

**Failure.** The first run of flow/ametap_ctrl/config.mk (40 % utilisation, placement density
0.60, the layer adjustment of 0.30 in fastroute.tcl, working tree on commit 55e183b, 2026-12-23)
stopped in global routing with GRT-0232 "Routing congestion too high", after the step's timing
repair had run for 5.4 CPU minutes, with the advice to lower the adjustment from 30 % to 26 %.

**Cause.** The first global route had room: 16 % of the adjusted capacity in use, none of it
overflowing. Timing repair at that step then buffered and upsized the failing slave-word paths
(doc/notes/flow-setup-slave-word.md) in one region, and the incremental route of the moved nets
found that region's tiles full with 30 % of every layer held back.

**Fix.** 30 % utilisation and a placement density of 0.50, with the adjustment kept at 0.30: the
same step then used 13 % of the capacity, the incremental route closed, and detailed routing ended
with no violation. A smaller adjustment at 45 % routed as well, but its setup slack was 0.8 ns
worse.
