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

    // Time units in fs
    localparam time PS = 1000;
    localparam time NS = 1000000;

    // Tolerances
    localparam real TOL_EXACT = 1.0e-9;
    localparam real TOL_FREE = 1.0e-3;
    localparam real TOL_BEAT = 5.0e-3;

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

    // Expected pulled frequency outside the window
    function automatic real beat_of(input int c, input real fin);
        real d, dl;
        d = fc_of(c) - fin / 2.0;
        dl = dl_of(c);
        return fin / 2.0 + (d < 0.0 ? -1.0 : 1.0) * $sqrt(d * d - dl * dl);
    endfunction

    // Input period of an input frequency, whole fs
    function automatic time period_of(input real fin_ghz);
        return time'(1.0e6 / fin_ghz);
    endfunction

    // Stimulus, unknown until the reset case drives it
    logic rfin;
    logic en;
    logic [2:0] code;
    wire outp, outn;

    gonlock #(
        .F0_CODE0_GHZ(35.0), .F0_CODE1_GHZ(33.6), .F0_CODE2_GHZ(32.3), .F0_CODE3_GHZ(30.9),
        .F0_CODE4_GHZ(29.7), .F0_CODE5_GHZ(28.6), .F0_CODE6_GHZ(27.8), .F0_CODE7_GHZ(26.9),
        .Q(Q), .ETA(ETA), .SWING_V(SWING_V), .SHIFT(SHIFT)
    ) dut (
        .rfin(rfin), .en(en), .code(code), .outp(outp), .outn(outn)
    );

    // Input driver
    // A period of 0 holds rfin low after the current period.
    logic drive = 1'b0;
    logic x_pulse = 1'b0;
    time  period = 0;
    time  t_rise = 0;
    int   n_rfin_rise = 0;

    initial begin : driver
        time p;
        wait (drive);
        forever begin
            // Hold low without a period
            if (period == 0) begin
                rfin = 1'b0;
                wait (period != 0);
            end
            p = period;

            // Record the rise before making it
            t_rise = $time;
            n_rfin_rise = n_rfin_rise + 1;
            rfin = 1'b1;
            #(p / 2);
            rfin = 1'b0;

            // Pulse to X in the low half when asked
            if (x_pulse) begin
                #(p / 6);
                rfin = 1'bx;
                #(p / 6);
                rfin = 1'b0;
                #(p - p / 2 - 2 * (p / 6));
            end else begin
                #(p - p / 2);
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

    // Fail on an unknown output at any change
    always @(outp or outn) begin
        if ($isunknown(outp) || $isunknown(outn))
            $fatal(1, "unknown output at %0t fs: outp %b outn %b", $time, outp, outn);
    end

    // Check the settled outputs of time 0
    initial begin
        #1;
        if ($isunknown(outp) || $isunknown(outn))
            $fatal(1, "unknown output at time 0: outp %b outn %b", outp, outn);
    end

    // Output levels: complementary when enabled, both low otherwise
    function automatic logic levels_ok();
        if (en === 1'b1) return (outp === 1'b0 || outp === 1'b1) && outn === !outp;
        return outp === 1'b0 && outn === 1'b0;
    endfunction

    // Check the levels once each change settles
    always @(outp or outn or en) begin
        #1;
        if (!levels_ok()) begin
            #1;
            if (!levels_ok())
                $fatal(1, "wrong levels at %0t fs: en %b outp %b outn %b", $time, en, outp, outn);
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
    endtask

    // Measure outp's mean frequency from its rising edges over a window
    // The last rise before the window is the first edge counted.
    task automatic measure(input time window, output real f_ghz);
        int n_a;
        time t_a;
        n_a = n_outp_rise;
        t_a = t_outp_rise;
        #(window);
        if (n_outp_rise - n_a < 2) $fatal(1, "outp stopped before %0t fs", $time);
        f_ghz = 1.0e6 * real'(n_outp_rise - n_a) / real'(t_outp_rise - t_a);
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

        // Compare the frequency with exactly half the input
        f = 1.0e6 * real'(n_outp_rise - n_a) / real'(t_outp_rise - t_a);
        expect_ghz(what, f, 0.5e6 / real'(p), TOL_EXACT);
    endtask

    // Check both outputs low for a while
    task automatic expect_low(input time window);
        int changes;
        #1;
        changes = n_outp_change + n_outn_change;
        if (outp !== 1'b0 || outn !== 1'b0) $fatal(1, "en low: outp %b outn %b", outp, outn);
        #(window);
        if (outp !== 1'b0 || outn !== 1'b0) $fatal(1, "en low: outp %b outn %b", outp, outn);
        if (n_outp_change + n_outn_change != changes)
            $fatal(1, "en low: the outputs changed %0d times", n_outp_change + n_outn_change - changes);
        $display("  both outputs low for %0d ps", window / PS);
    endtask

    // Raise en, and check that outp starts low without a glitch
    task automatic raise_en();
        int changes;
        changes = n_outp_change;
        en = 1'b1;
        #1;
        if (n_outp_change != changes || outp !== 1'b0 || outn !== 1'b1)
            $fatal(1, "en high: outp %b outn %b after %0d outp changes", outp, outn, n_outp_change - changes);
        $display("  en high: outp starts low, with no glitch");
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

        $display("gonlock_tb: w = %.5f, code 3 f0 %.4f GHz, fc %.4f GHz, dL %.4f GHz",
                 W, f0_of(3), fc_of(3), dl_of(3));

        // Start with unknown inputs, then en low, then en high with the code unknown
        $display("case reset: unknown inputs from time 0 must leave the outputs known");
`ifdef VERILATOR
        $display("  Verilator is two-state, so the inputs read as 0 here; Icarus runs this case with X");
`endif
        #(20 * PS);
        en = 1'b0;
        #(20 * PS);
        raise_en();
        #(100 * PS);
        code = 3'd3;
        drive = 1'b1;
        en = 1'b0;
        #(20 * PS);
        raise_en();
        $display("  outputs known since time 0");

        // Run free at f0 before any input
        $display("case free: no input yet, runs at f0 of code 3, not at fc");
        #(100 * PS);
        measure(2 * NS, f);
        expect_ghz("free-running", f, f0_of(3), TOL_FREE);

        // Lock on both sides of the centre, inside a window half as wide
        for (int side = -1; side <= 1; side += 2) begin
            fin = 2.0 * (fc_of(3) + side * 0.8 * dl_of(3));
            p = period_of(fin);
            fin = 1.0e6 / real'(p);
            d = fc_of(3) - fin / 2.0;
            $display("case lock: fin %.6f GHz, d = %.3f dL, toggles on rfin's rises at fin/2",
                     fin, d / dl_of(3));
            period = p;
            #(50 * p);
            expect_lock("locked", p);
        end

`ifndef VERILATOR
        // Pulse rfin to X between its rises in lock, which must change nothing
        fin = 2.0 * (fc_of(3) + 0.3 * dl_of(3));
        p = period_of(fin);
        $display("case x input: rfin pulses to X in each low half, at fin %.6f GHz", 1.0e6 / real'(p));
        period = p;
        x_pulse = 1'b1;
        #(50 * p);
        expect_lock("locked", p);
        x_pulse = 1'b0;
`endif

        // Beat below and above the window, outside a window twice as wide
        for (int side = -1; side <= 1; side += 2) begin
            fin = 2.0 * (fc_of(3) + side * 1.5 * dl_of(3));
            p = period_of(fin);
            fin = 1.0e6 / real'(p);
            d = fc_of(3) - fin / 2.0;
            $display("case beat %s: fin %.6f GHz, d = %.3f dL, runs at fin/2 %s sqrt(d^2 - dL^2)",
                     side < 0 ? "below" : "above", fin, d / dl_of(3), side < 0 ? "+" : "-");
            period = p;
            #(200 * PS);
            measure(2 * NS, f);
            expect_ghz("pulled", f, beat_of(3, fin), TOL_BEAT);
        end

        // Stop the input, and expect f0 after two missing periods
        fin = 2.0 * (fc_of(3) - 0.5 * dl_of(3));
        p = period_of(fin);
        $display("case stop: lock at fin %.6f GHz, then stop the input, runs at f0", 1.0e6 / real'(p));
        period = p;
        #(50 * p);
        expect_lock("locked", p);
        stop_input(t_stop);
        #(t_stop + 2 * p - $time);
        changes = n_outp_change;
        #(time'(1.0e6 / f0_of(3)));
        changes = n_outp_change - changes;
        $display("  %0d outp changes in the f0 period after two missing input periods", changes);
        if (changes < 2) $fatal(1, "stop: outp changed %0d times after two missing periods", changes);
        #(100 * PS);
        measure(2 * NS, f);
        expect_ghz("free-running", f, f0_of(3), TOL_FREE);

        // Hold en low with the input locked, then raise it
        $display("case en: low with the input locked, then high again");
        period = p;
        #(50 * p);
        expect_lock("locked", p);
        en = 1'b0;
        expect_low(1 * NS);
        raise_en();
        #(50 * p);
        expect_lock("locked again", p);

        // Hold en low without input, then raise it
        $display("case en: low without input, then high again");
        stop_input(t_stop);
        #(100 * PS);
        en = 1'b0;
        expect_low(1 * NS);
        raise_en();
        #(100 * PS);
        measure(2 * NS, f);
        expect_ghz("free-running", f, f0_of(3), TOL_FREE);

        // Step through the codes, in an order that no bit swap keeps
        $display("case code: each code runs at its own f0");
        order = '{6, 1, 4, 0, 7, 2, 5, 3};
        foreach (order[i]) begin
            code = 3'(order[i]);
            #(100 * PS);
            measure(2 * NS, f);
            expect_ghz($sformatf("code %0d", order[i]), f, f0_of(order[i]), TOL_FREE);
        end

        $display("PASS gonlock_tb: reset, free, lock, x input, beat, stop, en and code cases");
        $finish;
    end

endmodule
