# layout: input bus beside the output bus in the fine interpolator

**Failure.** The first drawing of ametap_fine put the input contacts and the Metal2 input bus in
the channel between the pmos and nmos legs, 0.45 um below the Metal2 output bus. Its extraction
(`signoff extract signoff/ametap_fine.toml ametap_fine` on that drawing, not committed,
2026-12-22) gave 5.04 fF between in and out and 10.5 fF in all on out, against the 1 fF wire
estimate. The two buses ran side by side over 33 um (about 3.2 fF at Magic's Metal2 sidewall
rate), and each leg's input contact pad sat 0.225 um from its own output strap (about 1 fF over
17 legs). Across an inverting stage this coupling acts twice on both nodes. Moving the output
bus 2 um from the input bus (a hand extraction of the same drawing with a taller channel) still
left 3.0 fF, and every strap longer.

**Fix.** The input poly of each leg runs on under the nmos legs to its contact, right of the
poly, away from the enable gate, and the input bus lies there; the channel keeps only the
output bus and its straps and shrinks from 1.51 to 0.64 um.

**Result.** Extraction of commit 18ac88b: 1.43 fF between in and out, 6.57 fF in all on out;
10.96 fF on in, which now runs beside the nmos enable polys and their Metal2 pads (3.05 fF to
the tb lines, static). DRC, LVS and the fine row pass. Drawing the columns in pairs later took
out to 4.73 fF and in to 9.25 fF (doc/notes/layout-fine-pairs.md, doc/layout.md).
