// ============================================================================
// rtl_ctrl_tb.sv  reset test and behavioural loop cases of ametap_ctrl
// ============================================================================
// A test stand-in, not a fitted model: four units of delay d(c, t) = D0 + c*STEP + t*LSB, each
// on its own code word, so the true K is STEP / LSB. The detector takes which rising edge came
// first: with phi = D mod T for the line delay D, up = 1 (early) when phi > T/2, so balance
// points sit at every multiple of T and a line under T/2 reads late. Within NOISE_PS of a
// balance the reading is random (fixed seed). up follows a word change after RESP_PS.
// Each case prints "CASE <name> ..." and "FAIL <name>: ..." for every failure.
`timescale 1ps / 1fs

module rtl_ctrl_tb;

    // ------------------------------------------------------------------------
    // line and detector
    // ------------------------------------------------------------------------
    localparam int NC = 16;
    localparam int NF = 16;
    localparam real D0       = 297.0;   // unit at (0, 0), ps
    localparam real STEP     = 40.0;    // coarse step, ps
    localparam real LSB      = 3.75;    // fine range 1.5 steps: true K = 10.67
    localparam real K_TRUE   = STEP / LSB;
    localparam real NOISE_PS = 1.0;
    localparam real RESP_PS  = 3000.0;
    // The walks after lock (K and the two handover trials, five balances of 8 decisions each,
    // each from a balance of its own, taken again at most twice) end within this many divided
    // cycles.
    localparam int  WALKS    = 640;

    logic clk = 0, rst_n = 1;
    logic run_v = 1, preset_v = 0, up_det = 0, xin = 0;
    logic [4:0] c_init_v = 0, t_init_v = 0, trim_v = 0;
    wire  run    = xin ? 1'bx : run_v;
    wire  preset = xin ? 1'bx : preset_v;
    wire  up     = xin ? 1'bx : up_det;
    wire  [4:0] c_init = xin ? 5'bx : c_init_v;
    wire  [4:0] t_init = xin ? 5'bx : t_init_v;
    wire  [4:0] trim   = xin ? 5'bx : trim_v;

    logic [NC-1:0] c_m1, c_m2, c_m3, c_m4, c_s;
    logic [NF-1:0] t_m1, t_m2, t_m3, t_m4, t_s;
    logic ld, lock, lol, cal_fail, trim_sat;
    logic [4:0] c_m_bin, t_m_bin, c_s_bin, t_s_bin, k_bin;
    logic       k_valid;
    logic [1:0] k_retries;

    ametap_ctrl #(.NC(NC), .NF(NF)) dut (
        .clk(clk), .rst_n(rst_n), .up(up), .run(run), .preset(preset),
        .c_init(c_init), .t_init(t_init), .trim(trim),
        .c_m1(c_m1), .t_m1(t_m1), .c_m2(c_m2), .t_m2(t_m2),
        .c_m3(c_m3), .t_m3(t_m3), .c_m4(c_m4), .t_m4(t_m4),
        .c_s(c_s), .t_s(t_s), .ld(ld), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .trim_sat(trim_sat), .c_m_bin(c_m_bin), .t_m_bin(t_m_bin),
        .c_s_bin(c_s_bin), .t_s_bin(t_s_bin), .k_bin(k_bin),
        .k_valid(k_valid), .k_retries(k_retries));

    int  failures = 0;
    int  n_known_checks = 0;
    int  cases_run = 0;
    real tper = 2000.0;
    bit  stuck_up = 0;
    int  seed = 7;

    function automatic int therm_value(input logic [15:0] w);
        int v;
        v = 0;
        for (int i = 0; i < 16; i++) if (w[i] === 1'b1) v++;
        return v;
    endfunction

    function automatic bit therm_ok(input logic [15:0] w);
        int v;
        v = therm_value(w);
        for (int i = 0; i < 16; i++) if (w[i] !== (i < v)) return 0;
        return 1;
    endfunction

    function automatic real unit_ps(input int c, input int t);
        return D0 + c * STEP + t * LSB;
    endfunction

    function automatic bit units_common();
        return c_m1 == c_m2 && c_m1 == c_m3 && c_m1 == c_m4 &&
               t_m1 == t_m2 && t_m1 == t_m3 && t_m1 == t_m4;
    endfunction

    function automatic real phase_err(input real d);     // d - nearest multiple of T
        real phi;
        phi = d - tper * $floor(d / tper);
        return (phi > tper / 2.0) ? phi - tper : phi;
    endfunction

    real d_line, d_slave, d_common, d_common_last;
    always @(c_m1 or t_m1 or c_m2 or t_m2 or c_m3 or t_m3 or c_m4 or t_m4 or stuck_up or tper)
    begin : detector
        real e;
        if (rst_n && !(therm_ok(c_m1) && therm_ok(c_m2) && therm_ok(c_m3) && therm_ok(c_m4) &&
                       therm_ok(t_m1) && therm_ok(t_m2) && therm_ok(t_m3) && therm_ok(t_m4))) begin
            $display("FAIL thermometer: a master word is not a thermometer code at %0t", $time);
            failures++;
        end
        d_line = unit_ps(therm_value(c_m1), therm_value(t_m1)) + unit_ps(therm_value(c_m2), therm_value(t_m2))
               + unit_ps(therm_value(c_m3), therm_value(t_m3)) + unit_ps(therm_value(c_m4), therm_value(t_m4));
        e = phase_err(d_line);
        if (stuck_up)          up_det <= #(RESP_PS) 1'b1;
        else if (e < -NOISE_PS) up_det <= #(RESP_PS) 1'b1;
        else if (e > NOISE_PS)  up_det <= #(RESP_PS) 1'b0;
        else                    up_det <= #(RESP_PS) ($urandom(seed) & 1);
    end

    always @(c_s or t_s) d_slave = unit_ps(therm_value(c_s), therm_value(t_s));

    always #(tper * 4.0) clk = ~clk;    // clk_div = reference / 8

    // ------------------------------------------------------------------------
    // reset test
    // ------------------------------------------------------------------------
    // Each output checked on its own (note 'rtl-reset-check').
    task automatic check_known(input string where);
        string bad;
        bad = "";
        if ($isunknown(c_m1)) bad = {bad, " c_m1"};
        if ($isunknown(t_m1)) bad = {bad, " t_m1"};
        if ($isunknown(c_m2)) bad = {bad, " c_m2"};
        if ($isunknown(t_m2)) bad = {bad, " t_m2"};
        if ($isunknown(c_m3)) bad = {bad, " c_m3"};
        if ($isunknown(t_m3)) bad = {bad, " t_m3"};
        if ($isunknown(c_m4)) bad = {bad, " c_m4"};
        if ($isunknown(t_m4)) bad = {bad, " t_m4"};
        if ($isunknown(c_s)) bad = {bad, " c_s"};
        if ($isunknown(t_s)) bad = {bad, " t_s"};
        if ($isunknown(ld)) bad = {bad, " ld"};
        if ($isunknown(lock)) bad = {bad, " lock"};
        if ($isunknown(lol)) bad = {bad, " lol"};
        if ($isunknown(cal_fail)) bad = {bad, " cal_fail"};
        if ($isunknown(trim_sat)) bad = {bad, " trim_sat"};
        if ($isunknown(c_m_bin)) bad = {bad, " c_m_bin"};
        if ($isunknown(t_m_bin)) bad = {bad, " t_m_bin"};
        if ($isunknown(c_s_bin)) bad = {bad, " c_s_bin"};
        if ($isunknown(t_s_bin)) bad = {bad, " t_s_bin"};
        if ($isunknown(k_bin)) bad = {bad, " k_bin"};
        if ($isunknown(k_valid)) bad = {bad, " k_valid"};
        if ($isunknown(k_retries)) bad = {bad, " k_retries"};
        if (bad != "") begin
            $display("FAIL %s: unknown bits in%s at %0t", where, bad, $time);
            failures++;
        end
        n_known_checks++;
    endtask

    task automatic check_reset_values(input string where);
        if ({c_m1, t_m1, c_m2, t_m2, c_m3, t_m3, c_m4, t_m4, c_s, t_s} !== '0 ||
            {ld, lock, lol, cal_fail, trim_sat} !== 5'b0 ||
            {c_m_bin, t_m_bin, c_s_bin, t_s_bin} !== 20'b0 || k_bin !== 5'd13 ||
            {k_valid, k_retries} !== 3'b0) begin
            $display("FAIL %s: outputs not at their reset values at %0t", where, $time);
            failures++;
        end
    endtask

    bit started = 0;
    always @(clk) if (started) check_known(rst_n ? "run" : "reset");

    // ------------------------------------------------------------------------
    // bookkeeping at each clk_div edge
    // ------------------------------------------------------------------------
    // Steps are counted on the line delay in fine LSB of one unit, so a handover counts as the
    // step it makes in delay, and only while the four units share one code (the walk after the
    // first lock moves them apart). Common steps are tracked on the common code's delay.
    int  cyc, lock_cyc, cal_cyc, nsteps, nrev, lastdir, kmeas_cyc;
    real u_min, u_max, u_prev, s_prev, m_prev;
    real worst_back;
    int  worst_slave_jump, trim_dir;
    bit  went_zero, ld_bad, slave_bad, trim_back, was_common;
    logic [4:0] prev_cs, prev_ts, prev_cm, prev_tm, prev_k, last_cm, last_tm, old_cm, old_tm;
    logic [9:0] prev_tgt;                   // the slave's target, white box
    logic prev_ld;
    always @(posedge clk) if (rst_n && started) begin : watch
        real u, m;
        #1;
        cyc++;
        u = (d_line / 4.0 - D0) / LSB;
        m = unit_ps(c_m_bin, t_m_bin);
        // the slave word follows the master's code of the cycle before
        d_common_last = d_common;
        d_common = m;
        if (lock && lock_cyc < 0) lock_cyc = cyc;
        if (cal_fail && cal_cyc < 0) cal_cyc = cyc;
        if (k_bin != prev_k && kmeas_cyc < 0) kmeas_cyc = cyc;
        if (c_m_bin == 0 && t_m_bin == 0) went_zero = 1;
        if (u != u_prev) begin
            if (lock_cyc >= 0 && was_common && units_common()) begin
                if (u < u_min) u_min = u;
                if (u > u_max) u_max = u;
                nsteps++;
                if (lastdir != 0 && ((u > u_prev) ? 1 : -1) != lastdir) nrev++;
            end
            lastdir = (u > u_prev) ? 1 : -1;
        end
        u_prev = u;
        was_common = units_common();
        // a common step moves the common delay its way (a handover by K_TRUE - K LSB)
        if ({c_m_bin, t_m_bin} != {prev_cm, prev_tm} && lock_cyc >= 0) begin
            real dm;
            int  sgn;
            sgn = ({c_m_bin, t_m_bin} > {prev_cm, prev_tm}) ? 1 : -1;
            dm = (m - m_prev) * sgn / LSB;
            if (dm < worst_back) worst_back = dm;
        end
        m_prev = m;
        // ld toggles exactly when the slave word changes; at most one code a cycle from trim
        if (((c_s_bin != prev_cs) || (t_s_bin != prev_ts)) != (ld != prev_ld)) ld_bad = 1;
        if (c_s_bin != therm_value(c_s) || t_s_bin != therm_value(t_s)) slave_bad = 1;
        // With the master still over the two cycles behind the slave's word (the word follows the
        // master two cycles late), the slave moves one step a cycle, the trim's way: one fine code,
        // or a carry between a fine end and the neighbouring coarse code, (c, 16) and (c + 1, t)
        // or (c, 0) and (c - 1, t), either way, or the slave's own carry from a code it held
        // across a boundary onto its target, one coarse code away, the master's code plus the
        // trim that the logic registered a cycle before (doc/notes/slave-own-code.md, white box).
        // j counts the steps of a move.
        if ({last_cm, last_tm} == {old_cm, old_tm} && d_slave != s_prev) begin
            int j;
            if (c_s_bin == prev_cs)
                j = (t_s_bin > prev_ts) ? t_s_bin - prev_ts : prev_ts - t_s_bin;
            else if (c_s_bin == prev_cs + 1 && (prev_ts == NF || t_s_bin == 0))
                j = 1;
            else if (c_s_bin + 1 == prev_cs && (prev_ts == 0 || t_s_bin == NF))
                j = 1;
            else if ((c_s_bin == prev_cs + 1 || c_s_bin + 1 == prev_cs) &&
                     {c_s_bin, t_s_bin} == prev_tgt)
                j = 1;
            else
                j = 99;
            if (j > 1)
                $display("MOVE slave (%0d,%0d) -> (%0d,%0d), %.2f LSB, master (%0d,%0d)", prev_cs,
                         prev_ts, c_s_bin, t_s_bin, (d_slave - s_prev) / LSB, prev_cm, prev_tm);
            if (j > worst_slave_jump) worst_slave_jump = j;
            if (trim_dir * (d_slave - s_prev) <= 0.0) trim_back = 1;
        end
        s_prev = d_slave;
        prev_tgt = dut.slave_tq[9:0];
        prev_cs = c_s_bin; prev_ts = t_s_bin; prev_ld = ld;
        old_cm = last_cm; old_tm = last_tm;
        last_cm = prev_cm; last_tm = prev_tm;
        prev_cm = c_m_bin; prev_tm = t_m_bin; prev_k = k_bin;
    end

    // ------------------------------------------------------------------------
    // case control
    // ------------------------------------------------------------------------
    // Reset falls between clock edges, every input goes unknown, and the release comes at the
    // given fraction of a clk_div cycle after a rising edge.
    task automatic start_case(input real period, input bit p, input int ci, input int ti,
                              input bit stuck, input real phase);
        rst_n = 1;
        #(1000);
        rst_n = 0;
        started = 1;
        xin = 1;
        #1;
        check_known("reset, 1 ps after rst_n fell");
        check_reset_values("reset, 1 ps after rst_n fell");
        tper = period;
        preset_v = p; c_init_v = ci; t_init_v = ti; stuck_up = stuck; run_v = 1; trim_v = 0;
        repeat (3) @(posedge clk);
        #10 check_known("reset, 3 cycles in");
        check_reset_values("reset, 3 cycles in");
        @(posedge clk);
        #(tper * 8.0 * phase);
        cyc = 0; lock_cyc = -1; cal_cyc = -1; kmeas_cyc = -1; nsteps = 0; nrev = 0; lastdir = 0;
        u_min = 1.0e9; u_max = -1.0e9; u_prev = -1.0e9; went_zero = 0; ld_bad = 0; was_common = 0;
        slave_bad = 0; worst_back = 0.0; worst_slave_jump = 0; trim_dir = 0; trim_back = 0;
        prev_cs = c_s_bin; prev_ts = t_s_bin; prev_ld = ld; prev_cm = 0; prev_tm = 0;
        prev_k = k_bin; s_prev = d_slave; m_prev = D0; last_cm = 0; last_tm = 0; old_cm = 0; old_tm = 0;
        xin = 0;
        rst_n = 1;
    endtask

    task automatic fail(input string name, input string what);
        $display("FAIL %s: %s", name, what);
        failures++;
    endtask

    // Locked at one period: the line within 4 LSB (of the line) of T; K within 1.5 codes of the
    // line's (the logic bench's bound: the count is unbiased, each balance known to the
    // detector's band).
    task automatic check_locked(input string name, input int max_lock_cyc, input bit k_needed);
        real e, kerr;
        e = d_line - tper;
        kerr = k_bin - K_TRUE;
        if (lock_cyc < 0) fail(name, "lock never rose");
        else if (lock_cyc > max_lock_cyc)
            fail(name, $sformatf("lock took %0d cycles, more than %0d", lock_cyc, max_lock_cyc));
        if (!lock) fail(name, "lock not held at the end");
        if (lol) fail(name, "lol raised");
        if (cal_fail) fail(name, "cal_fail raised");
        if ((e < 0 ? -e : e) > 4.0 * 4.0 * LSB)
            fail(name, $sformatf("line %.1f ps is not within 4 LSB (line) of T = %.1f ps", d_line, tper));
        if (nsteps < 8) fail(name, $sformatf("only %0d steps after lock: not tracking", nsteps));
        if (nrev * 2 < nsteps) fail(name, $sformatf("%0d reversals in %0d steps: not dithering", nrev, nsteps));
        if (u_max - u_min > 3.5 * 4.0) fail(name, $sformatf("dither spans %.2f unit LSB", u_max - u_min));
        if (k_needed && (kerr < -1.5 || kerr > 1.5))
            fail(name, $sformatf("K %0d against the line's %.2f", k_bin, K_TRUE));
        if (ld_bad) fail(name, "ld did not toggle exactly with the slave word");
        if (slave_bad) fail(name, "slave readback differs from the slave word");
        // the slave word follows the master's code of two cycles before (old_cm, old_tm here)
        if (trim_v == 0 && (c_s_bin != old_cm || t_s_bin != old_tm))
            fail(name, "slave differs from the master with trim 0");
        if (worst_back < -0.5)
            fail(name, $sformatf("a common step moved the delay %.2f LSB against its direction", worst_back));
        $display("CASE %s: lock at cycle %0d, K %0d (line %.2f) at cycle %0d, line %.1f ps, T %.1f ps, code (%0d,%0d), %0d steps %0d reversals after lock, dither %.2f LSB, worst step back %.2f LSB",
                 name, lock_cyc, k_bin, K_TRUE, kmeas_cyc, d_line, tper, c_m_bin, t_m_bin, nsteps,
                 nrev, (u_max > u_min) ? u_max - u_min : 0.0, -worst_back);
        cases_run++;
    endtask

    // the lock point of a period, as a code (c, t) just below balance
    task automatic lock_code(input real period, output int c, output int t);
        real need;
        need = period / 4.0 - D0;
        c = int'($floor(need / STEP));
        if (c > NC - 1) c = NC - 1;
        t = int'($floor((need - c * STEP) / LSB));
        if (t > NF) t = NF;
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------
    initial begin
        int lc, lt, pc, pt;

        // 600 MHz from reset
        start_case(1666.667, 0, 0, 0, 0, 0.10);
        repeat (220 + WALKS) @(posedge clk);
        #2 check_locked("search_600MHz", 256, 1);

        // 400 MHz: the start reads late (line under T/2) and counts on to early
        start_case(2500.0, 0, 0, 0, 0, 0.35);
        repeat (220 + WALKS) @(posedge clk);
        #2 check_locked("late_start_400MHz", 256, 1);

        // 500 MHz: lock next to a handover
        start_case(2000.0, 0, 0, 0, 0, 0.50);
        repeat (220 + WALKS) @(posedge clk);
        #2 check_locked("search_500MHz", 256, 1);

        // the detector always reads early: cal_fail, codes held
        start_case(2000.0, 0, 0, 0, 1, 0.62);
        repeat (120) @(posedge clk);
        #2;
        if (!cal_fail) fail("no_flip", "cal_fail did not rise");
        if (lock) fail("no_flip", "lock raised");
        if (c_m_bin != NC - 1 || t_m_bin != NF)
            fail("no_flip", $sformatf("codes (%0d,%0d) not held at the end of the sweep", c_m_bin, t_m_bin));
        begin
            int c0, t0;
            c0 = c_m_bin; t0 = t_m_bin;
            repeat (20) @(posedge clk);
            #2 if (c_m_bin != c0 || t_m_bin != t0) fail("no_flip", "codes moved after cal_fail");
        end
        $display("CASE no_flip: cal_fail at cycle %0d, codes (%0d,%0d)", cal_cyc, c_m_bin, t_m_bin);
        cases_run++;

        // preset two fine codes below lock (476 MHz): kept by the period check
        lock_code(2100.0, lc, lt);
        start_case(2100.0, 1, lc, lt - 2, 0, 0.90);
        repeat (220 + WALKS) @(posedge clk);
        #2;
        if (went_zero && c_m_bin == 0) fail("preset_below", "the preset was rejected");
        check_locked("preset_below", 160, 1);

        // preset three fine codes above lock
        start_case(2100.0, 1, lc, lt + 3, 0, 0.99);
        repeat (220 + WALKS) @(posedge clk);
        #2 check_locked("preset_above", 160, 1);

        // codes stored at 400 MHz, preset at 600 MHz: rejected, full search, lock at T
        lock_code(2500.0, lc, lt);
        start_case(1666.667, 1, lc, lt, 0, 0.01);
        repeat (260 + WALKS) @(posedge clk);
        #2 check_locked("preset_400MHz_at_600MHz", 256, 1);

        // a preset near 2T at 600 MHz: rejected, full search, lock at T
        lock_code(2.0 * 1666.667, lc, lt);
        start_case(1666.667, 1, lc, (lt >= 2) ? lt - 2 : 0, 0, 0.75);
        repeat (260 + WALKS) @(posedge clk);
        #2 check_locked("preset_2T", 256, 1);

        // hold freezes the codes; lol rises after a period step and clears when run falls
        start_case(2000.0, 0, 0, 0, 0, 0.25);
        repeat (200 + WALKS) @(posedge clk);
        if (!lock) fail("hold", "no lock before the hold test");
        tper = 1800.0;
        repeat (60) @(posedge clk);
        #2 if (!lol) fail("hold", "lol did not rise after 8 steps the same way");
        run_v = 0;
        repeat (6) @(posedge clk);
        begin
            int c0, t0;
            #2 c0 = c_m_bin; t0 = t_m_bin;
            if (lol) fail("hold", "lol not cleared when run fell");
            repeat (30) @(posedge clk);
            #2 if (c_m_bin != c0 || t_m_bin != t0) fail("hold", "codes moved in hold");
        end
        run_v = 1;
        $display("CASE hold: lol rose on a period step, cleared on run falling, codes held");
        cases_run++;

        // trim written mid-lock, up then down, across a carry
        start_case(2100.0, 0, 0, 0, 0, 0.40);
        repeat (200 + WALKS) @(posedge clk);
        if (!lock) fail("trim", "no lock before the trim");
        begin
            real off_up, off_dn;
            trim_dir = 1;
            trim_v = 5'd15;
            repeat (40) @(posedge clk);
            #2 off_up = (d_slave - d_common_last) / LSB;
            trim_dir = -1;
            trim_v = 5'b10000;          // -16
            repeat (60) @(posedge clk);
            #2 off_dn = (d_slave - d_common_last) / LSB;
            trim_dir = 0;
            // one carry each way, off by the line's K less the measured K
            if (off_up < 14.5 || off_up >= 17.0)
                fail("trim", $sformatf("trim +15 moved the slave %.2f LSB", off_up));
            if (off_dn <= -18.0 || off_dn > -15.5)
                fail("trim", $sformatf("trim -16 moved the slave %.2f LSB", off_dn));
            if (worst_slave_jump > 1)
                fail("trim", $sformatf("the slave moved %0d steps in one cycle", worst_slave_jump));
            if (trim_back) fail("trim", "a trim step moved the slave against the trim");
            if (ld_bad) fail("trim", "ld did not toggle exactly with the slave word");
            if (trim_sat) fail("trim", "trim_sat raised away from the ends");
            if (!lock || lol || cal_fail) fail("trim", "the master lost lock");
            $display("CASE trim: K %0d, slave %.2f LSB from the master at +15, %.2f at -16, largest slave move %0d step a cycle",
                     k_bin, off_up, off_dn, worst_slave_jump);
        end
        trim_v = 0;
        cases_run++;

        // trim at the combined ends (periods outside the rate range, chosen to lock at the ends)
        start_case(1263.0, 0, 0, 0, 0, 0.80);
        repeat (200 + WALKS) @(posedge clk);
        if (!lock) fail("trim_ends", "no lock at the low end");
        trim_v = 5'b10000;
        repeat (30) @(posedge clk);
        #2;
        if (!trim_sat || c_s_bin != 0 || t_s_bin != 0)
            fail("trim_ends", $sformatf("trim -16 at (%0d,%0d): slave (%0d,%0d) trim_sat %b",
                                        c_m_bin, t_m_bin, c_s_bin, t_s_bin, trim_sat));
        $display("CASE trim_ends: low end, master (%0d,%0d), K %0d, slave (%0d,%0d), trim_sat %b",
                 c_m_bin, t_m_bin, k_bin, c_s_bin, t_s_bin, trim_sat);
        start_case(3736.0, 0, 0, 0, 0, 0.20);
        repeat (220 + WALKS) @(posedge clk);
        if (!lock) fail("trim_ends", "no lock at the high end");
        trim_v = 5'd15;
        repeat (30) @(posedge clk);
        #2;
        if (!trim_sat || c_s_bin != NC - 1 || t_s_bin != NF)
            fail("trim_ends", $sformatf("trim +15 at (%0d,%0d): slave (%0d,%0d) trim_sat %b",
                                        c_m_bin, t_m_bin, c_s_bin, t_s_bin, trim_sat));
        $display("CASE trim_ends: high end, master (%0d,%0d), K %0d, slave (%0d,%0d), trim_sat %b",
                 c_m_bin, t_m_bin, k_bin, c_s_bin, t_s_bin, trim_sat);
        trim_v = 0;
        cases_run++;

        // the period grows past the top of the range while tracking: cal_fail, codes held
        tper = tper + 200.0;
        repeat (60) @(posedge clk);
        #2;
        if (!cal_fail) fail("end_push", "cal_fail did not rise at the top of the range");
        if (c_m_bin != NC - 1 || t_m_bin != NF)
            fail("end_push", $sformatf("codes (%0d,%0d) not held at the top", c_m_bin, t_m_bin));
        if (lock) fail("end_push", "lock still raised");
        begin
            int c0, t0;
            c0 = c_m_bin; t0 = t_m_bin;
            repeat (20) @(posedge clk);
            #2 if (c_m_bin != c0 || t_m_bin != t0) fail("end_push", "codes moved after cal_fail");
        end
        $display("CASE end_push: cal_fail at cycle %0d, codes (%0d,%0d)", cal_cyc, c_m_bin, t_m_bin);
        cases_run++;

        // a slow period ramp through several handovers each way: every common step moves the
        // delay its own way, to within half an LSB
        start_case(1800.0, 0, 0, 0, 0, 0.55);
        repeat (200 + WALKS) @(posedge clk);
        if (!lock) fail("handover_ramp", "no lock before the ramp");
        lock_cyc = cyc;
        repeat (400) begin
            @(posedge clk);
            tper = tper + 2.0;
        end
        repeat (400) begin
            @(posedge clk);
            tper = tper - 2.0;
        end
        repeat (30) @(posedge clk);
        #2;
        if (worst_back < -0.5)
            fail("handover_ramp", $sformatf("a common step moved the delay %.2f LSB against its direction", worst_back));
        if (!lock || cal_fail) fail("handover_ramp", "lock lost on the ramp");
        $display("CASE handover_ramp: K %0d (line %.2f), worst step back %.2f LSB, lol %b",
                 k_bin, K_TRUE, -worst_back, lol);
        cases_run++;

        $display("KNOWN_CHECKS %0d", n_known_checks);
        $display("CASES_RUN %0d", cases_run);
        $display("FAILURES %0d", failures);
        $finish;
    end

    initial begin
        #(400_000_000);
        $display("FAIL timeout");
        $display("FAILURES %0d", failures + 1);
        $finish;
    end
endmodule
