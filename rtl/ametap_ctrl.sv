// ============================================================================
// ametap_ctrl.sv  DLL control logic on the divided clock
// ============================================================================
`timescale 1ns / 1ps

module ametap_ctrl #(
    parameter int NC = 16,                  // coarse codes 0..NC-1
    parameter int NF = 16                   // fine legs, fine codes 0..NF
) (
    input  logic          clk,              // clk_div
    input  logic          rst_n,            // asynchronous assert, synchronised release
    input  logic          up,               // detector, asynchronous: 1 = line early
    input  logic          run,              // 1 track, 0 hold
    input  logic          preset,
    input  logic [4:0]    c_init,
    input  logic [4:0]    t_init,
    input  logic [4:0]    trim,             // signed fine codes, -16..+15
    output logic [NC-1:0] c_m1,
    output logic [NF-1:0] t_m1,
    output logic [NC-1:0] c_m2,
    output logic [NF-1:0] t_m2,
    output logic [NC-1:0] c_m3,
    output logic [NF-1:0] t_m3,
    output logic [NC-1:0] c_m4,
    output logic [NF-1:0] t_m4,
    output logic [NC-1:0] c_s,
    output logic [NF-1:0] t_s,
    output logic          ld,
    output logic          lock,
    output logic          lol,
    output logic          cal_fail,
    output logic          trim_sat,
    output logic [4:0]    c_m_bin,          // common master code
    output logic [4:0]    t_m_bin,
    output logic [4:0]    c_s_bin,
    output logic [4:0]    t_s_bin,
    output logic [4:0]    k_bin,
    output logic          k_valid,          // K measured and inside its window
    output logic [1:0]    k_retries         // measurements of K taken again, 0..2
);

    // ------------------------------------------------------------------------
    // constants
    // ------------------------------------------------------------------------
    localparam int CW = 5;
    localparam logic [CW-1:0] C_MAX   = CW'(NC - 1);
    localparam logic [CW-1:0] T_MAX   = CW'(NF);
    localparam logic [CW-1:0] K_RESET = CW'((NF * 10) / 12);   // 16 / 1.2 rounded down: 13
    localparam logic [CW-1:0] K_WIDE  = CW'((NF * 10) / 13);   // fine range >= 1.3 steps: K <= 12
    localparam int STEP_UNITS  = 2;                            // units a K step or trial moves
    localparam logic [CW-1:0] ROOM_ONE = CW'((K_WIDE + 3) / 4 + 1);               // K / 4 + 1: 4
    localparam logic [CW-1:0] ROOM_TWO = CW'((STEP_UNITS * K_WIDE + 3) / 4);      // 2K / 4: 6
    localparam logic [CW-1:0] T_HAND  = CW'(NF / 2);           // handover target before its trial
    localparam int WAIT_CYCLES = 8;
    localparam int HIST        = 8;                            // lock window, steps
    localparam int LOCK_REV    = 4;
    localparam int LOL_RUN     = 8;
    localparam int END_PUSH    = 3;                            // decisions past an end for cal_fail
    localparam int BAL_SKIP    = 4;                            // decisions to reach a balance
    localparam int BAL_DEC     = 4;                            // decisions summed a balance
    localparam int S_HOLD      = 1;                            // slave: fine codes held across a boundary
    localparam int SCALE       = 4 * BAL_DEC;                  // acc_mean over the move
    localparam int RETRIES     = 2;                            // measurements taken again
    localparam int HAND_MORE   = 3;                            // wrong-way watch, see S_TRACK
    // Fine codes a unit jumps between the states of K, U1 and U3 the first, U2 and U4 the
    // second: 18 steps, against 2K of 16.8 to 20.7 at the window's local ratios.
    localparam logic [CW-1:0] JUMP_A = CW'(4);
    localparam logic [CW-1:0] JUMP_B = CW'(5);
    // K window. Local ratios of the corner tables (model_table_tt, _ss, _ff) at the two codes
    // the loop dithers between at 400, 500 and 600 MHz: 8.42 (ff, 600 MHz) to 10.36 (ss,
    // 600 MHz); a code of margin each side.
    localparam logic [CW-1:0] K_LOW  = CW'(7);
    localparam logic [CW-1:0] K_HIGH = CW'(12);
    // Agreement of the two estimates of one measurement (acc_diff): half a single-unit step.
    localparam int AGREE = SCALE / 4;

    typedef enum logic [2:0] {
        S_WAIT   = 3'd0,
        S_CHECK  = 3'd1,                    // period check of a preset
        S_SEARCH = 3'd2,
        S_TRACK  = 3'd3,
        S_KMEAS  = 3'd4,
        S_FAIL   = 3'd5
    } state_t;

    // Parts of the walk after the first lock: K, then one trial of each handover on U1 and
    // U2 with U3 and U4 holding the line at its balance.
    // Measurements of the walk. Each is five balances A B A B A: U1 at a code of state A, then
    // of state B; a linear drift of the line cancels in each of its two estimates of the move.
    typedef enum logic [1:0] {
        M_K  = 2'd0,                        // A: U1, U2 at (c, t); B: one coarse code away
        M_UP = 2'd1,                        // A: U1, U2 at (b, 16); B: at (b + 1, t_up)
        M_DN = 2'd2                         // A: U1, U2 at (b, 0);  B: at (b - 1, t_dn)
    } meas_t;
    localparam logic [2:0] PH_SETUP = 3'd7; // one cycle: state A's words from the common code

    // ------------------------------------------------------------------------
    // reset release
    // ------------------------------------------------------------------------
    // rst_n clears everything at once; the logic leaves reset two clk edges after rst_n rises.
    logic rst_q1, rst_q2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_q2, rst_q1} <= 2'b00;
        else        {rst_q2, rst_q1} <= {rst_q1, 1'b1};
    wire arst_n = rst_q2;

    // ------------------------------------------------------------------------
    // register synchronisers
    // ------------------------------------------------------------------------
    // Two flops, then a word is taken only when two successive synchronised samples agree, so a
    // word caught while its bits change is never used. preset, c_init and t_init are one word.
    localparam int RW = 17;
    wire  [RW-1:0] reg_in = {run, preset, c_init, t_init, trim};
    logic [RW-1:0] reg_q1, reg_q2, reg_q3;
    logic          run_f, preset_f;
    logic [4:0]    c_init_f, t_init_f;
    logic signed [4:0] trim_f;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            reg_q1   <= '0;
            reg_q2   <= '0;
            reg_q3   <= '0;
            run_f    <= 1'b0;
            preset_f <= 1'b0;
            c_init_f <= '0;
            t_init_f <= '0;
            trim_f   <= '0;
        end else begin
            reg_q1 <= reg_in;
            reg_q2 <= reg_q1;
            reg_q3 <= reg_q2;
            if (reg_q2[16] == reg_q3[16])
                run_f <= reg_q2[16];
            if (reg_q2[15:5] == reg_q3[15:5])
                {preset_f, c_init_f, t_init_f} <= reg_q2[15:5];
            if (reg_q2[4:0] == reg_q3[4:0])
                trim_f <= reg_q2[4:0];
        end

    wire run_fall = run_f & (reg_q2[16] == reg_q3[16]) & ~reg_q2[16];

    // ------------------------------------------------------------------------
    // detector synchroniser
    // ------------------------------------------------------------------------
    // First flop on the falling edge, second on the rising edge. Words change on a rising edge
    // k; the line and detector settle within 2T + 0.6 ns (under 4 ns at 600 MHz), inside the half
    // cycle before the falling edge, so the reading used at edge k+2 is of the words set at k.
    logic up_q1, up_q2;
    always_ff @(negedge clk or negedge arst_n)
        if (!arst_n) up_q1 <= 1'b0;
        else         up_q1 <= up;
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) up_q2 <= 1'b0;
        else         up_q2 <= up_q1;

    // ------------------------------------------------------------------------
    // state
    // ------------------------------------------------------------------------
    state_t             st;
    logic [CW-1:0]      c, t;                   // common master code
    logic [3:0][CW-1:0] unit_c, unit_t;         // per-unit words, U1 at index 0
    logic [CW-1:0]      k;
    logic [CW-1:0]      t_up, t_dn;             // handover targets: (c + 1, t_up), (c - 1, t_dn)
    logic [3:0]         wait_count;
    logic               seen_early;
    logic [1:0]         reads, reads_up;        // majority window
    logic [HIST-1:0]    hist;                   // step directions, bit 0 newest, 1 = up
    logic [3:0]         hist_len, same_run;
    logic [1:0]         end_pushes;             // decisions past an end in a row
    logic signed [4:0]  trim_applied;
    logic               slave_load, slave_near, slave_far_up, slave_far_dn;
    logic signed [6:0]  slave_x;                // the slave's target, in its own coarse code
    logic               s_enter;                // the cycle after a search or a check

    // walks after lock
    meas_t              meas;
    logic [2:0]         phase;                  // balance 0..4 of the measurement
    logic               k_raise, k_two, walk_up, walk_first;
    logic signed [6:0]  walk_pos;               // single-unit steps, net
    logic [3:0]         dec_count;              // decisions in this balance so far
    logic signed [9:0]  bal_sum;                // sum of their positions
    logic signed [13:0] acc_mean, acc_diff;     // A B A B A sums, see the walk
    logic [1:0]         next_unit;
    logic [CW-1:0]      base;                   // the trial's coarse code in state A
    logic               k_done, up_done, dn_done;
    logic [1:0]         up_tries, dn_tries;
    logic               hand_watch, hand_up;    // handover under watch, its way
    logic [1:0]         hand_run;               // decisions its way since

    // Tags of the reading up_q2 (the mode, and whether the words changed), delayed as the
    // synchroniser delays the reading.
    logic [7:0]         read_tag;
    logic               words_changed;

    // ------------------------------------------------------------------------
    // helpers
    // ------------------------------------------------------------------------
    function automatic int reversals(input logic [HIST-1:0] h, input logic [3:0] n);
        int r;
        r = 0;
        for (int i = 0; i < HIST - 1; i++)
            if ((i + 1) < n && h[i] != h[i+1]) r++;
        return r;
    endfunction

    function automatic logic [NC-1:0] therm_c(input logic [CW-1:0] v);
        for (int i = 0; i < NC; i++) therm_c[i] = (i < v);
    endfunction

    function automatic logic [NF-1:0] therm_t(input logic [CW-1:0] v);
        for (int i = 0; i < NF; i++) therm_t[i] = (i < v);
    endfunction

    // (cm, tm) moved by dx fine codes, into the neighbouring coarse code by kk where the fine
    // code would sit within a quarter of either end and fits there. Returns {fits, c, t}. The
    // trials use it to place U3 and U4, and the walk that follows corrects any error of kk.
    function automatic logic [10:0] shift_code(input logic [CW-1:0] cm, input logic [CW-1:0] tm,
                                               input logic signed [5:0] dx,
                                               input logic [CW-1:0] kk);
        logic signed [6:0] x;
        logic [CW-1:0] cx;
        logic fits;
        x    = $signed({2'b00, tm}) + dx;
        cx   = cm;
        if (x < $signed(7'(NF / 4)) && cm != '0 && x + $signed({2'b00, kk}) >= 7'sd0) begin
            x  = x + $signed({2'b00, kk});
            cx = cm - 5'd1;
        end else if (x > $signed(7'(NF - NF / 4)) && cm != C_MAX &&
                     x - $signed({2'b00, kk}) <= $signed(7'(NF))) begin
            x  = x - $signed({2'b00, kk});
            cx = cm + 5'd1;
        end
        fits = (x >= 7'sd0) && (x <= $signed(7'(NF)));
        return {fits, cx, x[CW-1:0]};
    endfunction

    // a K step of one unit: half the jump of two, 8 steps
    function automatic logic [CW-1:0] jump_of(input int i, input logic two);
        return two ? ((i % 2 == 0) ? JUMP_A : JUMP_B) : JUMP_A >> 1;
    endfunction

    // Slave code: master (cm, tm) plus tr fine codes, carried into the coarse code by the
    // handovers' own rule (17 -> (c + 1, tu), -1 -> (c - 1, td)) once the walk has measured
    // them, and clamped at the fine ends before. Returns {saturated, c, t}.
    function automatic logic [10:0] slave_code(input logic [CW-1:0] cm, input logic [CW-1:0] tm,
                                               input logic signed [4:0] tr,
                                               input logic [CW-1:0] tu, input logic [CW-1:0] td,
                                               input logic kv);
        logic signed [7:0] x;
        logic signed [6:0] cx;
        logic sat;
        x   = $signed({3'b000, tm}) + tr;
        cx  = $signed({2'b00, cm});
        sat = 1'b0;
        for (int i = 0; i < 4; i++)
            if (kv && x > $signed(8'(NF)) && cx < $signed(7'(NC - 1))) begin
                x  = x - $signed(8'(NF + 1)) + $signed({3'b000, tu});
                cx = cx + 7'sd1;
            end
        for (int i = 0; i < 4; i++)
            if (kv && x < 8'sd0 && cx > 7'sd0) begin
                x  = x + 8'sd1 + $signed({3'b000, td});
                cx = cx - 7'sd1;
            end
        if (x > $signed(8'(NF))) begin x = 8'(NF); sat = 1'b1; end
        if (x < 8'sd0)           begin x = 8'sd0;  sat = 1'b1; end
        return {sat, cx[CW-1:0], x[CW-1:0]};
    endfunction

    // ------------------------------------------------------------------------
    // readings
    // ------------------------------------------------------------------------
    // Search and period check: a reading counts only if the words it saw are still applied
    // (a step every 2 cycles). Tracking and the walk: every reading taken in the same mode and
    // balance counts, so of the 3 behind a decision the oldest is of the code before the last step.
    wire [7:0] mode_tag = {st, meas, phase};
    wire       fresh    = run_f & ~words_changed;
    wire       rd_use   = run_f & (read_tag == mode_tag) & ((st == S_TRACK) | (st == S_KMEAS));

    logic decide, dir;
    always_comb begin
        decide = 1'b0;
        dir    = 1'b0;
        if (rd_use && reads == 2'd2) begin
            decide = 1'b1;
            dir    = ({1'b0, reads_up} + {2'b00, up_q2}) >= 3'd2;
        end
    end

    // ------------------------------------------------------------------------
    // handover trials
    // ------------------------------------------------------------------------
    // U1 and U2 go to one end of the fine range of a base coarse code; U3 and U4 each take up
    // their change, so that the line stays near its balance. The base is the common code or
    // its neighbour, whichever leaves U3 and U4 nearer the middle of their range.
    //   up:   base c,     U3, U4 at t - (16 - t);  base c - 1, at t - (16 - t) + K
    //   down: base c,     U3, U4 at t + t;         base c + 1, at t + t - K
    wire                up_low   = (c == C_MAX) || (c != '0 && t < 5'd10);
    wire                dn_high  = (c == '0) || (c != C_MAX && t > 5'd6);
    wire [CW-1:0]       up_base  = up_low ? c - 5'd1 : c;
    wire [CW-1:0]       dn_base  = dn_high ? c + 5'd1 : c;
    wire signed [5:0]   up_dx    = $signed({1'b0, t}) - 6'sd16 + (up_low ? $signed({1'b0, k}) : 6'sd0);
    wire signed [5:0]   dn_dx    = $signed({1'b0, t}) - (dn_high ? $signed({1'b0, k}) : 6'sd0);
    wire [10:0]         up_walk  = shift_code(c, t, up_dx, k);
    wire [10:0]         dn_walk  = shift_code(c, t, dn_dx, k);
    wire                up_fits  = (up_base != C_MAX) && up_walk[10] && !(up_low && c == '0);
    wire                dn_fits  = (dn_base != '0) && dn_walk[10] && !(dn_high && c == C_MAX);

    // the jump between the states of K: each unit as far as JUMP where its codes allow
    logic [3:0][CW-1:0] jump_dn, jump_up;
    logic signed [6:0]  jump_dn_sum, jump_up_sum;
    always_comb begin
        jump_dn_sum = '0;
        jump_up_sum = '0;
        for (int i = 0; i < 4; i++) begin
            jump_dn[i]  = (unit_t[i] >= jump_of(i, k_two)) ? jump_of(i, k_two) : unit_t[i];
            jump_up[i]  = (T_MAX - unit_t[i] >= jump_of(i, k_two)) ? jump_of(i, k_two)
                                                                  : T_MAX - unit_t[i];
            jump_dn_sum = jump_dn_sum + $signed({2'b00, jump_dn[i]});
            jump_up_sum = jump_up_sum + $signed({2'b00, jump_up[i]});
        end
    end

    // ------------------------------------------------------------------------
    // next state
    // ------------------------------------------------------------------------
    state_t             st_nx;
    logic [CW-1:0]      c_nx, t_nx, k_nx, t_up_nx, t_dn_nx;
    logic [3:0][CW-1:0] unit_c_nx, unit_t_nx;
    logic               k_valid_nx;
    logic [1:0]         k_retries_nx;
    logic [3:0]         wait_count_nx;
    logic               seen_early_nx;
    logic [1:0]         reads_nx, reads_up_nx;
    logic [HIST-1:0]    hist_nx;
    logic [3:0]         hist_len_nx, same_run_nx;
    logic [1:0]         end_pushes_nx;
    meas_t              meas_nx;
    logic [2:0]         phase_nx;
    logic               k_raise_nx, k_two_nx, walk_up_nx, walk_first_nx;
    logic signed [6:0]  walk_pos_nx;
    logic [3:0]         dec_count_nx;
    logic signed [9:0]  bal_sum_nx;
    logic signed [13:0] acc_mean_nx, acc_diff_nx, bal_wide;
    logic [1:0]         next_unit_nx, walk_unit, walk_from;
    logic [CW-1:0]      base_nx;
    logic [3:0]         walk_mask;
    logic               k_done_nx, up_done_nx, dn_done_nx;
    logic [1:0]         up_tries_nx, dn_tries_nx;
    logic               hand_watch_nx, hand_up_nx;
    logic [1:0]         hand_run_nx;
    logic               lock_nx, lol_nx, cal_fail_nx;
    logic               step_up, walk_step, walk_stuck, found, turn, flip;
    logic               raise_ok, lower_ok, balanced, bal_done, walk_end, to_b, agree, take;
    logic               start_k, start_up, start_dn;
    logic signed [13:0] k_scaled, move_scaled;
    logic signed [8:0]  delta, target;
    logic [CW-1:0]      k_new;
    int                 turns;

    always_comb begin
        st_nx            = st;
        c_nx             = c;
        t_nx             = t;
        k_nx             = k;
        t_up_nx          = t_up;
        t_dn_nx          = t_dn;
        k_valid_nx       = k_valid;
        k_retries_nx     = k_retries;
        wait_count_nx    = wait_count;
        seen_early_nx    = seen_early;
        reads_nx         = reads;
        reads_up_nx      = reads_up;
        hist_nx          = hist;
        hist_len_nx      = hist_len;
        same_run_nx      = same_run;
        end_pushes_nx    = end_pushes;
        meas_nx          = meas;
        phase_nx         = phase;
        k_raise_nx       = k_raise;
        k_two_nx         = k_two;
        walk_up_nx       = walk_up;
        walk_first_nx    = walk_first;
        walk_pos_nx      = walk_pos;
        dec_count_nx     = dec_count;
        bal_sum_nx       = bal_sum;
        acc_mean_nx      = acc_mean;
        acc_diff_nx      = acc_diff;
        next_unit_nx     = next_unit;
        base_nx          = base;
        k_done_nx        = k_done;
        up_done_nx       = up_done;
        dn_done_nx       = dn_done;
        up_tries_nx      = up_tries;
        dn_tries_nx      = dn_tries;
        hand_watch_nx    = hand_watch;
        hand_up_nx       = hand_up;
        hand_run_nx      = hand_run;
        unit_c_nx        = unit_c;
        unit_t_nx        = unit_t;
        lock_nx          = lock;
        lol_nx           = lol & ~run_fall;
        cal_fail_nx      = cal_fail;
        step_up          = 1'b0;
        walk_step        = 1'b0;
        walk_stuck       = 1'b0;
        walk_from        = next_unit;
        walk_mask        = (meas == M_K) ? 4'b1111 : 4'b1100;
        walk_unit        = next_unit;
        found            = 1'b0;
        turn             = 1'b0;
        flip             = 1'b0;
        raise_ok         = 1'b0;
        lower_ok         = 1'b0;
        balanced         = 1'b0;
        bal_done         = 1'b0;
        walk_end         = 1'b0;
        to_b             = 1'b0;
        agree            = 1'b0;
        take             = 1'b0;
        start_k          = 1'b0;
        start_up         = 1'b0;
        start_dn         = 1'b0;
        bal_wide         = '0;
        k_scaled              = '0;
        move_scaled           = '0;
        delta            = '0;
        target           = '0;
        k_new            = '0;
        turns            = 0;

        // majority window
        if (!rd_use) begin
            if (!run_f) begin
                reads_nx    = '0;
                reads_up_nx = '0;
            end
        end else if (reads == 2'd2) begin
            reads_nx    = '0;
            reads_up_nx = '0;
        end else begin
            reads_nx    = reads + 2'd1;
            reads_up_nx = reads_up + {1'b0, up_q2};
        end

        // Hold (run_f = 0) freezes every state but the start-up wait.
        if (run_f || st == S_WAIT) case (st)
            // start-up wait at (0, 0), 8 cycles from the release, then run must read 1
            S_WAIT: begin
                if (wait_count != 4'(WAIT_CYCLES - 1))
                    wait_count_nx = wait_count + 4'd1;
                else if (run_f) begin
                    if (preset_f && c_init_f <= C_MAX && t_init_f <= T_MAX)
                        st_nx = S_CHECK;
                    else
                        st_nx = S_SEARCH;
                end
            end

            // Period check: the same search, which must first flip at c_init + 1 or c_init + 2
            // (the preset then lies between T/2 and 1.5 T); else the full search from (0, 0).
            S_CHECK: begin
                if (fresh) begin
                    flip = !up_q2 && seen_early;
                    if (up_q2) seen_early_nx = 1'b1;
                    if (flip && (c == c_init_f + 5'd1 || c == c_init_f + 5'd2)) begin
                        st_nx = S_TRACK;
                        c_nx  = c_init_f;
                        t_nx  = t_init_f;
                    end else if (flip || c == C_MAX || c == c_init_f + 5'd2) begin
                        st_nx = S_SEARCH;
                        c_nx  = '0;
                        t_nx  = '0;
                    end else begin
                        c_nx = c + 5'd1;
                    end
                end
            end

            // Coarse search at t = 0, one code every 2 cycles; the first early-to-late flip
            // ends it. A start that reads late counts on until it has read early.
            S_SEARCH: begin
                if (fresh) begin
                    flip = !up_q2 && seen_early;
                    if (up_q2) seen_early_nx = 1'b1;
                    if (flip) begin
                        st_nx = S_TRACK;
                        if (t == '0) c_nx = (c == '0) ? '0 : c - 5'd1;
                        else         t_nx = t - 5'd1;       // flip in the fine sweep
                    end else if (c < C_MAX) begin
                        c_nx = c + 5'd1;
                    end else if (t < T_MAX) begin
                        t_nx = t + 5'd1;
                    end else begin
                        st_nx       = S_FAIL;
                        cal_fail_nx = 1'b1;
                    end
                end
            end

            // Fine tracking: one step of all four units per majority decision, handover at the
            // fine ends to the targets the trials found. lock needs 4 reversals in the last 8
            // steps; such a balance also starts the next measurement still owed (K, then the up
            // trial, then the down trial) where it fits. lol: 8 steps one way after lock, kept
            // until run falls. Three decisions in a row past an end of the combined code raise
            // cal_fail and hold.
            S_TRACK: begin
                if (decide) begin
                    if ((dir && c == C_MAX && t == T_MAX) || (!dir && c == '0 && t == '0)) begin
                        if (end_pushes == 2'(END_PUSH - 1)) begin
                            st_nx       = S_FAIL;
                            cal_fail_nx = 1'b1;
                            lock_nx     = 1'b0;
                        end else begin
                            end_pushes_nx = end_pushes + 2'd1;
                        end
                    end else begin
                        end_pushes_nx = '0;
                        if (dir) begin
                            if (t == T_MAX) begin c_nx = c + 5'd1; t_nx = t_up; end
                            else            t_nx = t + 5'd1;
                        end else begin
                            if (t == '0)    begin c_nx = c - 5'd1; t_nx = t_dn; end
                            else            t_nx = t - 5'd1;
                        end

                        hist_nx     = {hist[HIST-2:0], dir};
                        hist_len_nx = (hist_len == 4'(HIST)) ? hist_len : hist_len + 4'd1;
                        turns       = reversals(hist_nx, hist_len_nx);
                        if (hist_len != '0 && dir == hist[0])
                            same_run_nx = (same_run == 4'(LOL_RUN)) ? same_run : same_run + 4'd1;
                        else
                            same_run_nx = 4'd1;

                        // Wrong-way watch. A handover taken within two steps of a reversal
                        // leaves the line at most half an LSB from its balance when it moves
                        // 0.5 to 1.5 LSB, one more step at most with the detector's band and
                        // a slow ramp; three more decisions its way mean it moved the wrong
                        // way, and its target is measured again.
                        if (c_nx != c) begin
                            hand_watch_nx = (same_run_nx <= 4'd2) && (dir ? up_done : dn_done);
                            hand_up_nx    = dir;
                            hand_run_nx   = '0;
                        end else if (hand_watch && dir == hand_up) begin
                            hand_run_nx = hand_run + 2'd1;
                            if (hand_run == 2'(HAND_MORE - 1)) begin
                                hand_watch_nx = 1'b0;
                                if (hand_up) begin
                                    up_done_nx  = 1'b0;
                                    up_tries_nx = '0;
                                end else begin
                                    dn_done_nx  = 1'b0;
                                    dn_tries_nx = '0;
                                end
                            end
                        end else begin
                            hand_watch_nx = 1'b0;
                        end

                        // K's step is raised wherever the four units hold K single-unit steps
                        // below t with a code a unit to spare, so that the walk covers the fine
                        // steps under the lock code; U1 and U2 both take it where they hold 2K.
                        // Below that it is lowered, by U1 and U2.
                        raise_ok = (t_nx >= ROOM_ONE) && (c_nx < C_MAX);
                        lower_ok = (c_nx > '0) && (t_nx <= T_MAX - ROOM_TWO - 5'd1);

                        if (lock && same_run_nx == 4'(LOL_RUN)) begin
                            lol_nx  = 1'b1;
                            lock_nx = 1'b0;
                        end else if (turns >= LOCK_REV) begin
                            // A balance raises lock and starts a measurement still owed; the
                            // walks move master units alone and leave the slave.
                            // lock rises only with the slave at its target (review F4)
                            if (lock || slave_near) lock_nx = 1'b1;
                            balanced = 1'b1;
                            if (!k_done && (raise_ok || lower_ok)) begin
                                start_k    = 1'b1;
                                k_raise_nx = raise_ok;
                                k_two_nx   = !raise_ok || t_nx >= ROOM_TWO;
                            end else if (k_done && !up_done && up_fits && c_nx == c) begin
                                start_up = 1'b1;
                            end else if (k_done && !dn_done && dn_fits && c_nx == c) begin
                                start_dn = 1'b1;
                            end
                        end
                    end
                end
            end

            // The walk of one measurement. Single-unit steps (U1..U4 in turn for K, U3 and U4
            // in the trials), one a decision; a reversal steps back the unit that moved last. A
            // balance is the sum of the positions of BAL_DEC decisions after BAL_SKIP from its
            // state's words, so the five balances A B A B A are evenly spaced in time and give
            // two estimates of the move from A to B in single-unit steps, each free of a linear
            // drift of the line:
            //   e1 = (A1 + A2) / 2 - B1,   e2 = (A2 + A3) / 2 - B2
            // acc_mean = SCALE (e1 + e2) / 2 and acc_diff = SCALE (e1 - e2) / 2, from sums of
            // BAL_DEC positions. A step of the line inside A1 or A3 moves one estimate by a
            // quarter of it and their mean by an eighth; estimates more than half a step apart
            // are taken again.
            // Two units take each step, so a move is twice one unit's and its quantisation half.
            // K is the move of U1's and U2's coarse steps over two (of U1's alone where the
            // units hold only K steps below t); a trial's target is its guess corrected by its
            // measured move to one LSB: up t_up + round(1 - move / 2), down
            // t_dn + round(-1 - move / 2).
            S_KMEAS: begin
                if (phase == PH_SETUP) begin
                    phase_nx = '0;
                    for (int i = 0; i < 4; i++) begin
                        unit_c_nx[i] = c;
                        unit_t_nx[i] = t;
                    end
                    if (meas == M_UP) begin
                        base_nx = up_base;
                        for (int i = 0; i < 2; i++) begin
                            unit_c_nx[i] = up_base;
                            unit_t_nx[i] = T_MAX;
                        end
                        for (int i = 2; i < 4; i++)
                            {unit_c_nx[i], unit_t_nx[i]} = up_walk[9:0];
                    end else if (meas == M_DN) begin
                        base_nx = dn_base;
                        for (int i = 0; i < 2; i++) begin
                            unit_c_nx[i] = dn_base;
                            unit_t_nx[i] = '0;
                        end
                        for (int i = 2; i < 4; i++)
                            {unit_c_nx[i], unit_t_nx[i]} = dn_walk[9:0];
                    end
                    // the step that set the code may have left no room: the trial waits
                    if ((meas == M_UP && !up_fits) || (meas == M_DN && !dn_fits))
                        st_nx = S_TRACK;
                end else if (decide) begin
                    turn         = !walk_first && (dir != walk_up);
                    dec_count_nx = dec_count + 4'd1;
                    if (dec_count >= 4'(BAL_SKIP))
                        bal_sum_nx = bal_sum + $signed({{3{walk_pos[6]}}, walk_pos});
                    bal_done = (dec_count == 4'(BAL_SKIP + BAL_DEC - 1));
                    if (!bal_done) begin
                        walk_step = 1'b1;
                        step_up   = dir;
                        if (turn) walk_from = next_unit - 2'd1;
                    end

                    // one single-unit step
                    if (walk_step) begin
                        for (int i = 0; i < 4; i++)
                            if (!found && walk_mask[2'(walk_from + i)] &&
                                (step_up ? unit_t[2'(walk_from + i)] < T_MAX
                                         : unit_t[2'(walk_from + i)] != '0)) begin
                                found     = 1'b1;
                                walk_unit = 2'(walk_from + i);
                            end
                        if (!found) begin
                            walk_stuck = 1'b1;      // out of range: the measurement fails
                        end else begin
                            unit_t_nx[walk_unit] = step_up ? unit_t[walk_unit] + 5'd1
                                                           : unit_t[walk_unit] - 5'd1;
                            walk_pos_nx          = step_up ? walk_pos + 7'sd1 : walk_pos - 7'sd1;
                            next_unit_nx         = walk_unit + 2'd1;
                            walk_up_nx           = step_up;
                            walk_first_nx        = 1'b0;
                        end
                    end

                    // a balance ends: its sum into the two estimates, then the other state
                    if (bal_done) begin
                        bal_wide = $signed({{4{bal_sum_nx[9]}}, bal_sum_nx});
                        case (phase)
                            3'd0: begin
                                acc_mean_nx = acc_mean + bal_wide;
                                acc_diff_nx = acc_diff + bal_wide;
                            end
                            3'd1: begin
                                acc_mean_nx = acc_mean - (bal_wide <<< 1);
                                acc_diff_nx = acc_diff - (bal_wide <<< 1);
                            end
                            3'd2: acc_mean_nx = acc_mean + (bal_wide <<< 1);
                            3'd3: begin
                                acc_mean_nx = acc_mean - (bal_wide <<< 1);
                                acc_diff_nx = acc_diff + (bal_wide <<< 1);
                            end
                            default: begin
                                acc_mean_nx = acc_mean + bal_wide;
                                acc_diff_nx = acc_diff - bal_wide;
                            end
                        endcase
                        if (phase == 3'd4) begin
                            walk_end = 1'b1;
                        end else begin
                            phase_nx      = phase + 3'd1;
                            to_b          = !phase[0];
                            walk_first_nx = 1'b1;
                            dec_count_nx  = '0;
                            bal_sum_nx    = '0;
                            case (meas)
                                M_K: begin
                                    // the coarse step of U1 and U2, and the four units' jump
                                    // towards the new balance
                                    for (int i = 0; i < STEP_UNITS; i++)
                                        if (!to_b || (i != 0 && !k_two)) unit_c_nx[i] = c;
                                        else if (k_raise)                unit_c_nx[i] = c + 5'd1;
                                        else                             unit_c_nx[i] = c - 5'd1;
                                    for (int i = 0; i < 4; i++)
                                        unit_t_nx[i] = (to_b == k_raise) ? unit_t[i] - jump_dn[i]
                                                                        : unit_t[i] + jump_up[i];
                                    walk_pos_nx = (to_b == k_raise) ? walk_pos - jump_dn_sum
                                                                    : walk_pos + jump_up_sum;
                                end
                                M_UP: begin
                                    for (int i = 0; i < STEP_UNITS; i++) begin
                                        unit_c_nx[i] = to_b ? base + 5'd1 : base;
                                        unit_t_nx[i] = to_b ? t_up : T_MAX;
                                    end
                                end
                                default: begin
                                    for (int i = 0; i < STEP_UNITS; i++) begin
                                        unit_c_nx[i] = to_b ? base - 5'd1 : base;
                                        unit_t_nx[i] = to_b ? t_dn : '0;
                                    end
                                end
                            endcase
                        end
                    end
                    if (walk_stuck) walk_end = 1'b1;

                    // the end of a measurement: accepted, or owed again while tries are left
                    if (walk_end) begin
                        agree = !walk_stuck && acc_diff_nx <= 14'(AGREE) &&
                                acc_diff_nx >= -14'(AGREE);
                        case (meas)
                            M_K: begin
                                k_scaled   = k_raise ? acc_mean_nx : -acc_mean_nx;
                                if (!k_two) k_scaled = k_scaled <<< 1;
                                k_new = 5'((k_scaled + 14'(STEP_UNITS * SCALE / 2)) >>> $clog2(STEP_UNITS * SCALE));
                                take  = !walk_stuck &&
                                        k_scaled >= $signed(14'(STEP_UNITS * (K_LOW * SCALE - SCALE / 2))) &&
                                        k_scaled < $signed(14'(STEP_UNITS * (K_HIGH * SCALE + SCALE / 2))) &&
                                        (agree || k_retries == 2'(RETRIES));
                                if (take) begin
                                    k_nx       = k_new;
                                    k_valid_nx = 1'b1;
                                    k_done_nx  = 1'b1;
                                    // first guesses of the trials: a zero step is
                                    // (c + 1, 16 - K) and (c - 1, K), one LSB past each
                                    t_up_nx    = T_MAX + 5'd1 - k_new;
                                    t_dn_nx    = k_new - 5'd1;
                                end else if (k_retries == 2'(RETRIES)) begin
                                    k_done_nx  = 1'b1;          // K stays unmeasured
                                end else begin
                                    k_retries_nx = k_retries + 2'd1;
                                end
                            end
                            default: begin
                                move_scaled = (meas == M_UP) ? 14'(STEP_UNITS * SCALE) - acc_mean_nx
                                                        : -14'(STEP_UNITS * SCALE) - acc_mean_nx;
                                delta  = 9'((move_scaled + 14'(STEP_UNITS * SCALE / 2)) >>> $clog2(STEP_UNITS * SCALE));
                                target = $signed({4'b0000, (meas == M_UP) ? t_up : t_dn}) + delta;
                                take   = !walk_stuck && target >= 9'sd0 &&
                                         target <= $signed(9'(NF)) &&
                                         ((agree && delta <= 9'sd2 && delta >= -9'sd2) ||
                                          ((meas == M_UP) ? up_tries : dn_tries) ==
                                          2'(RETRIES));
                                if (meas == M_UP) begin
                                    if (!walk_stuck && target >= 9'sd0 && target <= $signed(9'(NF)))
                                        t_up_nx = target[CW-1:0];
                                    if (take || up_tries == 2'(RETRIES)) up_done_nx  = 1'b1;
                                    else                                 up_tries_nx = up_tries + 2'd1;
                                end else begin
                                    if (!walk_stuck && target >= 9'sd0 && target <= $signed(9'(NF)))
                                        t_dn_nx = target[CW-1:0];
                                    if (take || dn_tries == 2'(RETRIES)) dn_done_nx  = 1'b1;
                                    else                                 dn_tries_nx = dn_tries + 2'd1;
                                end
                            end
                        endcase
                        st_nx = S_TRACK;
                    end
                end
            end

            S_FAIL: ;

            default: begin
                st_nx       = S_FAIL;
                cal_fail_nx = 1'b1;
            end
        endcase

        // A measurement starts from the common code the balance's decision set.
        if (start_k || start_up || start_dn) begin
            st_nx         = S_KMEAS;
            if (start_k)       meas_nx = M_K;
            else if (start_up) meas_nx = M_UP;
            else               meas_nx = M_DN;
            phase_nx      = PH_SETUP;
            walk_first_nx = 1'b1;
            walk_pos_nx   = '0;
            dec_count_nx  = '0;
            bal_sum_nx    = '0;
            acc_mean_nx   = '0;
            acc_diff_nx   = '0;
            next_unit_nx  = start_k ? 2'd0 : 2'd2;
            hand_watch_nx = 1'b0;
        end

        // mode entries
        if (st_nx != st) begin
            reads_nx    = '0;
            reads_up_nx = '0;
        end
        if (st_nx == S_KMEAS && (phase_nx != phase || meas_nx != meas)) begin
            reads_nx    = '0;
            reads_up_nx = '0;
        end
        if ((st_nx == S_SEARCH || st_nx == S_CHECK) && st_nx != st) begin
            seen_early_nx = 1'b0;
            c_nx          = '0;
            t_nx          = '0;
        end
        if (st_nx == S_TRACK && (st == S_SEARCH || st == S_CHECK || st == S_KMEAS)) begin
            // a measurement after a walk waits for a balance of its own
            hist_nx       = '0;
            hist_len_nx   = '0;
            same_run_nx   = '0;
            end_pushes_nx = '0;
        end
        if (st_nx == S_SEARCH || st_nx == S_CHECK) lock_nx = 1'b0;

        // The four units share the common code outside the walk.
        if (st_nx != S_KMEAS) begin
            for (int i = 0; i < 4; i++) begin
                unit_c_nx[i] = c_nx;
                unit_t_nx[i] = t_nx;
            end
        end
    end

    // ------------------------------------------------------------------------
    // trim and slave word
    // ------------------------------------------------------------------------
    // The applied trim moves one code per cycle towards the register, but not on an edge that
    // moves the master's common code, so the slave's target moves at most one step a cycle while
    // tracking. The slave follows in hold and after cal_fail too.
    // The target is the master's registered code plus the applied trim, carried by the
    // handovers' own rule; it is one divided cycle behind the master: from the next-state code
    // the path was 63 gates, past the slow corner's cycle. The target is registered (slave_tq,
    // with the master's coarse code and whether the trim was 0 beside it) before the slave's
    // own rule takes it, so the slave is two divided cycles behind the master: the carry and
    // the rule in one cycle left -1.09 ns of setup slack at the flow's repair.
    logic signed [4:0] trim_applied_nx;
    logic [10:0]       slave_tgt, slave_tq, slave_nx;
    logic [CW-1:0]     slave_tc;               // the master's coarse code with slave_tq
    logic              slave_t0;               // slave_tq's trim was 0
    always_comb begin
        trim_applied_nx = trim_applied;
        if (c_nx == c && t_nx == t && trim_applied != trim_f)
            trim_applied_nx = (trim_applied < trim_f) ? trim_applied + 5'sd1 : trim_applied - 5'sd1;
        slave_tgt = slave_code(c, t, trim_applied, t_up, t_dn, k_valid);
    end

    // The slave keeps its own code (c_s_bin, t_s_bin) (design review E2). It takes the target
    // wherever the target shares its coarse code. A target in a neighbouring coarse code it holds
    // in its own code, through the handover by which the target crossed that boundary: the up
    // trial's at or above the master's coarse code, the down trial's below it, as slave_code
    // carries,
    //   up:   (k, 16) = (k + 1, t_up - 1)      down: (k + 1, 0) = (k, t_dn + 1)
    // while the target lies within S_HOLD fine codes of that handover and the fine code exists;
    // beyond, it takes the target. A target that dithers across a coarse boundary so moves the
    // slave by fine codes on the side it already holds, and in lock it takes no coarse step at
    // any trim; a drift that carries it across takes one, at the carry's own target or within
    // S_HOLD codes of it. The hold is short because the fine steps are graded: a code held
    // farther from its handover drifts from the target's delay. The target moves one step a
    // cycle while tracking, and the slave with it. At trim 0 the target is the master's code,
    // which the slave then equals.
    // It loads the target outright wherever the master's code is loaded outright: through the
    // start-up wait, the search and the period check, and the cycle after they hand over to
    // tracking; and before K is measured, when the target never leaves the master's coarse code.
    // A walk moves master units alone and leaves the common code where it was, so the slave has
    // nothing to load at its end. At trim 0 it loads too, so that after a trim excursion it
    // equals the master rather than resting on the twin code across a boundary (review, below
    // the bar: +9.6 ps at ss).
    always_comb begin
        logic signed [6:0] y, tu, td, gap;
        logic              up_rule;
        y            = $signed({2'b00, slave_tq[4:0]});
        tu           = $signed({2'b00, t_up});
        td           = $signed({2'b00, t_dn});
        slave_far_up = 1'b0;
        slave_far_dn = 1'b0;
        slave_x      = y;
        gap          = '0;
        if (slave_tq[9:5] == c_s_bin + 5'd1) begin
            // held in the coarse code below the target's: boundary c_s
            up_rule = c_s_bin >= slave_tc;
            slave_x = up_rule ? y + 7'sd17 - tu : y + 7'sd1 + td;
            gap     = up_rule ? ((y > tu - 7'sd1) ? y - tu + 7'sd1 : tu - 7'sd1 - y) : y;
        end else if (slave_tq[9:5] + 5'd1 == c_s_bin) begin
            // held in the coarse code above the target's: boundary c_s - 1
            up_rule = slave_tq[9:5] >= slave_tc;
            slave_x = up_rule ? y - 7'sd17 + tu : y - 7'sd1 - td;
            gap     = up_rule ? 7'sd16 - y : ((y > td + 7'sd1) ? y - td - 7'sd1 : td + 7'sd1 - y);
        end else if (slave_tq[9:5] > c_s_bin) begin
            slave_far_up = 1'b1;
        end else if (slave_tq[9:5] < c_s_bin) begin
            slave_far_dn = 1'b1;
        end

        slave_load = (st == S_WAIT) || (st == S_SEARCH) || (st == S_CHECK) || s_enter || !k_valid ||
                     slave_t0;
        if (slave_load || slave_far_up || slave_far_dn || gap > 7'(S_HOLD) ||
            slave_x < 7'sd0 || slave_x > $signed(7'(NF)))
            slave_nx = slave_tq;
        else
            slave_nx = {slave_tq[10], c_s_bin, slave_x[CW-1:0]};
        slave_near = (slave_nx[9:5] == c_s_bin) &&
                     (slave_nx[4:0] <= t_s_bin + 5'd1) && (slave_nx[4:0] + 5'd1 >= t_s_bin);
    end

    // ------------------------------------------------------------------------
    // registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            st            <= S_WAIT;
            c             <= '0;
            t             <= '0;
            unit_c        <= '0;
            unit_t        <= '0;
            k             <= K_RESET;
            k_valid       <= 1'b0;
            k_retries     <= '0;
            t_up          <= T_HAND;
            t_dn          <= T_HAND;
            wait_count    <= '0;
            seen_early    <= 1'b0;
            reads         <= '0;
            reads_up      <= '0;
            hist          <= '0;
            hist_len      <= '0;
            same_run      <= '0;
            end_pushes    <= '0;
            meas          <= M_K;
            phase         <= '0;
            k_raise       <= 1'b0;
            k_two         <= 1'b0;
            walk_up       <= 1'b0;
            walk_first    <= 1'b0;
            walk_pos      <= '0;
            dec_count     <= '0;
            bal_sum       <= '0;
            acc_mean      <= '0;
            acc_diff      <= '0;
            next_unit     <= '0;
            base          <= '0;
            k_done        <= 1'b0;
            up_done       <= 1'b0;
            dn_done       <= 1'b0;
            up_tries      <= '0;
            dn_tries      <= '0;
            hand_watch    <= 1'b0;
            hand_up       <= 1'b0;
            hand_run      <= '0;
            read_tag      <= '0;
            words_changed <= 1'b0;
            trim_applied  <= '0;
            s_enter       <= 1'b0;
            slave_tq      <= '0;
            slave_tc      <= '0;
            slave_t0      <= 1'b1;
            lock          <= 1'b0;
            lol           <= 1'b0;
            cal_fail      <= 1'b0;
            trim_sat      <= 1'b0;
            c_m1          <= '0;
            t_m1          <= '0;
            c_m2          <= '0;
            t_m2          <= '0;
            c_m3          <= '0;
            t_m3          <= '0;
            c_m4          <= '0;
            t_m4          <= '0;
            c_s           <= '0;
            t_s           <= '0;
            ld            <= 1'b0;
            c_m_bin       <= '0;
            t_m_bin       <= '0;
            c_s_bin       <= '0;
            t_s_bin       <= '0;
            k_bin         <= K_RESET;
        end else begin
            st            <= st_nx;
            c             <= c_nx;
            t             <= t_nx;
            unit_c        <= unit_c_nx;
            unit_t        <= unit_t_nx;
            k             <= k_nx;
            k_valid       <= k_valid_nx;
            k_retries     <= k_retries_nx;
            t_up          <= t_up_nx;
            t_dn          <= t_dn_nx;
            wait_count    <= wait_count_nx;
            seen_early    <= seen_early_nx;
            reads         <= reads_nx;
            reads_up      <= reads_up_nx;
            hist          <= hist_nx;
            hist_len      <= hist_len_nx;
            same_run      <= same_run_nx;
            end_pushes    <= end_pushes_nx;
            meas          <= meas_nx;
            phase         <= phase_nx;
            k_raise       <= k_raise_nx;
            k_two         <= k_two_nx;
            walk_up       <= walk_up_nx;
            walk_first    <= walk_first_nx;
            walk_pos      <= walk_pos_nx;
            dec_count     <= dec_count_nx;
            bal_sum       <= bal_sum_nx;
            acc_mean      <= acc_mean_nx;
            acc_diff      <= acc_diff_nx;
            next_unit     <= next_unit_nx;
            base          <= base_nx;
            k_done        <= k_done_nx;
            up_done       <= up_done_nx;
            dn_done       <= dn_done_nx;
            up_tries      <= up_tries_nx;
            dn_tries      <= dn_tries_nx;
            hand_watch    <= hand_watch_nx;
            hand_up       <= hand_up_nx;
            hand_run      <= hand_run_nx;
            read_tag      <= mode_tag;
            words_changed <= (unit_c_nx != unit_c) || (unit_t_nx != unit_t);
            trim_applied  <= trim_applied_nx;
            s_enter       <= (st_nx == S_TRACK) && (st == S_SEARCH || st == S_CHECK);
            slave_tq      <= slave_tgt;
            slave_tc      <= c;
            slave_t0      <= trim_applied == 5'sd0;
            lock          <= lock_nx;
            lol           <= lol_nx;
            cal_fail      <= cal_fail_nx;
            trim_sat      <= slave_nx[10];
            // words leave from flops: no decode glitch at the units
            c_m1 <= therm_c(unit_c_nx[0]);
            t_m1 <= therm_t(unit_t_nx[0]);
            c_m2 <= therm_c(unit_c_nx[1]);
            t_m2 <= therm_t(unit_t_nx[1]);
            c_m3 <= therm_c(unit_c_nx[2]);
            t_m3 <= therm_t(unit_t_nx[2]);
            c_m4 <= therm_c(unit_c_nx[3]);
            t_m4 <= therm_t(unit_t_nx[3]);
            c_s  <= therm_c(slave_nx[9:5]);
            t_s  <= therm_t(slave_nx[4:0]);
            if (slave_nx[9:0] != {c_s_bin, t_s_bin}) ld <= ~ld;
            c_m_bin <= c_nx;
            t_m_bin <= t_nx;
            c_s_bin <= slave_nx[9:5];
            t_s_bin <= slave_nx[4:0];
            k_bin   <= k_nx;
        end
    end

endmodule
