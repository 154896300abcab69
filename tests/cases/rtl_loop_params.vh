// Example loop_params.vh for the cosim tests (a test input): preset codes two fine codes below
// the lock point of rtl_unit_table.vh at 500 MHz (lock between (7,14) and (7,15) coming from
// below; rising delay 4 x d_rise = 2000 ps at t = 14.9).
localparam int C_INIT = 7;
localparam int T_INIT = 12;
