# Loop benches: the clock source network

The specification feeds clk_in through a real source impedance: rppd 50 ohm and a 150 fF pad
(cap_cmim), with 60 ps edges. Sizes were chosen from one ngspice run a corner of the deck below
(schematic, 2026-12-21; operating point for R, AC at 1 GHz for C):

    Vt a 0 dc 1
    Xr a 0 0 rppd w=4u l=0.5u b=0
    Vac b 0 dc 0 ac 1
    Xc b 0 cap_cmim w=10.4u l=10.4u

| corner | rppd w=4u l=0.5u | cap_cmim 10.4u x 10.4u |
|---|---|---|
| tt | 49.9 ohm | 164 fF |
| ss (res, cap wcs) | 52.3 ohm | 180 fF |
| ff (res, cap bcs) | 47.5 ohm | 148 fF |

So the loop benches use rppd w=4u l=0.5u and cap_cmim 10u x 10u (about 152 fF at tt, by area).
