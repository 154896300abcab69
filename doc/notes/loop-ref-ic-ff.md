# loop: the reference run at ff started vdda at the pin, not at the filter's drop

**Symptom.** `benches/loop.py --corner ff` on the split-capture unit (3767629's content, schematic
with ametap_fine extracted, 2026-12-24): locked 0, runs_agree 0, model_error 30.0 %; the settling
run's line lay +4.09 ps from the balance at the model's pair (7, 7)/(7, 8), the transistors'
-8.76 ps, and vdda's drop read 23.47 mV in the reference run against the model's 30.02 mV. The
same bench at tt and ss locked at the model's pair (static error 2.84 and 0.85 ps).

**Cause.** The reference deck sets `.ic v(xtop.vdda)` at the model's drop (31.9 mV below the pin at
ff, less what the bank charges before the first edge). At ff -40 C the operating point with that
condition failed gmin stepping and then source stepping, and ngspice went on from a solution
without it: vdda started 1.8 mV below the pin and charged down through the filter over the whole
run (3.4 mV in the first 4 ns, 28.7 mV at 48 ns), so the held codes were read on a supply
several mV high. On abb56cb the condition held at ff (the reference run's drop 28.2 mV against
the model's 28.3); the split capture's clock inverters and their retimer input copies, all on
vdda, came since. At tt and ss it held in these runs (vdda 1.17355 and 1.11689 V at t = 0, as
set).

**Fix.** `rshunt=1e13` on the reference deck, as on the unit bench's: the operating point of the
same deck then completes source stepping with vdda at 1.22814 V, as set (the deck's operating
point alone, by hand). The shunt is 0.1 pA a volt on each node.

**Result.** `benches/loop.py --corner ff` with the shunt (3089cf8's content,
ametap_fine extracted, 2026-12-24, 19.1 CPU minutes): locked 1, vdda's drop 30.15 mV in
the reference run against the model's 30.02, the transistors' pair (7, 7)/(7, 8) as the model's,
static error 1.59 ps, model against transistors 0.85 %. Its correction is recorded in
tests/cases/loop_correction_ff.json. The tt and ss runs above were of the deck without the
shunt; their operating points kept the .ic.
