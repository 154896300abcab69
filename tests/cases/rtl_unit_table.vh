// Example unit_table.vh for the cosim tests (a test input, not a fitted table): the loop bench
// writes the real file at run time from the unit bench at the run's corner. Delay of one unit,
// ps, rising and falling input edge, at code (c, t): coarse 0..23, fine 0..16. Here a linear
// stand-in: unit (0, 0) ~297 ps, coarse step ~25 ps, fine LSB ~1.9 ps (16 LSB = 1.2 steps),
// rise and fall a little apart.
function automatic real d_rise(input integer c, input integer t);
    d_rise = 297.0 + 25.0 * c + 1.875 * t;
endfunction
function automatic real d_fall(input integer c, input integer t);
    d_fall = 299.0 + 25.2 * c + 1.890 * t;
endfunction
