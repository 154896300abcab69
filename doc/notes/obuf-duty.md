# obuf: the duty shift swung across its limit with one device

**Runs.** `python3 benches/obuf.py --corner C` (schematic, driven by the receiver's driver, eight
clock pins, tap on the retimer's clock-input copy), duty shift at 600 MHz:

| stage 3 nmos (XN3) | ss 125 C | tt 27 C | ff -40 C |
|---|---|---|---|
| 1.2u | 0.280 % (out rises late) | 0.381 % | 0.337 % |
| 1.4u | 0.386 % (out falls late) | 0.077 % | 0.006 % |
| 1.3u (kept) | 0.076 % | 0.137 % | 0.155 % |

**Cause.** The input stage is the unit-input load, so its rise (one pmos of 1.2u) is slower than
its fall (the stacked nmos), and the chain must make up the difference. The three corners move the
balance differently (ss at 125 C favours the nmos less than tt), so a size that cancels it at one
corner leaves 0.4 % at another.

**Fix.** The stages after the tap are skewed to speed the edges that follow the tap's slow rise
(stage 2 fall, stage 3 rise, stage 4 fall), and stage 3's nmos sets the balance between the
corners: 1.3u keeps all three under 0.16 %, against the 0.4 % budget.
