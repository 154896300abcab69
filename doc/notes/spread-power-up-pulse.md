# spread: a power-up pulse counted as the line's first edge

**Symptom.** In the CI run of bb3f837 (clean clone, 2026-12-24) the spread bench gave no value in
7 of its 24 samples (2, 4, 8, 11, 20, 22, 24): "m3: edge 0 at 49 ps from its source edge, outside
800..2700 ps (a lost or extra edge)".

**Cause.** The bench starts from zero (`uic`) with a 0.2 ns supply ramp and its first source edge
at 0.8 ns. On the split-capture unit, in every sample the second master unit's output rose at
0.33 to 0.37 ns while the supply came up, and in those seven the pulse reached m3 at 0.84 to
0.86 ns, past the first source edge less 50 ps, where the bench starts counting edges. The pulse
runs on down the line a unit delay a node (about 0.5 ns at tt).

**Fix.** The first source edge at 2.0 ns, after such a pulse has left m4. Samples 2 and 22 by
hand with the CI run's own header and cells (`python3 benches/spread.py`, SIGNOFF_SEED 2 and 22):
both exit 0. The whole bench was not run again on this change.

**Since.** In the CI runs of fadd96a and f8a689b (clean clones, 2026-12-24) every one of the 24
samples gave its value: sigma 5.45 ps against 6.667 in the run of f8a689b.
