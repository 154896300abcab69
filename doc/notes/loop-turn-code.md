# loop: the bench read a model figure that the model did not give

**Symptom.** In the CI run of the commit "Loop bench: the correction is the phase removed up to the
line's first turn" every loop row had no value: the bench compared the settling run's turning code
with the model's `turn_code`, which `phase_step` did not return.

**Cause.** The model's half of that change (the turning code and the phase removed up to it) was
not in the commit; the bench had been run against a working copy that held it.

**Fix.** `summarise` in ametap/model.py names the code held just before the first reversal after
the track start (`turn_code`) and the line delay there less the line at the track start
(`turn_removed_ps`); `phase_step` returns both. The loop bench was rerun at every corner after it.
