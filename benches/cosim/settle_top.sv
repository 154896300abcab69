// settle_top: the settling run's digital side under ngspice d_cosim (Icarus): the control logic,
// the master line as four behavioural delay units in series, and a behavioural divide-by-8
// (the specification's two-run form: behavioural line and divider, fitted to their benches at
// the corner of the run).
//
//   in : din[4:0] = {clk_rx, clk_rxb, up, rst_n, preset}
//        clk_rx: the receiver's edge into U1; clk_rxb: the inverted edge into the divider
//   out: o[14:0]  = {u4, clk_div, lock, lol, cal_fail, c_m_bin[4:0], t_m_bin[4:0]},
//        c_s[23:0], t_s[15:0]                (one SPICE vector, each port MSB first)
// Ports stay at 32 bits or fewer (note 'rtl-cosim-port-width').
//
// Include files from the run folder, written by the loop bench at run time:
//   unit_table.vh  real d_rise(integer c, integer t), real d_fall(integer c, integer t) in ps:
//                  one unit's delay for a rising and a falling input edge at code (c, t)
//   div_table.vh   localparam real DIV_CQ_PS: clk_rxb rising edge to clk_div edge
//   loop_params.vh localparam C_INIT, T_INIT (preset codes)
`timescale 1ps / 1fs

// One behavioural delay unit, non-inverting. Each input edge takes the code in force when it
// enters (codes change only between edges, as in the circuit) and is sent on by its own delayed
// non-blocking assignment: transport delay, so a later edge never cancels one in flight.
module ametap_unit_beh (
    input  logic       a,
    input  logic [4:0] c,
    input  logic [4:0] t,
    output logic       y
);
    `include "unit_table.vh"
    initial y = 1'b0;
    always @(posedge a) y <= #(d_rise(c, t)) 1'b1;
    always @(negedge a) y <= #(d_fall(c, t)) 1'b0;
endmodule

// Behavioural TSPC divide-by-8: three toggle stages on clk_rxb, no reset; the output moves
// DIV_CQ_PS after the clk_rxb edge that toggles the last stage.
module ametap_div8_beh (
    input  logic ckb,
    output logic q
);
    `include "div_table.vh"
    logic [2:0] cnt;
    initial begin
        cnt = 3'd0;
        q = 1'b0;
    end
    always @(posedge ckb) begin
        cnt = cnt + 3'd1;
        q <= #(DIV_CQ_PS) cnt[2];
    end
endmodule

module settle_top (
    input  logic [4:0]  din,
    output logic [14:0] o,
    output logic [23:0] c_s,
    output logic [15:0] t_s
);
    `include "loop_params.vh"

    wire clk_rx = din[4];
    wire clk_rxb = din[3];
    wire up = din[2];
    wire rst_n = din[1];
    wire preset = din[0];

    logic clk_div, ld, lock, lol, cal_fail;
    logic [23:0] c_m;
    logic [15:0] t_m;
    logic [4:0] c_m_bin, t_m_bin;
    logic u1, u2, u3, u4;

    ametap_div8_beh u_div (.ckb(clk_rxb), .q(clk_div));

    ametap_ctrl #(.NC(24), .NF(16)) u_ctrl (
        .clk(clk_div), .up(up), .rst_n(rst_n), .preset(preset), .run(1'b1),
        .c_init(5'(C_INIT)), .t_init(5'(T_INIT)),
        .c_m(c_m), .t_m(t_m), .c_s(c_s), .t_s(t_s),
        .ld(ld), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .c_m_bin(c_m_bin), .t_m_bin(t_m_bin));

    // The master line: U1..U4 in series on the master code.
    ametap_unit_beh U1 (.a(clk_rx), .c(c_m_bin), .t(t_m_bin), .y(u1));
    ametap_unit_beh U2 (.a(u1),     .c(c_m_bin), .t(t_m_bin), .y(u2));
    ametap_unit_beh U3 (.a(u2),     .c(c_m_bin), .t(t_m_bin), .y(u3));
    ametap_unit_beh U4 (.a(u3),     .c(c_m_bin), .t(t_m_bin), .y(u4));

    assign o = {u4, clk_div, lock, lol, cal_fail, c_m_bin, t_m_bin};
endmodule
