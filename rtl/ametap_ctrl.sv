// ametap control logic: sequencer, coarse search, majority filter, fine tracking, handover,
// lock / loss-of-lock / calibration-fail flags, run|hold, preset and readback.
// Runs on clk = clk_div (50 to 75 MHz). Architecture, section 'Loop operation'.
//
// Codes (interfaces, 'Codes'): thermometer from bit 0, code c sets bits 0..c-1; delay rises
// with c and with t. Coarse c = 0..NC-1, fine t = 0..NF. The combined code is c*K + t.
//
// Timing of a reading. The code registers change on a rising clk edge m. The first
// synchroniser flop samples `up` on the falling edge half a cycle later (the line and the
// detector settle about 2T + 0.6 ns after a code change, under 4 ns at 600 MHz, against half a
// cycle, 4T = 6.7 ns), the second on the next rising edge, so the reading the logic acts on at
// edge m+2 is the first one of the code set at m. Every reading carries the code and mode that
// produced it (a tag delayed as the synchroniser is), so a reading of another mode or of the
// reset state is never counted. See the note 'rtl-sync-latency' for the run that fixed this order.
//
// Fine tracking takes the majority of 3 readings and steps t by one every 3 readings; the
// oldest of the three belongs to the code before the last step (architecture: a disturbed
// master edge costs one reading, which the filter absorbs).
`timescale 1ns / 1ps

module ametap_ctrl #(
    parameter int NC = 24,          // coarse elements (interfaces: N = 24)
    parameter int NF = 16           // fine legs; fine code 0..NF
) (
    input  logic          clk,      // clk_div
    input  logic          rst_n,    // asynchronous, active low
    input  logic          up,       // detector, asynchronous: 1 = line early, add delay
    input  logic          run,      // register: 1 track, 0 hold
    input  logic          preset,   // register: load c_init, t_init at rst_n release
    input  logic [4:0]    c_init,
    input  logic [4:0]    t_init,
    output logic [NC-1:0] c_m,      // master coarse word
    output logic [NF-1:0] t_m,      // master fine word
    output logic [NC-1:0] c_s,      // slave coarse word (to RETIME)
    output logic [NF-1:0] t_s,      // slave fine word (to RETIME)
    output logic          ld,       // toggles once each time the slave word changes
    output logic          lock,
    output logic          lol,
    output logic          cal_fail,
    output logic [4:0]    c_m_bin,  // readback
    output logic [4:0]    t_m_bin
);

    localparam int CW = 5;                      // holds 0..NC-1 and 0..NF
    localparam logic [CW-1:0] C_MAX = CW'(NC - 1);
    localparam logic [CW-1:0] T_MAX = CW'(NF);
    localparam logic [CW-1:0] K_RESET = CW'((NF * 10) / 12);  // 16/1.2 rounded down = 13
    localparam int WAIT_CYCLES = 8;             // start-up wait
    localparam int GUARD_STEPS = 4;             // preset guard: a reversal within 4 steps
    localparam int HIST = 8;                    // lock window: last 8 steps
    localparam int LOCK_REV = 4;                // reversals in the window for lock
    localparam int LOL_RUN = 8;                 // steps the same way for loss of lock

    typedef enum logic [2:0] {
        S_START  = 3'd0,   // first edge after rst_n release: preset or wait
        S_WAIT   = 3'd1,   // start-up wait at (0, 0)
        S_SEARCH = 3'd2,   // coarse search at t = 0, then the t sweep at c = NC-1
        S_TRACK  = 3'd3,   // fine tracking
        S_FAIL   = 3'd4    // cal_fail: codes held
    } state_t;

    // ---------------- synchronisers (R12) ----------------
    // up: first flop on the falling edge, second on the rising edge (two flops, half a cycle
    // of resolution time for the first, a whole cycle for the second).
    logic up_s1, up_s2;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) up_s1 <= 1'b0;
        else        up_s1 <= up;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) up_s2 <= 1'b0;
        else        up_s2 <= up_s1;

    // run: two flops, then taken only when two successive synchronised samples agree.
    // Resets to track; a held pin takes over by the third edge, before any step is due.
    logic run_s1, run_s2, run_s3, run_f;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {run_s1, run_s2, run_s3, run_f} <= 4'b1111;
        else begin
            run_s1 <= run;
            run_s2 <= run_s1;
            run_s3 <= run_s2;
            if (run_s2 == run_s3) run_f <= run_s2;
        end
    wire run_fall = run_f & (run_s2 == run_s3) & ~run_s2;

    // ---------------- state ----------------
    state_t        st;
    logic [CW-1:0] c, t;          // master code (binary)
    logic [CW-1:0] k;             // fine codes per coarse step at handover
    logic [3:0]    wcnt;          // start-up wait counter
    logic          seen_early;    // search: a reading said early
    logic [1:0]    nrd;           // tracking: readings in the current window
    logic [1:0]    nup;           // tracking: of them, readings 'up'
    logic [HIST-1:0] hist;        // step directions, bit 0 newest (1 = up)
    logic [3:0]    nhist;         // valid steps in hist (0..8)
    logic [3:0]    same_run;      // steps in the same direction after lock (saturates)
    logic          pg_on;         // preset guard armed
    logic          pg_dir;        // direction of the first step after a preset
    logic [2:0]    pg_n;          // steps after a preset, all the same way

    // Tag of the code in the analog line: code and mode, delayed one edge, so that it lines up
    // with the reading up_s2 (which reflects the code set two edges before it is used).
    logic [CW-1:0] tg_c, tg_t;
    logic          tg_srch, tg_trk, tg_ok;

    // ---------------- next-state logic ----------------
    state_t        st_nx;
    logic [CW-1:0] c_nx, t_nx, k_nx;
    logic [3:0]    wcnt_nx;
    logic          seen_early_nx;
    logic [1:0]    nrd_nx, nup_nx;
    logic [HIST-1:0] hist_nx;
    logic [3:0]    nhist_nx, same_run_nx;
    logic          pg_on_nx, pg_dir_nx;
    logic [2:0]    pg_n_nx;
    logic          lock_nx, lol_nx, cal_fail_nx;

    // Reversals among the valid steps of a history word.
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

    // A reading of the code now applied, taken in the mode now running.
    wire fresh_srch = tg_ok & tg_srch & (tg_c == c) & (tg_t == t);
    wire rd_trk     = tg_ok & tg_trk;

    logic          step, dir;          // a fine step this edge, and its direction (1 = up)
    int            rev;

    always_comb begin
        st_nx         = st;
        c_nx          = c;
        t_nx          = t;
        k_nx          = k;
        wcnt_nx       = wcnt;
        seen_early_nx = seen_early;
        nrd_nx        = nrd;
        nup_nx        = nup;
        hist_nx       = hist;
        nhist_nx      = nhist;
        same_run_nx   = same_run;
        pg_on_nx      = pg_on;
        pg_dir_nx     = pg_dir;
        pg_n_nx       = pg_n;
        lock_nx       = lock;
        lol_nx        = lol & ~run_fall;       // sticky until run falls (or reset)
        cal_fail_nx   = cal_fail;
        step          = 1'b0;
        dir           = 1'b0;
        rev           = 0;

        case (st)
            S_START: begin
                if (preset) begin
                    // R9: fast relock from stored codes, straight into tracking.
                    c_nx     = (c_init > C_MAX) ? C_MAX : c_init;
                    t_nx     = (t_init > T_MAX) ? T_MAX : t_init;
                    st_nx    = S_TRACK;
                    pg_on_nx = 1'b1;
                    pg_n_nx  = '0;
                end else begin
                    st_nx   = S_WAIT;
                    wcnt_nx = 4'd1;
                end
            end

            S_WAIT: begin
                if (run_f) begin
                    if (wcnt == 4'(WAIT_CYCLES - 1)) st_nx = S_SEARCH;
                    wcnt_nx = wcnt + 4'd1;
                end
            end

            S_SEARCH: begin
                // One reading of each code, taken as soon as it is fresh: a step every 2 edges.
                if (run_f && fresh_srch) begin
                    if (up_s2) begin
                        seen_early_nx = 1'b1;
                    end
                    if (!up_s2 && seen_early) begin
                        // First early-to-late flip: the lock point lies just below this code.
                        st_nx = S_TRACK;
                        pg_on_nx = 1'b0;
                        if (t == '0) begin
                            c_nx = (c == '0) ? '0 : c - 1'b1;
                            t_nx = '0;
                        end else begin
                            t_nx = t - 1'b1;     // flip in the t sweep at c = NC-1
                        end
                    end else if (c < C_MAX) begin
                        c_nx = c + 1'b1;
                    end else if (t < T_MAX) begin
                        t_nx = t + 1'b1;         // no flip by c = NC-1: sweep t up to NF
                    end else begin
                        st_nx       = S_FAIL;    // no flip anywhere: calibration fails
                        cal_fail_nx = 1'b1;
                    end
                end
            end

            S_TRACK: begin
                if (!run_f) begin
                    nrd_nx = '0;                 // hold: codes frozen, window restarts
                    nup_nx = '0;
                end else if (rd_trk) begin
                    if (nrd == 2'd2) begin
                        // Third reading: majority of 3 decides one step of t.
                        step   = 1'b1;
                        dir    = (nup + {1'b0, up_s2}) >= 2'd2;
                        nrd_nx = '0;
                        nup_nx = '0;
                    end else begin
                        nrd_nx = nrd + 2'd1;
                        nup_nx = nup + {1'b0, up_s2};
                    end
                end

                if (step) begin
                    if (pg_on && pg_n != '0 && dir != pg_dir) begin
                        pg_on_nx = 1'b0;         // the preset reversed: it stands
                    end
                    if (pg_on && pg_n == 3'(GUARD_STEPS - 1) && dir == pg_dir) begin
                        // Issue 4 case 3: four steps one way after a preset; the preset may
                        // sit near 2T. Abandon it: full coarse search from minimum delay.
                        st_nx         = S_SEARCH;
                        c_nx          = '0;
                        t_nx          = '0;
                        seen_early_nx = 1'b0;
                        pg_on_nx      = 1'b0;
                        hist_nx       = '0;
                        nhist_nx      = '0;
                        same_run_nx   = '0;
                        lock_nx       = 1'b0;
                    end else if (dir && c == C_MAX && t == T_MAX) begin
                        st_nx       = S_FAIL;    // combined code at its top, still pushing
                        cal_fail_nx = 1'b1;
                        lock_nx     = 1'b0;
                    end else if (!dir && c == '0 && t == '0) begin
                        st_nx       = S_FAIL;    // combined code at its bottom, still pushing
                        cal_fail_nx = 1'b1;
                        lock_nx     = 1'b0;
                    end else begin
                        if (pg_on) begin
                            if (pg_n == '0) pg_dir_nx = dir;
                            pg_n_nx = pg_n + 3'd1;
                        end
                        // the step, with handover at the ends of the fine range
                        if (dir) begin
                            if (t == T_MAX) begin c_nx = c + 1'b1; t_nx = T_MAX - k; end
                            else            t_nx = t + 1'b1;
                        end else begin
                            if (t == '0)    begin c_nx = c - 1'b1; t_nx = k; end
                            else            t_nx = t - 1'b1;
                        end
                        // K is learnt from the first handover in a later version; it stays at
                        // its reset value here (k_nx = k).

                        // lock: 4 reversals in the last 8 steps
                        hist_nx  = {hist[HIST-2:0], dir};
                        nhist_nx = (nhist == 4'(HIST)) ? nhist : nhist + 4'd1;
                        rev      = reversals(hist_nx, nhist_nx);
                        if (nhist != '0 && dir == hist[0])
                            same_run_nx = (same_run == 4'(LOL_RUN)) ? same_run : same_run + 4'd1;
                        else
                            same_run_nx = 4'd1;
                        if (lock && same_run_nx == 4'(LOL_RUN)) begin
                            lol_nx  = 1'b1;      // loss of lock: 8 steps the same way
                            lock_nx = 1'b0;
                        end else if (rev >= LOCK_REV) begin
                            lock_nx = 1'b1;
                        end
                    end
                end
            end

            S_FAIL: ;                            // codes held until reset

            default: st_nx = S_FAIL;
        endcase

        if (st_nx == S_SEARCH && st != S_SEARCH) seen_early_nx = 1'b0;
        if (st_nx == S_TRACK && st != S_TRACK) begin
            nrd_nx      = '0;
            nup_nx      = '0;
            hist_nx     = '0;
            nhist_nx    = '0;
            same_run_nx = '0;
        end
    end

    // Slave code: equal to the master for now. The +-phase trim (architecture, 'Registers')
    // enters here, applied one code per cycle to the combined code c*K + t with carry.
    // Rule for the trim (issue 4, case 4; not built yet): K must be measured before a trim may
    // carry into the coarse code (step one master unit's coarse code and count the single-unit
    // fine steps, spread over the four units, that rebalance the detector); with K left at its
    // reset value a carry can move the edge earlier instead of later. The trim bench must show a
    // monotonic slave delay over the whole trim range, across a carry.
    logic [CW-1:0] cs_nx, ts_nx;
    assign cs_nx = c_nx;
    assign ts_nx = t_nx;

    // ---------------- registers ----------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st         <= S_START;
            c          <= '0;
            t          <= '0;
            k          <= K_RESET;
            wcnt       <= '0;
            seen_early <= 1'b0;
            nrd        <= '0;
            nup        <= '0;
            hist       <= '0;
            nhist      <= '0;
            same_run   <= '0;
            pg_on      <= 1'b0;
            pg_dir     <= 1'b0;
            pg_n       <= '0;
            lock       <= 1'b0;
            lol        <= 1'b0;
            cal_fail   <= 1'b0;
            c_m        <= '0;
            t_m        <= '0;
            c_s        <= '0;
            t_s        <= '0;
            ld         <= 1'b0;
            c_m_bin    <= '0;
            t_m_bin    <= '0;
            tg_c       <= '0;
            tg_t       <= '0;
            tg_srch    <= 1'b0;
            tg_trk     <= 1'b0;
            tg_ok      <= 1'b0;
        end else begin
            st         <= st_nx;
            c          <= c_nx;
            t          <= t_nx;
            k          <= k_nx;
            wcnt       <= wcnt_nx;
            seen_early <= seen_early_nx;
            nrd        <= nrd_nx;
            nup        <= nup_nx;
            hist       <= hist_nx;
            nhist      <= nhist_nx;
            same_run   <= same_run_nx;
            pg_on      <= pg_on_nx;
            pg_dir     <= pg_dir_nx;
            pg_n       <= pg_n_nx;
            lock       <= lock_nx;
            lol        <= lol_nx;
            cal_fail   <= cal_fail_nx;
            // Words leave the logic straight from flops (no decode glitch at the units).
            c_m        <= therm_c(c_nx);
            t_m        <= therm_t(t_nx);
            c_s        <= therm_c(cs_nx);
            t_s        <= therm_t(ts_nx);
            if (therm_c(cs_nx) != c_s || therm_t(ts_nx) != t_s) ld <= ~ld;
            c_m_bin    <= c_nx;
            t_m_bin    <= t_nx;
            // The tag holds the code and mode in force at the previous edge: at edge m+2 it
            // names the code set at edge m, which the reading up_s2 reflects.
            tg_c       <= c;
            tg_t       <= t;
            tg_srch    <= (st == S_WAIT) || (st == S_SEARCH);
            tg_trk     <= (st == S_TRACK);
            tg_ok      <= (st != S_START);
        end
    end

endmodule
