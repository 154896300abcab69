# unit bench: a coarse code jump of more than one glitches the line

**Symptom.** The first unit-bench run (delay_table at tt over (0,0), (0,16), (12,8), (23,16),
the two runs taking every second point) raised SimError: at code (23, 16) the output rose 38 ps
after the input, then fell before the input fell, a pulse from the code change and not the edge.

**Cause.** The interleaved split made successive slots jump from coarse code 0 to 23. The
make-before-break select only covers a one-element step: on a jump all selects fall together
(slowly) while the forward chain settles over 23 elements, so return nodes pulse and the pulse
reaches the output late, inside the next slot. In the loop and the retimer the coarse code only
ever moves by one, so this is a bench error, not a circuit one.

**Fix.** unitbench sorts the points and splits them into two contiguous runs, so successive codes
differ by at most one coarse step (plus any fine change, which is a drive change only), and the
code switch sits a settling time (0.4 ns x corner factor) before the next input edge. Every slot is
still checked: an output edge outside its slot raises SimError.
