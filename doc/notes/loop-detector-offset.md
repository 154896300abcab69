# loop: a planted detector offset fails the reference run's sign check

**Run.** tests/faults/detector_offset.patch (a deliberate test bug: the detector's d-side release
driver with its pmos and nmos sizes swapped) applied to a copy of the project; there
`loopbench.ref_run` at tt, 500 MHz, with the codes of the clean design's settling run: start
(4, 8), dither (4, 10) and (4, 11) (schematic, run of 2026-12-22, 9.2 minutes).

| code | master phase | up read | sign check |
|---|---|---|---|
| start (4, 8) | -56.3 ps | 0, 0, 0 | fails: the line is early and up reads 0 |
| lower (4, 10) | -5.0 ps | 0 x 6 | fails: the line is early and up reads 0 |
| upper (4, 11) | +20.6 ps | 0 x 5 | passes |

The same copy's detector bench (benches/pd.py --corner tt) cannot find the balance within its
+-20 ps search, so on such a copy the loop bench stops at its fit already; the run above shows that
the reference run's own judgement catches the offset as well. With the clean detector the same
three codes read 1, 1 and 0 (loop bench at tt, the same day).

**Before.** The reference run held the master two fine codes either side of the dither and judged
only the sign there (design review B6), so a detector offset of up to about 150 ps passed.
