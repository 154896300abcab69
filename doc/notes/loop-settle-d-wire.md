# Loop bench: the settling run left U4's wire off PD.d, and locked a code late at ss

**Failure.** The CI run on a clean clone of commit 840cbbd (2026-12-22), the first with the
extracted fine interpolator in every unit, failed lock_corners at ss: the settling run dithered
at (2, 3)/(2, 4), one code above the model's lock from reset at (2, 2)/(2, 3), and the reference
run on transistors found the lower code (2, 3) already 12.2 ps late, past the 4 ps band. Both
runs put the line 33 ps late at that dither, so the behavioural line was right and the detector
of the settling run read a late line as early. At tt the settling run also sat a code above the
model, with its lower code 3.5 ps late, inside the band.

**Cause.** In the settling run U4's edge reaches PD.d through a copy of the unit's output
inverter, and that copy drove only its own 2 fF and the detector: the analog top's 4 fF wire
from U4 to PD.d (Cwm4) was missing. PD.d rose in 41.9 ps (20 to 80 %) against 61.8 ps for the
real U4 in the reference run, and the detector's decision depends on its input edges (a d wire
of 3 fF against 6 fF on ck moves its balance by 4.3 ps at ss, benches/pd.py in a scratch copy).
The extracted fine stage, slower than the schematic's, moved the line's code grid by a few ps
and brought that bias across a code.

**Fix.** The settling deck and the stage calibration both carry the top's Cwm4 on PD.d, read
from blocks/ametap_analog.sp. `benches/loop.py --corner ss` (2026-12-22, schematic with
ametap_fine extracted): PD.d's stage now 73.9/82.5 ps, dither (2, 2)/(2, 3) as the model's, the
reference run's master phase -30.3 and +12.1 ps there with every sign right, static error 3.83
ps, model agreement 1.1 %, locked = 1.
