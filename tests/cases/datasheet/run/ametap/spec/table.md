| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slave-unit delay at minimum code, slow corner | at most 395 | 350 | ps | ss temp=125 | 300 | 350 | met on the schematic |
| Slave-unit delay at maximum code less one coarse step, fast corner | at least 625 | 650 | ps | ff temp=125 | 650 | 700 | met on the schematic |
| Fine range beyond one coarse step, worst coarse code | at least 20 | 15 | % | ff | 15 | 72.5 | missed on the schematic |
| Smallest fine step, rising and falling edges, every coarse code (monotonic) | at least 0 | 3.61 | ps | ff | 3.61 | 8.89 | met on the schematic |
| Transistor loop reaches and holds lock, typical corner | at least 1 |  |  |  |  |  | not measured |
| Transistor loop reaches and holds lock, every corner | at least 1 |  |  |  |  |  | not measured |
| Static error of the 90 degree edge, mean over the dither, 500 MHz, slow corner | at most 12 | 4.16 | ps | ss | 4.16 | 4.16 | met on the schematic |
| Power of the analog blocks, 500 MHz, typical corner | at most 5 |  | mW |  |  |  | not measured |
| Model against transistors on the correction after a phase step | at most 20 |  | % |  |  |  | not measured |
| 90 degree spread under mismatch, 500 MHz, before trim: sigma (3 sigma at most 20 ps) | at most 6.667 | 5.37 | ps | tt, sigma of 24 samples | 5.37 | 5.37 | met on the schematic |
| Output duty cycle at 600 MHz, 50 % input | at least 47, at most 53 | 52.5 | % | ff | 50.33 | 52.5 | met on the schematic |
| Output duty cycle at 600 MHz under mismatch, every sample | at least 47, at most 53 | 47.25 | % | ff sample 1 | 47.25 | 51.5 | met on the schematic |
| Slave-path delay pk-pk for 20 mV pk-pk supply ripple at 10 MHz, 500 MHz clock | at most 30 | 40 | ps | ss | 21.6 | 40 | missed on the schematic |
| Slave-path delay pk-pk for 20 mV pk-pk supply ripple at 10 MHz, 500 MHz clock, ss at -40 C | at most 30 | 29.5 | ps | ss temp=-40 | 29.5 | 29.5 | met on the schematic |
| Slave-path delay pk-pk for 20 mV pk-pk supply ripple at 10 MHz, 500 MHz clock, tt at -40 C and 1.14 V | at most 30 | 24.1 | ps | tt temp=-40 vdd=1.14 | 24.1 | 24.1 | met on the schematic |
| Slave-path delay pk-pk for 20 mV pk-pk supply ripple at 10 MHz, 500 MHz clock, ss at -40 C with bcs passives | at most 30 | 28.6 | ps | ss passives=bcs temp=-40 | 28.6 | 28.6 | met on the schematic |
| Lock from reset in divided-clock cycles, worst of 400, 500 and 600 MHz (model) | at most 256 | 61 | cycles | tt | 50 | 61 | met on the schematic |
| Failures in the self-checking logic bench and the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.7071 | ns | tt | 0.7071 | 0.7071 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.0525 | ns | tt | 0.0525 | 0.0525 | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| LVS mismatches of the routed logic, the platform's KLayout deck | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic power at 75 MHz (reported, no limit) | no limit | 5.7114 | mW | tt | 5.7114 | 5.7114 | measured (stretch) |
| Random jitter added by the slave path, 1 to 250 MHz, rms (estimate from .noise and ISF) | at most 1 |  | ps |  |  |  | not measured (stretch) |
