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
    localparam logic [CW-1:0] K_WIDE  = CW'((NF * 10) / 13);   // fine range >= 1.3 steps: K <= 12
    localparam logic [CW-1:0] ROOM    = CW'((K_WIDE + 3) / 4 + 2);   // K / 4 + 2 a unit: 5
    localparam logic [CW-1:0] T_HAND  = CW'(NF / 2);           // handover target before its trial
    localparam int WAIT_CYCLES = 8;
    localparam int HIST        = 8;                            // lock window, steps
    localparam int LOCK_REV    = 4;
    localparam int LOL_RUN     = 8;
    localparam int END_PUSH    = 3;                            // decisions past an end for cal_fail
    localparam int WALK_MAX    = 31;                           // single-unit steps in one part
    localparam int REVERSALS   = 8;                            // reversals behind one balance
    localparam logic [CW-1:0] JUMP = CW'(2);                   // fine codes a unit, 8 steps < K

    typedef enum logic [2:0] {
        S_WAIT   = 3'd0,
        S_CHECK  = 3'd1,                    // period check of a preset
        S_SEARCH = 3'd2,
        S_TRACK  = 3'd3,
        S_KMEAS  = 3'd4,
        S_FAIL   = 3'd5
    } state_t;

    // Parts of the walk after the first lock: two balances for K, then one trial of each
    // handover on U1 with U2..U4 holding the line at its balance.
    typedef enum logic [2:0] {
        P_BAL1      = 3'd0,                 // balance at the lock code
        P_BAL2      = 3'd1,                 // balance with U1 one coarse code away
        P_UP_ANCHOR = 3'd2,                 // U1 at (c, 16), U2..U4 find the early side
        P_UP_WALK   = 3'd3,                 // U1 at c + 1 finds the code that crosses
        P_DN_ANCHOR = 3'd4,                 // U1 at (c, 0), U2..U4 find the late side
        P_DN_WALK   = 3'd5,                 // U1 at c - 1 finds the code that crosses
        P_SETUP     = 3'd6                  // one cycle for K to reach its register
    } part_t;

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
    logic [CW-1:0]      t_up, t_dn;             // handover targets: (c + 1, t_up), (c - 1, t_dn)
    logic [3:0]         wait_count;
    logic               seen_early;
    logic [1:0]         reads, reads_up;        // majority window
    logic [HIST-1:0]    hist;                   // step directions, bit 0 newest, 1 = up
    logic [3:0]         hist_len, same_run;
    logic [1:0]         end_pushes;             // decisions past an end in a row
    logic signed [4:0]  trim_applied;

    // walk after the first lock
    part_t              part;
    logic               k_raise, walk_up, walk_first;
    logic signed [6:0]  walk_pos;               // single-unit steps, net
    logic [2:0]         rev_count;              // reversals so far at this balance
    logic signed [9:0]  rev_sum;                // sum of their positions
    logic signed [9:0]  first_sum;              // eight times the first balance
    logic [1:0]         next_unit;
    logic [4:0]         walk_steps;

    // Tags of the reading up_q2 (the mode, and whether the words changed), delayed as the
    // synchroniser delays the reading.
    logic [5:0]         read_tag;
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
    // code leaves 0..NF. Returns {fits, c, t}. The trials use it to place U2 and U3, and the
    // walk that follows corrects any error of kk.
    function automatic logic [10:0] shift_code(input logic [CW-1:0] cm, input logic [CW-1:0] tm,
                                               input logic signed [5:0] dx,
                                               input logic [CW-1:0] kk);
        logic signed [6:0] x;
        logic [CW-1:0] cx;
        logic fits;
        x    = $signed({2'b00, tm}) + dx;
        cx   = cm;
        fits = 1'b1;
        if (x < 7'sd0) begin
            x    = x + $signed({2'b00, kk});
            fits = (cm != '0) && (x >= 7'sd0);
            cx   = cm - 5'd1;
        end else if (x > $signed(7'(NF))) begin
            x    = x - $signed({2'b00, kk});
            fits = (cm != C_MAX) && (x <= $signed(7'(NF)));
            cx   = cm + 5'd1;
        end
        return {fits, cx, x[CW-1:0]};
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
    // part counts, so of the 3 behind a decision the oldest is of the code before the last step.
    wire [5:0] mode_tag = {st, part};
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
    // U1 goes to one end of its fine range at the common code; U2 and U3 take up the change
    // between them, half each, so that the line stays near its balance.
    wire [CW-1:0]       up_gap  = T_MAX - t;
    wire [CW-1:0]       dn_gap  = t;
    wire signed [5:0]   up_u2   = -$signed({1'b0, up_gap >> 1});
    wire signed [5:0]   up_u3   = -$signed({1'b0, up_gap - (up_gap >> 1)});
    wire signed [5:0]   dn_u2   = $signed({1'b0, dn_gap >> 1});
    wire signed [5:0]   dn_u3   = $signed({1'b0, dn_gap - (dn_gap >> 1)});
    wire [10:0]         up_c2   = shift_code(c, t, up_u2, k);
    wire [10:0]         up_c3   = shift_code(c, t, up_u3, k);
    wire [10:0]         dn_c2   = shift_code(c, t, dn_u2, k);
    wire [10:0]         dn_c3   = shift_code(c, t, dn_u3, k);
    wire                up_fits = (c != C_MAX) && up_c2[10] && up_c3[10];
    wire                dn_fits = (c != '0) && dn_c2[10] && dn_c3[10];

    // the jump between the balances, where all four units have the codes for it
    localparam logic [CW-1:0] T_JUMP = T_MAX - JUMP;
    wire jump_fits = k_raise ? (unit_t[0] >= JUMP && unit_t[1] >= JUMP &&
                                unit_t[2] >= JUMP && unit_t[3] >= JUMP)
                             : (unit_t[0] <= T_JUMP && unit_t[1] <= T_JUMP &&
                                unit_t[2] <= T_JUMP && unit_t[3] <= T_JUMP);

    // ------------------------------------------------------------------------
    // next state
    // ------------------------------------------------------------------------
    state_t             st_nx;
    logic [CW-1:0]      c_nx, t_nx, k_nx, t_up_nx, t_dn_nx;
    logic [3:0][CW-1:0] unit_c_nx, unit_t_nx;
    logic               k_valid_nx, k_tried_nx;
    logic [3:0]         wait_count_nx;
    logic               seen_early_nx;
    logic [1:0]         reads_nx, reads_up_nx;
    logic [HIST-1:0]    hist_nx;
    logic [3:0]         hist_len_nx, same_run_nx;
    logic [1:0]         end_pushes_nx;
    part_t              part_nx;
    logic               k_raise_nx, walk_up_nx, walk_first_nx;
    logic signed [6:0]  walk_pos_nx;
    logic [2:0]         rev_count_nx;
    logic signed [9:0]  rev_sum_nx, first_sum_nx, balance, k_eight;
    logic [1:0]         next_unit_nx, walk_unit, walk_from;
    logic [3:0]         walk_mask;
    logic [4:0]         walk_steps_nx;
    logic               lock_nx, lol_nx, cal_fail_nx;
    logic               step_up, walk_step, walk_stuck, found, turn, k_end, k_start, flip;
    logic               raise_ok, lower_ok;
    logic               balanced, anchored, crossed, try_up, try_dn;
    logic [CW-1:0]      u_late;
    int                 turns;

    always_comb begin
        st_nx            = st;
        c_nx             = c;
        t_nx             = t;
        k_nx             = k;
        t_up_nx          = t_up;
        t_dn_nx          = t_dn;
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
        part_nx          = part;
        k_raise_nx       = k_raise;
        walk_up_nx       = walk_up;
        walk_first_nx    = walk_first;
        walk_pos_nx      = walk_pos;
        rev_count_nx     = rev_count;
        rev_sum_nx       = rev_sum;
        first_sum_nx     = first_sum;
        next_unit_nx     = next_unit;
        walk_steps_nx    = walk_steps;
        unit_c_nx        = unit_c;
        unit_t_nx        = unit_t;
        lock_nx          = lock;
        lol_nx           = lol & ~run_fall;
        cal_fail_nx      = cal_fail;
        step_up          = 1'b0;
        walk_step        = 1'b0;
        walk_stuck       = 1'b0;
        walk_from        = next_unit;
        walk_mask        = 4'b1111;
        walk_unit        = next_unit;
        found            = 1'b0;
        turn             = 1'b0;
        k_end            = 1'b0;
        k_start          = 1'b0;
        balance          = '0;
        k_eight          = '0;
        balanced         = 1'b0;
        anchored         = 1'b0;
        crossed          = 1'b0;
        try_up           = 1'b0;
        try_dn           = 1'b0;
        u_late           = '0;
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
            // fine ends to the targets the trials found. lock needs 4 reversals in the last 8
            // steps; while K is not measured and one unit's coarse step fits, that balance
            // starts the walk. lol: 8 steps one way after lock, kept until run falls. Three
            // decisions in a row past an end of the combined code raise cal_fail and hold.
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

                        // The four units must hold K single-unit steps (K at most 12 before it
                        // is measured) with two codes a unit to spare; raise where both fit.
                        raise_ok = (t_nx >= ROOM) && (c_nx < C_MAX);
                        lower_ok = (c_nx > '0) && (t_nx <= T_MAX - ROOM);

                        if (lock && same_run_nx == 4'(LOL_RUN)) begin
                            lol_nx  = 1'b1;
                            lock_nx = 1'b0;
                        end else if (turns >= LOCK_REV) begin
                            // The first balance raises lock and, while K is unmeasured, starts the
                            // walk; the walk moves master units alone and leaves the slave.
                            lock_nx = 1'b1;
                            if (!lock && !k_valid && !k_tried && (raise_ok || lower_ok)) begin
                                k_start    = 1'b1;
                                k_raise_nx = raise_ok;
                            end
                        end
                    end
                end
            end

            // The walk. Balances: single-unit steps from the four units in turn; each balance is
            // the mean of the positions of its first eight reversals, a reversal stepping back the
            // unit that moved last. K is the count between the balance at the lock code and the
            // balance with U1 one coarse code away. Trials: U1 at one fine end, U2..U4 walk to the
            // first reversal and hold its early (up) or late (down) side; then U1 alone walks from
            // the next coarse code to the first reversal, which names the handover's target.
            S_KMEAS: begin
                if (decide) begin
                    turn = !walk_first && (dir != walk_up);
                    case (part)
                        P_BAL1, P_BAL2: begin
                            if (!turn) begin
                                walk_step = 1'b1;
                                step_up   = dir;
                            end else if (rev_count != 3'(REVERSALS - 1)) begin
                                rev_count_nx = rev_count + 3'd1;
                                rev_sum_nx   = rev_sum + $signed({{3{walk_pos[6]}}, walk_pos});
                                walk_step    = 1'b1;
                                step_up      = dir;
                                walk_from    = next_unit - 2'd1;
                            end else begin
                                balance  = rev_sum + $signed({{3{walk_pos[6]}}, walk_pos});
                                balanced = 1'b1;
                            end
                        end
                        P_UP_ANCHOR, P_DN_ANCHOR: begin
                            walk_mask = 4'b1110;
                            if (!turn) begin
                                walk_step = 1'b1;
                                step_up   = dir;
                            end else begin
                                // the early side for the up trial, the late side for the down
                                anchored = 1'b1;
                                if (dir != (part == P_UP_ANCHOR)) begin
                                    walk_step = 1'b1;
                                    step_up   = dir;
                                    walk_from = next_unit - 2'd1;
                                end
                            end
                        end
                        P_UP_WALK, P_DN_WALK: begin
                            walk_mask = 4'b0001;
                            walk_from = 2'd0;
                            if (!turn) begin
                                walk_step = 1'b1;
                                step_up   = dir;
                            end else begin
                                crossed = 1'b1;
                                u_late  = walk_up ? unit_t[0] : unit_t[0] + 5'd1;
                            end
                        end
                        default: ;                      // P_SETUP lasts one cycle
                    endcase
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
                    if (!found || walk_steps == 5'(WALK_MAX - 1)) begin
                        walk_stuck = 1'b1;          // out of range: this part ends unmeasured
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

                // the end of a part
                case (part)
                    P_BAL1: begin
                        if (walk_stuck) k_end = 1'b1;               // K stays unmeasured
                        else if (balanced) begin
                            // U1 one coarse code away, and the four units JUMP fine codes back
                            // towards the new balance, short of it for any K over 8
                            first_sum_nx = balance;
                            part_nx      = P_BAL2;
                            unit_c_nx[0] = k_raise ? unit_c[0] + 5'd1 : unit_c[0] - 5'd1;
                            if (jump_fits) begin
                                for (int i = 0; i < 4; i++)
                                    unit_t_nx[i] = k_raise ? unit_t[i] - JUMP : unit_t[i] + JUMP;
                                walk_pos_nx = k_raise ? walk_pos - 7'(4 * JUMP)
                                                      : walk_pos + 7'(4 * JUMP);
                            end
                        end
                    end
                    P_BAL2: begin
                        if (walk_stuck) k_end = 1'b1;
                        else if (balanced) begin
                            // Eight times the count; K is the count rounded to the nearest
                            // code, a half to the even code.
                            k_eight = k_raise ? first_sum - balance : balance - first_sum;
                            if (k_eight > $signed({2'b00, K_MIN, 3'b000}) &&
                                k_eight <= $signed({2'b00, T_MAX, 3'b000}) + 10'sd3) begin
                                k_nx       = k_eight[7:3] + 5'(k_eight[2] &
                                             (k_eight[1] | k_eight[0] | k_eight[3]));
                                k_valid_nx = 1'b1;
                                part_nx    = P_SETUP;
                            end else begin
                                k_end = 1'b1;
                            end
                        end
                    end
                    P_UP_ANCHOR, P_DN_ANCHOR: begin
                        if (walk_stuck) begin
                            try_dn = (part == P_UP_ANCHOR);
                            k_end  = (part == P_DN_ANCHOR);
                        end else if (anchored) begin
                            // U1 to its next coarse code, at the fine code a zero step would take
                            if (part == P_UP_ANCHOR) begin
                                part_nx      = P_UP_WALK;
                                unit_c_nx[0] = c + 5'd1;
                                unit_t_nx[0] = T_MAX + 5'd1 - k;
                            end else begin
                                part_nx      = P_DN_WALK;
                                unit_c_nx[0] = c - 5'd1;
                                unit_t_nx[0] = k - 5'd1;
                            end
                        end
                    end
                    P_SETUP: try_up = 1'b1;     // K in its register for the trials
                    default: begin                  // P_UP_WALK, P_DN_WALK
                        // One code past the crossing: each decision beside it holds a reading
                        // of its own code, so both codes lie within the detector's band of the
                        // balance, and one code more clears a pair read the wrong way round.
                        if (crossed && part == P_UP_WALK && u_late < T_MAX - K_MIN + 5'd1)
                            t_up_nx = u_late + 5'd1;
                        if (crossed && part == P_DN_WALK && u_late > K_MIN)
                            t_dn_nx = u_late - 5'd2;
                        if (walk_stuck || crossed) begin
                            try_dn = (part == P_UP_WALK);
                            k_end  = (part == P_DN_WALK);
                        end
                    end
                endcase

                // the next trial, from the common code; a trial that does not fit is skipped
                if (try_up && !up_fits) try_dn = 1'b1;
                if (try_dn && !dn_fits) k_end  = 1'b1;
                if (try_up && up_fits) begin
                    part_nx      = P_UP_ANCHOR;
                    unit_c_nx[0] = c;
                    unit_t_nx[0] = T_MAX;
                    {unit_c_nx[1], unit_t_nx[1]} = up_c2[9:0];
                    {unit_c_nx[2], unit_t_nx[2]} = up_c3[9:0];
                    unit_c_nx[3] = c;
                    unit_t_nx[3] = t;
                end else if (try_dn && dn_fits) begin
                    part_nx      = P_DN_ANCHOR;
                    unit_c_nx[0] = c;
                    unit_t_nx[0] = '0;
                    {unit_c_nx[1], unit_t_nx[1]} = dn_c2[9:0];
                    {unit_c_nx[2], unit_t_nx[2]} = dn_c3[9:0];
                    unit_c_nx[3] = c;
                    unit_t_nx[3] = t;
                end
                if (part_nx != part) begin
                    walk_first_nx = 1'b1;
                    walk_steps_nx = '0;
                    rev_count_nx  = '0;
                    rev_sum_nx    = '0;
                    next_unit_nx  = (part_nx == P_UP_ANCHOR || part_nx == P_DN_ANCHOR) ? 2'd1
                                                                                       : 2'd0;
                end
                if (k_end) st_nx = S_TRACK;
            end

            S_FAIL: ;

            default: begin
                st_nx       = S_FAIL;
                cal_fail_nx = 1'b1;
            end
        endcase

        // The walk starts from the common code the lock decision set.
        if (k_start) begin
            st_nx         = S_KMEAS;
            k_tried_nx    = 1'b1;
            part_nx       = P_BAL1;
            walk_first_nx = 1'b1;
            walk_pos_nx   = '0;
            walk_steps_nx = '0;
            rev_count_nx  = '0;
            rev_sum_nx    = '0;
            next_unit_nx  = '0;
            for (int i = 0; i < 4; i++) begin
                unit_c_nx[i] = c_nx;
                unit_t_nx[i] = t_nx;
            end
        end

        // mode entries
        if (st_nx != st) begin
            reads_nx    = '0;
            reads_up_nx = '0;
        end
        if (st_nx == S_KMEAS && part_nx != part) begin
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
        if (st_nx == S_TRACK && st == S_KMEAS) begin
            end_pushes_nx = '0;
            part_nx       = P_BAL1;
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
    // moves the master's common code, so the slave moves at most one step (a fine code, or a
    // carry by the handovers' rule) a cycle while tracking. The slave follows in hold and after
    // cal_fail too.
    // The slave word is formed from the registered master code, one divided cycle behind the
    // master: from the next-state code the path was 63 gates, past the slow corner's cycle.
    logic signed [4:0] trim_applied_nx;
    logic [10:0]       slave_nx;
    always_comb begin
        trim_applied_nx = trim_applied;
        if (c_nx == c && t_nx == t && trim_applied != trim_f)
            trim_applied_nx = (trim_applied < trim_f) ? trim_applied + 5'sd1 : trim_applied - 5'sd1;
        slave_nx = slave_code(c, t, trim_applied, t_up, t_dn, k_valid && st != S_KMEAS);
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
            part          <= P_BAL1;
            k_raise       <= 1'b0;
            walk_up       <= 1'b0;
            walk_first    <= 1'b0;
            walk_pos      <= '0;
            rev_count     <= '0;
            rev_sum       <= '0;
            first_sum     <= '0;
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
            part          <= part_nx;
            k_raise       <= k_raise_nx;
            walk_up       <= walk_up_nx;
            walk_first    <= walk_first_nx;
            walk_pos      <= walk_pos_nx;
            rev_count     <= rev_count_nx;
            rev_sum       <= rev_sum_nx;
            first_sum     <= first_sum_nx;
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
