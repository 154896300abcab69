// Example loop_params.vh for the cosim tests (a test input): preset codes two fine codes below
// the lock point of rtl_unit_table.vh at 500 MHz (4 x d_rise = 2000 ps at (4, 7.7)).
localparam int C_INIT = 4;
localparam int T_INIT = 6;
localparam int HELD = 9;
localparam real PERIOD_PS = 2000.0;
localparam real LEARN_PS = 5000.0;
localparam real REGEN_PS = 10.0;
