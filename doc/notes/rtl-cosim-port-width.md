# rtl: d_cosim ports wider than 32 bits hang ngspice

**Failure.** A d_cosim top (Icarus, simulation="ivlng") with a 40-bit output port made ngspice 45
hang: a 60 s timeout ended the run with nothing printed after the operating point. The Icarus
bridge of ngspice (ivlng.so and ivlng.vpi) keeps each port's value in one 32-bit word.

**Run that showed it.** A probe top in /tmp with `output logic [39:0] w` and a 2-bit input,
42 output nodes in one d_cosim vector, `tran 1p 8n`: timeout. The same probe with a 24-bit port
ran and gave the expected events, with delays to 0.1 ps (timescale 1ps/1fs: the bridge counts
in the finest precision of the design).

**Fix.** Each top has one input port and output ports of at most 32 bits, declared in the order
of the SPICE vector; on the SPICE side the instance still has ONE input vector and ONE output
vector. The bridge maps each port most significant bit first. benches/cosim/build.py holds the
node order of each top (PORTS) and writes the instance line; tests/test_cosim_smoke.py checks the
order on ref_top through a preset code and its first steps.

Also seen: the bridge sets every input to 0 at time 0 (so rst_n starts low and the control logic
starts in reset), and d_cosim adds its `delay` (1 ns by default, 1 ps at least) to every output.
