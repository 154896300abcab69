// ============================================================================
// ref_top.sv  control logic alone, for a transistor loop under d_cosim
// ============================================================================
// c_init and t_init come from loop_params.vh in the run folder (C_INIT, T_INIT); run is tied to
// track and trim to zero. Every port stays at 32 bits or fewer (note 'rtl-cosim-port-width');
// the bridge takes them as one vector in declaration order, each most significant bit first
// (build.py, PORTS).
`timescale 1ps / 1fs

module ref_top (
    input  logic [3:0]  din,                // clk_div, up, rst_n, preset
    output logic [15:0] c_m1,
    output logic [15:0] t_m1,
    output logic [15:0] c_m2,
    output logic [15:0] t_m2,
    output logic [15:0] c_m3,
    output logic [15:0] t_m3,
    output logic [15:0] c_m4,
    output logic [15:0] t_m4,
    output logic [15:0] c_s,
    output logic [15:0] t_s,
    output logic [12:0] flags               // ld, lock, lol, cal_fail, trim_sat, K, its flags
);
    `include "loop_params.vh"

    logic       ld, lock, lol, cal_fail, trim_sat;
    logic [4:0] c_m_bin, t_m_bin, c_s_bin, t_s_bin, k_bin;
    logic       k_valid;
    logic [1:0] k_retries;

    ametap_ctrl #(.NC(16), .NF(16)) u_ctrl (
        .clk(din[3]), .rst_n(din[1]), .up(din[2]), .run(1'b1), .preset(din[0]),
        .c_init(5'(C_INIT)), .t_init(5'(T_INIT)), .trim(5'd0),
        .c_m1(c_m1), .t_m1(t_m1), .c_m2(c_m2), .t_m2(t_m2),
        .c_m3(c_m3), .t_m3(t_m3), .c_m4(c_m4), .t_m4(t_m4),
        .c_s(c_s), .t_s(t_s), .ld(ld), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .trim_sat(trim_sat), .c_m_bin(c_m_bin), .t_m_bin(t_m_bin),
        .c_s_bin(c_s_bin), .t_s_bin(t_s_bin), .k_bin(k_bin),
        .k_valid(k_valid), .k_retries(k_retries));

    assign flags = {ld, lock, lol, cal_fail, trim_sat, k_bin, k_valid, k_retries};

    // progress of a long run, one line a divided cycle, read by benches/loop_full.py
    always @(posedge din[3])
        begin
            $display("progress %0t fs code %0d %0d lock %0b K %0d", $realtime, c_m_bin, t_m_bin, lock, k_bin);
            $fflush;
        end
endmodule
