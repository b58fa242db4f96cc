// Gonlock timed model bench

`timescale 1fs/1fs

module gonlock_tb;

    // Bench figures, away from the model's defaults
    localparam real Q = 3.2;
    localparam real ETA = 0.7;
    localparam real SHIFT = 0.02;
    localparam real SWING_V = 0.6;
    localparam real PI = 3.14159265358979323846;
    localparam real W = (0.23 + 0.73 * SWING_V) * (2.0 / PI) * ETA / Q;

    // Figures of their own for codes 5 and 6 in a third model
    // Code 5 takes twice the Q, so half the width. Code 6 takes more injection and a larger
    // swing, which widen its window by 1.5 and by k's rise from 0.668 to 0.887.
    localparam real Q_OWN_5 = 2.0 * Q;
    localparam real ETA_OWN_6 = 1.5 * ETA;
    localparam real SWING_V_OWN_6 = 0.9;

    // Time units in fs
    localparam time PS = 1000;
    localparam time NS = 1000000;

    // Tolerances
    localparam real TOL_EXACT = 1.0e-9;
    localparam real TOL_FREE = 1.0e-3;
    localparam real TOL_BEAT = 5.0e-3;

    // Tolerance on outq's lag behind outi, fs
    // Every edge sits on the 1 fs grid, so the lag is within 1 fs of a quarter period.
    // A half-period lag or a lead is thousands of fs off.
    localparam real TOL_LAG_FS = 2.0;

    // Free-running frequency of a code, GHz
    function automatic real f0_of(input int c);
        case (c)
            0: return 35.0;
            1: return 33.6;
            2: return 32.3;
            3: return 30.9;
            4: return 29.7;
            5: return 28.6;
            6: return 27.8;
            default: return 26.9;
        endcase
    endfunction

    // Centre of the window, GHz of output
    function automatic real fc_of(input int c);
        return f0_of(c) * (1.0 + SHIFT);
    endfunction

    // One-sided output lock range, GHz
    function automatic real dl_of(input int c);
        return fc_of(c) * W / 2.0;
    endfunction

    // Relative lock width from a code's Q, Iinj/Iosc and swing
    function automatic real width_of(input real q, input real eta, input real swing_v);
        return (0.23 + 0.73 * swing_v) * (2.0 / PI) * eta / q;
    endfunction

    // One-sided output lock range of a code in the third model, GHz
    function automatic real dl_own(input int c);
        case (c)
            5: return fc_of(c) * width_of(Q_OWN_5, ETA, SWING_V) / 2.0;
            6: return fc_of(c) * width_of(Q, ETA_OWN_6, SWING_V_OWN_6) / 2.0;
            default: return dl_of(c);
        endcase
    endfunction

    // Expected pulled frequency outside a window of one-sided range dl
    function automatic real pulled_of(input int c, input real fin, input real dl);
        real d;
        d = fc_of(c) - fin / 2.0;
        return fin / 2.0 + (d < 0.0 ? -1.0 : 1.0) * $sqrt(d * d - dl * dl);
    endfunction

    // Expected pulled frequency outside the window
    function automatic real beat_of(input int c, input real fin);
        return pulled_of(c, fin, dl_of(c));
    endfunction

    // Input period of an input frequency, whole fs
    function automatic time period_of(input real fin_ghz);
        return time'(1.0e6 / fin_ghz);
    endfunction

    // Stimulus, unknown until the reset case drives it
    logic rfin;
    logic en;
    logic [2:0] code;
    logic quad;
    wire outp, outn, outi, outq;

    gonlock #(
        .F0_CODE0_GHZ(35.0), .F0_CODE1_GHZ(33.6), .F0_CODE2_GHZ(32.3), .F0_CODE3_GHZ(30.9),
        .F0_CODE4_GHZ(29.7), .F0_CODE5_GHZ(28.6), .F0_CODE6_GHZ(27.8), .F0_CODE7_GHZ(26.9),
        .Q(Q), .ETA(ETA), .SWING_V(SWING_V), .SHIFT(SHIFT)
    ) dut (
        .rfin(rfin), .en(en), .code(code), .quad(quad),
        .outp(outp), .outn(outn), .outi(outi), .outq(outq)
    );

    // A twin with quad inverted, whose outp and outn must match the first's throughout
    wire quad_b = !quad;
    wire outp_b, outn_b, outi_b, outq_b;

    gonlock #(
        .F0_CODE0_GHZ(35.0), .F0_CODE1_GHZ(33.6), .F0_CODE2_GHZ(32.3), .F0_CODE3_GHZ(30.9),
        .F0_CODE4_GHZ(29.7), .F0_CODE5_GHZ(28.6), .F0_CODE6_GHZ(27.8), .F0_CODE7_GHZ(26.9),
        .Q(Q), .ETA(ETA), .SWING_V(SWING_V), .SHIFT(SHIFT)
    ) twin (
        .rfin(rfin), .en(en), .code(code), .quad(quad_b),
        .outp(outp_b), .outn(outn_b), .outi(outi_b), .outq(outq_b)
    );

    // A third model, whose codes 5 and 6 have figures of their own
    wire outp_own, outn_own, outi_own, outq_own;

    gonlock #(
        .F0_CODE0_GHZ(35.0), .F0_CODE1_GHZ(33.6), .F0_CODE2_GHZ(32.3), .F0_CODE3_GHZ(30.9),
        .F0_CODE4_GHZ(29.7), .F0_CODE5_GHZ(28.6), .F0_CODE6_GHZ(27.8), .F0_CODE7_GHZ(26.9),
        .Q(Q), .ETA(ETA), .SWING_V(SWING_V), .SHIFT(SHIFT),
        .Q_CODE5(Q_OWN_5), .ETA_CODE6(ETA_OWN_6), .SWING_V_CODE6(SWING_V_OWN_6)
    ) own (
        .rfin(rfin), .en(en), .code(code), .quad(1'b0),
        .outp(outp_own), .outn(outn_own), .outi(outi_own), .outq(outq_own)
    );

    // Cases begun and checks passed, for the final count
    int n_cases = 0;
    int n_checks = 0;

    // Begin a case
    task automatic begin_case(input string what);
        n_cases = n_cases + 1;
        $display("case %s", what);
    endtask

    // Input driver
    // A period of 0 holds rfin low after the current period. rfin is high for half of
    // each period, or for one or two thirds of it when asked.
    logic drive = 1'b0;
    logic x_pulse = 1'b0;
    int   thirds = 0;
    time  period = 0;
    time  t_rise = 0;
    int   n_rfin_rise = 0;
    time  t_fall = 0;
    int   n_rfin_fall = 0;
    time  t_high = 0;

    initial begin : driver
        time p, h;
        wait (drive);
        forever begin
            // Hold low without a period
            if (period == 0) begin
                rfin = 1'b0;
                wait (period != 0);
            end
            p = period;
            h = thirds == 0 ? p / 2 : thirds * p / 3;
            t_high = h;

            // Record the rise and the fall before making them
            t_rise = $time;
            n_rfin_rise = n_rfin_rise + 1;
            rfin = 1'b1;
            #(h);
            t_fall = $time;
            n_rfin_fall = n_rfin_fall + 1;
            rfin = 1'b0;

            // Pulse to X in the low half when asked
            if (x_pulse) begin
                #(p / 6);
                rfin = 1'bx;
                #(p / 6);
                rfin = 1'b0;
                #(p - h - 2 * (p / 6));
            end else begin
                #(p - h);
            end
        end
    end

    // Output records
    int  n_outp_rise = 0;
    time t_outp_rise = 0;
    int  n_outp_change = 0;
    int  n_outn_change = 0;
    logic check_edges = 1'b0;

    // Count outp's rising edges
    always @(posedge outp) begin
        if (outp === 1'b1) begin
            n_outp_rise = n_outp_rise + 1;
            t_outp_rise = $time;
        end
    end

    // Count outp's changes, on rfin's rises when asked
    always @(outp) begin
        n_outp_change = n_outp_change + 1;
        if (check_edges && $time != t_rise)
            $fatal(1, "outp changed at %0t fs, not on rfin's last rise at %0t fs", $time, t_rise);
    end

    // Count outn's changes
    always @(outn) n_outn_change = n_outn_change + 1;

    // Count outp's changes away from rfin's rises, in the first and the third model, and
    // time the third model's rises
    int  n_outp_off = 0;
    int  n_own_change = 0;
    int  n_own_off = 0;
    int  n_own_rise = 0;
    time t_own_rise = 0;
    always @(outp) if ($time != t_rise) n_outp_off = n_outp_off + 1;
    always @(outp_own) begin
        n_own_change = n_own_change + 1;
        if ($time != t_rise) n_own_off = n_own_off + 1;
        if (outp_own === 1'b1) begin
            n_own_rise = n_own_rise + 1;
            t_own_rise = $time;
        end
    end

    // Quadrature records
    int  n_outi_rise = 0;
    time t_outi_rise = 0;
    time t_outi_fall = 0;
    int  n_outq_rise = 0;
    int  n_outi_change = 0;
    int  n_outq_change = 0;
    time t_outi_change = 0;
    time t_outq_change = 0;
    logic check_falls = 1'b0;   // outq changes only on rfin's falls
    logic check_lag = 1'b0;     // record outq's lags behind outi
    logic check_order = 1'b0;   // check the order of outi's and outq's changes
    time lag_min = 0;
    time lag_max = 0;
    int  n_lag = 0;
    int  n_order = 0;           // outi and outq changes checked for order

    // Record a lag of outq behind outi
    task automatic record_lag(input time lag);
        if (n_lag == 0 || lag < lag_min) lag_min = lag;
        if (n_lag == 0 || lag > lag_max) lag_max = lag;
        n_lag = n_lag + 1;
    endtask

    // Time outi's edges
    always @(outi) begin
        if (outi === 1'b1) begin
            n_outi_rise = n_outi_rise + 1;
            t_outi_rise = $time;
        end else if (outi === 1'b0) begin
            t_outi_fall = $time;
        end
    end

    // Time outq's edges, and take each one's lag behind outi's same edge
    always @(outq) begin
        if (outq === 1'b1) begin
            n_outq_rise = n_outq_rise + 1;
            if (check_lag) record_lag($time - t_outi_rise);
        end else if (outq === 1'b0) begin
            if (check_lag) record_lag($time - t_outi_fall);
        end
        if (check_falls && $time != t_fall)
            $fatal(1, "outq changed at %0t fs, not on rfin's last fall at %0t fs", $time, t_fall);
    end

    // Check the order when asked: I and Q step 00, 10, 11, 01
    // outi changes to the inverse of outq, and outq to outi, never in the same time step.
    // Q leading I, or in phase or antiphase with it, breaks one of these. The check is off
    // while the model settles, where outi may pulse for less than outq's lag.
    always @(outi) begin
        n_outi_change = n_outi_change + 1;
        if (check_order) begin
            if (outi !== !outq || t_outq_change == $time)
                $fatal(1, "order: outi changed to %b at %0t fs with outq %b, changed at %0t fs",
                       outi, $time, outq, t_outq_change);
            n_order = n_order + 1;
        end
        t_outi_change = $time;
    end
    always @(outq) begin
        n_outq_change = n_outq_change + 1;
        if (check_order) begin
            if (outq !== outi || t_outi_change == $time)
                $fatal(1, "order: outq changed to %b at %0t fs with outi %b, changed at %0t fs",
                       outq, $time, outi, t_outi_change);
            n_order = n_order + 1;
        end
        t_outq_change = $time;
    end

    // Check throughout that outq repeats outi's changes while en and quad are high: each
    // outq change takes the level of outi's oldest change not yet repeated, after it.
    // Unlike the order, this holds while the model settles, so a skipped, repeated or
    // early outq change fails wherever it comes. The record starts afresh as en changes.
    logic rep_level[$];
    time  rep_time[$];
    int   n_repeat = 0;         // outq changes checked as repeats
    always @(en) begin
        rep_level.delete();
        rep_time.delete();
    end
    always @(outi) begin
        if (en === 1'b1 && quad === 1'b1) begin
            rep_level.push_back(outi);
            rep_time.push_back($time);
        end
    end
    always @(outq) begin
        logic level;
        time t;
        if (en === 1'b1 && quad === 1'b1) begin
            if (rep_level.size() == 0)
                $fatal(1, "repeat: outq changed to %b at %0t fs with no outi change to repeat", outq, $time);
            level = rep_level.pop_front();
            t = rep_time.pop_front();
            if (outq !== level || $time <= t)
                $fatal(1, "repeat: outq changed to %b at %0t fs, repeating outi's change to %b at %0t fs",
                       outq, $time, level, t);
            n_repeat = n_repeat + 1;
        end
    end

    // Any output of either model unknown
    // An X or Z bit makes the parity X. Icarus 13 gives $isunknown of a concatenation as 1.
    function automatic logic any_unknown();
        return (^{outp, outn, outi, outq, outp_b, outn_b, outi_b, outq_b}) === 1'bx;
    endfunction

    // Fail on an unknown output at any change
    always @(outp or outn or outi or outq or outp_b or outn_b or outi_b or outq_b) begin
        if (any_unknown())
            $fatal(1, "unknown output at %0t fs: outp %b outn %b outi %b outq %b, twin %b %b %b %b",
                   $time, outp, outn, outi, outq, outp_b, outn_b, outi_b, outq_b);
    end

    // Check the settled outputs of time 0
    initial begin
        #1;
        if (any_unknown())
            $fatal(1, "unknown output at time 0: outp %b outn %b outi %b outq %b, twin %b %b %b %b",
                   outp, outn, outi, outq, outp_b, outn_b, outi_b, outq_b);
    end

    // Output levels of one model: outp and outn complementary when enabled, both low
    // otherwise, outi equal to outp and outq known in quadrature, both low otherwise
    function automatic logic model_ok(input logic p, input logic n, input logic i, input logic q,
                                      input logic qd);
        logic quad_on;
        quad_on = en === 1'b1 && qd === 1'b1;
        if (en === 1'b1) begin
            if (!((p === 1'b0 || p === 1'b1) && n === !p)) return 1'b0;
        end else begin
            if (!(p === 1'b0 && n === 1'b0)) return 1'b0;
        end
        if (quad_on) return i === p && (q === 1'b0 || q === 1'b1);
        return i === 1'b0 && q === 1'b0;
    endfunction

    // Output levels of both models, whose outp and outn must match whatever quad is
    function automatic logic levels_ok();
        return model_ok(outp, outn, outi, outq, quad) && model_ok(outp_b, outn_b, outi_b, outq_b, quad_b)
            && outp_b === outp && outn_b === outn;
    endfunction

    // Check the levels once each change settles
    always @(outp or outn or outi or outq or outp_b or outn_b or outi_b or outq_b or en or quad) begin
        #1;
        if (!levels_ok()) begin
            #1;
            if (!levels_ok())
                $fatal(1, "wrong levels at %0t fs: en %b quad %b outp %b outn %b outi %b outq %b, twin %b %b %b %b",
                       $time, en, quad, outp, outn, outi, outq, outp_b, outn_b, outi_b, outq_b);
        end
    end

    // Stop a bench that hangs
    initial begin
        #(1000 * NS);
        $fatal(1, "bench timed out");
    end

    // Compare a frequency with its expected value
    task automatic expect_ghz(input string what, input real got, input real want, input real tol);
        real err;
        err = (got - want) / want;
        $display("  %s: %.6f GHz, expected %.6f GHz, error %.2g %%, limit %.2g %%",
                 what, got, want, 100.0 * err, 100.0 * tol);
        if (err > tol || err < -tol) $fatal(1, "%s: %.6f GHz against %.6f GHz", what, got, want);
        n_checks = n_checks + 1;
    endtask

    // Measure outp's mean frequency from its rising edges over a window
    // The last rise before the window is the first edge counted. With own set it
    // measures the third model, whose codes have their own parameters.
    task automatic measure_of(input bit own, input time window, output real f_ghz);
        int n_a;
        time t_a;
        n_a = own ? n_own_rise : n_outp_rise;
        t_a = own ? t_own_rise : t_outp_rise;
        #(window);
        if ((own ? n_own_rise : n_outp_rise) - n_a < 2)
            $fatal(1, "%s stopped before %0t fs", own ? "the third model's outp" : "outp", $time);
        f_ghz = 1.0e6 * real'((own ? n_own_rise : n_outp_rise) - n_a)
              / real'((own ? t_own_rise : t_outp_rise) - t_a);
    endtask

    task automatic measure(input time window, output real f_ghz);
        measure_of(1'b0, window, f_ghz);
    endtask

    // Check lock: one outp change on each rfin rise, at exactly fin/2
    task automatic expect_lock(input string what, input time p);
        int changes, rises, n_a;
        time t_a;
        real f;

        // Start just after an input rise
        @(posedge rfin);
        #1;
        changes = n_outp_change;
        rises = n_rfin_rise;
        n_a = n_outp_rise;
        t_a = t_outp_rise;

        // Count 200 input rises with the edge check on
        check_edges = 1'b1;
        repeat (200) @(posedge rfin);
        #1;
        check_edges = 1'b0;
        changes = n_outp_change - changes;
        rises = n_rfin_rise - rises;
        $display("  %s: %0d outp changes on %0d rfin rises", what, changes, rises);
        if (changes != rises) $fatal(1, "%s: outp changed %0d times on %0d rises", what, changes, rises);
        n_checks = n_checks + 1;

        // Compare the frequency with exactly half the input
        f = 1.0e6 * real'(n_outp_rise - n_a) / real'(t_outp_rise - t_a);
        expect_ghz(what, f, 0.5e6 / real'(p), TOL_EXACT);
    endtask

    // Check every output low for a while
    task automatic expect_low(input time window);
        int changes;
        #1;
        changes = n_outp_change + n_outn_change + n_outi_change + n_outq_change;
        if (outp !== 1'b0 || outn !== 1'b0 || outi !== 1'b0 || outq !== 1'b0)
            $fatal(1, "en low: outp %b outn %b outi %b outq %b", outp, outn, outi, outq);
        #(window);
        if (outp !== 1'b0 || outn !== 1'b0 || outi !== 1'b0 || outq !== 1'b0)
            $fatal(1, "en low: outp %b outn %b outi %b outq %b", outp, outn, outi, outq);
        changes = n_outp_change + n_outn_change + n_outi_change + n_outq_change - changes;
        if (changes != 0) $fatal(1, "en low: the outputs changed %0d times", changes);
        $display("  all four outputs low for %0d ps, quad %b", window / PS, quad);
        n_checks = n_checks + 1;
    endtask

    // Raise en, and check that outp, outi and outq start low without a glitch
    task automatic raise_en();
        int changes;
        changes = n_outp_change + n_outi_change + n_outq_change;
        en = 1'b1;
        #1;
        changes = n_outp_change + n_outi_change + n_outq_change - changes;
        if (changes != 0 || outp !== 1'b0 || outn !== 1'b1 || outi !== 1'b0 || outq !== 1'b0)
            $fatal(1, "en high: outp %b outn %b outi %b outq %b after %0d changes",
                   outp, outn, outi, outq, changes);
        $display("  en high: outp, outi and outq start low, with no glitch");
        n_checks = n_checks + 1;
    endtask

    // Change quad while en is low, as a strap does
    task automatic set_quad(input logic q);
        en = 1'b0;
        #(100 * PS);
        quad = q;
        #(100 * PS);
        raise_en();
    endtask

    // Check quadrature over a window: outi at the expected frequency, and every outq edge a
    // quarter of outi's measured period after outi's same edge, within TOL_LAG_FS
    task automatic expect_quad(input string what, input time window, input real want_ghz, input real tol);
        expect_lag(what, window, want_ghz, tol, 0.25);
    endtask

    // Check outi's frequency over a window, and every outq edge lagging outi's same edge by
    // a fraction of outi's measured period, within TOL_LAG_FS
    task automatic expect_lag(input string what, input time window, input real want_ghz, input real tol,
                              input real fraction);
        int n_a, n_q, rises, orders;
        time t_a;
        real period, lag;

        // Record from the last outi rise before the window
        n_a = n_outi_rise;
        t_a = t_outi_rise;
        n_q = n_outq_rise;
        orders = n_order;
        n_lag = 0;
        check_lag = 1'b1;
        check_order = 1'b1;
        #(window);
        check_lag = 1'b0;
        check_order = 1'b0;
        rises = n_outi_rise - n_a;
        n_q = n_outq_rise - n_q;
        orders = n_order - orders;
        if (rises < 4) $fatal(1, "%s: outi rose %0d times in %0d ps", what, rises, window / PS);

        // outi's frequency, and outq's matching it
        period = real'(t_outi_rise - t_a) / real'(rises);
        expect_ghz({what, " outi"}, 1.0e6 / period, want_ghz, tol);
        $display("  %s: %0d outi rises, %0d outq rises, %0d edges checked for order",
                 what, rises, n_q, orders);
        if (n_q < rises - 1 || n_q > rises + 1)
            $fatal(1, "%s: outq rose %0d times against outi's %0d", what, n_q, rises);
        if (orders < 4 * rises - 4)
            $fatal(1, "%s: %0d edges checked for order against %0d outi rises", what, orders, rises);

        // outq's lag behind outi, a quarter period unless asked otherwise
        lag = fraction * period;
        $display("  %s: outq lags outi by %0d to %0d fs over %0d edges, %.4f period %.1f fs, limit %.1f fs",
                 what, lag_min, lag_max, n_lag, fraction, lag, TOL_LAG_FS);
        if (n_lag < 2 * rises - 2)
            $fatal(1, "%s: %0d outq edges against %0d outi rises", what, n_lag, rises);
        if (real'(lag_min) < lag - TOL_LAG_FS || real'(lag_max) > lag + TOL_LAG_FS)
            $fatal(1, "%s: outq lags outi by %0d to %0d fs, not %.1f fs", what, lag_min, lag_max, lag);
        n_checks = n_checks + 1;
    endtask

    // Check quadrature in lock: outi at exactly fin/2, and outq changing once on each rfin
    // fall, so lagging outi by rfin's high time, a quarter of 2 p at half duty
    task automatic expect_quad_lock(input string what, input time p);
        int changes, falls;
        time h;

        // Start just after an input rise, and count 100 input falls with the fall check on
        @(posedge rfin);
        #1;
        h = t_high;
        changes = n_outq_change;
        falls = n_rfin_fall;
        check_falls = 1'b1;
        expect_lag(what, 100 * p, 0.5e6 / real'(p), TOL_EXACT, real'(h) / real'(2 * p));
        check_falls = 1'b0;
        changes = n_outq_change - changes;
        falls = n_rfin_fall - falls;
        $display("  %s: %0d outq changes on %0d rfin falls, each on a fall %0d fs after the rise",
                 what, changes, falls, h);
        if (changes != falls) $fatal(1, "%s: outq changed %0d times on %0d falls", what, changes, falls);
        n_checks = n_checks + 1;
    endtask

    // Check the order of outi's and outq's changes over a window, and that the check ran
    // on each of them
    task automatic expect_order(input string what, input time window);
        int n_i, n_q, orders;
        n_i = n_outi_change;
        n_q = n_outq_change;
        orders = n_order;
        check_order = 1'b1;
        #(window);
        check_order = 1'b0;
        n_i = n_outi_change - n_i;
        n_q = n_outq_change - n_q;
        orders = n_order - orders;
        $display("  %s: %0d outi and %0d outq changes, %0d in order: I leads, Q follows", what, n_i, n_q, orders);
        if (n_i < 20 || n_q < n_i - 1 || n_q > n_i + 1 || orders != n_i + n_q)
            $fatal(1, "%s: %0d outi and %0d outq changes, %0d checked", what, n_i, n_q, orders);
        n_checks = n_checks + 1;
    endtask

    // Check outi and outq low and still while outp toggles
    task automatic expect_quad_off(input string what, input time window);
        int p_changes, changes;
        p_changes = n_outp_change;
        changes = n_outi_change + n_outq_change;
        #(window);
        p_changes = n_outp_change - p_changes;
        changes = n_outi_change + n_outq_change - changes;
        $display("  %s: %0d outp changes, %0d outi and outq changes, outi %b outq %b",
                 what, p_changes, changes, outi, outq);
        if (p_changes < 10) $fatal(1, "%s: outp changed only %0d times", what, p_changes);
        if (changes != 0 || outi !== 1'b0 || outq !== 1'b0)
            $fatal(1, "%s: outi %b outq %b after %0d changes with quad low", what, outi, outq, changes);
        n_checks = n_checks + 1;
    endtask

    // Judge lock in the first and the third model over 200 input rises: each locked model
    // changes outp once on every rise and nowhere else
    task automatic judge_both(output logic shared_locked, output logic own_locked);
        int rises, changes, off, own_changes, own_off;
        @(posedge rfin);
        #1;
        rises = n_rfin_rise;
        changes = n_outp_change;
        off = n_outp_off;
        own_changes = n_own_change;
        own_off = n_own_off;
        repeat (200) @(posedge rfin);
        #1;
        rises = n_rfin_rise - rises;
        shared_locked = n_outp_change - changes == rises && n_outp_off == off;
        own_locked = n_own_change - own_changes == rises && n_own_off == own_off;
    endtask

    // Stop the input just after a rise, and return the last rise
    task automatic stop_input(output time t_stop);
        @(posedge rfin);
        #1;
        t_stop = t_rise;
        period = 0;
    endtask

    // Run the cases
    initial begin : cases
        real f, fin, d;
        time p, t_stop;
        int changes;
        int order[8];
        int own_codes[4];
        int n_want;

        $display("gonlock_tb: w = %.5f, code 3 f0 %.4f GHz, fc %.4f GHz, dL %.4f GHz",
                 W, f0_of(3), fc_of(3), dl_of(3));

        // Start with unknown inputs, then en high with quad and the code unknown, then quad
        // high while en is low, then en high with the code unknown
        begin_case("reset: unknown inputs from time 0 must leave all eight outputs known");
`ifdef VERILATOR
        $display("  Verilator is two-state, so the inputs read as 0 here; Icarus runs this case with X");
