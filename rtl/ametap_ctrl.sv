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
    output logic [4:0]    k_bin
);

    // ------------------------------------------------------------------------
    // constants
    // ------------------------------------------------------------------------
    localparam int CW = 5;
    localparam logic [CW-1:0] C_MAX   = CW'(NC - 1);
    localparam logic [CW-1:0] T_MAX   = CW'(NF);
    localparam logic [CW-1:0] K_RESET = CW'((NF * 10) / 12);   // 16 / 1.2 rounded down: 13
    localparam logic [CW-1:0] K_MIN   = CW'(4);                // the slave carry is unrolled 4 times
    localparam logic [CW-1:0] ROOM    = CW'(4);                // fine codes a unit gives to a K walk
    localparam int WAIT_CYCLES = 8;
    localparam int HIST        = 8;                            // lock window, steps
    localparam int LOCK_REV    = 4;
    localparam int LOL_RUN     = 8;
    localparam int END_PUSH    = 3;                            // decisions past an end for cal_fail
    localparam int WALK_MAX    = 24;                           // single-unit steps in one K walk

    typedef enum logic [2:0] {
        S_WAIT   = 3'd0,
        S_CHECK  = 3'd1,                    // period check of a preset
        S_SEARCH = 3'd2,
        S_TRACK  = 3'd3,
        S_KMEAS  = 3'd4,
        S_FAIL   = 3'd5
    } state_t;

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
    logic               k_valid, k_tried;
    logic [3:0]         wait_count;
    logic               seen_early;
    logic [1:0]         reads, reads_up;        // majority window
    logic [HIST-1:0]    hist;                   // step directions, bit 0 newest, 1 = up
    logic [3:0]         hist_len, same_run;
    logic [1:0]         end_pushes;             // decisions past an end in a row
    logic signed [4:0]  trim_applied;

    // K walk
    logic               k_phase;                // 0 first balance, 1 after the coarse move
    logic               k_raise, walk_up, walk_first;
    logic               walk_turned;            // a reversal seen at this end
    logic signed [6:0]  walk_pos;               // single-unit steps, net
    logic signed [6:0]  turn_pos;               // position of the first reversal
    logic signed [7:0]  first_balance;          // twice its position
    logic [1:0]         next_unit;
    logic [4:0]         walk_steps;

    // Tags of the reading up_q2 (the mode, and whether the words changed), delayed as the
    // synchroniser delays the reading.
    logic [3:0]         read_tag;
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

    // Slave code: master (cm, tm) plus tr fine codes, carried into the coarse code by kk once K
    // is measured and clamped at the fine ends before. Returns {saturated, c, t}.
    function automatic logic [10:0] slave_code(input logic [CW-1:0] cm, input logic [CW-1:0] tm,
                                               input logic signed [4:0] tr,
                                               input logic [CW-1:0] kk, input logic kv);
        logic signed [7:0] x, kx;
        logic signed [6:0] cx;
        logic sat;
        x   = $signed({3'b000, tm}) + tr;
        kx  = $signed({3'b000, kk});
        cx  = $signed({2'b00, cm});
        sat = 1'b0;
        for (int i = 0; i < 4; i++)
            if (kv && x > $signed(8'(NF)) && cx < $signed(7'(NC - 1))) begin
                x  = x - kx;
                cx = cx + 7'sd1;
            end
        for (int i = 0; i < 4; i++)
            if (kv && x < 8'sd0 && cx > 7'sd0) begin
                x  = x + kx;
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
    // (a step every 2 cycles). Tracking and the K walk: every reading taken in the same mode
    // counts, so of the 3 behind a decision the oldest is of the code before the last step.
    wire [3:0] mode_tag = {st, k_phase};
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
    // next state
    // ------------------------------------------------------------------------
    state_t             st_nx;
    logic [CW-1:0]      c_nx, t_nx, k_nx;
    logic [3:0][CW-1:0] unit_c_nx, unit_t_nx;
    logic               k_valid_nx, k_tried_nx;
    logic [3:0]         wait_count_nx;
    logic               seen_early_nx;
    logic [1:0]         reads_nx, reads_up_nx;
    logic [HIST-1:0]    hist_nx;
    logic [3:0]         hist_len_nx, same_run_nx;
    logic [1:0]         end_pushes_nx;
    logic               k_phase_nx, k_raise_nx, walk_up_nx, walk_first_nx, walk_turned_nx;
    logic signed [6:0]  walk_pos_nx, turn_pos_nx;
    logic signed [7:0]  first_balance_nx, balance, k_twice;
    logic [1:0]         next_unit_nx, walk_unit, walk_from;
    logic [4:0]         walk_steps_nx;
    logic               lock_nx, lol_nx, cal_fail_nx;
    logic               step_up, walk_step, found, k_end, k_start, flip;
    logic               raise_ok, lower_ok;
    int                 turns;

    always_comb begin
        st_nx            = st;
        c_nx             = c;
        t_nx             = t;
        k_nx             = k;
        k_valid_nx       = k_valid;
        k_tried_nx       = k_tried;
        wait_count_nx    = wait_count;
        seen_early_nx    = seen_early;
        reads_nx         = reads;
        reads_up_nx      = reads_up;
        hist_nx          = hist;
        hist_len_nx      = hist_len;
        same_run_nx      = same_run;
        end_pushes_nx    = end_pushes;
        k_phase_nx       = k_phase;
        k_raise_nx       = k_raise;
        walk_up_nx       = walk_up;
        walk_first_nx    = walk_first;
        walk_turned_nx   = walk_turned;
        walk_pos_nx      = walk_pos;
        turn_pos_nx      = turn_pos;
        first_balance_nx = first_balance;
        next_unit_nx     = next_unit;
        walk_steps_nx    = walk_steps;
        unit_c_nx        = unit_c;
        unit_t_nx        = unit_t;
        lock_nx          = lock;
        lol_nx           = lol & ~run_fall;
        cal_fail_nx      = cal_fail;
        step_up          = 1'b0;
        walk_step        = 1'b0;
        walk_from        = next_unit;
        found            = 1'b0;
        walk_unit        = next_unit;
        k_end            = 1'b0;
        k_start          = 1'b0;
        balance          = '0;
        k_twice          = '0;
        turns            = 0;
        flip             = 1'b0;
        raise_ok         = 1'b0;
        lower_ok         = 1'b0;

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
            // fine ends with K. lock needs 4 reversals in the last 8 steps; while K is not
            // measured and one unit's coarse step fits, that balance starts the K walk instead.
            // lol: 8 steps one way after lock, kept until run falls. Three decisions in a row
            // past an end of the combined code raise cal_fail and hold the codes.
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
                        // A handover is one step, not a zero step: up to (c + 1, 17 - K), down
                        // to (c - 1, K - 1), so an error of K under one code never steps back.
                        if (dir) begin
                            if (t == T_MAX) begin c_nx = c + 5'd1; t_nx = T_MAX + 5'd1 - k; end
                            else            t_nx = t + 5'd1;
                        end else begin
                            if (t == '0)    begin c_nx = c - 5'd1; t_nx = k - 5'd1; end
                            else            t_nx = t - 5'd1;
                        end

                        hist_nx     = {hist[HIST-2:0], dir};
                        hist_len_nx = (hist_len == 4'(HIST)) ? hist_len : hist_len + 4'd1;
                        turns       = reversals(hist_nx, hist_len_nx);
                        if (hist_len != '0 && dir == hist[0])
                            same_run_nx = (same_run == 4'(LOL_RUN)) ? same_run : same_run + 4'd1;
                        else
                            same_run_nx = 4'd1;

                        // One unit's coarse step must fit the fine codes the walk needs.
                        raise_ok = (t_nx >= ROOM) && (c_nx < C_MAX);
                        lower_ok = (c_nx > '0) && (t_nx <= T_MAX - ROOM);

                        if (lock && same_run_nx == 4'(LOL_RUN)) begin
                            lol_nx  = 1'b1;
                            lock_nx = 1'b0;
                        end else if (turns >= LOCK_REV) begin
                            // The first balance raises lock and, while K is unmeasured, starts the
                            // K walk; the walk moves master units alone and leaves the slave.
                            lock_nx = 1'b1;
                            if (!lock && !k_valid && !k_tried && (raise_ok || lower_ok)) begin
                                k_start    = 1'b1;
                                k_raise_nx = raise_ok;
                            end
                        end
                    end
                end
            end

            // K: find the balance with single-unit steps, move U1's coarse code by one, find
            // the balance again; K is the single-unit steps between the two balances. Each
            // balance is the middle of its dither, halfway between the positions of its first
            // two reversals; a reversal steps back the unit that moved last.
            S_KMEAS: begin
                if (decide) begin
                    if (walk_first || dir == walk_up) begin
                        walk_step = 1'b1;
                        step_up   = dir;
                        walk_from = next_unit;
                    end else if (!walk_turned) begin
                        walk_step      = 1'b1;
                        step_up        = dir;
                        walk_from      = next_unit - 2'd1;
                        walk_turned_nx = 1'b1;
                        turn_pos_nx    = walk_pos;
                    end else begin
                        balance        = 8'(turn_pos) + 8'(walk_pos);
                        walk_turned_nx = 1'b0;
                        if (!k_phase) begin
                            first_balance_nx = balance;
                            k_phase_nx       = 1'b1;
                            walk_first_nx    = 1'b1;
                            walk_steps_nx    = '0;
                            unit_c_nx[0]     = k_raise ? unit_c[0] + 5'd1 : unit_c[0] - 5'd1;
                        end else begin
                            // Twice the count; K is the count rounded to the nearest code, so a
                            // handover moves the line by half to one and a half fine codes.
                            k_twice = k_raise ? first_balance - balance : balance - first_balance;
                            if (k_twice > $signed({2'b00, K_MIN, 1'b0}) &&
                                k_twice <= $signed({2'b00, T_MAX, 1'b0}) + 8'sd1) begin
                                k_nx       = 5'((k_twice + 8'sd1) >>> 1);
                                k_valid_nx = 1'b1;
                            end
                            k_end = 1'b1;
                        end
                    end
                end

                if (walk_step) begin
                    for (int i = 0; i < 4; i++)
                        if (!found && (step_up ? unit_t[2'(walk_from + i)] < T_MAX
                                                : unit_t[2'(walk_from + i)] != '0)) begin
                            found     = 1'b1;
                            walk_unit = 2'(walk_from + i);
                        end
                    if (!found || walk_steps == 5'(WALK_MAX - 1)) begin
                        k_end = 1'b1;               // out of range: K stays
                    end else begin
                        unit_t_nx[walk_unit] = step_up ? unit_t[walk_unit] + 5'd1
                                                       : unit_t[walk_unit] - 5'd1;
                        walk_pos_nx          = step_up ? walk_pos + 7'sd1 : walk_pos - 7'sd1;
                        next_unit_nx         = walk_unit + 2'd1;
                        walk_steps_nx        = walk_steps + 5'd1;
                        walk_up_nx           = step_up;
                        walk_first_nx        = 1'b0;
                    end
                end
                if (k_end) st_nx = S_TRACK;
            end

            S_FAIL: ;

            default: begin
                st_nx       = S_FAIL;
                cal_fail_nx = 1'b1;
            end
        endcase

        if (k_start) begin
            st_nx          = S_KMEAS;
            k_tried_nx     = 1'b1;
            k_phase_nx     = 1'b0;
            walk_first_nx  = 1'b1;
            walk_turned_nx = 1'b0;
            walk_pos_nx    = '0;
            walk_steps_nx  = '0;
            next_unit_nx   = '0;
        end

        // mode entries
        if (st_nx != st) begin
            reads_nx    = '0;
            reads_up_nx = '0;
        end
        if (st_nx == S_KMEAS && k_phase_nx != k_phase) begin
            reads_nx    = '0;
            reads_up_nx = '0;
        end
        if ((st_nx == S_SEARCH || st_nx == S_CHECK) && st_nx != st) begin
            seen_early_nx = 1'b0;
            c_nx          = '0;
            t_nx          = '0;
        end
        if (st_nx == S_TRACK && (st == S_SEARCH || st == S_CHECK)) begin
            hist_nx       = '0;
            hist_len_nx   = '0;
            same_run_nx   = '0;
            end_pushes_nx = '0;
        end
        if (st_nx == S_TRACK && st == S_KMEAS) end_pushes_nx = '0;
        if (st_nx == S_SEARCH || st_nx == S_CHECK) lock_nx = 1'b0;

        // The four units share the common code outside the K walk.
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
    // moves the master's common code, so the slave's combined code moves at most one code a
    // cycle while tracking. The slave follows in hold and after cal_fail too.
    logic signed [4:0] trim_applied_nx;
    logic [10:0]       slave_nx;
    always_comb begin
        trim_applied_nx = trim_applied;
        if (c_nx == c && t_nx == t && trim_applied != trim_f)
            trim_applied_nx = (trim_applied < trim_f) ? trim_applied + 5'sd1 : trim_applied - 5'sd1;
        slave_nx = slave_code(c_nx, t_nx, trim_applied_nx, k_nx, k_valid_nx);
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
            k_tried       <= 1'b0;
            wait_count    <= '0;
            seen_early    <= 1'b0;
            reads         <= '0;
            reads_up      <= '0;
            hist          <= '0;
            hist_len      <= '0;
            same_run      <= '0;
            end_pushes    <= '0;
            k_phase       <= 1'b0;
            k_raise       <= 1'b0;
            walk_up       <= 1'b0;
            walk_first    <= 1'b0;
            walk_turned   <= 1'b0;
            walk_pos      <= '0;
            turn_pos      <= '0;
            first_balance <= '0;
            next_unit     <= '0;
            walk_steps    <= '0;
            read_tag      <= '0;
            words_changed <= 1'b0;
            trim_applied  <= '0;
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
            k_tried       <= k_tried_nx;
            wait_count    <= wait_count_nx;
            seen_early    <= seen_early_nx;
            reads         <= reads_nx;
            reads_up      <= reads_up_nx;
            hist          <= hist_nx;
            hist_len      <= hist_len_nx;
            same_run      <= same_run_nx;
            end_pushes    <= end_pushes_nx;
            k_phase       <= k_phase_nx;
            k_raise       <= k_raise_nx;
            walk_up       <= walk_up_nx;
            walk_first    <= walk_first_nx;
            walk_turned   <= walk_turned_nx;
            walk_pos      <= walk_pos_nx;
            turn_pos      <= turn_pos_nx;
            first_balance <= first_balance_nx;
            next_unit     <= next_unit_nx;
            walk_steps    <= walk_steps_nx;
            read_tag      <= mode_tag;
            words_changed <= (unit_c_nx != unit_c) || (unit_t_nx != unit_t);
            trim_applied  <= trim_applied_nx;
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
