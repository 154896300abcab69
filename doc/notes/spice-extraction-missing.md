# benches: a clean clone simulated the drawn leaf's schematic without a word

**Symptom.** `make loop` on a clean clone ran the schematic fine interpolator (design review G5):
build/extracted is git-ignored, and by hand ametap/spice.py took a drawn leaf's schematic
wherever its extraction was missing. The held-out ff run's table read "schematic"; the extracted
delays are 4.8 ps shorter on average (10 ps falling), which moved the ff pair by one code. The
tables in tests/cases were fitted on the extraction, so pytest in CI (no extraction before
signoff) ran its transistor test on another view than its tables.

**Fix.** By hand a drawn leaf's missing extraction raises SimError naming the file and
`make extract`, which draws the GDS and runs `signoff extract signoff/ametap_fine.toml
ametap_fine` (1.3 s wall, GDS and extraction together, in a clean clone on 2026-12-24). The loop, loop-two-run, fit, model and pytest targets depend on it. The loop, fit
and model benches print the view on their first line. tests/test_spice_view.py checks the error
on a tree without the extraction and that each of those targets extracts first (`make -nB`).