`endif
        #(20 * PS);
        en = 1'b0;
        #(20 * PS);
        raise_en();
        expect_quad_off("quad unknown", 1 * NS);
        en = 1'b0;
        #(10 * PS);
        quad = 1'b1;
        #(10 * PS);
        raise_en();
        #(100 * PS);
        code = 3'd3;
        drive = 1'b1;
        en = 1'b0;
        #(20 * PS);
        raise_en();
        $display("  outputs known since time 0, quad %b, twin's quad %b", quad, quad_b);

        // Run free at f0 before any input
        begin_case("free: no input yet, runs at f0 of code 3, not at fc, outq a quarter period behind outi");
        #(100 * PS);
        measure(2 * NS, f);
        expect_ghz("free-running", f, f0_of(3), TOL_FREE);
        expect_quad("free-running", 1 * NS, f0_of(3), TOL_FREE);

        // Lock on both sides of the centre, inside a window half as wide
        for (int side = -1; side <= 1; side += 2) begin
            fin = 2.0 * (fc_of(3) + side * 0.8 * dl_of(3));
            p = period_of(fin);
            fin = 1.0e6 / real'(p);
            d = fc_of(3) - fin / 2.0;
            begin_case($sformatf("lock: fin %.6f GHz, d = %.3f dL, outp and outi on rfin's rises, outq on its falls",
                                 fin, d / dl_of(3)));
            period = p;
            #(50 * p);
            expect_lock("locked", p);
            expect_quad_lock("locked", p);
        end

`ifndef VERILATOR
        // Pulse rfin to X between its rises in lock, which must change nothing
        fin = 2.0 * (fc_of(3) + 0.3 * dl_of(3));
        p = period_of(fin);
        begin_case($sformatf("x input: rfin pulses to X in each low half, at fin %.6f GHz", 1.0e6 / real'(p)));
        period = p;
        x_pulse = 1'b1;
        #(50 * p);
        expect_lock("locked", p);
        expect_quad_lock("locked", p);
        x_pulse = 1'b0;
`endif

        // Beat below and above the window, outside a window twice as wide
        for (int side = -1; side <= 1; side += 2) begin
            fin = 2.0 * (fc_of(3) + side * 1.5 * dl_of(3));
            p = period_of(fin);
            fin = 1.0e6 / real'(p);
            d = fc_of(3) - fin / 2.0;
            begin_case($sformatf("beat %s: fin %.6f GHz, d = %.3f dL, runs at fin/2 %s sqrt(d^2 - dL^2), outq a quarter of it behind",
                                 side < 0 ? "below" : "above", fin, d / dl_of(3), side < 0 ? "+" : "-"));
            period = p;
            #(200 * PS);
            measure(2 * NS, f);
            expect_ghz("pulled", f, beat_of(3, fin), TOL_BEAT);
            expect_quad("pulled", 1 * NS, beat_of(3, fin), TOL_BEAT);
        end

        // Stop the input, and expect f0 after two missing periods
        fin = 2.0 * (fc_of(3) - 0.5 * dl_of(3));
        p = period_of(fin);
        begin_case($sformatf("stop: lock at fin %.6f GHz, then stop the input, runs at f0", 1.0e6 / real'(p)));
        period = p;
        #(50 * p);
        expect_lock("locked", p);
        expect_quad_lock("locked", p);
        stop_input(t_stop);
        #(t_stop + 2 * p - $time);
        changes = n_outp_change;
        #(time'(1.0e6 / f0_of(3)));
        changes = n_outp_change - changes;
        $display("  %0d outp changes in the f0 period after two missing input periods", changes);
        if (changes < 2) $fatal(1, "stop: outp changed %0d times after two missing periods", changes);
        n_checks = n_checks + 1;
        #(100 * PS);
        measure(2 * NS, f);
        expect_ghz("free-running", f, f0_of(3), TOL_FREE);
        expect_quad("free-running", 1 * NS, f0_of(3), TOL_FREE);

        // Hold en low with the input locked, then raise it
        begin_case("en: low with quad high and the input locked, then high again");
        period = p;
        #(50 * p);
        expect_lock("locked", p);
        en = 1'b0;
        expect_low(1 * NS);
        raise_en();
        #(50 * p);
        expect_lock("locked again", p);
        expect_quad_lock("locked again", p);

        // Hold en low without input, then raise it
        begin_case("en: low with quad high and no input, then high again");
        stop_input(t_stop);
        #(100 * PS);
        en = 1'b0;
        expect_low(1 * NS);
        raise_en();
        #(100 * PS);
        measure(2 * NS, f);
        expect_ghz("free-running", f, f0_of(3), TOL_FREE);
        expect_quad("free-running", 1 * NS, f0_of(3), TOL_FREE);

        // Strap quad low: outi and outq stay low while outp runs free, locks and beats
        begin_case("quad low: outi and outq stay low while outp toggles, free, locked and beating");
        set_quad(1'b0);
        #(100 * PS);
        expect_quad_off("free-running", 1 * NS);
        period = p;
        #(50 * p);
        expect_lock("locked", p);
        expect_quad_off("locked", 1 * NS);
        period = period_of(2.0 * (fc_of(3) + 1.5 * dl_of(3)));
        #(200 * PS);
        expect_quad_off("pulled", 1 * NS);
        en = 1'b0;
        expect_low(1 * NS);
        raise_en();

        // Strap quad high again, with the input locked through the strap
        begin_case("quad high again: quadrature within 20 input periods of en rising");
        period = p;
        set_quad(1'b1);
        #(20 * p);
        expect_lock("locked", p);
        expect_quad_lock("locked", p);

        // Lock with rfin high for one or two thirds of each period: outq still changes on
        // the falls
        begin_case("duty: rfin high for a third, then two thirds, of each period, outq still on its falls");
        for (int k = 1; k <= 2; k++) begin
            thirds = k;
            #(20 * p);
            expect_lock("locked", p);
            expect_quad_lock("locked", p);
        end
        thirds = 0;
        #(20 * p);

        // Pass in and out of lock many times, at inputs and times that vary from pass to
        // pass, so that outq's hand-over between its copies meets outi in many phases
        begin_case("acquire: 48 passes between lock, beat and no input, outq repeating each outi change");
        changes = n_repeat;
        for (int k = 0; k < 48; k++) begin
            // Lock inside the window, anywhere within 0.9 dL of the centre
            period = period_of(2.0 * (fc_of(3) + (real'((k * 37) % 19) - 9.0) / 10.0 * dl_of(3)));
            #(time'(30 * period + (k * 7919) % period));
            // Then beat on either side, 1.2 to 2.1 dL out, or stop the input on every third pass
            if (k % 3 == 2) begin
                period = 0;
                #(200 * PS + (k * 104729) % (30 * PS));
            end else begin
                period = period_of(2.0 * (fc_of(3) + (k % 2 == 0 ? 1.0 : -1.0)
                                          * (1.2 + real'((k * 13) % 10) / 10.0) * dl_of(3)));
                #(time'(20 * period + (k * 7919) % period));
            end
        end
        changes = n_repeat - changes;
        $display("  %0d outq changes repeated outi's through 48 passes", changes);
        if (changes < 2000) $fatal(1, "acquire: only %0d outq changes checked as repeats", changes);
        n_checks = n_checks + 1;
        period = p;
        #(20 * p);
        expect_lock("locked", p);
        expect_quad_lock("locked", p);

        // Lock from free-running with rfin high for two thirds of each period, and with
        // the oscillator's next change after the locking rise coming after its late copy
        // would have and before rfin's fall. The late copy then holds the lock's change of
        // outi, and the copy from the fall does not yet, so outq must keep to the late copy
        // until the fall, or it would step back.
        begin_case("hand-over: lock caught between outi's late copy and rfin's fall, outq neither skips nor repeats");
        begin
            time p_h, h, t_c;
            real half_f0, lo, hi, lead;
            p_h = period_of(2.0 * (fc_of(3) - 0.9 * dl_of(3)));
            h = 2 * p_h / 3;
            half_f0 = 1.0e6 / (2.0 * f0_of(3));

            // The oscillator's change after the locking rise must come after a quarter of
            // its period, and its change before must come before the last fall
            lo = half_f0 / 2.0;
            hi = real'(h) - real'(p_h) + half_f0;
            $display("  window for the oscillator's change after the locking rise: %.1f to %.1f fs", lo, hi);
            if (hi - lo < 500.0) $fatal(1, "hand-over: the window is too narrow");

            thirds = 2;
            changes = n_repeat;
            for (int k = 0; k < 4; k++) begin
                // Run free, and take a free change of outi
                period = 0;
                #(1 * NS);
                @(outi);
                t_c = $time;

                // Rise twice so that the second rise locks a chosen time before the fourth
                // free change after it, spread over the window
                lead = lo + (hi - lo) * real'(k + 1) / 5.0;
                #(time'(real'(t_c) + 4.0 * half_f0 - lead) - p_h - $time);
                period = p_h;
                #(30 * p_h);
            end
            changes = n_repeat - changes;
            $display("  4 hand-overs, %0d outq changes repeated outi's", changes);
            n_checks = n_checks + 1;
            expect_lock("locked", p_h);
            expect_quad_lock("locked", p_h);
            thirds = 0;
            period = p;
            #(20 * p);
        end

        // Order of outi and outq, locked, beating and free-running
        begin_case("order: outq lags outi and never leads, locked, beating and free-running");
        expect_order("locked", 1 * NS);
        period = period_of(2.0 * (fc_of(3) - 1.5 * dl_of(3)));
        #(200 * PS);
        expect_order("pulled", 1 * NS);
        stop_input(t_stop);
        #(t_stop + 2 * p + 200 * PS - $time);
        expect_order("free-running", 1 * NS);
        $display("  %0d outi and outq changes checked for order over the bench, none with Q leading or in step",
                 n_order);
        $display("  %0d outq changes checked as repeats of outi's over the bench, settling included", n_repeat);
        if (n_repeat < n_order / 2) $fatal(1, "order: only %0d outq changes checked as repeats", n_repeat);
        n_checks = n_checks + 1;

        // Step through the codes, in an order that no bit swap keeps
        begin_case("code: each code runs at its own f0, with outq a quarter period behind outi");
        order = '{6, 1, 4, 0, 7, 2, 5, 3};
        foreach (order[i]) begin
            code = 3'(order[i]);
            #(100 * PS);
            measure(2 * NS, f);
            expect_ghz($sformatf("code %0d", order[i]), f, f0_of(order[i]), TOL_FREE);
            expect_quad($sformatf("code %0d", order[i]), 500 * PS, f0_of(order[i]), TOL_FREE);
        end

        // Bracket each edge at 0.97 and 1.03 of each model's one-sided range, so that a
        // width off by a few percent, a code's figures taken by another code, or an edge on
        // the wrong side of the centre fails. The first model keeps the shared figures.
        begin_case("own figures: code 5 with twice the Q locks over half the width, code 6 over its own, codes 4 and 3 over the shared width");
        period = p;
        #(20 * p);
        own_codes = '{5, 4, 6, 3};
        foreach (own_codes[i]) begin
            int c;
            real range_of[2];
            logic shared_locked, own_locked;
            c = own_codes[i];
            code = 3'(c);
            range_of[0] = dl_of(c);
            range_of[1] = dl_own(c);
            $display("  code %0d: dL %.4f GHz shared, %.4f GHz own, w %.5f shared, %.5f own",
                     c, range_of[0], range_of[1], 2.0 * range_of[0] / fc_of(c), 2.0 * range_of[1] / fc_of(c));
            for (int side = -1; side <= 1; side += 2) begin
                foreach (range_of[m]) begin
                    for (int k = 0; k < 2; k++) begin
                        fin = 2.0 * (fc_of(c) + side * (k == 0 ? 0.97 : 1.03) * range_of[m]);
                        period = period_of(fin);
                        fin = 1.0e6 / real'(period);
                        d = fin / 2.0 - fc_of(c);
                        #(20 * period);
                        judge_both(shared_locked, own_locked);
                        $display("  code %0d fin %.6f GHz, fin/2 - fc = %.4f GHz: shared model %0s, own model %0s",
                                 c, fin, d, shared_locked ? "locked" : "not locked",
                                 own_locked ? "locked" : "not locked");
                        if (shared_locked !== (d * d <= range_of[0] * range_of[0]))
                            $fatal(1, "own figures: the shared model at code %0d is %0s at %.6f GHz",
                                   c, shared_locked ? "locked" : "not locked", fin);
                        if (own_locked !== (d * d <= range_of[1] * range_of[1]))
                            $fatal(1, "own figures: the own model at code %0d is %0s at %.6f GHz",
                                   c, own_locked ? "locked" : "not locked", fin);
                        n_checks = n_checks + 1;
                    end
                end
            end
        end

        // Beat outside code 6's own window, where the first model beats further out
        code = 3'd6;
        fin = 2.0 * (fc_of(6) + 1.5 * dl_own(6));
        period = period_of(fin);
        fin = 1.0e6 / real'(period);
        #(200 * PS);
        measure_of(1'b1, 2 * NS, f);
        expect_ghz("code 6 pulled, own figures", f, pulled_of(6, fin, dl_own(6)), TOL_BEAT);
        measure(2 * NS, f);
        expect_ghz("code 6 pulled, shared figures", f, beat_of(6, fin), TOL_BEAT);

        // Every case must have run
`ifdef VERILATOR
        n_want = 17;
`else
        n_want = 18;
`endif
        if (n_cases != n_want) $fatal(1, "%0d cases ran, not %0d", n_cases, n_want);
        $display("PASS gonlock_tb: %0d cases, %0d checks, %0d edges checked for order, %0d outq changes as repeats",
                 n_cases, n_checks, n_order, n_repeat);
        $finish;
    end

endmodule
