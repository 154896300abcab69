// Example unit_table.vh for the cosim tests (a test input, not a fitted table); the loop bench
// writes the real file at run time from the unit bench at the run's corner. One unit's delay
// in ps for a rising and a falling input edge at code (c, t), coarse 0..15, fine 0..16: here a
// linear stand-in with a fine range of 1.5 coarse steps (true K 10.67).
function automatic real d_rise(input integer c, input integer t);
    d_rise = 311.0 + 40.0 * c + 3.75 * t;
endfunction
function automatic real d_fall(input integer c, input integer t);
    d_fall = 313.0 + 40.3 * c + 3.78 * t;
endfunction
