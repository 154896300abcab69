// ref_top: the control logic alone, for the transistor loop run under ngspice d_cosim (Icarus).
//
// One input vector and the outputs in a fixed order. The Icarus bridge of ngspice 45 carries a
// port of at most 32 bits (a 40-bit port hangs the run, note 'rtl-cosim-port-width'), so the
// 84 output bits leave by five ports; on the SPICE side they still form ONE output vector, in
// this order, each port most significant bit first:
//   in : din[3:0]  = {clk_div, up, rst_n, preset}
//   out: c_m[23:0], t_m[15:0], c_s[23:0], t_s[15:0], flags[3:0] = {ld, lock, lol, cal_fail}
// c_init and t_init come from loop_params.vh in the run folder (localparams C_INIT, T_INIT).
// run is tied to track: the transistor run has no hold.
`timescale 1ps / 1fs

module ref_top (
    input  logic [3:0]  din,
    output logic [23:0] c_m,
    output logic [15:0] t_m,
    output logic [23:0] c_s,
    output logic [15:0] t_s,
    output logic [3:0]  flags
);
    `include "loop_params.vh"

    logic ld, lock, lol, cal_fail;
    logic [4:0] c_m_bin, t_m_bin;

    ametap_ctrl #(.NC(24), .NF(16)) u_ctrl (
        .clk(din[3]), .up(din[2]), .rst_n(din[1]), .preset(din[0]), .run(1'b1),
        .c_init(5'(C_INIT)), .t_init(5'(T_INIT)),
        .c_m(c_m), .t_m(t_m), .c_s(c_s), .t_s(t_s),
        .ld(ld), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .c_m_bin(c_m_bin), .t_m_bin(t_m_bin));

    assign flags = {ld, lock, lol, cal_fail};
endmodule
