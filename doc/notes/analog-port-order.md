# Analog top: every block unpowered with the supplies as the last ports

**Failure.** A direct run of the analog top (scratch deck, tt, 500 MHz, 14 ns) with its ports in
the order of the ametap interfaces (169 ports, vdd and vss last) showed no edge anywhere: clk90,
clk0 and clk_div stayed near 0 V, and ngspice's operating-point listing held a node named
`{vdd}` at 0.7 mV, to which every block inside the top was tied. ngspice raised no error.

**Cause.** ngspice 45 keeps the names of only the first 100 ports of a subcircuit. A small deck
reproduces it: a subcircuit with n ports before `vdd vss` and a resistor from vdd to vss draws
1.2 mA for n up to 98 (100 ports) and nothing from n = 99, and only when the deck defines
`.param vdd`, as every ametap deck does; with the parameter renamed, 152 ports work. Past the
100th port a name that is also a parameter is taken for the parameter, so the body's `vdd`
became the node `{vdd}`.

**Fix.** The analog top lists vdd and vss first and the other ports in the order of the
interfaces. The benches that place the top (ametap/loopbench.py, benches/loop_full.py) connect its
ports by name, so they need no change. The same run then gave clk0 and clk90 every 2 ns, clk_div
after eight, and clk90 - clk0 = 188.7 ps at the slave's reset code and 363.0 ps once the retimer
had loaded (2, 8). The rule that supplies come last (the interfaces, Nets, supplies and files)
should say that the analog top is the exception, or every deck's supply parameter should take
another name.
