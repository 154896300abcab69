// Example div_table.vh for the cosim tests (a test input): clk_rxb edge to clk_div edge, ps.
localparam real DIV_CQ_PS = 180.0;
