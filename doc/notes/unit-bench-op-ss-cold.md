# unit bench: no operating point at (15, 16), ss -40 C

**Symptom.** In the CI run of commit 2dab7b5 the unit bench at ss -40 C, which runs only the delay
rows' codes there and so starts at (15, 16), stopped with "Timestep too small; initial timepoint:
trouble with node s" (the source inverter's output). delay_min_ss had no value at -40 C.

**Cause.** The operating point with every coarse element on at the cold slow corner did not
converge once the neighbours were cut behind element 1 (doc/notes/unit-bench-neighbours-cut.md);
the same deck with whole neighbours converged. gmin and source stepping, more iterations and gear
did not help.

**Fix.** `rshunt=1e15` on the unit bench's decks: 1 fA a volt on every node, far under the
devices' own leakage. The same deck then converges, and the ten codes of the neighbour check at tt
(0, 0) to (15, 16) keep every delay to 0.01 ps. `benches/unit.py --corner ss --temp -40 --ends`
gives d(0, 0) = 262.6 ps, as the whole grid at -40 C does.

## Again since 25d3746

**Symptom.** `benches/unit.py --corner ss --temp -40 --ends`, and signoff's own form of it
(`signoff sim signoff/ametap.toml unit --corner ss --at temp=-40`), stop with the same message
in the top codes' deck ((14, 16), (15, 16)); delay_min_ss gets no value at -40 C, although the
d(0, 0) deck beside it converges: 285.9 ps rising, 284.7 ps falling, on the split-capture unit
with the ss tables of 2026-12-24 (limit 395 ps). Found by hand on 137dfe2's content, 2026-12-24.

**Where it came from.** The content of 003ac0c^ and of 25d3746^ runs (d(0, 0) 273.55 and
289.76 ps); 25d3746 fails, and 25d3746 with the return NAND 0 of 25d3746^ (2.4u/3.2u back to
1.8u/2.4u, in the DUT and in both cut neighbours) runs again (291.83 ps). So the wider return
NAND 0 brought the failure back; the split capture did not (99fe894^ fails the same way).

**Ruled out** (the failing deck's operating point alone, by hand): the supply drop (0, 16 and
26 mV fail alike), the extracted fine interpolator (its schematic fails too), the ckc load (the
retimer input copy removed, it still fails), -39 C in place of -40 C (fails), `.nodeset` of
s, i, o and z at 0 V (fails at xd.xc.f1). At 27 C with the same ss models it converges.

**Fix.** The shunt at 1e13 ohm, 0.1 pA a volt on every node. In the failing deck's operating point
alone 1e14 failed as 1e15 did and 1e13 converged; the whole top-code deck then runs. The ss -40 C
d(0, 0) deck gives every edge (unit input, output, element 0 and fine stage, both directions) to
the same femtosecond at 1e13 as at 1e15, since 0.1 pA moves a few femtofarads by 1e-22 C in a
nanosecond. `python3 benches/unit.py --corner ss --temp -40 --ends` on 3767629's content with
the change: exit 0 on the schematic (delay_min 274.15 ps, delay_max 1740.85 ps) and with
ametap_fine extracted (delay_min 285.87 ps against the 395 ps row, delay_max 1767.84 ps), polarity 1. The
circuit was not changed; why the wider NAND 0 leaves this operating point so hard to find at
-40 C was not traced.
