// ============================================================================
// settle_top.sv  settling run's digital side: logic, master line, divider
// ============================================================================
// Behavioural master units and divider, fitted to their benches at the run's corner, as the
// specification's two-run form allows. Include files, written into the run folder:
//   unit_table.vh   real d_rise(integer c, integer t), d_fall(c, t): one unit, ps
//   div_table.vh    localparam real DIV_CQ_PS: clk_rxb rising edge to clk_div edge
//   loop_params.vh  localparam C_INIT, T_INIT: preset codes; PERIOD_PS, LEARN_PS, REGEN_PS
// Every port stays at 32 bits or fewer (note 'rtl-cosim-port-width'); the bridge takes them as
// one vector in declaration order, each most significant bit first (build.py, PORTS).
`timescale 1ps / 1fs

// ----------------------------------------------------------------------------
// behavioural delay unit
// ----------------------------------------------------------------------------
// Non-inverting. Each edge takes the code in force when it enters and leaves by its own delayed
// non-blocking assignment (transport delay), so a later edge never cancels one in flight.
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

// ----------------------------------------------------------------------------
// behavioural divide-by-8
// ----------------------------------------------------------------------------
// Three toggle stages on clk_rxb and no reset, as the TSPC divider.
module ametap_div8_beh (
    input  logic ckb,
    output logic q
);
    `include "div_table.vh"
    logic [2:0] count;
    initial begin
        count = 3'd0;
        q     = 1'b0;
    end
    always @(posedge ckb) begin
        count = count + 3'd1;
        q <= #(DIV_CQ_PS) count[2];
    end
endmodule

// ----------------------------------------------------------------------------
// top
// ----------------------------------------------------------------------------
module settle_top (
    input  logic [4:0]  din,                // clk_rx, clk_rxb, up, rst_n, preset
    output logic [25:0] o,                  // u4, clk_div, flags, held, common code, K
    output logic [19:0] m12,                // U1 and U2 codes
    output logic [19:0] m34,                // U3 and U4 codes
    output logic [9:0]  sb,                 // slave code
    output logic [15:0] c_s,
    output logic [15:0] t_s
);
    `include "loop_params.vh"

    wire clk_rx  = din[4];
    wire clk_rxb = din[3];
    wire up      = din[2];
    wire rst_n   = din[1];
    wire preset  = din[0];

    logic        clk_div, ld, lock, lol, cal_fail, trim_sat;
    logic [15:0] c_m1, c_m2, c_m3, c_m4;
    logic [15:0] t_m1, t_m2, t_m3, t_m4;
    logic [4:0]  c_m_bin, t_m_bin, c_s_bin, t_s_bin, k_bin;
    logic        k_valid;
    logic [1:0]  k_retries;
    logic [4:0]  c1, t1, c2, t2, c3, t3, c4, t4;
    logic        u1, u2, u3, u4;
    logic        held;
    int          held_count;

    function automatic logic [4:0] count(input logic [15:0] w);
        count = '0;
        for (int i = 0; i < 16; i++) count = count + {4'b0000, w[i]};
    endfunction

    ametap_div8_beh u_div (.ckb(clk_rxb), .q(clk_div));

    ametap_ctrl #(.NC(16), .NF(16)) u_ctrl (
        .clk(clk_div), .rst_n(rst_n), .up(up), .run(1'b1), .preset(preset),
        .c_init(5'(C_INIT)), .t_init(5'(T_INIT)), .trim(5'd0),
        .c_m1(c_m1), .t_m1(t_m1), .c_m2(c_m2), .t_m2(t_m2),
        .c_m3(c_m3), .t_m3(t_m3), .c_m4(c_m4), .t_m4(t_m4),
        .c_s(c_s), .t_s(t_s), .ld(ld), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .trim_sat(trim_sat), .c_m_bin(c_m_bin), .t_m_bin(t_m_bin),
        .c_s_bin(c_s_bin), .t_s_bin(t_s_bin), .k_bin(k_bin),
        .k_valid(k_valid), .k_retries(k_retries));

    // lock held for HELD divided cycles: the analog side stops the run there
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n || !lock) held_count <= 0;
        else if (held_count < HELD) held_count <= held_count + 1;
    assign held = (held_count >= HELD);

    // receiver edge into U1, without the bridge's lag
    // An input edge reaches the Verilog up to one analog step late after a rejected step (note
    // 'loop-cosim-lag'). The source is ideal and periodic and the receiver's supply ideal, so
    // each edge is put back on the earliest phase of its kind seen from LEARN_PS on, REGEN_PS
    // later (the unit table's shift takes REGEN_PS out).
    logic clk_rx_on_time;
    real  best [0:1];                       // earliest phase seen, falling and rising edges
    int   n    [0:1];                       // edges of each kind since LEARN_PS
    real  x;
    initial begin
        clk_rx_on_time = 1'b0;
        best[0] = 1.0e15;
        best[1] = 1.0e15;
        n[0]    = -1;
        n[1]    = -1;
    end
    always @(clk_rx)
        if (clk_rx !== 1'b0 && clk_rx !== 1'b1) ;
        else if ($realtime < LEARN_PS) clk_rx_on_time <= clk_rx;
        else begin
            n[clk_rx] = n[clk_rx] + 1;
            x = $realtime - n[clk_rx] * PERIOD_PS;
            if (x < best[clk_rx]) best[clk_rx] = x;
            clk_rx_on_time <= #(REGEN_PS - (x - best[clk_rx])) clk_rx;
        end

    // master line, each unit on its own word
    assign {c1, t1, c2, t2} = {count(c_m1), count(t_m1), count(c_m2), count(t_m2)};
    assign {c3, t3, c4, t4} = {count(c_m3), count(t_m3), count(c_m4), count(t_m4)};
    ametap_unit_beh U1 (.a(clk_rx_on_time), .c(c1), .t(t1), .y(u1));
    ametap_unit_beh U2 (.a(u1),     .c(c2), .t(t2), .y(u2));
    ametap_unit_beh U3 (.a(u2),     .c(c3), .t(t3), .y(u3));
    ametap_unit_beh U4 (.a(u3),     .c(c4), .t(t4), .y(u4));

    assign o   = {u4, clk_div, lock, lol, cal_fail, trim_sat, ld, held, c_m_bin, t_m_bin, k_bin,
                  k_valid, k_retries};
    assign m12 = {c1, t1, c2, t2};
    assign m34 = {c3, t3, c4, t4};
    assign sb  = {c_s_bin, t_s_bin};
endmodule
