// Icarus bench for ametap_ctrl: the reset test (no unknown output bit from the first cycle after
// rst_n falls), then the control logic closed around a behavioural line and detector.
//
// Behavioural loop (a test stand-in, not a fitted model): four equal units, each of delay
//   d(c, t) = D0 + c*STEP + t*LSB    (ps; rises with c and with t, interfaces 'Codes'),
// line delay D = 4 d. The detector takes which rising edge came first, as the circuit does
// (architecture, R3): with phi = D mod T, up = 1 (line early) when phi > T/2, else 0; so lock
// points sit at every multiple of T, and a line shorter than T/2 reads late. Within NOISE_PS
// of a balance point the reading is random (seeded). `up` follows a code change after RESP_PS,
// asynchronous to clk_div = 8 T.
//
// Every case prints "CASE <name> ..." when it has run and "FAIL <name>: ..." for each failure;
// the end prints "CASES_RUN n" and "FAILURES n".
`timescale 1ps / 1fs

module rtl_ctrl_tb;
    localparam int NC = 24;
    localparam int NF = 16;
    localparam real D0 = 297.0;         // unit delay at (0, 0), ps
    localparam real STEP = 25.0;        // coarse step, ps
    localparam real LSB = 1.875;        // fine step: 16 LSB = 1.2 coarse steps
    localparam real NOISE_PS = 1.0;     // detector's random band around balance
    localparam real RESP_PS = 3000.0;   // code change to a settled `up`

    logic clk = 0, rst_n = 1, run = 1, preset = 0, up = 0;
    logic [4:0] c_init = 0, t_init = 0;
    logic [NC-1:0] c_m, c_s;
    logic [NF-1:0] t_m, t_s;
    logic ld, lock, lol, cal_fail;
    logic [4:0] c_m_bin, t_m_bin;

    ametap_ctrl #(.NC(NC), .NF(NF)) dut (
        .clk(clk), .rst_n(rst_n), .up(up), .run(run), .preset(preset),
        .c_init(c_init), .t_init(t_init), .c_m(c_m), .t_m(t_m), .c_s(c_s), .t_s(t_s),
        .ld(ld), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .c_m_bin(c_m_bin), .t_m_bin(t_m_bin));

    int failures = 0;
    int n_known_checks = 0;
    int cases_run = 0;
    real tper = 2000.0;                 // reference period, ps
    bit stuck_up = 0;                   // case 'no_flip': the detector always says early
    int seed = 7;

    // ---- behavioural line and detector ----
    function automatic int therm_value(input logic [31:0] w, input int n);
        int v;
        v = 0;
        for (int i = 0; i < n; i++) if (w[i] === 1'b1) v++;
        return v;
    endfunction
    function automatic bit therm_ok(input logic [31:0] w, input int n);
        int v;
        v = therm_value(w, n);
        for (int i = 0; i < n; i++) if (w[i] !== (i < v)) return 0;
        return 1;
    endfunction

    function automatic real line_ps(input int c, input int t);
        return 4.0 * (D0 + c * STEP + t * LSB);
    endfunction

    // which edge first: phi in (T/2, T) is early
    function automatic real phase_err(input real d);   // d - nearest multiple of T, ps
        real phi;
        phi = d - tper * $floor(d / tper);
        return (phi > tper / 2.0) ? phi - tper : phi;
    endfunction

    real d_now;
    always @(c_m or t_m or stuck_up or tper) begin : detector
        bit okc, okt;
        int cc, tt;
        real e;
        cc = therm_value({8'b0, c_m}, NC);
        tt = therm_value({16'b0, t_m}, NF);
        okc = therm_ok({8'b0, c_m}, NC);
        okt = therm_ok({16'b0, t_m}, NF);
        if (rst_n && (!okc || !okt)) begin
            $display("FAIL thermometer: c_m=%b t_m=%b at %0t", c_m, t_m, $time);
            failures++;
        end
        d_now = line_ps(cc, tt);
        e = phase_err(d_now);
        if (stuck_up) up <= #(RESP_PS) 1'b1;
        else if (e < -NOISE_PS) up <= #(RESP_PS) 1'b1;    // line early: add delay
        else if (e > NOISE_PS) up <= #(RESP_PS) 1'b0;
        else up <= #(RESP_PS) ($urandom(seed) & 1);
    end

    always #(tper * 4.0) clk = ~clk;    // clk_div = reference / 8

    // ---- the reset test: every output known from the first cycle after rst_n falls ----
    // Each output checked on its own (one wide concatenation was misjudged by Icarus 13, see
    // the note 'rtl-reset-check').
    task automatic check_known(input string where);
        string bad;
        bad = "";
        if ($isunknown(c_m)) bad = {bad, " c_m"};
        if ($isunknown(t_m)) bad = {bad, " t_m"};
        if ($isunknown(c_s)) bad = {bad, " c_s"};
        if ($isunknown(t_s)) bad = {bad, " t_s"};
        if ($isunknown(ld)) bad = {bad, " ld"};
        if ($isunknown(lock)) bad = {bad, " lock"};
        if ($isunknown(lol)) bad = {bad, " lol"};
        if ($isunknown(cal_fail)) bad = {bad, " cal_fail"};
        if ($isunknown(c_m_bin)) bad = {bad, " c_m_bin"};
        if ($isunknown(t_m_bin)) bad = {bad, " t_m_bin"};
        if (bad != "") begin
            $display("FAIL %s: unknown bits in%s: c_m=%b t_m=%b c_s=%b t_s=%b ld=%b lock=%b lol=%b cal_fail=%b c=%b t=%b",
                     where, bad, c_m, t_m, c_s, t_s, ld, lock, lol, cal_fail, c_m_bin, t_m_bin);
            failures++;
        end
        n_known_checks++;
    endtask

    // Watch every output at every edge while out of reset too.
    always @(posedge clk) if (rst_n) check_known("run");

    // ---- per-case bookkeeping, sampled at each clk_div edge ----
    // Steps are counted on the line delay in fine LSB (u), so a handover, which keeps the
    // combined code, counts as the small step it is in delay.
    int cyc, lock_cyc, nsteps, nrev, lastdir, cal_cyc;
    real u_min, u_max, u_prev;
    bit went_zero, ld_bad;
    logic [NC-1:0] prev_cs;
    logic [NF-1:0] prev_ts;
    logic prev_ld;
    always @(posedge clk) if (rst_n) begin : watch
        real u;
        #1;                             // after the edge's updates
        cyc++;
        u = (d_now / 4.0 - D0) / LSB;
        if (lock && lock_cyc < 0) lock_cyc = cyc;
        if (cal_fail && cal_cyc < 0) cal_cyc = cyc;
        if (c_m_bin == 0 && t_m_bin == 0) went_zero = 1;
        if (u != u_prev) begin
            if (lock_cyc >= 0) begin
                if (u < u_min) u_min = u;
                if (u > u_max) u_max = u;
                nsteps++;
                if (lastdir != 0 && ((u > u_prev) ? 1 : -1) != lastdir) nrev++;
            end
            lastdir = (u > u_prev) ? 1 : -1;
        end
        u_prev = u;
        // ld toggles exactly when the slave word changes; the slave equals the master for now
        if (((c_s != prev_cs) || (t_s != prev_ts)) != (ld != prev_ld)) ld_bad = 1;
        if (c_s !== c_m || t_s !== t_m) ld_bad = 1;
        prev_cs = c_s; prev_ts = t_s; prev_ld = ld;
    end

    task automatic start_case(input real period, input bit p, input int ci, input int ti,
                              input bit stuck);
        rst_n = 1;
        #(1000);
        rst_n = 0;                      // reset falls between clock edges
        tper = period;
        preset = p; c_init = ci; t_init = ti; stuck_up = stuck; run = 1;
        #1;
        check_known("reset, 1 ps after rst_n fell");
        repeat (3) @(posedge clk);
        #10 check_known("reset, 3 cycles in");
        cyc = 0; lock_cyc = -1; cal_cyc = -1; nsteps = 0; nrev = 0; lastdir = 0;
        u_min = 1.0e9; u_max = -1.0e9; u_prev = -1.0e9; went_zero = 0; ld_bad = 0;
        prev_cs = c_s; prev_ts = t_s; prev_ld = ld;
        @(negedge clk) rst_n = 1;
    endtask

    task automatic fail(input string name, input string what);
        $display("FAIL %s: %s", name, what);
        failures++;
    endtask

    // Locked at one period: the line within 4 LSB of T (architecture, 'Loop operation').
    task automatic check_locked(input string name, input int max_lock_cyc);
        real e;
        e = d_now - tper;
        if (lock_cyc < 0) fail(name, "lock never rose");
        else if (lock_cyc > max_lock_cyc)
            fail(name, $sformatf("lock took %0d cycles, more than %0d", lock_cyc, max_lock_cyc));
        if (!lock) fail(name, "lock not held at the end");
        if (lol) fail(name, "lol raised");
        if (cal_fail) fail(name, "cal_fail raised");
        if ((e < 0 ? -e : e) > 4.0 * 4.0 * LSB)
            fail(name, $sformatf("line %.1f ps is not within 4 LSB (line) of T = %.1f ps", d_now, tper));
        if (nsteps < 8) fail(name, $sformatf("only %0d steps after lock: not tracking", nsteps));
        if (nrev * 2 < nsteps) fail(name, $sformatf("%0d reversals in %0d steps: not dithering", nrev, nsteps));
        if (u_max - u_min > 3.5) fail(name, $sformatf("dither spans %.2f LSB", u_max - u_min));
        if (ld_bad) fail(name, "ld did not toggle exactly with the slave word, or slave != master");
        $display("CASE %s: lock at cycle %0d, line %.1f ps, T %.1f ps, code (%0d,%0d), %0d steps %0d reversals after lock, dither span %.2f LSB",
                 name, lock_cyc, d_now, tper, c_m_bin, t_m_bin, nsteps, nrev, (u_max > u_min) ? u_max - u_min : 0.0);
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

    initial begin
        int lc, lt, pc, pt;
        // Outputs at time zero, before any reset, are x by nature; the test starts at rst_n fall.

        // 1. Start-up from reset at 600 MHz: search, flip, track, lock.
        start_case(1666.667, 0, 0, 0, 0);
        repeat (200) @(posedge clk);
        #2 check_locked("search_600MHz", 256);

        // 2. A start that reads late (line under T/2, 400 MHz): counts on to early, then the flip.
        start_case(2500.0, 0, 0, 0, 0);
        repeat (200) @(posedge clk);
        #2 check_locked("late_start_400MHz", 256);

        // 3. 500 MHz from reset.
        start_case(2000.0, 0, 0, 0, 0);
        repeat (200) @(posedge clk);
        #2 check_locked("search_500MHz", 256);

        // 4. The loop can never flip (detector always early): cal_fail, codes held.
        start_case(2000.0, 0, 0, 0, 1);
        repeat (200) @(posedge clk);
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

        // 5. Preset two fine codes below lock at 500 MHz: straight to tracking, fast lock.
        lock_code(2000.0, lc, lt);
        pc = lc; pt = lt - 2;
        if (pt < 0) begin pc = lc - 1; pt = pt + 13; end
        start_case(2000.0, 1, pc, pt, 0);
        repeat (80) @(posedge clk);
        #2;
        if (went_zero) fail("preset_below", "the preset was abandoned (code went to (0,0))");
        check_locked("preset_below", 40);

        // 6. Preset two fine codes above lock.
        pc = lc; pt = lt + 3;
        start_case(2000.0, 1, pc, pt, 0);
        repeat (80) @(posedge clk);
        #2;
        if (went_zero) fail("preset_above", "the preset was abandoned (code went to (0,0))");
        check_locked("preset_above", 40);

        // 7. Issue 4 case 3: a preset near 2T (600 MHz), six fine codes below the 2T balance.
        //    The guard sees four steps one way, abandons the preset, and the search locks at T.
        lock_code(2.0 * 1666.667, lc, lt);
        pc = lc; pt = (lt >= 6) ? lt - 6 : 0;
        start_case(1666.667, 1, pc, pt, 0);
        repeat (250) @(posedge clk);
        #2;
        if (!went_zero) fail("preset_2T", "the preset near 2T was not abandoned");
        check_locked("preset_2T", 256);

        // 8. Hold: run = 0 freezes the codes; lol (raised by a forced drift) clears when run falls.
        start_case(2000.0, 0, 0, 0, 0);
        repeat (120) @(posedge clk);
        if (!lock) fail("hold", "no lock before the hold test");
        tper = 1800.0;                  // a period step far beyond the dither: 8+ steps one way
        repeat (60) @(posedge clk);
        #2 if (!lol) fail("hold", "lol did not rise after 8 steps the same way");
        run = 0;
        repeat (6) @(posedge clk);
        begin
            int c0, t0;
            #2 c0 = c_m_bin; t0 = t_m_bin;
            if (lol) fail("hold", "lol not cleared when run fell");
            repeat (30) @(posedge clk);
            #2 if (c_m_bin != c0 || t_m_bin != t0) fail("hold", "codes moved in hold");
        end
        run = 1;
        $display("CASE hold: lol rose on a period step, cleared on run falling, codes held");
        cases_run++;

        $display("KNOWN_CHECKS %0d", n_known_checks);
        $display("CASES_RUN %0d", cases_run);
        $display("FAILURES %0d", failures);
        $finish;
    end

    initial begin
        #(200_000_000);                 // 200 us: far beyond every case
        $display("FAIL timeout");
        $display("FAILURES %0d", failures + 1);
        $finish;
    end
endmodule
