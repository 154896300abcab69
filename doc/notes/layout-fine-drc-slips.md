# layout: two spacing slips after the input bus moved

**Failure.** With the input bus moved under the nmos legs (doc/notes/layout-fine-input-bus.md),
`signoff run signoff/ametap_fine.toml --only drc,lvs` (2026-12-22, drawing not committed)
failed drc twice in turn. M2.b, 10 errors: the input contacts' Via1 kept the 0.5 um Metal2 pad
that an isolated via needs for M2.d, which reached within 0.16 um of the nmos enable contacts'
pads below. M1.b, 1 error: the weak pair has no enable gate, so its input contact, placed at a
fixed offset from the input poly, came 0.145 um from its own vss strap.

**Fix.** The input via's Metal2 pad is as tall as the bus it sits on (0.3 um), and each input
contact keeps Metal1 spacing from its leg's source strap as well as poly spacing from the
enable gate (the larger of the two offsets).

**Result.** Zero drc errors and an LVS match on the next run, and at commit 18ac88b.
